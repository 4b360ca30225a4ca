// Thermometer register that sets how many power units are on.
// The comparators decide on the rising clock edge, and on the falling edge the register shifts
// a 1 in at on[0] for up or a 0 in at on[15] for down, and holds for neither or both.
// A latch open while clk is high keeps up | down, and the flip-flops see a falling edge only in
// a cycle whose own decision asked for a move. Reset is asynchronous and turns every unit off.
module shift_register (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        up,
  input  logic        down,
  output logic [15:0] on
);

  logic        enable_latched;
  logic        gated_clk;
  logic [15:0] next_on;

  // Clock gate for falling-edge flip-flops
  always_latch
    if (clk)
      enable_latched = up | down;

  assign gated_clk = clk | ~enable_latched;

  // Next state, held for neither or both
  assign next_on = (up && !down) ? {on[14:0], 1'b1} :
                   (down && !up) ? {1'b0, on[15:1]} :
                   on;

  // State
  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n)
      on <= '0;
    else
      on <= next_on;

endmodule
