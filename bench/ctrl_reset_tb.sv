// =================================================================================================
// bench/ctrl_reset_tb.sv
// Reset test of the controller for unknown outputs
// =================================================================================================

`timescale 1ns / 1ps

module ctrl_reset_tb;
  logic clk = 1'b0, rst_n = 1'b0, en, cmp;
  logic [3:0] code;
  logic az, en_bg, en_ota, boost, ramp, slow, s2, s5, s6, s3, ready;
  logic [4:0] s1, s4, trim;

  pavsc_ctrl dut (.clk, .rst_n, .en, .code, .cmp, .az, .en_bg, .en_ota, .boost, .ramp, .slow,
                  .s1, .s4, .s2, .s5, .s6, .s3, .trim, .ready);

  always #500 clk = ~clk;

  wire [25:0] outs = {az, en_bg, en_ota, boost, ramp, slow, s1, s4, s2, s5, s6, s3, trim, ready};
  // name of bit i of outs, counted from the top
  function automatic string name_of(input int i);
    string names = {"az en_bg en_ota boost ramp slow s1[4] s1[3] s1[2] s1[1] s1[0] ",
                    "s4[4] s4[3] s4[2] s4[1] s4[0] s2 s5 s6 s3 ",
                    "trim[4] trim[3] trim[2] trim[1] trim[0] ready"};
    int word = 0, start = 0;
    for (int k = 0; k <= names.len(); k++)
      if (k == names.len() || names[k] == " ") begin
        if (word == i) return names.substr(start, k - 1);
        word++;
        start = k + 1;
      end
    return "?";
  endfunction
  logic [25:0] seen_unknown = '0;
  int samples = 0;

  // unknown bits at each falling edge
  always @(negedge clk) begin
    samples++;
    for (int i = 0; i < 26; i++)
      if (outs[25 - i] !== 1'b0 && outs[25 - i] !== 1'b1) seen_unknown[25 - i] = 1'b1;
  end

  initial begin
    // reset alone, other inputs unknown
    en = 1'bx; code = 4'bx; cmp = 1'bx;
    #1;
    repeat (4) @(posedge clk);

    // released with en low
    en = 1'b0; code = 4'd0; cmp = 1'b0;
    #100 rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // enabled at code 15, cmp alternating
    en = 1'b1; code = 4'd15;
    repeat (300) begin
      @(posedge clk);
      cmp = ~cmp;
    end

    // report
    @(negedge clk);
    #1;
    for (int i = 0; i < 26; i++)
      if (seen_unknown[25 - i]) $display("unknown output: %s", name_of(i));
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end
endmodule
