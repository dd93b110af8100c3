// pavsc_model_tb: the controller (rtl/pavsc_ctrl.sv) driving the real-number model of the analog
// part, as the whole-circuit benches drive the transistors (bench/top.inc): a 1 MHz clock whose
// first rising edge is at 0.5 us, reset released at 3 us, enable at 5 us, one code throughout.
//
// Plusargs: +code=N (0..15, default 15), +tstop_us=T (run length, default 266), and any of the
// model's parameters (+vbg=1.19 +vos=-2e-3 ...; see model/pavsc_model.sv).
// Prints at every opening of s3 'refresh t_us=<t> vref=<V>', then 'trim = N' (the trim the search
// found) and 'vref_settled = <V>', the last refresh read (0 if s3 never opened).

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

  // 1 MHz: rising edges at 0.5 us, 1.5 us, ...
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  int  code_arg = 15;
  real tstop_us = 266.0;
  real last_read = 0.0;

  // a refresh read: V_REF as s3 opens from closed (the model advances it at that event; read
  // 1 ns later)
  logic s3_was = 1'b0;
  always @(s3) begin
    if (s3_was === 1'b1 && s3 === 1'b0) begin
      #1;
      last_read = vref;
      $display("refresh t_us=%.3f vref=%.9f", $realtime * 1.0e-3, vref);
    end
    s3_was = s3;
  end

  initial begin
    void'($value$plusargs("code=%d", code_arg));
    void'($value$plusargs("tstop_us=%f", tstop_us));
    rst_n = 1'b0;
    en    = 1'b0;
    code  = 4'(code_arg);
    #3000 rst_n = 1'b1;
    #2000 en = 1'b1;
    #(tstop_us * 1000.0 - 5000.0);
    $display("trim = %0d", trim);
    $display("vref_settled = %.9f", last_read);
    $finish;
  end
endmodule
