// pavsc_ctrl: phase controller of the duty-cycled switched-capacitor reference.
//
// One module: a phase counter, a small state machine and the 5-bit offset-trim SAR.
// Clock 1 MHz; rst_n is the only asynchronous input (active low); en, code and cmp are
// asynchronous to clk. Every output is a flip-flop: the next values are decoded from the
// next state and counter, so an output changes only on a rising clock edge, without glitches.
// A switch signal 1 = closed. Bit k of s1/s4 is bottom plate k: k = 0 is C_S0 (always
// selected), k = 1..4 follow the latched code[k-1].
//
// Phases (clock numbers count from the first clock of the phase):
//   IDLE     reset or disabled: all off, s4 = all 1, s2 = s5 = s6 = 1. trim keeps its value
//            (it is cleared at the start of the next calibration and by rst_n).
//   CAL      47 clocks, OTA open loop on grounded inputs, s6 and s5 open: clocks 0-1 az = 1,
//            trim = 0; then for b = 4..0, 9 clocks each: first clock trim[b] = 1 with az = 1
//            (the comparator's first inverter holds OUT at its own trip point), then 8 clocks
//            with az = 0, OUT moving away from the trip point by the sign of the offset; at the
//            end of the 8th, cmp (through its two-flop synchroniser, so as it was 6 us after
//            the release) = 0 clears trim[b]. The OTA's calibration cell (on while s6 is open)
//            holds the search half an LSB off, so that it rounds instead of truncating.
//   SAMPLE   16 clocks: s4 of selected plates open at 0, their s1 close at 1; the OTA off
//            to 12 and on from 13; s6 opens at 12 and s5 at 14, as before a steady freeze.
//   Freeze   C_A is reset (s2, s5, s6 closed) while the OTA is off, so its bottom plate is at
//            0 V when s6 opens: with the OTA on, its output current through s5 had left OUT,
//            and C_A's plate, a few mV high, which went 1:1 onto V_REF (design review G3). OUT
//            is then released two clocks before X freezes (s2 opens), so the OTA leaves its
//            low rail first; s6 closes on the clock after the freeze, with the ramp.
//   STARTUP  93 clocks: 0 s2 = 0; 1 s1 = 0, en_bg = 0, s6 = 1, boost = 1, s3 = 1; 2-63 ramp, slow
//            (62 clocks: the slow ramp takes up to ~60 us at slow_cold, whose sink is PTAT);
//            64 s4 = all 1 (plates already at VSS); boost stays on to 75 while OUT catches up
//            with C_L (about 4 us a time constant at BOOST, 12 at normal bias); 76 boost = 0,
//            then s3 stays closed at normal bias for 16 clocks (the trim was found at normal
//            bias); 92 s3 = 0; then clock 42 (the first sleep clock) of STEADY, where s5 and s2
//            close.
//   STEADY   50 clocks, repeated (see the decode below); a code change is taken in 42-49.
//            0 wake (en_bg), 1 s1, 12 s6 = 0, 13 en_ota, 14 s5 = 0, 15 s2 = 0 (freeze),
//            16 s6 = 1, s1 = 0 and the bandgap and buffer off, 17 ramp (20 clocks, a clock
//            after s6 closes so that the OTA has left its low rail: the plates reach VSS in
//            ~17 us at slow_cold, then X settles), 37 s4, 38-40 s3 (refresh), 41 s3 open,
//            42 s5 = s2 = 1 and the OTA off (sleep).
//   DOPEN    disable with s3 closed: s3 opens first.
//   DCLOSE   s5 and s2 close (and s1, ramp, slow open), then IDLE.
// ready = 1 in STEADY only (0 while a code change reruns SAMPLE and STARTUP).

