// Counts unknown outputs of the resonator and its d_cosim wrapper from reset on.

`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic cfg_data = 1'b0;
  logic cfg_enable = 1'b0;
  logic bit_out, overload, out_of_range, bitstream;
  logic checking = 1'b0;
  int   edges = 0;
  int   unknown = 0;
  int   cycle;

  resonator dut (
    .clk, .rst, .cfg_data, .cfg_enable, .bit_out, .overload, .out_of_range
  );

  resonator_cosim wrapper (
    .controls  ({rst, clk}),
    .bitstream (bitstream)
  );

  always #125 clk = ~clk;

  // Outputs are sampled at each rising edge and again 1 ns after it. The XOR reduction is
  // unknown when any bit is x or z, and works where $isunknown of a concatenation does not.
  always @(posedge clk) begin
    if (checking) begin
      if (^{bit_out, overload, out_of_range, bitstream} === 1'bx) unknown++;
      #1;
      if (^{bit_out, overload, out_of_range, bitstream} === 1'bx) unknown++;
      edges++;
    end
  end

  // The reset is asynchronous, so the outputs are also sampled 1 ns after it rises, before the
  // next clock edge.
  initial begin
    #300 rst = 1'b1;
    #1;
    if (^{bit_out, overload, out_of_range, bitstream} === 1'bx) unknown++;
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

    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
