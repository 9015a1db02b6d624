// Resonator, memory B of the DC level generator, and the comparator's strobe and capture.

module duntone_logic #(
  parameter logic        [3:0]  SHIFT_PRESET = 4'd6,
  parameter logic        [31:0] A2_PRESET    = 32'd67128367,
  parameter logic signed [35:0] X1_PRESET    = 36'sd0,
  parameter logic signed [35:0] X2_PRESET    = 36'sd4295460216
) (
  input  logic clk,           // CKL
  input  logic rst,
  input  logic cfg_data,
  input  logic cfg_enable,
  input  logic cfg_target,    // 0 the resonator's frame, 1 memory B
  input  logic cmp,           // CMP, the comparator's decision
  output logic bit_out,       // BIT
  output logic dc_bit,        // DCBIT
  output logic strobe,        // STROBE
  output logic cmp_out,
  output logic cmp_first,
  output logic overload,
  output logic out_of_range
);

  localparam int MEMORY_BITS = 1024;
  localparam int RECORD_BITS = 16;    // 65536 clocks, the product tone's period

  // Level 512 (0101...), read from the top, so the generator starts at mid-scale.
  localparam logic [MEMORY_BITS-1:0] MEMORY_PRESET = {(MEMORY_BITS / 2){2'b01}};

  // CONFIGURATION TARGETS
  // The target that is not selected sees cfg_enable held high, so it neither shifts nor loads.
  logic loop_enable, memory_enable;
  logic core_reset;

  assign loop_enable   = cfg_enable | cfg_target;
  assign memory_enable = cfg_enable | ~cfg_target;

  // RESONATOR
  resonator #(
    .SHIFT_PRESET (SHIFT_PRESET),
    .A2_PRESET    (A2_PRESET),
    .X1_PRESET    (X1_PRESET),
    .X2_PRESET    (X2_PRESET)
  ) core (
    .clk,
    .rst,
    .cfg_data,
    .cfg_enable   (loop_enable),
    .bit_out,
    .overload,
    .out_of_range,
    .core_reset
  );

  // MEMORY B AND STROBE
  logic [MEMORY_BITS-1:0] memory;
  logic [1:0]             phase_frame;     // shifted in ahead of the pattern
  logic [1:0]             strobe_phase;
  logic [1:0]             divider;
  logic [RECORD_BITS-1:0] record;
  logic                   memory_enable_q, loop_enable_q;

  // The ring shifts on every edge, and a write only replaces the bit fed back into it.
  always_ff @(posedge clk or posedge core_reset) begin
    if (core_reset) begin
      memory          <= MEMORY_PRESET;
      phase_frame     <= 2'd0;
      strobe_phase    <= 2'd0;
      memory_enable_q <= 1'b0;
      dc_bit          <= 1'b0;
    end else begin
      memory_enable_q <= memory_enable;
      memory          <= {memory[MEMORY_BITS-2:0], memory_enable ? memory[MEMORY_BITS-1] : cfg_data};
      dc_bit          <= memory[MEMORY_BITS-1];
      if (!memory_enable)
        phase_frame <= {phase_frame[0], memory[MEMORY_BITS-1]};
      if (memory_enable && !memory_enable_q)
        strobe_phase <= phase_frame;
    end
  end

  // STROBE, RECORD AND CAPTURE
  // The divider runs from reset and is never cleared by a load, so that STROBE keeps its place
  // against the converter's sampling. The record restarts with the tone at each resonator load.
  always_ff @(posedge clk or posedge core_reset) begin
    if (core_reset) begin
      divider       <= 2'd0;
      strobe        <= 1'b0;
      record        <= '0;
      loop_enable_q <= 1'b0;
      cmp_out       <= 1'b0;
      cmp_first     <= 1'b0;
    end else begin
      loop_enable_q <= loop_enable;
      divider       <= divider + 2'd1;
      strobe        <= divider + 2'd1 == strobe_phase;
      record        <= loop_enable && !loop_enable_q ? '0 : record + 1'b1;

      // CMP is taken one clock after STROBE rises, when the decision has settled.
      if (strobe) begin
        cmp_out   <= cmp;
        cmp_first <= record < RECORD_BITS'(4);
      end
    end
  end

endmodule
