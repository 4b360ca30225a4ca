# Loop model

The Python package `model/` is a behavioural model of alnsmc's two loops. It steps time with the 500 MHz clock, in 20 or 40 sub-steps of each half period, and runs a thousand load steps in a few seconds where the transistors take a minute for one. Every parameter comes from block simulations at one corner, made by the model bench itself on the same netlists as the other benches (the extracted power array and analog loop, the comparator's schematic). The model needs numpy only.

## Equations

The model's state is the capacitor voltage, the analog loop's sensed voltage u, the register's count and the count that the array has taken up.

**Power array.** With the units 0 to n-1 on, the array supplies I_off(vreg) + I_0(vreg) + ... + I_n-1(vreg). Each unit's current is its own table against vreg (0.6 to 1.1 V in 5 mV steps) at three supplies (the corner's vdd and ±60 mV), less the leakage I_off of the array with every unit off. The model interpolates linearly in both.

**Comparators.** At every rising clock edge the low comparator raises up when vreg + n < vthl + offset, and the high one raises down when vreg + n > vthh + offset. The noise n is drawn afresh for every decision from a normal distribution with the comparator's input-referred noise. The offset is the trip error that a slow ramp finds against the ideal threshold, so it already holds the kickback's mean shift of the threshold net, which the bench also measures on its own for the record.

**Register.** At the falling edge the count rises by one when up alone is set and falls by one when down alone is set. With neither set the clock is gated, and with both set the count is held. The array takes up a new count after the clock's 25 ps to half supply, the register's delay and the unit's driver delay. The register's delay is its input bridge, its d_cosim delay and half its output edge, read from circuits/register.spice (0.947 ns in the runs below, with the routed register's 0.917 ns). The driver delay is measured from on<0> to half the unit's current change (23 to 68 ps). A change may land after the next rising edge, as it now does, but must land before the next falling edge.

**Analog loop.** The loop supplies i = I_LL(u) + g (u - vreg), held between zero and the largest current of its load line, where u follows vreg through one pole, du/dt = 2π f_p (vreg - u). The load line I_LL is the current that the loop supplies with vreg forced, its sense input on vreg. Its slope S is the loop's whole DC transconductance, of which g acts at once (the pass device's output conductance) and S - g through the pole. At a light load (0.1 mA) and at the full analog load (vreg at vthl), g is set so that the model's DC loop gain (S - g)/(g + g_array) equals the AC run's, and f_p so that its phase margin equals the AC run's at the model's own unity-gain frequency. Between the two points g and f_p follow the supplied current linearly. The supplied current rises no faster than a ramp fitted to a transient of the analog loop alone, vreg forced from its light-load level down to vthl, which reaches 90 % of its swing ΔI after a time t_90: di/dt ≤ 0.9 ΔI / t_90. That is the pass gate slewing on the buffer's sink current, and it falls at once. An earlier form, i = I_LL(vreg) + G (vreg - u), matched the unity-gain frequency and margin but not the DC gain, and drooped up to 11 mV less than the transistors, because the load line acted without delay (design notes, loop model).

**Output.** The capacitor voltage v_C obeys C dv_C/dt = i_array + i_analog - i_load, and vreg = v_C + R (i_array + i_analog - i_load), with C = 1 nF and R = 50 mΩ as in the step fixture. The currents are taken at the previous sample's vreg (forward Euler, 25 ps for the step, 50 ps for the long runs), and u uses the exact exponential of its pole.

## Parameters

The model bench (`python3 -m model.bench`, bench `model` with `cell = ["comparator", "power_array", "analog_loop"]`) writes its decks into the run folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them with `ngspice -b`, and writes what it extracts to model_params.json there. Nothing comes from another bench's results.

