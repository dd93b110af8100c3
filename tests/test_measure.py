# ==================================================================================================
# tests/test_measure.py
# Tests of the measurement code
# ==================================================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from pavsc import MeasureError
from pavsc import codestep, drift, noise, pick, spiceout, top, worst

CASES = Path(__file__).parent / "cases"


# ---- Noise ---------------------------------------------------------------------------------------
def test_ktc_of_1pf_at_300k():
    # sqrt(k * 300 K / 1 pF) = 64.3 uV
    assert noise.ktc_v(1e-12, 300 - 273.15) * 1e6 == pytest.approx(64.3, abs=0.1)


def test_ktc_scales_as_inverse_root_of_c():
    assert noise.ktc_v(4e-12, 27) == pytest.approx(noise.ktc_v(1e-12, 27) / 2, rel=1e-9)


def test_frozen_charge_on_x():
    # sqrt(k T C_X) / C_A with C_X = 12.4 pF, C_A = 4 pF: 56.7 uV at 27 C, 63.6 uV at 105 C
    assert noise.frozen_charge_v(12.4e-12, 4e-12, 27) * 1e6 == pytest.approx(56.7, abs=0.1)
    assert noise.frozen_charge_v(12.4e-12, 4e-12, 105) * 1e6 == pytest.approx(63.6, abs=0.1)


def test_noise_sum_at_alpha_one_is_the_full_weight_sum():
    # a hold that takes each sample whole: the old sum, the bandgap's two bands in quadrature
    t = noise.output_noise_uv(2.0, 90.0, 120.0, 40.0, 12.4e-12, 4e-12, 50e-12, 27, 1.0)
    assert math.hypot(t["vn_bg_lo_uv"], t["vn_bg_hi_uv"]) == pytest.approx(300.0)
    assert t["vn_x_uv"] == pytest.approx(noise.frozen_charge_v(12.4e-12, 4e-12, 27) * 1e6)
    expect = math.sqrt(300**2 + t["vn_x_uv"] ** 2 + 40**2 + t["vn_cl_uv"] ** 2)
    assert t["vn_uv"] == pytest.approx(expect)


def test_noise_weight_at_alpha_0p3():
    assert noise.hold_weight(0.3) ** 2 == pytest.approx(0.3 / 1.7, rel=1e-12)
    t = noise.output_noise_uv(2.0, 90.0, 120.0, 40.0, 12.4e-12, 4e-12, 50e-12, 27, 0.3)
    w = math.sqrt(0.3 / 1.7)
    assert t["vn_bg_lo_uv"] == pytest.approx(180.0)
    assert t["vn_bg_hi_uv"] == pytest.approx(240.0 * w)
    assert t["vn_x_uv"] == pytest.approx(w * noise.frozen_charge_v(12.4e-12, 4e-12, 27) * 1e6)
    assert t["vn_ota_uv"] == 40.0
    assert t["vn_cl_uv"] == pytest.approx(noise.ktc_v(50e-12, 27) * 1e6)


def test_hold_corner():
    # alpha / (2 pi T) with T = 50 us
    assert noise.hold_corner_hz(0.3) == pytest.approx(0.3 / (2 * math.pi * 50e-6))


@pytest.mark.parametrize("alpha", [None, "0.3", float("nan"), 0.0, -0.2, 1.2, True])
def test_noise_refuses_a_missing_garbled_zero_or_large_alpha(alpha):
    with pytest.raises(MeasureError, match="alpha"):
        noise.hold_weight(alpha)
    with pytest.raises(MeasureError, match="alpha"):
        noise.output_noise_uv(2.0, 90.0, 120.0, 40.0, 12.4e-12, 4e-12, 50e-12, 27, alpha)


def test_flat_spectrum_splits_in_the_ratio_of_its_bands():
    freq = np.logspace(0, 8, 161)
    density = np.full_like(freq, 1e-6)
    low, high = noise.band_powers(freq, density, 500.0)
    assert low == pytest.approx(1e-12 * (500 - 1), rel=1e-9)
    assert high == pytest.approx(1e-12 * (1e8 - 500), rel=1e-9)


