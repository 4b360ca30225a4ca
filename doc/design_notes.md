# Design notes

Failures met while building the regulator, each with its cause and the fix. Figures are from runs made while designing, on the schematics at tt unless a note names the corner: `signoff sim` of the bench named, or scratch decks around one block. None is from the CI run, whose figures are in the README.

## Analog loop

**OTA output reversal.** With a 6u/0.5u PMOS mirror the mirror could not carry the whole tail once vreg rose well above V_REF. The output fell, the pass device turned fully on, and vreg latched at 1.195 V. A 16u/0.3u mirror carries the whole tail, and the transfer is monotonic up to 1.3 V.

**OTA gain near 20 dB, not 30 dB.** With both inputs at 0.9 V and a supply of 1.14 to 1.32 V, the short input pair keeps only about 0.3 V across drain and source. A longer pair lowers V_tn and lifts the output floor, and a wider mirror does not help. We widened the pass device from 54 um to 72 um (six unit widths) to win the loop transconductance back, so the unity-gain targets are met (loop bench: 10.8 MHz at ss_hot, 40 MHz at ff_cold).

**Operating range above the window.** A balanced OTA put vreg at 0.939 V at 0.1 mA, because its balance point maps to several mA of pass current. The input pair is skewed 10:8, with the vreg side wider, which lowers the load line by about 16 mV (0.915 V at 0.1 mA, tt).

**Pass leakage at ff_hot.** With an 8 um follower and a 20 uA fixed sink, the follower's V_GS pulled the pass gate ceiling so low that the pass device leaked 160 uA at ff_hot, more than the lightest load. A 48u/0.5u follower in weak inversion and a 10 uA fixed sink bring the leakage to 14.5 uA.

