// =================================================================================================
// model/pavsc_model_tb.sv
// Controller driving the model from power-up
// =================================================================================================

`timescale 1ns / 1ps

module pavsc_model_tb;
  `include "pavsc_model_harness.svh"

  int  code_arg  = 15;
  real tstop_us  = 264.0;
  real last_read = 0.0;

  // Read V_REF 1 ns after s3 opens, because the model advances it at that event.
  logic s3_was = 1'b0;
  always @(s3) begin
    if (s3_was === 1'b1 && s3 === 1'b0) begin
      #1;
      last_read = vref;
      $display("refresh t_us=%.3f vref=%.9f", $realtime * 1.0e-3, vref);
    end
    s3_was = s3;
  end

  // power-up as bench/top.inc, one code
  initial begin
    void'($value$plusargs("code=%d", code_arg));
    void'($value$plusargs("tstop_us=%f", tstop_us));
    power_up(code_arg);
    #(tstop_us * 1000.0 - 5250.0);
    $display("trim = %0d", trim);
    $display("vref_settled = %.9f", last_read);
    $finish;
  end
endmodule
