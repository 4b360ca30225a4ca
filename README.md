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

The table is `build/signoff/alnsmc/spec/table.md` of the sign-off run listed under Run times, on the schematics with estimated wire loads (no block is drawn yet, so no figure is from an extracted layout, and none is from the model). A row's worst figure is over the five corners unless the row names fewer.

RESULTS_TABLE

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

rst_n must be held low after power-up until the analog loop alone has brought vreg above vthl. An early release turns on all sixteen units before vreg reaches the window, and vreg then overshoots to 1.07 V or more, which only the load can discharge. While rst_n is low only the pass device feeds vreg, so the load must stay below the pass device's current at vthl. The loop bench finds that current as full_ma, and its lowest value, at ss_hot, is LOWEST_FULL. We therefore allow at most 2 mA of load while rst_n is low. The benches release rst_n at 300 ns, after a 100 ns supply ramp, and the regulate bench fails if vreg is still below vthl then.

## Error budget

The 50 mV window is shared by the comparator edge error, the analog loop's offset, the ripple and the swing of the analog loop while it takes over two unit steps. The first measured shares at tt, on the schematics:

ERROR_BUDGET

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

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. `signoff` runs the benches at every corner, holds each figure to the specification's rows in `signoff/alnsmc.limits.toml` (an equal copy of the locked limits) and prints a verdict as its last line.

Main bench at typical:

    make regulate

All tests (the measurement scripts, the register's bench, then the whole sign-off run; this is what CI runs):

    make test

## Run times

RUN_TIMES
