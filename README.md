# alnsmc

alnsmc is a hybrid low-dropout regulator for IHP SG13G2. It supplies one compute tile at 0.9 V from the 1.14 to 1.32 V rail into 1 nF, for loads from 0.1 to 10 mA, and is built to ride through a full-load step within a few clock cycles. A digital loop moves a thermometer array of sixteen PMOS power units whenever V_REG leaves the dead-zone V_REF ± 25 mV. Inside the dead-zone the register's clock is gated, the array is frozen, and an always-on, output-pole-dominant analog loop carries the rest of the load. The technique follows "A 130nm Hybrid Low Dropout Regulator based on Switched Mode Control for Digital Load Circuits" (Nasir, Sen and Raychowdhury), Sections III and IV.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the register is SystemVerilog, run inside ngspice through d_cosim with a Verilator build. This is the first cut: it regulates on transistors at every corner in CI, and is not yet drawn.

```
 vthl ─►┌────────────┐ up   ┌──────────────────┐ on[15:0] ┌──────────────────┐
 vreg ─►│ comparator │─────►│ shift_register   │─────────►│ power_array      │──┐
        └────────────┘      │ 16-bit thermo-   │          │ 16 × (inverter + │  │
 vreg ─►┌────────────┐ down │ meter, gated clk │          │ PMOS unit)       │  │
 vthh ─►│ comparator │─────►│ (d_cosim)        │          └──────────────────┘  │
        └────────────┘      └──────────────────┘                                ├─► vreg ── 1 nF + load
 clk ──► both comparators (decide on the rising edge), register (shifts on the falling edge)
 vref ─►┌──────┐  ┌─────┐   ┌─────────────────┐  gate ┌─────────────┐          │
        │ bias │─►│ OTA │──►│ adaptive source │──────►│ pass device │──────────┘
 vreg ─►└──────┘  └─────┘   │ follower buffer │       └─────────────┘
                            └─────────────────┘
```

## Results

