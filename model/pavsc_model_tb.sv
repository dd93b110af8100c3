// =================================================================================================
// model/pavsc_model_tb.sv
// Controller driving the model from power-up
// =================================================================================================

`timescale 1ns / 1ps

module pavsc_model_tb;
  logic clk = 1'b0, rst_n, en;
  logic [3:0] code;
  logic cmp, az, en_bg, en_ota, boost, ramp, slow, s2, s5, s6, s3, ready;
  logic [4:0] s1, s4, trim;
  real vref, out, x, vb;

  pavsc_ctrl ctrl (.clk, .rst_n, .en, .code, .cmp, .az, .en_bg, .en_ota, .boost, .ramp, .slow,
                   .s1, .s4, .s2, .s5, .s6, .s3, .trim, .ready);
  pavsc_model dut (.en_bg, .en_ota, .boost, .ramp, .slow, .s1, .s4, .s2, .s5, .s6, .s3,
                   .t(trim), .az, .cmp, .vref, .out, .x, .vb);

  // 1 MHz, first rising edge at 3.5 us
  initial begin
    #3500;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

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
    rst_n = 1'b0;
    en    = 1'b0;
    code  = 4'(code_arg);
    #4250 rst_n = 1'b1;
    #1000 en = 1'b1;
    #(tstop_us * 1000.0 - 5250.0);
    $display("trim = %0d", trim);
    $display("vref_settled = %.9f", last_read);
    $finish;
  end
endmodule
