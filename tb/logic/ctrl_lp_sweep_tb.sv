// ==========================================================================
// ctrl_lp_sweep_tb.sv: lp edges swept across c8 of sopsar_ctrl
// ==========================================================================
`timescale 1ns / 1ps

module ctrl_lp_sweep_tb;

  localparam real PERIOD       = 5.0;
  localparam int  FIRST_STEP   = -25;  // lp edge offsets from c8, tenths of a period
  localparam int  LAST_STEP    = 10;
  localparam int  PULSE_WIDTH  = 2;    // periods
  localparam int  FOLLOW_MAX   = 4;    // conversions for lp_q to reach the pin
  localparam int  REPORT_LIMIT = 10;

  // ------------------------------------------------------------------------
  // Device under test
  // ------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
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
    #(PERIOD * 10 * 60 * (LAST_STEP - FIRST_STEP + 1));
    $fatal(1, "watchdog: sweep did not reach its end");
  end

  integer seed = 32'd6113;

  always @(negedge clk)
    fine = $random(seed);

  // ------------------------------------------------------------------------
  // Guard monitor
  // ------------------------------------------------------------------------
  // A conversion is inside the guard when it is one of the two sampled after
  // reset or after an lp_q change, when the pin differed from lp_q at its
  // sampling edge, or when settle was high or lp_q moved in any low half
  // from c1 to c7, where the comparators decide. The monitor reads only the
  // pins, so it does not share the controller's own bookkeeping.
  logic pin_at_edge;
  logic smp_before    = 1'b1;
  logic lp_q_before;
  logic lp_q_sampled;
  int   conversions   = 0;
  int   since_change  = 3;
  bit   guarded;
  bit   converting    = 0;
  int   guard_valid   = 0;
  int   settled_codes = 0;

  always @(posedge clk)
    pin_at_edge = lp;

  always @(negedge clk) begin
    if (rst_n && lp_q !== lp_q_before)
      since_change = 0;
    lp_q_before = lp_q;

    if (smp_before === 1'b1 && smp === 1'b0) begin
      conversions++;
      since_change++;
      lp_q_sampled = lp_q;
      converting   = 1;
      guarded      = conversions <= 2 || since_change <= 2 || pin_at_edge !== lp_q;
    end
    if (converting && hold === 1'b1 && (settle !== 1'b0 || lp_q !== lp_q_sampled))
      guarded = 1;
    if (hold === 1'b0)
      converting = 0;

    if (valid === 1'b1) begin
      if (guarded) begin
        guard_valid++;
        if (guard_valid <= REPORT_LIMIT)
          $display("valid code inside the guard at %0.1f ns", $realtime);
      end else begin
        settled_codes++;
      end
    end
    smp_before = smp;
  end

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------
  // smp rises at the c8 edge, so an lp edge is placed from the c8 edge one
  // conversion earlier.
  int unfollowed = 0;
  int events     = 0;

  // lp_q must hold the pin once FOLLOW_MAX conversions have been sampled,
  // and two more leave the guard behind before the next event.
  task automatic settle_after_event;
    repeat (FOLLOW_MAX) @(negedge smp);
    if (lp_q !== lp)
      unfollowed++;
    repeat (2) @(negedge smp);
    events++;
  endtask

  task automatic step_at(input int offset);
    @(posedge smp);
    #(10 * PERIOD + offset * PERIOD / 10) lp = !lp;
    settle_after_event;
  endtask

  task automatic pulse_at(input int offset);
    @(posedge smp);
    #((10 - PULSE_WIDTH) * PERIOD + offset * PERIOD / 10) lp = !lp;
    #(PULSE_WIDTH * PERIOD) lp = !lp;
    settle_after_event;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge smp);

    // both directions of a step, then a pulse of each polarity ending at
    // the same offset
    for (int offset = FIRST_STEP; offset <= LAST_STEP; offset++) begin
      step_at(offset);
      step_at(offset);
      pulse_at(offset);
      step_at(offset);
      pulse_at(offset);
      step_at(offset);
    end

    $display("lp_guard_valid = %0d", guard_valid);
    $display("lp_sweep_codes = %0d", settled_codes);
    if (unfollowed != 0 || settled_codes < events)
      $fatal(1, "sweep proves nothing: lp_q missed %0d of %0d events, %0d settled codes",
             unfollowed, events, settled_codes);
    $finish;
  end

endmodule