`timescale 1ns / 1ps

module pavsc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] code,
    input  logic       cmp,
    output logic       az,
    output logic       en_bg,
    output logic       en_ota,
    output logic       boost,
    output logic       ramp,
    output logic       slow,
    output logic [4:0] s1,
    output logic [4:0] s4,
    output logic       s2,
    output logic       s5,
    output logic       s6,
    output logic       s3,
    output logic [4:0] trim,
    output logic       ready
);

  // ---- phase lengths (clocks) ------------------------------------------------------------
  localparam int unsigned CalLen     = 47;
  localparam int unsigned SampleLen  = 16;
  localparam int unsigned StartupLen = 93;
  localparam int unsigned RampFirst  = 2;   // start-up: first clock of the slow ramp
  localparam int unsigned RampLast   = 63;  // start-up: last clock of the slow ramp
  localparam int unsigned BoostLast  = 75;  // start-up: BOOST released after this clock
  localparam int unsigned HoldLast   = 91;  // start-up: s3 opens after this clock
  localparam int unsigned PeriodLen  = 50;
  localparam int unsigned SleepFirst = 42;  // first sleep clock of a steady period

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    CAL     = 3'd1,
    SAMPLE  = 3'd2,
    STARTUP = 3'd3,
    STEADY  = 3'd4,
    DOPEN   = 3'd5,
    DCLOSE  = 3'd6
  } state_t;

  // ---- synchronisers for the asynchronous inputs -----------------------------------------
  // cmp comes from the comparator's shifter, which may sit mid-swing at a decision edge: two
  // flops, and the decision is taken on the second.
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

  // ---- state ----------------------------------------------------------------------------
  // Kept in its own binary code through synthesis (no one-hot re-encoding), so that the unused
  // codes exist in the netlist too and the decode's default branch takes them back to IDLE.
  (* fsm_encoding = "none" *) state_t state_q;
  state_t     state_d;
  logic [6:0] cnt_q, cnt_d;
  logic [3:0] code_q, code_d;  // latched code
  logic [4:0] trim_d;

  // Output vector (registered): the flops are the outputs themselves.
  logic en_bg_d, en_ota_d, boost_d, ramp_d, slow_d, s2_d, s5_d, s6_d, s3_d, az_d, ready_d;
  logic [4:0] s1_d, s4_d;

  wire active = (state_q == CAL) || (state_q == SAMPLE) || (state_q == STARTUP) ||
                (state_q == STEADY);

  // SAR: {valid, b} for the clock of CAL at which bit b is set (the first clock of its
  // step), and for the clock at whose end it is decided (the 8th clock with az open).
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

  logic       dec_v, set_v;  // a decision at the coming edge; a bit set in the next clock
  logic [2:0] dec_b, set_b;
  assign {dec_v, dec_b} = decide_clock(cnt_q);
  assign {set_v, set_b} = set_clock(cnt_d);

  // ---- next state -------------------------------------------------------------------------
  always_comb begin
    state_d = state_q;
    cnt_d   = cnt_q + 7'd1;
    code_d  = code_q;
    if (!en_s && active) begin
      // Disable: open s3 first if it is closed, then close s5 and s2, then idle.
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
            // Code change, taken in sleep: sample with the new code and start up again.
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

  // ---- trim SAR -------------------------------------------------------------------------
  always_comb begin
    trim_d = trim;
    if (state_q == CAL && dec_v && !cmp_s) trim_d[dec_b] = 1'b0;
    if (state_d == CAL) begin
      if (cnt_d < 7'd2) trim_d = 5'd0;
      else if (set_v) trim_d[set_b] = 1'b1;
    end
  end

  // ---- output decode from the next state ------------------------------------------------
  always_comb begin
    logic [4:0] sel;
    sel = {code_d, 1'b1};  // plates selected by the (next) latched code; C_S0 always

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
      CAL: begin
        en_bg_d  = 1'b1;
        en_ota_d = 1'b1;
        s6_d     = 1'b0;
        s5_d     = 1'b0;
        // the comparator's auto-zero holds OUT at its trip point in clocks 0-1 and in the
        // first clock of each step
        az_d     = (cnt_d < 7'd2) || set_v;
      end
      SAMPLE: begin
        en_bg_d  = 1'b1;
        en_ota_d = (cnt_d >= 7'd13);              // off while C_A is reset, warm from 13 (F7)
        s4_d     = ~sel;                          // clock 0: selected s4 open
        s1_d     = (cnt_d >= 7'd1) ? sel : 5'd0;  // clock 1: their s1 close
        // the freeze (start-up clock 0) as in a steady period: s6 opens at 12, C_A reset with
        // the OTA still off; OUT released at 14 so that the OTA sits near its working state
        s6_d     = (cnt_d < 7'd12);
        s5_d     = (cnt_d < 7'd14);
      end
      STARTUP: begin
        en_ota_d = 1'b1;
        en_bg_d  = (cnt_d == 7'd0);
        s2_d     = 1'b0;
        s5_d     = 1'b0;
        s6_d     = (cnt_d >= 7'd1);
        s1_d     = (cnt_d == 7'd0) ? sel : 5'd0;
        s4_d     = (cnt_d > 7'(RampLast)) ? 5'b11111 : ~sel;
        boost_d  = (cnt_d >= 7'd1) && (cnt_d <= 7'(BoostLast));
        s3_d     = (cnt_d >= 7'd1) && (cnt_d <= 7'(HoldLast));
        ramp_d   = (cnt_d >= 7'(RampFirst)) && (cnt_d <= 7'(RampLast));
        slow_d   = (cnt_d >= 7'(RampFirst)) && (cnt_d <= 7'(RampLast));
      end
      STEADY: begin
        ready_d  = 1'b1;
        en_bg_d  = (cnt_d <= 7'd15);
        en_ota_d = (cnt_d >= 7'd13) && (cnt_d <= 7'd41);
        s4_d     = (cnt_d <= 7'd36) ? ~sel : 5'b11111;
        s1_d     = (cnt_d >= 7'd1) && (cnt_d <= 7'd15) ? sel : 5'd0;
        s6_d     = !((cnt_d >= 7'd12) && (cnt_d <= 7'd15));
        s5_d     = !((cnt_d >= 7'd14) && (cnt_d <= 7'd41));
        s2_d     = !((cnt_d >= 7'd15) && (cnt_d <= 7'd41));
        ramp_d   = (cnt_d >= 7'd17) && (cnt_d <= 7'd36);
        s3_d     = (cnt_d >= 7'd38) && (cnt_d <= 7'd40);
      end
      DOPEN: begin  // hold everything, open s3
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
      DCLOSE: begin  // s3 stays open; s5 and s2 close; s1 and the ramp stop; s4 held
        en_bg_d  = en_bg;
        en_ota_d = en_ota;
        boost_d  = boost;
        s4_d     = s4;
        s6_d     = s6;
      end
      default: ;  // IDLE
    endcase
  end

  // ---- registers ------------------------------------------------------------------------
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
