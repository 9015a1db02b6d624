// One-bit switched-capacitor DAC, giving the reference level that C_dac samples in P1.

module dac_model (
  input  logic p1,
  input  logic bit_in,        // high for the +2 level
  output real  level          // DL at the end of P1
);

  param_file file ();

  real vrefp, vrefn, sigma;
  int  seed;

  initial begin
    real boltzmann_t;
    wait (file.loaded);
    vrefp = file.get("vrefp");
    vrefn = file.get("vrefn");
    boltzmann_t = file.thermal_energy();
    // The kT/C noise of C_dac in both phases is an estimate, taken as a white voltage
    sigma = file.get("noise_scale") * $sqrt(2.0 * boltzmann_t / (file.get("c_dac_units") * file.get("unit_cap_f")));
    seed  = $rtoi(file.get("seed")) + 1;
    level = vrefn;
  end

  always @(posedge p1)
    level = (bit_in ? vrefp : vrefn) + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

endmodule
