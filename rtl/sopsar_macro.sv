// ==========================================================================
// sopsar_macro.sv: behavioural model of the Sopsar macro at its pins
// ==========================================================================
// vin is the differential input vinp - vinn in volts. The controller is the
// macro's own RTL, and only the analog blocks are behavioural.
module sopsar_macro (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lp,
  input  real        vin,
  output logic [7:0] d,
  output logic       valid
);

  `include "sopsar_macro_nominal.svh"

  // ------------------------------------------------------------------------
  // Controller
  // ------------------------------------------------------------------------
  logic       smp;
  logic       smpe;
  logic       hold;
  logic       coarse_en;
  logic       fine_en;
  logic [2:0] tp;
  logic [2:0] tn;
  logic [4:0] bp;
  logic [4:0] bn;
  logic       lp_q;
  logic       settle;
  logic [5:0] th   = 6'd0;
  logic       fine = 1'b0;

  sopsar_ctrl ctrl (
    .clk       (clk),
    .rst_n     (rst_n),
    .lp        (lp),
    .th        (th),
    .fine      (fine),
    .smp       (smp),
    .smpe      (smpe),
    .hold      (hold),
    .coarse_en (coarse_en),
    .fine_en   (fine_en),
    .tp        (tp),
    .tn        (tn),
    .bp        (bp),
    .bn        (bn),
    .d         (d),
    .valid     (valid),
    .lp_q      (lp_q),
    .settle    (settle)
  );

  // ------------------------------------------------------------------------
  // Sampling
  // ------------------------------------------------------------------------
  real sampled = 0.0;

  always @(negedge smp)
    sampled = vin;

  // ------------------------------------------------------------------------
  // Coarse flash
  // ------------------------------------------------------------------------
  // The StrongARMs and the fine comparator fire on the falling clock inside
  // their enables, as their clocks are clk gated with coarse_en and fine_en,
  // and their NOR latches hold each decision until the next one.
  function automatic real coarse_threshold(input int j);
    case (j)
      0:       return COARSE_THRESHOLD_0;
      1:       return COARSE_THRESHOLD_1;
      2:       return COARSE_THRESHOLD_2;
      3:       return COARSE_THRESHOLD_3;
      4:       return COARSE_THRESHOLD_4;
      default: return COARSE_THRESHOLD_5;
    endcase
  endfunction

  always @(negedge clk)
    if (coarse_en)
      for (int j = 0; j < 6; j++)
        th[j] <= sampled > coarse_threshold(j);

  // ------------------------------------------------------------------------
  // Top plates
  // ------------------------------------------------------------------------
  // A set switch bit takes its group's bottom plate from vrefp to vrefn, so
  // the top plate falls by its share of the reference.
  function automatic real positive_share(input logic [2:0] groups, input logic [4:0] bits);
    real switched;
    switched = groups[0] * C_P_B_T1 + groups[1] * C_P_B_T2 + groups[2] * C_P_B_T3
             + bits[4] * C_P_B16 + bits[3] * C_P_B8 + bits[2] * C_P_B4
             + bits[1] * C_P_B2 + bits[0] * C_P_B1;
    return VREF * switched / C_P_TOTAL;
  endfunction

  function automatic real negative_share(input logic [2:0] groups, input logic [4:0] bits);
    real switched;
    switched = groups[0] * C_N_B_T1 + groups[1] * C_N_B_T2 + groups[2] * C_N_B_T3
             + bits[4] * C_N_B16 + bits[3] * C_N_B8 + bits[2] * C_N_B4
             + bits[1] * C_N_B2 + bits[0] * C_N_B1;
    return VREF * switched / C_N_TOTAL;
  endfunction

  real top_p;
  real top_n;

  always @* begin
    top_p = INPUT_CM + HELD_GAIN * sampled / 2.0 - positive_share(tp, bp);
    top_n = INPUT_CM - HELD_GAIN * sampled / 2.0 - negative_share(tn, bn);
  end

  // ------------------------------------------------------------------------
  // Fine comparator
  // ------------------------------------------------------------------------
  always @(negedge clk)
    if (fine_en)
      fine <= top_p - top_n > FINE_TRIP;

endmodule
