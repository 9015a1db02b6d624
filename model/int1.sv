// First integrator, with C_A's bottom plate on V1, damping C_d and the offset stored on S in P1.

module int1_model (
  input  logic p1,
  input  logic p2,
  input  real  level,         // DL from the DAC in P1
  input  real  v2,            // V2 that C_fb takes in P2
  output real  v1             // V1 at the end of P2
);

  param_file file ();
  ota_model #(.NAME("ota1")) amplifier ();

  real c_a, c_dac, c_fb, c_d, c_s, c_total;
  real vcm, phase_s;
  real sigma_p1, sigma_p2;     // charge noise on S in each phase, coulombs
  int  seed;

  real held;                   // C_A's charge on the S plate while Y floats
  real start;                  // V1 and S in P1, with the amplifier in unity feedback
  real packet;                 // charge on S at the end of P1
  real summing;                // S at the end of P2

  // PARAMETERS
  initial begin
    real unit, boltzmann_t;
    wait (file.loaded && amplifier.ready);
    unit    = file.get("unit_cap_f");
    c_a     = file.get("c_a_units") * unit;
    c_dac   = file.get("c_dac_units") * unit;
    c_fb    = file.get("c_fb_units") * unit;
    c_d     = file.get("c_d_units") * unit;
    c_s     = file.get("int1.c_s_par_f");
    c_total = c_a + c_dac + c_fb + c_d + c_s;
    vcm     = file.get("vcm");
    phase_s = file.get("phase_s");

    // The kT/C noise is an estimate. Every capacitor that a switch leaves on S gets kT C of
    // charge. P1 opens the offset switch on the whole node and takes F and D to VCM, and P2 opens
    // Y on C_A and returns F and D to V2 and V1. C_dac's own noise is in the DAC's level.
    boltzmann_t = file.thermal_energy();
    sigma_p1 = file.get("noise_scale") * $sqrt(boltzmann_t * (c_total + c_fb + c_d));
    sigma_p2 = file.get("noise_scale") * $sqrt(boltzmann_t * (c_a + c_fb + c_d));
    seed     = $rtoi(file.get("seed")) + 2;

    start   = vcm;
    summing = vcm;
    held    = 0.0;
    v1      = vcm;
  end

  function automatic real noise(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // P1 OFFSET SAMPLING
  // S and V1 settle where V1 = VCM - error(V1). Y floats, so C_A keeps the charge of the last P2.
  always @(negedge p1) begin
    real v, change;
    v = start;
    for (int step = 0; step < 50; step++) begin
      change = (v - vcm + amplifier.input_error(v)) / (1.0 + amplifier.slope(v));
      v = v - change;
      if (change < 1e-13 && change > -1e-13)
        break;
    end
    start  = v;
    packet = held + c_dac * (start - level) + (c_fb + c_d) * (start - vcm) + c_s * start
             + noise(sigma_p1);
  end

  // P2 CHARGE TRANSFER
  // Solve c_total * S - (c_a + c_d) * V1 - c_dac * VCM - c_fb * V2 = packet with
  // S = VCM - error(V1), then settle V1 from its P1 level and read S back from the charge.
  always @(negedge p2) begin
    real v, change, residual, target, settled;
    v = v1;
    for (int step = 0; step < 50; step++) begin
      residual = c_total * (vcm - amplifier.input_error(v)) - (c_a + c_d) * v - c_dac * vcm
                 - c_fb * v2 - packet;
      change = residual / (-c_total * amplifier.slope(v) - (c_a + c_d));
      v = v - change;
      if (change < 1e-13 && change > -1e-13)
        break;
    end
    target  = v;
    settled = amplifier.settle(start, target, phase_s);
    summing = (packet + (c_a + c_d) * settled + c_dac * vcm + c_fb * v2) / c_total;
    held    = c_a * (summing - settled) + noise(sigma_p2);
    v1      = settled;
  end

endmodule
