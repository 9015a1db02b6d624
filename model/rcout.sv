// RC pole into the converter's 2 pF, which is returned to VCM and tracks 500 ns at fclk/4.

module rcout_model (
  input  logic p2,
  input  real  v2,            // V2, held through the clock
  output real  sample,        // OUT at the converter's track edge in this clock
  output real  held,          // what the converter holds from its last track
  output logic hold_now       // high in the clock whose track edge starts a hold
);

  param_file file ();

  real r, c_out, c_adc, vcm, clock_s, edge_s;
  real sigma_out, sigma_adc;  // kT/C on OUT and on the converter, volts
  int  seed;
  int  clock_count;
  real out;
  bit  tracking;

  // PARAMETERS
  initial begin
    real boltzmann_t;
    wait (file.loaded);
    r       = file.get("r_out_ohm");
    c_out   = file.get("c_out_f");
    c_adc   = file.get("c_adc_f");
    vcm     = file.get("vcm");
    clock_s = file.get("clock_s");
    edge_s  = file.get("track_edge_s");
    if (!(edge_s > 0.0 && edge_s < clock_s)) begin
      $display("error: the track edge must lie inside the clock");
      $fatal(1);
    end

    // The kT/C noise is an estimate, from R's noise on OUT and the converter's own sampling
    boltzmann_t = file.thermal_energy();
    sigma_out = file.get("noise_scale") * $sqrt(boltzmann_t / c_out);
    sigma_adc = file.get("noise_scale") * $sqrt(boltzmann_t / c_adc);
    seed = $rtoi(file.get("seed")) + 4;

    clock_count = 0;
    out      = vcm;
    held     = vcm;
    sample   = vcm;
    hold_now = 0;
    tracking = 0;
  end

  function automatic real gaussian(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic advance(input real time_s);
    real tau;
    tau = r * (c_out + (tracking ? c_adc : 0.0));
    out = v2 + (out - v2) * $exp(-time_s / tau);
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
        out = (c_out * out + c_adc * (vcm + gaussian(sigma_adc))) / (c_out + c_adc);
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
