# Drawn blocks

The power array, the analog loop and the comparator are drawn by `layout/power_array.tcl`, `layout/analog_loop.tcl` and `layout/comparator.tcl`, Magic scripts that place the kit's device generators and paint every wire at fixed coordinates. `make layout` (rules in `layout/layout.mk`) writes `build/layout/NAME.mag` and `build/layout/NAME.gds` for each, and `make layout-plot` renders `doc/plots/NAME_layout.png`. Each block is signed off alone by `signoff run signoff/NAME.toml`.

## Power array

The cell is 99.2 um by 38.5 um. Eighteen slots of 5.4 um sit in one row: the sixteen units in slots 1 to 16 and a dummy in each end slot. A unit holds its driver on the left (PMOS 2 um over NMOS 1 um, one shared vertical gate) and the unit PMOS on the right (six 2 um fingers at 0.13 um). The four outer source columns of the unit PMOS rise on metal2 to the vin bus, and the three drain columns fall on metal2 to the vreg bus. The driver output runs on metal1 to the gate contact bar along the bottom of the fingers.

From bottom to top the rows are the vreg bus, the substrate tap strip (vss), the driver NMOS, the n-well with the driver and unit PMOS, the n-tap strip and the vin bus. The n-tap strip is tied to vin where each source column crosses it. The buses are metal3, 12 um (vreg) and 19 um (vin) wide, which gives 1 mA per um for the 10 mA load and, on vin, the 8.3 mA of the analog loop's pass device as well. That current density is our own assumption, because the open kit states no rule for it.

A dummy slot holds a driver PMOS and a unit PMOS with every terminal on vin, and no driver NMOS. LVS drops them as shorted devices, and the extracted netlist keeps them, harmlessly.

| Port | Layer | Place |
|---|---|---|
| vin | metal3 | top bus, y 19.5 to 38.5 um |
| vss | metal1 | tap strip, y 12.95 to 13.35 um |
| vreg | metal3 | bottom bus, y 0 to 12 um |
| on0 to on15 | metal2 | bottom edge, 0.2 um wide, centred at x = 6.86 + 5.4 n um |

The on inputs run under the vreg bus to the bottom edge.

## Analog loop

The cell is 160.8 um by 45.4 um. Two device rows face each other across a routing channel: PMOS on top with their sources rising on metal2 to the vin bus, NMOS below with their sources falling to the vss bus. Drains and gates drop into the channel on metal2 and land with a via2 on metal3 tracks, one track per net. Columns from the two rows are kept apart in x, so they never meet in the channel.

From left to right the blocks are:

- Bias. The start-up pull-up xms1 and the PMOS pair xm3 and xm4 sit in the top row, and xm1, xm2, xms2 and xms3 in the bottom row. The rppd resistor (1 um by 40 um, 'bar 0') lies on its side under the vss bus, with nsrc on its left pad and vss on its right.
- OTA. The PMOS mirror is one generator device of 64 fingers of 4 um with a shared gate bar. Its 32 drain columns go ABBA to mirror (xm3) and amp (xm4). Under its left half, the input pair is sixteen two-finger units abutted on shared source columns, also ABBA. A units (xm1, gate vsense) have their gate bar on top and B units (xm2, gate vref) at the bottom, so each gate net has its own metal1 strip. The pair's columns fall halfway between the mirror's, so both sets of drains can reach the amp and mirror tracks without meeting. Each row has a dummy at both ends with every terminal on its supply. The tail xm5 (sixteen 2 um fingers) sits under the pair, with its drains and the pair's sources on the tail bus between them.
- Steering pair. xm6 (gate amp) and xm7 (gate mirror) sit side by side in the bottom row under the follower, in the same orientation, with their sources joined on metal2 to the drain of their tail xm8 beside them. xm7's drain rises into the follower's n-tap ring, which is the nearest vin.
- Follower. xmf (eighteen 4 um fingers) sits in its isolated p-well in the top row, as described below. Its drains rise on metal3 straight into the vin bus, and its sources leave on a metal3 strap to the right, which drops to the gate track.
- Pull-up mirror. The diode xm9 (eight 1 um fingers) and xm10 (seven) sit side by side on one gate bar, right of the follower. xm9's drains and the bar go to the pull track, and xm10's drains to the gate track.
- Pass device. Two halves of 26 fingers of 2 um share one gate bar, with the sense PMOS xms between them at the same pitch and orientation. The bar drops to the gate track at its left end, and the drains fall into the vreg bus in the channel. The buffer's sinks xmfix, xmd and xma sit under it in the bottom row, xma (6 um) on the tail's row so that its gate stays below the tracks.

The follower's finger count and the pass device's come from one variable each (`follower_width`, in 4 um fingers, and `pass_fingers`), and every position to their right follows from them.

The vin and vreg buses are metal3, 8 um and 8.4 um wide, on the same assumed 1 mA per um as the power array. The p-tap strip runs the full width above the vss bus, and the n-tap strip runs along the top of the PMOS row. The PMOS row's n-well stops 1.3 um short of the follower's nBuLay, because the kit derives nBuLay under any wide n-well and that must keep 1.5 um from the follower's own (NBL.b).