| Parameter | Deck | Analysis |
|---|---|---|
| Unit currents and array leakage against vreg and vin | array.sp: 17 copies of the array, each with one unit on, and one with every unit off | DC, vreg 0.6 to 1.1 V at vdd and ±60 mV |
| Load line | loadline.sp: analog loop with vreg forced and sense on vreg | DC, 1 mV steps |
| DC gain, unity gain and phase margin at 0.1 mA and at full analog load | loop.sp: the loop broken at vsense as benches/loop.sp breaks it, array frozen at zero units | DC sweep for the full load, then AC |
| Comparator offsets and kickback mean | comparator.sp: both comparators on an 80 ns ramp through their thresholds, with the top level's threshold feed and buffers | transient, as benches/edges.sp |
| Comparator input noise | noise.sp: the low comparator held in its tracking state (clock low) | .noise and AC |
| Driver delay | driver.sp: on<0> pulsed with vreg held at V_REF | transient, 1 ps steps |
| Register delay | circuits/register.spice | read from the file |
| Transistor step | step.sp: benches/step.sp with benches/fixture.spice inlined, the top level and register added, the leaf cells from $SIGNOFF_NETLIST | transient, reltol 1e-3 as the step bench |

ngspice has no periodic noise analysis, so the comparator noise is an estimate. We hold the clock low, where the preamplifier tracks its input and the latch is reset, integrate the preamplifier's differential output noise from 1 kHz to 100 GHz, and divide it by the preamplifier's low-frequency gain. The latch's input pair carries no current in this state, so its own noise is left out, and the estimate assumes that the latch samples the preamplifier's full noise bandwidth. It gives 141 to 210 µV rms, well below the 1.5 to 2.2 mV sigma of the comparator offsets under mismatch.

## Figures against the transistors

The table holds the model bench's figures at the five corners from the CI run of commit 131f1aa (`signoff run signoff/alnsmc.toml`, the run that README.md names). A run of the bench before it was committed, on the same design, gave the same figures to the last digit. The transistor step is the step bench's own deck, measured by measure/step.py's compute, and the model's step is measured by the same function. The step bench of the same CI run gave the same figures to the last digit (59.73 ns and 72.86 mV at ss_hot, 16.75 ns and 38.56 mV at tt).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Recovery error (%) | 5.181 | 8.835 | 4.174 | 0 | 5.772 |
| Recovery, model (ns) | 15.88 | 65 | 22.49 | 0 | 11.51 |
| Recovery, transistors (ns) | 16.75 | 59.73 | 23.47 | 0 | 12.22 |
| Droop, model (mV) | 34.68 | 71.34 | 43.03 | 20.86 | 30.28 |
| Droop, transistors (mV) | 38.56 | 72.86 | 49.1 | 24.85 | 33.42 |
| Array frozen, model (ns) | 17.02 | 67 | 23.05 | 0 | 13 |
| Array frozen, transistors (ns) | 18.98 | 60.99 | 24.99 | 0 | 12.99 |
| Units after the step, model | 5 | 10 | 8 | 0 | 3 |
| Units after the step, transistors | 6 | 9 | 9 | 0 | 3 |
| Weakest unit at vreg = 0.9 V (mA) | 1.41 | 0.8645 | 0.9325 | 2.672 | 2.457 |
| Full analog current over the weakest unit | 5.174 | 3.926 | 6.712 | 5.232 | 3.422 |
| Worst droop of 1,000 random steps (mV) | 35.44 | 69.69 | 43.77 | 19.41 | 30.06 |
| Worst recovery of the random steps that returned (ns) | 149.5 | 195.9 | 178.6 | 0 | 187.9 |
| Random steps still outside after 200 ns | 5 | 5 | 8 | 0 | 4 |
| Comparator input noise (µV rms) | 160.3 | 210.2 | 146.2 | 140.6 | 201.9 |
| Unity gain at 0.1 mA, model (MHz) | 4.332 | 2.942 | 5.401 | 4.638 | 1.39 |
| Unity gain at 0.1 mA, AC (MHz) | 4.292 | 2.927 | 5.335 | 4.521 | 1.376 |
| Unity gain at full analog load, model (MHz) | 10.66 | 6.281 | 6.74 | 25.29 | 24.21 |
| Unity gain at full analog load, AC (MHz) | 10.62 | 6.263 | 6.72 | 24.74 | 23.76 |
| Fitted pole at 0.1 mA (MHz) | 52.85 | 53.21 | 43.1 | 61.53 | 90.21 |
| Fitted pole at full analog load (MHz) | 172.4 | 135.2 | 179.9 | 169.5 | 135.6 |
| CPU time of the bench (s) | 59.89 | 56.72 | 58.69 | 65.44 | 64.86 |

