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
  output logic       lp_q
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
  logic        [2:0] count;
  logic signed [3:0] k_now;
  logic        [1:0] p_groups;
  logic        [1:0] n_groups;

  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 6; i++)
      count = count + {2'd0, th[i]};
    k_now = $signed({1'b0, count}) - 4'sd3;
    p_groups = (k_now > 0) ? 2'(k_now) : 2'd0;
    n_groups = (k_now < 0) ? 2'(-k_now) : 2'd0;
    if (k_now >= -4'sd1 && k_now <= 4'sd1) begin
      p_groups = p_groups + 2'd1;
      n_groups = n_groups + 2'd1;
    end
  end

  function automatic logic [2:0] thermometer(input logic [1:0] groups);
    thermometer = {groups >= 2'd3, groups >= 2'd2, groups >= 2'd1};
  endfunction

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  logic signed [3:0] k;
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
      k         <= 4'sd0;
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
          k         <= k_now;
          tp        <= thermometer(p_groups);
          tn        <= thermometer(n_groups);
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
  // ladder settle. A stale conversion keeps valid low and leaves d as it
  // was, and so does the first c9 after reset.
  logic       lp_reg;
  logic       loaded;
  logic [1:0] guard;

  assign lp_q = loaded ? lp_reg : lp;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lp_reg <= 1'b0;
      loaded <= 1'b0;
      guard  <= 2'd0;
      stale  <= 1'b1;
    end else begin
      loaded <= 1'b1;
      if (!loaded || cycle_next == 4'd8)
        lp_reg <= lp;
      if (loaded && cycle_next == 4'd8 && lp != lp_reg)
        guard <= 2'd2;
      else if (cycle_next == 4'd1 && guard != 2'd0)
        guard <= guard - 2'd1;
      if (cycle_next == 4'd1)
        stale <= (guard != 2'd0);
    end

endmodule
