// Logic with fixed presets and every port, for d_cosim in ngspice.

module duntone_logic_cosim #(
  parameter int PRESET = 0    // 0 product tone, 1 published example
) (
  // d_cosim lists a vector's bits from the most significant one down.
  input  logic [5:0] controls,  // {CKL, RST, cfg_data, cfg_enable, cfg_target, CMP}
  output logic [6:0] results    // {BIT, DCBIT, STROBE, cmp_out, cmp_first, overload, out_of_range}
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
    .clk          (controls[5]),
    .rst          (controls[4]),
    .cfg_data     (controls[3]),
    .cfg_enable   (controls[2]),
    .cfg_target   (controls[1]),
    .cmp          (controls[0]),
    .bit_out      (results[6]),
    .dc_bit       (results[5]),
    .strobe       (results[4]),
    .cmp_out      (results[3]),
    .cmp_first    (results[2]),
    .overload     (results[1]),
    .out_of_range (results[0])
  );

endmodule