The recovery error is |model - transistors| / transistors. Where the transistors' step never leaves the dead-zone (recovery 0, at ff_cold), a ratio means nothing: when the model stays inside too, the error is 0 %, and when the model alone leaves, it is 100 %, which fails the 15 % row (model_recovery). The droop is 1.5 to 6.1 mV below the transistors' at every corner, and the model ends the step one unit away from the transistors at tt, ss_hot and ss_cold, where the analog loop can carry the difference inside the dead-zone.

The random steps are 1,000 steps between loads drawn uniformly from 0.1 to 10 mA (seed 2026), each after 300 ns at its first load, with a 1 ns edge, watched for 200 ns. Steps down to a light load leave vreg above vthh with every unit off, and only the load discharges the capacitor, so a few of them are still outside the dead-zone after 200 ns. Their recovery is left out of the worst recovery, which is a lower bound for those steps. One lane at ff_hot moved the array in the 20 ns before its step.

The model bench takes 52 to 69 CPU seconds a corner, of which the transistor step takes 40 to 50 s and the model's 1,000 random steps about 3 s.

![Model against transistors](plots/model_vs_transistors.png)

The plot was made by `make model-plot` at commit 131f1aa (exit 0, 87 s of wall time), which runs the bench at tt and ss_hot into build/model/plot and plots it with `python3 -m model.plot_step`. That run's figures equal the table's.

## Rows and the planted fault

The bench's figures feed three rows: model_recovery (recovery error at most 15 %, worst 8.8 % at ss_hot), model_droop (stretch, worst droop of the random steps at most 180 mV, worst 69.7 mV at ss_hot) and our own model_unit (the model's weakest unit at least 0.75 mA, the specification's unit current, worst 0.8645 mA at ss_hot). The fault unit_half_width_model plants tests/faults/unit_half_width.patch, rebuilds the layout and extraction, and must fail model_unit. On a patched copy of the project (`make layout extracted`, then the bench at the five corners) the weakest unit fell to 0.443 mA at ss_hot and model_unit missed at tt, ss_hot and ss_cold (0.720, 0.443 and 0.475 mA), while model_recovery still held (5.9 % at worst), since the transistors and the model both took more of the halved units.

## Make targets

The targets run outside CI. model/model.mk holds them, and the Makefile includes it. Each first runs the model bench at the corners it needs with `signoff sim $(MODEL_CONFIG) model --corner ... --out build/model/...` and reads model_params.json from there. MODEL_CONFIG defaults to signoff/alnsmc.toml. The runs below are `make model-plot model-deadzone model-long model-mismatch`, in that order, on a clean checkout of commit 131f1aa. model-deadzone rewrites doc/plots/deadzone_sweep.png, which is why the later targets name the commit as 131f1aa-dirty.

### model-long

`make model-long` at commit 131f1aa, exit 0, 317 s of wall time. The load is a tile's: idle (0.1 mA) and full (10 mA) steps with 1 ns edges, random levels and ramps of 20 to 500 ns to random levels within 0.1 to 10 mA, each held for 20 to 200 clocks, 10,000 clocks in all (seed 7). A load change counts as recovered at the last sample outside the dead-zone before the next change, and unrecovered when it is still outside at the next change.

| Corner | cycles | load_changes | worst_recovery_ns | median_recovery_ns | unrecovered_changes | worst_droop_mv | worst_overshoot_mv | outside_pct | moves | moves_per_kcycle | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1e+04 | 60 | 445.3 | 14.31 | 4 | 37.29 | 70.36 | 7.967 | 116 | 11.6 | 22.6 |
| ss_hot | 1e+04 | 60 | 519 | 49.31 | 6 | 72.29 | 131.4 | 12 | 354 | 35.4 | 23.6 |
| ss_cold | 1e+04 | 60 | 519 | 18.83 | 5 | 44.22 | 88.56 | 9.343 | 190 | 19 | 23 |
| ff_cold | 1e+04 | 60 | 0 | 0 | 0 | 21.07 | 16.52 | 0 | 0 | 0 | 21.62 |
| ff_hot | 1e+04 | 60 | 519 | 9.623 | 5 | 31.62 | 61.01 | 8.867 | 84 | 8.4 | 27.76 |

