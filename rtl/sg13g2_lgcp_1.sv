// ==========================================================================
// sg13g2_lgcp_1.sv: simulation model of the kit's clock gate
// ==========================================================================
// Icarus and Verilator only. The flow reads the kit cell from its Liberty
// and LEF, never this file.
module sg13g2_lgcp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
