// Second integrator, whose C_in2 samples V1 in P2 and delivers its charge to C_B in P1.

module int2_model (
  input  logic p2,
  input  real  v1,            // V1 at the end of the last P2
  output real  v2             // V2 at the end of P2, held through the clock
);

  param_file file ();
  ota_model #(.NAME("ota2")) amplifier ();

  real c_b, c_in, c_s;
  real vcm, phase_s;
  real sigma;                 // charge noise of C_in2 per clock, coulombs
  int  seed;

  real summing;               // S2 at the end of P2

  // PARAMETERS
  initial begin
    real unit, boltzmann_t;
    wait (file.loaded && amplifier.ready);
    unit    = file.get("unit_cap_f");
    c_b     = file.get("c_b_units") * unit;
    c_in    = file.get("c_in2_units") * unit;
    c_s     = file.get("int2.c_s_par_f");
    vcm     = file.get("vcm");
    phase_s = file.get("phase_s");

    // The kT/C noise is an estimate, from C_in2 sampled on V1 in P2 and on VCM in P1.
    boltzmann_t = file.thermal_energy();
    sigma = file.get("noise_scale") * $sqrt(2.0 * boltzmann_t * c_in);
    seed  = $rtoi(file.get("seed")) + 3;

    summing = vcm;
    v2      = vcm;
  end

  // Output level at which (c_b + c_extra) * S - c_b * V2 = charge, with S = VCM - error(V2).
  function automatic real level_for(input real charge, input real c_extra, input real guess);
    real v, change, residual;
    v = guess;
    for (int step = 0; step < 50; step++) begin
      residual = (c_b + c_extra) * (vcm - amplifier.input_error(v)) - c_b * v - charge;
      change = residual / (-(c_b + c_extra) * amplifier.slope(v) - c_b);
      v = v - change;
      if (change < 1e-13 && change > -1e-13)
        break;
    end
    return v;
  endfunction

  // Both phases are taken at the start of P2, between the V1 that int1 left at the end of the
  // last P2 and the V2 that int1 and the RC pole read at the end of this one.
  always @(posedge p2) begin
    real charge, target, settled;

    // P1 with R2 on S2 and C_in2's bottom plate at VCM
    charge  = c_b * (summing - v2) + c_s * summing + c_in * (vcm - v1)
              + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    target  = level_for(charge + c_in * vcm, c_in + c_s, v2);
    settled = amplifier.settle(v2, target, phase_s);
    summing = (charge + c_b * settled + c_in * vcm) / (c_b + c_in + c_s);

    // P2 with S2 floating on C_B, where the amplifier goes on settling V2
    charge  = c_b * (summing - settled) + c_s * summing;
    target  = level_for(charge, c_s, settled);
    v2      = amplifier.settle(settled, target, phase_s);
    summing = (charge + c_b * v2) / (c_b + c_s);
  end

endmodule
