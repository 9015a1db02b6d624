// Counts unknown outputs of the resonator, the logic and their d_cosim wrappers from reset on.

`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic cfg_data = 1'b0;
  logic cfg_enable = 1'b0;
  logic cfg_target = 1'b0;
  logic cmp = 1'b0;
  logic bit_out, overload, out_of_range, bitstream;
  logic [6:0] logic_outputs, wrapper_outputs;
  logic checking = 1'b0;
  int   edges = 0;
  int   unknown = 0;
  int   cycle;

  // RELEASE SWEEP
  // rst falls at each offset from a rising edge of CKL, from well before it to well after it,
  // and both outputs are recorded after each edge from that one on.
  localparam int RELEASES = 15;
  localparam int RECORDED = 600;
  string core_bits, wrapper_bits;
  real   offset;

  function automatic real release_offset(input int index);  // ns
    case (index)
      0:       return -60.0;
      1:       return -5.0;
      2:       return -1.0;
      3:       return -0.5;
      4:       return -0.2;
      5:       return -0.05;
      6:       return -0.01;
      7:       return 0.0;
      8:       return 0.01;
      9:       return 0.05;
      10:      return 0.2;
      11:      return 0.5;
      12:      return 1.0;
      13:      return 5.0;
      default: return 60.0;
    endcase
  endfunction

  resonator dut (
    .clk, .rst, .cfg_data, .cfg_enable, .bit_out, .overload, .out_of_range
  );

  resonator_cosim wrapper (
    .controls  ({rst, clk}),
    .bitstream (bitstream)
  );

  duntone_logic top (
    .clk, .rst, .cfg_data, .cfg_enable, .cfg_target, .cmp,
    .bit_out      (logic_outputs[6]),
    .dc_bit       (logic_outputs[5]),
    .strobe       (logic_outputs[4]),
    .cmp_out      (logic_outputs[3]),
    .cmp_first    (logic_outputs[2]),
    .overload     (logic_outputs[1]),
    .out_of_range (logic_outputs[0])
  );

  duntone_logic_cosim full_wrapper (
    .controls ({clk, rst, cfg_data, cfg_enable, cfg_target, cmp}),
    .results  (wrapper_outputs)
  );

  always #125 clk = ~clk;

  // The XOR reduction is unknown when any bit is x or z, and works where $isunknown of a
  // concatenation does not.
  function automatic logic any_unknown();
    return ^{bit_out, overload, out_of_range, bitstream, logic_outputs, wrapper_outputs} === 1'bx;
  endfunction

  // Outputs are sampled at each rising edge and again 1 ns after it.
  always @(posedge clk) begin
    if (checking) begin
      if (any_unknown()) unknown++;
      #1;
      if (any_unknown()) unknown++;
      edges++;
    end
  end

  // CMP changes half a period after each edge, as a comparator deciding after STROBE would.
  int         decision_seed = 163;
  logic [31:0] decision;

  always @(negedge clk) begin
    decision = $random(decision_seed);
    cmp <= decision[0];
  end

  // The reset is asynchronous, so the outputs are also sampled 1 ns after it rises, before the
  // next clock edge.
  initial begin
    #300 rst = 1'b1;
    #1;
    if (any_unknown()) unknown++;
    checking = 1'b1;
    #499 rst = 1'b0;

    // Run, then shift a frame of unknown-free bits and load it.
    repeat (2000) @(negedge clk);
    for (cycle = 0; cycle < 108; cycle++) begin
      @(negedge clk);
      cfg_data = cycle[0] ^ cycle[3];
    end
    @(negedge clk);
    cfg_enable = 1'b1;
    repeat (2000) @(negedge clk);

    // Write memory B with a STROBE phase of 2 and a pattern of unknown-free bits.
    @(negedge clk);
    cfg_target = 1'b1;
    for (cycle = 0; cycle < 1026; cycle++) begin
      @(negedge clk);
      cfg_enable = 1'b0;
      cfg_data = cycle == 0 || cycle[2] ^ cycle[5];
    end
    @(negedge clk);
    cfg_enable = 1'b1;
    @(negedge clk);
    cfg_target = 1'b0;
    repeat (2000) @(negedge clk);

    // Release across an edge, with cfg_enable low so that the product tone runs from reset
    for (int trial = 0; trial < RELEASES; trial++) begin
      offset = release_offset(trial);
      @(negedge clk);
      cfg_enable = 1'b0;
      rst = 1'b1;
      repeat (3) @(negedge clk);
      core_bits = "";
      wrapper_bits = "";
      fork
        #(125.0 + offset) rst = 1'b0;
        for (cycle = 0; cycle < RECORDED; cycle++) begin
          @(posedge clk);
          #2;
          core_bits = {core_bits, bit_out === 1'b1 ? "1" : bit_out === 1'b0 ? "0" : "x"};
          wrapper_bits = {wrapper_bits, bitstream === 1'b1 ? "1" : bitstream === 1'b0 ? "0" : "x"};
        end
      join
      $display("release %.3f %s %s", offset, core_bits, wrapper_bits);
    end

    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
