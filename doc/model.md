# Loop model

The Python package `model/` is a behavioural model of alnsmc's two loops. It steps time with the 500 MHz clock, in 20 or 40 sub-steps of each half period, and runs a thousand load steps in about ten seconds where the transistors take a minute for one. Every parameter comes from block simulations at one corner, made by the model bench itself on the same netlists as the other benches (the extracted netlist of every drawn block). The model needs numpy only.

## Equations

The model's state is the capacitor voltage, vreg as the comparators see it, the value that each comparator's output holds, the analog loop's sensed voltage u, its pass gate and the gate's pull-up current, the register's count and the count that the array has taken up.

**Power array.** With the units 0 to n-1 on, the array supplies I_off(vreg) + I_0(vreg) + ... + I_n-1(vreg). Each unit's current is its own table against vreg (0.6 to 1.1 V in 5 mV steps) at three supplies (the corner's vdd and ±60 mV), less the leakage I_off of the array with every unit off. The model interpolates linearly in both.

**Comparators.** At every rising clock edge the low comparator raises up when v_s + n < vthl + offset, and the high one raises down when v_s + n > vthh + offset. The noise n is drawn afresh for every decision from a normal distribution with the comparator's input-referred noise. The offset is the trip error that a slow ramp finds against the ideal threshold, so it already holds the kickback's mean shift of the threshold net, which the bench also measures on its own for the record. v_s is vreg as the latch sees it, behind one pole with the preamplifier's delay to a ramp t_pre, dv_s/dt = (vreg - v_s) / t_pre. A vreg that moves at a steady rate reaches the latch t_pre late, where t_pre is the group delay of the preamplifier's gain far below its poles, the sum of its time constants. The noise deck reads it from the phase φ of the gain from vreg to the latch's inputs at 1 MHz, t_pre = -φ / (2π · 1 MHz). On the drawn comparator t_pre is 0.66 to 0.82 ns, so a vreg that climbs back at 6 mV/ns is decided 4 to 5 mV low. The 3-dB pole of the same gain (207 to 263 MHz) gives a time constant 0.05 to 0.06 ns shorter, since the latch's input capacitance adds a second pole, and with it the model kept four units at ff_hot where the transistors took five (design notes, loop model).

A decision reaches the register's pin through the output latch and the buffer, and it takes longer the closer v_s + n lies to the trip. The bench measures this time at each corner for both comparators and both directions of the output, at overdrives of 1 to 50 mV, and the model interpolates it in log(overdrive). Below 1 mV it follows the latch's regeneration, t = t_0 + τ ln(v_0 / v), with τ from the three smallest overdrives. The deck stays 1 mV clear of the trip, because a drawn comparator held within about 0.5 mV of it may decide high and low on alternate clocks, and then an input swapped across the trip at every clock need not swap the output (design notes, comparator). The output holds its last decision, so only a swap can be late. The routed register samples up and down at two deadlines after the rising edge, one at its clock gate and one at its flip-flops:

    t_gate = T/2 - (d_gate - d_clk) = 0.564 ns
    t_data = T/2 - (d_data - d_clk) = 0.527 ns

where d_gate (0.456 ns) and d_data (0.493 ns) are the bridge delays of the two copies of up and down and d_clk (20 ps) the clock's, read from circuits/register.spice, whose rtl/register_cosim.sv names tell the copies apart. A swap that reaches the pin after a deadline is missed there, and the register sees the old value. For example, a withdrawal of up that reaches the pin at 0.6 ns misses both deadlines and the array gains a unit, while one at 0.55 ns still closes the clock gate, although the flip-flops would have taken up. A decision that is still open when the clock falls resets with the latch and leaves the output as it was.

