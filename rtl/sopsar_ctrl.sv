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
  // Cycle counter
  // ------------------------------------------------------------------------
  logic [3:0] cycle;
  logic [3:0] cycle_next;

  assign cycle_next = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 4'd8;
    else        cycle <= cycle_next;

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
  logic        [5:0] th_q;
  logic        [2:0] count;
  logic signed [3:0] k;

  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 6; i++)
      count = count + {2'd0, th_q[i]};
  end

  assign k = $signed({1'b0, count}) - 4'sd3;

  logic        [5:0] fine_bits;
  logic signed [9:0] sum;

  assign sum = 10'sd96 + 10'(k) * 10'sd32 + $signed({4'd0, fine_bits});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      smp       <= 1'b1;
      smpe      <= 1'b1;
      hold      <= 1'b0;
      coarse_en <= 1'b0;
      fine_en   <= 1'b0;
      tp        <= 3'd0;
      tn        <= 3'd0;
      bp        <= 5'd0;
      bn        <= 5'd0;
      th_q      <= 6'b000111;
      fine_bits <= 6'd0;
    end else begin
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
          th_q      <= th;
          tp        <= tp_now;
          tn        <= tn_now;
        end
        4'd3, 4'd4, 4'd5, 4'd6, 4'd7: begin
          // decision i sets bit 6-i of the result and bit 5-i of the switches
          fine_bits[3'd6 - 3'(cycle_next - 4'd2)] <= fine;
          bp[3'd5 - 3'(cycle_next - 4'd2)]        <= fine;
          bn[3'd5 - 3'(cycle_next - 4'd2)]        <= !fine;
        end
        4'd8: begin
          fine_bits[0] <= fine;
          fine_en      <= 1'b0;
          smp          <= 1'b1;
          smpe         <= 1'b1;
          hold         <= 1'b0;
          tp           <= 3'd0;
          tn           <= 3'd0;
          bp           <= 5'd0;
          bn           <= 5'd0;
        end
        default: ;
      endcase
    end

  // ------------------------------------------------------------------------
  // Output code
  // ------------------------------------------------------------------------
  logic stale;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d     <= 8'd0;
      valid <= 1'b0;
    end else begin
      valid <= (cycle_next == 4'd9) && !stale;
      if (cycle_next == 4'd9 && !stale)
        d <= (sum < 0) ? 8'd0 : (sum > 255) ? 8'd255 : 8'(sum);
    end

  // ------------------------------------------------------------------------
  // Low-power select
  // ------------------------------------------------------------------------
  // lp_q follows the pin until the first clock edge after reset, so the
  // reset value needs no flop with an asynchronous load. A change of lp_q
  // marks the two conversions sampled after it as stale while the bias and
  // ladder settle. A conversion sampled while the pin differs from lp_q is
  // stale too, because the user may already have changed the clock. A stale
  // conversion keeps valid low and leaves d as it was, and so does the first
  // c9 after reset.
  //
  // settle bypasses the bias filter, because the filter alone takes about
  // 150 ns to follow. It is high from reset through the two wake-up
  // conversions, and from an lp_q change to the first sample of a valid
  // conversion.
  logic       lp_reg;
  logic       loaded;
  logic [1:0] guard;
  logic [1:0] wake;
  logic       lp_change;

  assign lp_q      = loaded ? lp_reg : lp;
  assign lp_change = loaded && cycle_next == 4'd8 && lp != lp_reg;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lp_reg <= 1'b0;
      loaded <= 1'b0;
      guard  <= 2'd0;
      wake   <= 2'd2;
      stale  <= 1'b1;
      settle <= 1'b1;
    end else begin
      loaded <= 1'b1;
      if (!loaded || cycle_next == 4'd8)
        lp_reg <= lp;
      if (lp_change)
        guard <= 2'd2;
      else if (cycle_next == 4'd1 && guard != 2'd0)
        guard <= guard - 2'd1;
      if (cycle_next == 4'd1 && wake != 2'd0)
        wake <= wake - 2'd1;
      if (cycle_next == 4'd1)
        stale <= (guard != 2'd0) || (lp != lp_reg);
      if (lp_change)
        settle <= 1'b1;
      else if (cycle_next == 4'd1)
        settle <= (guard != 2'd0) || (wake != 2'd0);
    end

endmodule