Recovery is counted from the start of each change, so for a ramp it holds the ramp itself (up to 500 ns): the array follows a ramp a unit at a time, and vreg touches an edge of the window on the way. Of the steps, the worst is from 10 mA to idle (519 ns at ss_hot). vreg overshoots by up to 131 mV, the array falls to zero units within a few clocks, and from there only the 0.1 mA load and the array's leakage discharge the 1 nF, since the pass device can only source. The transistors behave the same way (alnsmc overview, Start-up, for an early release of rst_n). At ff_cold the analog loop alone carries 14 mA at vthl, so the array never moves.

### model-deadzone

`make model-deadzone` at commit 131f1aa, exit 0, 128 s of wall time. The half-width is swept from 5 to 25 mV (widths 10 to 50 mV) with the comparator offsets of the 25 mV edges. Each point runs the step bench's step, measured against its own window, and twelve static loads from 0.1 to 10 mA plus 5 mA for the ripple, each settled for 1.5 µs and watched for 400 ns.

tt:

| width_mv | recovery_ns | droop_mv | static_error_mv | error_above_1ma_mv | static_moves | ripple_mv | ripple_moves |
|---|---|---|---|---|---|---|---|
| 10 | 34.35 | 25.67 | 18.07 | 6.009 | 0 | 0 | 0 |
| 15 | 29.45 | 30.51 | 18.07 | 7.208 | 0 | 0 | 0 |
| 20 | 30.11 | 30.51 | 18.07 | 6.337 | 0 | 0 | 0 |
| 25 | 16.56 | 30.51 | 18.07 | 6.337 | 0 | 0 | 0 |
| 30 | 15.9 | 30.51 | 18.07 | 6.337 | 0 | 0 | 0 |
| 35 | 15.29 | 30.51 | 18.07 | 6.337 | 0 | 0 | 0 |
| 40 | 14.59 | 30.51 | 18.07 | 17.33 | 0 | 0 | 0 |
| 45 | 16.63 | 34.68 | 18.07 | 17.33 | 0 | 0 | 0 |
| 50 | 15.88 | 34.68 | 18.07 | 17.33 | 0 | 0 | 0 |

ss_hot:

| width_mv | recovery_ns | droop_mv | static_error_mv | error_above_1ma_mv | static_moves | ripple_mv | ripple_moves |
|---|---|---|---|---|---|---|---|
| 10 | 131.1 | 62.83 | 20.19 | 3.257 | 337 | 18.47 | 120 |
| 15 | 100.2 | 62.83 | 20.19 | 5.111 | 0 | 0 | 0 |
| 20 | 70.69 | 62.83 | 20.19 | 7.515 | 0 | 0 | 0 |
| 25 | 83.73 | 62.83 | 20.19 | 7.515 | 0 | 0 | 0 |
| 30 | 51.26 | 62.83 | 20.19 | 5.111 | 0 | 0 | 0 |
| 35 | 53.02 | 62.83 | 20.19 | 14.55 | 0 | 0 | 0 |
| 40 | 51.65 | 62.83 | 20.19 | 14.55 | 0 | 0 | 0 |
| 45 | 57.36 | 62.83 | 20.19 | 14.55 | 0 | 0 | 0 |
| 50 | 65 | 71.34 | 20.19 | 14.55 | 0 | 0 | 0 |

![Dead-zone sweep](plots/deadzone_sweep.png)