def test_falling_spectrum_bands_are_exact_for_a_power_law():
    # 1/f power: the band below f_s holds ln(f_s / f_0)
    freq = np.logspace(0, 6, 121)
    density = np.sqrt(1e-10 / freq)
    low, high = noise.band_powers(freq, density, 1e3)
    assert low == pytest.approx(1e-10 * math.log(1e3), rel=1e-9)
    assert high == pytest.approx(1e-10 * math.log(1e3), rel=1e-9)


def test_spectrum_split_outside_it_is_refused():
    freq = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError, match="outside"):
        noise.band_powers(freq, np.ones_like(freq), 2e6)


def geometric_reads(kick, ratio, n=noise.REFRESHES, level=2.4, offset=0.0):
    """Reads after n refreshes of a hold that keeps ratio of the error each time, offset a read."""
    reads, e = [], kick
    for _ in range(n):
        e *= ratio
        reads.append(level + offset + e)
    return reads


def test_alpha_from_geometric_corrections():
    # a -5 mV kick returned by 0.2 a refresh, each read 20 uV off the held level
    hold = noise.alpha_from_reads(-5e-3, geometric_reads(-5e-3, 0.8, offset=-20e-6))
    assert hold["alpha"] == pytest.approx(0.2, rel=1e-9)
    for k in range(1, noise.REFRESHES - 1):
        assert hold[f"alpha_{k}"] == pytest.approx(0.2, rel=1e-9)


def test_alpha_refuses_corrections_that_do_not_undo_the_kick_or_are_not_geometric():
    reads = geometric_reads(-5e-3, 0.8)
    reads[3] = reads[2] - 1e-4
    with pytest.raises(MeasureError, match="undo"):
        noise.alpha_from_reads(-5e-3, reads)
    reads = geometric_reads(-5e-3, 0.8)
    reads[3] = reads[2] + (reads[3] - reads[2]) * 0.5
    with pytest.raises(MeasureError, match="geometric"):
        noise.alpha_from_reads(-5e-3, reads)
    with pytest.raises(MeasureError, match="kick"):
        noise.alpha_from_reads(-0.2e-3, geometric_reads(-0.2e-3, 0.8))
    with pytest.raises(MeasureError, match="refreshes"):
        noise.alpha_from_reads(-5e-3, geometric_reads(-5e-3, 0.8, n=3))


def synthetic_kick(ratio=0.78, kick=-5e-3):
    """A made-up kick record: start-up ends at 163.5 us, a kick at 167.25 us, refreshes every 50 us."""
    # s3 closed 70.5-163.5 us, then 210.5-212.5 us and every 50 us after; V_REF steps to the
    # kick's level at 167.25 us and keeps ratio of its error at each refresh's end.
    t = np.arange(0, 416e-6, 0.1e-6)
    s3 = np.zeros_like(t)
    s3[(t >= 70.5e-6) & (t < 163.5e-6)] = 1.2
    vref = np.full_like(t, 2.4)
    e = kick
    vref[t >= 167.25e-6] = 2.4 + e
    for k in range(5):
        close, open_ = 210.5e-6 + 50e-6 * k, 212.5e-6 + 50e-6 * k
        s3[(t >= close) & (t < open_)] = 1.2
        e *= ratio
        vref[t >= open_] = 2.4 + e
    return {"time": t, "vref": vref, "s3": s3, "en": np.where(t >= 5e-6, 1.2, 0.0),
            "kick": np.where((t >= 167.25e-6) & (t < 171.25e-6), 1.0, 0.0)}


def test_kick_reads_known_answer():
    step, reads = noise.kick_reads(synthetic_kick(), 1.2)
    assert step == pytest.approx(-5e-3, rel=1e-9)
    hold = noise.alpha_from_reads(step, [v for _, v in reads])
    assert hold["alpha"] == pytest.approx(0.22, rel=1e-6)
    assert [t for t, _ in reads] == pytest.approx([213.5e-6 + 50e-6 * k for k in range(5)],
                                                  abs=0.1e-6)


