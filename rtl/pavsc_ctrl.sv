// =================================================================================================
// rtl/pavsc_ctrl.sv
// Phase controller and offset-trim search
// =================================================================================================

`timescale 1ns / 1ps

module pavsc_ctrl (
    input  logic       clk,    // 1 MHz
    input  logic       rst_n,  // asynchronous, active low
    input  logic       en,     // asynchronous to clk
    input  logic [3:0] code,   // asynchronous to clk
    input  logic       cmp,    // asynchronous to clk
    output logic       az,
    output logic       en_bg,
    output logic       en_ota,
    output logic       boost,
    output logic       ramp,
    output logic       slow,
    output logic [4:0] s1,     // bit k: plate k, 1 = closed
    output logic [4:0] s4,     // bit k: plate k, 1 = closed
    output logic       s2,
    output logic       s5,
    output logic       s6,
    output logic       s3,
    output logic [4:0] trim,
    output logic       ready
);

  // ---- Phase lengths in clocks ------------------------------------------------------------------
  localparam int unsigned CalLen     = 47;
  localparam int unsigned SampleLen  = 16;
  localparam int unsigned StartupLen = 93;
  localparam int unsigned RampFirst  = 2;   // start-up slow ramp from here
  localparam int unsigned RampLast   = 63;  // 62 clocks, the cold PTAT sink takes up to 60 us
  localparam int unsigned BoostLast  = 75;  // OUT catches up with C_L at BOOST
  localparam int unsigned HoldLast   = 91;  // 16 clocks at normal bias, as in calibration
  localparam int unsigned PeriodLen  = 50;
  localparam int unsigned SleepFirst = 41;  // steady period's first sleep clock

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    CAL     = 3'd1,
    SAMPLE  = 3'd2,
    STARTUP = 3'd3,
    STEADY  = 3'd4,
    DOPEN   = 3'd5,
    DCLOSE  = 3'd6
  } state_t;

  // ---- Synchronisers ----------------------------------------------------------------------------
  // Take cmp through two flops, because the comparator's shifter may sit mid-swing at a decision
  // edge.
  logic [1:0] en_sync, cmp_sync;
  logic [3:0] code_m, code_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= 2'b00;
      cmp_sync <= 2'b00;
      code_m   <= 4'd0;
      code_s   <= 4'd0;
    end else begin
      en_sync  <= {en_sync[0], en};
      cmp_sync <= {cmp_sync[0], cmp};
      code_m   <= code;
      code_s   <= code_m;
    end
  end
  wire en_s  = en_sync[1];
  wire cmp_s = cmp_sync[1];

  // ---- State ------------------------------------------------------------------------------------
  // Keep the state binary through synthesis (no one-hot recoding), because the unused codes must
  // exist in the netlist for the default branch to take them back to IDLE.
  (* fsm_encoding = "none" *) state_t state_q;
  state_t     state_d;
  logic [6:0] cnt_q, cnt_d;
  logic [3:0] code_q, code_d;  // latched code
  logic [4:0] trim_d;

  // next outputs
  logic en_bg_d, en_ota_d, boost_d, ramp_d, slow_d, s2_d, s5_d, s6_d, s3_d, az_d, ready_d;
  logic [4:0] s1_d, s4_d;

  wire active = (state_q == CAL) || (state_q == SAMPLE) || (state_q == STARTUP) ||
                (state_q == STEADY);

  // trial bit set, {valid, b}
  function automatic logic [3:0] set_clock(input logic [6:0] c);
    case (c)
      7'd2:    set_clock = {1'b1, 3'd4};
      7'd11:   set_clock = {1'b1, 3'd3};
      7'd20:   set_clock = {1'b1, 3'd2};
      7'd29:   set_clock = {1'b1, 3'd1};
      7'd38:   set_clock = {1'b1, 3'd0};
      default: set_clock = 4'd0;
    endcase
  endfunction

  // trial bit decided at the end of the clock, {valid, b}
  function automatic logic [3:0] decide_clock(input logic [6:0] c);
    case (c)
      7'd10:   decide_clock = {1'b1, 3'd4};
      7'd19:   decide_clock = {1'b1, 3'd3};
      7'd28:   decide_clock = {1'b1, 3'd2};
      7'd37:   decide_clock = {1'b1, 3'd1};
      7'd46:   decide_clock = {1'b1, 3'd0};
      default: decide_clock = 4'd0;
    endcase
  endfunction

  logic       dec_v, set_v;  // decision at the coming edge, bit set in the next clock
  logic [2:0] dec_b, set_b;
  assign {dec_v, dec_b} = decide_clock(cnt_q);
  assign {set_v, set_b} = set_clock(cnt_d);

  // ---- Next state -------------------------------------------------------------------------------
  always_comb begin
    state_d = state_q;
    cnt_d   = cnt_q + 7'd1;
    code_d  = code_q;
    if (!en_s && active) begin
      // disable
      if (s3) state_d = DOPEN;
      else state_d = DCLOSE;
      cnt_d   = 7'd0;
    end else begin
      case (state_q)
        IDLE: begin
          cnt_d = 7'd0;
          if (en_s) begin
            state_d = CAL;
            code_d  = code_s;
          end
        end
        CAL:
          if (cnt_q == 7'(CalLen - 1)) begin
            state_d = SAMPLE;
            cnt_d   = 7'd0;
          end
        SAMPLE:
          if (cnt_q == 7'(SampleLen - 1)) begin
            state_d = STARTUP;
            cnt_d   = 7'd0;
          end
        STARTUP:
          if (cnt_q == 7'(StartupLen - 1)) begin
            state_d = STEADY;
            cnt_d   = 7'(SleepFirst);
          end
        STEADY:
          if (cnt_q >= 7'(SleepFirst) && code_s != code_q) begin
            // code change, taken in sleep
            state_d = SAMPLE;
            cnt_d   = 7'd0;
            code_d  = code_s;
          end else if (cnt_q == 7'(PeriodLen - 1)) begin
            cnt_d = 7'd0;
          end
        DOPEN: begin
          state_d = DCLOSE;
          cnt_d   = 7'd0;
        end
        default: begin  // DCLOSE and unused codes
          state_d = IDLE;
          cnt_d   = 7'd0;
        end
      endcase
    end
  end

  // ---- Trim search ------------------------------------------------------------------------------
  always_comb begin
    trim_d = trim;

    // decision, the trial bit kept on cmp = 1
    if (state_q == CAL && dec_v && !cmp_s) trim_d[dec_b] = 1'b0;

    // cleared at clocks 0-1, then a trial bit a step
    if (state_d == CAL) begin
      if (cnt_d < 7'd2) trim_d = 5'd0;
      else if (set_v) trim_d[set_b] = 1'b1;
    end
  end

  // ---- Output decode ----------------------------------------------------------------------------
  // Decode the outputs from the next state and count, because every output is a flop and must
  // change only on a clock edge, without glitches.
  always_comb begin
    logic [4:0] sel;
    sel = {code_d, 1'b1};  // next latched code, C_S0 always

    // idle values
    en_bg_d  = 1'b0;
    en_ota_d = 1'b0;
    boost_d  = 1'b0;
    ramp_d   = 1'b0;
    slow_d   = 1'b0;
    s1_d     = 5'b00000;
    s4_d     = 5'b11111;
    s2_d     = 1'b1;
    s5_d     = 1'b1;
    s6_d     = 1'b1;
    s3_d     = 1'b0;
    az_d     = 1'b0;
    ready_d  = 1'b0;

    case (state_d)
      CAL: begin  // OTA open loop on grounded inputs
        en_bg_d  = 1'b1;
        en_ota_d = 1'b1;
        s6_d     = 1'b0;
        s5_d     = 1'b0;
        az_d     = (cnt_d < 7'd2) || set_v;  // clocks 0-1, first clock of each step
      end
      SAMPLE: begin
        en_bg_d  = 1'b1;
        en_ota_d = (cnt_d >= 7'd13);              // on from 13
        s4_d     = ~sel;                          // selected open at 0
        s1_d     = (cnt_d >= 7'd1) ? sel : 5'd0;  // selected close at 1
        // Reset C_A with the OTA off, because a live OTA's current through s5 leaves C_A's plate
        // a few mV high, which goes 1:1 onto V_REF. Release OUT before X freezes, so that the
        // OTA has left its low rail.
        s6_d     = (cnt_d < 7'd12);               // opens at 12
        s5_d     = (cnt_d < 7'd14);               // opens at 14
      end
      STARTUP: begin
        en_ota_d = 1'b1;
        en_bg_d  = (cnt_d == 7'd0);                                      // off at 1
        s2_d     = 1'b0;                                                 // freeze at 0
        s5_d     = 1'b0;
        s6_d     = (cnt_d >= 7'd1);                                      // closes at 1
        s1_d     = (cnt_d == 7'd0) ? sel : 5'd0;                         // opens at 1
        s4_d     = (cnt_d > 7'(RampLast)) ? 5'b11111 : ~sel;             // closes at 64
        boost_d  = (cnt_d >= 7'd1) && (cnt_d <= 7'(BoostLast));          // 1-75
        s3_d     = (cnt_d >= 7'd1) && (cnt_d <= 7'(HoldLast));           // 1-91
        ramp_d   = (cnt_d >= 7'(RampFirst)) && (cnt_d <= 7'(RampLast));  // 2-63
        slow_d   = (cnt_d >= 7'(RampFirst)) && (cnt_d <= 7'(RampLast));  // 2-63
      end
      STEADY: begin
        ready_d  = 1'b1;
        en_bg_d  = (cnt_d <= 7'd17);                                  // wake 0-17
        en_ota_d = (cnt_d >= 7'd15) && (cnt_d <= 7'd40);              // 15-40
        s4_d     = (cnt_d <= 7'd36) ? ~sel : 5'b11111;                // closes at 37
        s1_d     = (cnt_d >= 7'd1) && (cnt_d <= 7'd17) ? sel : 5'd0;  // 1-17
        s6_d     = !((cnt_d >= 7'd14) && (cnt_d <= 7'd17));           // open 14-17
        s5_d     = !((cnt_d >= 7'd16) && (cnt_d <= 7'd40));           // open 16-40
        s2_d     = !((cnt_d >= 7'd17) && (cnt_d <= 7'd40));           // freeze at 17, sleep at 41
        // Sample for 17 clocks, because at -40 C the buffer slews C_S at its PTAT tail current and
        // settles only by clock 17. Start the ramp a clock after s6 closes, because the OTA must
        // leave its low rail first.
        ramp_d   = (cnt_d >= 7'd19) && (cnt_d <= 7'd36);              // 19-36
        // Refresh for two clocks only, because the hold then moves C_L a fifth of the way to OUT
        // a period, which averages the sampled noise; the OTA keeps the calibration's bias.
        s3_d     = (cnt_d >= 7'd38) && (cnt_d <= 7'd39);              // refresh 38-39
      end
      DOPEN: begin  // hold all, open s3
        en_bg_d  = en_bg;
        en_ota_d = en_ota;
        boost_d  = boost;
        ramp_d   = ramp;
        slow_d   = slow;
        s1_d     = s1;
        s4_d     = s4;
        s2_d     = s2;
        s5_d     = s5;
        s6_d     = s6;
        ready_d  = 1'b0;
      end
      DCLOSE: begin  // close s5 and s2, stop s1 and the ramp, hold s4
        en_bg_d  = en_bg;
        en_ota_d = en_ota;
        boost_d  = boost;
        s4_d     = s4;
        s6_d     = s6;
      end
      default: ;  // IDLE
    endcase
  end

  // ---- Registers --------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= IDLE;
      cnt_q   <= 7'd0;
      code_q  <= 4'd0;
      trim    <= 5'd0;
      en_bg   <= 1'b0;
      en_ota  <= 1'b0;
      boost   <= 1'b0;
      ramp    <= 1'b0;
      slow    <= 1'b0;
      s1      <= 5'b00000;
      s4      <= 5'b11111;
      s2      <= 1'b1;
      s5      <= 1'b1;
      s6      <= 1'b1;
      s3      <= 1'b0;
      az      <= 1'b0;
      ready   <= 1'b0;
    end else begin
      state_q <= state_d;
      cnt_q   <= cnt_d;
      code_q  <= code_d;
      trim    <= trim_d;
      en_bg   <= en_bg_d;
      en_ota  <= en_ota_d;
      boost   <= boost_d;
      ramp    <= ramp_d;
      slow    <= slow_d;
      s1      <= s1_d;
      s4      <= s4_d;
      s2      <= s2_d;
      s5      <= s5_d;
      s6      <= s6_d;
      s3      <= s3_d;
      az      <= az_d;
      ready   <= ready_d;
    end
  end

endmodule
