// pavsc_model: real-number model of the analog part of pavsc (bandgap, buffer, C_S array, OTA with
// its trim DAC and calibration cell, C_A, the switches, C_L and the comparator shifter), driven by
// the controller pavsc_ctrl through the same control lines as the transistor macro pavsc_top.
//
// It works by events: on every change of an input it first advances V_REF over the interval just
// ended, with the switch states that held through it (an exact exponential or a linear droop), then
// applies the new switch states. Between events every node but V_REF is constant, so nothing needs
// a clock. All quantities are in SI units (V, F, s, A, C).
//
// The equations follow the SC-PVREF of "Model of Switched-Capacitor Programmable Voltage
// Reference: Optimization for Ultra Low-Power Applications" (Boni, Caselli, SMACD 2022), section
// II.A: the gain law (1)-(2); the droop while S3 is open, (8), there through S3's off resistance,
// here a constant leakage current; and the refresh, (9), a first-order relaxation of V_REF towards
// the OTA's output. The settling of the buffer and the OTA, (4)-(7), is not modelled: V_B and OUT
// take their final values at the event that sets them.
//
// Nodes: BP_k, the bottom plate of C_S bit k; X, the top plates of the array and the OTA's
// inverting input (its non-inverting input is VSS); A, C_A's plate on the s6 side (OUTA); OUT, the
// OTA's output; VREF, the held output on C_L.
//
// Sign convention of the OTA (offsets referred to its inverting input X):
//   v_off(t) = vos + vtrim*(t - 16)        t = trim code 0..31, 16 = the search's mid-code
//   open loop:   OUT = vtrip + a0*(v_in - V_X), clipped to 0..vdd
//   closed loop: V_X = v_in - OUT/a0        (amplify and refresh)
//   v_in = v_off(t) + vcal while s6 is open (the calibration cell, on only then), else v_off(t).
// So v_off is the voltage at X that balances the OTA, the opposite sign of the ota_offset bench's
// ota_offset_mv (which prints -V(X)); vtrim equals that bench's lsb_mv (in V). A trim bit set draws
// its DAC current from the folding node FB, which moves OUT down: vtrim < 0, about -0.5 mV a step.
// The calibration cell draws from FA, which moves OUT up: vcal > 0, about half a step.
//
// The comparator shifter (pavsc_lvldn) gives cmp = 1 when OUT is above its trip point vtrip, at
// any time. In calibration X is held at 0 by s2, so after the auto-zero (az) releases OUT, cmp =
// (v_off(t) + vcal > 0). The controller keeps a trial bit when cmp = 1; with vtrim < 0 a kept bit
// lowers v_off, so the search converges on the largest t with v_off(t) + vcal > 0, which with
// vcal = |vtrim|/2 is the code nearest the null (within half a step of it). With vtrim > 0 the
// search runs away to a rail (0 or 31). While az is high OUT is held at vtrip and cmp reads 0.
// Outside calibration cmp follows OUT the same way, which the controller ignores.
//
// Charge on X (C_T = cs0+..+cs4 + cpx + ca):
//   s2 closed: V_X = 0.
//   s2 opening (the freeze): Q_X = sum_k cs_k*(0 - V_BPk) + ca*(0 - V_A) + qfix, after C_A's reset
//     (s5, s6, s2 closed: V_A = 0) the sum over the selected plates at V_B = vbg + vosb.
//   s2 open, s6 closed (amplify, refresh): Q_X = C_T*V_X - sum_k cs_k*V_BPk - ca*OUT with
//     V_X = v_in - OUT/a0, so OUT = (C_T*v_in - sum_k cs_k*V_BPk - Q_X) / (ca + C_T/a0).
//     With the plates at 0 and the ideal parameters, OUT = (cs0 + selected bits)/ca * vbg,
//     0.6 V + 0.12 V x code.
//   s6 open: C_A keeps the charge q_A = ca*(V_A - V_X) it had when s6 opened.
// Bottom plates: 0 while s4_k is closed or the ramp sink is on (the ramp's duration, tens of
// microseconds in the circuit, is not modelled); V_B while s1_k is closed with the buffer on;
// otherwise they hold.
// V_REF: while s3 is closed it relaxes towards OUT with tau_r (tau_b at BOOST); while s3 is open
// it droops at the rate droop = I_leak/C_L (droop > 0 discharges C_L), held within 0..vdd.
//
// Parameters: module variables with ideal defaults, overridden at time 0 by plusargs of the same
// name (+vbg=1.19 +vos=-2e-3 ...), and settable hierarchically by a bench after time 0 and before
// the enable (dut.vos = ...). With the defaults OUT is exactly 0.6 V + 0.12 V x code and the trim
// found is 16; V_REF reaches it within 10 nV by the end of the start-up period (what is left of
// its exponential settling).

