// ==========================================================================
// ctrl_tb.sv: self-checking conversion bench for sopsar_ctrl
// ==========================================================================
`timescale 1ns / 1ps

module ctrl_tb;

  // The flow runs this bench on the routed netlist at each speed with lp
  // held, and reads its activity dump for the power report.
  parameter  real PERIOD       = 5.0;   // 200 MHz bench clock
  parameter  bit  LP_CHANGES   = 1'b1;
  parameter  bit  LP_LEVEL     = 1'b0;  // lp while LP_CHANGES is clear
  localparam int  SWEEP        = 256;   // one conversion in each code bin
  localparam int  RANDOM       = 768;   // random inputs, overrange and lp changes
  localparam int  CONVERSIONS  = SWEEP + RANDOM;
  localparam real OFFSET_MAX   = 12.0;  // coarse comparator error, LSB
  localparam int  REPORT_LIMIT = 10;

  // ------------------------------------------------------------------------
  // Device under test
  // ------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       lp    = LP_LEVEL;
  logic [5:0] th    = 6'd0;
  logic       fine  = 1'b0;

  logic       smp, smpe, hold, coarse_en, fine_en;
  logic [2:0] tp, tn;
  logic [4:0] bp, bn;
  logic [7:0] d;
  logic       valid, lp_q, settle;

  sopsar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The simulation ends through $finish only. Running out of time means the
  // stimulus hung, which must not pass as a clean run.
  initial begin
    #(PERIOD * 10 * (CONVERSIONS + 20));
    $fatal(1, "watchdog: bench did not reach its end");
  end

  // ------------------------------------------------------------------------
  // Reference model
  // ------------------------------------------------------------------------
  function automatic int popcount6(input logic [5:0] word);
    popcount6 = 0;
    for (int j = 0; j < 6; j++)
      popcount6 += word[j];
  endfunction

  // d1 is the first fine decision and the MSB of F
  function automatic int expected_code(input logic [5:0] th_word,
                                       input logic [6:1] decisions);
    int k, f, code;
    k = popcount6(th_word) - 3;
    f = 0;
    for (int i = 1; i <= 6; i++)
      f = 2 * f + decisions[i];
    code = 96 + 32 * k + f;
    if (code < 0)   code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // {tp, tn, bp, bn} during a cycle of the conversion
  function automatic logic [15:0] expected_switches(input logic [5:0] th_word,
                                                    input logic [6:1] decisions,
                                                    input int       cycle);
    logic [2:0] tp_word, tn_word;
    logic [4:0] bp_word, bn_word;
    int k, extra, p, n;
    tp_word = 3'd0;
    tn_word = 3'd0;
    bp_word = 5'd0;
    bn_word = 5'd0;
    if (cycle >= 2 && cycle <= 7) begin
      k     = popcount6(th_word) - 3;
      extra = (k >= -1 && k <= 1) ? 1 : 0;
      p     = (k > 0 ? k : 0) + extra;
      n     = (k < 0 ? -k : 0) + extra;
      for (int g = 0; g < 3; g++) begin
        tp_word[g] = (p > g);
        tn_word[g] = (n > g);
      end
      for (int i = 1; i <= cycle - 2; i++) begin
        bp_word[5 - i] = decisions[i];
        bn_word[5 - i] = !decisions[i];
      end
    end
    return {tp_word, tn_word, bp_word, bn_word};
  endfunction

  // {smp, smpe, hold, coarse_en, fine_en} during a cycle
  function automatic logic [4:0] expected_strobes(input int cycle);
    logic track;
    track = (cycle == 8 || cycle == 9 || cycle == 0);
    return {track, track, !track, cycle == 1, cycle >= 2 && cycle <= 7};
  endfunction

  // ------------------------------------------------------------------------
  // Comparator model
  // ------------------------------------------------------------------------
  integer seed = 32'd8196;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic int ideal_code(input real x);
    int code;
    code = $rtoi($floor(x + 128.0));
    if (code < 0)   code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // Thresholds at -80..80 LSB, each with its own error inside the 16 LSB
  // redundancy. A bubble swaps the top set bit with the clear bit above it,
  // which keeps the count.
  function automatic logic [5:0] coarse_word(input real x, input bit bubble);
    logic [5:0] word;
    for (int j = 0; j < 6; j++)
      word[j] = x > (-80.0 + 32.0 * j + uniform(-OFFSET_MAX, OFFSET_MAX));
    if (bubble)
      for (int j = 0; j < 5; j++)
        if (word[j] && !word[j + 1] && (j == 4 || !word[j + 2])) begin
          word[j]     = 1'b0;
          word[j + 1] = 1'b1;
          break;
        end
    return word;
  endfunction

  // Differential top-plate voltage in LSB, from the switch words the
  // controller actually drives
  function automatic real residue(input real x);
    real r;
    r = x - 32.0 * (popcount6({3'd0, tp}) - popcount6({3'd0, tn}));
    for (int j = 0; j < 5; j++)
      r = r - (2.0 ** j) * (int'(bp[j]) - int'(bn[j]));
    return r;
  endfunction

  // ------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------
  int mismatches    = 0;
  int codes_checked = 0;

  task automatic compare(input string what, input logic [15:0] got,
                         input logic [15:0] want);
    if (got !== want) begin
      mismatches++;
      if (mismatches <= REPORT_LIMIT)
        $display("mismatch at %0.1f ns: %s is %h, expected %h", $realtime, what, got, want);
    end
  endtask

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------
  int         cycle;
  int         releasing     = 2;     // edges until the reset chain lets go
  int         conversion    = 0;     // conversions sampled since reset
  int         since_change  = 3;     // conversions sampled since lp_q changed
  bit         conversion_stale;
  bit         lp_loaded     = 0;
  logic [1:0] lp_chain;
  logic       lp_synced;
  logic       lp_model;
  logic       settle_model  = 1'b1;
  logic [7:0] d_model       = 8'd0;
  logic       valid_model;
  logic [5:0] th_conversion;
  logic [6:1] decisions;
  real        x;
  int         lp_toggle_cycle = -1;
  int         lp_return_cycle = -1;

  bit         covered [256];
  bit         k_seen  [7];
  int         bubbles = 0;
  int         late_changes = 0;
  int         missing;

  // activity dump from the first counted conversion to the end
  string dump_file;

  initial
    if ($value$plusargs("dump=%s", dump_file)) begin
      wait (conversion == 3);
      $dumpfile(dump_file);
      $dumpvars(2, dut);
    end

  initial begin
    // reset held over three edges, released mid-cycle
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    cycle = 0;

    while (conversion < CONVERSIONS || cycle != 0) begin
      // ---------------------------------------------- clock edge
      @(posedge clk);
      lp_synced = lp_chain[1];
      lp_chain  = {lp_chain[0], lp};
      if (releasing > 0) begin
        releasing--;
        lp_model = lp;
      end else begin
        cycle = (cycle == 9) ? 0 : cycle + 1;
        if (!lp_loaded) begin
          lp_model  = lp_synced;
          lp_loaded = 1;
        end else if (cycle == 8 && lp_synced !== lp_model) begin
          lp_model     = lp_synced;
          since_change = 0;
          settle_model = 1'b1;
        end
        if (cycle == 1) begin
          conversion++;
          since_change++;
          settle_model     = since_change <= 2 || conversion <= 2;
          conversion_stale = settle_model;
        end
        if (cycle == 3 && lp_synced !== lp_model)
          conversion_stale = 1;
      end
      valid_model = (cycle == 9) && conversion > 0 && !conversion_stale;
      if (valid_model)
        d_model = expected_code(th_conversion, decisions);

      // ---------------------------------------------- mid-cycle checks
      @(negedge clk);
      compare("strobes", {smp, smpe, hold, coarse_en, fine_en}, expected_strobes(cycle));
      compare("switches", {tp, tn, bp, bn},
              expected_switches(th_conversion, decisions, cycle));
      compare("valid", valid, valid_model);
      if (cycle == 9)
        compare("d", d, d_model);
      compare("lp_q", lp_q, lp_model);
      compare("settle", settle, settle_model);
      if (valid_model) begin
        codes_checked++;
        covered[d_model] = 1;
        k_seen[popcount6(th_conversion)] = 1;
        compare("d against the input", d, ideal_code(x));
      end

      // ---------------------------------------------- comparator outputs
      // The sweep repeats the bins of the two wake-up conversions, whose
      // codes carry no valid.
      if (cycle == 1) begin
        if (conversion <= SWEEP + 2)
          x = ((conversion - 1) * 97 % 256) - 128 + uniform(0.05, 0.95);
        else
          x = uniform(-140.0, 140.0);
        th_conversion = coarse_word(x, conversion % 4 == 0);
        if (popcount6(th_conversion) > 0 && popcount6(th_conversion) < 6
            && th_conversion != (6'b111111 >> (6 - popcount6(th_conversion))))
          bubbles++;
        th = th_conversion;
      end else if (cycle >= 2 && cycle <= 7) begin
        fine = residue(x) >= 0.0;
        decisions[cycle - 1] = fine;
      end

      // ---------------------------------------------- lp changes
      // Some changes return two cycles later, and those that still reach the
      // synchroniser output at c8 change lp_q twice. A change in c9 comes
      // before the next sample but after the last c8, so that conversion is
      // sampled in the old mode.
      if (LP_CHANGES && conversion > SWEEP + 2 && cycle == 1 && conversion % 61 == 0) begin
        lp_toggle_cycle = (conversion % 2 == 0) ? 9 : 2 + $unsigned($random(seed)) % 4;
        lp_return_cycle = (conversion % 3 == 0) ? lp_toggle_cycle + 2 : -1;
      end
      if (cycle == lp_toggle_cycle) begin
        lp = !lp;
        lp_toggle_cycle = -1;
        if (cycle == 9)
          late_changes++;
      end else if (cycle == lp_return_cycle) begin
        lp = !lp;
        lp_return_cycle = -1;
      end
    end

    // coverage of the stimulus itself
    missing = 0;
    foreach (covered[i])
      if (!covered[i]) missing++;
    foreach (k_seen[i])
      if (!k_seen[i]) missing++;

    $display("mismatches = %0d", mismatches);
    $display("codes_checked = %0d", codes_checked);
    if (missing != 0 || bubbles == 0 || (LP_CHANGES && late_changes == 0))
      $fatal(1, "stimulus left %0d codes or k values uncovered, %0d bubbles, %0d late lp changes",
             missing, bubbles, late_changes);
    $finish;
  end

endmodule