**Register.** At the falling edge the count rises by one when up alone is set and falls by one when down alone is set, as the flip-flops see them. The clock passes the gate only when its own copies of up or down are set, and with both set the count is held. The array takes up a new count after the clock's 25 ps to half supply, the register's delay and the unit's driver delay. The register's delay is the input bridge of its clock, its d_cosim delay and half its output edge, read from circuits/register.spice (0.947 ns in the runs below, with the routed register's 0.917 ns). The driver delay is measured from on<0> to half the unit's current change (23 to 68 ps). A change may land after the next rising edge, as it now does, but must land before the next falling edge.

**Analog loop.** The loop asks for i* = I_LL(u) + g (u - vreg), held between zero and the largest current of its load line, where u follows vreg through one pole, du/dt = 2π f_p (vreg - u). The load line I_LL is the current that the loop supplies with vreg forced, its sense input on vreg. Its slope S is the loop's whole DC transconductance, of which g acts at once (the pass device's output conductance) and S - g through the pole. At a light load (0.1 mA) and at the full analog load (vreg at vthl), g is set so that the model's DC loop gain (S - g)/(g + g_array) equals the AC run's, and f_p so that its phase margin equals the AC run's at the model's own unity-gain frequency. Between the two points g and f_p follow the supplied current linearly. An earlier form, i = I_LL(vreg) + G (vreg - u), matched the unity-gain frequency and margin but not the DC gain, and drooped up to 11 mV less than the transistors, because the load line acted without delay (design notes, loop model).

**Pass gate.** The loop delivers i* only as fast as its pass gate can move. The gate voltage g is a state. The current i* asks for a gate a = P⁻¹(i*, vreg), its aim, where P(g, vreg) is the pass device's current with its gate forced. The follower lifts the gate at once, so whenever the aim lies above, g = a and the loop supplies i*. When the aim lies below, the gate falls no faster than the buffer's fixed and adaptive sinks, less the OTA's steered pull-up, discharge the gate's capacitance, helped by the OTA output, which drags the gate along through the follower's own capacitance as it falls:

    C dg/dt ≥ -(I_sink(g) - I_pull) + C_c min(da/dt, 0)
    dI_pull/dt = (I_pull,rest(u) - I_pull) / τ
    i = P(g, vreg) while the gate lags its aim, i* otherwise

I_sink(g) is the buffer's two sinks with the follower and the pull-up off. The pull-up rests at zero from the mid-load point (half the full analog current) down, rises linearly in u to I_pull0 at the light-load point and on to I_top at the ceiling point u_top, and stays at I_top above it, so after a step it decays from where it rested. The gate never rises above the load line's highest gate. C, I_pull0, τ and k = C_c/C are fitted (see Parameters). The pass device sits in weak inversion at light load, so the current rises slowly while the gate leaves its light-load level and quickly once it conducts, which a straight ramp could not follow.

**The gate's ceiling.** When vreg overshoots past vthh, the OTA output rises towards vin, the steered pull-up turns fully on and the gate climbs towards the load line's highest gate. Above the light-load gate g_L the pass device is nearly off and the gate carries less charge per volt, so there C gives way to its own C_top:

    C(g) = C_top for g > g_L, C otherwise
    I_pull,rest(u) = I_pull0 + (I_top - I_pull0) min((u - u_light) / (u_top - u_light), 1) for u > u_light

When vreg falls back, the gate must first come down from its ceiling on the sink less the fully steered pull-up, and the pull-up only releases as u falls through the light-load point, which is where the OTA output drops below its diode node. C_top and I_top come from a transient of their own that starts at u_top = vthh + 10 mV, about the overshoot after the 10 mA step. For example, at ss_hot the model's gate falls from 0.85 V to 0.60 V in 7 ns after the step's overshoot, as the transistors' does, where with C and I_pull0 alone it took 10 ns.

**Output.** The capacitor voltage v_C obeys C dv_C/dt = i_array + i_analog - i_load, and vreg = v_C + R (i_array + i_analog - i_load), with C = 1 nF and R = 50 mΩ as in the step fixture. The currents are taken at the previous sample's vreg (forward Euler, 25 ps for the step, 50 ps for the long runs), and u uses the exact exponential of its pole.

## Parameters