def test_kick_reads_need_five_refreshes_and_one_kick():
    tab = synthetic_kick()
    cut = tab["time"] < 400e-6
    with pytest.raises(MeasureError, match="fewer than 5"):
        noise.kick_reads({k: v[cut] for k, v in tab.items()}, 1.2)
    tab["kick"] = np.zeros_like(tab["kick"])
    with pytest.raises(MeasureError, match="no single kick"):
        noise.kick_reads(tab, 1.2)


def test_recovery_from_a_kick():
    r = noise.recovery(0.2, 50.5e-12)
    assert r["t_10pct_us"] == pytest.approx(50 * math.log(0.1) / math.log(0.8))
    assert r["q_1mv_fc"] == pytest.approx(0.2 * 50.5e-12 * 1e-3 * 1e15)
    assert r["standing_uv_per_uv"] == pytest.approx(0.8 / 0.2)


# ---- Box drift -----------------------------------------------------------------------------------
def test_box_method_on_exact_ramp():
    # 1.2 V rising 60 uV/C is 50 ppm/C, the nominal at 27 C
    temps = drift.TEMPS_C
    volts = [1.2 + 60e-6 * (t - 27) for t in temps]
    assert drift.box_ppm(temps, volts) == pytest.approx(50.0, rel=1e-9)
    # falling ramp, same figure
    falling = [1.2 - 60e-6 * (t - 27) for t in temps]
    assert drift.box_ppm(temps, falling) == pytest.approx(50.0, rel=1e-9)


def test_box_method_of_a_bowed_curve_uses_the_extremes():
    temps = drift.TEMPS_C
    volts = [1.2 - 1e-6 * (t - 27) ** 2 for t in temps]
    span = max(volts) - min(volts)
    assert drift.box_ppm(temps, volts) == pytest.approx(span / (1.2 * 145) * 1e6, rel=1e-9)


def test_box_method_needs_the_nominal_temperature():
    with pytest.raises(MeasureError):
        drift.box_ppm([-40, 105], [1.2, 1.21])


# ---- Worst pick ----------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_in_both_orders(order):
    values = {"typical": 3.0, "slow_cold": 7.5, "fast_hot": -2.0, "typical/s3": 5.0}
    items = dict(list(values.items())[::order])
    assert worst.worst(items, "max") == ("slow_cold", 7.5)
    assert worst.worst(items, "min") == ("fast_hot", -2.0)


def test_worst_pick_rejects_nothing_and_bad_bound():
    with pytest.raises(MeasureError):
        worst.worst({}, "max")
    with pytest.raises(MeasureError):
        worst.worst({"a": 1.0}, "abs")


# ---- ngspice output ------------------------------------------------------------------------------
def test_read_figures_good():
    fig = spiceout.read_figures(CASES / "spiceout/good.log", ["vn_bgbuf_uv", "c_l_pf"])
    assert fig == {"vn_bgbuf_uv": 150.5, "c_l_pf": 50.5}


def test_read_figures_garbled_fails():
    with pytest.raises(MeasureError, match="garbled|not a number"):
        spiceout.read_figures(CASES / "spiceout/garbled.log", ["vn_ota_uv"])


def test_read_figures_missing_name_fails():
    with pytest.raises(MeasureError, match="no figure line"):
        spiceout.read_figures(CASES / "spiceout/truncated.log", ["vn_bgbuf_uv", "vn_ota_uv"])


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        spiceout.read_figures(tmp_path / "none.log", ["x"])


