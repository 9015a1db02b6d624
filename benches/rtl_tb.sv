// Replays a stimulus file into the logic and records its state after every CKL edge.

`timescale 1ns / 1ps

module rtl_tb;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic cfg_data = 1'b0;
  logic cfg_enable = 1'b0;
  logic cfg_target = 1'b0;
  logic cmp = 1'b0;
  logic bit_out, dc_bit, strobe, cmp_out, cmp_first, overload, out_of_range;

  duntone_logic dut (
    .clk, .rst, .cfg_data, .cfg_enable, .cfg_target, .cmp, .bit_out, .dc_bit, .strobe, .cmp_out,
    .cmp_first, .overload, .out_of_range
  );

  always #125 clk = ~clk;

  string stimulus_path, trace_path;
  int stimulus, trace, fields, cycles;
  int rst_in, data_in, enable_in, target_in, cmp_in;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)
        || !$value$plusargs("trace=%s", trace_path)) begin
      $display("error: +stimulus= and +trace= are needed");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    trace = $fopen(trace_path, "w");
    if (stimulus == 0 || trace == 0) begin
      $display("error: cannot open %s or %s", stimulus_path, trace_path);
      $fatal(1);
    end

    // Inputs change on the falling edge, half a period from the sampling edge.
    cycles = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d\n", rst_in, data_in, enable_in, target_in, cmp_in);
      if (fields != 5) begin
        if (fields > 0) begin
          $display("error: garbled stimulus line %0d", cycles + 1);
          $fatal(1);
        end
        break;
      end
      @(negedge clk);
      rst = rst_in[0];
      cfg_data = data_in[0];
      cfg_enable = enable_in[0];
      cfg_target = target_in[0];
      cmp = cmp_in[0];
      @(posedge clk);
      #1;
      $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", bit_out,
              dut.core.x1, dut.core.x2, dut.core.e1, dut.core.e2, overload, out_of_range,
              dut.core.shift, dut.core.a2, dut.core.frame, dc_bit, strobe, cmp_out, cmp_first);
      cycles++;
    end
    $fclose(trace);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
