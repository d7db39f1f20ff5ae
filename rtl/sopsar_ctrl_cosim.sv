// ==========================================================================
// sopsar_ctrl_cosim.sv: one-vector wrapper of sopsar_ctrl for d_cosim
// ==========================================================================
// vlnggen lists ports in its own order, so the controller is seen through one
// input and one output vector. The d_cosim node lists start at the MSB.
module sopsar_ctrl_cosim (
  input  logic [9:0]  din,
  output logic [31:0] dout
);

  sopsar_ctrl ctrl (
    .clk       (din[9]),
    .rst_n     (din[8]),
    .lp        (din[7]),
    .th        (din[6:1]),
    .fine      (din[0]),
    .smp       (dout[31]),
    .smpe      (dout[30]),
    .hold      (dout[29]),
    .coarse_en (dout[28]),
    .fine_en   (dout[27]),
    .tp        (dout[26:24]),
    .tn        (dout[23:21]),
    .bp        (dout[20:16]),
    .bn        (dout[15:11]),
    .d         (dout[10:3]),
    .valid     (dout[2]),
    .lp_q      (dout[1]),
    .settle    (dout[0])
  );

endmodule
