// =================================================================================================
// model/pavsc_model.sv
// Real-number model of the analog part
// =================================================================================================

`timescale 1ns / 1ps

module pavsc_model (
    input  logic       en_bg,
    input  logic       en_ota,
    input  logic       boost,
    input  logic       ramp,
    input  logic       slow,    // ramp rate only, not modelled
    input  logic [4:0] s1,
    input  logic [4:0] s4,
    input  logic       s2,
    input  logic       s5,
    input  logic       s6,
    input  logic       s3,
    input  logic [4:0] t,       // trim code
    input  logic       az,
    output logic       cmp,
    output real        vref,    // V_REF on C_L
    output real        out,     // OTA output
    output real        x,       // summing node
    output real        vb       // buffer output, 0 while off
);

  // ---- Parameters, ideal defaults ---------------------------------------------------------------
  localparam real CU = 0.4e-12;  // array unit, cap_cmim 16.3 x 16.3 um

  real vbg   = 1.2;       // V, bandgap
  real vosb  = 0.0;       // V, buffer offset, V_B = vbg + vosb
  real a0    = 1.0e12;    // OTA DC gain
  real vos   = 0.0;       // V, OTA offset at X, trim 16
  real vtrim = -0.5e-3;   // V a trim step, negative to converge
  real vcal  = 0.25e-3;   // V, calibration cell, while s6 is open
  real cs0   = 5.0 * CU;  // always selected
  real cs1   = 1.0 * CU;  // code bit 0
  real cs2   = 2.0 * CU;  // code bit 1
  real cs3   = 4.0 * CU;  // code bit 2
  real cs4   = 8.0 * CU;  // code bit 3
  real ca    = 10.0 * CU;
  real cpx   = 0.0;       // X to VSS besides the array
  real qfix  = 0.0;       // C, put on X as s2 opens
  real tau_r = 12.0e-6;   // s, V_REF towards OUT, normal bias
  real tau_b = 4.0e-6;    // s, the same at BOOST
  real droop = 0.0;       // V/s, C_L's leakage over C_L while s3 is open
  real vdd   = 3.3;       // V, upper limit of OUT and V_REF
  real vtrip = 0.65;      // V, comparator trip point, 0.55-0.8 V over the corners

  // noise sampled at each freeze, referred to OUT
  real    vn_rms = 0.0;   // V
  integer seed   = 1;

  // +NAME=<number> overrides at time 0
  function automatic real plusarg(input string name, input real dflt);
    real v;
    if ($value$plusargs({name, "=%f"}, v)) return v;
    return dflt;
  endfunction

  initial begin
    vbg   = plusarg("vbg", vbg);      vosb  = plusarg("vosb", vosb);
    a0    = plusarg("a0", a0);        vos   = plusarg("vos", vos);
    vtrim = plusarg("vtrim", vtrim);  vcal  = plusarg("vcal", vcal);
    cs0   = plusarg("cs0", cs0);      cs1   = plusarg("cs1", cs1);
    cs2   = plusarg("cs2", cs2);      cs3   = plusarg("cs3", cs3);
    cs4   = plusarg("cs4", cs4);      ca    = plusarg("ca", ca);
    cpx   = plusarg("cpx", cpx);      qfix  = plusarg("qfix", qfix);
    tau_r = plusarg("tau_r", tau_r);  tau_b = plusarg("tau_b", tau_b);
    droop = plusarg("droop", droop);
    vdd   = plusarg("vdd", vdd);      vtrip = plusarg("vtrip", vtrip);
    vn_rms = plusarg("vn_rms", vn_rms);
    void'($value$plusargs("seed=%d", seed));
  end

  // ---- State ------------------------------------------------------------------------------------
  real bp[5];   // V_BPk, bottom plates
  real va;      // V_A, C_A's plate on the s6 side
  real qx;      // Q_X while s2 is open
  real qa;      // q_A = ca (V_A - V_X) while s6 is open
  real t_last;  // s, last event
  real vn;      // V, this period's noise sample

  // switches since the last event
  logic s2_q = 1'b1, s6_q = 1'b1, s3_q = 1'b0, boost_q = 1'b0;

  initial begin
    foreach (bp[k]) bp[k] = 0.0;
    va = 0.0; qx = 0.0; qa = 0.0; t_last = 0.0; vn = 0.0;
    vref = 0.0; out = 0.0; x = 0.0; vb = 0.0; cmp = 1'b0;
  end

  function automatic real clip(input real v, input real lo, input real hi);
    return (v < lo) ? lo : (v > hi) ? hi : v;
  endfunction

  function automatic real cs(input int k);
    case (k)
      0: return cs0;
      1: return cs1;
      2: return cs2;
      3: return cs3;
      default: return cs4;
    endcase
  endfunction

  // v_off = vos + vtrim (tc - 16), vos while tc is unknown
  function automatic real v_off(input logic [4:0] tc);
    if ($isunknown(tc)) return vos;
    return vos + vtrim * (real'(int'(tc)) - 16.0);
  endfunction

  // Gaussian of rms vn_rms, drawn in millionths of it because $dist_normal returns integers
  function automatic real noise_sample();
    if (vn_rms == 0.0) return 0.0;
    return vn_rms * 1.0e-6 * real'($dist_normal(seed, 0, 1000000));
  endfunction

  // ---- One event --------------------------------------------------------------------------------
  // Equations of Boni and Caselli, "Model of Switched-Capacitor Programmable Voltage Reference",
  // SMACD 2022, section II.A: gain (1)-(2), droop (8) and refresh (9). The settling of the buffer
  // and the OTA, (4)-(7), is left out, so V_B and OUT take their final values at once.
  task automatic evaluate();
    real now, dt, tau, s_bp, cs_sum, ct, v_in, out_cl;
    logic in_loop;
    now = $realtime * 1.0e-9;
    dt  = now - t_last;

    // V_REF over the interval just ended
    if (dt > 0.0) begin
      if (s3_q) begin
        // refresh, V_REF = OUT + (V_REF - OUT) exp(-dt / tau)
        tau  = boost_q ? tau_b : tau_r;
        vref = out + (vref - out) * $exp(-dt / tau);
      end else begin
        // droop
        vref = clip(vref - droop * dt, 0.0, vdd);
      end
    end
    t_last = now;

    // charges frozen by switches opening now
    s_bp = 0.0;
    cs_sum = 0.0;
    for (int k = 0; k < 5; k++) begin
      s_bp   += cs(k) * bp[k];
      cs_sum += cs(k);
    end
    ct = cs_sum + cpx + ca;  // C_T
    if (s2_q && !s2) begin
      // Q_X = -sum cs_k V_BPk - ca V_A + qfix - (ca + C_T / a0) vn, so that the closed loop's OUT
      // below moves by exactly vn
      vn = noise_sample();
      qx = -s_bp - ca * va + qfix;
      qx -= (ca + ct / a0) * vn;
    end
    if (s6_q && !s6) qa = ca * (va - x);  // q_A = ca (V_A - V_X)

    // buffer
    vb = en_bg ? vbg + vosb : 0.0;

    // plates to VSS (s4, or the ramp in no time) or to V_B (s1), else held
    for (int k = 0; k < 5; k++)
      if (s4[k] || ramp) bp[k] = 0.0;
      else if (s1[k] && en_bg) bp[k] = vb;
    s_bp = 0.0;
    for (int k = 0; k < 5; k++) s_bp += cs(k) * bp[k];

    // X, OUT and A
    v_in = v_off(t) + (s6 ? 0.0 : vcal);
    if (s2) begin
      // X at VSS, OUT = vtrip + a0 (v_in - V_X) open loop
      x = 0.0;
      if (s5) out = 0.0;
      else if (az) out = vtrip;
      else if (en_ota) out = clip(vtrip + a0 * (v_in - x), 0.0, vdd);
      va = s6 ? out : x + qa / ca;  // OTA off and OUT released, OUT holds
    end else if (!s6) begin
      // X = (Q_X + sum cs_k V_BPk + q_A) / (C_S + cpx), open loop
      x = (qx + s_bp + qa) / (cs_sum + cpx);
      if (s5) out = 0.0;
      else if (az) out = vtrip;
      else if (en_ota) out = clip(vtrip + a0 * (v_in - x), 0.0, vdd);
      va = x + qa / ca;
    end else begin
      // OUT = (C_T v_in - sum cs_k V_BPk - Q_X) / (ca + C_T / a0), V_X = v_in - OUT / a0
      // while the loop is closed, else V_X = (Q_X + sum cs_k V_BPk + ca OUT) / C_T
      in_loop = 1'b0;
      if (s5) out = 0.0;
      else if (az) out = vtrip;
      else if (en_ota) begin
        out_cl  = (ct * v_in - s_bp - qx) / (ca + ct / a0);
        out     = clip(out_cl, 0.0, vdd);
        in_loop = (out == out_cl);
      end
      x = in_loop ? v_in - out / a0 : (qx + s_bp + ca * out) / ct;
      va = out;
    end
    cmp = (out > vtrip);  // comparator shifter

    s2_q    = s2;
    s6_q    = s6;
    s3_q    = s3;
    boost_q = boost;
  endtask

  // Evaluate after #0, once every flop of the controller has been updated, so that the changes
  // of one instant are taken together.
  always @(en_bg, en_ota, boost, ramp, slow, s1, s4, s2, s5, s6, s3, t, az) begin
    #0;
    evaluate();
  end

endmodule