The table is `build/signoff/alnsmc/spec/table.md` of `signoff run signoff/alnsmc.toml` at commit 6402569, on 2026-12-21 (the run under Run times). Every figure is from the schematics with estimated wire loads: no block is drawn yet, so none is from an extracted layout, and none is from the model, which is not built yet. A row's worst figure is over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) unless the row names fewer, and rows with samples are 30 fixed-seed mismatch samples at tt. The last seven rows are the project's own, from the design review.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled \|V_REG - V_REF\| after power-up and each load phase, typical | at most 25 | 14.86 | mV | tt | 14.86 | 14.86 | met on the schematic |
| Settled \|V_REG - V_REF\| after power-up and each load phase | at most 25 | 23.223 | mV | ss_hot | 13.716 | 23.223 | met on the schematic |
| Return into the dead-zone after the load step | at most 100 | 92.161 | ns | ss_hot | 9.9534 | 92.161 | met on the schematic |
| Array frozen after the load step | at most 200 | 96.084 | ns | ss_hot | 10.086 | 96.084 | met on the schematic |
| Droop for the load step | at most 200 | 68.792 | mV | ss_hot | 29.809 | 68.792 | met on the schematic |
| Static \|V_REG - 0.9 V\| from 0.1 to 10 mA | at most 30 | 23.718 | mV | ss_cold | 21.987 | 23.718 | met on the schematic |
| Array moves while static error is measured | at most 0 | 0 | moves | tt | 0 | 0 | met on the schematic |
| Output ripple at 5 mA, peak to peak | at most 10 | 0.15773 | mV | ff_hot | 0.092871 | 0.15773 | met on the schematic |
| Array moves at 5 mA over 200 cycles | at most 0 | 0 | moves | tt | 0 | 0 | met on the schematic |
| Weakest power unit at V_REG = 0.9 V, gate driven by its inverter | at least 0.75 | 0.8645 | mA | ss_hot | 0.8645 | 0.8645 | met on the schematic |
| Pass device full current over one unit's current, same corner | at least 2 | 3.3618 |  | ff_hot | 3.3618 | 5.1385 | met on the schematic |
| Analog loop phase margin, 0.04 mA to full analog current | at least 45, at most 180 | 80.499 | deg | ff_cold | 80.499 | 86.54 | met on the schematic |
| Comparators, drivers and analog loop, register excluded | at most 400 | 313.43 | uA | tt | 313.43 | 313.43 | met on the schematic |
| Lower dead-zone edge error, mean and 3 sigma | at least -15, at most 15 | 10.466 | mV | tt, 3sigma of 30 samples | -6.564 | 10.466 | met on the schematic |
| Upper dead-zone edge error, mean and 3 sigma | at least -15, at most 15 | 13.145 | mV | tt, 3sigma of 30 samples | -10.139 | 13.145 | met on the schematic |
| Bias current within 5% of final after the supply ramp | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| Bias current after start-up | at least 1 | 6.9659 | uA | ss_cold | 6.9659 | 15.33 | met on the schematic |
| Model recovery time against transistors | at most 15 |  | % |  |  |  | not measured |
| Shift register against its reference model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed register | at most 0 |  | violations |  |  |  | not measured |
| Supply rejection at 1 MHz | at least 15 | 13.652 | dB | ss_hot | 13.652 | 34.134 | missed on the schematic (stretch) |
| Model worst droop over 1,000 random steps within 0.1 to 10 mA | at most 180 |  | mV |  |  |  | not measured (stretch) |
| Units added over 10 cycles with vreg held 50 mV below V_REF | at least 8 | 10 | units | tt | 10 | 10 | met on the schematic |
| Units removed over 10 cycles with vreg held 50 mV above V_REF | at least 8 | 9 | units | tt | 9 | 9 | met on the schematic |
| Falling clock edge to the first unit's gate | at most 0.3 | 0.11031 | ns | ss_hot | 0.085994 | 0.11031 | met on the schematic |
| Analog loop input offset, mean and 3 sigma of mismatch | at least -4, at most 4 | -18.319 | mV | tt, 3sigma of 30 samples | -18.319 | 13.827 | missed on the schematic |
| vreg above vthl at the release of rst_n, with 2 mA drawn during reset | at least 0 | 4.6953 | mV | ss_hot | 4.6953 | 17.004 | met on the schematic |
| Array moves beyond the net change while the load falls slowly from 10 to 0.1 mA | at most 0 | 0 | moves | tt | 0 | 0 | met on the schematic |

The step at ss_hot, the slowest corner, and the load phases at tt, from the same run (plotted by doc/plot_runs.py):

![Load step at ss_hot](doc/plots/step_ss_hot.png)

![Regulate bench at tt](doc/plots/regulate_tt.png)

The digital loop's moves after the 0.1 to 10 mA step, from the step bench of the same run:

| Corner | Moves | Highest unit count | Units when frozen |
|---|---|---|---|
| tt | 7 | 7 | 7 |
| ss_hot | 25 | 15 | 11 |
| ss_cold | 11 | 11 | 11 |
| ff_cold | 3 | 3 | 3 |
| ff_hot | 10 | 5 | 4 |

The ripple bench counts no move over its 200 cycles at 5 mA at any corner.

Rows not met, and parts not built yet, are in `signoff/pending` with their best figures and reasons. Only a run whose last line reads SIGNOFF PASS is signed off, and this one does not.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.14 to 1.32 V |
| vss | supply | ground |
| vreg | output | 0.9 V, 1 nF external load capacitor |
| vref | input | 0.9 V reference, from an on-chip ladder (2 kΩ source) |
| vthl, vthh | input | dead-zone edges, V_REF − 25 mV and V_REF + 25 mV, each decoupled by 10 pF of MIM inside the IP |
| clk | input | 500 MHz; the comparators decide on the rising edge and the register shifts on the falling edge |
| rst_n | input | asynchronous, active low; turns every power unit off |

### Start-up

