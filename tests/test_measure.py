# ------------------------------------------------------------------------------
# test_measure.py  Known-answer checks of the measurements
# ------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from kitref2t.measure import (
    MeasureError,
    box_tc_ppm,
    end_tc_ppm,
    line_mv_per_v,
    loop_margins,
    node_time_constant,
    pick_trim_code,
    psrr_db,
    read_columns,
    settle_ms,
    worst,
)

# small wrdata-style inputs, good and broken
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# ---- read_columns ------------------------------------------------------------
def test_read_singlescale():
    d = read_columns(case("measure_dc_single.txt"), 3)
    assert d.shape == (3, 3)
    assert d[:, 0].tolist() == [1.5, 1.6, 1.7]
    assert d[1, 1] == pytest.approx(0.3001)
    assert d[2, 2] == pytest.approx(0.3101)


def test_read_pairs_complex_blank_line():
    # plain wrdata, two complex vectors: (f, re, im) twice; a blank line is skipped
    d = read_columns(case("measure_ac_pairs.txt"), 6)
    assert d.shape == (3, 6)
    h = d[:, 1] + 1j * d[:, 2]
    # h = 1e-3 / (1 + j f / 100 Hz): PSRR at 100 Hz = 60 + 10 log10(2) dB
    assert psrr_db(d[:, 0], h, 100.0) == pytest.approx(60 + 10 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("name, ncols", [
    ("measure_missing.txt", 3),
    ("measure_empty.txt", 3),
    ("measure_garbled.txt", 3),
    ("measure_nan.txt", 3),
    ("measure_inf.txt", 3),
    ("measure_ragged.txt", 3),
    ("measure_one_row.txt", 3),
    ("measure_header.txt", 3),
    ("measure_dc_single.txt", 4),
    ("measure_dc_single.txt", 2),
])
def test_read_bad_input_fails(name, ncols):
    with pytest.raises(MeasureError):
        read_columns(case(name), ncols)


# ---- box_tc_ppm --------------------------------------------------------------
def test_box_tc_linear():
    t = np.arange(0.0, 70.1, 5.0)
    v = 0.3 + 20e-6 * (t - 35.0)  # 1.4 mV over 70 C at 0.3 V mean
    assert box_tc_ppm(t, v) == pytest.approx(1.4e-3 / (0.3 * 70) * 1e6, rel=1e-9)
    # a negative slope gives the same positive box TC
    assert box_tc_ppm(t, v[::-1]) == pytest.approx(66.6667, abs=1e-3)


def test_box_tc_bow():
    t = np.array([0.0, 35.0, 70.0])
    v = np.array([0.299, 0.300, 0.299])  # 1 mV bow
    assert box_tc_ppm(t, v) == pytest.approx(1e-3 / (v.mean() * 70) * 1e6, rel=1e-12)


@pytest.mark.parametrize("t, v", [
    ([27.0, 27.0], [0.3, 0.31]),
    ([0.0, 70.0], [0.3]),
    ([0.0, 70.0], [0.3, float("nan")]),
    ([0.0, 70.0], [-0.3, -0.31]),
    ([], []),
])
def test_box_tc_bad(t, v):
    with pytest.raises(MeasureError):
        box_tc_ppm(t, v)


# ---- end_tc_ppm --------------------------------------------------------------
def test_end_tc_known_slope_and_sign():
    # +1.4 mV over 0 to 70 C at 0.3 V: +66.67 ppm/C; swapping the ends flips the sign
    assert end_tc_ppm(0.0, 0.2993, 70.0, 0.3007, 0.3) == pytest.approx(66.6667, abs=1e-3)
    assert end_tc_ppm(0.0, 0.3007, 70.0, 0.2993, 0.3) == pytest.approx(-66.6667, abs=1e-3)
    # the nominal voltage divides: twice the voltage, half the TC
    assert end_tc_ppm(0.0, 0.2993, 70.0, 0.3007, 0.6) == pytest.approx(33.3333, abs=1e-3)


@pytest.mark.parametrize("args", [
    (70.0, 0.30, 0.0, 0.31, 0.3),           # temperatures swapped
    (0.0, 0.30, 0.0, 0.31, 0.3),            # one temperature
    (0.0, 0.30, 70.0, 0.31, 0.0),           # zero nominal
    (0.0, float("nan"), 70.0, 0.31, 0.3),
    (0.0, "0.3x", 70.0, 0.31, 0.3),
    ([0.0, 0.0], [0.30, 0.30], [70.0, 70.0], [0.31, 0.31], [0.3, 0.3]),  # arrays, not numbers
])
def test_end_tc_bad(args):
    with pytest.raises(MeasureError):
        end_tc_ppm(*args)


# ---- psrr_db -----------------------------------------------------------------
F = np.logspace(0, 6, 61)


def one_pole(fp):
    return 1e-3 / (1 + 1j * F / fp)


def test_psrr_one_pole():
    assert psrr_db(F, one_pole(1e3), 100.0) == pytest.approx(60 + 10 * math.log10(1.01), abs=1e-3)
    assert psrr_db(F, one_pole(100.0), 100.0) == pytest.approx(63.0103, abs=1e-3)
    # magnitude input gives the same
    assert psrr_db(F, np.abs(one_pole(100.0)), 100.0) == pytest.approx(63.0103, abs=1e-3)
    # off-grid point on the -20 dB/decade slope
    assert psrr_db(F, one_pole(100.0), 3e3) == pytest.approx(60 + 10 * math.log10(901), abs=0.02)


def test_psrr_bad():
    h = one_pole(100.0)
    with pytest.raises(MeasureError):
        psrr_db(F, h, 2e6)
    with pytest.raises(MeasureError):
        psrr_db(F, h, 0.5)
    with pytest.raises(MeasureError):
        psrr_db(F[::-1], h, 100.0)
    bad = h.copy()
    bad[3] = 0
    with pytest.raises(MeasureError):
        psrr_db(F, bad, 100.0)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        psrr_db(F, bad, 100.0)
    with pytest.raises(MeasureError):
        psrr_db(F[:-1], h, 100.0)


# ---- settle_ms ---------------------------------------------------------------
T = np.linspace(0.0, 4e-3, 4001)  # 4 ms at 1 us
VF = 0.3  # operating-point value
TAU = 0.2e-3
T_SETTLE = TAU * math.log(100) * 1e3  # 0.921 ms


def test_settle_first_order_rise_and_fall():
    rise = VF * (1 - np.exp(-T / TAU))
    assert settle_ms(T, rise, VF) == pytest.approx(T_SETTLE, abs=0.005)
    fall = VF * (1 + np.exp(-T / TAU))
    assert settle_ms(T, fall, VF) == pytest.approx(T_SETTLE, abs=0.005)


def test_settle_is_last_exit_not_first_entry():
    v = VF * (1 - np.exp(-T / TAU))
    v[(T >= 2.0e-3) & (T <= 2.1e-3)] *= 1.02  # late 2% glitch
    assert settle_ms(T, v, VF) == pytest.approx(2.1, abs=0.002)


def test_settle_never_outside():
    assert settle_ms(T, np.full(T.size, VF), VF) == 0.0


def test_settle_flat_zero_fails():
    with pytest.raises(MeasureError):
        settle_ms(T, np.zeros(T.size), VF)
    with pytest.raises(MeasureError):  # op dead as well: outside the window
        settle_ms(T, np.zeros(T.size), 0.0)


def test_settle_late_creep_fails():
    creep = VF * (1 - np.exp(-T / 25e-3))
    with pytest.raises(MeasureError):
        settle_ms(T, creep, VF)
    # fast step to 97% then a 25 ms creep: judged against its own end value
    # it would pass near 1 ms; against the op value it must fail
    v = VF * (1 - np.exp(-T / TAU)) * (0.97 + 0.03 * (1 - np.exp(-T / 25e-3)))
    assert settle_ms(T, v, v[-1]) < 1.5
    with pytest.raises(MeasureError):
        settle_ms(T, v, VF)


def test_settle_end_tolerance_edge():
    v = VF * (1 - np.exp(-T / TAU))
    assert settle_ms(T, v * 1.004, VF) > 0
    with pytest.raises(MeasureError):
        settle_ms(T, v * 1.006, VF)


def test_settle_bad_input():
    v = VF * (1 - np.exp(-T / TAU))
    with pytest.raises(MeasureError):
        settle_ms(T[::-1], v, VF)
    with pytest.raises(MeasureError):
        settle_ms([], [], VF)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        settle_ms(T, bad, VF)
    with pytest.raises(MeasureError):
        settle_ms(T, v, float("nan"))
    with pytest.raises(MeasureError):
        settle_ms(T[:-1], v, VF)


# ---- line_mv_per_v -----------------------------------------------------------
VDD = np.linspace(1.2, 1.95, 76)
# 1.2 mV/V inside 1.5 to 1.95 V, a steep drop below 1.5 V that must be excluded
VREF = 0.3 + 1.2e-3 * VDD - 0.05 * np.clip(1.5 - VDD, 0, None)


def test_line_known_slope():
    assert line_mv_per_v(VDD, VREF, 1.5, 1.95) == pytest.approx(1.2, abs=1e-6)
    assert line_mv_per_v(VDD[::-1], VREF[::-1], 1.5, 1.95) == pytest.approx(1.2, abs=1e-6)
    # over 1.2 to 1.8 V the drop is included: (0.72 mV + 15 mV) / 0.6 V
    assert line_mv_per_v(VDD, VREF, 1.2, 1.8) == pytest.approx((0.72e-3 + 0.015) / 0.6 * 1e3, abs=1e-6)


def test_line_bad():
    with pytest.raises(MeasureError):  # sweep stops short
        line_mv_per_v(VDD[:-5], VREF[:-5], 1.5, 1.95)
    with pytest.raises(MeasureError):  # 2 points only
        line_mv_per_v([1.5, 1.95], [0.3, 0.3005], 1.5, 1.95)
    with pytest.raises(MeasureError):
        line_mv_per_v(VDD, VREF, 1.95, 1.5)
    bad = VREF.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        line_mv_per_v(VDD, bad, 1.5, 1.95)


# ---- loop_margins ------------------------------------------------------------
FL = np.logspace(0, 8, 401)


def test_loop_two_pole():
    a0, p1, p2 = 1000.0, 100.0, 1e5
    t = a0 / ((1 + 1j * FL / p1) * (1 + 1j * FL / p2))
    # |t| = 1: u = f^2 solves u^2/(p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    r = loop_margins(FL, t)
    assert r["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert r["ugf_hz"] == pytest.approx(fu, rel=0.02)
    assert r["gm_db"] == 999.0


def test_loop_three_equal_poles():
    a0, p = 4.0, 1e4
    t = a0 / (1 + 1j * FL / p) ** 3
    x = math.sqrt(a0 ** (2 / 3) - 1)
    r = loop_margins(FL, t)
    assert r["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.5)  # 27.1
    assert r["ugf_hz"] == pytest.approx(p * x, rel=0.02)
    # phase -180 at p*sqrt(3), where |t| = a0 / 8
    assert r["gm_db"] == pytest.approx(20 * math.log10(8 / a0), abs=0.05)


def test_loop_unstable_reports_negative_margins():
    a0, p = 20.0, 1e4
    t = a0 / (1 + 1j * FL / p) ** 3
    x = math.sqrt(a0 ** (2 / 3) - 1)
    r = loop_margins(FL, t)
    assert r["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.5)  # -25.1
    assert r["gm_db"] == pytest.approx(20 * math.log10(8 / a0), abs=0.05)  # -7.96


def test_loop_bad():
    two = 1000.0 / ((1 + 1j * FL / 100.0) * (1 + 1j * FL / 1e5))
    with pytest.raises(MeasureError):  # starts below 1
        loop_margins(FL, 0.5 / (1 + 1j * FL / 100.0))
    with pytest.raises(MeasureError):  # never crosses 1 in the sweep
        loop_margins(FL, 1e3 / (1 + 1j * FL / 1e9))
    with pytest.raises(MeasureError):  # probe sign reversed
        loop_margins(FL, -two)
    bad = two.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        loop_margins(FL, bad)
    with pytest.raises(MeasureError):
        loop_margins(FL[::-1], two)


# ---- worst -------------------------------------------------------------------
def test_worst_both_orders():
    assert worst([0.5, 0.7], "min") == (0.5, 0)
    assert worst([0.7, 0.5], "min") == (0.5, 1)
    assert worst([0.5, 0.7], "max") == (0.7, 1)
    assert worst([0.7, 0.5], "max") == (0.7, 0)
    assert worst([-3.0, 2.0, -1.0], "min") == (-3.0, 0)
    assert worst([-1.0, 2.0, -3.0], "min") == (-3.0, 2)


@pytest.mark.parametrize("values, kind", [
    ([], "min"),
    ([0.5, float("nan")], "max"),
    ([0.5, 0.7], "mean"),
])
def test_worst_bad(values, kind):
    with pytest.raises(MeasureError):
        worst(values, kind)


# ---- pick_trim_code ----------------------------------------------------------
def trim_table():
    # |V70 - V0| = |code - 5.3| * 0.1 mV: code 5; a dropped abs() would give 0,
    # a max pick 15
    pts = []
    for c in range(16):
        v0 = 0.30 + 1e-3 * c
        pts.append((c, 0.0, v0))
        pts.append((c, 70.0, v0 + (c - 5.3) * 1e-4))
    return pts


def test_trim_known_code():
    code, table = pick_trim_code(trim_table())
    assert code == 5
    assert sorted(table) == list(range(16))
    assert table[5][0] == pytest.approx(0.305)
    assert table[5][1] == pytest.approx(0.305 - 0.3e-4)


def test_trim_shuffled():
    pts = trim_table()
    order = np.random.default_rng(7).permutation(len(pts))
    code, _ = pick_trim_code([pts[i] for i in order])
    assert code == 5
    code, _ = pick_trim_code(pts[::-1])
    assert code == 5


def test_trim_tie_lower_code():
    pts = []
    for c in range(16):
        d = {4: -0.125, 6: 0.125}.get(c, 0.25)
        pts += [(c, 0.0, 0.25), (c, 70.0, 0.25 + d)]
    assert pick_trim_code(pts)[0] == 4
    assert pick_trim_code(pts[::-1])[0] == 4


def test_trim_repeated_and_missing_fail():
    pts = trim_table()
    with pytest.raises(MeasureError):  # repeated point
        pick_trim_code(pts + [(3, 70.0, 0.303)])
    missing = [p for p in pts if (p[0], p[1]) != (7, 0.0)]
    with pytest.raises(MeasureError):  # missing point
        pick_trim_code(missing)
    with pytest.raises(MeasureError):  # one missing, one repeated, count unchanged
        pick_trim_code(missing + [(3, 70.0, 0.303)])


@pytest.mark.parametrize("extra", [
    (16, 0.0, 0.3),
    (3, 27.0, 0.3),
    (3.5, 0.0, 0.3),
])
def test_trim_unknown_point_fails(extra):
    with pytest.raises(MeasureError):
        pick_trim_code(trim_table() + [extra])


def test_trim_nan_fails():
    pts = trim_table()
    pts[9] = (pts[9][0], pts[9][1], float("nan"))
    with pytest.raises(MeasureError):
        pick_trim_code(pts)


# ---- node_time_constant ------------------------------------------------------
def rc_node(f, g, c):
    return 1 / (g + 2j * math.pi * np.asarray(f) * c)


def test_time_constant_known_node():
    f = np.logspace(-1, 5, 121)
    g, c, tau = node_time_constant(f, rc_node(f, 2e-10, 4e-13))
    assert g == pytest.approx(2e-10, rel=1e-6)
    assert tau == pytest.approx(2e-3, rel=2e-3)
    assert c == pytest.approx(4e-13, rel=2e-3)


def test_time_constant_catches_a_factor_of_two():
    f = np.logspace(-1, 5, 121)
    _, _, tau_a = node_time_constant(f, rc_node(f, 2e-10, 4e-13))
    _, _, tau_b = node_time_constant(f, rc_node(f, 2e-10, 8e-13))
    assert tau_b / tau_a == pytest.approx(2.0, rel=5e-3)


def test_time_constant_first_pole_wins_in_both_orders():
    # two nodes' impedances in parallel: the first crossing sets tau, whichever
    # node is listed first
    f = np.logspace(-1, 5, 241)
    slow, fast = rc_node(f, 1e-10, 1e-12), rc_node(f, 1e-10, 1e-13)
    for za, zb in ((slow, fast), (fast, slow)):
        z = 1 / (1 / za + 1 / zb)
        _, _, tau = node_time_constant(f, z)
        assert tau == pytest.approx(1.1e-12 / 2e-10, rel=5e-3)


def test_time_constant_no_pole_in_sweep_fails():
    f = np.logspace(-1, 1, 21)
    with pytest.raises(MeasureError, match="no pole"):
        node_time_constant(f, rc_node(f, 1e-6, 1e-15))


def test_time_constant_sweep_above_pole_fails():
    f = np.logspace(3, 5, 21)
    with pytest.raises(MeasureError, match="above the pole"):
        node_time_constant(f, rc_node(f, 1e-10, 1e-12))


def test_time_constant_negative_conductance_fails():
    f = np.logspace(-1, 5, 61)
    with pytest.raises(MeasureError, match="not positive"):
        node_time_constant(f, rc_node(f, -1e-10, 1e-12))


def test_time_constant_garbled_input_fails():
    f = np.logspace(-1, 5, 61)
    z = rc_node(f, 1e-10, 1e-12)
    z[10] = np.nan
    with pytest.raises(MeasureError):
        node_time_constant(f, z)
    with pytest.raises(MeasureError):
        node_time_constant(f[:-1], rc_node(f, 1e-10, 1e-12))
    with pytest.raises(MeasureError):
        node_time_constant(f[::-1], rc_node(f, 1e-10, 1e-12))
    with pytest.raises(MeasureError):
        node_time_constant(["a", "b"], [1, 2])
