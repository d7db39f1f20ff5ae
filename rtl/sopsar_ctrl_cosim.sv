// ==========================================================================
// sopsar_ctrl_cosim.sv: one-vector wrapper of sopsar_ctrl for d_cosim
// ==========================================================================
// vlnggen lists ports in its own order, so the controller is seen through one
// input and one output vector. The d_cosim node lists start at the MSB.
module sopsar_ctrl_cosim (
  input  logic [9:0]  din,
  output logic [30:0] dout
);

  sopsar_ctrl ctrl (
    .clk       (din[9]),
    .rst_n     (din[8]),
    .lp        (din[7]),
    .th        (din[6:1]),
    .fine      (din[0]),
    .smp       (dout[30]),
    .smpe      (dout[29]),
    .hold      (dout[28]),
    .coarse_en (dout[27]),
    .fine_en   (dout[26]),
    .tp        (dout[25:23]),
    .tn        (dout[22:20]),
    .bp        (dout[19:15]),
    .bn        (dout[14:10]),
    .d         (dout[9:2]),
    .valid     (dout[1]),
    .lp_q      (dout[0])
  );

endmodule