The model bench (`python3 -m model.bench`, bench `model` with `cell = ["comparator", "power_array", "analog_loop"]`) writes its decks into the run folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them with `ngspice -b`, and writes what it extracts to model_params.json there. Nothing comes from another bench's results.

| Parameter | Deck | Analysis |
|---|---|---|
| Unit currents and array leakage against vreg and vin | array.sp: 17 copies of the array, each with one unit on, and one with every unit off | DC, vreg 0.6 to 1.1 V at vdd and ±60 mV |
| Load line and its gate | loadline.sp: analog loop with vreg forced and sense on vreg | DC, 1 mV steps |
| Pass current P(g, vreg) and the sinks I_sink(g) | gate.sp: analog loop with its gate forced from outside the cell (xloop.gate), the sense input 0.2 V below V_REF so that the follower and the pull-up are off | DC, gate 0.2 V to vdd in 5 mV steps, vreg 0.7 to 1.05 V in 25 mV steps |
| C, I_pull0, τ and k of the pass gate, and C_top and I_top above its light-load gate | slew.sp: analog loop with vreg forced from the light-load and the mid-load level down to vthl, once in 0.2 ns and once at 10 mV/ns (a 10 mA step into 1 nF), and from vthh + 10 mV down to vthl in 0.2 ns | five transients, then a fit in two stages |
| DC gain, unity gain and phase margin at 0.1 mA and at full analog load | loop.sp: the loop broken at vsense as benches/loop.sp breaks it, array frozen at zero units | DC sweep for the full load, then AC |
| Comparator offsets and kickback mean | comparator.sp: both comparators on an 80 ns ramp through their thresholds, with the top level's threshold feed and buffers | transient, as benches/edges.sp |
| Comparator input noise and preamplifier delay to a ramp | noise.sp: the low comparator held in its tracking state (clock low) | .noise and AC, the delay from the phase of the gain at 1 MHz, and the 3-dB pole for the record |
| Decision time against overdrive | decision.sp: 14 copies of the comparator, each with the top level's threshold feed, buf_4 and 31 fF, the input swapped across its own trip point 0.3 ns after every rising edge, at 1, 1.5, 2, 5, 10, 20 and 50 mV | transient, rising clock to the buffer output at half supply, the mean of two rises and two falls |
| Deadlines of the register's inputs | circuits/register.spice and rtl/register_cosim.sv | read from the files |
| Driver delay | driver.sp: on<0> pulsed with vreg held at V_REF | transient, 1 ps steps |
| Register delay | circuits/register.spice | read from the file |
| Transistor step | step.sp: benches/step.sp with benches/fixture.spice inlined, the top level and register added, the leaf cells from $SIGNOFF_NETLIST | transient, reltol 1e-3 as the step bench |
| Second comparison (tt, ss_hot and ff_hot) | second.sp: the same fixture, the analog loop's output metered by a 0 V source inside the deck's copy of the top level | transient, 300 ns, reltol 1e-3 |

The fit runs the model's own analog loop, vreg forced along each transient's waveform, for a grid of C, I_pull0 (as a share of the sink at the light-load gate), τ and k at once, nine values of each, and keeps the set whose root-mean-square error over the four transients from the light and the mid load, each over its own swing, is least. Three finer grids around the best follow. These four transients never take the gate above g_L or u above the light-load point, so C_top and I_top play no part in them. A second fit of the same kind then finds C_top and I_top (as a share of the sink at the ceiling) on the ceiling transient, with the first four held. The fit lands on an effective gate: C comes out at 460 to 710 fF, where an AC run of the forced gate at ff_hot gave 310 to 400 fF over its swing (scratch deck), since the coupled share k (0.18 to 0.41) takes part of the fall. At tt and the slow corners the fitted pull-up decays in 0.1 ns, the edge of its range, so it is in effect off after a step, and at the fast corners it holds 12 to 16 µA for 0.6 to 4.4 ns. A metered scratch copy of the loop at ff_hot showed 11 µA at light load, decaying with a time constant of about 3 ns after a 0.8 ns delay.