`timescale 1ns / 1ps

module pavsc_model (
    input  logic       en_bg,
    input  logic       en_ota,
    input  logic       boost,
    input  logic       ramp,
    input  logic       slow,    // ramp rate only; the ramp's duration is not modelled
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
    output real        out,     // the OTA's output
    output real        x,       // the summing node X
    output real        vb       // the buffer's output V_B (0 while it is off)
);

  // ---- parameters (ideal defaults) ---------------------------------------------------------
  localparam real CU = 0.4e-12;  // one array unit: cap_cmim 16.3 x 16.3 um (pavsc_caparray)

  real vbg   = 1.2;      // V_BG, the bandgap's output
  real vosb  = 0.0;      // the buffer's offset: V_B = vbg + vosb while it is on
  real a0    = 1.0e12;   // the OTA's DC gain, V/V
  real vos   = 0.0;      // the OTA's offset at trim 16, at X (see the sign convention above)
  real vtrim = -0.5e-3;  // change of the OTA's offset per trim step (signed; < 0 converges)
  real vcal  = 0.25e-3;  // offset added by the calibration cell while s6 is open
  real cs0   = 5.0 * CU; // C_S0, always selected
  real cs1   = 1.0 * CU; // C_S1..C_S4: code bits 0..3
  real cs2   = 2.0 * CU;
  real cs3   = 4.0 * CU;
  real cs4   = 8.0 * CU;
  real ca    = 10.0 * CU;// C_A
  real cpx   = 0.0;      // capacitance from X to VSS besides the array's bits
  real qfix  = 0.0;      // charge put on X when s2 opens (injection of s2, at the freeze)
  real tau_r = 12.0e-6;  // V_REF's time constant towards OUT, s3 closed, normal bias
  real tau_b = 4.0e-6;   // the same at BOOST
  real droop = 0.0;      // V_REF's fall rate while s3 is open, V/s: the leakage off C_L over C_L
  real vdd   = 3.3;      // the analog supply: OUT's and V_REF's upper limit
  real vtrip = 0.65;     // the comparator shifter's trip point (0.55-0.8 V over the corners)

  // the value of +NAME=<number> if it is given, else dflt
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
  end

  // ---- state ---------------------------------------------------------------------------------
  real bp[5];        // bottom plate voltages
  real va;           // C_A's plate on the s6 side
  real qx;           // charge on X, while s2 is open
  real qa;           // C_A's charge ca*(V_A - V_X), while s6 is open
  real t_last;       // time of the last event, s
  // switch states through the interval since the last event
  logic s2_q = 1'b1, s6_q = 1'b1, s3_q = 1'b0, boost_q = 1'b0;

  initial begin
    foreach (bp[k]) bp[k] = 0.0;
    va = 0.0; qx = 0.0; qa = 0.0; t_last = 0.0;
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

  // the OTA's offset at X for trim code tc (tc unknown: mid-code)
  function automatic real v_off(input logic [4:0] tc);
    if ($isunknown(tc)) return vos;
    return vos + vtrim * (real'(int'(tc)) - 16.0);
  endfunction

  // ---- one event ---------------------------------------------------------------------------
  task automatic evaluate();
    real now, dt, tau, s_bp, cs_sum, ct, v_in, out_cl;
    logic in_loop;
    now = $realtime * 1.0e-9;
    dt  = now - t_last;

    // 1. V_REF over the interval just ended, under the states that held through it
    if (dt > 0.0) begin
      if (s3_q) begin
        tau  = boost_q ? tau_b : tau_r;
        vref = out + (vref - out) * $exp(-dt / tau);
      end else begin
        vref = clip(vref - droop * dt, 0.0, vdd);
      end
    end
    t_last = now;

    // 2. charges frozen by switches that open now, from the nodes as they were
    s_bp = 0.0;
    for (int k = 0; k < 5; k++) s_bp += cs(k) * bp[k];
    if (s2_q && !s2) qx = -s_bp - ca * va + qfix;  // X was at 0
    if (s6_q && !s6) qa = ca * (va - x);

    // 3. bottom plates and the buffer
    vb = en_bg ? vbg + vosb : 0.0;
    for (int k = 0; k < 5; k++)
      if (s4[k] || ramp) bp[k] = 0.0;
      else if (s1[k] && en_bg) bp[k] = vb;
    s_bp = 0.0;
    cs_sum = 0.0;
    for (int k = 0; k < 5; k++) begin
      s_bp   += cs(k) * bp[k];
      cs_sum += cs(k);
    end
    ct = cs_sum + cpx + ca;

    // 4. X, OUT and A
    v_in = v_off(t) + (s6 ? 0.0 : vcal);
    if (s2) begin
      // X held at VSS
      x = 0.0;
      if (s5) out = 0.0;
      else if (az) out = vtrip;
      else if (en_ota) out = clip(vtrip + a0 * (v_in - x), 0.0, vdd);
      // OTA off, OUT released: it holds
      va = s6 ? out : x + qa / ca;
    end else if (!s6) begin
      // X floats with C_S and C_A's charge; the OTA is open loop
      x = (qx + s_bp + qa) / (cs_sum + cpx);
      if (s5) out = 0.0;
      else if (az) out = vtrip;
      else if (en_ota) out = clip(vtrip + a0 * (v_in - x), 0.0, vdd);
      va = x + qa / ca;
    end else begin
      // X floats; C_A from X to OUT: the OTA's loop is closed unless OUT is held or clipped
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
    cmp = (out > vtrip);

    s2_q    = s2;
    s6_q    = s6;
    s3_q    = s3;
    boost_q = boost;
  endtask

  // Evaluate once the inputs of this instant have all settled (#0: after the controller's
  // flip-flops have all been updated), so that simultaneous changes are taken together.
  always @(en_bg, en_ota, boost, ramp, slow, s1, s4, s2, s5, s6, s3, t, az) begin
    #0;
    evaluate();
  end

endmodule
