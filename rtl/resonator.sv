// Digital resonator with a second-order one-bit modulator in its loop.

module resonator #(
  parameter logic        [3:0]  SHIFT_PRESET = 4'd6,
  parameter logic        [31:0] A2_PRESET    = 32'd67128367,
  parameter logic signed [35:0] X1_PRESET    = 36'sd0,
  parameter logic signed [35:0] X2_PRESET    = 36'sd4295460216
) (
  input  logic clk,           // CKL
  input  logic rst,
  input  logic cfg_data,
  input  logic cfg_enable,
  output logic bit_out,       // high for the +2 level
  output logic overload,
  output logic out_of_range,
  output logic core_reset     // rst after the synchroniser, for the logic beside the loop
);

  // WORD FORMATS
  localparam int FRACTION    = 32;
  localparam int STATE_BITS  = 36;
  localparam int FRAME_BITS  = 4 + 32 + 2 * STATE_BITS;
  localparam int WIDE_BITS   = 41;

  localparam logic signed [WIDE_BITS-1:0] STATE_MAX      = (41'sd1 <<< (STATE_BITS - 1)) - 41'sd1;
  localparam logic signed [WIDE_BITS-1:0] STATE_MIN      = -(41'sd1 <<< (STATE_BITS - 1));
  localparam logic signed [WIDE_BITS-1:0] LEVEL          = 41'sd2 <<< FRACTION;
  localparam logic signed [WIDE_BITS-1:0] OVERLOAD_LIMIT = 41'sd10 <<< FRACTION;
  // The range limit sits below int2's amplifier range at 0.567 of full scale. configure() keeps
  // every tone it accepts under the limit with the modulator's noise on x1 included.
  localparam logic signed [STATE_BITS-1:0] RANGE_LIMIT   = 36'sd4810363371;  // 0.56 of full scale

  localparam logic [FRAME_BITS-1:0] PRESET_FRAME = {SHIFT_PRESET, A2_PRESET, X1_PRESET, X2_PRESET};

  // RESET SYNCHRONISER
  // rst sets both stages at once and its release reaches the loop two CKL edges later, so every
  // register below leaves reset on the same edge wherever rst falls against CKL.
  logic [1:0] reset_stages;

  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      reset_stages <= 2'b11;
    else
      reset_stages <= {reset_stages[0], 1'b0};
  end

  assign core_reset = reset_stages[1];

  // REGISTERS
  logic        [3:0]            shift;
  logic        [31:0]           a2;
  logic signed [STATE_BITS-1:0] x1, x2, e1, e2;
  logic        [FRAME_BITS-1:0] frame;
  logic                         enable_q;

  // NTF TERM
  // a1*a2*e(n-1) from the top 16 bits of a2 and e(n-1) cut to 12 fractional bits.
  logic signed [16:0]          a2_short;
  logic signed [15:0]          e1_short;
  logic signed [32:0]          product;
  logic signed [WIDE_BITS-1:0] ntf_term;

  assign a2_short = {1'b0, a2[31:16]};
  assign e1_short = e1[STATE_BITS-1:20];
  assign product  = a2_short * 33'(e1_short);
  assign ntf_term = (WIDE_BITS'(product) <<< 4) >>> shift;

  // QUANTISER
  logic signed [WIDE_BITS-1:0] u;
  logic                        y;

  assign u = WIDE_BITS'(x1) - (WIDE_BITS'(e1) <<< 1) + ntf_term + WIDE_BITS'(e2);
  assign y = ~u[WIDE_BITS-1];

  // NEXT STATE
  logic signed [WIDE_BITS-1:0]  e_wide, x2_wide, x1_wide, a2_step;
  logic signed [STATE_BITS-1:0] e_next, x2_next, x1_next;
  logic                         e_saturated, x2_saturated, x1_saturated;
  logic                         overload_now, range_now;

  function automatic logic signed [STATE_BITS-1:0] clip(input logic signed [WIDE_BITS-1:0] value);
    if (value > STATE_MAX)
      return STATE_MAX[STATE_BITS-1:0];
    else if (value < STATE_MIN)
      return STATE_MIN[STATE_BITS-1:0];
    else
      return value[STATE_BITS-1:0];
  endfunction

  assign a2_step = WIDE_BITS'({a2, 1'b0});
  assign e_wide  = (y ? LEVEL : -LEVEL) - u;
  assign x2_wide = WIDE_BITS'(x2) - (y ? a2_step : -a2_step);
  assign e_next  = clip(e_wide);
  assign x2_next = clip(x2_wide);
  assign x1_wide = WIDE_BITS'(x1) + WIDE_BITS'(x2_next >>> shift);
  assign x1_next = clip(x1_wide);

  assign e_saturated  = e_wide  != WIDE_BITS'(e_next);
  assign x2_saturated = x2_wide != WIDE_BITS'(x2_next);
  assign x1_saturated = x1_wide != WIDE_BITS'(x1_next);
  assign overload_now = u > OVERLOAD_LIMIT || u < -OVERLOAD_LIMIT
                        || e_saturated || x2_saturated || x1_saturated;
  assign range_now    = x1 > RANGE_LIMIT || x1 < -RANGE_LIMIT;

  // STATE UPDATE
  // A rise of cfg_enable takes the place of one step: it loads the frame and clears the modulator.
  always_ff @(posedge clk or posedge core_reset) begin
    if (core_reset) begin
      shift        <= SHIFT_PRESET;
      a2           <= A2_PRESET;
      x1           <= X1_PRESET;
      x2           <= X2_PRESET;
      e1           <= '0;
      e2           <= '0;
      bit_out      <= 1'b0;
      overload     <= 1'b0;
      out_of_range <= 1'b0;
      frame        <= PRESET_FRAME;
      enable_q     <= 1'b0;
    end else begin
      enable_q <= cfg_enable;
      if (!cfg_enable)
        frame <= {frame[FRAME_BITS-2:0], cfg_data};

      if (cfg_enable && !enable_q) begin
        {shift, a2, x1, x2} <= frame;
        e1           <= '0;
        e2           <= '0;
        bit_out      <= 1'b0;
        overload     <= 1'b0;
        out_of_range <= 1'b0;
      end else begin
        e2           <= e1;
        e1           <= e_next;
        x2           <= x2_next;
        x1           <= x1_next;
        bit_out      <= y;
        overload     <= overload | overload_now;
        out_of_range <= out_of_range | range_now;
      end
    end
  end

endmodule