ngspice has no periodic noise analysis, so the comparator noise is an estimate. We hold the clock low, where the preamplifier tracks its input and the latch is reset, integrate the preamplifier's differential output noise from 1 kHz to 100 GHz, and divide it by the preamplifier's low-frequency gain. The latch's input pair carries no current in this state, so its own noise is left out, and the estimate assumes that the latch samples the preamplifier's full noise bandwidth. It gives 164 to 239 µV rms on the drawn comparator (V15), well below the 1.6 to 3.3 mV sigma of the comparator offsets under mismatch (edges bench, 30 samples).

## The pass gate against the ramp

Before the pass gate state (commit 03b92a9 and earlier) the model let the analog current rise along one straight ramp from the instant of the step, set so that it reached 90 % of its swing when the transistors did. The tables below hold both forms on the same transistor runs: the pass gate state from the model bench (`signoff sim signoff/alnsmc.toml model --out build/work/model_all -j 2`, which runs each row at its own corners, design time, on commit bc9c5a8 with the register's split bridges in its working tree), and the ramp of commit 03b92a9 rebuilt from each corner's own light-load step in the same run, with the comparators deciding on vreg itself as they did then (a scratch script, not kept). `signoff sim signoff/alnsmc.toml model --corner tt,ss_hot,ff_hot --out build/work/model -j 2` gave the same figures at its three corners.

The analog loop alone, vreg stepped from its light-load level to vthl: the times at which the analog current reaches 10, 50 and 90 % of its swing, after the middle of the 0.2 ns step.

| Corner | Transistors (ns) | Pass gate state (ns) | Ramp (ns) |
|---|---|---|---|
| tt | 2.65, 5.50, 6.65 | 2.60, 5.65, 6.90 | 0.74, 3.69, 6.65 |
| ss_hot | 2.10, 5.95, 8.45 | 2.10, 6.20, 8.60 | 0.94, 4.69, 8.45 |
| ss_cold | 2.95, 6.70, 8.05 | 2.75, 6.85, 8.35 | 0.89, 4.46, 8.03 |
| ff_cold | 2.60, 4.45, 5.15 | 2.65, 4.40, 5.15 | 0.57, 2.85, 5.13 |
| ff_hot | 2.35, 4.60, 5.85 | 2.30, 4.65, 5.70 | 0.65, 3.24, 5.83 |

From the mid-load level, where the pull-up is off and the follower keeps conducting, the state reaches 10 % 0.2 to 0.25 ns early and 50 % 0.35 to 0.55 ns early at every corner, because the linear loop's output conductance acts at once.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gate capacitance C (fF) | 533 | 711 | 496 | 462 | 533 |
| Pull-up I_pull0 (µA) | 6.07 | 5.87 | 4.84 | 12.4 | 16.3 |
| Pull-up decay τ (ns) | 0.1 | 0.1 | 0.1 | 0.59 | 4.42 |
| Coupled share k | 0.200 | 0.300 | 0.175 | 0.238 | 0.413 |
| Fit error, light step, mid step, light ramp, mid ramp (%) | 1.9, 5.9, 1.4, 5.4 | 2.3, 4.3, 1.7, 4.3 | 2.1, 6.1, 1.5, 7.0 | 0.8, 4.9, 0.8, 4.5 | 0.8, 3.2, 0.7, 2.8 |
| Preamplifier pole f_pre (MHz) | 329 | 310 | 289 | 354 | 380 |

The 0.1 to 10 mA step of the step bench (row model_recovery), same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Recovery, transistors (ns) | 17.71 | 59.20 | 27.31 | 9.19 | 30.18 |
| Recovery, pass gate state (ns) | 17.54 | 59.28 | 24.75 | 9.09 | 12.30 |
| Recovery error, pass gate state (%) | 0.96 | 0.13 | 9.35 | 1.11 | 59.2 |
| Recovery, ramp (ns) | 17.61 | 58.99 | 24.59 | 9.15 | 29.95 |
| Recovery error, ramp (%) | 0.56 | 0.37 | 9.95 | 0.39 | 0.75 |
| Droop, transistors (mV) | 53.26 | 79.61 | 70.36 | 38.94 | 44.43 |
| Droop, pass gate state (mV) | 52.82 | 80.02 | 65.53 | 38.76 | 43.79 |
| Droop, ramp (mV) | 51.16 | 86.06 | 63.18 | 34.09 | 45.27 |
| Units after the step, transistors and state | 7, 7 | 8, 9 | 11, 11 | 3, 3 | 2, 4 |

The state's droop is within 0.7 mV of the transistors' at four corners (4.8 mV at ss_cold), where the ramp's is off by 0.8 to 7.2 mV. At ff_hot the state misses model_recovery. There the transistors add a fifth unit on the decision at 63.0 ns, with vreg 2.3 mV above the low comparator's trip and rising at 6 mV/ns, which the comparator sees through its 0.32 to 0.52 ns of lag as between 0.9 mV below and 0.4 mV above the trip. vreg overshoots past vthh with five units, three come off, and vreg comes back into the window from above 30.2 ns after the step. The model's slew ends about 0.15 ns sooner (0.3 to 0.4 mA more analog current from 56 to 58 ns), its vreg is 1.6 mV higher at that edge, it keeps four units and settles at 12.3 ns. The ramp took the fifth unit because it drooped 0.8 mV deeper. The transistors keep the fifth unit with reltol 1e-4 (30.17 ns) and with a 1.1 ns load edge (32.2 ns) (scratch copies of the step deck), so the outcome is theirs, on a decision that a millivolt turns. Replayed into the comparator, their own vreg raised by 0.5 mV loses that unit (design notes, loop model).

## Second comparison

The second comparison runs at tt, ss_hot and ff_hot on a top-level run that the fit never saw. The deck (second.sp) ramps the load from 0.1 to 10 mA between 20 and 60 ns, so that the array follows it and settles, steps it down to 0.1 mA at 100 ns, which empties the array while vreg overshoots, and steps it up to 8 mA at 160 ns, once the array is empty and vreg still lies above the window. The step up must leave the window at every corner (8 mA is above the full analog current at all three), and the deck fails otherwise. The pass gate then slews from its ceiling while the analog loop alone takes the load over, until the array catches up.

The model starts 2 ns before each step (one clock period, so that both clocks line up) from the transistors' state read from the run: vreg, the units on, and the analog current, metered in the deck's copy of the top level. u is placed where the load line supplies that current, and the gate on its aim. The transistors and the model are measured by model/second.py alike:

| Figure | Step | Definition |
|---|---|---|
| Overshoot | 10 to 0.1 mA | highest vreg less V_REF, up to the next step |
| Droop | 0.1 to 8 mA | V_REF less the lowest vreg to the end of the run |
| Return | 0.1 to 8 mA | from the step to the first time vreg climbs back through vthl |
| Last entry | 0.1 to 8 mA | from the step to the last entry into the dead-zone, vreg staying inside to the end |

The row's figure (second_error_pct) is the worst of the overshoot, droop and return errors, each |model - transistors| / transistors. The last entry is printed beside them but not judged: after the array's overshoot it is set by the last unit that comes off at vthh, a decision a fraction of a millivolt from the trip, as in the step at ff_hot above.

In the run of Figures against the transistors:

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| Units and analog current before the step down, transistors | 6, 1.59 mA | 13, 0.01 mA | 3, 2.56 mA |
| Overshoot, transistors and model (mV) | 88.94, 88.71 | 136.57, 136.49 | 58.89, 58.73 |
| Droop, transistors and model (mV) | 63.42, 63.98 | 84.14, 86.35 | 47.03, 47.87 |
| Return, transistors and model (ns) | 27.75, 27.91 | 46.94, 47.04 | 19.34, 19.27 |
| Last entry, transistors and model (ns) | 47.23, 49.46 | 99.10, 98.83 | 52.87, 53.32 |
| Overshoot, droop and return errors (%) | 0.26, 0.89, 0.60 | 0.06, 2.63, 0.22 | 0.26, 1.79, 0.35 |
| second_error_pct (%) | 0.89 | 2.63 | 1.79 |
| Last entry error (%) | 4.7 | 0.3 | 0.8 |

model_second is met at its three corners, at worst 2.63 % at ss_hot. The overshoot is within 0.25 mV, since it is set by the array's descent and the load. The model droops 2.2 mV too deep at ss_hot and 0.8 mV at ff_hot: above the light-load level the linear loop's target still lags vreg through the pole at light load, which the transistors' OTA output does not once it is driven hard. Before the gate's ceiling the model drooped 7.3 mV too deep at ss_hot and 5.4 mV at ff_hot, and the last entry missed by 38 and 57 % at tt and ff_hot; it is still printed beside the row and not judged, for the reason above. Note that `signoff sim` with all five corners named reports model_second as not measured at ss_cold and ff_cold, where the bench does not run the comparison, while `signoff run` judges the row at its own three corners.

On the tree before the drawn comparator (build/work/model_all) the worst of the three errors was 6.87 to 9.28 %, and the ramp that the pass gate state replaced missed the droop at tt by 16.6 %, because it let the current rise from the first instant while the gate was still at its ceiling.

## Figures against the transistors

The figures below are the model bench's in the CI run of commit 89fa04c (build/signoff/alnsmc/spec/model). All three leaf cells are extracted, the comparator is V15 with its preamplifier pair halved (design notes, comparator), and the register has its split bridges. The transistor step is the step bench's own deck, measured by measure/step.py's compute, and the model's step is measured by the same function.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Recovery, transistors (ns) | 20.08 | 61.00 | 27.30 | 10.18 | 49.97 |
| Recovery, model (ns) | 19.91 | 60.92 | 27.25 | 10.03 | 50.01 |
| Recovery error (%) | 0.83 | 0.13 | 0.19 | 1.46 | 0.09 |
| Droop, transistors (mV) | 57.09 | 88.54 | 70.38 | 38.94 | 47.78 |
| Droop, model (mV) | 56.57 | 89.11 | 70.79 | 38.76 | 46.96 |
| Units after the step, transistors and model | 7, 7 | 8, 8 | 11, 11 | 2, 2 | 4, 4 |
| Second comparison, judged error (%) | 0.89 | 2.63 | not run | not run | 1.79 |
| Second comparison, last entry error (%) | 4.73 | 0.28 | not run | not run | 0.84 |
| Weakest unit at 0.9 V (mA) | 1.410 | 0.865 | 0.932 | 2.672 | 2.457 |
| Full analog current over the weakest unit | 4.63 | 3.46 | 6.02 | 4.64 | 3.00 |
| Worst droop of 1,000 random steps (mV) | 48.96 | 80.06 | 60.90 | 33.38 | 41.38 |
| Random steps still outside after 200 ns | 3 | 8 | 6 | 0 | 4 |
| Preamplifier delay to a ramp t_pre (ns) | 0.733 | 0.803 | 0.819 | 0.669 | 0.661 |
| Preamplifier 3-dB pole (MHz) | 233 | 216 | 207 | 254 | 263 |
| Comparator input noise (µV rms) | 185 | 239 | 171 | 164 | 229 |
| CPU time of the bench (s) | 184 | 201 | 146 | 141 | 180 |

The recovery error is |model - transistors| / transistors. Where the transistors' step never leaves the dead-zone (recovery 0), a ratio means nothing: when the model stays inside too, the error is 0 %, and when the model alone leaves, it is 100 %. A model that is still outside the dead-zone at the end of the run gets the whole 400 ns after the step as its recovery, a lower bound, and the bench prints model_settled = 0.

model_recovery is met at the five corners, and the model ends the step with the transistors' unit count at every corner, its droop within 0.8 mV of theirs. Two changes brought it back (design notes, loop model). Without the gate's ceiling the model's analog current came back 0.2 to 0.8 mA short after the array's overshoot at ss_hot (35.9 %), and at ff_hot the model cycled between one and five units. With the ceiling but with the preamplifier's 3-dB pole as its lag, the model kept four units at ff_hot where the transistors took five (71.2 %). On the drawn comparator before V15, whose preamplifier delayed a ramp by 0.93 ns at tt, the transistors took an eighth unit at tt and recovered in 45.2 ns; on V15 they take seven and recover in 20.1 ns. The comparator's input noise rose with V15's smaller pair and lower gain, from 130 to 192 µV rms to 164 to 239 µV rms.

The pass gate's fit, on the same run (transients of the analog loop alone, the times after the middle of the 0.2 ns step of vreg; the ceiling transient starts at vthh + 10 mV):

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Light step, 10, 50 and 90 %, transistors (ns) | 2.65, 5.50, 6.65 | 2.10, 5.95, 8.45 | 2.95, 6.70, 8.05 | 2.60, 4.45, 5.15 | 2.35, 4.60, 5.85 |
| Light step, 10, 50 and 90 %, model (ns) | 2.60, 5.65, 6.90 | 2.10, 6.20, 8.60 | 2.75, 6.85, 8.35 | 2.65, 4.40, 5.15 | 2.30, 4.65, 5.70 |
| Mid step, 10, 50 and 90 %, transistors (ns) | 0.40, 1.25, 2.25 | 0.40, 1.55, 3.65 | 0.35, 1.25, 2.20 | 0.40, 1.25, 2.70 | 0.45, 1.45, 3.25 |
| Mid step, 10, 50 and 90 %, model (ns) | 0.15, 0.70, 1.95 | 0.20, 1.10, 3.15 | 0.10, 0.75, 1.65 | 0.20, 0.80, 2.15 | 0.20, 1.10, 3.20 |
| Ceiling, 10, 50 and 90 %, transistors (ns) | 7.35, 10.90, 12.05 | 6.80, 11.75, 14.45 | 10.25, 15.30, 16.65 | 6.05, 8.10, 8.80 | 4.30, 6.85, 8.00 |
| Ceiling, 10, 50 and 90 %, model (ns) | 7.10, 10.85, 12.15 | 5.95, 11.85, 14.40 | 10.55, 15.20, 16.80 | 6.00, 8.10, 8.85 | 4.40, 6.85, 7.90 |
| Gate capacitance C, above the light-load gate C_top (fF) | 533, 300 | 711, 300 | 496, 169 | 462, 127 | 533, 533 |
| Pull-up I_pull0, at the ceiling I_top (µA) | 6.07, 4.11 | 5.87, 6.01 | 4.84, 7.87 | 12.45, 11.75 | 16.28, 11.16 |
| Pull-up decay τ (ns) | 0.10 | 0.10 | 0.10 | 0.59 | 4.42 |
| Coupled share k | 0.200 | 0.300 | 0.175 | 0.237 | 0.412 |
| Fit error, light step, mid step, light ramp, mid ramp, ceiling (%) | 1.9, 5.9, 1.4, 5.4, 1.3 | 2.3, 4.3, 1.7, 4.3, 2.1 | 2.1, 6.1, 1.5, 7.0, 1.2 | 0.8, 4.9, 0.8, 4.5, 0.8 | 0.8, 3.2, 0.7, 2.8, 0.7 |

The comparators' decision times, clock pin to the buffer output, as the decision deck found them in the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Low comparator at 1 mV, rise and fall (ns) | 0.295, 0.300 | 0.445, 0.449 | 0.439, 0.440 | 0.190, 0.194 | 0.213, 0.224 |
| Low comparator at 5 mV, rise and fall (ns) | 0.261, 0.272 | 0.391, 0.405 | 0.377, 0.391 | 0.170, 0.177 | 0.190, 0.200 |
| Low comparator at 50 mV, rise and fall (ns) | 0.210, 0.223 | 0.308, 0.326 | 0.288, 0.306 | 0.141, 0.149 | 0.158, 0.166 |
| High comparator at 1 mV, rise and fall (ns) | 0.300, 0.297 | 0.452, 0.445 | 0.445, 0.435 | 0.194, 0.192 | 0.211, 0.227 |
| High comparator at 5 mV, rise and fall (ns) | 0.262, 0.270 | 0.391, 0.403 | 0.375, 0.387 | 0.170, 0.175 | 0.189, 0.200 |
| High comparator at 50 mV, rise and fall (ns) | 0.208, 0.224 | 0.303, 0.327 | 0.282, 0.307 | 0.140, 0.149 | 0.157, 0.166 |

The random steps are 1,000 steps between loads drawn uniformly from 0.1 to 10 mA (seed 2026), each after 300 ns at its first load, with a 1 ns edge, watched for 200 ns. Steps down to a light load leave vreg above vthh with every unit off, and only the load discharges the capacitor, so some of them are still outside the dead-zone after 200 ns. Their recovery is left out of the worst recovery, which is a lower bound for those steps.

The bench's CPU time is its own process time and its simulations', as it prints it (cpu_s), with eight runs sharing the machine.

![Model against transistors](plots/model_vs_transistors.png)

The plot was made by `make model-plot` at commit 131f1aa (exit 0, 87 s of wall time), which runs the bench at tt and ss_hot into build/model/plot and plots it with `python3 -m model.plot_step`. It shows the model before the pass gate state and has not been renewed.

## Rows and the planted fault

The bench's figures feed four rows: model_recovery (recovery error at most 15 % at the five corners), model_droop (stretch, worst droop of the random steps at most 180 mV), and our own model_unit (the model's weakest unit at least 0.75 mA, the specification's unit current, at ss_hot, where the specification rates a unit, as unit_current does) and model_second (second_error_pct at most 15 % at tt, ss_hot and ff_hot). The fault unit_half_width_model plants tests/faults/unit_half_width.patch, rebuilds the layout and extraction, and must fail model_unit. On a patched copy of the project (`make layout extracted`, then the bench at the five corners, commit 131f1aa) the weakest unit fell to 0.443 mA at ss_hot and model_unit missed at tt, ss_hot and ss_cold (0.720, 0.443 and 0.475 mA), while model_recovery still held (5.9 % at worst), since the transistors and the model both took more of the halved units. The unit currents come from the array deck, which neither the pass gate state nor the decision time changes. On a copy of an earlier working tree than that of Figures against the transistors (the drawn comparator already at the top level, the analog loop with a trial source resistor in its adaptive sink) with the patch applied, `make layout extracted` and then `signoff sim signoff/alnsmc.toml model --corner tt,ss_hot,ss_cold --out build/work/model2_fault -j 2` in that copy (design time) gave model_unit missed at all three corners (0.720, 0.443 and 0.475 mA), so the fault is still caught. model_recovery held there (0.94 % at worst), since the halved units moved the transistors and the model alike. Since model_unit runs at ss_hot alone, the fault reruns the model bench at that corner only, and the CI run of commit 89fa04c reports it caught.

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

- The decision time is the static one, measured with the input held for a clock, and below 1 mV of overdrive it is extrapolated. The overdrives are counted from the trip point that the comparator deck found on its ramp, which is known to about 0.1 mV. The kickback's dependence on the last decisions is left out.
- The noise is the preamplifier's alone, estimated in the tracking state (see Parameters).
- The analog loop has one pole, and its pass gate one slew, with a capacitance and a pull-up of its own above the light-load gate. The pole at light load also delays the loop's target when vreg falls from far above the window, where the transistors' OTA output is driven hard and follows sooner, so the model droops up to 2.2 mV too deep after a step from there (Second comparison).
- The tables of the make targets were made before the pass gate state, the decision time and the analog loop's steered pull-up, and have not been renewed.
- vin is held at the corner's supply. The unit tables cover ±60 mV around it, but the analog loop's load line and AC figures are taken at the corner's supply only, so the model does not give supply rejection.
- There is no clock feedthrough, so a frozen array leaves vreg perfectly still.
- The comparator offsets are taken at the ±25 mV thresholds and kept when the dead-zone sweep moves them.

