// Amplifier of one integrator, with its static input error and its settling in a phase.

module ota_model #(
  parameter string NAME = "ota1"
);

  localparam int MAX_POINTS = 1024;

  param_file file ();

  real vcm;
  real offset;                     // input error at VCM, volts
  real tau;                        // closed-loop time constant with switches, seconds
  real slew_up, slew_down;         // volts per second
  real level   [MAX_POINTS];       // output level of each gain point
  real gain    [MAX_POINTS];
  real integral[MAX_POINTS];       // integral of 1/gain from the first level
  real integral_vcm;
  real spacing;                    // gain points lie on a uniform grid of output levels
  int  points;
  bit  ready = 0;

  // PARAMETERS
  initial begin
    wait (file.loaded);
    vcm       = file.get("vcm");
    offset    = file.get({NAME, ".offset_v"});
    tau       = file.get({NAME, ".tau_s"});
    slew_up   = file.get({NAME, ".slew_up_vps"});
    slew_down = file.get({NAME, ".slew_down_vps"});
    points    = file.rows({NAME, ".gain"});
    if (points < 2 || points > MAX_POINTS) begin
      $display("error: %s.gain has %0d points, need 2 to %0d", NAME, points, MAX_POINTS);
      $fatal(1);
    end
    if (!(tau >= 0.0) || !(slew_up > 0.0) || !(slew_down > 0.0)) begin
      $display("error: %s needs tau >= 0 and positive slew rates", NAME);
      $fatal(1);
    end
    for (int k = 0; k < points; k++) begin
      level[k] = file.column({NAME, ".gain"}, k, 0);
      gain[k]  = file.column({NAME, ".gain"}, k, 1);
      if (!(gain[k] > 0.0) || (k > 0 && !(level[k] > level[k - 1]))) begin
        $display("error: %s.gain row %0d is not a positive gain at a rising level", NAME, k);
        $fatal(1);
      end
    end

    spacing = (level[points - 1] - level[0]) / (points - 1);
    for (int k = 1; k < points; k++)
      if ((level[k] - level[k - 1] - spacing) > 1e-6 * spacing
          || (level[k] - level[k - 1] - spacing) < -1e-6 * spacing) begin
        $display("error: %s.gain levels are not evenly spaced at row %0d", NAME, k);
        $fatal(1);
      end

    integral[0] = 0.0;
    for (int k = 1; k < points; k++)
      integral[k] = integral[k - 1]
                    + 0.5 * (1.0 / gain[k] + 1.0 / gain[k - 1]) * (level[k] - level[k - 1]);
    integral_vcm = cumulative(vcm);
    ready = 1;
  end

  // LOOKUP
  // Beyond the table the edge gain holds.
  function automatic int segment(input real v);
    int k;
    k = $rtoi((v - level[0]) / spacing);
    if (k < 0)
      return 0;
    if (k > points - 2)
      return points - 2;
    return k;
  endfunction

  function automatic real cumulative(input real v);
    int k;
    if (v <= level[0])
      return (v - level[0]) / gain[0];
    if (v >= level[points - 1])
      return integral[points - 1] + (v - level[points - 1]) / gain[points - 1];
    k = segment(v);
    return integral[k] + (v - level[k]) / spacing * (integral[k + 1] - integral[k]);
  endfunction

  // Derivative of the input error with output level, 1/gain.
  function automatic real slope(input real v);
    int k;
    real fraction;
    if (v <= level[0])
      return 1.0 / gain[0];
    if (v >= level[points - 1])
      return 1.0 / gain[points - 1];
    k = segment(v);
    fraction = (v - level[k]) / spacing;
    return (1.0 - fraction) / gain[k] + fraction / gain[k + 1];
  endfunction

  // STATIC ERROR
  // VCM less the summing node for an output level v, the DC transfer of the inverting sweep.
  function automatic real input_error(input real v);
    return offset + cumulative(v) - integral_vcm;
  endfunction

  // SETTLING
  // Linear slew until the remaining step is slew * tau, then a single exponential.
  function automatic real settle(input real start, input real target, input real time_s);
    real step, size, rate, knee, slewing;
    step = target - start;
    size = step < 0.0 ? -step : step;
    rate = step < 0.0 ? slew_down : slew_up;
    if (size == 0.0)
      return target;
    if (tau <= 0.0)
      return size <= rate * time_s ? target : start + (step < 0.0 ? -1.0 : 1.0) * rate * time_s;
    knee = rate * tau;
    if (size <= knee)
      return target - step * $exp(-time_s / tau);
    slewing = (size - knee) / rate;
    if (time_s <= slewing)
      return start + (step < 0.0 ? -1.0 : 1.0) * rate * time_s;
    return target - (step < 0.0 ? -1.0 : 1.0) * knee * $exp(-(time_s - slewing) / tau);
  endfunction

endmodule