**Array limit cycle from a slow pass gate.** With the fixed sink cut to 2.4 uA, the pass gate fell at about 10 mV/ns, so the analog loop answered a unit move in tens of nanoseconds. After the 10 mA step the array cycled between 2 and 10 units for the rest of the run (regulate at tt, 63 moves in the last 100 cycles). A scratch behavioural model of the two loops (not kept, and not the project's model) showed the same cycle once the analog loop lags by more than about 10 ns, and none below 3 ns. A 10 uA fixed sink froze the array at 4 units.

**Ideal load sink at power-up.** An ideal 0.1 mA sink on the unpowered output dragged vreg to about -5 V at the initial operating point, and the regulator then spent 450 ns recovering. The top-level benches ramp the load in after the supply ramp, and the start-up bench uses a resistor load.

**Offset from the skew and a small pair.** The first cut placed its light-load point with a 10:8 skew of the OTA pair, a built-in offset of about 7 mV, and its 2 um2 pair gave 16 mV at 3 sigma at tt (offset bench, 30 samples). The pair is now matched and 64u/0.5u. The kit draws threshold mismatch as 3.9 mV um over the square root of the area, and at 0.25 um its fixed 2 nm length draw adds more: a 64u/0.25u pair gave 1.7 mV sigma against 1.2 mV at 0.5 um.

**A long pair latched the OTA at ss_hot.** With a 48u/0.5u pair and a 32u/1u mirror the loop sat at vreg = 1.09 V at 0.1 mA and ss_hot. The wide, long pair ran in weak inversion with its tail at 0.53 V, while the 1 um PMOS diode needed 0.59 V of V_SG and put the diode node at 0.55 V, so the diode-side input device fell into triode and the mirror starved. An 80u/0.5u mirror lifts the diode node to about 0.69 V at ss_hot, 0.18 V above the tail.

**Light load is set by the top of the OTA's range.** At 0.1 mA the pass gate must sit within 0.28 V (ff_hot) to 0.45 V (ss_hot) of vin, so the OTA output must reach near vin. At DC the OTA output sits above its diode node by the follower's V_GS plus the difference between the diode's V_SG and the pass device's, and vreg sits above V_REF by that amount over the OTA's gain of 10 to 13. At ss_hot the two V_SG are equal and the follower's 0.21 V is all of it, while at ff_hot the pass device needs 0.11 V less V_SG than the diode. vreg then sat 16.5 to 23.4 mV above V_REF without mismatch. A higher diode node (96u mirror) and a small follower V_GS (0.4 um follower) helped a little. Two fixed-sink units instead of one raised the error to 50 to 80 mV at the hot corners, and half a unit gained 1 to 4 mV. A 24u/1u pair reached 15 to 20 mV but crossed at 93 MHz at ff_cold against an OTA pole of 100 MHz (24 deg of margin).

**Light-load levers compared.** Every figure below is from `signoff sim` of the offset and loop benches on scratch copies of the analog loop's schematic, without mismatch, at design time. The range is the loop bench's range_units at vthl + 4 mV.

| Lever | light_error_mv ss_hot, ff_hot | Range at ss_hot (units) | Phase margin | Verdict |
|---|---|---|---|---|
| As drawn (120u pass, 48u follower) | 20.2, 23.4 | 3.71 | 75.1 ss_hot, 63.4 ff_hot | light_load missed |
| HV pass device, 2200u/0.4u (same range as the LV 120u) | 14.0, 11.8 | 3.90 | 38.3 ss_hot, 14.9 ff_hot, -3.4 ff_cold | gate pole 16 to 22 MHz, rejected |
| PMOS mirror of the diode node onto the pass gate, 4u, 8u, 12u | 18.8, 17.0, 13.2 (ss_hot) | 3.56, 3.38, 3.15 | 52.2 to 52.8 ff_cold | range lost, and 16u latches |
| Steered pull-up (chosen), with the other sizes below | 13.4, 14.5 | 3.49 | 52.3 ff_cold | light_load met |

The HV device gives only about a sixth of the LV current per width at the gate floor, so it needs about 2200 um for the same 3.6 mA at ss_hot. Its gate then pulls the pass-gate pole down to 16 to 22 MHz and the loop is unstable at the cold corners, and every deck would also need the kit's HV corner library.

**The diode-node pull-up is a constant current.** A PMOS from vin to the pass gate with its gate on the OTA's diode node was meant to source more when vreg is high. In a 5T OTA the output carries no DC current, so the diode side carries half the tail at every DC load, and the pull-up only steals a fixed part of the sink. That cost range at ss_hot (3.71 to 3.15 units at 12u) and the sink's slew. At 16u it sourced more than the 10 uA sink, and the loop settled at vreg = 0.61 V at ss_hot. There the OTA output had fallen onto its tail, its output device was in triode, and the two sides of the pair again carried half the tail each, so the pull-up held the pass device off (offset bench, ss_hot, scratch copy).

**Steered pull-up.** The OTA now has a second output, lift. A 1u/0.5u NMOS pair compares the OTA output with its diode node and steers one bias unit through an 8:7 PMOS mirror into the pass gate. At light load the output sits above the diode node, most of the unit is steered, and the pull-up takes over much of the fixed sink's current, so the follower runs at a fraction of it and its V_GS falls. The pair is not fully steered there, though. At 0.04 mA the output sits only 0.19 to 0.24 V above the diode node, the pull-up supplies 67 to 78 % of the fixed sink and the follower carries 27 % (ss_high_cold) to 42 % (ff_hot) of it, including the adaptive sink's 0.4 to 1.9 uA, not the eighth that the 8:7 mirror would give (operating points of the loop bench at its first load point, `signoff sim signoff/alnsmc.toml loop --schematic` and `signoff sim benches/crossings.toml loop --schematic --corner ss_high_cold,ff_wcs` on a copy whose deck prints the device currents, design time; the extracted loop has the same operating point, since only capacitance is extracted). From mid-load down the output is below the diode node and the pull-up is off, so the sink's full slew and the follower's V_GS at full analog current are as before. The pull-up never exceeds the fixed sink, because both come from one bias unit and the mirror is 8:7, so the follower cannot cut off and leave the gate without its low impedance. A skew that moves the steering threshold up by about 60 mV gave back 1 deg at ss 1.32 V 0 C but cost 1 mV at light load, so the pair is matched.

The other sizes follow from the range and the margin. The follower is 72u (light load, but range down 0.5 units), the adaptive mirror 1:3 (range back up), the mirror 128u and the tail 16 units (light load, then the OTA pole), and the pass device first 112u, then 104u for the margin at the cold crossings (below). The figures here are with 112u. On the schematic (`signoff sim signoff/alnsmc.toml offset loop units adaptive --schematic`, design time):

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| light_error_mv, no mismatch | 13.6 | 13.4 | 13.5 | 13.0 | 14.5 |
| light_load, mean + 3 sigma of 30 samples (mV) | 17.5 | 17.4 | 17.3 | 17.0 | 18.9 |
| Range at vthl + 4 mV (units) | 4.74 | 3.49 | 6.23 | 4.66 | 2.90 |
| Phase margin (deg) | 58.3 | 69.7 | 55.3 | 52.3 | 60.6 |

loop_offset stays within 3.6 mV at 3 sigma, adaptive_gain is 0.17 at worst, and pass_ratio is 3.97 at ff_hot. At the cold crossings the margin is 46.8 deg (ss_high_cold) and 49.3 deg (ff_wcs) without the p-well junction (`signoff sim benches/crossings.toml loop offset --schematic`). On the schematic at tt and ss_hot (`signoff sim signoff/alnsmc.toml regulate step static iq --corner tt,ss_hot --schematic`) the controller current is 343.6 uA at tt, recovery 61.7 ns and droop 82.2 mV at ss_hot (72.9 mV before), the static error 20.7 mV with no move, and the regulate error 23.7 mV at ss_hot, in the 5 mA phase with two units on. recovery_mismatch is 62.1 ns at worst over 5 samples at ss_hot.

**Phase margin with the p-well junction at the cold crossings.** With the junction in the netlist (see Layout), the drawn 48u follower's loop lost 2.0 deg at ff_cold (53.7 to 51.7), 2.8 deg at ss_high_cold (49.5 to 46.8) and 2.1 deg at ff_wcs (50.1 to 48.0). With the steered design's 72u follower and a 112u pass device, a scratch copy of the schematic with a 114 fF junction gave 44.1 deg at ss_high_cold and 47.2 deg at ff_wcs. Two load points set it: at 1 mA the partly steered pull-up leaves the follower little current and the gate pole falls to 97 MHz against a crossing of 31 MHz, and at 3 mA the OTA pole (54 MHz) sits close to the 44 MHz crossing. We tried four changes on that copy (`signoff sim` of the loop and offset benches with `--schematic` at ss_hot, ff_hot, ff_cold and the two cold crossings, design time):

| Change | Margin at ss_high_cold | Margin at ff_wcs | light_error_mv at ff_hot | Range at ss_hot (units) |
|---|---|---|---|---|
| None (72u follower, 112u pass device, 16-unit tail) | 44.1 | 47.2 | 14.5 | 3.49 |
| 48u follower, 82 fF junction | 44.5 | 47.3 | 16.2 | 3.88 |
| Pull-up mirror 6:8 instead of 7:8 | 44.4 | 47.4 | 15.1 | 3.49 |
| OTA tail of 20 units | 46.9 | 49.9 | 15.9 | 3.67 |
| 104u pass device (chosen) | 46.0 | 48.9 | 14.1 | 3.24 |

The smaller follower and the weaker pull-up cost light-load error for almost no margin, and the larger tail costs 40 uA and 1.5 mV at light load, which the 30 samples of light_load cannot spare. The pass device is now 104u. On the same schematic the step at ss_hot recovers in 59.2 ns, and its five mismatch samples within 87.6 ns against 62.1 ns with 112u, while the error of the regulate bench is 19.2 mV at ss_hot (`signoff sim` of step with `--samples 5` and of regulate, `--schematic`, design time). The range at vthl is what the five samples spend, so it is not cut further.

**Range against phase margin.** (Before the steered pull-up.) A 144u pass device reached 4.6 units at vthl + 4 mV and ss_hot but left 44.8 deg at ff_cold, and 132u gave 4.1 units but 42.8 and 44.2 deg at the cold crossings (ss at 1.32 V and 0 C, ff with worst-case passives). The pass device is 120u, which gives 3.7 units at ss_hot, so the range trades one for one against the margin at the cold crossings.

**The adaptive sink sets the gate floor.** Cutting the adaptive mirror from 1:2 to 1:1 saved 20 uA at full analog current but took the range at ss_hot from 4.1 to 3.5 units, because the adaptive current deepens the follower's V_GS exactly where the range is measured. The mirror is 1:1.75, which keeps the loop at 196 uA at tt.

**A second operating point at full load.** At ff_cold the loop bench's operating point at the full analog current (15.7 mA) converged to vreg = -9.8 V, where the pass device with 11 V across it also carries the ideal sink's current. The DC sweep reached the regulated point by continuation and the cold op did not, so the bench sets a nodeset of V_REF on vreg and the sense input.

**Supply rejection at ss_hot.** psr freezes the array at the fewest units that hold 5 mA inside the window. With the wider range it picks 2 units at ss_hot and leaves the pass device near its gate floor, where the OTA has little gain, and the rejection at 1 MHz fell from 13.7 to 6.5 dB.

**Controller current at the top of the analog range.** Once the iq bench measured the top of the analog range (Benches), the controller drew 417.8 uA at tt on the schematic, and 414.7 uA on the extracted core with the drawn comparator (`signoff sim signoff/alnsmc.toml iq --corner tt`, design time), against 400 uA. The loop's own current rises from about 200 uA at light load to 273 uA at full analog current, mostly through the 1:3 adaptive sink and its sense copy, while the 16-unit OTA tail is fixed. We compared levers on copies of the tree with one change each, on the schematic with the comparator's earlier schematic. The screen ran the loop bench and a scratch deck of the loop's own current along its load line at the five corners and the two cold crossings (`signoff sim scratch.toml current loop --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_high_cold,ff_wcs`, where scratch.toml includes benches/crossings.toml). Levers that passed it also ran the offset and adaptive benches, the step at ss_hot with its 5 mismatch samples and the iq bench at tt (`signoff sim scratch.toml offset adaptive --schematic`, `step --corner ss_hot --schematic` and `iq --corner tt --schematic`). All are design-time runs.

| Lever | Own current at full analog current, tt (uA) | Controller at the top, tt (uA) | Range at ss_hot, ff_hot (units) | Margin at ss_high_cold, ff_wcs (deg) | light_load at ff_hot (mV) | Recovery at ss_hot, worst of 5 samples (ns) |
|---|---|---|---|---|---|---|
| None | 273.2 | 417.8 | 3.24, 2.69 | 48.5, 50.7 | 18.5 | 61.6 |
| Adaptive mirror 1:1 | 224.6 | 370.3 | 2.70, 2.25 | 47.3, 50.2 | 17.3 | 109.6 without mismatch |
| Adaptive mirror 1:1.5 | 235.1 | 380.4 | 2.84, 2.37 | 48.0, 50.7 | 17.6 | 133.2 |
| Adaptive mirror 1:2 | 246.8 | 392.0 | 2.98, 2.49 | 48.4, 50.8 | 17.9 | one sample ends below the window |
| OTA tail of 14 units | 252.9 | 397.5 | 3.15, 2.60 | 46.8, 49.0 | 17.6 | 61.9 |
| OTA tail of 12 units | 232.3 | not run | 3.04, 2.50 | 44.6, 46.8 | not run | not run |
| Bias resistor 44 um instead of 40 um | 250.7 | not run | 3.13, 2.60 | 46.8, 49.2 | not run | not run |
| Bias devices 2 um long | 221.0 | not run | 3.05, 2.58 | 43.1, 46.9 | not run | not run |
| PMOS current limit on the sense copy | 227.9 | not run | 3.03, 2.46 | 49.6, 52.0 | not run | not run |
| 5 kOhm in the sense copy's source | 249.9 | not run | 3.13, 2.57 | 48.8, 50.8 | not run | not run |
| 10 kOhm in the sense copy's source | 238.3 | not run | 3.06, 2.50 | 48.9, 50.7 | not run | not run |
| 15 kOhm in the sense copy's source | 230.9 | 376.6 | 3.00, 2.44 | 48.9, 50.7 | 17.9 | 63.5 |
| 20 kOhm in the sense copy's source | 226.1 | 372.0 | 2.96, 2.40 | 48.9, 50.6 | 17.9 | 63.6 |

A weaker adaptive mirror loses the recovery at ss_hot, and a smaller tail or bias current loses the margin at the cold crossings, which the extracted loop reads about 2 degrees lower than the schematic. The 15 kOhm resistor (rppd, 1 um by 58 um) looked like the lever, so we drew it above the vin bus with the sense copy's source rising to it. On the extracted loop it was DRC and LVS clean (`signoff run signoff/analog_loop.toml`, 52.2 deg at ff_cold), kept 46.8 and 49.0 deg at the cold crossings (`signoff run signoff/crossings.toml`), light_load at 16.8 mV and loop_offset within 3.2 mV over 30 samples (`signoff sim signoff/alnsmc.toml loop offset adaptive units`), and brought the controller to 373.5 uA at tt. It still failed the step at ff_hot. With the drawn comparator the array cycled between 1 and 5 units every 36 ns and recovery read 395 ns (89 moves), and at ss_hot it read 88.8 ns without mismatch and 127.5 ns at worst over 5 samples (`signoff sim signoff/alnsmc.toml step`). The same cycle came with 5 and 10 kOhm drawn, with an ideal 5 pF across the 15 kOhm in a copy of the merged netlist, and with the comparator's earlier schematic (`signoff sim signoff/alnsmc.toml step --corner ff_hot,ss_hot --samples 0` on each copy, design time).

The cycle is there without any lever too. The unchanged loop with the drawn comparator recovers at ff_hot in 50.0 ns, but 3 of 5 mismatch samples at ff_hot cycle the same way (394.2 and 396.3 ns, and one run that ends 12 mV below vthl), from a scratch configuration with a 5-sample step row at ff_hot, design time. Four units (9.8 mA) hold the 10 mA load, but the fifth is decided at the edge where vreg is only 2 mV above vthl and rising at 6 mV/ns, within what the preamplifier's lag hides. Five units (12.3 mA) then overshoot to 932 mV with the pass gate pushed off to 1.12 V, and since the array can only source, vreg stays above vthh for four decisions and the array falls to one unit. The analog loop cannot carry the 7.5 mA that is left, because its full current at ff_hot is 7.37 mA (6.69 mA with 15 kOhm), and its gate needs 10 ns to come back down, so vreg falls 13 mV below vthl and the up decisions, which act two cycles late, add units again. Whether they stop at four or five is decided by a few millivolts: on the second climb the unchanged loop has vreg 5.4 mV above vthl at the fifth decision and stops, and with 10 kOhm in the sense copy's source the gate floor sits 20 mV higher and vreg only 1.9 mV above vthl, so the fifth unit comes again (scratch copies of the step deck probing the pass gate, at ff_hot, design time). Every lever in the table trims the adaptive sink or the OTA's gain near the top of the range, where that hand-off needs them, so none was taken, and the controller_current row stays open at 414.7 uA. The cycle itself needs a change in the hand-off between the two loops at ff_hot, which is open.

With the V15 comparator (Comparator, V15), whose shorter preamplifier delay hides about 1 mV less of a 6 mV/ns climb, the drawn 15 kOhm lever was tried once more on a copy of the tree: the step at ff_hot still cycles between 1 and 5 units (recovery 394.9 ns, 89 moves), and at ss_hot it recovers in 63.4 ns (`signoff sim signoff/alnsmc.toml step --corner ff_hot,ss_hot --samples 0`, design time). The lever stays out.

**The cycle at ff_hot in the model.** The model reproduces the cycle. On the CI run's parameters of commit 89fa04c, 200 lanes of the 0.1 to 10 mA step at ff_hot, each with its own comparator and loop offsets drawn from the 30-sample sigmas (1.9 mV low, 3.3 mV high, 0.85 mV loop, seed 7), left 36 lanes still moving the array after 350 ns and 18 ending outside the window, and the settled lanes took up to 251 ns; at tt, ss_hot, ss_cold and ff_cold no lane cycled (scratch script on the model, design time). The same lanes with a register that takes at most one down every other clock never cycled: ff_hot's worst recovery fell to 55.4 ns and ss_hot's from 83.0 to 73.4 ns (median 61.0 to 67.7 ns), with the droop unchanged at every corner. That rule would halve the rate at which units leave, and the polarity row polarity_down asks for 8 units removed in 10 cycles with vreg held 50 mV above V_REF, so it is not a fix as it stands; it shows that the cycle lives in the down-run after the overshoot, and that a register which waits for vreg to answer a down before the next one would end it.

## Comparator

**Preamplifier for the kickback.** The StrongARM sat straight on the threshold nets, and its pair turned on at every rising edge, so both edges read 1.5 to 1.95 mV high at tt although the threshold net sat 0.8 mV low at the decision. A larger pair would have kicked harder. A resistor-loaded preamplifier (gain 4.7 to 7) now sits in front of the latch, and the nominal edge error is within 0.42 mV at the five corners and the four crossings. The 10 pF MIM stays, since 2.5 pF put the high edge at +1.19 mV at ff_hot.

**Decision time at the slow corners.** The first cut took 1.08 to 1.40 ns from the deciding edge to the buffered output at ss_hot and ss_cold. The weak tail kept the pair integrating for a long time, and it is now a full switch. At 0.13 um the LV NMOS has a much higher threshold than at 0.25 um (4.6 against 14 uA/um at ss, 0 C and 0.57 V of drive), so the StrongARM pair and NMOS latch are 0.25 um long. The NAND latch put four gates between the latch node and the buffer, so each output is now pulled up straight from its latch node and down through one inverter, with a weak keeper. The time is 0.26 ns at tt and at most 0.415 ns over 30 samples at every corner. A double-tail latch (0.57 ns at tt) and a second preamplifier stage, which could not settle a 2.4 mV step in 1.7 ns, were dropped.

**Decision time cannot be read off the ramp.** The output changes only at the first decision past the trip point, so the ramp gives no output edge with 1 mV of overdrive. The edges bench runs a second short transient with vreg set 1.2 mV past the trip point just found, on alternate sides at alternate clocks, so that every decision flips both outputs. That needs a stiff feed, so the 1 nF is fed through 0.1 ohm.

**Random offset at the hot corners.** The preamplifier gain falls to 4.7 at ss_hot and 5.2 at ff_hot, so the latch's own offset counts more there, and 3 sigma about the mean is 6.6 mV (low) and 6.5 mV (high) at ff_hot, over the 6 mV budget share and within the 15 mV limit. Mismatch on one group at a time (30 seeds at ff_hot) gave 1.1 to 1.2 mV sigma from the preamplifier and 1.6 to 1.8 mV from the StrongARM, mostly its latch pairs. Doubling the latch, the StrongARM pair or the whole StrongARM, or a fifth more preamplifier gain, left 2.1 to 2.4 mV sigma.

**Edges run time.** The first version of the new bench took 8 to 12 s a run under mismatch. The ramp now covers 16 mV at 0.4 mV a clock after three settling clocks and the second run times four decisions, so a run takes about 5 s, at most 7.5 s with the machine shared.

**SR latch loading the StrongARM.** The NAND inputs loaded the latch outputs by an amount that followed the stored state, which gave more than 10 mV of hysteresis. In the whole regulator this held up asserted for three decisions after vreg had crossed vthl, so at 7 mA the array overshot by several units each time and cycled between 0 and 9 units for the rest of the static run. Two inverters on each side now isolate the SR latch, both sides present the same load at every evaluation, and the static run freezes on every level.

**Strong tail.** With a 4 um tail and a large input pair, the input drains fell to ground before the latch outputs split, so the latch pair decided alone (about 10 mV sigma from the latch devices). A weak 1 um tail keeps the 32/0.25 um pair in weak inversion and saturation while the latch resolves, and a 2/0.5 um NMOS latch brings the latch's share to about 2 mV sigma.

**Long input pair.** With L of 1 to 1.5 um, the channel charge pumped the drains to 1.3 to 1.9 V at the rising edge and delayed the integration. L is now 0.25 um.

**Kickback biases the mean edge.** The threshold node sits above its ideal value before the rising edge and below it afterwards, and the pair integrates early, so the mean edge error is +1.5 to +3 mV although the node reads about 0.8 mV low at the decision. The preamplifier now keeps the latch off the threshold nets (see the preamplifier note above).

**Preamplifier pair in triode at ss_hot.** With 36 um load resistors the high comparator's pair kept only 0.122 V across drain and source at ss_hot and 1.14 V, against the 0.141 V it needs for saturation, and its gain fell to 4.38 (low comparator 4.85). A scratch operating-point deck of the preamplifier at both threshold levels (`signoff sim` with `--schematic` at ss_hot, sweeping the load length) gave, at 0.925 V: 36 um 0.122 V and gain 4.38, 32 um 0.161 V and 4.57, 30 um 0.182 V and 4.48, 28 um 0.202 V and 4.34. The loads are now 32 um, the longest that keeps the pair saturated, and the gain is 5.8 at tt and 4.57 to 6.65 over the five corners. The edges bench with 30 samples at the five corners stays within every row on the schematic: 3 sigma about the mean 7.29 mV (low) and 5.75 mV (high) at ff_hot, nominal error within 0.42 mV, and the slowest decision 0.484 ns at ss_hot sample 25 (`signoff sim signoff/alnsmc.toml edges --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 30`, a design-time run on the schematic with its estimated wire loads).

**Offset from the drawn core's wiring.** The first drawn comparator routed every net of the core through a channel of metal3 tracks. Its extracted netlist tripped 9.9 mV (tt), 13.9 mV (ss_hot) and 15.9 mV (ff_hot) late on the comparator alone, against 0.02 mV for the schematic (`signoff sim signoff/comparator.toml alone --at span=40m`, design time). To find the cause we took the merged extracted netlist into scratch copies, removed one group of wiring capacitors at a time and reran the alone bench at tt (span 40 mV, so 2 mV steps). With a falling ramp the trip was +8.1 mV, so the shift was an offset and not hysteresis. Without any wiring the trip was -0.07 mV, so the devices and the finger merge were not at fault.

| Wiring kept | Trip at tt (mV) |
|---|---|
| all | +9.9 |
| none | -0.07 |
| only the capacitors on an and ap | -0.07 |
| only those on clk | +5.9 |
| only those on dp and dn | +11.9 |
| only those on on and op | +19.9 |
| all but those on on and op | -6.1 |

The preamplifier outputs did not matter, although their wiring was unequal by up to 0.4 fF. The latch nodes did. The channel gave on 4.34 fF to clk and op 2.69 fF, dn 1.78 fF and dp 0.55 fF, and the two sides of the latch different couplings to the nodes that move during the decision. Only the preamplifier gain of 5.8 divides such an imbalance, and 1.6 fF of unequal clock coupling alone moved the trip by about 5 mV.

Making every capacitor equal to its mirror image (the mean of the two) was not enough. That copy read +0.79 mV rising and -0.82 mV falling at tt (span 8 mV), and 4 mV of hysteresis at ss_hot. Two couplings make it. The 6.8 fF between on and op slows the regeneration, and the output latch kicks back into the latch node that drives it. When on and op fall together at the start of a decision, the low one of out and outb begins to rise and, through wiring that runs beside its own latch node, holds that node up, so the comparator favours its last decision. At ss_hot the hysteresis fell from 4.0 to 3.0 mV without the on/op to out/outb coupling, and to 0.2 mV when the on-op capacitor went as well.

**Mirror-symmetric core.** The core is now drawn as one half, placed twice about a vertical axis, the second copy mirrored, so every net sees exactly the wiring of its twin (Drawn blocks, Comparator). On the extracted netlist on and op carry 5.9 fF of wiring each (25.5 and 29.9 fF before), dp and dn 2.9 fF, on-op 0.93 fF, and the clock couples 0.33 and 0.32 fF into on and op. The comparator alone trips +0.385 mV late at all five corners, with 0.2 mV of hysteresis (0.4 mV at ss_cold), and the edges bench on the extracted comparator gives 3 sigma about the mean of 7.44 mV (low) and 6.97 mV (high) at ff_hot and nominal errors within 0.39 mV (`signoff sim` of the alone bench at the five corners with a scratch configuration, and of the edges bench with `--samples 30 -j 3` with the comparator's layout and extracted keys in a scratch copy of signoff/alnsmc.toml, design-time runs on the merged extracted netlist). The StrongARM pair and the latch pairs are split by side rather than interdigitated, because interdigitation puts crossings on dp, dn, on and op, where a femtofarad of difference costs millivolts. Gradients do not reach our simulations, and the preamplifier divides what they would cause by about 5.

**Decision time on the drawn comparator.** The drawn comparator misses the decision_time row. On the extracted netlist the edges bench gives 0.694 ns at ss_hot and 0.693 ns at ss_cold without mismatch (0.450 ns at tt, 0.29 to 0.33 ns at ff), and 0.723 ns at ss_hot sample 28 with 30 samples, 60 of 150 decisions over 0.5 ns (the runs above). The schematic gives 0.472 ns at ss_hot without mismatch, so it had 28 ps of margin, and its estimated wire loads sat only on clk, inp and inn. Without any wiring the drawn devices decide in 0.398 ns. With the wiring every stage is slower: on and op cross half the supply 140 ps after the clock (96 ps without wiring), onb 340 ps (180 ps), out 470 to 520 ps (245 ps) and the buffer output 665 to 680 ps (394 ps), in a scratch copy of the alone bench loaded by sg13g2_buf_4 and 31 fF at ss_hot. The output bars were first 0.7 um apart, with 8.05 fF between out and outb, which swing in opposite directions. Moving them 2.4 um apart took ss_hot from 0.731 to 0.694 ns.

We tried resizing on scratch copies of the extracted netlist, each with a matching schematic (probe deck at ss_hot, buffered output, no mismatch): the output latch at twice its width gave 0.62 ns, the isolating inverters at twice 0.64 to 0.69 ns, the latch pairs at 1.5 times 0.63 to 0.65 ns, all three together 0.555 to 0.568 ns, and all three with half the out and outb wiring 0.518 ns. None reaches 0.5 ns, so the comparator needs its latch and output stage sized with the drawn wiring in the loop, and an output latch placed on the axis so that out and outb stay short, before signoff/alnsmc.toml can simulate its extracted netlist. Until then it keeps the comparator's schematic, and the three estimated wire loads that the schematic carried (5 fF on clk and 3 fF on each input) now sit beside each comparator at the top level and in the edges bench, so that the drawn cell matches its schematic in LVS. signoff/comparator.toml holds the drawn comparator alone to a trip row and to the budget's 0.4 ns for its own decision (0.544 ns at ss_hot on the extracted netlist, 0.346 ns on the schematic), and that row is on the pending list.

**Drawn decision time, second attempt.** A copy of the drawn comparator with the latch NMOS at 3 um, the isolating inverters at twice their width and a stronger output latch (xsetb and xclrb 1 um, xset and xclr 1.2 um), redrawn in the same half cell, decided in 0.635 ns at ss_hot and 0.599 ns at ss_cold without mismatch, and within 0.589 to 0.656 ns over 30 samples at those two corners, every sample over 0.5 ns (edges bench on the copy's merged extracted netlist, design time). Its trip point moved to +0.785 mV at ff_hot, so it was not taken. At 1.14 V the two latch nodes hover together near 0.5 V for about 200 ps before they part, where both latch pairs are barely on, and the wiring of each latch node sets that pace. What is left is to take the output latch off its 27 um bars into the free space above the core, next to the axis, and to give the latch PMOS two fingers, which means redrawing the precharge bar above it.

**Drawn decision time, third attempt.** This attempt put the isolating inverter, the output latch and the keeper in two rows beside the axis and sized the latch and the output stage with the drawn wiring in the loop. The first sizes came from a coordinate search over ten sizes on a scratch copy of the old extracted netlist, with the wiring of out and outb scaled to a quarter, on and op to 0.6 and onb and opb to half, which is what we expected the new floor plan to leave. It settled at 0.416 ns at ss_hot. Each copy in the table was then drawn, extracted and merged, and run on a scratch copy of the alone bench at the buffered output without mismatch (design time, 2 mV span at ss_hot and ss_cold, 8 mV at tt). The current is that of one comparator at tt.

| Copy | Change from the row above | ss_hot (ns) | ss_cold (ns) | Trip at tt (mV) | Current (uA) |
|---|---|---|---|---|---|
| L1 | output rows beside the axis, latch NMOS 2.5 um, latch PMOS 2.5 um, inverter PMOS 0.75 um, xset 2 um, xsetb 1.5 um, tail switch 8 um | 0.473 | 0.465 | +0.39 | 82.6 |
| V1 | rows 0.5 um closer together, tail switch 7 um | 0.470 | 0.464 | +0.39 | 81.6 |
| V2 | latch NMOS 3.5 um | 0.459 | 0.452 | +0.79 | 84.2 |
| V3, V4 | latch NMOS 2.5 um again, preamplifier tail halves 16 and 15 um, in V4 latch PMOS 2 um | 0.474, 0.481 | 0.477, 0.480 | +0.39 | 77.6, 78.8 |
| V6 | tail halves 13.5 um and latch PMOS 2.5 um again, on column on metal4 | 0.458 | 0.461 | +0.39 | 80.9 |
| V7 | latch gates on metal4 too | 0.479 | 0.481 | +0.39 | 81.9 |
| V8 to V10 | latch gates on metal1 again, the out column or the latch bars on metal4 | 0.453 to 0.454 | 0.450 to 0.452 | +0.39 | 81.2 to 81.4 |
| V11 | an and ap tracks 1.6 um apart, latch bars on metal3 | 0.444 | 0.445 | +0.39 | 81.3 |
| V11 | with tail halves of 16, 18 and 20 um | 0.452, 0.456, 0.457 | 0.454, 0.453, 0.461 | +0.39 to +0.79 | 77.0, 74.4, 72.6 |
| V12 | tail halves 20 um, latch bars swapped so that op takes the upper one | 0.456 | 0.464 | -0.02 | 72.3 |
| V13 | tail halves 22 um, latch NMOS 3 um, xset 2.5 um | 0.443 | 0.453 | -0.02 | 72.9 |
| V14 | load halves 20 um instead of 16 um | 0.446 | 0.455 | -0.01 | 70.7 |

Three copies also ran the edges bench with 30 samples, through scratch copies of signoff/alnsmc.toml with the copy's layout and extracted keys (design time). L1 took 0.494 ns at ss_hot (sample 29) and 0.480 ns at ss_cold (sample 3), too close to 0.5 ns. V13 took 0.462 ns at ss_cold (sample 11), with 3 sigma about the mean of 6.8 mV (low) and 9.8 mV (high) at ss_hot, but at ff_hot the high comparator of sample 12 never tripped within the 8 mV ramp, so no edge row could be read there. Its preamplifier had too little gain left on the weaker tail, and V14 lengthens the loads to win it back.

A second, independent copy, with its own output stage above the core next to the axis and vss shields beside the latch bars (tail switch 6.8 um, input devices 7.2 um, latch NMOS 2.4 um, latch PMOS 2.8 um, inverter PMOS 1.05 um, xset 1.6 um, load halves 19.2 um and tail halves 16.2 um), reached 0.490 ns at ss_hot and 0.492 ns at ss_cold over 30 samples, with 3 sigma within 6.4 mV and 136.9 uA for both comparators with their buffers at ss_hot (edges bench at those two corners on its extracted netlist, design time). It left 8 ps of margin and was dropped for V14.

**The landed comparator (V14).** circuits/comparator.spice and layout/comparator.tcl held V14 until V15 below, and signoff/alnsmc.toml simulates its merged extracted netlist at the top level, without the estimated wire loads. signoff/comparator.toml reads decision_alone at the output of the top level's sg13g2_buf_4 with the register's 31 fF, against the register's 0.5 ns input delay, instead of at the comparator's own output against 0.4 ns. `signoff run signoff/comparator.toml` finds the cell DRC and LVS clean (31 devices and 6 ports match), a trip error of -0.015 mV at every corner, and the figures below. The edges figures come from `signoff sim signoff/alnsmc.toml edges --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 30 -j 2` on the landed netlist.

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decision_alone (ns) | 0.291 | 0.440 | 0.446 | 0.186 | 0.212 |
| decision_time without mismatch (ns) | 0.299 | 0.440 | 0.442 | 0.190 | 0.213 |
| decision_time, worst of 30 samples (ns) | 0.303 | 0.459 | 0.463 | 0.196 | 0.228 |
| edge_low, 3 sigma about the mean (mV) | 4.85 | 5.24 | 4.29 | 4.92 | 6.98 |
| edge_high, 3 sigma about the mean (mV) | 7.15 | 7.95 | 6.18 | 7.21 | 10.56 |
| edge_low_nominal (mV) | 0.41 | 0.01 | 0.01 | 0.41 | 0.41 |
| edge_high_nominal (mV) | -0.01 | -0.01 | -0.01 | -0.01 | -0.02 |
| both comparators with buffers (uA) | 145.5 | 134.6 | 122.6 | 172.7 | 189.9 |

Most of the 0.24 ns came out of the output latch. Timed at ss_hot on a scratch copy of the alone bench, on the drawn netlist of bc9c5a8 and on V14, the nodes cross half the supply this many picoseconds after the clock:

| Node | bc9c5a8 | V14 |
|---|---|---|
| on, op | 137 to 139 | 95 to 97 |
| onb, opb | 338 to 350 | 236 to 260 |
| out | 459 to 520 | 247 to 307 |
| buffer output | 665 to 678 | 407 to 440 |

With the output latch beside the axis, out and outb carry 5.8 and 5.5 fF of wiring instead of 9.8 and 10.1 fF, and 1.3 fF between them instead of 4.5 fF, which counts twice because they swing apart. With that load and xset at 2.5 um, a rising out follows on within 150 to 180 ps instead of 320 to 330 ps, and a falling one follows opb within 65 ps instead of 170 ps. The wider latch pairs and the 7 um tail switch bring on and op across half the supply 40 ps sooner, the inverter stage is 40 to 70 ps faster, and the sharper edge on out saves the buffer about 40 ps.

The cost is offset. The preamplifier tail halves went from 13.5 to 22 um, so the tail carries 26 uA at tt instead of 41 uA, which pays for the larger latch. Both comparators with their buffers draw 145.5 uA at tt against 150.1 uA before (edges bench at tt, on the schematic of bc9c5a8, design time). The loads grew from 32 to 40 um, but with the lower gm the gain is 5.3 at tt and 4.3 at ss_hot instead of 5.8 and 4.6, so the latch's share of the offset rises. At ff_hot, edge_high's 3 sigma about the mean rose from 6.97 to 10.56 mV, while edge_low went from 7.44 to 6.98 mV. Both stay within 15 mV.

The planted fault preamplifier_load (tests/faults/preamplifier_load.patch, one load at 2 x 19 um) applies to the tree and is caught. On a patched copy of the tree, with its own layout and extraction, the edges bench without mismatch reads edge_low_nominal 1.61 to 2.01 mV and edge_high_nominal -1.21 to -1.62 mV at the five corners, against 1 mV.

**Preamplifier pair at ss_hot, landed loads.** At ss_hot and 1.14 V the pair keeps 0.269 V across drain and source with both inputs at the low edge (0.875 V) and 0.213 V at the high edge (0.925 V), against a V_DSsat of 0.137 and 0.138 V, so it stays in saturation with 75 mV to spare where the 32 um loads left 21 mV. The tail carries 23.7 and 25.3 uA there, and the gain is 4.26 and 4.28. Over the five corners the gain runs from 4.3 (ss_hot) to 6.2 (ff_cold). These are operating points of the landed schematic (`signoff sim` of a scratch deck with `--schematic` at each corner, design time).

**Decision time at small overdrive.** The alone bench cannot place 0.1 mV of overdrive, because it finds the trip point only to 0.2 mV. A scratch deck built from it (buffered output, merged extracted netlist, design time) first finds the trip point from each side on a ramp of 0.025 mV a clock, after the input has settled 2 mV away on that side. It then holds the input 2 mV away, moves it to 0.3 mV short of the trip point for ten clocks, and 0.3 ns after a rising edge steps it to the overdrive past the trip point. The next decision is timed at the buffer output, rising and then falling.

| Overdrive (mV) | ss_hot, rise and fall (ns) | ss_cold, rise and fall (ns) |
|---|---|---|
| 1.2 | 0.389, 0.402 | 0.375, 0.392 |
| 0.5 | 0.426, 0.435 | 0.417, 0.430 |
| 0.3 | 0.453, 0.457 | 0.449, 0.458 |
| 0.2 | 0.483, 0.481 | 0.483, 0.490 |
| 0.15 | 0.516, 0.506 | 0.525, 0.532 |
| 0.1 | one clock late | one clock late |

At 0.1 mV the first decision after the step leaves the output where it was, and the next one flips it. Between 1.2 and 0.15 mV the time grows by 50 to 70 ps for each factor of e in the overdrive. The alone bench, which alternates sides at every clock, reads 0.440 ns at ss_hot and 1.2 mV, so decision_alone is read on the slow side of these figures.

**Decisions alternate near the trip point.** With a constant input held from 0.6 mV below to 0.2 mV above the threshold at ss_hot, the landed comparator decides high and low on alternate clocks. At 0.8 mV below it stays low and at 0.4 mV above it stays high (scratch copy of the alone bench with the input held for 60 clocks, design time). The drawn comparator of bc9c5a8 stays low up to 0.2 mV above and decides two high, two low at 0.4 mV. An input that rises slowly from below first flips the output 0.28 mV below the threshold. The band sits within the edge rows, and we have not traced its cause.

**V15: the preamplifier pair halved.** On V14 the transistors' step at tt took 45.2 ns where the schematic comparator of bc9c5a8 took 17.7 ns. vreg climbs back into the window at about 6 mV/ns, and the latch sees it through the preamplifier: the phase of the preamplifier's gain at 1 MHz gives the delay that a ramp sees at an and ap, 0.93 ns at tt and 1.04 ns at ss_cold on the drawn V14, half a clock. The low comparator then asks for an eighth unit with vreg 5.2 mV above vthl, and the array overshoots past vthh. The capacitance at an and ap is mostly the pair's own drain and gate overlap and its wiring. Each variant below was an AC run of the tracking state (clock low) on the schematic at tt and ss_hot, scratch decks, design time:

| Variant | Gain at tt, ss_hot | Delay to a ramp at tt, ss_hot (ns) |
|---|---|---|
| V14 (pair 60 um, loads 2 x 20 um) | 5.31, 4.26 | 0.755, 0.826 |
| loads 2 x 16 um | 4.64, 3.75 | 0.657, 0.724 |
| pair 30 um in 12 fingers of 2.5 um | 4.86, 3.94 | 0.494, 0.543 |
| pair 30 um, loads 2 x 16 um | 4.21, 3.42 | 0.426, 0.471 |
| pair 42 um at l = 0.35 um | 5.07, 4.10 | 0.576, 0.625 |

The pair at 30 um keeps weak inversion and most of the gain, and costs no current, so V15 takes it, in the same twelve-unit common-centroid array with the units and dummies 2.5 um wide. The pair's own offset grows from about 1 to 1.4 mV sigma. Drawn and extracted (DRC and LVS clean in `signoff run signoff/comparator.toml`, design time), the delay to a ramp falls from 0.925, 1.010, 1.041, 0.845 and 0.824 ns to 0.733, 0.803, 0.818, 0.669 and 0.660 ns at tt, ss_hot, ss_cold, ff_cold and ff_hot, and the gain from 5.31, 4.26, 5.56, 6.13 and 4.69 to 4.81, 3.89, 5.01, 5.49 and 4.25. The wiring on an and ap now carries about a third of the delay. decision_alone reads 0.447 ns at ss_cold (0.446 ns on V14). At ss_hot and 1.14 V the pair keeps 0.321 and 0.265 V across drain and source at the low and the high edge, against a V_DSsat of 0.139 and 0.140 V, and the tail carries 22.3 uA (operating point of the schematic, scratch deck, design time). The step at tt now recovers in 20.1 ns with seven units, and the other four corners recover within 0.01 ns of V14 (`signoff sim signoff/alnsmc.toml step` at the five corners on a scratch copy of the tree, design time). Both comparators with their buffers draw 142.7 to 144.2 uA at tt over 30 samples, against 145.5 uA on V14.

The cost is offset at the fast corners, where the gain is lowest. At ff_hot, edge_high's 3 sigma about the mean rose from 10.56 to 12.24 mV, within 15 mV, and sample 21's high comparator trips 8.33 mV above vthh, past the end of the edges bench's ramp, which then reached 8 mV on each side. That run gave no value, and the bench's ramp now runs 16 mV to each side: the middle 16 mV at 0.5 mV a clock and the 8 mV beyond each end at 2 mV a clock, in the same 80 ns, so the bench's CPU time is unchanged (`signoff sim signoff/alnsmc.toml edges --corner ff_hot --samples 30`, design time).

## Digital loop

**vlnggen output name.** ngspice's vlnggen names its library after the first `.v` source, so with `.sv` sources alone it wrote a file called `.so`, and ngspice exits 0 when the build fails. The Makefile renames the output and stops with the build log when it is missing.

**vlnggen options.** ngspice took `--top-module` as one of its own options. The Makefile calls `ngspice -- vlnggen ...`.

**Verilator pragma.** A comment that began with the word Verilator was read as a pragma and stopped the build. The comment was reworded.

**Planting the clock-gate fault.** A first copy of the R3 fault (latch open while clk is low, OR gate kept) passed the RTL bench, because while decisions change only in the high phase it behaves like the correct gate. The planted copy now uses the AND gate of a rising-edge gate, which the bench catches.

**The register's output budget through the flow.** The routed register (flow/run.py, slow library at 1.08 V and 125 C with the 5% derate) first reached on[k] 1.061 ns after the falling clk edge, against the 0.92 ns that the half period leaves once the unit's inverter and gate (0.08 ns) are taken off, so setup slack was -0.141 ns. The path was the clk port (0.03 ns), two clock buffers ahead of the gate (0.22 ns), the gate (a nor2b, 0.13 ns), a root and a leaf buffer for the sixteen flip-flops (0.30 ns, since Liberty's fanout limit of 8 rules out one driver) and the flip-flop (0.37 ns). The stock tree puts the two buffers ahead of the gate because it balances the enable latch against the flip-flops. The enable needs some of that delay, because it arrives at 0.5 ns and the OR of up and down and the latch bring it to the gate just after the falling edge. These were tried, each a run of flow/run.py on a scratch copy of flow/ between commits 1ef3c9b and 47becca, with setup slack at the slow corner:

| Attempt | Setup slack | What moved |
|---|---|---|
| Stock tree, buf_8 and buf_16 clock buffers | -0.141 ns | outputs late, gate and data clean |
| Tree on the gated net alone | -0.26 ns | outputs met by 0.08 ns, gating check (-0.16 ns) and data setup (-0.26 ns) failed |
| Port buffers on inputs only | -0.197 ns | the input buffers delay the enable |
| A buf_16 root, or a larger gate | -0.11 ns, or worse | the root gained 0.03 ns, the gate lost by its own input load |
| Two clock gates of eight flip-flops each | -0.133 ns | the tree stayed as deep |
| buf_4 as the comparators' buffer (set_driving_cell), stock tree | -0.134 ns | gating check gained 0.19 ns, outputs unchanged |
| buf_4, tree on the gated net alone | -0.063 ns | outputs met by 0.10 ns, data setup failed |
| buf_4, tree on the gated net alone, one buf_1 ahead of the gate | 0.000 ns | every check met |

Up and down each fan out to seven cells (31 fF with the wiring), and the comparators' sg13g2_buf_1 gave them edges so slow that the enable reached the latch 0.63 ns after the rising edge. The comparators now drive the register through sg13g2_buf_4, and flow/clock_tree.tcl places one buf_1 between clk and the gate and builds the tree below the gate alone. Every check is then met at both corners (`make flow`, and report_checks on its routed design for the split by path): the worst output is 0.0027 ns early, the flip-flops' data 0.027 ns, the gating check 0.065 ns, and the enable latch borrows, which OpenSTA reports as a slack of exactly 0. The margin is small but the flow is deterministic (OR_SEED 1, NUM_CORES 2), and the flow bench reprints it on every run. d_cosim now carries the routed 0.917 ns. The row unit_latency (0.3 ns from the falling edge to a unit's gate) cannot hold with a real register behind a clock gate, and stands in signoff/pending at 0.97 to 1.00 ns.

**The comparators' real load.** The edges bench left the comparators' buffers unloaded. With the register's 31 fF on each, the decision time with sg13g2_buf_1 rose from 0.40 to 0.54 ns at ss_hot (no mismatch), over the 0.5 ns row. sg13g2_buf_4 gives 0.48 ns, and sg13g2_buf_2 0.49 ns. A wider output latch in the comparator (set devices 2 or 3 um) gave nothing or lost 0.07 ns, so the comparator is unchanged. These came from copies of the edges deck with each buffer and load, run by `signoff sim` at ss_hot (and ss_cold for the latch) without mismatch on commit 47becca. With 30 samples the worst decision is 0.495 ns at ss_hot sample 10, within the row (CI run of e757e93). The edges bench and the top level now carry the 31 fF.

**Flow traps.** OpenSTA takes one of -early and -late per set_timing_derate call, and set_input_delay takes -max and -min in separate calls. A Tcl hook such as POST_FINAL_REPORT_TCL is sourced inside a procedure, so its variables must be global. sta::max_fanout_violation_count crashed openroad in a run that read the final database by hand, and report_check_types -violators gives the same counts. yosys-abc needs TMPDIR=/tmp.

**Decisions that the routed register would miss.** d_cosim took up and down through 20 ps bridges, so the simulated register accepted a decision until the falling edge, 1 ns after the deciding edge. The routed register needs it 0.5273 ns after the rising edge at its flip-flops (the SDC's 0.5 ns input delay plus 0.0273 ns of data setup slack) and 0.5649 ns after it at its clock gate (plus 0.0649 ns of gating slack), from report_checks on the routed design of `flow/run.py` (design time). One delay on every copy cannot match both. With both copies at the flip-flops' delay, a withdrawal between the two deadlines reaches silicon's gate in time, so silicon holds while the simulation moves. With the gate's copy undelayed (design review M5), a withdrawal after 0.565 ns closes the simulated gate although silicon's gated clock has already fallen on the old decision, so the simulation holds where silicon adds a unit. The wrapper (rtl/register_cosim.sv) now takes each decision twice. A gate in front of shift_register takes the copies delayed by 0.436 ns, the register itself the copies delayed by 0.473 ns, both counted beyond the clock bridge's 20 ps, so d_cosim takes a decision until 0.564 ns at the gate and 0.527 ns at the flip-flops. The gate's copies carry 0.436 ns and not 0.435 ns because the gating slack came out at 0.0649 ns. Every bridge slices at half the supply, where the flow times its arrivals, so the edges add no delay of their own. The synthesised register is unchanged.

The flow bench prints both deadlines of the routed register and of the wrapper, and the row register_deadline fails when d_cosim would take a decision later than the routed register (margin 0.0003 ns, at the flip-flops, `signoff sim signoff/alnsmc.toml flow`, design time). tests/test_register_timing.py runs the wrapper in ngspice with decisions raised and withdrawn 0.546 ns after the edge, and each of three joined variants (both copies at 0.436 ns, both at 0.473 ns, the gate's copies undelayed) ends with a different unit count.

The top-level benches before and after the split (`signoff sim signoff/alnsmc.toml step ripple static polarity --corner tt,ss_hot --samples 0`, design time, on HEAD bc9c5a8 and on the split bridges):

| Figure | tt, before | tt, after | ss_hot, before | ss_hot, after |
|---|---|---|---|---|
| Recovery (ns) | 17.712 | 17.709 | 59.202 | 59.203 |
| Frozen (ns) | 18.985 | 18.986 | 60.987 | 60.987 |
| Droop (mV) | 53.262 | 53.262 | 79.616 | 79.614 |
| Static error (mV) | 19.446 | 19.446 | 16.655 | 25.087 |
| Static moves in the windows | 0 | 0 | 0 | 1 |
| Ripple (mV) and moves | 0.0272, 0 | 0.0272, 0 | 0.0179, 0 | 0.0179, 0 |
| Units added and removed (polarity) | 10, 8 | 10, 8 | 10, 8 | 10, 8 |
| Falling edge to the first unit's gate (ns) | 0.981 | 0.981 | 0.996 | 0.996 |

**A late hand-off in the static staircase at ss_hot.** With the split bridges static_frozen is missed at ss_hot. The 3 mA level lies just above the analog range there, so vreg creeps down to vthl at about 0.02 mV/ns, and the low comparator (schematic) decides up 0.68, 0.60, 0.56, 0.54 and 0.53 ns after the edge as its overdrive grows, and withdraws in each following cycle. Each of these arrives after the flip-flops' deadline, as it would in silicon, and the first up that counts came 0.519 ns after its edge, so the first unit turned on at 537 ns instead of 513 ns. That is 97 ns after the step and 7 ns into the level's 80 ns window, which then holds one move and reads 25.1 mV of error (a scratch copy of the static deck saving up and clk, ss_hot, design time). With the drawn comparator at the top level the same level hands off 69 ns after its step at ss_hot, 21 ns before its window opens, and static_frozen is met with no move in any window at the five corners, at an error of 22.9 mV at worst (ff_hot). The latest hand-off is 27 ns after its step at ss_cold, 21 ns at tt and 13 ns at ff_hot, and at ff_cold the array never moves (`signoff sim signoff/alnsmc.toml static` at the five corners, design time). The levels stay 170 ns long, because with the drawn comparator static already takes 447 s (ff_hot) to 487 s (ss_cold) of CPU a corner, and 80 ns more a level would add about 140 s and take a run past the 10 minutes that one simulation may take. The hand-off at the top of the analog range has no fixed bound, since a level that sits a few microamps past the range lets vreg creep to vthl as slowly as that excess allows. The bench therefore prints the latest hand-off after any step of the staircase (static.handoff_ns) beside the time a level leaves before its window (static.handoff_room_ns), so a hand-off that drifts toward its window shows on every run before it lands inside one.

## Loop model

**Result vectors in ngspice's const plot.** In the model bench's first AC deck the full-load point read 0 mA and the loop gain never crossed unity, because a vector made with `let` in a `.control` block lives in the current plot and was gone once `setplot const` was called. The noise deck lost the preamplifier's gain after `noise` the same way. Every result vector is now made in the const plot before the first analysis, as benches/loop.sp does.

**The register's delay in the model.** The model first assumed that a unit changes within half a clock of the falling edge, and raised an error once d_cosim took the routed register's delay. It now reads the bridge, d_cosim and edge delays from circuits/register.spice and lets a change land up to one clock after the falling edge, so a unit changes after the next rising edge, as in the transistors.

**The analog loop's form.** A first form, i = I(vreg) + G (vreg - u), matched the unity-gain frequency and phase margin but its DC gain came out 6 to 17 dB low at light load, because S - G is a small difference of two near-equal numbers there. Its step also drooped 4 to 11 mV less than the transistors (13.9 mV against 24.8 mV at ff_cold), since the load line acted at once. The load line now acts behind the fitted pole, i = I(u) + g (u - vreg), with g set by the DC gain. DC gain and phase margin then match, the unity-gain frequency is within 2.3 %, and the recovery error fell from 12.6 % to 0.2 % at ss_hot.

**model-mismatch and a pending row.** The target stopped after its simulations, because signoff sim exits 1 when any row misses, and the edges and offset benches carry the pending row light_load. The target now prints signoff's status for that run and goes on, since spec/values.csv holds the sigmas either way, and the model script fails on its own if a sigma is missing.

**The comparator deck's buffer.** The model's comparator deck first used sg13g2_buf_1 after the top level had moved to sg13g2_buf_4. It now reads the buffer cell from circuits/alnsmc.spice.

**The model without the pass gate's slew.** Once the extracted analog loop carried the follower's p-well junction and the steered pull-up, the model's recovery fell away from the transistors' at three corners (17.8 % at ss_cold, 20.3 % at ff_cold and 61.7 % at ff_hot in the CI run of commit a901db9), and it drooped 7 to 24 mV less than they did. The linear loop let the analog current follow its load line through one pole, while the transistors' pass gate must first slew down from its light-load level on the sink's 10 uA into about 400 fF. At ff_hot that delay left vreg 4 mV above vthh after the array's overshoot, so a unit came off and the recovery doubled. The model bench now runs a transient of the analog loop alone (vreg forced from its light-load level to vthl) and limits the rise of the analog current to the ramp that reaches 90 % of that swing in the same time. A ramp fitted from 10 to 90 % of the swing left ff_cold at 18.1 % and ff_hot at 60.1 %, because it skips the slow start. With the ramp from the step, the model bench gives 0.4 to 10.0 % at the five corners (`signoff sim signoff/alnsmc.toml model` at the five corners, design time).

**The pass gate as a state.** The ramp of the note above reached 10 % of the light-load swing at 0.57 to 0.94 ns, where the transistors take 2.1 to 2.95 ns, and it slowed the step from mid-load as well (design review E3). The model now carries the pass gate voltage, which falls no faster than the buffer's sinks less the steered pull-up discharge its capacitance, and reads the current from the pass device's table (doc/model.md, pass gate). A fit of capacitance and pull-up alone put the first 10 % 0.3 to 0.8 ns late at tt, ss_hot and ff_hot, since the transistors' gate falls at an even rate at first while the sink grows: the OTA output drags the gate along through the follower's own capacitance. A coupled share of the aim's fall closed that. Fitted to the two stepped transients alone, the 10 mA step drooped 2.6 mV too little at tt and ff_hot, and fitted to ramps at 10 mV/ns alone the second comparison drooped 8.9 to 10.7 % too much, so the fit takes both shapes from both loads. The pull-up comes out near zero at tt and the slow corners and 12 to 16 µA at the fast ones. The inverse of the pass table first ran on an even current grid of 6 µA steps, which could not place the gate below 0.1 mA, and now runs on an even grid in log(current).

**Starting the model from a transistor run.** The first start bisected for the sensed voltage u that makes the loop's target equal the transistors' analog current. Above the light load the load line falls more slowly than the output conductance term rises, so the target no longer falls with u, and at tt the bisection ran to the top of the grid (u = 1.1 V) with the gate 0.13 V below the transistors'. The second comparison's droop came out 16.6 % too deep. u is now placed where the load line supplies the transistors' current, which gives 6.9 %.

**The comparator's lag and the step at ff_hot.** Since the steered pull-up (commit 7e8a4aa) the transistors' step at ff_hot adds a fifth unit on a decision 2.3 mV above the low comparator's trip, and recovers in 30.2 ns, not 12.2 ns (the same 30.18 ns with the register's single bridge and with the split bridges). The comparator sees a moving vreg through its preamplifier, whose pole (380 MHz at ff_hot, from the noise deck's AC run) lags 0.42 ns, and ten ramps across the clock phase put the transistors' lag between 0.32 and 0.52 ns. The model now decides on vreg behind that pole, which brought the last entry of the second comparison within 1.9 to 4.5 % at ss_hot and ff_hot. The step at ff_hot is still missed (59.2 %, model_recovery): the model's slew ends about 0.15 ns early, vreg is 1.6 mV higher at 63 ns, and it keeps four units. A floor under the gate at the load line's gate at 0.85 or 0.86 V, and a longer lag, were tried on that step: the floor changed nothing, and a lag of 0.63 ns took the fifth unit but left the array cycling for 389 ns. The ramp passed there only because it drooped 0.8 mV deeper than the transistors (`signoff sim signoff/alnsmc.toml model` at the five corners into build/work/model5, and scratch scripts on its parameters, design time). That decision sits within half a millivolt of the trip in the transistors themselves. Replayed into the comparator with its threshold feed, buf_4 and 31 fF, the transistors' own vreg from 48 to 68 ns gives up at 63.0 ns, and the same waveform 0.5 mV higher does not (scratch deck on a metered copy of the step at ff_hot, design time). Taken through the model's lag and trip, the transistors' vreg lies 0.13 mV below the trip at that edge and the model's 1.24 mV above it. Forced along the transistors' vreg, the model's analog loop delivers 1.8 pC more than theirs by 63 ns, 0.9 pC at the end of the slew (55.5 to 58.5 ns) and 0.9 pC in the 5 ns after it, where the transistors stay 0.1 to 0.3 mA below their own load line. A model within 1 mV of the transistors cannot place such a decision, so the figure at ff_hot was met or missed by chance (59.2 % here, 0.75 % with the ramp).

**The second comparison's recovery.** The last entry into the dead-zone after the step up is set by the last unit that comes off at vthh after the array's overshoot, a decision within a millivolt of the trip, and the model's and the transistors' differed by 20 ns (24 and 31 % at ss_hot and ff_hot before the lag above, 46 % at tt after it). The row judges the overshoot, the droop and the return through vthl, and prints the last entry beside them. On the drawn comparator the last entry missed by 37.8, 0.2 and 56.8 % at tt, ss_hot and ff_hot, while the judged figures stayed within 11.5 % (build/work/model_final, design time).

**The register's deadlines in the model.** Once the register took up and down through split bridges, a decision that reaches its pin after 0.527 ns misses the flip-flops and one after 0.564 ns misses the clock gate, and the register then takes the value that the comparator's output held from the clock before. The model still took every decision at the falling edge. It now times each decision from the comparator's own decision time against overdrive at the corner (a decision deck with buf_4 and 31 fF, 0.5 to 50 mV past the trip) and lets a late swap miss each deadline as the routed register does (doc/model.md, comparators). On the schematic comparator the pin was reached within 0.17 to 0.28 ns at ff_hot and within 0.30 to 0.53 ns at ss_hot, so the deadlines changed nothing at ff_hot. At ss_hot they cost the model its match on the earlier tree: a noisy up decision 0.38 mV from the trip at 83 ns came too late to withdraw, the model added a fifteenth unit as the transistors did, and its slow return from the gate's ceiling then took vreg below vthl at 129 ns (recovery 81.2 ns against 59.2 ns, 37 %, on the parameters of build/work/model_all with the decision deck run at ss_hot, design time). The last cause is the same one that makes the second comparison droop too deep. On the drawn comparator only swaps within 0.3 mV of the trip come too late, at ss_hot and ss_cold (build/work/model_final).

**The loop's pole on the gate.** At both AC points the fitted output conductance g equals the pass table's own conductance at the operating gate within 0.5 %, so moving the pole from the sensed voltage onto the gate, with the follower's exponential approach merging into the sink's slew, keeps the small-signal loop. It was tried as a cure for the slow return from the ceiling. Refitted at ff_hot it followed the light step worse (misfit 3.3 % against 0.8 %, 90 % of the swing at 7.2 ns against 5.85 ns) with the pull-up driven to the edge of its range, and the step ended outside the window (scratch script on the parameters of build/work/model_all, design time). At full load the fitted pole (113 MHz at ff_hot) is far below the follower's own, so it belongs to the OTA output. A second form kept the sensed voltage behind the full-load pole and gave the gate the follower's own pole, set to the light-load pole at the light-load sink (its voltage scale came out at about 38 mV at ss_hot, near n kT/q). On the drawn comparator's tree it fitted the four slew transients within 0.8 to 1.6 % at tt, ss_hot and ff_hot (0.7 to 5.9 % before) and brought the step at ff_hot to 0.26 %, but at ss_cold it missed the mid-load ramp by 7.9 % and the step by 110 %, and it left tt and ss_hot as they were (scratch script on the parameters of build/work/model_final, design time). The sensed voltage keeps its interpolated pole.

**model_recovery on the drawn comparator.** With the drawn comparator at the top level the preamplifier's pole fell to 165 to 214 MHz, the transistors' step at tt grew from 17.7 to 45.2 ns, and model_recovery is missed at tt (55.9 %), ss_hot (35.9 %) and ff_hot, while the droop stays within 0.9 mV at every corner (`signoff sim signoff/alnsmc.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/work/model_final -j 2`, design time). At tt the transistors add an eighth unit on a decision 0.16 mV past the trip as the model sees it, where the model lies 1.09 mV past it and keeps seven. At ss_hot and ff_hot the model returns from the gate's ceiling late after the array's overshoot: forced along the transistors' vreg at ss_hot its analog current is 0.2 to 0.8 mA short from 124 to 130 ns, its vreg falls 3.6 mV deeper and two more units come on, and at ff_hot one more unit sets the model cycling between one and five units for the rest of the run. The bench first stopped with an error there, since measure/step.py fails on a run that ends outside the window, and it now gives such a model the whole 400 ns as a lower bound of its recovery (700 %) and prints model_settled = 0. The late return is the one that makes the second comparison droop 5.4 to 7.3 mV too deep. Neither form of the note above cures it at every corner, and it is not yet cured.

**The gate's ceiling and the preamplifier's delay to a ramp.** Two changes brought model_recovery back within 15 % at the five corners. The model now lets the gate climb above its light-load level, where the pass device is nearly off, with a capacitance and a fully steered pull-up of its own, fitted on a fifth transient of the analog loop alone that starts at vthh + 10 mV (doc/model.md, the gate's ceiling). With it the late return from the ceiling went: ss_hot fell from 35.9 to 0.13 % and ff_hot from 700 to 0.09 %, while tt stayed at 55.9 % (build/work/model_s1, design time). At tt the miss was the eighth unit of the note above, and V15 removed it from the transistors. The model then missed ff_hot instead (71.2 %): its comparator saw vreg behind the 3-dB pole of the preamplifier's gain, 263 MHz or 0.60 ns there, while a ramp sees the sum of the preamplifier's time constants, 0.66 ns. At 6.7 mV/ns that is 0.4 mV, and the transistors' fifth unit at ff_hot was decided about 2 mV past the trip. The model now takes its lag from the phase of the preamplifier's gain at 1 MHz, where the phase is the group delay within 0.1 %. With both, model_recovery is 0.83, 0.12, 0.19, 1.45 and 0.08 % at tt, ss_hot, ss_cold, ff_cold and ff_hot, and model_second 1.65, 2.60 and 1.76 % at tt, ss_hot and ff_hot (`signoff sim signoff/alnsmc.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/work/model_s2 -j 4`, design time). Ramps replayed into the V14 comparator at tt (scratch decks, design time) needed 0.4 to 1.2 mV more lag than the 3-dB pole gave at 2 and 8 mV/ns, so even the group delay may fall 0.05 to 0.1 ns short of the transistors' lag.

## Benches

**Static fall in steps.** A first descending staircase in 1 mA steps held for 150 ns counted two moves inside its measurement windows at tt. Neither was a limit cycle. The array only sources current, so after a step down vreg rises at the excess current over 1 nF and can take longer than the settling time to reach vthh, and the expected hand-off then lands inside the window. The fall is now a 1.5 us ramp, and the bench counts the moves beyond the net change (static.descent_extra), which a unit that leaves and comes back would raise.

**Polarity hold.** The first polarity deck pulled vreg to 0.85 V through 1 kOhm. The first unit alone (1.4 mA) lifts vreg past the window through that resistor, so the count went up once and then down. The deck now holds vreg through 0.1 ohm, within 5 mV of the source at the largest array current.

**CPU time of the clocked runs.** The step bench took 182 s at tt with reltol 1e-4. ngspice spent most of it evaluating devices over about 40,000 accepted timepoints for 950 ns, some 84 a clock cycle, and these are set by the clock and bridge breakpoints rather than by the truncation error: trtol 20 and a 200 ps maximum step changed neither the count nor the time (scratch copies of the tt run, `ngspice -b`). reltol 1e-3 halved the time, and the step's figures moved by 0.01 ns and 0.004 mV, so every top-level deck sets it. The benches other than regulate and reset also start with the supply up from the operating point and release rst_n at 10 ns, so a step run simulates 450 ns (45 s at tt with the machine lightly loaded).

**Static levels.** With 150 ns levels judged over their last 80 ns, the last hand-off at ss_hot came 56 ns after a step (5 mA level, `signoff sim ... static --corner ss_hot` on the first cut), 14 ns before its window opened. The levels are 170 ns, so a hand-off may come up to 90 ns after its step, and the bench prints the latest one as static.handoff_ns (the late hand-off at ss_hot is under Digital loop).

**Controller current at the top of the analog range.** The iq bench first read the controller at 0.1 mA and at 10 mA only, where the analog loop carries little, and missed the peak. With a load ramped slowly to 6 mA at tt, the array stayed empty, the analog loop carried it all, and the controller drew 409.1 uA (design review E1). A ramp to a fixed load either stops short of the top or passes it, and once a unit is on the reading falls by about 16 uA (F4). The bench now ramps the load quickly to 4 mA and then at 5 uA/ns to 8 mA, finds the low comparator's first up decision, and averages the controller current over the 5 cycles before it. That phase fails when a unit is on or when vreg sits more than 2 mV above vthl, since either means the ramp did not reach the top. Before the limit resistor (Analog loop) the top phase read 417.8 uA at 6.51 mA on the schematic at tt, against 340.7 uA at 0.1 mA (`signoff sim` of the iq bench with `--schematic --corner tt` on a copy of the tree, design time). The run simulates 1.5 us and took 246 to 278 s of CPU at tt on the extracted core with the drawn comparator.

**Probing inside a drawn block.** Once power_array had its layout key, the polarity bench's probe v(xdut.xarray.xu0.gate) gave "no such vector", because signoff renames the probes of a drawn cell only where the deck places that cell itself. The bench probes the extracted net name, xu0_gate, and the row stands in signoff/pending as a tool limitation.

**Timestep at ff_wcs.** With the 31 fF load on the comparators' buffers, the edges bench stopped with 'timestep too small' on clk at the first clock edge at ff with worst-case passives, a crossing outside CI. A 20 ps step limit on its transient runs it, and left every figure at the five sign-off corners unchanged (nominal runs), at 55% more CPU time.

**CPU time on the drawn comparator.** The CI run of commit 9206ea6 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, nothing else running) took 215.1 minutes of user CPU time and 1.5 of system time against the budget of 150: ngspice's analysis time summed to 3301 s for static, 2641 s for edges, 1585 s for regulate, 1268 s for model, 1212 s for step, 887 s for ripple, and less for the rest, and the static run at tt took 685 s against the 10 minutes that one run may take. At commit 03b92a9 the same benches had taken about 40 % of that. A quiet rerun of the step at tt took 105 s against 122 s in that run, so running eight at once costs about 16 %. A step at tt spends 89 % of its time loading the devices' equations, over some 88 accepted time points a clock cycle: about 50 within 0.1 ns of the two clock edges and one every 100 ps between them. Neither KLU nor device bypass changed the time. Trapezoidal integration, with the step limit raised from 100 to 250 ps, took the step bench from 105 s to 62 to 74 s a corner, and moved its figures by at most 0.01 ns and 0.02 mV at the five corners against gear with 100 ps (scratch copies of benches/step.sp, `signoff sim ... step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, design time). The clocked top-level benches and the model bench's second comparison now use both. The edges bench, which runs the comparators alone with reltol 1e-4, keeps gear, and its 20 ps step limit (the note above) now applies only at the crossings, where benches/crossings.toml sets it: at tt the ramp run took 11.3 s instead of 16.4 s, with the same trips within 0.01 mV and the same decision time. The schematic comparator in place of the drawn one was not faster (9.6 s against 8.2 s for the same run).

## Datasheet benches

**ngspice's $& takes no index.** The first cut of the loop bench's parameter file echoed `$&loads[0]`, and ngspice stopped with "&loads[0]: no such variable", which voided the phase margin row at tt (`signoff sim signoff/alnsmc.toml loop --corner tt`). The light and full load are now echoed from the scalar `load` inside the sweep, at its first and last point, and every figure the bench prints is unchanged.

**Step down from an operating point at 10 mA.** The operating point cannot start the step-down bench at 10 mA: with every unit off in reset, the ideal 10 mA sink would pull vreg far below the window, past the pass device's full current (3.4 mA at ss_hot), as the ideal sink did at power-up (design notes, analog loop). The bench takes its operating point at 0.1 mA, releases rst_n at 10 ns and steps the load up to 10 mA at 20 ns, as the step bench does, so the array has climbed to its 10 mA setting (recovery at most 64 ns at ss_hot) long before the step down at 250 ns. The post script fails a run whose array still moved in the 20 ns before the step.

**The step down depends on the setting the array settled at.** The overshoot of the step down is set by the array current that is still on when the load falls, so it follows the number of units that the array settled at after the step up to 10 mA, and that number is not unique inside the dead-zone. A scratch run at tt with the register's output delay at 1.061 ns (an intermediate back-annotation from the flow) settled at 5 units and gave 65.6 mV and 443 ns; the committed design (20 ps) settled at 6 units and gave 91.5 mV and 711 ns (`make step-down`, commit 1ef3c9b). At commit 47becca (routed delay of 0.917 ns and buf_4 drivers) the step down gave 90.6 mV and 701 ns at tt and 103.8 mV and 816 ns at ss_cold, the slowest (`make step-down`). Every corner returns within 1 us, and the bench runs 2 us past the step.

## Layout

**Deep n-well ring.** The kit's `sg13g2::deep_nwell_draw` failed KLayout's nmosi.d on a test follower, because its ring overlaps the nBuLay by 0.365 um against 0.62 um. We draw our own n-well ring, 0.85 um over the nBuLay, with the nBuLay 1.25 um past the active.

**Source strap across the n-tap ring.** A metal1 strap from the follower's source crossed the closed n-tap ring and shorted its source to vin (Magic warned that the ports were shorted). The ring stays on metal1 and the strap lands inside it from metal3.

**Painting pwell over the deep n-well.** Painting pwell over the dnwell rectangle replaced the inner half of the n-well ring, which lies in the same plane. We paint no pwell there, and the generator's own pwell under the device gives it the isolated body.

**Via columns against the gate bar.** The MOS generator's via columns with viasrc and viadrn at 100 sat 0.105 um from the gate's metal2 bar (M2.b asks for 0.21 um). They are drawn at 80.

**Dummy driver PMOS.** With its poly pad left open, LVS counted 34 PMOS against 32 and KLayout flagged a 0.08 um poly notch (Gat.b). The pad is now joined to the gate and tied to vin, so every terminal of a dummy is on vin and LVS drops it.

**Port labels lost in flattening.** `flatten -nolabels` dropped the top cell's port labels too. The devices are generated with doports 0 and flattened with a plain `flatten`.

**Half-width fault after drawing.** Once the array had its layout key, the planted half-width unit, a patch of the schematic alone, was caught by LVS only, because the rows then simulate the extracted netlist. The layout script now takes the unit's finger width from one variable, and the fault halves it in the schematic and the layout together, so LVS matches and the unit row fails.

**No resistor in LVS.** Magic's rppd from the generator came out of LVS as no resistor at all, because Magic's tech has no layer for EXTBlock (111/0). The analog loop's script writes the generator's resistor to GDS, copies its salicide block onto EXTBlock with KLayout and reads it back read-only as the cell analog_loop_rppd, placed after the flatten so that it keeps its layers.

**Derived nBuLay next to the follower.** KLayout's deck derives nBuLay under any n-well wider than about 3 um, so the PMOS row's own n-well put derived nBuLay 0.1 um from the follower's (NBL.b asks for 1.5 um). The row's n-well now stops 1 um short of the follower's ring.

**Small metal1 pads from the generator.** Every gate contact of the 40-finger mirror and the contacts of the 0.15 um wide PMOS came with metal1 pads under the minimum area (M1.d). Gate bars are painted whole over each multi-finger device, and the narrow devices' contacts are padded.

**Tail bus spacing.** The pair's source columns (0.88 um pitch) and the tail's drain columns (1.38 um pitch) met the tail bus 0.18 um apart (M2.b, V2.b). The pair's sources land on the upper part of a 0.9 um bus and the tail's drains on the lower part.

**Amp node over its budget.** The OTA output first came out at 51 fF of wiring against 40 fF, because the generator's full-length via1 columns ran the metal2 of every source beside the metal2 of every drain over the fingers. One via1 per column at its outer end took it to 40.6 fF. Two follower variants with less gate metal failed pSD.j or left the gate open in LVS.

**Fingers extracted one by one.** Magic extracted each finger as a device of its own, 178 MOS in the loop against 18 in the schematic, and with both blocks drawn the step at tt took 127 s of ngspice time and static 915 s, over the 10 minutes a run may take. The kit's model also scales a device's outer gate fringe by 1/ng, so per-finger devices each carried a whole device's fringe, and the loop's margin at ff_cold read 49.1 degrees. `make extracted` merges each device's fingers into one instance with ng fingers (layout/merge_fingers.py), which signoff checks against the schematic, and the configurations simulate that netlist: 53.7 degrees at ff_cold, and the step at tt in 42 s.

**Margin at the cold crossings.** On the per-finger netlist the loop had 44.5 degrees at ss with 1.32 V and 0 C and 45.5 degrees at ff with worst-case passives, against 47.2 and 48.2 on the schematic with its wire estimates. The merged netlist is rerun there by `make crossings`.

**Follower's guard ring on the pass gate.** The first drawing of the steered loop kept the generator's guard ring around the 72 um follower, inside a well 17.84 um by 7.96 um with the nBuLay 1.25 um past the ring. The junction came to 107.2 fF, and amp carried 58.0 fF of wiring, 13.9 fF of it to the follower's source, mostly the guard ring beside the gate bars. The loop bench on the extracted loop gave 45.55 degrees at ss_high_cold and 48.51 at ff_wcs (`signoff sim benches/crossings.toml loop --corner ss_high_cold,ff_wcs`, design-time run on the merged netlist). The follower is now generated without the ring and a p-tap strip at its right end ties the well, which shrank it to 17.35 um by 6.50 um. The junction fell to 80.7 fF, amp to 51.1 fF with 7.0 fF to the source, and the margin rose to 46.44 degrees at ss_high_cold and 49.15 at ff_wcs (same command, design-time run). Moving the mirror track 0.4 um further from the amp track took another 2.8 fF off amp.

**Amp node over its budget again.** The steered loop's amp node carries 51.1 fF of Magic's wiring against the 40 fF that the plan budgets for the OTA output, because the mirror grew from 80 to 128 um a side and the follower from 48 to 72 um, and most of the wiring is coupling inside those devices (amp to vin 14.9 fF, to the mirror 14.5 fF). The loop still meets its margin at every corner, 52.3 degrees at worst at ff_cold (`signoff run signoff/analog_loop.toml`, merged netlist of `make extracted`).

## Crossings

Each block's shortest bench was run without mismatch at the four crossings that the sign-off corners leave out, by `make crossings` at commit a2c8aab (power array and analog loop extracted with merged fingers, comparators schematic). ss_high_cold is ss at 1.32 V and 0 C, ff_low_hot is ff at 1.14 V and 105 C, ss_bcs is ss at 1.14 V and 105 C with best-case passives, and ff_wcs is ff at 1.32 V and 0 C with worst-case passives. Every row that these benches carry is met there.

| Figure | ss_high_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Phase margin (deg) | 49.5 | 78.3 | 77.4 | 50.1 |
| Analog range at vthl + 4 mV (units) | 6.77 | 2.55 | 4.04 | 4.76 |
| vreg - 0.9 V at 0.1 mA (mV) | 15.6 | 23.8 | 23.3 | 14.7 |
| Weakest unit (mA) | 1.80 | 1.33 | 0.86 | 2.67 |
| Pass device over one unit | 7.37 | 2.94 | 4.48 | 5.39 |
| Bias current (uA) | 7.70 | 14.26 | 13.31 | 8.24 |
| Lower and upper edge error (mV) | 0.01, -0.01 | 0.41, 0.39 | 0.01, -0.01 | 0.41, -0.01 |
| Decision time, 1 mV past the trip point (ns) | 0.320 | 0.377 | 0.479 | 0.223 |
| Comparators with buffers (uA) | 141 | 182 | 152 | 161 |

The comparator rows come from a rerun of the edges bench alone at the four crossings (`signoff sim benches/crossings.toml edges --corner ss_high_cold,ff_low_hot,ss_bcs,ff_wcs --samples 0`) after the comparators' buffers became sg13g2_buf_4 with the register's 31 fF on each, on commit 131f1aa with the edges bench's 20 ps step limit. Before that limit the run at ff_wcs stopped with 'timestep too small' on clk at the first clock edge. The other rows are from commit a2c8aab.

The two cold crossings have the least phase margin, as the analog loop's review found when the pass device was widened past 120 um. The light-load error at the two hot crossings is of the same size as at ff_hot and stands with the light_load row.
