// Reference model of shift_register: a unit count that moves on the falling edge
`timescale 1ns / 1ps

module register_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        up,
  input  logic        down,
  output logic [15:0] on
);

  int count = 0;

  always @(negedge clk or negedge rst_n)
    if (!rst_n)
      count <= 0;
    else if (up === 1'b1 && down === 1'b0 && count < 16)
      count <= count + 1;
    else if (down === 1'b1 && up === 1'b0 && count > 0)
      count <= count - 1;

  assign on = 16'((17'b1 << count) - 1);

endmodule