At ss_hot one 0.86 mA unit moves vreg by 7 to 11 mV along the analog loop's load line (5.5 to 6 mV at tt), about the whole of a 10 mV window, so at that width the array limit-cycles at 5 mA (a move every clock, 18.5 mV peak to peak). From 15 mV up the array freezes at every load. The static error at 0.1 mA (18.1 mV at tt, 20.2 mV at ss_hot) is the load line's with every unit off and does not depend on the width. From 1 mA up the error grows with the width, since the array stops at the first count that brings vreg inside. The recovery after the step falls with the width, as fewer units need to settle inside the window, until the droop itself sets it. The model has no clock feedthrough, so a frozen array leaves no ripple at all, where the transistors show 15 to 36 µV.

### model-mismatch

The comparator offsets and the OTA's offset are drawn for 1,000 samples a corner (seed 11) from normal distributions about the model's nominal offsets, with the sigmas of 30 mismatch samples of the edges and offset benches (`signoff sim signoff/alnsmc.toml edges offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 30 -j 2 --out build/model/mismatch_sigmas`, read from spec/values.csv as a sixth of each 3-sigma span). The sigmas came out at 1.48 to 2.22 mV for the comparators and 1.08 to 1.13 mV for the OTA. The OTA's offset shifts the analog loop's load line along vreg. Each sample runs the step bench's step and eight static loads from 0.1 to 10 mA, settled for 1.5 µs and watched for 500 ns. The static error is the largest |vreg - 0.9 V| at the end over the eight loads, and a sample counts as frozen when its array does not move at any of them.

`make model-mismatch` at commit 131f1aa, exit 0, 1098 s of wall time. Its signoff sim of the edges and offset benches exits 1, because those benches carry the pending row light_load (27.8 mV at ff_hot against 20 mV), and the target prints that status and goes on, since values.csv holds the sigmas either way. A first run of the target stopped there, before the target was changed to go on.

| Corner | sigma_low_mv | sigma_high_mv | sigma_loop_mv | samples | worst_recovery_ns | mean_recovery_ns | recovery_over_100ns | step_ended_outside | moved_before_step | worst_static_error_mv | static_error_over_30mv | frozen_fraction | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.721 | 1.566 | 1.106 | 1000 | 18.93 | 15.81 | 0 | 0 | 0 | 22.2 | 0 | 1 | 31.05 |
| ss_hot | 1.903 | 1.945 | 1.107 | 1000 | 90.03 | 59.44 | 0 | 0 | 0 | 27.67 | 0 | 0.995 | 26.21 |
| ss_cold | 1.619 | 1.481 | 1.132 | 1000 | 25.03 | 22.24 | 0 | 0 | 0 | 21.5 | 0 | 1 | 25.9 |
| ff_cold | 1.747 | 1.556 | 1.091 | 1000 | 0 | 0 | 0 | 0 | 0 | 20.59 | 0 | 1 | 23.52 |
| ff_hot | 2.218 | 2.102 | 1.075 | 1000 | 15.88 | 11.92 | 0 | 0 | 0 | 27.48 | 0 | 1 | 28.12 |

Every sample recovers within 100 ns (90 ns at worst, at ss_hot) and holds the static error within 30 mV. At ss_hot 5 of the 1,000 samples move the array once, and only once, at 5.2 or 10 mA during the 500 ns watch. vreg sits within a fraction of a millivolt of a threshold there, and one noisy decision adds or removes a unit, so these are late single moves rather than limit cycles. The static error reaches 27.7 mV at ss_hot and 10 mA, where the array settles just inside a lower edge that the sample's comparator offset has moved down.

## What the model leaves out

- The comparator decides with no delay and no metastability, and its decision is always ready for the falling edge. The edges bench holds the decision time to 0.5 ns.
- The noise is the preamplifier's alone, estimated in the tracking state (see Parameters).
- The analog loop has one pole and one rise limit. The rise limit is a straight ramp, where the pass gate's slew is slow at first and faster once the pass device conducts. The figures of this page's tables were made before the rise limit and before the analog loop's steered pull-up, and have not been renewed.
- vin is held at the corner's supply. The unit tables cover ±60 mV around it, but the analog loop's load line and AC figures are taken at the corner's supply only, so the model does not give supply rejection.
- There is no clock feedthrough, so a frozen array leaves vreg perfectly still.
- The comparator offsets are taken at the ±25 mV thresholds and kept when the dead-zone sweep moves them.

