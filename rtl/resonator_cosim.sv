// Logic with fixed presets and the bitstream alone, for d_cosim in the chain benches.

module resonator_cosim #(
  parameter int PRESET = 0    // 0 product tone, 1 published example
) (
  input  logic [1:0] controls,  // {RST, CKL}
  output logic       bitstream
);

  localparam logic        [3:0]  SHIFT = PRESET == 1 ? 4'd7 : 4'd6;
  localparam logic        [31:0] A2    = PRESET == 1 ? 32'd20698650 : 32'd67128367;
  localparam logic signed [35:0] X2    = PRESET == 1 ? 36'sd3373224365 : 36'sd4295460216;

  duntone_logic #(
    .SHIFT_PRESET (SHIFT),
    .A2_PRESET    (A2),
    .X1_PRESET    (36'sd0),
    .X2_PRESET    (X2)
  ) core (
    .clk          (controls[0]),
    .rst          (controls[1]),
    .cfg_data     (1'b0),
    .cfg_enable   (1'b0),
    .cfg_target   (1'b0),
    .cmp          (1'b0),
    .bit_out      (bitstream),
    .dc_bit       (),
    .strobe       (),
    .cmp_out      (),
    .cmp_first    (),
    .overload     (),
    .out_of_range ()
  );

endmodule
