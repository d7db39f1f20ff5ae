// ==========================================================================
// sopsar_ctrl.sv: flash-SAR conversion controller
// ==========================================================================
module sopsar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lp,
  input  logic [5:0] th,
  input  logic       fine,
  output logic       smp,
  output logic       smpe,
  output logic       hold,
  output logic       coarse_en,
  output logic       fine_en,
  output logic [2:0] tp,
  output logic [2:0] tn,
  output logic [4:0] bp,
  output logic [4:0] bn,
  output logic [7:0] d,
  output logic       valid,
  output logic       lp_q,
  output logic       settle
);

  // ------------------------------------------------------------------------
  // Clock gates
  // ------------------------------------------------------------------------
  // Every register sits behind one of the kit's latch gates, so all of them
  // see the same insertion delay and the clock tree ends at the gates. A
  // group is clocked only on the edges where one of its registers can
  // change. Except for d, every register keeps its own hold logic, so its
  // enable may be wider than its writes but never narrower. count_gate is
  // always open and is there only for its delay. valid is clocked with the
  // strobes, because count_gate also drives the synchronisers and a gate
  // may drive eight registers at most.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       stale;
  logic       loaded;

  logic       count_clk;
  logic       strobe_clk;
  logic       coarse_clk;
  logic       upper_clk;
  logic       middle_clk;
  logic       lower_clk;
  logic       code_clk;
  logic       mode_clk;

  logic       strobe_enable;
  logic       coarse_enable;
  logic       upper_enable;
  logic       middle_enable;
  logic       lower_enable;
  logic       code_enable;
  logic       mode_enable;

  assign strobe_enable = cycle_next == 4'd0 || cycle_next == 4'd1 || cycle_next == 4'd2
                      || cycle_next == 4'd8 || cycle_next == 4'd9;
  assign coarse_enable = cycle_next == 4'd2 || cycle_next == 4'd8;
  assign upper_enable  = cycle_next == 4'd3 || cycle_next == 4'd4 || cycle_next == 4'd8;
  assign middle_enable = cycle_next == 4'd5 || cycle_next == 4'd6 || cycle_next == 4'd8;
  assign lower_enable  = cycle_next == 4'd7 || cycle_next == 4'd8;
  assign code_enable   = cycle_next == 4'd9 && !stale;
  assign mode_enable   = !loaded || cycle_next == 4'd1 || cycle_next == 4'd3 || cycle_next == 4'd8;

  sg13g2_lgcp_1 count_gate  (.CLK(clk), .GATE(1'b1),          .GCLK(count_clk));
  sg13g2_lgcp_1 strobe_gate (.CLK(clk), .GATE(strobe_enable), .GCLK(strobe_clk));
  sg13g2_lgcp_1 coarse_gate (.CLK(clk), .GATE(coarse_enable), .GCLK(coarse_clk));
  sg13g2_lgcp_1 upper_gate  (.CLK(clk), .GATE(upper_enable),  .GCLK(upper_clk));
  sg13g2_lgcp_1 middle_gate (.CLK(clk), .GATE(middle_enable), .GCLK(middle_clk));
  sg13g2_lgcp_1 lower_gate  (.CLK(clk), .GATE(lower_enable),  .GCLK(lower_clk));
  sg13g2_lgcp_1 code_gate   (.CLK(clk), .GATE(code_enable),   .GCLK(code_clk));
  sg13g2_lgcp_1 mode_gate   (.CLK(clk), .GATE(mode_enable),   .GCLK(mode_clk));

  // ------------------------------------------------------------------------
  // Synchronisers
  // ------------------------------------------------------------------------
  // rst_n clears reset_chain at once and is released through it, so every
  // other register leaves reset two edges after the pin rises, on the clock.
  // lp_chain has no reset, because it must follow the pin while rst_n is low.
  // Whether or not the clock ran during reset, it holds the pin of the first
  // edge after the release when lp_reg is loaded at the third.
  logic [1:0] reset_chain;
  logic       reset_n;
  logic [1:0] lp_chain;
  logic       lp_synced;

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)
      reset_chain <= 2'b00;
    else
      reset_chain <= {reset_chain[0], 1'b1};

  always_ff @(posedge count_clk)
    lp_chain <= {lp_chain[0], lp};

  assign reset_n   = reset_chain[1];
  assign lp_synced = lp_chain[1];

  // ------------------------------------------------------------------------
  // Cycle counter
  // ------------------------------------------------------------------------
  assign cycle_next = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;

  // The reset state is c0, a track cycle like the reset state of the strobes,
  // so the first sample is taken at the third rising edge after rst_n rises.
  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n)
      cycle <= 4'd0;
    else
      cycle <= cycle_next;

  // ------------------------------------------------------------------------
  // Coarse decode
  // ------------------------------------------------------------------------
  // k = popcount(th) - 3. The P side switches max(k, 0) groups and the N
  // side max(-k, 0), one more each for k within +-1, so every group is a
  // bound on the count. The bounds are built from the counts of each half
  // of th, because the decisions arrive late in the cycle.
  function automatic logic [3:1] half_count(input logic [2:0] bits);
    half_count = {&bits, (bits[0] & bits[1]) | (bits[0] & bits[2]) | (bits[1] & bits[2]), |bits};
  endfunction

  logic [3:1] low;
  logic [3:1] high;
  logic [6:1] at_least;
  logic [2:0] tp_now;
  logic [2:0] tn_now;

  assign low         = half_count(th[2:0]);
  assign high        = half_count(th[5:3]);
  assign at_least[1] = low[1] | high[1];
  assign at_least[2] = low[2] | high[2] | (low[1] & high[1]);
  assign at_least[3] = low[3] | high[3] | (low[2] & high[1]) | (low[1] & high[2]);
  assign at_least[4] = (low[3] & high[1]) | (low[2] & high[2]) | (low[1] & high[3]);
  assign at_least[5] = (low[3] & high[2]) | (low[2] & high[3]);
  assign at_least[6] = low[3] & high[3];
  assign tp_now      = {at_least[6], at_least[4], at_least[2]};
  assign tn_now      = {!at_least[1], !at_least[3], !at_least[5]};

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  // strobes and valid
  always_ff @(posedge strobe_clk or negedge reset_n)
    if (!reset_n) begin
      smp       <= 1'b1;
      smpe      <= 1'b1;
      hold      <= 1'b0;
      coarse_en <= 1'b0;
      fine_en   <= 1'b0;
      valid     <= 1'b0;
    end else begin
      valid <= (cycle_next == 4'd9) && !stale;
      case (cycle_next)
        4'd1: begin
          smp       <= 1'b0;
          smpe      <= 1'b0;
          hold      <= 1'b1;
          coarse_en <= 1'b1;
        end
        4'd2: begin
          coarse_en <= 1'b0;
          fine_en   <= 1'b1;
        end
        4'd8: begin
          fine_en <= 1'b0;
          smp     <= 1'b1;
          smpe    <= 1'b1;
          hold    <= 1'b0;
        end
        default: ;
      endcase
    end

  // coarse switches
  always_ff @(posedge coarse_clk or negedge reset_n)
    if (!reset_n) begin
      tp <= 3'd0;
      tn <= 3'd0;
    end else if (cycle_next == 4'd2) begin
      tp <= tp_now;
      tn <= tn_now;
    end else if (cycle_next == 4'd8) begin
      tp <= 3'd0;
      tn <= 3'd0;
    end

  // fine switches and result
  // Decision i, latched at the edge into cycle i+2, sets bit 6-i of the
  // result and bit 5-i of the switches. Each clock group keeps its own
  // slice, because one variable must not be written under two clocks.
  logic [4:3] bp_upper;
  logic [4:3] bn_upper;
  logic [5:4] bits_upper;
  logic [2:1] bp_middle;
  logic [2:1] bn_middle;
  logic [3:2] bits_middle;
  logic       bp_lower;
  logic       bn_lower;
  logic [1:0] bits_lower;
  logic [2:0] count;
  logic [5:0] fine_bits;

  assign bp        = {bp_upper, bp_middle, bp_lower};
  assign bn        = {bn_upper, bn_middle, bn_lower};
  assign fine_bits = {bits_upper, bits_middle, bits_lower};

  always_ff @(posedge upper_clk or negedge reset_n)
    if (!reset_n) begin
      bp_upper   <= 2'd0;
      bn_upper   <= 2'd0;
      bits_upper <= 2'd0;
    end else begin
      case (cycle_next)
        4'd3: begin
          bp_upper[4]   <= fine;
          bn_upper[4]   <= !fine;
          bits_upper[5] <= fine;
        end
        4'd4: begin
          bp_upper[3]   <= fine;
          bn_upper[3]   <= !fine;
          bits_upper[4] <= fine;
        end
        4'd8: begin
          bp_upper <= 2'd0;
          bn_upper <= 2'd0;
        end
        default: ;
      endcase
    end

  always_ff @(posedge middle_clk or negedge reset_n)
    if (!reset_n) begin
      bp_middle   <= 2'd0;
      bn_middle   <= 2'd0;
      bits_middle <= 2'd0;
    end else begin
      case (cycle_next)
        4'd5: begin
          bp_middle[2]   <= fine;
          bn_middle[2]   <= !fine;
          bits_middle[3] <= fine;
        end
        4'd6: begin
          bp_middle[1]   <= fine;
          bn_middle[1]   <= !fine;
          bits_middle[2] <= fine;
        end
        4'd8: begin
          bp_middle <= 2'd0;
          bn_middle <= 2'd0;
        end
        default: ;
      endcase
    end

  // The coarse count is taken from tp and tn at the edge that clears them,
  // which needs three registers where th needed six.
  always_ff @(posedge lower_clk or negedge reset_n)
    if (!reset_n) begin
      bp_lower   <= 1'b0;
      bn_lower   <= 1'b0;
      bits_lower <= 2'd0;
      count      <= 3'd3;
    end else if (cycle_next == 4'd7) begin
      bp_lower      <= fine;
      bn_lower      <= !fine;
      bits_lower[1] <= fine;
    end else if (cycle_next == 4'd8) begin
      bp_lower      <= 1'b0;
      bn_lower      <= 1'b0;
      bits_lower[0] <= fine;
      count         <= 3'(tp[0]) + 3'(tp[1]) + 3'(tp[2])
                     + 3'(!tn[0]) + 3'(!tn[1]) + 3'(!tn[2]);
    end

  // ------------------------------------------------------------------------
  // Output code
  // ------------------------------------------------------------------------
  logic signed [3:0] k;
  logic signed [9:0] sum;

  assign k   = $signed({1'b0, count}) - 4'sd3;
  assign sum = 10'sd96 + 10'(k) * 10'sd32 + $signed({4'd0, fine_bits});

  // d has no hold logic, because code_clk runs only where a code is due.
  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n)
      d <= 8'd0;
    else
      d <= (sum < 0) ? 8'd0 : (sum > 255) ? 8'd255 : 8'(sum);

  // ------------------------------------------------------------------------
  // Low-power select
  // ------------------------------------------------------------------------
  // lp_q follows the pin while reset is held and up to the first edge after
  // reset_n rises, which loads lp_reg, so the bias and ladder start in the
  // selected mode with no clock and no flop with an asynchronous load. From
  // then on every mode decision reads lp_synced.
  //
  // A change of lp_q marks the two conversions sampled after it as stale
  // while the bias and ladder settle, and the two wake-up conversions after
  // reset are stale as well. A conversion sampled while the pin differs from
  // lp_q is stale too, because the user may already have changed the clock.
  // That is checked at c3, where lp_synced shows the pin of the sampling
  // edge. A stale conversion keeps valid low and leaves d as it was.
  //
  // settle bypasses the bias filter, because the filter alone takes about
  // 150 ns to follow. It is high from reset through the two wake-up
  // conversions, and from an lp_q change to the first sample of a valid
  // conversion.
  logic       lp_reg;
  logic [1:0] guard;
  logic [1:0] wake;
  logic       lp_change;

  assign lp_q      = loaded ? lp_reg : lp;
  assign lp_change = loaded && cycle_next == 4'd8 && lp_synced != lp_reg;

  always_ff @(posedge mode_clk or negedge reset_n)
    if (!reset_n) begin
      lp_reg <= 1'b0;
      loaded <= 1'b0;
      guard  <= 2'd0;
      wake   <= 2'd2;
      stale  <= 1'b1;
      settle <= 1'b1;
    end else begin
      loaded <= 1'b1;
      if (!loaded || cycle_next == 4'd8)
        lp_reg <= lp_synced;
      if (lp_change)
        guard <= 2'd2;
      else if (cycle_next == 4'd1 && guard != 2'd0)
        guard <= guard - 2'd1;
      if (cycle_next == 4'd1 && wake != 2'd0)
        wake <= wake - 2'd1;
      if (cycle_next == 4'd1)
        stale <= (guard != 2'd0) || (wake != 2'd0);
      else if (cycle_next == 4'd3 && lp_synced != lp_reg)
        stale <= 1'b1;
      if (lp_change)
        settle <= 1'b1;
      else if (cycle_next == 4'd1)
        settle <= (guard != 2'd0) || (wake != 2'd0);
    end

endmodule
