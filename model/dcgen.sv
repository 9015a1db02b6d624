// Two-stage RC ladder of the DC level generator, fed from VREFP or VREFN as DCBIT commands.

`timescale 1ns / 1ps

module dcgen_model #(
  parameter int PASS = -1     // the parameter file's index, where there are several
) (
  input  logic dc_bit,        // DCBIT, retimed by the logic, which SW follows
  input  logic strobe,        // the comparator takes VDC as it rises
  output real  vdc
);

  param_file #(.INDEX(PASS)) file ();

  real vrefp, vrefn;
  real tau1, tau2, tau21;     // R1 C1, R2 C2 and R2 C1
  real edge_step;             // MID's jump at each edge of SW, the charge that an edge leaves
  real m11, m12, m21, m22, l1, l2;
  real sw, mid, last_s;

  // PARAMETERS
  initial begin
    wait (file.loaded);
    vrefp = file.get("vrefp");
    vrefn = file.get("vrefn");
    tau1  = file.get("dcgen.tau1_s");
    tau2  = file.get("dcgen.tau2_s");
    tau21 = file.get("dcgen.tau21_s");
    edge_step = file.get("dcgen.edge_step_v");
    if (!(tau1 > 0.0 && tau2 > 0.0 && tau21 > 0.0)) begin
      $display("error: the ladder needs positive time constants");
      $fatal(1);
    end

    // With SW constant, the deviations d = (MID, VDC) - SW obey d' = M d.
    m11 = -(1.0 / tau1 + 1.0 / tau21);
    m12 = 1.0 / tau21;
    m21 = 1.0 / tau2;
    m22 = -1.0 / tau2;
    l1 = (m11 + m22) / 2.0 + $sqrt((m11 - m22) * (m11 - m22) / 4.0 + m12 * m21);
    l2 = (m11 + m22) / 2.0 - $sqrt((m11 - m22) * (m11 - m22) / 4.0 + m12 * m21);

    // Memory B leaves reset on k = 512, so the ladder starts at the middle of the references.
    sw     = vrefn;
    mid    = (vrefp + vrefn) / 2.0;
    vdc    = mid;
    last_s = 0.0;
  end

  // LADDER OVER AN INTERVAL
  // exp(M t) of a 2 x 2 matrix with real eigenvalues l1, l2 is ((l1 e2 - l2 e1) I + (e1 - e2) M)
  // / (l1 - l2).
  task advance(input real now_s);
    real e1, e2, a, b, d_mid, d_out;
    e1 = $exp(l1 * (now_s - last_s));
    e2 = $exp(l2 * (now_s - last_s));
    a = (l1 * e2 - l2 * e1) / (l1 - l2);
    b = (e1 - e2) / (l1 - l2);
    d_mid = mid - sw;
    d_out = vdc - sw;
    mid = sw + (a + b * m11) * d_mid + b * m12 * d_out;
    vdc = sw + b * m21 * d_mid + (a + b * m22) * d_out;
    last_s = now_s;
  endtask

  // EDGES
  // SW holds between its edges, so the ladder is brought forward only at an edge or a STROBE.
  always @(dc_bit) begin
    advance($realtime * 1e-9);
    sw = dc_bit ? vrefp : vrefn;
    mid = mid + edge_step;
  end

  always @(posedge strobe)
    advance($realtime * 1e-9);

endmodule
