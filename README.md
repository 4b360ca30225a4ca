# alnsmc

alnsmc is a hybrid low-dropout regulator for IHP SG13G2. It supplies one compute tile at 0.9 V from the 1.14 to 1.32 V rail into 1 nF, for loads from 0.1 to 10 mA, and is built to ride through a full-load step within a few clock cycles. A digital loop moves a thermometer array of sixteen PMOS power units whenever V_REG leaves the dead-zone V_REF ± 25 mV. Inside the dead-zone the register's clock is gated, the array is frozen, and an always-on, output-pole-dominant analog loop carries the rest of the load. The technique follows "A 130nm Hybrid Low Dropout Regulator based on Switched Mode Control for Digital Load Circuits" (Nasir, Sen and Raychowdhury), Sections III and IV.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the register is SystemVerilog, run inside ngspice through d_cosim with a Verilator build. All three analog cells, the power array, the analog loop and the comparator, are drawn in Magic from the kit's device generators and are DRC and LVS clean, and the top-level benches simulate all three from their extracted netlists (the adaptive bench, which reads device operating points, runs the buffer's schematic alone). The register runs as logic, with the output delay that the kit's stock OpenROAD flow gives it once routed, and a Python model of both loops, fitted at each corner by its own block simulations, carries the records too long for transistors.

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

doc/datasheet.md is the datasheet. It holds every row with its limit, worst figure, corner and netlist, the interface rules, the known limits and the main curves. The figures below are the specification's own rows from the same run, the CI run of commit 89fa04c on 2026-12-23 (`.ci/run` on a fresh clone, the run under Run times). Each worst figure is over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) unless the row names fewer. All three drawn cells are simulated from their extracted netlists, so every top-level figure comes from the extracted core with the drawn comparator; signoff marks those rows "on the schematic" because the kit's sg13g2_buf_4 behind each comparator has a netlist and no layout.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| Return into the dead-zone after the 0.1 to 10 mA step | 100 ns | 61.0 ns | ss_hot | transistors |
| Array frozen after the step | 200 ns | 63.0 ns | ss_hot | transistors |
| Droop for the step, below V_REF | 200 mV | 88.5 mV | ss_hot | transistors |
| Static \|V_REG − 0.9 V\|, 0.1 to 10 mA, array frozen | 30 mV | 22.9 mV, 0 moves | ff_hot | transistors |
| Ripple at 5 mA, peak to peak, 200 cycles | 10 mV | 0.031 mV, 0 moves | ff_cold | transistors |
| Analog loop phase margin, 0.04 mA to full analog current | 45° | 52.3° | ff_cold | extracted analog loop |
| Controller current, top of the analog range | 400 µA | 413.4 µA, missed | tt | transistors |
| Dead-zone edge error, mean and 3σ of 30 samples | 15 mV | 12.2 mV | ff_hot | extracted comparator |
| Weakest unit at 0.9 V | 0.75 mA | 0.8645 mA | ss_hot | extracted power array |
| Pass device full current over one unit's | 2 | 3.68 | ff_hot | extracted core |
| Model recovery time against transistors | 15 % | 1.46 % | ff_cold | model and transistors |
| Register setup and hold slack, slow and fast, 5% derate | 0 ns | 0.000 ns and 0.205 ns | flow | routed register |
| Routing and DRC violations of the register | 0 | 0 | flow | routed register |
| Supply rejection at 1 MHz (stretch) | 15 dB | 10.1 dB, missed | ss_cold | transistors |
| Model worst droop, 1,000 random steps (stretch) | 180 mV | 80.1 mV | ss_hot | model |

The run ends SIGNOFF OPEN for signoff/alnsmc.toml. Two rows are missed and stand in `signoff/pending` with their best figures and reasons: controller_current (413.4 µA against 400 µA at the top of the analog range, which the iq bench now reads) and unit_latency (the falling clock edge to a unit's gate, 0.989 ns against 0.3 ns once the routed register's delay is in). Every other row of the specification and of our own is met, among them decision_time on the drawn comparator (0.467 ns at worst over 30 samples at five corners, against the register's 0.5 ns input delay), light_load (16.4 mV at ff_hot against 20 mV), model_second (2.63 % at ss_hot) and register_deadline (0.0003 ns of room). Every planted fault was caught (4 of 4). signoff/power_array.toml, signoff/analog_loop.toml and signoff/comparator.toml, with DRC, LVS and extraction of their drawn cells, and signoff/crossings.toml, with the loop's phase margin at its two cold crossings, end SIGNOFF PASS. Only a run whose last line reads SIGNOFF PASS is signed off.

The step at ff_hot recovers in 50.0 ns without mismatch, but under mismatch the array can cycle between one and five units there (step_ff_hot_cycle in signoff/pending, and the step-mismatch row under Runs outside CI), which no CI row holds, since recovery_mismatch runs at ss_hot.

The register's setup slack is met with little room. Its falling clock edge reaches on[15:0] 0.917 ns after the clk port at the slow library (1.08 V, 125 C) with the 5% derate, against the 0.92 ns that the half period leaves after the unit's driver, and the flip-flops' data arrive 0.027 ns early (report_checks on the routed design of `make flow`, which the CI run's flow bench repeats). The enable latch borrows time, which OpenSTA reports as a slack of exactly 0. doc/design_notes.md lists the clock trees that were tried. The transistor benches carry the routed 0.917 ns in the register's d_cosim model, and the wrapper takes up and down at the routed register's two deadlines, 0.5649 ns at its clock gate and 0.5273 ns at its flip-flops after the rising edge.

### Controller current

The controller's current at the top of the analog range, where the iq bench's top phase reads it (tt, 6.55 mA, every unit off), from the same CI run. The iq bench meters the whole controller; the comparators' share is the edges bench's reading of both comparators with their buffers at tt without mismatch, and the rest is the analog loop with the unit drivers, whose inverters draw 0.014 µA at rest (a metered scratch copy of the iq deck, design time).

| Block | Current at the top phase | Share |
|---|---|---|
| Both comparators with their sg13g2_buf_4 | 141.9 µA | 34 % |
| Analog loop (bias, OTA with its steered pull-up, adaptive follower) and unit drivers | 271.5 µA | 66 % |
| Controller (iq bench) | 413.4 µA | against 400 µA |

At 0.1 mA and at 10 mA the controller draws 330.3 and 347.9 µA (the iq bench's other two phases). The analog loop's own current rises with its load, mostly through the 1:3 adaptive sink. doc/design_notes.md (analog loop) compares thirteen levers; none keeps every row, so the row stays open.

![Load step at tt and ss_hot](doc/plots/datasheet_step.png)

### Schematic against extracted

The same rows on the schematics of all three drawn cells (`signoff sim signoff/alnsmc.toml step static loop iq units --schematic --samples 0 -j 3` on the clean clone of commit 89fa04c that the CI run built, design time) and on the extracted core with the drawn comparator in the CI run of 89fa04c. Both columns carry the register's routed 0.917 ns and its two deadlines, and the drawn blocks' schematics hold no estimated wire loads.

| Figure | Schematic | Extracted core | Corner |
|---|---|---|---|
| Recovery after the 10 mA step | 61.05 ns | 61.00 ns | ss_hot |
| Droop for the step, below V_REF | 84.75 mV | 88.54 mV | ss_hot |
| Static error | 22.91 mV | 22.91 mV | ff_hot |
| Phase margin | 53.60 deg | 52.32 deg | ff_cold |
| Controller current at the top phase | 414.0 µA | 413.4 µA | tt |
| Weakest unit current | 0.8645 mA | 0.8645 mA | ss_hot |

Only capacitance is extracted, so the DC figures agree. The extracted loop carries 51.1 fF of wiring on the OTA output and the follower's 80.7 fF p-well junction on the pass gate, which the schematic lacks, so its margin is 1.3 degrees lower and its droop 3.8 mV higher. The extracted comparator's wiring on an and ap lengthens the preamplifier's delay to a ramp from 0.49 to 0.73 ns at tt (design notes, comparator); at ff_cold the schematic's step recovers in 8.0 ns against 10.2 ns. With one device per finger, as Magic writes them, the earlier loop's margin at ff_cold was 49.1 degrees. layout/README.md says why the configurations merge the fingers.

The drawn cells (doc/plots, made by `make layout-plot`):

![Power array](doc/plots/power_array_layout.png)

![Analog loop](doc/plots/analog_loop_layout.png)

![Comparator](doc/plots/comparator_layout.png)

### Runs outside CI

Longer runs are make targets. Each writes its results, failures too, to the document named in the table. Each row names the commit of its run, on a clean checkout. Runs at commit 131f1aa are of the analog loop before its steered pull-up (commit 7e8a4aa), and the run at 7e8a4aa is before the drawn comparator; neither has been rerun since.

| Target | What it runs | Result | Record |
|---|---|---|---|
| `make step-mismatch` | the step with mismatch in every block, 30 samples at ss_hot and at ff_hot | at ss_hot all 30 within 100 ns, worst 87.0 ns; at ff_hot 16 of 30 recover within 52.3 ns, 9 cycle between one and five units for the whole 400 ns run (recovery 392 to 398.5 ns) and 5 end outside the window, so the target fails (commit 89fa04c, clean) | doc/step_mismatch.md |
| `make regulator-mismatch` | power-up and load phases (regulate) and the static climb, 5 samples at ss_hot and at ff_hot | every sample holds the function row, worst 19.1 mV at ss_hot after the load phases, and the static error stays within 26.5 mV (ff_hot) with no array move (commit 7e8a4aa) | doc/regulator_mismatch.md |
| `make step-down` | the 10 to 0.1 mA step at five corners | vreg back in the dead-zone within 1006 ns at every corner, at worst at ss_cold after 122.9 mV of overshoot, and at tt in 748 ns after 97.6 mV (commit 89fa04c, marked dirty only by doc/step_mismatch.md, which `make step-mismatch` had written two minutes before) | doc/step_down.md |
| `make model-long` | the model over 10,000 cycles of a random tile load at five corners | worst droop 72.3 mV and worst overshoot 131 mV, at ss_hot; the slowest return 519 ns, after a step from 10 mA to idle; 354 array moves at ss_hot and none at ff_cold (commit 131f1aa) | doc/model.md |
| `make model-deadzone` | the model with the dead-zone width from 10 to 50 mV, tt and ss_hot | at 10 mV the array limit-cycles at ss_hot (18.5 mV peak to peak at 5 mA); from 15 mV up it is frozen at every load, and the recovery at ss_hot falls from 131 ns at 10 mV to 51 to 65 ns from 30 mV up (commit 131f1aa) | doc/model.md |
| `make model-mismatch` | the model with comparator and OTA offsets from 30-sample sigmas, 1,000 samples a corner | every sample recovers within 100 ns (90 ns at worst, ss_hot) and holds the static error within 30 mV (27.7 mV at worst); the array is frozen at every load in all samples but 5 of 1,000 at ss_hot, which move once, late (commit 131f1aa) | doc/model.md |
| `make crossings` | each block's shortest bench at four crossings of supply, temperature and passives | every block works, with figures in doc/design_notes.md (commit of that run named there) | doc/design_notes.md |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.14 to 1.32 V |
| vss | supply | ground |
| vreg | output | 0.9 V, 1 nF external load capacitor |
| vref | input | 0.9 V reference from an on-chip ladder, 2 kΩ source with at least 1 pF to vss |
| vthl, vthh | input | dead-zone edges, V_REF − 25 mV and V_REF + 25 mV, each decoupled by 10 pF of MIM inside the IP |
| clk | input | 500 MHz; the comparators decide on the rising edge and the register shifts on the falling edge |
| rst_n | input | asynchronous, active low; turns every power unit off |

### Start-up

rst_n must be held low after power-up until the analog loop alone has brought vreg above vthl. An early release turns on all sixteen units before vreg reaches the window, and vreg then overshoots to 1.07 V or more, which only the load can discharge. While rst_n is low only the pass device feeds vreg, so the load must stay below the pass device's current at vthl. The loop bench finds that current as full_ma, and its lowest value is 2.99 mA, at ss_hot, in the run above. We allow at most 2 mA of load while rst_n is low, and the reset bench powers up under exactly that load (vreg is 16.0 mV above vthl at the release at ss_hot). The regulate and reset benches release rst_n at 300 ns, after a 100 ns supply ramp, and regulate fails if vreg is still below vthl then. The other top-level benches start with the supply up from the operating point and release rst_n at 10 ns.

The bias starts from a 10 ns, a 1 us and a 100 us supply ramp at every corner (rows startup_fast_bias, startup_bias and startup_slow_bias). On the 100 us ramp it follows the supply and arrives at 90 to 93 us (startup_slow.arrival_us in the run above).

## Error budget

The 50 mV window is shared by the comparator edge error, the analog loop's offset, the ripple and the swing of the analog loop while it takes over two unit steps. The measured shares, from the run above:

| Share | Budget | Measured | Bench |
|---|---|---|---|
| Comparator edge error, each edge | mean 1 mV, 3σ 6 mV | mean within 0.48 mV without mismatch; mean and 3σ within 12.2 mV (high edge, ff_hot) | edges, 30 samples at each corner |
| Analog loop offset | 3σ 4 mV | mean and 3σ within 2.6 mV | offset, 30 samples at each corner |
| Ripple, peak to peak | 4 mV | at most 0.031 mV at 5 mA | ripple |
| Analog loop swing over two unit steps | 24 mV | about 12 mV from 1.0 to 3.8 mA at tt (two 1.41 mA units), in the CI run of e757e93, before the steered pull-up | loop, its operating points |

The comparator's mean and 3σ reach 12.2 mV at ff_hot, twice its share and within the specification's 15 mV: at ff_hot the preamplifier has the least gain (4.25 on V15), so the latch's offset counts most, and halving the pair to shorten its delay raised the upper edge from 10.6 mV (design notes, comparator). At 0.1 mA, with every unit off, the steered pull-up holds vreg within 16.4 mV of V_REF at mean and 3σ of the OTA's offset (row light_load). The static error stays within the specification's 30 mV at every corner.

## Blocks

| Block | File | Function | Top level simulates |
|---|---|---|---|
| comparator | circuits/comparator.spice, layout/comparator.tcl | resistor-loaded preamplifier, StrongARM latch and an output latch one gate from the latch node, drawn with a mirror-symmetric core | build/merged/comparator.spice, extracted |
| power_array | circuits/power_array.spice, layout/power_array.tcl | sixteen 12 µm PMOS units, each with its inverter driver, drawn in one row with a dummy at each end | build/merged/power_array.spice, extracted |
| bias | circuits/bias.spice | beta multiplier with an rppd resistor and a start-up branch | inside analog_loop |
| ota | circuits/ota.spice | five-transistor OTA, matched 64u/0.5u NMOS pair, 128u/0.5u PMOS mirror, and a steered pull-up that lifts the pass gate at light load | inside analog_loop |
| buffer | circuits/buffer.spice | 72u NMOS source follower in an isolated p-well, with a fixed and a 1:3 adaptive sink | inside analog_loop |
| pass_device | circuits/pass_device.spice | 104 µm analog pass PMOS | inside analog_loop |
| analog_loop | circuits/analog_loop.spice, layout/analog_loop.tcl | bias, OTA, buffer and pass device, drawn with the OTA pair and mirror interdigitated and the sense PMOS inside the pass device | build/merged/analog_loop.spice, extracted (the follower's p-well junction added as a capacitor) |
| register | circuits/register.spice, rtl/register_cosim.sv, rtl/shift_register.sv | d_cosim wrapper that takes up and down twice, for the clock gate through 0.456 ns bridges and for the next-state logic through 0.493 ns bridges (the routed register's two deadlines), with the routed register's 0.917 ns output delay | d_cosim of rtl/register_cosim.sv (Verilator) |
| flow | flow/ | the register through the kit's stock OpenROAD flow (flow/run.py), with its SDC and a clock tree built below the clock gate | not simulated; its routed delays are in circuits/register.spice |
| model | model/ | Python model of both loops, fitted at each corner by its own block simulations (doc/model.md) | not simulated |
| alnsmc | circuits/alnsmc.spice | top level, with an sg13g2_buf_4 from each comparator to the register | circuits/alnsmc.spice, schematic (with the kit's sg13g2_buf_4 netlist) |

layout/README.md describes the three drawn cells, their ports and the isolated p-well. doc/design_review.rst lists the faults found in the plan and in the first cut and what covers each, and doc/design_notes.md the design failures met on the way.

## Running

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, Python 3 with pytest and numpy (and matplotlib for the plot scripts only), the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. `signoff` runs the benches at every corner, holds each figure to the specification's rows in `signoff/alnsmc.limits.toml` (an equal copy of the locked limits) and prints a verdict as its last line. Only a last line of SIGNOFF PASS is a sign-off.

The drawn cells and the netlists that the benches simulate:

    make layout extracted

Main bench at typical, and the register through the stock flow into build/flow:

    make regulate
    make flow

All tests (the measurement, model and flow-report scripts, the register's bench, then the whole sign-off run of signoff/alnsmc.toml, signoff/power_array.toml, signoff/analog_loop.toml, signoff/comparator.toml and signoff/crossings.toml; this is what CI runs):

    make test

The runs outside CI are the targets under Runs outside CI. The datasheet's table and curves are made from a sign-off run folder:

    make datasheet-table RUN=build/signoff/alnsmc LABEL="<run name>"
    make datasheet-plots RUN=build/signoff/alnsmc LABEL="<run name>"

## Run times

The whole CI run (`.ci/run` on a fresh clone of commit 89fa04c with an empty HOME: install, build, layout, extraction, tests and the sign-off runs of the five configurations) took 1350 s of wall time on 8 cores, with nothing else running, and 142.9 minutes of user CPU time and 1.0 of system time, within the budget of 150 CPU minutes. It ended SIGNOFF OPEN for alnsmc, with both failures on the pending list, and SIGNOFF PASS for power_array, analog_loop, comparator and crossings. The alnsmc benches took 130.4 minutes of ngspice's analysis time (the model bench's own CPU time, cpu_s, for model). Each bench, summed over its runs:

| Bench | Runs | CPU time, all runs | Slowest run |
|---|---|---|---|
| static | 5 corners | 2116 s | 471 s (tt) |
| edges | 30 samples and the nominal run at 5 corners | 1498 s | 15 s |
| regulate | 5 corners | 1066 s | 256 s (tt) |
| model | 5 corners (block simulations, the transistor step, the second comparison at 3 corners and the model) | 851 s | 201 s (ss_hot) |
| step | 5 corners and 5 mismatch samples at ss_hot | 667 s | 87 s (ff_hot) |
| ripple | 5 corners | 596 s | 139 s (ss_cold) |
| offset | 30 samples at 5 corners | 420 s | 4 s |
| reset | 5 corners | 232 s | 53 s (ss_hot) |
| iq | tt | 207 s | 207 s |
| polarity | 5 corners | 90 s | 21 s (tt) |
| flow | once | 83 s | 83 s |
| loop, units, startup, startup_fast, startup_slow, psr | 5 corners | 81 s | 6 s |
| adaptive | 5 corners (operating points, which print no analysis time) | not counted | |

The planted faults rerun their rows: unit_half_width_model reruns the model bench at ss_hot (172 s), preamplifier_load the edges bench's nominal run at 5 corners (42 s), unit_half_width the units bench at ss_hot and register_swap the register's bench. signoff/power_array.toml, signoff/analog_loop.toml, signoff/comparator.toml and signoff/crossings.toml take about a minute together. The CPU times were taken with all eight cores busy: a quiet rerun of the step at tt took 105 s of analysis time where a busy one took 122 s, so runs go faster on a quieter machine. The clocked top-level benches integrate with the trapezoidal rule and a 250 ps step limit, which took about a third off them against gear and 100 ps (design notes, benches). A second CI run, of commit 29ee83e, which changed documents only, took 158.1 minutes of user CPU time and 1.2 of system time (1503 s of wall time): edges took 1872 s, model 1053 s and step 819 s there. A third, of commit 272b6b6, took 143.5 minutes, and a fourth, of commit 3a3dcac on a clean clone with an empty HOME, 161.5 minutes. The same simulations thus land on either side of the 150-minute budget, and signoff/pending holds that as ci_cpu_budget.
