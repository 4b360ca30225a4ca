// Testbench for shift_register against register_model
`timescale 1ns / 1ps

module register_tb;

  localparam real HALF_PERIOD = 1.0;
  localparam real DECISION_DELAY = 0.6;
  localparam int RANDOM_CYCLES = 6000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        up = 1'bx;
  logic        down = 1'bx;
  logic [15:0] on;
  logic [15:0] expected;

  int failures = 0;
  int reset_unknowns = 0;
  bit reset_seen = 1'b0;
  int seed = 20260101;
  int starts [6] = '{0, 1, 7, 14, 15, 16};
  int full_hits = 0;
  int empty_hits = 0;

  shift_register dut (.clk, .rst_n, .up, .down, .on);
  register_model model (.clk, .rst_n, .up, .down, .on(expected));

  always #(HALF_PERIOD) clk = ~clk;

  // Checks
  // Every half period is checked twice, 0.5 ns after the edge and just before the next one, so
  // that a move at the wrong edge or a glitch on the gated clock shows up as a mismatch.
  task automatic check(input string where);
    if (!reset_seen)
      return;
    if ($isunknown(on))
      reset_unknowns++;
    if (on !== expected) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t ps (%s): on = %b, expected %b, up = %b, down = %b",
                 $time, where, on, expected, up, down);
    end
  endtask

  always @(clk) begin
    #(0.5) check("after edge");
    #(HALF_PERIOD - 0.6) check("before edge");
  end

  always @(negedge rst_n)
    reset_seen = 1'b1;

  // Stimulus helpers
  task automatic decide(input logic next_up, input logic next_down, input real delay = DECISION_DELAY);
    @(posedge clk);
    #(delay);
    up = next_up;
    down = next_down;
  endtask

  task automatic r3_sequence();
    decide(1, 0);
    decide(1, 0);
    decide(0, 0);
    decide(0, 0);
    decide(0, 1);
    decide(0, 0);
  endtask

  task automatic reach(input int units);
    @(negedge clk);
    #(0.4);
    rst_n = 1'b0;
    up = 1'b0;
    down = 1'b0;
    @(posedge clk);
    #(0.3);
    rst_n = 1'b1;
    repeat (units)
      decide(1, 0);
    decide(0, 0);
  endtask

  // Random decisions, with odds that push the count to one end or the other
  task automatic random_cycles(input int cycles, input int up_odds, input int down_odds,
                               input int both_odds, inout int full_hits, inout int empty_hits);
    int pick;
    real delay;
    repeat (cycles) begin
      pick = {$random(seed)} % 100;
      delay = 0.15 + 0.7 * ({$random(seed)} % 1000) / 1000.0;
      if (pick < up_odds)
        decide(1, 0, delay);
      else if (pick < up_odds + down_odds)
        decide(0, 1, delay);
      else if (pick < up_odds + down_odds + both_odds)
        decide(1, 1, delay);
      else
        decide(0, 0, delay);
      if (expected === 16'hffff && up === 1'b1 && down === 1'b0)
        full_hits++;
      if (expected === 16'h0000 && down === 1'b1 && up === 1'b0)
        empty_hits++;
    end
  endtask

  initial begin
    // Reset with unknown decisions and the clock running
    #(0.25);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(0.3);
    up = 1'b0;
    down = 1'b0;
    @(negedge clk);
    #(0.5);
    rst_n = 1'b1;
    decide(0, 0);
    decide(1, 0);
    decide(0, 0);

    // Decisions 0.6 ns after each rising edge, from several counts
    for (int i = 0; i < $size(starts); i++) begin
      reach(starts[i]);
      repeat (3)
        r3_sequence();
      decide(0, 1);
      decide(0, 1);
      decide(0, 0);
    end

    // Long random run through both ends
    reach(8);
    for (int block = 0; block < RANDOM_CYCLES / 300; block++)
      case (block % 3)
        0: random_cycles(300, 55, 15, 10, full_hits, empty_hits);
        1: random_cycles(300, 15, 55, 10, full_hits, empty_hits);
        default: random_cycles(300, 30, 30, 15, full_hits, empty_hits);
      endcase
    if (full_hits == 0 || empty_hits == 0) begin
      failures++;
      $display("random run did not reach both ends: full %0d, empty %0d", full_hits, empty_hits);
    end

    // Reset mid-cycle with the clock running and a move requested
    reach(9);
    decide(1, 0);
    @(posedge clk);
    #(0.3);
    rst_n = 1'b0;
    repeat (3)
      decide(1, 0);
    @(negedge clk);
    #(0.4);
    rst_n = 1'b1;
    repeat (4)
      decide(1, 0);

    // Reset during the low phase with the enable latched
    decide(1, 0);
    @(negedge clk);
    #(0.5);
    rst_n = 1'b0;
    @(posedge clk);
    #(0.2);
    rst_n = 1'b1;
    repeat (2)
      decide(1, 0);

    // Reset with the clock gated
    reach(12);
    repeat (3)
      decide(0, 0);
    @(negedge clk);
    #(0.5);
    rst_n = 1'b0;
    @(posedge clk);
    #(0.7);
    rst_n = 1'b1;
    repeat (2)
      decide(0, 0);
    repeat (3)
      decide(1, 0);
    decide(0, 0);
    repeat (2) @(posedge clk);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // Watchdog
  initial begin
    #(1e6);
    $fatal(1, "register_tb did not finish");
  end

endmodule
