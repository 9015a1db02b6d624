// Two-stage RC ladder into the converter's 2 pF, which is returned to VCM and tracks 500 ns at fclk/4.

module rcout_model (
  input  logic p2,
  input  real  v2,            // V2, held through the clock
  output real  sample,        // OUT at the converter's track edge in this clock
  output real  held,          // what the converter holds from its last track
  output logic hold_now       // high in the clock whose track edge starts a hold
);

  localparam int MAX_SEGMENTS = 32;
  localparam int MAX_LEVELS = 64;

  param_file file ();

  real r1, c1, r2, c2, c_adc, vcm, clock_s, edge_s, p2_width_s;
  real sigma_out, sigma_adc;  // kT/C on OUT and on the converter, volts
  int  seed;
  int  clock_count;
  real mid, out;
  bit  tracking;

  // V2's jump at P2, as a mean deviation in each interval from the start of P2 to the next
  int  segments, levels;
  real segment_start[MAX_SEGMENTS], segment_stop[MAX_SEGMENTS];
  real jump_level[MAX_LEVELS];
  real jump[MAX_SEGMENTS][MAX_LEVELS];

  // PARAMETERS
  initial begin
    real boltzmann_t;
    wait (file.loaded);
    r1      = file.get("r1_ohm");
    c1      = file.get("c1_f");
    r2      = file.get("r2_ohm");
    c2      = file.get("c2_f");
    c_adc   = file.get("c_adc_f");
    vcm     = file.get("vcm");
    clock_s = file.get("clock_s");
    edge_s  = file.get("track_edge_s");
    p2_width_s = file.get("p2_width_s");
    if (!(p2_width_s > 0.0 && p2_width_s + edge_s < clock_s)) begin
      $display("error: P2 and the track edge must fit inside the clock");
      $fatal(1);
    end
    if (!(edge_s > 0.0 && edge_s < clock_s)) begin
      $display("error: the track edge must lie inside the clock");
      $fatal(1);
    end
    if (!(r1 > 0.0 && c1 > 0.0 && r2 > 0.0 && c2 > 0.0)) begin
      $display("error: the RC ladder needs positive resistors and capacitors");
      $fatal(1);
    end

    // The kT/C noise is an estimate: the ladder's resistors leave kT/C2 on OUT, and the
    // converter adds its own sampling
    boltzmann_t = file.thermal_energy();
    sigma_out = file.get("noise_scale") * $sqrt(boltzmann_t / c2);
    sigma_adc = file.get("noise_scale") * $sqrt(boltzmann_t / c_adc);
    seed = $rtoi(file.get("seed")) + 4;

    read_jump();

    clock_count = 0;
    mid      = vcm;
    out      = vcm;
    held     = vcm;
    sample   = vcm;
    hold_now = 0;
    tracking = 0;
  end

  function automatic real gaussian(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // JUMP TABLES
  task automatic read_jump();
    string name;
    segments = file.rows("v2_jump.segments");
    if (segments < 1 || segments > MAX_SEGMENTS) begin
      $display("error: v2_jump.segments has %0d rows, need 1 to %0d", segments, MAX_SEGMENTS);
      $fatal(1);
    end
    for (int k = 0; k < segments; k++) begin
      segment_start[k] = file.column("v2_jump.segments", k, 0);
      segment_stop[k]  = file.column("v2_jump.segments", k, 1);
      if (!(segment_stop[k] > segment_start[k]) || (k == 0 && segment_start[k] != 0.0)
          || (k > 0 && segment_start[k] != segment_stop[k - 1])) begin
        $display("error: v2_jump.segments row %0d does not follow on from the last", k);
        $fatal(1);
      end
    end
    if (segment_stop[segments - 1] != clock_s) begin
      $display("error: v2_jump.segments must end one clock after the start of P2");
      $fatal(1);
    end
    for (int k = 0; k < segments; k++) begin
      name = $sformatf("v2_jump.%0d", k + 1);
      if (k == 0)
        levels = file.rows(name);
      if (file.rows(name) != levels || levels < 2 || levels > MAX_LEVELS) begin
        $display("error: %s has %0d rows, need 2 to %0d and as many as v2_jump.1", name,
                 file.rows(name), MAX_LEVELS);
        $fatal(1);
      end
      for (int j = 0; j < levels; j++) begin
        if (k == 0)
          jump_level[j] = file.column(name, j, 0);
        else if (file.column(name, j, 0) != jump_level[j]) begin
          $display("error: %s row %0d is not at the level of v2_jump.1", name, j);
          $fatal(1);
        end
        jump[k][j] = file.column(name, j, 1);
        if (j > 0 && !(jump_level[j] > jump_level[j - 1])) begin
          $display("error: %s levels do not rise at row %0d", name, j);
          $fatal(1);
        end
      end
    end
  endtask

  // Mean deviation of V2 in interval k at level v, held at the edge value beyond the table
  function automatic real deviation(input int k, input real v);
    real fraction;
    if (v <= jump_level[0])
      return jump[k][0];
    if (v >= jump_level[levels - 1])
      return jump[k][levels - 1];
    for (int j = 1; j < levels; j++)
      if (v < jump_level[j]) begin
        fraction = (v - jump_level[j - 1]) / (jump_level[j] - jump_level[j - 1]);
        return (1.0 - fraction) * jump[k][j - 1] + fraction * jump[k][j];
      end
    return jump[k][levels - 1];
  endfunction

  // LADDER OVER ONE INTERVAL
  // With V2 constant, the deviations d = (mid, out) - v2 obey d' = M d. exp(M t) of a 2 x 2
  // matrix with real eigenvalues l1, l2 is ((l1 e2 - l2 e1) I + (e1 - e2) M) / (l1 - l2).
  task automatic advance(input real time_s, input real source);
    real c_end, m11, m12, m21, m22, trace, det, root, l1, l2, e1, e2, a, b, d_mid, d_out;
    c_end = c2 + (tracking ? c_adc : 0.0);
    m11 = -(1.0 / r1 + 1.0 / r2) / c1;
    m12 = 1.0 / (r2 * c1);
    m21 = 1.0 / (r2 * c_end);
    m22 = -1.0 / (r2 * c_end);
    trace = m11 + m22;
    det = m11 * m22 - m12 * m21;
    root = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + root;
    l2 = trace / 2.0 - root;
    e1 = $exp(l1 * time_s);
    e2 = $exp(l2 * time_s);
    a = (l1 * e2 - l2 * e1) / (l1 - l2);
    b = (e1 - e2) / (l1 - l2);
    d_mid = mid - source;
    d_out = out - source;
    mid = source + (a + b * m11) * d_mid + b * m12 * d_out;
    out = source + b * m21 * d_mid + (a + b * m22) * d_out;
  endtask

  // From one instant to another after the end of P2, with V2 at its level plus its deviation
  // in each interval. An instant u after the end of P2 lies u + p2_width_s after the start of
  // that P2, or after the start of the next once that has begun. The next P2's jump takes this
  // one's level, from which it differs by a few millivolts.
  task automatic advance_jump(input real from_s, input real to_s);
    real now, since, stop;
    int k;
    now = from_s;
    k = 0;
    while (now < to_s) begin
      since = now + p2_width_s;
      if (since >= clock_s)
        since = since - clock_s;
      while (k < segments - 1 && since >= segment_stop[k])
        k++;
      while (k > 0 && since < segment_start[k])
        k--;
      stop = now + segment_stop[k] - since;
      if (stop > to_s)
        stop = to_s;
      if (!(stop > now))
        stop = now + 1e-15;
      advance(stop - now, v2 + deviation(k, v2));
      now = stop;
    end
  endtask

  // ONE CLOCK
  // Track edges fall edge_s into the clock: a track starts in every fourth clock and ends two
  // clocks later. Reset has returned the converter to VCM before the track starts, so the
  // track shares OUT's charge with a capacitor at VCM.
  always @(negedge p2) begin
    advance_jump(0.0, edge_s);
    sample   = out + gaussian(sigma_out);
    hold_now = 0;
    case (clock_count % 4)
      0: begin
        out = (c2 * out + c_adc * (vcm + gaussian(sigma_adc))) / (c2 + c_adc);
        tracking = 1;
      end
      2: begin
        held = out + gaussian(sigma_adc);
        tracking = 0;
        hold_now = 1;
      end
      default: ;
    endcase
    advance_jump(edge_s, clock_s);
    clock_count++;
  end

endmodule
