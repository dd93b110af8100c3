// =================================================================================================
// model/pavsc_model_noise_tb.sv
// Long record of V_REF under per-period noise
// =================================================================================================

`timescale 1ns / 1ps

module pavsc_model_noise_tb;
  `include "pavsc_model_harness.svh"

  int code_arg = 15;
  int periods  = 3000;
  int skip     = 20;  // steady periods left out while the start-up's V_REF decays

  // ---- Steady refreshes -------------------------------------------------------------------------
  real   t_close;       // ns, s3 closed
  real   t_r = 0.0;     // s, s3 closed in the first steady period
  real   alpha = 0.0;
  real   z = 0.0;       // V, the first-order recursion run on the drawn samples
  int    steady = 0;    // steady refreshes seen
  int    n = 0;         // refreshes taken
  real   v0;            // V, first read taken, the sums are about it
  real   sum_v = 0.0, sum_vv = 0.0, sum_n = 0.0, sum_nn = 0.0, sum_z = 0.0, sum_zz = 0.0;
  string error = "";

  // Read V_REF 1 ns after s3 opens, because the model advances it at that event. dut.vn is the
  // sample drawn at this period's freeze.
  always @(s3) begin
    real closed, d;
    if (s3 === 1'b1) t_close = $realtime;
    if (s3 === 1'b0 && ready === 1'b1) begin
      closed = ($realtime - t_close) * 1.0e-9;
      if (steady == 0) begin
        t_r   = closed;
        alpha = 1.0 - $exp(-t_r / dut.tau_r);
      end
      if (closed > t_r + 1.0e-12 || closed < t_r - 1.0e-12)
        error = $sformatf("s3 closed %.3f us at %.3f us, %.3f us first", closed * 1.0e6,
                          $realtime * 1.0e-3, t_r * 1.0e6);
      if (boost !== 1'b0) error = $sformatf("BOOST in the refresh at %.3f us", $realtime * 1.0e-3);
      steady++;
      #1;
      z += alpha * (dut.vn - z);
      if (steady > skip && n < periods) begin
        if (n == 0) v0 = vref;
        d = vref - v0;
        sum_v  += d;
        sum_vv += d * d;
        sum_n  += dut.vn;
        sum_nn += dut.vn * dut.vn;
        sum_z  += z;
        sum_zz += z * z;
        n++;
        if (n == periods) report();
      end
    end else if (s3 === 1'b0) begin
      // the start-up's long refresh, V_REF follows OUT and its sample in full
      #1 z = dut.vn;
    end
  end

  // ---- Results ----------------------------------------------------------------------------------
  function automatic real rms(input real sum, input real sum_sq);
    return $sqrt(sum_sq / n - (sum / n) * (sum / n));
  endfunction

  task automatic report();
    real w, vref_rms, sample_rms, expected;
    w          = $sqrt(alpha / (2.0 - alpha));
    vref_rms   = rms(sum_v, sum_vv);
    sample_rms = rms(sum_n, sum_nn);
    expected   = w * sample_rms;
    $display("periods = %0d", n);
    $display("trim = %0d", trim);
    $display("t_r_us = %.6f", t_r * 1.0e6);
    $display("tau_r_us = %.6f", dut.tau_r * 1.0e6);
    $display("alpha = %.6f", alpha);
    $display("w = %.6f", w);
    $display("sample_mean_uv = %.4f", sum_n / n * 1.0e6);
    $display("sample_rms_uv = %.4f", sample_rms * 1.0e6);
    $display("vref_mean_v = %.9f", v0 + sum_v / n);
    $display("vref_rms_uv = %.4f", vref_rms * 1.0e6);
    $display("recursion_uv = %.4f", rms(sum_z, sum_zz) * 1.0e6);
    $display("expected_uv = %.4f", expected * 1.0e6);
    if (error != "") $display("error = %s", error);
    else if (!(expected > 0.0)) $display("error = no noise drawn, vn_rms = %g", dut.vn_rms);
    else $display("ratio = %.6f", vref_rms / expected);
    $finish;
  endtask

  // ---- Power-up as bench/top.inc, one code ------------------------------------------------------
  initial begin
    void'($value$plusargs("code=%d", code_arg));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("skip=%d", skip));
    power_up(code_arg);

    // calibration, sample and start-up take 156 clocks, then 50 a period
    #((200.0 + 50.0 * (skip + periods + 10)) * 1000.0);
    $display("error = %0d steady refreshes of %0d by %.3f us", steady, skip + periods,
             $realtime * 1.0e-3);
    $finish;
  end
endmodule
