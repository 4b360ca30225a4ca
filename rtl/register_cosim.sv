// shift_register under d_cosim, with the routed register's two input deadlines.
// Each decision arrives twice through bridges of different delay (circuits/register.spice): the
// gate copies stand for up and down at the clock gate's deadline, the others at the flip-flops'.
// A gate in front of the register passes its falling edge only when the gate copies asked for a
// move, and the register itself takes the flip-flops' copies, as the routed register would.
module register_cosim (
  input  logic [5:0]  in,
  output logic [15:0] on
);

  // Separate ports would be reordered by vlnggen, so they travel as
  // {rst_n, clk, up_gate, down_gate, up, down}
  logic rst_n, clk, up_gate, down_gate, up, down;
  assign {rst_n, clk, up_gate, down_gate, up, down} = in;

  // Clock gate on the late copies
  logic gate_enable;
  logic core_clk;

  always_latch
    if (clk)
      gate_enable = up_gate | down_gate;

  assign core_clk = clk | ~gate_enable;

  shift_register core (
    .rst_n (rst_n),
    .clk   (core_clk),
    .up    (up),
    .down  (down),
    .on    (on)
  );

endmodule