| Port | Layer | Place |
|---|---|---|
| vin | metal3 | top bus, y 37.2 to 45.2 um |
| vss | metal3 | bottom bus, y 3.6 to 6.6 um |
| vreg | metal3 | bus under the pass device, x 129.9 to 159.6 um, y 20.0 to 28.4 um |
| vsense | metal3 | track at y 18.4 um, left of the input pair |
| vref | metal3 | track at y 11.95 um, left of the input pair |

Magic writes no EXTBlock (111/0) for rppd, and LVS then sees no resistor. The script therefore writes the generator's resistor to GDS, adds EXTBlock over its salicide block with KLayout, and reads it back with `gds readonly true` as the cell `analog_loop_rppd`. That cell is placed after the rest has been flattened, so it is the top cell's only subcell, and `build/layout/analog_loop_rppd.mag` must sit beside `analog_loop.mag`.

A few generator outputs needed help. Small devices (the 0.15 um wide PMOS) get metal1 pads under the minimum area, so their contacts are padded. Long-channel and multi-finger devices get separate metal1 pads on each gate contact, so every gate bar is painted whole. The weak pull-up's gate bar ends 0.09 um from its drain pad, so both ends are cut back by 0.08 um after the flatten.

In the mirror and the pair every source and drain column has a single via1 at the end where it leaves the device, so the metal2 of neighbouring sources and drains does not run side by side over the fingers. The mirror track runs at y 21.2 um, 1.2 um below the amp track, which took 2.8 fF off amp against the tracks' first pitch of 0.8 um. Magic finds 51.1 fF of wiring on amp, mostly coupling inside the devices: to vin 14.9 fF, to the mirror 14.5 fF, to vss 8.1 fF and to the follower's source 7.0 fF. The gate net carries 40.1 fF of Magic's wiring and the 80.7 fF junction of the follower's p-well. On the loop bench the phase margin is 52.3 degrees at ff_cold, and at the cold crossings 46.4 degrees (ss_high_cold) and 49.1 degrees (ff_wcs).

Magic extracts each finger as its own transistor, so its netlist holds 223 MOS against 23 in the schematic. The configurations simulate the netlist of `make extracted` instead, which merges each device's fingers into one instance with ng fingers and summed diffusion areas (layout/merge_fingers.py), and keeps every extracted capacitor. That is the form the kit's model expects: it scales a device's outer gate fringe by 1/ng, so sixty one-finger devices carry sixty times the fringe of one sixty-finger device. On the loop bench at ff_cold the per-finger netlist of the earlier loop gave 49.1 degrees and the merged one 53.7 (`signoff run signoff/analog_loop.toml`, with and without `-D merged=`), and the step at tt took 42 s of ngspice time with both blocks drawn, against 127 s per finger (`signoff sim signoff/alnsmc.toml step --corner tt` on each netlist).

## Comparator

The comparator is drawn by `layout/comparator.tcl`, 65.6 um by 30.1 um. It is DRC and LVS clean, and signoff/alnsmc.toml simulates its extracted netlist (`make extracted` builds the merged netlist for both configurations). From left to right the cell holds the resistor array, the preamplifier pair and the core, which is mirror-symmetric about a vertical axis at x = 52.0 um.

- Resistors. The load resistors are drawn as two 20 um halves each (0.5 um wide rppd, 'bar 0'), in one row at 0.98 um pitch in the order D A B B A D. The A halves meet at the bottom on metal2 and the B halves on metal1, and the dummies are shorted along their length on metal1 and tied to vin, so LVS drops them. The tail resistor is two 22 um halves beside them, vss at the bottom of the first and ptail at the bottom of the second. The schematic has the same halves. Every resistor pad gets a metal1 pad of our own, since the generator's pads without vias are under the minimum area.
- Preamplifier pair. Twelve two-finger units of 2.5 um at 0.5 um (5 um before V15, design notes, comparator), abutted on shared ptail columns in the order ABBA ABBA ABBA, with a two-finger dummy at each end whose every terminal is on vss. As in the analog loop's OTA pair, A units (xpa, gate inp) have their gate strip on top and B units (xpb, gate inn) at the bottom. The pair's drains and the loads meet on the an and ap tracks (metal3, 1.6 um apart), which run on to the core at equal length.
- Core. One half (the cell `comparator_half`) is drawn about x = 0 and placed twice, the second copy mirrored, so the left half carries dp, on and onb and the right half dn, op and opb with exactly the same wiring. It has four rows:

| Row | y origin (um) | Devices of one half, from the axis out |
|---|---|---|
| NMOS | 4.4 | latch NMOS (two 1.5 um fingers, dp on dp), input device (four 2 um fingers) |
| PMOS | 8.9 | latch PMOS (two 1.25 um fingers, vin on vin), precharge of on, precharge of dp |
| output PMOS | 11.95 | xset (two 1.25 um fingers, vin out vin), inverter PMOS, keeper PMOS |
| output NMOS | 16.68 | xsetb (two 0.75 um fingers, vss outb vss), inverter NMOS, keeper NMOS |

