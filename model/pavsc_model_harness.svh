// =================================================================================================
// model/pavsc_model_harness.svh
// Controller, model, clock and power-up of the model benches
// =================================================================================================
// Included in the body of each model bench, so that their times follow bench/top.inc in one place.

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

  // power-up as bench/top.inc: reset released at 4.25 us, enable at 5.25 us
  task automatic power_up(input int code_arg);
    rst_n = 1'b0;
    en    = 1'b0;
    code  = 4'(code_arg);
    #4250 rst_n = 1'b1;
    #1000 en = 1'b1;
  endtask
