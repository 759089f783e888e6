# ------------------------------------------------------------------------------
# test_post_trim.py  Bench figures and trim parse on known answers
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from kitref2t import post, trim
from kitref2t.measure import MeasureError

# fixed files for the garbled-input cases
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K_Q = 8.617333262e-5


def write_cols(path, cols):
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


# ---- read_prints -------------------------------------------------------------
def test_read_prints_known(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v(vref) = 2.19e-01\nv(xdut.vcore) = 2.18e-01\nnoise line\n")
    vals = post.read_prints(str(p), ["v(vref)", "v(xdut.vcore)"])
    assert vals == {"v(vref)": 0.219, "v(xdut.vcore)": 0.218}


def test_read_prints_missing_name(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v(vref) = 2.19e-01\n")
    with pytest.raises(MeasureError, match="v\\(xdut.vcore\\)"):
        post.read_prints(str(p), ["v(vref)", "v(xdut.vcore)"])


def test_read_prints_garbled():
    with pytest.raises(MeasureError, match="garbled"):
        post.read_prints(os.path.join(CASES, "post_op_garbled.txt"), ["v(vref)"])


def test_read_prints_nan():
    with pytest.raises(MeasureError, match="finite"):
        post.read_prints(os.path.join(CASES, "post_op_nan.txt"), ["v(vref)"])


def test_read_prints_no_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.read_prints(str(tmp_path / "absent.txt"), ["v(vref)"])


# ---- post func ---------------------------------------------------------------
OP_NAMES = {
    "v(vref)": 0.2196, "v(xdut.vcore)": 0.2180, "v(xdut.vch)": 0.6700,
    "v(xdut.vcl)": 0.2773, "v(xdut.xcore.nx)": 0.5100, "v(xdut.xcore.nd)": 0.0740,
    "v(xdut.xcore.nh)": 1.7999, "v(xdut.xcore.nt)": 0.8800, "v(vdd)": 1.8,
    "v(xdut.xbuf.s)": 1.0685, "v(xdut.xbuf.a)": 0.4521, "v(xdut.vcas)": 1.0812,
}

# restart time constants of the copies at codes 0, 5 and 15
RESTART_TAUS = {0: 0.3e-3, 5: 0.2e-3, 15: 0.25e-3}


def func_files(d, vset=0.22, idd=58e-9, ioff=0.3e-9, taus=None, iadc_off=52e-9,
               sleep_bumps=((23e-3, 0.030),)):
    """func files; sleep_bumps are (time, height) of VREF_ADC's bumps in the
    copy whose EN_ADC falls while EN is low, on its 12 mV floor."""
    taus = dict(RESTART_TAUS if taus is None else taus)
    with open(os.path.join(d, "func_op.txt"), "w") as fh:
        for k, v in OP_NAMES.items():
            fh.write(f"{k} = {v:.10e}\n")
    t = np.linspace(0, 40e-3, 8001)
    low = (t > 20.001e-3) & (t < 22.001e-3)
    on = t >= 22e-3 + 1e-6

    # EN falls over 20 ms to 20.001 ms and VREF falls after it; after EN
    # rises, an exponential approach from 0 with each code's time constant
    def vref(code_vset, tau):
        v = np.where(t <= 20.001e-3, code_vset, 0.0)
        return np.where(on, code_vset * (1 - np.exp(-(t - 22e-3 - 1e-6) / tau)), v)

    # EN_ADC of code 5 falls at 28 ms; VREF_ADC is 1.5 mV above VREF while on
    # and 10 mV once pulled down
    adc_off = t >= 28e-3
    i = np.where(low, ioff, np.where(adc_off, iadc_off, idd))
    en = np.where(low, 0.0, 1.8)
    vadc = np.where(adc_off, 0.010, vref(vset + 1.5e-3, taus[5]))
    vadc = np.where(low, 0.002, vadc)
    # the sleep copy: a 0.2 V bump before EN falls, outside the window read
    sleep = 0.012 + 0.2 * np.exp(-((t - 19e-3) / 0.3e-3) ** 2)
    for t_bump, height in sleep_bumps:
        sleep += height * np.exp(-((t - t_bump) / 0.3e-3) ** 2)
    # Vsup's current is negative when the source delivers
    write_cols(os.path.join(d, "func_tran.txt"),
               [t, vref(vset, taus[5]), -i, en, vref(vset + 0.025, taus[0]),
                vref(vset - 0.02, taus[15]), vadc, sleep])
    # vcore: 0.2 nS in parallel with 300 fF, a 1.5 ms time constant
    f = np.logspace(-1, 5, 121)
    z = 1 / (0.2e-9 + 2j * math.pi * f * 300e-15)
    write_cols(os.path.join(d, "func_zcore.txt"), [f, z.real, z.imag])


def run_post(monkeypatch, d, bench, temp=27.0, capsys=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    rc = post.main([bench])
    return rc


def figures(text):
    out = {}
    for line in text.splitlines():
        k, _, v = line.partition(" = ")
        out[k] = float(v)
    return out


def test_func_known(tmp_path, monkeypatch, capsys):
    func_files(str(tmp_path))
    assert run_post(monkeypatch, tmp_path, "func") == 0
    f = figures(capsys.readouterr().out)
    assert f["vref_v"] == pytest.approx(0.22, rel=1e-5)
    assert f["vref_code0_v"] == pytest.approx(0.245, rel=1e-5)
    assert f["vref_code15_v"] == pytest.approx(0.20, rel=1e-5)
    assert f["idd_na"] == pytest.approx(58.0, rel=1e-5)   # sign of i(Vsup) turned
    assert f["off_na"] == pytest.approx(0.3, rel=1e-5)
    assert f["idd_adc_off_na"] == pytest.approx(52.0, rel=1e-5)
    assert f["vref_adc_v"] == pytest.approx(0.2215, rel=1e-5)
    assert f["vref_adc_offset_mv"] == pytest.approx(1.5, rel=1e-4)
    assert f["vref_adc_off_v"] == pytest.approx(0.010, rel=1e-5)
    assert f["vref_adc_en_off_v"] == pytest.approx(0.002, rel=1e-5)
    assert f["vref_adc_en_cycle_v"] == pytest.approx(0.042, rel=1e-4)
    # 1% band of an exponential: t = tau * ln(100), 0.921 ms at code 5 (grid 5 us)
    for code, tau in RESTART_TAUS.items():
        assert f[f"restart_code{code}_ms"] == pytest.approx(tau * 1e3 * math.log(100), abs=0.01)
    assert f["restart_ms"] == pytest.approx(0.3 * math.log(100), abs=0.01)
    assert f["restart_worst_code"] == 0
    vt = K_Q * 300.15
    assert f["vds_m2_vt"] == pytest.approx(0.0740 / vt, rel=1e-5)
    assert f["vds_mc2_vt"] == pytest.approx((0.2180 - 0.0740) / vt, rel=1e-5)
    assert f["vds_m1_vt"] == pytest.approx((0.5100 - 0.2180) / vt, rel=1e-5)
    assert f["vds_mc1_vt"] == pytest.approx((0.8800 - 0.5100) / vt, rel=1e-5)
    assert f["vsd_mp1_v"] == pytest.approx(1.0685 - 0.4521, rel=1e-5)
    assert f["tau_vcore_ms"] == pytest.approx(1.5, rel=3e-3)
    assert f["c_vcore_ff"] == pytest.approx(300, rel=3e-3)
    assert f["g_vcore_ns"] == pytest.approx(0.2, rel=1e-6)


def test_func_restart_worst_both_orders(tmp_path, monkeypatch, capsys):
    # the slowest code is picked wherever it stands among the columns
    for taus, code in (({0: 0.1e-3, 5: 0.2e-3, 15: 0.4e-3}, 15),
                       ({0: 0.4e-3, 5: 0.2e-3, 15: 0.1e-3}, 0),
                       ({0: 0.1e-3, 5: 0.4e-3, 15: 0.2e-3}, 5)):
        func_files(str(tmp_path), taus=taus)
        assert run_post(monkeypatch, tmp_path, "func") == 0
        f = figures(capsys.readouterr().out)
        assert f["restart_worst_code"] == code
        assert f["restart_ms"] == pytest.approx(0.4 * math.log(100), abs=0.01)


def test_func_en_cycle_peak_both_orders(tmp_path, monkeypatch, capsys):
    # the larger of a bump and a dip, whichever comes first after EN rises
    for bumps, peak in ((((24e-3, 0.025), (30e-3, -0.060)), -0.048),
                        (((24e-3, -0.060), (30e-3, 0.025)), -0.048),
                        (((24e-3, 0.070), (30e-3, -0.040)), 0.082),
                        (((24e-3, -0.040), (30e-3, 0.070)), 0.082)):
        func_files(str(tmp_path), sleep_bumps=bumps)
        assert run_post(monkeypatch, tmp_path, "func") == 0
        f = figures(capsys.readouterr().out)
        assert f["vref_adc_en_cycle_v"] == pytest.approx(peak, rel=1e-3)


def test_func_en_cycle_column_missing_fails(tmp_path, monkeypatch, capsys):
    # a record written without the sleep copy's column
    func_files(str(tmp_path))
    p = tmp_path / "func_tran.txt"
    rows = [" ".join(r.split()[:7]) for r in p.read_text().splitlines()]
    p.write_text("\n".join(rows) + "\n")
    assert run_post(monkeypatch, tmp_path, "func") == 1
    assert "post func" in capsys.readouterr().err


def test_func_temperature_scales_vt(tmp_path, monkeypatch, capsys):
    func_files(str(tmp_path))
    assert run_post(monkeypatch, tmp_path, "func", temp=70.0) == 0
    f = figures(capsys.readouterr().out)
    assert f["vds_m2_vt"] == pytest.approx(0.0740 / (K_Q * 343.15), rel=1e-5)


def test_func_never_restarts_fails(tmp_path, monkeypatch, capsys):
    # VREF at code 15 is still rising at the end: its restart cannot be measured
    func_files(str(tmp_path), taus={0: 0.3e-3, 5: 0.2e-3, 15: 1.0})
    assert run_post(monkeypatch, tmp_path, "func") == 1
    assert "post func" in capsys.readouterr().err


def test_func_missing_admittance_fails(tmp_path, monkeypatch, capsys):
    func_files(str(tmp_path))
    os.remove(tmp_path / "func_zcore.txt")
    assert run_post(monkeypatch, tmp_path, "func") == 1
    assert "func_zcore.txt" in capsys.readouterr().err


def test_func_short_record_fails(tmp_path, monkeypatch, capsys):
    func_files(str(tmp_path))
    p = tmp_path / "func_tran.txt"
    rows = p.read_text().splitlines()
    p.write_text("\n".join(rows[:4000]) + "\n")   # ends at 20 ms
    assert run_post(monkeypatch, tmp_path, "func") == 1


def test_func_garbled_tran_fails(tmp_path, monkeypatch):
    func_files(str(tmp_path))
    p = tmp_path / "func_tran.txt"
    rows = p.read_text().splitlines()
    rows[100] = rows[100].replace("e", "x", 1)
    p.write_text("\n".join(rows) + "\n")
    assert run_post(monkeypatch, tmp_path, "func") == 1


def test_func_no_temp_fails(tmp_path, monkeypatch):
    func_files(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["func"]) == 1


# ---- post startup ------------------------------------------------------------
def startup_files(d, finals, waves, adc_finals=None, adc_waves=None):
    """finals and waves in the deck's column order, codes 0, 5 and 15, VREF
    then VREF_ADC; VREF_ADC is VREF's copy unless given."""
    adc_finals = finals if adc_finals is None else adc_finals
    adc_waves = waves if adc_waves is None else adc_waves
    (d / "startup_op.txt").write_text(
        "".join(f"v(vref{c}) = {v:.10e}\n" for c, v in zip(post.CODES, finals))
        + "".join(f"v(vref_adc{c}) = {v:.10e}\n" for c, v in zip(post.CODES, adc_finals)))
    t = np.linspace(0, 10e-3, 5001)
    write_cols(str(d / "startup_tran.txt"), [t] + [w(t) for w in waves] + [w(t) for w in adc_waves])


def approach(final, tau):
    return lambda t: final * (1 - np.exp(-t / tau))


def test_startup_known(tmp_path, monkeypatch, capsys):
    finals = (0.245, 0.22, 0.20)
    taus = (0.5e-3, 0.3e-3, 0.2e-3)
    startup_files(tmp_path, finals, [approach(v, tau) for v, tau in zip(finals, taus)])
    assert run_post(monkeypatch, tmp_path, "startup") == 0
    f = figures(capsys.readouterr().out)
    for code, tau in zip(post.CODES, taus):
        assert f[f"settle_code{code}_ms"] == pytest.approx(tau * 1e3 * math.log(100), abs=0.005)
    assert f["settle_ms"] == pytest.approx(0.5 * math.log(100), abs=0.005)
    assert f["settle_worst_code"] == 0
    assert f["vref_final_v"] == pytest.approx(0.22, rel=1e-9)


def test_startup_adc_known_both_orders(tmp_path, monkeypatch, capsys):
    # VREF_ADC slower than VREF at one code, in either column order
    finals = (0.245, 0.22, 0.20)
    vref_waves = [approach(v, 0.2e-3) for v in finals]
    for taus, code in (((0.3e-3, 0.6e-3, 0.4e-3), 5), ((0.6e-3, 0.3e-3, 0.4e-3), 0)):
        adc = [approach(v + 1e-3, tau) for v, tau in zip(finals, taus)]
        startup_files(tmp_path, finals, vref_waves, [v + 1e-3 for v in finals], adc)
        assert run_post(monkeypatch, tmp_path, "startup") == 0
        f = figures(capsys.readouterr().out)
        assert f["settle_ms"] == pytest.approx(0.2 * math.log(100), abs=0.005)
        assert f["settle_adc_worst_code"] == code
        assert f["settle_adc_ms"] == pytest.approx(0.6 * math.log(100), abs=0.005)
        assert f["vref_adc_final_v"] == pytest.approx(0.221, rel=1e-9)


def test_startup_adc_dead_fails(tmp_path, monkeypatch):
    finals = (0.22,) * 3
    waves = [approach(0.22, 0.3e-3)] * 3
    startup_files(tmp_path, finals, waves, finals, [lambda t: 0.0 * t] * 3)
    assert run_post(monkeypatch, tmp_path, "startup") == 1


def test_startup_worst_both_orders(tmp_path, monkeypatch, capsys):
    for taus, code in (((0.2e-3, 0.3e-3, 0.5e-3), 15), ((0.5e-3, 0.3e-3, 0.2e-3), 0)):
        startup_files(tmp_path, (0.22,) * 3, [approach(0.22, tau) for tau in taus])
        assert run_post(monkeypatch, tmp_path, "startup") == 0
        f = figures(capsys.readouterr().out)
        assert f["settle_worst_code"] == code
        assert f["settle_ms"] == pytest.approx(0.5 * math.log(100), abs=0.005)


def test_startup_flat_zero_fails(tmp_path, monkeypatch):
    # one dead copy fails the bench, whichever code it is
    for dead in range(3):
        waves = [approach(0.22, 0.3e-3)] * 3
        waves[dead] = lambda t: 0.0 * t
        startup_files(tmp_path, (0.22,) * 3, waves)
        assert run_post(monkeypatch, tmp_path, "startup") == 1


def test_startup_late_creep_fails(tmp_path, monkeypatch):
    # fast to 0.21 V, then a slow creep that is still 2% low at the end
    waves = [approach(0.22, 0.3e-3)] * 3
    waves[1] = lambda t: 0.21 + 0.0056 * t / 10e-3
    startup_files(tmp_path, (0.22,) * 3, waves)
    assert run_post(monkeypatch, tmp_path, "startup") == 1


def test_startup_missing_column_fails(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, (0.22,) * 3, [approach(0.22, 0.3e-3)] * 2)
    assert run_post(monkeypatch, tmp_path, "startup") == 1


# ---- post psrr ---------------------------------------------------------------
def test_psrr_known(tmp_path, monkeypatch, capsys):
    # h = 1e-3 / (1 + j f / 100 Hz): 60 dB at DC, 63.01 dB at 100 Hz
    f = np.logspace(0, 6, 61)
    # VREF_ADC 20 dB worse than VREF
    h = 1e-3 / (1 + 1j * f / 100.0)
    write_cols(str(tmp_path / "psrr_ac.txt"), [f, h.real, h.imag, 10 * h.real, 10 * h.imag])
    assert run_post(monkeypatch, tmp_path, "psrr") == 0
    out = figures(capsys.readouterr().out)
    assert out["psrr_100hz_db"] == pytest.approx(60 + 10 * math.log10(2), abs=1e-3)
    assert out["psrr_dc_db"] == pytest.approx(60.0, abs=1e-3)
    assert out["psrr_adc_100hz_db"] == pytest.approx(40 + 10 * math.log10(2), abs=1e-3)
    assert out["psrr_adc_dc_db"] == pytest.approx(40.0, abs=1e-3)


def test_psrr_vref_only_fails_as_psrr(tmp_path, monkeypatch, capsys):
    # a file without VREF_ADC's columns fails the psrr bench and serves psrr_vref
    f = np.logspace(0, 6, 61)
    h = 1e-3 / (1 + 1j * f / 100.0)
    write_cols(str(tmp_path / "psrr_ac.txt"), [f, h.real, h.imag])
    assert run_post(monkeypatch, tmp_path, "psrr") == 1
    assert run_post(monkeypatch, tmp_path, "psrr_vref") == 0
    out = figures(capsys.readouterr().out)
    assert out["psrr_100hz_db"] == pytest.approx(60 + 10 * math.log10(2), abs=1e-3)


# ---- post line ---------------------------------------------------------------
def test_line_known(tmp_path, monkeypatch, capsys):
    # VREF = 0.22 + 20 uV/V * (VDD - 1.8), swept downward as the deck does
    vdd = np.linspace(1.95, 1.2, 76)
    write_cols(str(tmp_path / "line_dc.txt"), [vdd, 0.22 + 20e-6 * (vdd - 1.8)])
    assert run_post(monkeypatch, tmp_path, "line") == 0
    out = figures(capsys.readouterr().out)
    assert out["line_mv_per_v"] == pytest.approx(0.02, rel=1e-5)
    assert out["low_supply_mv_per_v"] == pytest.approx(0.02, rel=1e-5)


def test_post_unknown_bench():
    assert post.main(["nobench"]) == 2


# ---- trim --------------------------------------------------------------------
def trim_log(vref, vdd=1.8, drop=None, repeat=None, plot_repeat=None, garble=None):
    """Echo lines as the trim deck prints them; vref(code, temp) gives VREF."""
    lines, n = [], 0
    for phase, v, temps in (("search", 1.8, trim.SEARCH_TEMPS), ("tc", vdd, trim.TC_TEMPS)):
        for code in trim.CODES:
            for t in temps:
                n += 1
                key = (phase, code, t)
                if key == drop:
                    continue
                plot = f"op{n}"
                if key == plot_repeat:
                    plot = f"op{n - 1}"
                line = (f"pt phase={phase} code={code} temp={t:g} vdd={v} "
                        f"plot={plot} vref={vref(code, t):.9f}")
                if key == garble:
                    line = line.replace("vref=", "vref=0.2x")
                lines.append(line)
                if key == repeat:
                    lines.append(line.replace(f"plot={plot}", f"plot=op{n}b"))
    return "\n".join(lines) + "\n"


def linear_core(code, t):
    # slope falls with the code and crosses zero between codes 6 and 7:
    # dV/dT = (6.4 - code) * 10 uV/C, so code 6 has the least |V(70) - V(0)|
    return 0.22 + (6.4 - code) * 10e-6 * (t - 27.0) - 0.003 * code


def test_trim_known_answer():
    search, sweep = trim.parse(trim_log(linear_core), 1.8)
    code, _ = trim.pick_trim_code(search, trim.CODES, trim.SEARCH_TEMPS)
    assert code == 6
    # box TC of a straight line: |slope| / Vmean; Vmean is V at 35 C
    vmean = linear_core(6, 35.0)
    assert trim.tc_at(sweep, 6) == pytest.approx(0.4 * 10e-6 / vmean * 1e6, rel=1e-5)
    assert trim.tc_at(sweep, 5) == pytest.approx(1.4 * 10e-6 / linear_core(5, 35.0) * 1e6, rel=1e-5)
    assert trim.v27(sweep, 5) == pytest.approx(linear_core(5, 27.0), abs=1e-9)


def test_trim_reach_known_answer():
    # linear_core: e(code) = (6.4 - code) * 10 uV/C / V(code, 27 C), in ppm/C
    _, sweep = trim.parse(trim_log(linear_core), 1.8)
    e = {c: (6.4 - c) * 10e-6 / linear_core(c, 27.0) * 1e6 for c in (0, 5, 15)}
    e5, up, down = trim.reach(sweep)
    assert e5 == pytest.approx(e[5], rel=1e-6) and e5 > 0
    assert up == pytest.approx(e[0] - e[5], rel=1e-6) and up > 0
    assert down == pytest.approx(e[5] - e[15], rel=1e-6) and down > 0
    # a core whose slope rises with the code flips every sign
    _, flipped = trim.parse(trim_log(lambda c, t: linear_core(15 - c, t)), 1.8)
    f5, fup, fdown = trim.reach(flipped)
    assert fup < 0 and fdown < 0


def test_trim_reach_missing_end_fails():
    _, sweep = trim.parse(trim_log(linear_core, drop=("tc", 15, 70.0)), 1.8)
    with pytest.raises(MeasureError, match="missing"):
        trim.reach(sweep)


def test_trim_corner_supply_used():
    search, sweep = trim.parse(trim_log(linear_core, vdd=1.5), 1.5)
    assert len(search) == 32 and len(sweep) == 16 * 15


def test_trim_missing_point_fails():
    search, sweep = trim.parse(trim_log(linear_core, drop=("tc", 6, 35.0)), 1.8)
    with pytest.raises(MeasureError, match="missing"):
        trim.tc_at(sweep, 6)


def test_trim_missing_search_point_fails():
    search, _ = trim.parse(trim_log(linear_core, drop=("search", 3, 70.0)), 1.8)
    with pytest.raises(MeasureError, match="missing"):
        trim.pick_trim_code(search, trim.CODES, trim.SEARCH_TEMPS)


def test_trim_repeated_point_fails():
    with pytest.raises(MeasureError, match="repeated"):
        trim.parse(trim_log(linear_core, repeat=("tc", 4, 10.0)), 1.8)


def test_trim_repeated_plot_fails():
    # a failed op leaves the previous plot current: its name repeats
    with pytest.raises(MeasureError, match="plot .* repeated"):
        trim.parse(trim_log(linear_core, plot_repeat=("tc", 9, 50.0)), 1.8)


def test_trim_garbled_line_fails():
    with pytest.raises(MeasureError, match="point line"):
        trim.parse(trim_log(linear_core, garble=("search", 2, 0.0)), 1.8)


def test_trim_wrong_supply_fails():
    with pytest.raises(MeasureError, match="unexpected supply"):
        trim.parse(trim_log(linear_core, vdd=1.5), 1.8)


def test_trim_command_without_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "kitref2t.trim"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 1
    assert "SIGNOFF_HEADER is not set" in r.stderr
