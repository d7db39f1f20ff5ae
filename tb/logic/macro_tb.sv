// ==========================================================================
// macro_tb.sv: self-checking bench of the macro model at its pins
// ==========================================================================
`timescale 1ns / 1ps

module macro_tb;

  // ------------------------------------------------------------------------
  // Controller timing
  // ------------------------------------------------------------------------
  // Rising clock edges are counted from the release of rst_n, as in the
  // controller's own benches (ctrl_tb.sv, ctrl_reset_tb.sv). A controller
  // change that moves any of these is mended here and nowhere else.
  localparam int FIRST_SAMPLE_EDGE = 3;   // smp falls for the first conversion
  localparam int LATENCY_EDGES     = 8;   // from a sampling edge to the edge that raises valid
  localparam int WAKE_CONVERSIONS  = 2;   // conversions after reset with valid low
  localparam int GUARD_CONVERSIONS = 2;   // stale conversions after the c8 edge that registers lp
  localparam int LP_SYNC_EDGES     = 2;   // edges from the lp pin to the mode logic
  localparam int CYCLES            = 10;  // clock cycles a conversion

  localparam real PERIOD      = 5.0;    // 200 MHz, 20 MS/s
  localparam real PERIOD_LP   = 20.0;   // 50 MHz, 5 MS/s

  localparam int RAMP_MIN     = 256;
  localparam int REPORT_LIMIT = 10;

  // ------------------------------------------------------------------------
  // lp changes
  // ------------------------------------------------------------------------
  // lp toggles in the given cycle of a conversion of the lp section, and
  // the clock follows at the next sampling edge. c2 is well ahead of the c8
  // edge that registers the mode, a change in c5 reaches it through the
  // synchroniser and one in c6 does not, and c9 comes after it.
  localparam int LP_LAST_TOGGLE = 28;

  function automatic int lp_toggle_cycle(input int index);
    case (index)
      4:       return 2;
      12:      return 9;
      20:      return 6;
      28:      return 5;
      default: return -1;
    endcase
  endfunction

  // ------------------------------------------------------------------------
  // Device under test
  // ------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       lp    = 1'b0;
  real        vin   = 0.0;
  logic [7:0] d;
  logic       valid;

  sopsar_macro dut (.clk(clk), .rst_n(rst_n), .lp(lp), .vin(vin), .d(d), .valid(valid));

  real period = PERIOD;

  always begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  // The run ends through $finish only, so a stimulus that hangs meets this
  // count of edges first and must not pass as a clean run.
  int clock_edges    = 0;
  int watchdog_edges = 100;

  always @(posedge clk) begin
    clock_edges++;
    if (clock_edges > watchdog_edges)
      $fatal(1, "watchdog: bench did not reach its end after %0d clock edges", clock_edges);
  end

  // ------------------------------------------------------------------------
  // Expected codes
  // ------------------------------------------------------------------------
  string section_of [$];
  int    index_of   [$];
  real   input_of   [$];
  int    code_of    [$];
  int    sine_count = 0;
  int    ramp_count = 0;
  int    lp_count   = 0;
  int    lp_start   = -1;

  task automatic read_codes;
    string path, line, section;
    int    file, index, code, fields;
    real   value;
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "no +codes=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %d %f %d", section, index, value, code);
      if (fields != 4 || code < 0 || code > 255)
        $fatal(1, "garbled line in %s: %s", path, line);
      if (section == "lp" && lp_start < 0)
        lp_start = section_of.size();
      section_of.push_back(section);
      index_of.push_back(index);
      input_of.push_back(value);
      code_of.push_back(code);
      if (section == "sine")
        sine_count++;
      else if (section == "ramp")
        ramp_count++;
      else if (section == "lp")
        lp_count++;
      else if (section != "wake")
        $fatal(1, "unknown section %s in %s", section, path);
    end
    $fclose(file);
    if (sine_count != 16 || ramp_count < RAMP_MIN || lp_count < LP_LAST_TOGGLE + GUARD_CONVERSIONS + 4)
      $fatal(1, "%s holds %0d sine, %0d ramp and %0d lp inputs", path, sine_count, ramp_count, lp_count);
  endtask

  // ------------------------------------------------------------------------
  // Reference timing
  // ------------------------------------------------------------------------
  // Conversions are numbered from 1 in sampling order, and conversion n
  // converts line n of the expected codes.
  int   edge_count   = 0;
  int   cycle        = -1;   // controller cycle at this edge, 1 at a sampling edge
  int   conversion   = 0;
  int   since_change;
  logic lp_mode;
  logic lp_seen;
  logic lp_pipe [0:3];
  bit   stale [];

  int   valid_conversion;    // conversion whose valid is due in this cycle, else 0
  logic valid_expected;
  logic smp_expected;

  task automatic reference_edge;
    edge_count++;
    lp_seen = (LP_SYNC_EDGES == 0) ? lp : lp_pipe[LP_SYNC_EDGES - 1];
    for (int i = 3; i > 0; i--)
      lp_pipe[i] = lp_pipe[i - 1];
    lp_pipe[0] = lp;

    if (edge_count >= FIRST_SAMPLE_EDGE)
      cycle = ((edge_count - FIRST_SAMPLE_EDGE) % CYCLES + 1) % CYCLES;

    if (cycle == 8 && lp_seen !== lp_mode) begin
      lp_mode      = lp_seen;
      since_change = 0;
    end
    if (cycle == 1) begin
      conversion++;
      since_change++;
      stale[conversion] = since_change <= GUARD_CONVERSIONS || conversion <= WAKE_CONVERSIONS;
    end

    // A conversion sampled while the pin differs from the registered mode is
    // stale. The mode logic sees the pin of the sampling edge only after the
    // synchroniser.
    if (cycle == 1 + LP_SYNC_EDGES && conversion > 0 && lp_seen !== lp_mode)
      stale[conversion] = 1;

    valid_conversion = 0;
    if (edge_count >= FIRST_SAMPLE_EDGE + LATENCY_EDGES
        && (edge_count - FIRST_SAMPLE_EDGE - LATENCY_EDGES) % CYCLES == 0)
      valid_conversion = (edge_count - FIRST_SAMPLE_EDGE - LATENCY_EDGES) / CYCLES + 1;
    valid_expected = valid_conversion > 0 && !stale[valid_conversion];
    smp_expected   = !(cycle >= 1 && cycle <= 7);
  endtask

  // ------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------
  int         mismatches       = 0;
  int         codes_checked    = 0;
  int         first_valid_edge = 0;
  logic [7:0] d_before;
  bit         checked [];

  task automatic report(input string what);
    mismatches++;
    if (mismatches <= REPORT_LIMIT)
      $display("mismatch at %0.1f ns, edge %0d: %s", $realtime, edge_count, what);
  endtask

  task automatic check_cycle;
    if (valid === 1'b1 && first_valid_edge == 0)
      first_valid_edge = edge_count;
    if (dut.smp !== smp_expected)
      report($sformatf("smp is %b, expected %b", dut.smp, smp_expected));
    if (valid !== valid_expected)
      report($sformatf("valid is %b, expected %b", valid, valid_expected));
    if (valid !== 1'b1 && d !== d_before)
      report($sformatf("d moved from %0d to %0d with valid low", d_before, d));
    if (valid_expected) begin
      codes_checked++;
      checked[valid_conversion] = 1;
      if (d !== code_of[valid_conversion - 1])
        report($sformatf("%s %0d: d is %0d, expected %0d", section_of[valid_conversion - 1],
                         index_of[valid_conversion - 1], d, code_of[valid_conversion - 1]));
    end
    d_before = d;
  endtask

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------
  int total;
  int last_edge;
  int lp_index;
  int expected_count;
  int missed;

  initial begin
    read_codes();
    total          = section_of.size();
    stale          = new[total + 2];
    checked        = new[total + 2];
    last_edge      = FIRST_SAMPLE_EDGE + (total - 1) * CYCLES + LATENCY_EDGES + 1;
    watchdog_edges = last_edge + 10 * CYCLES;
    since_change   = GUARD_CONVERSIONS + 1;
    vin            = input_of[0];

    // reset over three edges, released mid-cycle
    repeat (3) @(negedge clk);
    rst_n    = 1'b1;
    lp_mode  = lp;
    for (int i = 0; i < 4; i++)
      lp_pipe[i] = lp;
    d_before = d;

    while (edge_count < last_edge) begin
      @(posedge clk);
      reference_edge();

      @(negedge clk);
      check_cycle();

      // next input, half a cycle after the sampling edge
      if (cycle == 1 && conversion < total)
        vin = input_of[conversion];

      // lp, and the clock at the next conversion boundary
      lp_index = conversion - 1 - lp_start;
      if (lp_index >= 0 && cycle == lp_toggle_cycle(lp_index))
        lp = !lp;
      if (cycle == 0 && lp_index >= 0 && lp_toggle_cycle(lp_index) >= 0) begin
        #(period / 4);
        period = lp ? PERIOD_LP : PERIOD;
      end
    end

    // every conversion that the reference calls valid was checked
    expected_count = 0;
    missed = 0;
    for (int n = 1; n <= total; n++)
      if (!stale[n]) begin
        expected_count++;
        if (!checked[n])
          missed++;
      end
    for (int n = 1; n <= total; n++)
      if ((section_of[n - 1] == "sine" || section_of[n - 1] == "ramp") && !checked[n])
        missed++;
    if (missed != 0 || codes_checked != expected_count)
      $fatal(1, "%0d codes checked of %0d due, %0d sine, ramp or valid conversions left out",
             codes_checked, expected_count, missed);

    if (first_valid_edge != FIRST_SAMPLE_EDGE + LATENCY_EDGES + WAKE_CONVERSIONS * CYCLES)
      report($sformatf("first valid at edge %0d", first_valid_edge));

    $display("mismatches = %0d", mismatches);
    $display("codes_checked = %0d", codes_checked);
    $display("first_valid_edge = %0d", first_valid_edge);
    $finish;
  end

endmodule