def test_read_table_good_and_bad(tmp_path):
    tab = spiceout.read_table(CASES / "spiceout/good_table.txt", ["time", "vref"])
    assert list(tab["vref"]) == [0.0, 0.5, 1.0]
    for bad in ("short_row.txt", "nan_row.txt"):
        with pytest.raises(MeasureError):
            spiceout.read_table(CASES / "spiceout" / bad, ["time", "vref"])
    with pytest.raises(MeasureError, match="no column"):
        spiceout.read_table(CASES / "spiceout/good_table.txt", ["time", "x"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        spiceout.read_table(empty, ["time"])


# ---- Noise operating points ----------------------------------------------------------------------
@pytest.mark.parametrize("vbg, out", [(0.02, 2.4), (1.2, 0.03), (1.6, 2.4), (1.2, 2.6)])
def test_noise_refuses_a_dead_operating_point(vbg, out):
    with pytest.raises(MeasureError, match="operating point|OUT sits"):
        noise.check_operating_points(vbg, out, 2.4)


# ---- Whole-circuit figures (pavsc.top) -----------------------------------------------------------
def synthetic_top(code=15, vbg=1.2, offset=0.003, trim=21, residual=0.0003):
    """A made-up top-bench table with a known answer: enable at 5 us, wakes every 50 us."""
    # Steady periods start at clock 100. s4 of the selected plates opens at phase 0 and closes
    # 0.1 us into phase 30, with plate k at 2 mV x (k + 1) and X at `residual` over the clock
    # before. s3 is closed in phases 31-36 and opens at clocks 137, 187 and 237.
    t = np.arange(0, 250e-6, 0.01e-6)  # the benches' 10 ns step
    vddl = 1.2
    clock = np.floor(t / 1e-6)
    en = np.where(t >= 5e-6, vddl, 0.0)
    phase = (clock - 100) % 50
    steady = clock >= 100
    en_bg = np.where((t >= 5e-6) & (clock < 80) | steady & (phase < 17), vddl, 0.0)
    s3 = np.where(steady & (phase >= 31) & (phase < 37), vddl, 0.0)
    g = (5 + code) / 10
    target = g * vbg + offset
    vref = np.where(t < 5e-6, 0.0, target * (1 - np.exp(-(t - 5e-6) / 20e-6)))
    idd = np.where(steady & (phase < 38), 6e-6, 1e-6)
    s2 = np.where(steady & (phase >= 16) & (phase < 38), 0.0, vddl)
    x = np.where(steady & (phase >= 17) & (phase < 28), -0.05, 0.0)
    # plates and X held until s4 closes
    held = steady & ((phase < 30) | (phase == 30) & (t - clock * 1e-6 < 0.1e-6))
    x = np.where(held & (phase >= 29), residual, x)
    x = np.where(steady & (phase == 38), -0.4, x)  # dip while s2 holds X, not counted
    selected = [0] + [k + 1 for k in range(4) if code >> k & 1]
    table = dict(time=t, vref=vref, vbg=np.full_like(t, vbg), x=x, idd=idd, en=en, en_bg=en_bg,
                 s2=s2, s3=s3)
    for k in range(5):
        chosen = k in selected
        table[f"s4_{k}"] = np.where(held & chosen, 0.0, vddl)
        table[f"bp{k}"] = np.where(held & chosen, 2e-3 * (k + 1), 0.0)
    for k in range(5):
        table[f"t{k}"] = np.full_like(t, vddl if trim >> k & 1 else 0.0)
    return table


def test_top_measure_known_answer():
    tab = synthetic_top()
    r = top.measure(tab, 15, 1.2)
    assert r["vbg_v"] == pytest.approx(1.2)

    def v(t_read):
        return 2.403 * (1 - math.exp(-(t_read - 5e-6) / 20e-6))

    # Reads 1 us after each s3 opening at clocks 138, 188 and 238 approach the target 2.403 V
    # geometrically, so the settled level is the target itself.
    assert r["vref_v"] == pytest.approx(2.403, abs=1e-6)
    assert r["vref_extrap_mv"] == pytest.approx((2.403 - v(238e-6)) * 1e3, abs=1e-3)
    assert r["err_mv"] == pytest.approx(3.0, abs=1e-3)
    assert r["vref_step_mv"] == pytest.approx((v(238e-6) - v(188e-6)) * 1e3, abs=0.01)
    assert r["startup_err_mv"] == pytest.approx((2.403 - v(138e-6)) * 1e3, abs=0.01)
    # 2.403 exp(-(t - 5u)/20u) is 12 mV at t_settle
    t_settle = 5e-6 + 20e-6 * math.log(2.403 / 12e-3)
    assert r["settle_us"] == pytest.approx((t_settle - 5e-6) * 1e6, abs=0.1)
    # 38 us at 6 uA and 12 us at 1 uA
    assert r["idd_ua"] == pytest.approx((38 * 6 + 12 * 1) / 50, abs=0.05)
    assert r["x_min_v"] == pytest.approx(-0.05)
    assert r["residual_mv"] == pytest.approx(0.3, abs=0.01)
    assert r["bp_at_s4_mv"] == pytest.approx(10.0, abs=0.01)  # plate 4, the highest selected
    assert r["trim"] == 21


def test_top_plates_follow_the_code():
    r = top.measure(synthetic_top(code=0), 0, 1.2)
    assert r["bp_at_s4_mv"] == pytest.approx(2.0, abs=0.01)  # plate 0 alone is selected
    r = top.measure(synthetic_top(code=4), 4, 1.2)
    assert r["bp_at_s4_mv"] == pytest.approx(8.0, abs=0.01)  # plates 0 and 3 (code bit 2)


def test_top_residual_sign_is_its_size():
    r = top.measure(synthetic_top(residual=-0.0004), 15, 1.2)
    assert r["residual_mv"] == pytest.approx(0.4, abs=0.01)
    assert r["residual_signed_mv"] == pytest.approx(-0.4, abs=0.01)


def test_top_error_sign_and_gain():
    low = top.measure(synthetic_top(code=0, vbg=1.25, offset=-0.004), 0, 1.2)
    assert low["vref_v"] < 0.5 * 1.25
    r_plus = top.measure(synthetic_top(code=0, vbg=1.25, offset=+0.004), 0, 1.2)
    assert r_plus["err_mv"] == pytest.approx(low["err_mv"], abs=0.05)


# ---- Settled level from the refresh reads --------------------------------------------------------
@pytest.mark.parametrize("ratio", [0.8, 0.65])
@pytest.mark.parametrize("sign", [1, -1])
def test_settled_level_of_a_geometric_approach(ratio, sign):
    # reads 2.4 V - 5 mV x ratio^k: the limit is 2.4 V, the last read 5 mV x ratio^2 from it
    reads = [2.4 - sign * 5e-3 * ratio**k for k in range(3)]
    level, extra = top.settled_level(reads)
    assert level == pytest.approx(2.4, abs=1e-9)
    assert extra == pytest.approx(sign * 5e-3 * ratio**2, abs=1e-9)


def test_settled_level_takes_the_last_three_reads():
    reads = [1.0, 2.4 - 5e-3, 2.4 - 4e-3, 2.4 - 3.2e-3]
    assert top.settled_level(reads)[0] == pytest.approx(2.4, abs=1e-9)


def test_settled_level_of_a_resolved_last_read_is_the_last():
    reads = [2.4, 2.40002, 2.400024]
    assert top.settled_level(reads) == (reads[-1], 0.0)


@pytest.mark.parametrize("reads", [[2.4, 2.40001, 2.40002],     # not shrinking
                                   [2.4, 2.40002, 2.40001],     # turning back
                                   [2.4, 2.4, 2.40002]])        # a step from nothing
def test_settled_level_refuses_reads_that_are_not_geometric(reads):
    with pytest.raises(MeasureError, match="geometrically"):
        top.settled_level(reads)


def test_settled_level_needs_three_reads():
    with pytest.raises(MeasureError, match="three"):
        top.settled_level([2.39, 2.4])


def test_top_needs_two_refreshes_after_the_start_up():
    tab = synthetic_top()
    cut = tab["time"] < 200e-6
    with pytest.raises(MeasureError, match="fewer than two refreshes"):
        top.measure({k: v[cut] for k, v in tab.items()}, 15, 1.2)


def test_top_without_refresh_fails():
    tab = synthetic_top()
    tab["s3"] = np.zeros_like(tab["s3"])
    with pytest.raises(MeasureError, match="refresh"):
        top.measure(tab, 15, 1.2)


# ---- Worst of a bench's figures (pavsc.pick) -----------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_pick_from_a_log_in_both_orders(tmp_path, order):
    lines = ["pm_0a = 81.6", "pm_15a = 87.5", "pm_0b = 79.25", "noise line", "pm_15b = 114.4"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines[::order]) + "\n")
    names = ["pm_0a", "pm_15a", "pm_0b", "pm_15b"][::order]
    assert pick.pick(log, "min", names) == ("pm_0b", 79.25)
    assert pick.pick(log, "max", names) == ("pm_15b", 114.4)


def test_pick_refuses_a_missing_or_garbled_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wake1_us = 4.1\nwake2_us = nan\n")
    with pytest.raises(MeasureError):
        pick.pick(log, "max", ["wake1_us", "wake2_us"])
    with pytest.raises(MeasureError):
        pick.pick(log, "max", ["wake1_us", "wake3_us"])
    with pytest.raises(MeasureError):
        pick.pick(log, "max", [])


# ---- Code change in sleep (pavsc.codestep) -------------------------------------------------------
def synthetic_step(code_to=15, vbg=1.2, dip=0.5, tstep=150e-6):
    """A code change at tstep: V_REF dips to `dip` V, then settles with tau 10 us to G*V_BG."""
    # wakes in phases 0-16 of 50 us periods from clock 0, s3 closed in phases 31-36
    t = np.arange(0, 400e-6, 0.01e-6)
    vddl = 1.2
    clock = np.floor(t / 1e-6)
    phase = clock % 50
    en = np.where(t >= 5e-6, vddl, 0.0)
    en_bg = np.where(phase < 17, vddl, 0.0)
    s3 = np.where((phase >= 31) & (phase < 37), vddl, 0.0)
    target = (5 + code_to) / 10 * vbg
    t0 = tstep + 20e-6  # the dip, 20 us after the step
    vref = np.where(t < tstep, 0.6,
                    np.where(t < t0, dip, target + (dip - target) * np.exp(-(t - t0) / 10e-6)))
    return dict(time=t, vref=vref, vbg=np.full_like(t, vbg), en=en, en_bg=en_bg, s3=s3)


def test_codestep_known_answer():
    r = codestep.measure(synthetic_step(), 15, 150e-6, 1.2)
    assert r["vref_min_v"] == pytest.approx(0.5)
    assert r["vref_v"] == pytest.approx(2.4, abs=1e-6)
    assert r["err_mv"] == pytest.approx(0.0, abs=1e-3)
    # |v - 2.4| = 1.9 exp(-(t - t0)/10 us) falls to 12 mV 10 us * ln(1.9/0.012) after t0
    assert r["settle_us"] == pytest.approx(20 + 10 * math.log(1.9 / 0.012), abs=0.05)


def test_codestep_down_and_wrong_code():
    r = codestep.measure(synthetic_step(code_to=0, dip=0.3), 0, 150e-6, 1.2)
    assert r["vref_v"] == pytest.approx(0.6, abs=1e-6)
    # read with code 15's gain instead, the error is the whole 1.8 V difference
    wrong = codestep.measure(synthetic_step(code_to=0, dip=0.3), 15, 150e-6, 1.2)
    assert wrong["err_mv"] == pytest.approx(1800, abs=0.01)


def test_codestep_needs_its_refreshes_and_its_step():
    tab = synthetic_step()
    with pytest.raises(MeasureError):
        codestep.measure(tab, 15, 390e-6, 1.2)  # no refreshes after the step
    with pytest.raises(MeasureError):
        codestep.measure(tab, 15, 500e-6, 1.2)  # the step lies outside the run
