// shift_register behind one input and one output vector for d_cosim
module register_cosim (
  input  logic [3:0]  in,
  output logic [15:0] on
);

  // Separate ports would be reordered by vlnggen, so they travel as {rst_n, clk, up, down}
  shift_register core (
    .rst_n (in[3]),
    .clk   (in[2]),
    .up    (in[1]),
    .down  (in[0]),
    .on    (on)
  );

endmodule