Both PMOS rows share one n-well, with the n-tap strip between them, fed from the vin bus by two metal2 columns at x = 52.0 +- 6.4. A p-tap strip above the output NMOS row is tied to the vss bus by metal4 columns at x = 52.0 +- 5.55. Each output PMOS stands over the NMOS that shares its columns, so every drain reaches the channel between the two rows on one column. The channel holds five metal3 tracks, 0.2 um wide at 0.45 um pitch: out (here the left half's own output), onb, the out bar, the outb bar and outb.

The wiring of on, op, out and outb sets the decision time (design notes, Comparator), so the long runs of those nets leave metal2:

| Net | Run | Layer |
|---|---|---|
| on (op) | from the latch NMOS drain past the latch PMOS drain to the gate bar of the output PMOS row | metal4, x = 52.0 -+ 1.82 |
| on (op) | to the precharge | metal3 strap |
| on (op) | gate bar of xset and the inverter PMOS, and on to the inverter NMOS gate | metal1 |
| outb (out) | from the keeper PMOS gate to the keeper NMOS drain, through the channel | metal4, x = 52.0 -+ 3.77 |

Only a few shapes are drawn on the axis in the top cell:

| Item | Layer | Place |
|---|---|---|
| tail switch, two 3.5 um fingers with tail in the middle | device | x 51.34 to 52.66, NMOS row |
| tail strap joining it to both input devices | metal1 | y 4.0 to 4.26 |
| clk from the tail gate to the precharge bar, then to the top edge | metal2, metal4 | x = 52.0 |
| on bar, left drains to right latch gates | metal3 | y 7.25, x 50.03 to 53.4 |
| op bar, right drains to left latch gates | metal3 | y 7.9, x 50.6 to 53.97 |
| out bar, left xset drain to the right keeper column | metal3 | y 15.18, x 50.81 to 55.97 |
| outb bar, right xset drain to the left keeper column | metal3 | y 15.63, x 48.03 to 53.19 |

The latch bars and the output bars are mirror images of each other apart from their height, which differs by 0.65 um and 0.45 um. Exact symmetry is not possible there, because both nets of a pair cross the axis. The upper latch bar sits nearer the tail's clk contact, and the extraction gives it about 0.01 fF more of clk than the lower one. With on on the upper bar the comparator tripped about 0.3 mV late at ff_hot, so op takes the upper bar, where that coupling offsets the rest of the imbalance. The input gates rise on metal4 at x = 52.0 +- 4.4 to the an and ap tracks.

| Port | Layer | Place |
|---|---|---|
| vin | metal3 | top bus, y 27.1 to 30.1 um |
| vss | metal3 | bottom bus, y 0 to 2.4 um |
| inp | metal3 | track at y 11.6 um, left edge |
| inn | metal3 | track at y 12.4 um, left edge |
| clk | metal4 | x 51.9 to 52.1 um, top edge |
| out | metal3 | out bar at y 15.18 um, x 50.81 to 51.21 um |

As in the analog loop, Magic writes no EXTBlock for rppd, so the script writes the resistors to GDS, adds EXTBlock over their salicide block with KLayout and reads them back read-only as the cell `comparator_rppd`, which is placed after the flatten and must sit beside `comparator.mag`. The load halves take their lengths from load_a and load_b, which the planted fault preamplifier_load changes together with the schematic.

## Isolated p-well

The source follower of the analog loop needs its own p-well. The follower is generated without the kit's guard ring, and a p-tap strip of 0.3 um at its right end, 0.21 um from the last source as the generator spaces its own ring, ties the well. The strip is strapped through via1 and via2 to the metal3 source strap, so Magic extracts the body on the source net and the schematic needs no extra element. Around the device and the strip, a `dnwell` rectangle (nBuLay) reaches 1.25 um past the active (nmosi.b asks for 1.24 um), our own n-well ring runs from 0.4 to 1.55 um past it (nmosi.c asks for 0.39 um), and an n-tap ring on metal1 sits inside the n-well ring. We paint pwell 0.3 um past the active, clear of the ring. The kit's `sg13g2::deep_nwell_draw` is not used, because its ring overlaps the nBuLay by 0.365 um and nmosi.d asks for 0.62 um.

Magic drops the junction between the p-well and the deep n-well, which sits between the pass gate and vin. `make extracted` therefore runs layout/merge_fingers.py with `--junction build/layout/analog_loop.mag gate vin`, which reads the deep n-well drawn in the .mag and adds the junction as a capacitor at zero bias, from the area and perimeter rules of the kit's dpwdnw diode model. The present well is 17.35 um by 6.50 um, which gives 80.7 fF. Zero bias is the largest value the junction takes, so the loop's margin is read on the safe side. The kit's own dpwdnw subcircuit cannot be used there, since signoff rejects it in an extracted netlist ('dpwdnw is not defined'), even with the kit's diode library in spice.include. tests/test_junction.py fails when the simulated netlist lacks the junction.
