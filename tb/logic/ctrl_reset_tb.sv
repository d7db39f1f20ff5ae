// ==========================================================================
// ctrl_reset_tb.sv: unknown-state check of sopsar_ctrl around reset
// ==========================================================================
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD    = 5.0;
  localparam int  LAST_EDGE = 35;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       lp    = 1'b0;
  logic [5:0] th    = 6'b000111;
  logic       fine  = 1'b0;

  logic       smp, smpe, hold, coarse_en, fine_en;
  logic [2:0] tp, tn;
  logic [4:0] bp, bn;
  logic [7:0] d;
  logic       valid, lp_q, settle;

  sopsar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #(PERIOD * (LAST_EDGE + 10));
    $fatal(1, "watchdog: reset test did not reach its end");
  end

  // ------------------------------------------------------------------------
  // Unknown-bit record
  // ------------------------------------------------------------------------
  wire  [31:0] outputs = {smp, smpe, hold, coarse_en, fine_en, tp, tn, bp, bn, d, valid, lp_q, settle};
  logic [31:0] unknown = 32'd0;
  integer      seed    = 32'd4093;

  int first_sample_edge = 0;
  int first_valid_edge  = 0;

  task automatic sample;
    for (int i = 0; i < 32; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  initial begin
    // Clocked with rst_n high, the registers must still be unknown here.
    // Otherwise the test proves nothing and stops.
    repeat (2) @(negedge clk);
    if (^outputs !== 1'bx)
      $fatal(1, "outputs known before reset, test cannot run");

    // asynchronous assertion between edges
    #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 20) sample;
    repeat (3) begin
      @(posedge clk) #(PERIOD / 20) sample;
      @(negedge clk) #(PERIOD / 20) sample;
    end

    // Release mid-cycle, then run through the two wake-up conversions and
    // past the c9 of the first valid one. Edges are counted from the release.
    rst_n = 1'b1;
    #(PERIOD / 20) sample;
    for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
      @(posedge clk) #(PERIOD / 20) sample;
      if (first_sample_edge == 0 && smp === 1'b0)
        first_sample_edge = edge_count;
      if (first_valid_edge == 0 && valid === 1'b1)
        first_valid_edge = edge_count;
      @(negedge clk) #(PERIOD / 20) sample;
      fine = $random(seed);
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $display("first_sample_edge = %0d", first_sample_edge);
    $display("first_valid_edge = %0d", first_valid_edge);
    $finish;
  end

endmodule
