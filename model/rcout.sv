// Two-stage RC ladder into the converter's 2 pF, which is returned to VCM and tracks 500 ns at fclk/4.

module rcout_model (
  input  logic p2,
  input  real  v2,            // V2, held through the clock
  output real  sample,        // OUT at the converter's track edge in this clock
  output real  held,          // what the converter holds from its last track
  output logic hold_now       // high in the clock whose track edge starts a hold
);

  param_file file ();

  real r1, c1, r2, c2, c_adc, vcm, clock_s, edge_s;
  real sigma_out, sigma_adc;  // kT/C on OUT and on the converter, volts
  int  seed;
  int  clock_count;
  real mid, out;
  bit  tracking;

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

  // LADDER OVER ONE INTERVAL
  // With V2 constant, the deviations d = (mid, out) - v2 obey d' = M d. exp(M t) of a 2 x 2
  // matrix with real eigenvalues l1, l2 is ((l1 e2 - l2 e1) I + (e1 - e2) M) / (l1 - l2).
  task automatic advance(input real time_s);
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
    d_mid = mid - v2;
    d_out = out - v2;
    mid = v2 + (a + b * m11) * d_mid + b * m12 * d_out;
    out = v2 + b * m21 * d_mid + (a + b * m22) * d_out;
  endtask

  // ONE CLOCK
  // Track edges fall edge_s into the clock: a track starts in every fourth clock and ends two
  // clocks later. Reset has returned the converter to VCM before the track starts, so the
  // track shares OUT's charge with a capacitor at VCM.
  always @(negedge p2) begin
    advance(edge_s);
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
    advance(clock_s - edge_s);
    clock_count++;
  end

endmodule
