// Sampled comparator: at each STROBE, CMP goes high when AIN stands above its threshold at VDC.

`timescale 1ns / 1ps

module cmp_model #(
  parameter int PASS = -1     // the parameter file's index, where there are several
) (
  input  logic strobe,
  input  real  ain,
  input  real  vdc,
  output logic cmp
);

  localparam int MAX_TRIPS = 16;

  param_file #(.INDEX(PASS)) file ();

  real vcm, ain_gain, hysteresis, sigma;
  int  trips, seed;
  real trip_level[MAX_TRIPS], trip_error[MAX_TRIPS];  // AIN, and the trip point less the ideal threshold

  // PARAMETERS
  initial begin
    wait (file.loaded);
    vcm        = file.get("vcm");
    ain_gain   = file.get("cmp.ain_gain");
    hysteresis = file.get("cmp.hysteresis_v");
    sigma      = file.get("noise_scale") * file.get("cmp.noise_v");
    seed       = $rtoi(file.get("seed")) + 7;
    if (!(ain_gain > 0.0 && hysteresis >= 0.0 && sigma >= 0.0)) begin
      $display("error: the comparator needs a positive gain and no negative hysteresis or noise");
      $fatal(1);
    end
    trips = file.rows("cmp.trip");
    if (trips < 2 || trips > MAX_TRIPS) begin
      $display("error: cmp.trip has %0d rows, need 2 to %0d", trips, MAX_TRIPS);
      $fatal(1);
    end
    for (int k = 0; k < trips; k++) begin
      trip_level[k] = file.column("cmp.trip", k, 0);
      trip_error[k] = file.column("cmp.trip", k, 1);
      if (k > 0 && !(trip_level[k] > trip_level[k - 1])) begin
        $display("error: cmp.trip levels do not rise at row %0d", k);
        $fatal(1);
      end
    end
    cmp = 1'b0;
  end

  // Trip error at AIN, interpolated, and held at the end values beyond the table
  function automatic real trip(input real v);
    real fraction;
    if (v <= trip_level[0])
      return trip_error[0];
    for (int k = 1; k < trips; k++)
      if (v < trip_level[k]) begin
        fraction = (v - trip_level[k - 1]) / (trip_level[k] - trip_level[k - 1]);
        return (1.0 - fraction) * trip_error[k - 1] + fraction * trip_error[k];
      end
    return trip_error[trips - 1];
  endfunction

  // DECISION
  // The threshold is VCM + (VDC - VCM) / gain plus the trip error, moved by half the hysteresis
  // towards the last decision. The bench gives the hysteresis's size only, so its sign is taken
  // as a latch that favours its last state. VDC is read a picosecond after STROBE, once the
  // ladder has been brought to the same instant.
  always @(posedge strobe) begin
    real threshold;
    #0.001;
    threshold = vcm + (vdc - vcm) / ain_gain + trip(ain) + (cmp ? -hysteresis : hysteresis) / 2.0;
    cmp = ain + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 > threshold;
  end

endmodule
