// ==========================================================================
// ctrl_reset_tb.sv: unknown-state check of sopsar_ctrl around reset
// ==========================================================================
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 5.0;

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
    #(PERIOD * 40);
    $fatal(1, "watchdog: reset test did not reach its end");
  end

  // ------------------------------------------------------------------------
  // Unknown-bit record
  // ------------------------------------------------------------------------
  wire  [31:0] outputs = {smp, smpe, hold, coarse_en, fine_en, tp, tn, bp, bn, d, valid, lp_q, settle};
  logic [31:0] unknown = 32'd0;
  integer      seed    = 32'd4093;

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

    // Release mid-cycle, then run through the first conversion (sampled at
    // the third edge, its code at the eleventh) and two edges beyond.
    rst_n = 1'b1;
    #(PERIOD / 20) sample;
    repeat (13) begin
      @(posedge clk) #(PERIOD / 20) sample;
      @(negedge clk) #(PERIOD / 20) sample;
      fine = $random(seed);
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
