// Real-number model of the analog chain, run per clock with the resonator RTL.

`timescale 1ns / 1ps

module duntone_model;

  // CLOCK AND PHASES
  // One clock is 250 ns, with P1 from 0 to 122 ns and P2 from 125 to 247 ns. The logic clock
  // rises at 150 ns, so BIT is steady through the next P1.
  logic p1 = 1'b0, p2 = 1'b0, clk = 1'b0;
  logic rst = 1'b1, cfg_data = 1'b0, cfg_enable = 1'b0;
  logic bit_out, overload, out_of_range;

  always begin
    p1 = 1'b1;
    #122 p1 = 1'b0;
    #3   p2 = 1'b1;
    #25  clk = 1'b1;
    #97  p2 = 1'b0;
    #3;
  end

  always @(posedge clk) #125 clk = 1'b0;

  // BLOCKS
  logic dac_bit;
  real  level, v1, v2, sample, held;
  logic hold_now;

  resonator logic_core (
    .clk, .rst, .cfg_data, .cfg_enable, .bit_out, .overload, .out_of_range
  );
  dac_model dac (.p1, .bit_in(dac_bit), .level);
  int1_model first (.p1, .p2, .level, .v2, .v1);
  int2_model second (.p2, .v1, .v2);
  rcout_model pole (.p2, .v2, .sample, .held, .hold_now);

  // BITSTREAM
  // +bits= replaces the resonator with a fixed pattern, repeated, for tests of the filter alone.
  logic pattern [0:65535];
  int   pattern_size = 0;
  int   pattern_index = 0;
  logic use_pattern = 1'b0;

  always @(posedge clk)
    if (use_pattern) begin
      #1 dac_bit = pattern[pattern_index];
      pattern_index = (pattern_index + 1) % pattern_size;
    end

  always @(*)
    if (!use_pattern)
      dac_bit = bit_out;

  // RUN
  string params_path, record_path, frame_path, bits_path;
  int    record, clocks, frame_file, bits_file, value, fields;
  logic  frame [0:107];
  int    frame_size = 0;

  initial begin
    if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("record=%s", record_path)
        || !$value$plusargs("clocks=%d", clocks)) begin
      $display("error: +params=, +record= and +clocks= are needed");
      $fatal(1);
    end
    if (clocks < 1) begin
      $display("error: +clocks= must be positive");
      $fatal(1);
    end

    if ($value$plusargs("frame=%s", frame_path)) begin
      frame_file = $fopen(frame_path, "r");
      if (frame_file == 0) begin
        $display("error: cannot open %s", frame_path);
        $fatal(1);
      end
      while ($fscanf(frame_file, "%d\n", value) == 1 && frame_size < 108)
        frame[frame_size++] = value[0];
      $fclose(frame_file);
      if (frame_size != 108) begin
        $display("error: %s holds %0d frame bits, not 108", frame_path, frame_size);
        $fatal(1);
      end
    end

    if ($value$plusargs("bits=%s", bits_path)) begin
      bits_file = $fopen(bits_path, "r");
      if (bits_file == 0) begin
        $display("error: cannot open %s", bits_path);
        $fatal(1);
      end
      while ($fscanf(bits_file, "%d\n", value) == 1 && pattern_size < 65536)
        pattern[pattern_size++] = value[0];
      $fclose(bits_file);
      if (pattern_size == 0) begin
        $display("error: %s holds no bits", bits_path);
        $fatal(1);
      end
      use_pattern = 1'b1;
    end

    record = $fopen(record_path, "w");
    if (record == 0) begin
      $display("error: cannot write %s", record_path);
      $fatal(1);
    end

    // Reset over two logic edges, then either a new frame or the product setting. The reset
    // synchroniser holds the shift register for two more edges after the release, so the frame
    // waits for them.
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;
    if (frame_size > 0)
      repeat (2) @(negedge clk);
    for (int index = 0; index < frame_size; index++) begin
      cfg_data = frame[index];
      @(negedge clk);
    end
    cfg_enable = 1'b1;

    // One line per clock, written after the RC pole has finished that clock
    for (int clock = 0; clock < clocks; clock++) begin
      @(negedge p2);
      #1 $fwrite(record, "%.9e %.9e %.9e %0d %.9e %0d %0d\n", v1, v2, sample, hold_now, held,
                 dac_bit, out_of_range);
    end
    $fclose(record);
    $display("clocks = %0d", clocks);
    $finish;
  end

endmodule
