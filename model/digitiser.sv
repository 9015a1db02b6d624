// The test program's digitiser on a recorded period of AIN, through the model's dcgen and cmp.

`timescale 1ns / 1ps

module digitiser_model #(
  parameter int PASSES = 1    // dcgen and cmp pairs, each with its own parameter file
);

  localparam int MAX_SAMPLES = 65536;
  localparam int MAX_WINDOW = 16384;
  localparam int PATTERN_BITS = 1024;
  localparam int WRITE_CLOCKS = 1026;  // the STROBE phase and the pattern, shifted into memory B
  localparam int STROBE_CLOCKS = 4;

  logic dc_bit = 1'b0, strobe = 1'b0;
  real  ain = 0.0;
  int   window_sample = -1;            // the window's sample at this STROBE, or -1 outside it

  // WINDOW RESULTS
  logic decision [PASSES][MAX_WINDOW];
  real  vdc_sum [PASSES], vdc_low [PASSES], vdc_high [PASSES];

  // BLOCKS
  // The pairs share DCBIT, STROBE and AIN. Each keeps its decision of each window sample, and
  // VDC as its comparator took it.
  param_file #(.INDEX(0)) file ();

  for (genvar pass = 0; pass < PASSES; pass++) begin : chain
    real  vdc;
    logic cmp;
    int   index;

    dcgen_model #(.PASS(pass)) generator (.dc_bit, .strobe, .vdc);
    cmp_model #(.PASS(pass)) comparator (.strobe, .ain, .vdc, .cmp);

    always @(posedge strobe) begin
      index = window_sample;
      #0.002;
      if (index >= 0) begin
        decision[pass][index] = cmp;
        vdc_sum[pass] += vdc;
        vdc_low[pass] = (vdc < vdc_low[pass]) ? vdc : vdc_low[pass];
        vdc_high[pass] = (vdc > vdc_high[pass]) ? vdc : vdc_high[pass];
      end
    end
  end

  // RECORD AND PATTERNS
  real   samples [MAX_SAMPLES];
  int    sample_count = 0;
  logic  ring [PATTERN_BITS];          // memory B in read order from position
  int    position = 0;
  string line;
  real   clock_ns, strobe_ns, edge_ns;
  int    clock = 0;                    // clocks from the start, STROBE on every fourth

  // One clock, which takes simulated time only where something happens in it. On every
  // fourth, STROBE rises strobe_ns into the clock with AIN at sample index, and window_index
  // marks a window sample. DCBIT takes the next bit of the ring edge_ns into the clock.
  task tick(input int index, input int window_index);
    logic next;
    next = ring[position];
    position = (position + 1) % PATTERN_BITS;
    if (clock % STROBE_CLOCKS == 0) begin
      #(clock * clock_ns + strobe_ns / 2.0 - $realtime) strobe = 1'b0;
      #(strobe_ns / 2.0) begin
        ain = samples[(index % sample_count + sample_count) % sample_count];
        window_sample = window_index;
        strobe = 1'b1;
      end
    end
    if (next != dc_bit)
      #(clock * clock_ns + edge_ns - $realtime) dc_bit = next;
    clock++;
  endtask

  task automatic read_pattern(input int handle, input string path);
    if ($fscanf(handle, "%s\n", line) != 1 || line.len() != PATTERN_BITS) begin
      $display("error: %s holds a pattern that is not %0d bits", path, PATTERN_BITS);
      $fatal(1);
    end
    for (int n = 0; n < PATTERN_BITS; n++) begin
      if (line[n] != "0" && line[n] != "1") begin
        $display("error: %s holds a pattern bit that is not 0 or 1", path);
        $fatal(1);
      end
      ring[n] = (line[n] == "1");
    end
    position = 0;
  endtask

  // RUN
  string ain_path, levels_path, patterns_path, decisions_path, summary_path;
  int    ain_file, levels_file, patterns_file, decisions_file, summary_file;
  int    window, level, wait_clocks, levels_done, level_start, window_start;
  real   value;

  initial begin
    if (!$value$plusargs("ain=%s", ain_path) || !$value$plusargs("levels=%s", levels_path)
        || !$value$plusargs("patterns=%s", patterns_path)
        || !$value$plusargs("decisions=%s", decisions_path)
        || !$value$plusargs("summary=%s", summary_path) || !$value$plusargs("window=%d", window)) begin
      $display("error: +ain=, +levels=, +patterns=, +decisions=, +summary= and +window= are needed");
      $fatal(1);
    end
    if (window < 1 || window > MAX_WINDOW) begin
      $display("error: a window of %0d samples, not 1 to %0d", window, MAX_WINDOW);
      $fatal(1);
    end
    wait (file.loaded);
    clock_ns  = file.get("clock_s") * 1e9;
    strobe_ns = file.get("strobe_s") * 1e9;
    edge_ns   = file.get("bit_edge_s") * 1e9;
    if (!(strobe_ns > 0.0 && strobe_ns + 0.002 < edge_ns && edge_ns < clock_ns)) begin
      $display("error: STROBE must rise before the CKL edge, and both inside the clock");
      $fatal(1);
    end

    ain_file = $fopen(ain_path, "r");
    if (ain_file == 0) begin
      $display("error: cannot open %s", ain_path);
      $fatal(1);
    end
    while (sample_count < MAX_SAMPLES && $fscanf(ain_file, "%f\n", value) == 1)
      samples[sample_count++] = value;
    if (!$feof(ain_file) || sample_count < window) begin
      $display("error: %s holds %0d readable samples for a window of %0d", ain_path, sample_count, window);
      $fatal(1);
    end
    $fclose(ain_file);

    levels_file = $fopen(levels_path, "r");
    patterns_file = $fopen(patterns_path, "r");
    decisions_file = $fopen(decisions_path, "w");
    summary_file = $fopen(summary_path, "w");
    if (levels_file == 0 || patterns_file == 0 || decisions_file == 0 || summary_file == 0) begin
      $display("error: cannot open the level, pattern, decision or summary file");
      $fatal(1);
    end

    // The first pattern is the one that reset leaves in memory B.
    read_pattern(patterns_file, patterns_path);
    levels_done = 0;
    while ($fscanf(levels_file, "%d %d\n", level, wait_clocks) == 2) begin
      if (wait_clocks < 0) begin
        $display("error: level %0d has a negative wait", level);
        $fatal(1);
      end

      // Memory B goes on sending the last pattern while the new one is written. The comparator
      // decides at every STROBE, on AIN of the tone's own instant.
      level_start = clock;
      window_start = clock + WRITE_CLOCKS + wait_clocks;
      window_start += (STROBE_CLOCKS - window_start % STROBE_CLOCKS) % STROBE_CLOCKS;
      for (int n = 0; n < WRITE_CLOCKS; n++)
        tick((clock - window_start) / STROBE_CLOCKS, -1);
      read_pattern(patterns_file, patterns_path);
      while (clock < window_start)
        tick((clock - window_start) / STROBE_CLOCKS, -1);

      // WINDOW
      for (int pass = 0; pass < PASSES; pass++) begin
        vdc_sum[pass] = 0.0;
        vdc_low[pass] = 1e9;
        vdc_high[pass] = -1e9;
      end
      for (int sample = 0; sample < window; sample++) begin
        tick(sample, sample);
        repeat (STROBE_CLOCKS - 1) tick(sample, -1);
      end
      #0.003;  // the last decision is kept 2 ps after its STROBE

      for (int pass = 0; pass < PASSES; pass++) begin
        $fwrite(decisions_file, "%0d %0d ", pass, level);
        for (int sample = 0; sample < window; sample++)
          $fwrite(decisions_file, "%0d", decision[pass][sample]);
        $fwrite(decisions_file, "\n");
        $fwrite(summary_file, "%0d %0d %0d %.12e %.12e %.12e\n", pass, level,
                window_start - level_start - WRITE_CLOCKS, vdc_sum[pass] / window, vdc_low[pass],
                vdc_high[pass]);
      end
      levels_done++;
    end
    if (!$feof(levels_file) || levels_done < 1) begin
      $display("error: %s holds a line that is not a level and a wait", levels_path);
      $fatal(1);
    end
    $fclose(levels_file);
    $fclose(patterns_file);
    $fclose(decisions_file);
    $fclose(summary_file);
    $display("levels = %0d", levels_done);
    $finish;
  end

endmodule
