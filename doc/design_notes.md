# Design notes

Failures met while building the first cut, each with its cause and the fix. Figures are from `signoff sim` runs on the schematics unless a note says otherwise.

## Analog loop

**OTA output reversal.** With a 6u/0.5u PMOS mirror the mirror could not carry the whole tail once vreg rose well above V_REF. The output fell, the pass device turned fully on, and vreg latched at 1.195 V. A 16u/0.3u mirror carries the whole tail, and the transfer is monotonic up to 1.3 V.

**OTA gain near 20 dB, not 30 dB.** With both inputs at 0.9 V and a supply of 1.14 to 1.32 V, the short input pair keeps only about 0.3 V across drain and source. A longer pair lowers V_tn and lifts the output floor, and a wider mirror does not help. We widened the pass device from 54 um to 72 um (six unit widths) to win the loop transconductance back, so the unity-gain targets are met (loop bench: 10.8 MHz at ss_hot, 40 MHz at ff_cold).

**Operating range above the window.** A balanced OTA put vreg at 0.939 V at 0.1 mA, because its balance point maps to several mA of pass current. The input pair is skewed 10:8, with the vreg side wider, which lowers the load line by about 16 mV (0.915 V at 0.1 mA, tt).

**Pass leakage at ff_hot.** With an 8 um follower and a 20 uA fixed sink, the follower's V_GS pulled the pass gate ceiling so low that the pass device leaked 160 uA at ff_hot, more than the lightest load. A 48u/0.5u follower in weak inversion and a 10 uA fixed sink bring the leakage to 14.5 uA.

**Array limit cycle from a slow pass gate.** With the fixed sink cut to 2.4 uA, the pass gate fell at about 10 mV/ns, so the analog loop answered a unit move in tens of nanoseconds. After the 10 mA step the array cycled between 2 and 10 units for the rest of the run (regulate at tt, 63 moves in the last 100 cycles). A behavioural model of the two loops showed the same cycle once the analog loop lags by more than about 10 ns, and none below 3 ns. A 10 uA fixed sink froze the array at 4 units.

**Ideal load sink at power-up.** An ideal 0.1 mA sink on the unpowered output dragged vreg to about -5 V at the initial operating point, and the regulator then spent 450 ns recovering. The top-level benches ramp the load in after the supply ramp, and the start-up bench uses a resistor load.

## Digital loop

**vlnggen output name.** ngspice's vlnggen names its library after the first `.v` source, so with `.sv` sources alone it wrote a file called `.so`, and ngspice exits 0 when the build fails. The Makefile renames the output and stops with the build log when it is missing.

**vlnggen options.** ngspice took `--top-module` as one of its own options. The Makefile calls `ngspice -- vlnggen ...`.

**Verilator pragma.** A comment that began with the word Verilator was read as a pragma and stopped the build. The comment was reworded.

**Planting the clock-gate fault.** A first copy of the R3 fault (latch open while clk is low, OR gate kept) passed the RTL bench, because while decisions change only in the high phase it behaves like the correct gate. The planted copy now uses the AND gate of a rising-edge gate, which the bench catches.

## Benches

**Polarity hold.** The first polarity deck pulled vreg to 0.85 V through 1 kOhm. The first unit alone (1.4 mA) lifts vreg past the window through that resistor, so the count went up once and then down. The deck now holds vreg through 0.1 ohm, within 5 mV of the source at the largest array current.