rst_n must be held low after power-up until the analog loop alone has brought vreg above vthl. An early release turns on all sixteen units before vreg reaches the window, and vreg then overshoots to 1.07 V or more, which only the load can discharge. While rst_n is low only the pass device feeds vreg, so the load must stay below the pass device's current at vthl. The loop bench finds that current as full_ma, and its lowest value is 2.37 mA, at ss_hot, in the run above. We therefore allow at most 2 mA of load while rst_n is low, and the reset bench powers up under exactly that load (vreg is 4.7 mV above vthl at the release at ss_hot). The benches release rst_n at 300 ns, after a 100 ns supply ramp, and the regulate bench fails if vreg is still below vthl then.

## Error budget

The 50 mV window is shared by the comparator edge error, the analog loop's offset, the ripple and the swing of the analog loop while it takes over two unit steps. The first measured shares at tt, on the schematics:

| Share | Budget | Measured at tt | Bench |
|---|---|---|---|
| Comparator edge error, each edge | mean 1 mV, 3σ 6 mV | low edge: mean +1.95 mV, 3σ 8.5 mV; high edge: mean +1.50 mV, 3σ 11.6 mV | edges, 30 samples |
| Analog loop offset | 3σ 4 mV | mean −2.25 mV, 3σ 16.1 mV | offset, 30 samples |
| Ripple, peak to peak | 4 mV | 0.11 mV at 5 mA | ripple |
| Analog loop swing over two unit steps | 24 mV | 19.7 mV from 1.06 to 3.81 mA (two 1.41 mA units) | loop (its operating points) |

The swing and the ripple fit their shares, and both edges stay inside the specification's 15 mV. The comparator and the OTA offset do not fit the budget yet: the comparator's 3σ is over its 6 mV share and its mean over 1 mV, and the OTA offset is four times its share, so the row loop_offset stands in `signoff/pending`. The whole-regulator benches run without mismatch, and there the frozen error stays inside the window at every corner (regulate and static rows above). The whole regulator has not yet been run with mismatch.

## Blocks

| Block | File | Function |
|---|---|---|
| comparator | circuits/comparator.spice | StrongARM latch, isolating inverters and a NAND SR latch |
| power_array | circuits/power_array.spice | sixteen 12 µm PMOS units, each with its inverter driver |
| bias | circuits/bias.spice | beta multiplier with an rppd resistor and a start-up branch |
| ota | circuits/ota.spice | five-transistor OTA, NMOS input pair |
| buffer | circuits/buffer.spice | NMOS source follower with a fixed and an adaptive sink |
| pass_device | circuits/pass_device.spice | 72 µm analog pass PMOS |
| analog_loop | circuits/analog_loop.spice | bias, OTA, buffer and pass device |
| register | circuits/register.spice | d_cosim wrapper with 20 ps bridges around rtl/shift_register.sv |
| alnsmc | circuits/alnsmc.spice | top level |

doc/design_review.rst lists the faults found in the plan and what covers each, and doc/design_notes.md the design failures met on the way.

## Running

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with pytest (and matplotlib for doc/plot_runs.py only), the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. `signoff` runs the benches at every corner, holds each figure to the specification's rows in `signoff/alnsmc.limits.toml` (an equal copy of the locked limits) and prints a verdict as its last line.

Main bench at typical:

    make regulate

All tests (the measurement scripts, the register's bench, then the whole sign-off run; this is what CI runs):

    make test

## Run times

The run above took 19.4 minutes of wall time on 8 cores and 146 CPU minutes. ngspice's own analysis time for each bench, summed over its runs:

| Bench | Runs | CPU time, all runs | Slowest run |
|---|---|---|---|
| static | 5 corners | 4111 s | 867 s |
| regulate | 5 corners | 1417 s | 303 s |
| ripple | 5 corners | 1061 s | 233 s |
| step | 5 corners | 879 s | 188 s |
| edges | 30 samples at tt | 596 s | 27 s |
| reset | 5 corners | 332 s | 70 s |
| iq | tt | 206 s | 206 s |
| polarity | 5 corners | 80 s | 17 s |
| loop, units, startup, psr, offset | 5 corners, offset 30 samples | 25 s | 3 s |

The whole CI run (install, build, tests and the sign-off run) is timed by .ci/run, which prints its wall time. On a fresh clone of commit a015ba4 with an empty HOME it took 1208 s on 8 cores and ended SIGNOFF OPEN, with the open items of `signoff/pending`.
