// =================================================================================================
// bench/ctrl_bench.sv
// Self-checking bench of the controller around the model
// =================================================================================================

`timescale 1ns / 1ps

module ctrl_bench_tb;
  // ---- Limits -----------------------------------------------------------------------------------
  localparam int  WarmClocks      = 2;        // OTA on at 15, X frozen at 17, bias in under 1 us
  localparam real VrefTol         = 1.0e-3;   // half a trim step is 0.75 mV at V_REF
  localparam real WatchdogUs      = 50000.0;
  localparam int  StartRampClocks = 62;       // slow start-up ramp for the cold sink
  localparam int  HoldClocks      = 16;       // s3 closed at normal bias after BOOST

  logic clk = 1'b0, rst_n, en;
  logic [3:0] code;
  logic cmp, az, en_bg, en_ota, boost, ramp, slow, s2, s5, s6, s3, ready;
  logic [4:0] s1, s4, trim;
  real vref, out, x, vb;

  pavsc_ctrl ctrl (.clk, .rst_n, .en, .code, .cmp, .az, .en_bg, .en_ota, .boost, .ramp, .slow,
                   .s1, .s4, .s2, .s5, .s6, .s3, .trim, .ready);
  pavsc_model dut (.en_bg, .en_ota, .boost, .ramp, .slow, .s1, .s4, .s2, .s5, .s6, .s3,
                   .t(trim), .az, .cmp, .vref, .out, .x, .vb);

  // 1 MHz, first rising edge at 0.5 us
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  // ---- Failures by check ------------------------------------------------------------------------
  localparam int C_PHASE_ORDER        = 0;
  localparam int C_CAL_STEPS          = 1;
  localparam int C_AZ_OUTSIDE_CAL     = 2;
  localparam int C_TRIM_HELD          = 3;
  localparam int C_STEADY_ORDER       = 4;
  localparam int C_STARTUP_ORDER      = 5;
  localparam int C_BBM_OVERLAP        = 6;
  localparam int C_BBM_OPEN           = 7;
  localparam int C_BBM_CLOSE          = 8;
  localparam int C_PLATE_SHORT        = 9;
  localparam int C_OTA_WARM           = 10;
  localparam int C_OUT_RELEASE        = 11;
  localparam int C_CA_RESET           = 12;
  localparam int C_CA_RESET_OTA_OFF   = 13;
  localparam int C_TRIM_FOUND         = 14;
  localparam int C_CODE_CHANGE        = 15;
  localparam int C_DISABLE_ORDER      = 16;
  localparam int C_RESET_OUTPUTS      = 17;
  localparam int C_RESET_RESTART      = 18;
  localparam int C_VREF_LEVEL         = 19;
  localparam int C_WATCHDOG           = 20;
  localparam int NChecks = 21;
  string check_name[NChecks];
  int    fails_of[NChecks];
  int    failures = 0;

  initial begin
    check_name[C_PHASE_ORDER]      = "phase_order";
    check_name[C_CAL_STEPS]        = "cal_steps";
    check_name[C_AZ_OUTSIDE_CAL]   = "az_outside_cal";
    check_name[C_TRIM_HELD]        = "trim_held";
    check_name[C_STEADY_ORDER]     = "steady_order";
    check_name[C_STARTUP_ORDER]    = "startup_order";
    check_name[C_BBM_OVERLAP]      = "bbm_overlap";
    check_name[C_BBM_OPEN]         = "bbm_open";
    check_name[C_BBM_CLOSE]        = "bbm_close";
    check_name[C_PLATE_SHORT]      = "plate_short";
    check_name[C_OTA_WARM]         = "ota_warm";
    check_name[C_OUT_RELEASE]      = "out_release";
    check_name[C_CA_RESET]         = "ca_reset";
    check_name[C_CA_RESET_OTA_OFF] = "ca_reset_ota_off";
    check_name[C_TRIM_FOUND]       = "trim_found";
    check_name[C_CODE_CHANGE]      = "code_change";
    check_name[C_DISABLE_ORDER]    = "disable_order";
    check_name[C_RESET_OUTPUTS]    = "reset_outputs";
    check_name[C_RESET_RESTART]    = "reset_restart";
    check_name[C_VREF_LEVEL]       = "vref_level";
    check_name[C_WATCHDOG]         = "watchdog";
    foreach (fails_of[i]) fails_of[i] = 0;
  end

  function automatic void fail(input int id, input string detail);
    failures++;
    fails_of[id]++;
    if (fails_of[id] <= 10)
      $display("FAIL %s: %s (t %.1f us)", check_name[id], detail, $realtime * 1.0e-3);
  endfunction

  // ---- Outputs and phase of a clock -------------------------------------------------------------
  localparam int P_IDLE = 0, P_CAL = 1, P_SAMPLE = 2, P_STARTUP = 3, P_STEADY = 4, P_OTHER = 5;

  typedef struct packed {
    logic en_bg, en_ota, boost, ramp, slow, s2, s5, s6, s3, az, ready, rst_n;
    logic [4:0] s1, s4, trim;
  } sample_t;

  function automatic sample_t read_outputs();
    sample_t s;
    s.en_bg = en_bg; s.en_ota = en_ota; s.boost = boost; s.ramp = ramp; s.slow = slow;
    s.s2 = s2; s.s5 = s5; s.s6 = s6; s.s3 = s3; s.az = az; s.ready = ready; s.rst_n = rst_n;
    s.s1 = s1; s.s4 = s4; s.trim = trim;
    return s;
  endfunction

  function automatic int classify(input sample_t s);
    if (s.ready === 1'b1) return P_STEADY;
    if (!s.en_bg && !s.en_ota && !s.boost && !s.ramp && !s.slow && s.s1 == 5'd0 &&
        s.s4 == 5'h1f && s.s2 && s.s5 && s.s6 && !s.s3 && !s.az)
      return P_IDLE;
    if (s.en_bg && s.en_ota && s.s2 && !s.s5 && !s.s6 && s.s1 == 5'd0 && s.s4 == 5'h1f &&
        !s.s3 && !s.boost && !s.ramp && !s.slow)
      return P_CAL;
    if (s.en_bg && s.s2 && !s.s3 && !s.boost && !s.ramp && !s.slow && !s.az && !s.s4[0] &&
        (s.s1 == 5'd0 || s.s1 == ~s.s4))
      return P_SAMPLE;
    if (s.en_ota && !s.az && (!s.s2 || s.s3 || s.boost || s.ramp)) return P_STARTUP;
    return P_OTHER;
  endfunction

  function automatic string phase_name(input int p);
    case (p)
      P_IDLE:    return "idle";
      P_CAL:     return "calibration";
      P_SAMPLE:  return "sample";
      P_STARTUP: return "start-up";
      P_STEADY:  return "steady";
      default:   return "other";
    endcase
  endfunction

  // history, runs of equal phases, oldest first
  localparam int MaxRuns = 8192;
  int     run_phase[MaxRuns];
  int     run_len[MaxRuns];
  int     n_runs = 0;

  // ---- Monitor at every falling edge ------------------------------------------------------------
  sample_t prev, cur;
  logic    have_prev = 1'b0;
  int      clock_no = 0;
  int      ota_on_clocks   = 0;     // clocks in a row with the OTA on, to the previous one
  int      s5_open_clocks  = 0;     // clocks in a row with s5 open, to the previous one
  int      en_high_clocks  = 0;     // clocks in a row with en high, to the previous one
  logic    ca_is_reset     = 1'b0;  // C_A reset since s6 last closed onto a live node
  logic    ca_reset_ota_ok = 1'b0;
  int      ideal_code      = -1;    // code read from s1 while sampling
  // steady period events, clock numbers (-1 not seen)
  int      w_wake = -1, w_s1 = -1, w_freeze = -1, w_ramp = -1, w_s4 = -1, w_s3c = -1, w_s3o = -1,
           w_sleep = -1;

  // start-up period events, clock numbers (-1 not seen)
  int      u_first = -1, u_s3c = -1, u_boost_on = -1, u_ramp_on = -1, u_ramp_off = -1, u_s4 = -1,
           u_boost_off = -1, u_s3o = -1;
  logic    u_slow_ok = 1'b1;

  function automatic void startup_check(input int end_clock);
    string d;
    d = $sformatf(
        "start-up from clock %0d: s3 %0d-%0d, boost %0d-%0d, ramp %0d-%0d, s4 %0d, end %0d",
        u_first, u_s3c, u_s3o, u_boost_on, u_boost_off, u_ramp_on, u_ramp_off, u_s4, end_clock);
    if (!(u_first >= 0 && u_first < u_s3c && u_boost_on >= 0 && u_boost_on <= u_ramp_on &&
          u_s3c < u_ramp_on && u_ramp_on < u_ramp_off && u_ramp_off <= u_s4 &&
          u_s4 < u_boost_off && u_boost_off < u_s3o && u_s3o <= end_clock))
      fail(C_STARTUP_ORDER, {d, ": out of order"});
    else if (u_ramp_off - u_ramp_on < StartRampClocks)
      fail(C_STARTUP_ORDER, {d, $sformatf(": ramp shorter than %0d clocks", StartRampClocks)});
    else if (u_s3o - u_boost_off < HoldClocks)
      fail(C_STARTUP_ORDER,
           {d, $sformatf(": s3 held less than %0d clocks after BOOST", HoldClocks)});
    if (!u_slow_ok) fail(C_STARTUP_ORDER, {d, ": SLOW not with the ramp"});
  endfunction

  function automatic void steady_period_check(input int next_wake);
    string d;
    if (w_wake < 0) return;
    if (!(w_wake < w_s1 && w_s1 < w_freeze && w_freeze < w_ramp && w_ramp < w_s4 &&
          w_s4 < w_s3c && w_s3c < w_s3o && w_s3o < w_sleep && w_sleep < next_wake)) begin
      d = {$sformatf("period from clock %0d: wake %0d s1 %0d freeze %0d ", w_wake, w_wake, w_s1,
                     w_freeze),
           $sformatf("ramp %0d s4 %0d s3 %0d-%0d sleep %0d next %0d", w_ramp, w_s4, w_s3c, w_s3o,
                     w_sleep, next_wake)};
      fail(C_STEADY_ORDER, d);
    end else if (next_wake - w_wake != 50) begin
      fail(C_STEADY_ORDER, $sformatf("period of %0d clocks, not 50", next_wake - w_wake));
    end
  endfunction

  always @(negedge clk) begin
    int p, pp;
    logic clocked;
    cur = read_outputs();
    clock_no++;
    p = classify(cur);

    // history of phases
    if (n_runs > 0 && run_phase[n_runs - 1] == p) run_len[n_runs - 1]++;
    else if (n_runs < MaxRuns) begin
      run_phase[n_runs] = p;
      run_len[n_runs] = 1;
      n_runs++;
    end

    clocked = have_prev && prev.rst_n && cur.rst_n;
    if (clocked) begin
      pp = classify(prev);

      // break before make on s3
      if (cur.s3 && (cur.s5 || cur.s2))
        fail(C_BBM_OVERLAP, $sformatf("s3 closed with s5 %b s2 %b", cur.s5, cur.s2));
      if (prev.s3 && !cur.s3 && ((cur.s5 && !prev.s5) || (cur.s2 && !prev.s2)))
        fail(C_BBM_OPEN, "s5 or s2 closed on the clock s3 opened");
      if (!prev.s3 && cur.s3 && (prev.s5 || prev.s2))
        fail(C_BBM_CLOSE, $sformatf("s3 closed with s5 %b s2 %b on the clock before", prev.s5,
                                    prev.s2));

      // bottom plates, never to V_B and VSS at once
      if ((cur.s1 & cur.s4) != 5'd0)
        fail(C_PLATE_SHORT, $sformatf("s1 %b and s4 %b closed together", cur.s1, cur.s4));
      if ((cur.s1 & ~prev.s1 & prev.s4) != 5'd0)
        fail(C_PLATE_SHORT, $sformatf("s1 %b closed on the clock s4 %b opened", cur.s1, prev.s4));

      // freeze, s2 opens
      if (prev.s2 && !cur.s2) begin
        if (!(cur.en_ota && ota_on_clocks >= WarmClocks))
          fail(C_OTA_WARM, $sformatf("X frozen after %0d clocks of the OTA on", ota_on_clocks));
        if (!(!cur.s5 && s5_open_clocks >= 1))
          fail(C_OUT_RELEASE, $sformatf("X frozen %0d clocks after s5 opened", s5_open_clocks));
        if (!ca_is_reset || (cur.s6 && !cur.s5))
          fail(C_CA_RESET, "X frozen without C_A reset since it was last used");
        else if (!ca_reset_ota_ok)
          fail(C_CA_RESET_OTA_OFF, "s6 opened with the OTA on, before this freeze");
      end

      // az and trim
      if (cur.az && p != P_CAL) fail(C_AZ_OUTSIDE_CAL, $sformatf("az high in %s", phase_name(p)));
      // last decision on the first clock after calibration
      if (cur.trim != prev.trim && p != P_CAL && pp != P_CAL)
        fail(C_TRIM_HELD, $sformatf("trim %0d to %0d in %s", prev.trim, cur.trim, phase_name(p)));

      // calibration steps, clock c of calibration
      if (p == P_CAL) begin
        int c, j;
        c = run_len[n_runs - 1] - 1;
        if (cur.az !== ((c <= 2) || (c >= 11 && (c - 2) % 9 == 0)))
          fail(C_CAL_STEPS, $sformatf("az %b at calibration clock %0d", cur.az, c));
        if (c == 0 || c == 1) begin
          if (cur.trim != 5'd0)
            fail(C_CAL_STEPS, $sformatf("trim %0d at calibration clock %0d", cur.trim, c));
        end else if (c >= 2 && (c - 2) % 9 == 0 && c <= 38) begin
          j = 4 - (c - 2) / 9;
          if (((cur.trim >> j) & 5'd1) == 5'd0 || (cur.trim & ((5'd1 << j) - 5'd1)) != 5'd0)
            fail(C_CAL_STEPS, $sformatf("trim %b at clock %0d: bit %0d not the trial", cur.trim, c,
                                        j));
        end
      end

      // code change, steady to sample from a sleep clock
      if (pp == P_STEADY && p == P_SAMPLE &&
          !(prev.s2 && prev.s5 && !prev.s3 && !prev.en_ota && !prev.en_bg))
        fail(C_CODE_CHANGE, "sample began from a steady clock that was not sleep");

      // steady periods
      if (p == P_STEADY) begin
        if (!prev.en_bg && cur.en_bg) begin
          steady_period_check(clock_no);
          w_wake = clock_no; w_s1 = -1; w_freeze = -1; w_ramp = -1; w_s4 = -1; w_s3c = -1;
          w_s3o = -1; w_sleep = -1;
        end
        if (prev.s1 == 5'd0 && cur.s1 != 5'd0 && w_s1 < 0) w_s1 = clock_no;
        if (prev.s2 && !cur.s2) w_freeze = clock_no;
        if (!prev.ramp && cur.ramp) w_ramp = clock_no;
        if (prev.s4 != 5'h1f && cur.s4 == 5'h1f && w_s4 < 0) w_s4 = clock_no;
        if (!prev.s3 && cur.s3) w_s3c = clock_no;
        if (prev.s3 && !cur.s3) w_s3o = clock_no;
        if (!prev.s2 && cur.s2) w_sleep = clock_no;
      end else begin
        w_wake = -1;
      end
      if (p == P_STEADY && cur.slow) fail(C_STARTUP_ORDER, "SLOW on in a steady period");

      // start-up period
      if (p == P_STARTUP && pp != P_STARTUP) begin
        u_first = clock_no; u_s3c = -1; u_boost_on = -1; u_ramp_on = -1; u_ramp_off = -1;
        u_s4 = -1; u_boost_off = -1; u_s3o = -1; u_slow_ok = 1'b1;
      end
      if (p == P_STARTUP) begin
        if (!prev.s3 && cur.s3) u_s3c = clock_no;
        if (prev.s3 && !cur.s3) u_s3o = clock_no;
        if (!prev.boost && cur.boost) u_boost_on = clock_no;
        if (prev.boost && !cur.boost) u_boost_off = clock_no;
        if (!prev.ramp && cur.ramp) u_ramp_on = clock_no;
        if (prev.ramp && !cur.ramp) u_ramp_off = clock_no;
        if (prev.s4 != 5'h1f && cur.s4 == 5'h1f) u_s4 = clock_no;
        if (cur.slow !== cur.ramp) u_slow_ok = 1'b0;
      end
      if (pp == P_STARTUP && p == P_STEADY && u_first >= 0) startup_check(clock_no);
      if (p != P_STARTUP && p != P_STEADY) u_first = -1;

      // V_REF as each refresh ends
      // Skip an s3 opening unless en has been high past its synchroniser, because a disable
      // opens s3 too.
      if (prev.s3 && !cur.s3 && (cur.ready || p == P_STARTUP) && ideal_code >= 0 &&
          en_high_clocks > 3) begin
        real ideal;
        ideal = 0.6 + 0.12 * ideal_code;
        if (vref - ideal > VrefTol || ideal - vref > VrefTol)
          fail(C_VREF_LEVEL, $sformatf("V_REF %.6f V against %.6f V at code %0d", vref, ideal,
                                       ideal_code));
      end
    end

    // counts for the next clock
    if (p == P_SAMPLE && cur.s1 != 5'd0) ideal_code = int'(cur.s1[4:1]);
    ota_on_clocks  = cur.en_ota ? ota_on_clocks + 1 : 0;
    en_high_clocks = en ? en_high_clocks + 1 : 0;
    s5_open_clocks = !cur.s5 ? s5_open_clocks + 1 : 0;
    if (cur.s2 && cur.s5 && cur.s6) begin
      ca_is_reset = 1'b1;
    end else if (cur.s6 && !(cur.s2 && cur.s5)) begin
      ca_is_reset = 1'b0;
    end
    if (have_prev && prev.s6 && !cur.s6) ca_reset_ota_ok = !prev.en_ota && !cur.en_ota;
    if (!cur.rst_n) begin
      ca_is_reset = 1'b0;
      w_wake = -1;
      u_first = -1;
    end
    prev = cur;
    have_prev = 1'b1;
  end

  // ---- Scenario helpers -------------------------------------------------------------------------
  // points where a scenario acts
  localparam int AT_IDLE         = 0;
  localparam int AT_CAL          = 1;
  localparam int AT_SAMPLE       = 2;
  localparam int AT_STARTUP      = 3;
  localparam int AT_STARTUP_HOLD = 4;
  localparam int AT_WAKE         = 5;
  localparam int AT_FREEZE       = 6;
  localparam int AT_AMPLIFY      = 7;
  localparam int AT_REFRESH      = 8;
  localparam int AT_SLEEP        = 9;
  localparam int AT_DOPEN        = 10;
  localparam int AT_DCLOSE       = 11;

  function automatic string at_name(input int a);
    case (a)
      AT_IDLE: return "idle";
      AT_CAL: return "calibration";
      AT_SAMPLE: return "sample";
      AT_STARTUP: return "start-up";
      AT_STARTUP_HOLD: return "start-up hold";
      AT_WAKE: return "wake";
      AT_FREEZE: return "freeze";
      AT_AMPLIFY: return "amplify";
      AT_REFRESH: return "refresh";
      AT_SLEEP: return "sleep";
      AT_DOPEN: return "disable, s3 open";
      AT_DCLOSE: return "disable, s5 and s2 close";
      default: return "?";
    endcase
  endfunction

  // one clock, to just after the monitor's read
  task automatic tick(input int n = 1);
    repeat (n) begin
      @(negedge clk);
      #1;
    end
  endtask

  // wait for phase p, at most max_clocks
  task automatic wait_phase(input int p, input int max_clocks, output logic ok);
    ok = 1'b0;
    for (int i = 0; i < max_clocks && !ok; i++) begin
      tick();
      ok = (classify(cur) == p);
    end
  endtask

  // phase order since the last idle run, calibration 47, sample 16, start-up 93, steady
  function automatic string order_error(input logic need_cal);
    int want[3], want_len[3];
    int n, k;
    if (need_cal) begin
      n = 3;
      want[0] = P_CAL;    want_len[0] = 47;
      want[1] = P_SAMPLE; want_len[1] = 16;
      want[2] = P_STARTUP; want_len[2] = 93;
    end else begin
      n = 2;
      want[0] = P_SAMPLE; want_len[0] = 16;
      want[1] = P_STARTUP; want_len[1] = 93;
    end
    // steady last, the n runs before it as expected
    if (n_runs < n + 1) return "too few phases seen";
    if (run_phase[n_runs - 1] != P_STEADY)
      return $sformatf("ends in %s, not steady", phase_name(run_phase[n_runs - 1]));
    k = n_runs - 1 - n;
    for (int i = 0; i < n; i++)
      if (run_phase[k + i] != want[i] || run_len[k + i] != want_len[i])
        return $sformatf("%s for %0d clocks where %s for %0d was expected",
                         phase_name(run_phase[k + i]), run_len[k + i], phase_name(want[i]),
                         want_len[i]);
    if (k > 0) begin
      if (need_cal && run_phase[k - 1] != P_IDLE)
        return $sformatf("calibration came after %s, not idle", phase_name(run_phase[k - 1]));
      if (!need_cal && run_phase[k - 1] != P_STEADY)
        return $sformatf("sample came after %s, not steady", phase_name(run_phase[k - 1]));
    end
    return "";
  endfunction

  // from enable to two steady periods
  task automatic run_to_steady(input int check, input string what, output logic ok);
    string e;
    wait_phase(P_STEADY, 300, ok);
    if (!ok) begin
      fail(check, $sformatf("%s: steady not reached in 300 clocks", what));
      return;
    end
    tick(100);  // two steady periods
    e = order_error(1'b1);
    if (e.len() != 0) begin
      fail(check, $sformatf("%s: %s", what, e));
      ok = 1'b0;
    end
  endtask

  task automatic set_en(input logic v);
    @(posedge clk);
    #250 en = v;
  endtask

  // fresh start, reset with en low, code c and an offset vos_v
  task automatic fresh(input int c, input real vos_v);
    @(posedge clk);
    #250 rst_n = 1'b0;
    en = 1'b0;
    code = 4'(c);
    dut.vos = vos_v;
    tick(3);
    @(posedge clk);
    #250 rst_n = 1'b1;
    tick(3);
  endtask

  function automatic logic outputs_at_reset();
    return !az && !en_bg && !en_ota && !boost && !ramp && !slow && s1 == 5'd0 && s4 == 5'h1f &&
           s2 && s5 && s6 && !s3 && trim == 5'd0 && !ready;
  endfunction

  // ---- Scenarios --------------------------------------------------------------------------------
  // trim within one step of the planted offset's null
  task automatic check_trim(input int check, input string what);
    real t_null;
    t_null = 16.0 - dut.vos / dut.vtrim;
    if ($itor(trim) - t_null > 1.0 || t_null - $itor(trim) > 1.0)
      fail(check, $sformatf("%s, vos %.3f mV: trim %0d, the null at %.2f", what, dut.vos * 1e3,
                            trim, t_null));
  endtask

  // trim for a planted offset
  task automatic trim_case(input real vos_v, input int c);
    logic ok;
    fresh(c, vos_v);
    set_en(1'b1);
    run_to_steady(C_PHASE_ORDER, $sformatf("enable with vos %.2f mV", vos_v * 1e3), ok);
    check_trim(C_TRIM_FOUND, "planted offset");
  endtask

  // code change from steady to c1, arriving in amplify or sleep (at)
  task automatic code_change_case(input int c1, input int at);
    logic ok, found;
    logic [4:0] trim_before;
    string e;
    trim_before = trim;
    // to the named clock of a steady period
    found = 1'b0;
    for (int guard = 0; guard < 60 && !found; guard++) begin
      tick();
      if (at == AT_AMPLIFY) found = cur.ready && cur.ramp;
      else found = cur.ready && cur.s2 && cur.s5 && !cur.en_bg && !cur.s3;
    end
    code = 4'(c1);
    wait_phase(P_SAMPLE, 60, ok);
    if (!ok) begin
      fail(C_CODE_CHANGE, $sformatf("code %0d in %s: no sample within 60 clocks", c1, at_name(at)));
      return;
    end
    wait_phase(P_STEADY, 200, ok);
    if (!ok) begin
      fail(C_CODE_CHANGE, $sformatf("code %0d in %s: steady not reached again", c1, at_name(at)));
      return;
    end
    tick(100);
    e = order_error(1'b0);
    if (e.len() != 0) fail(C_CODE_CHANGE, $sformatf("code %0d in %s: %s", c1, at_name(at), e));
    if (trim != trim_before)
      fail(C_CODE_CHANGE, $sformatf("trim %0d after the change, %0d before", trim, trim_before));
    if (ideal_code != c1)
      fail(C_CODE_CHANGE, $sformatf("sampled code %0d, new code %0d", ideal_code, c1));
  endtask

  // disable at the point named by at, en falling just after it is seen
  task automatic disable_case(input int at);
    logic ok, found;
    int guard, k_s3, k_close, k_idle;
    sample_t last_s;
    fresh(15, 0.0);
    set_en(1'b1);
    found = 1'b0;
    for (guard = 0; guard < 400 && !found; guard++) begin
      tick();
      case (at)
        AT_CAL:          found = classify(cur) == P_CAL && run_len[n_runs - 1] == 20;
        AT_SAMPLE:       found = classify(cur) == P_SAMPLE && run_len[n_runs - 1] == 8;
        AT_STARTUP:      found = classify(cur) == P_STARTUP && cur.boost && cur.ramp;
        AT_STARTUP_HOLD: found = classify(cur) == P_STARTUP && cur.s3 && !cur.boost;
        // s4 closing all plates, two clocks before the refresh, so s3 is closed as en_s falls
        AT_REFRESH:      found = cur.ready && cur.s4 == 5'h1f && !cur.s2 && !cur.s3;
        AT_AMPLIFY:      found = cur.ready && cur.ramp;
        AT_SLEEP:        found = cur.ready && cur.s2 && cur.s5 && !cur.en_bg && !cur.s3;
        default:         found = 1'b0;
      endcase
    end
    if (!found) begin
      fail(C_DISABLE_ORDER, $sformatf("%s: never reached", at_name(at)));
      return;
    end
    en = 1'b0;
    // reaction after the two-flop synchroniser
    k_s3 = -1; k_close = -1; k_idle = -1;
    for (int k = 1; k <= 8; k++) begin
      last_s = cur;
      tick();
      if (last_s.s3 && !cur.s3) begin
        k_s3 = k;
        if (cur.s5 != last_s.s5 || cur.s2 != last_s.s2 || cur.en_ota != last_s.en_ota ||
            cur.s6 != last_s.s6 || cur.s1 != last_s.s1 || cur.s4 != last_s.s4)
          fail(C_DISABLE_ORDER, $sformatf("%s: s3 opened with other switches moving", at_name(at)));
      end
      if (k_close < 0 && cur.s5 && cur.s2 && (!last_s.s5 || !last_s.s2)) k_close = k;
      if (k_idle < 0 && classify(cur) == P_IDLE) k_idle = k;
    end
    if (k_idle < 0)
      fail(C_DISABLE_ORDER, $sformatf("%s: not idle 8 clocks after en fell", at_name(at)));
    // s3 first where it was closed
    if ((at == AT_STARTUP || at == AT_STARTUP_HOLD || at == AT_REFRESH) && k_s3 < 0)
      fail(C_DISABLE_ORDER, $sformatf("%s: s3 was closed and did not open first", at_name(at)));
    if (k_s3 > 0 && k_close != k_s3 + 1)
      fail(C_DISABLE_ORDER, $sformatf("%s: s3 opened at clock %0d, s5 and s2 closed at %0d",
                                      at_name(at), k_s3, k_close));
    for (int k = 0; k < 10; k++) begin
      tick();
      if (classify(cur) != P_IDLE) begin
        fail(C_DISABLE_ORDER, $sformatf("%s: %s while disabled", at_name(at),
                                        phase_name(classify(cur))));
        break;
      end
    end
    set_en(1'b1);
    run_to_steady(C_DISABLE_ORDER, $sformatf("re-enable after a disable in %s", at_name(at)), ok);
  endtask

  // reset at the point named by at
  task automatic reset_case(input int at);
    logic ok, found;
    int guard;
    fresh(9, -1.3e-3);
    if (at != AT_IDLE) set_en(1'b1);
    found = 1'b0;
    for (guard = 0; guard < 400 && !found; guard++) begin
      @(posedge clk);
      #100;
      case (at)
        AT_IDLE:         found = 1'b1;
        AT_CAL:          found = ctrl.state_q == 3'd1 && ctrl.cnt_q == 7'd15;
        AT_SAMPLE:       found = ctrl.state_q == 3'd2 && ctrl.cnt_q == 7'd13;
        AT_STARTUP:      found = ctrl.state_q == 3'd3 && ctrl.cnt_q == 7'd30;
        AT_STARTUP_HOLD: found = ctrl.state_q == 3'd3 && ctrl.cnt_q == 7'd85;
        AT_WAKE:         found = ctrl.state_q == 3'd4 && ctrl.cnt_q == 7'd5;
        AT_FREEZE:       found = ctrl.state_q == 3'd4 && ctrl.cnt_q == 7'd17;
        AT_AMPLIFY:      found = ctrl.state_q == 3'd4 && ctrl.cnt_q == 7'd25;
        AT_REFRESH:      found = ctrl.state_q == 3'd4 && ctrl.cnt_q == 7'd39;
        AT_SLEEP:        found = ctrl.state_q == 3'd4 && ctrl.cnt_q == 7'd45;
        AT_DOPEN:        found = ctrl.state_q == 3'd5;
        AT_DCLOSE:       found = ctrl.state_q == 3'd6;
        default:         found = 1'b0;
      endcase
      // disable states, en taken away two clocks before a refresh
      if ((at == AT_DOPEN || at == AT_DCLOSE) &&
          ctrl.state_q == 3'd4 && ctrl.cnt_q == 7'd37)
        en = 1'b0;
    end
    if (!found) begin
      fail(C_RESET_OUTPUTS, $sformatf("%s: never reached", at_name(at)));
      return;
    end
    #150 rst_n = 1'b0;
    #1;
    if (!outputs_at_reset())
      fail(C_RESET_OUTPUTS, $sformatf("%s: outputs not at their reset values", at_name(at)));
    tick(3);
    if (!outputs_at_reset())
      fail(C_RESET_OUTPUTS, $sformatf("%s: outputs left their reset values in reset", at_name(at)));
    @(posedge clk);
    #250 rst_n = 1'b1;
    tick(2);
    if (!en) set_en(1'b1);
    run_to_steady(C_RESET_RESTART, $sformatf("enable after a reset in %s", at_name(at)), ok);
    if (ok) check_trim(C_RESET_RESTART, $sformatf("after a reset in %s", at_name(at)));
  endtask

  // ---- Run --------------------------------------------------------------------------------------
  initial begin : watchdog
    #(WatchdogUs * 1000.0);
    fail(C_WATCHDOG, "the bench did not finish in time");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    logic ok;
    rst_n = 1'b0;
    en    = 1'b0;
    code  = 4'd15;
    // power-up as bench/top.inc
    #3000 rst_n = 1'b1;
    #2000 en = 1'b1;
    run_to_steady(C_PHASE_ORDER, "enable at 5 us, code 15", ok);
    check_trim(C_TRIM_FOUND, "no offset");

    // planted offsets, both signs, fractions of a step, ends of the range
    trim_case( 3.1e-3, 15);
    trim_case(-4.3e-3, 0);
    trim_case( 0.2e-3, 15);
    trim_case(-0.15e-3, 7);
    trim_case( 0.37e-3, 3);
    trim_case(-0.62e-3, 12);
    trim_case( 6.9e-3, 15);
    trim_case(-7.2e-3, 0);

    // code changes arriving in amplify and in sleep
    fresh(5, 0.8e-3);
    set_en(1'b1);
    run_to_steady(C_PHASE_ORDER, "enable at code 5", ok);
    code_change_case(12, AT_AMPLIFY);
    code_change_case(0, AT_SLEEP);
    code_change_case(15, AT_AMPLIFY);

    // disable from each phase
    disable_case(AT_CAL);
    disable_case(AT_SAMPLE);
    disable_case(AT_STARTUP);
    disable_case(AT_STARTUP_HOLD);
    disable_case(AT_REFRESH);
    disable_case(AT_AMPLIFY);
    disable_case(AT_SLEEP);

    // reset from every phase
    reset_case(AT_IDLE);
    reset_case(AT_CAL);
    reset_case(AT_SAMPLE);
    reset_case(AT_STARTUP);
    reset_case(AT_STARTUP_HOLD);
    reset_case(AT_WAKE);
    reset_case(AT_FREEZE);
    reset_case(AT_AMPLIFY);
    reset_case(AT_REFRESH);
    reset_case(AT_SLEEP);
    reset_case(AT_DOPEN);
    reset_case(AT_DCLOSE);

    for (int i = 0; i < NChecks; i++)
      $display("check %-17s %0d failed", check_name[i], fails_of[i]);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
