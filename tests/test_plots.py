# ------------------------------------------------------------------------------
# test_plots.py  Readers of the datasheet plots
# ------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from kitref2t import plots, trim
from kitref2t.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def write_cols(path, cols):
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


# ---- corner supplies ---------------------------------------------------------
def test_corner_vdd_from_limits():
    vdd = plots.corner_vdd(os.path.join(ROOT, plots.LIMITS))
    assert vdd == {"tt": 1.8, "ss_cold": 1.5, "ff_hot": 1.95}


def test_corner_vdd_missing_corner_fails(tmp_path):
    p = tmp_path / "limits.toml"
    p.write_text('kind = "models"\n[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(MeasureError, match="ss_cold"):
        plots.corner_vdd(str(p))


def test_corner_vdd_garbled_fails(tmp_path):
    p = tmp_path / "limits.toml"
    p.write_text('[[corner]]\nname = "tt\n')
    with pytest.raises(MeasureError):
        plots.corner_vdd(str(p))


# ---- trimmed curve -----------------------------------------------------------
def slope_core(code, t):
    # dV/dT = (8.6 - code) * 10 uV/C: code 9 has the least change, code 8 the next
    return 0.23 + (8.6 - code) * 10e-6 * (t - 27.0) - 0.002 * code


def trim_lines(vref, vdd):
    lines, n = [], 0
    for phase, v, temps in (("search", trim.SEARCH_VDD, trim.SEARCH_TEMPS), ("tc", vdd, trim.TC_TEMPS)):
        for code in trim.CODES:
            for t in temps:
                n += 1
                lines.append(f"pt phase={phase} code={code} temp={t:g} vdd={v} "
                             f"plot=op{n} vref={vref(code, t):.9f}")
    return lines


def test_trimmed_curve_known_answer():
    code, temps, vrefs = plots.trimmed_curve("\n".join(trim_lines(slope_core, 1.5)), 1.5)
    assert code == 9
    assert temps == trim.TC_TEMPS
    assert vrefs == pytest.approx([slope_core(9, t) for t in temps], abs=1e-9)


def test_trimmed_curve_pick_in_both_orders():
    # the least change wins whichever order the log lists the codes in
    lines = trim_lines(slope_core, 1.8)
    forward = plots.trimmed_curve("\n".join(lines), 1.8)
    backward = plots.trimmed_curve("\n".join(reversed(lines)), 1.8)
    assert forward[0] == backward[0] == 9
    assert forward[2] == backward[2]


def test_trimmed_curve_wrong_supply_fails():
    with pytest.raises(MeasureError):
        plots.trimmed_curve("\n".join(trim_lines(slope_core, 1.5)), 1.95)


def test_trimmed_curve_missing_point_fails():
    lines = [l for l in trim_lines(slope_core, 1.5) if "phase=tc code=9 temp=35 " not in l]
    with pytest.raises(MeasureError, match="code 9"):
        plots.trimmed_curve("\n".join(lines), 1.5)


def test_trimmed_curve_garbled_fails():
    lines = trim_lines(slope_core, 1.5)
    lines[40] = lines[40].replace("vref=", "vref=0.2x")
    with pytest.raises(MeasureError):
        plots.trimmed_curve("\n".join(lines), 1.5)


def test_trimmed_curve_empty_log_fails():
    with pytest.raises(MeasureError):
        plots.trimmed_curve("ngspice stopped\n", 1.8)


# ---- psrr, restart and phase margin -----------------------------------------
F = np.logspace(0, 6, 121)


def test_psrr_curve_known(tmp_path):
    # VREF_ADC's columns differ, so a curve read from them fails the check
    h = 1e-3 / (1 + 1j * F / 100.0)
    write_cols(tmp_path / "psrr_ac.txt", [F, h.real, h.imag, 10 * h.real, 10 * h.imag])
    f, psrr = plots.psrr_curve(str(tmp_path / "psrr_ac.txt"))
    assert f == pytest.approx(F)
    assert psrr[0] == pytest.approx(60.0, abs=1e-3)
    assert np.interp(2.0, np.log10(f), psrr) == pytest.approx(63.0103, abs=1e-3)


def test_psrr_curve_garbled_fails():
    with pytest.raises(MeasureError):
        plots.psrr_curve(case("measure_garbled.txt"))


def test_psrr_curve_zero_fails(tmp_path):
    write_cols(tmp_path / "psrr_ac.txt", [F, np.zeros(F.size), np.zeros(F.size), 1e-3 + 0 * F, 0 * F])
    with pytest.raises(MeasureError, match="zero"):
        plots.psrr_curve(str(tmp_path / "psrr_ac.txt"))


def test_restart_curve_known(tmp_path):
    t = np.linspace(0, 40e-3, 4001)
    v = np.where(t < 22e-3, 0.0, 0.23)
    write_cols(tmp_path / "func_tran.txt", [t, v, -58e-9 * np.ones(t.size), np.full(t.size, 1.8),
                                            v + 0.02, v - 0.02, v + 0.001, 0.015 + 0 * t])
    after, vref = plots.restart_curve(str(tmp_path / "func_tran.txt"))
    assert after[0] == pytest.approx(0.0, abs=1e-12)
    assert after[-1] == pytest.approx(18e-3)
    assert np.all(vref == 0.23)


def test_restart_curve_short_record_fails(tmp_path):
    t = np.linspace(0, 20e-3, 201)
    write_cols(tmp_path / "func_tran.txt", [t] * 8)
    with pytest.raises(MeasureError, match="before EN rises"):
        plots.restart_curve(str(tmp_path / "func_tran.txt"))


def test_phase_margin_one_pole(tmp_path):
    # 1000 / (1 + j f / 10 Hz): one pole, 90 deg margin and a hair
    t = 1000 / (1 + 1j * F / 10.0)
    write_cols(tmp_path / "stab_t.txt", [F, t.real, t.imag])
    pm = plots.phase_margin(str(tmp_path / "stab_t.txt"))
    assert pm == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(1000 ** 2 - 1))), abs=0.05)


# ---- model sweep -------------------------------------------------------------
def test_model_sweep_known():
    sweep = plots.read_model_sweep([case("model_sweep_good.csv")])
    assert sorted(sweep) == ["ss_cold", "tt"]
    assert sorted(sweep["tt"]) == list(trim.CODES)
    temps, vrefs = sweep["tt"][5]
    assert temps.tolist() == [0.0, 35.0, 70.0]
    assert vrefs.tolist() == pytest.approx([0.2301 * (1 + 10e-6 * (t - 27)) for t in temps], abs=1e-6)


def test_model_sweep_split_files_add_up(tmp_path):
    lines = open(case("model_sweep_good.csv")).read().splitlines()
    header, rows = lines[0], lines[1:]
    (tmp_path / "a.csv").write_text("\n".join([header] + [r for r in rows if r.startswith("tt,")]) + "\n")
    (tmp_path / "b.csv").write_text("\n".join([header] + [r for r in rows if not r.startswith("tt,")]) + "\n")
    split = plots.read_model_sweep([str(tmp_path / "a.csv"), str(tmp_path / "b.csv")])
    whole = plots.read_model_sweep([case("model_sweep_good.csv")])
    assert split.keys() == whole.keys()
    assert np.array_equal(split["ss_cold"][15][1], whole["ss_cold"][15][1])


@pytest.mark.parametrize("name, match", [
    ("model_sweep_garbled.csv", "non-numeric"),
    ("model_sweep_missing_code.csv", "code 11"),
    ("model_sweep_header.csv", "columns"),
    ("measure_empty.txt", "empty"),
])
def test_model_sweep_bad_fails(name, match):
    with pytest.raises(MeasureError, match=match):
        plots.read_model_sweep([case(name)])


def test_model_sweep_repeated_point_fails(tmp_path):
    text = open(case("model_sweep_good.csv")).read()
    (tmp_path / "a.csv").write_text(text)
    (tmp_path / "b.csv").write_text(text)
    with pytest.raises(MeasureError, match="repeated"):
        plots.read_model_sweep([str(tmp_path / "a.csv"), str(tmp_path / "b.csv")])


def test_model_sweep_bad_code_and_voltage_fail(tmp_path):
    lines = open(case("model_sweep_good.csv")).read().splitlines()
    for bad, match in (("tt,16,0,0.23", "code 16"), ("tt,2.5,0,0.23", "code 2.5"),
                       ("tt,3,0,nan", "NaN"), ("tt,3,0,230", "reference voltage")):
        (tmp_path / "m.csv").write_text("\n".join(lines + [bad]) + "\n")
        with pytest.raises(MeasureError, match=match):
            plots.read_model_sweep([str(tmp_path / "m.csv")])


# ---- vref_temp.png -----------------------------------------------------------
SIM_LOG = "Not a sign-off. Schematic of kr_ibias, kr_cbias, kr_buf, kr_bufadc; runs in build/plots/trim/spec\n"


def trim_runs(tmp_path, monkeypatch):
    """Trim runs of the three corners under tmp_path, the plots written to tmp_path/doc."""
    vdd = plots.corner_vdd(os.path.join(ROOT, plots.LIMITS))
    for corner in plots.CORNERS:
        folder = tmp_path / "runs" / "trim" / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "trim.log").write_text("\n".join(trim_lines(slope_core, vdd[corner])) + "\n")
    (tmp_path / "runs" / "trim.log").write_text(SIM_LOG)
    monkeypatch.setattr(plots, "RUNS", str(tmp_path / "runs"))
    monkeypatch.setattr(plots, "MODEL_SWEEP", str(tmp_path / "model_sweep"))
    monkeypatch.setattr(plots, "DOC", str(tmp_path / "doc"))
    return vdd


def model_csv(tmp_path, corners, text=None):
    (tmp_path / "model_sweep").mkdir()
    lines = open(case("model_sweep_good.csv")).read().splitlines()
    body = [l for l in lines[1:] if l.startswith("tt,")]
    rows = [lines[0]] + [l.replace("tt,", f"{c},", 1) for c in corners for l in body]
    (tmp_path / "model_sweep" / "sweep.csv").write_text(text or "\n".join(rows) + "\n")


def test_vref_temp_without_model_draws_transistors_and_fails(tmp_path, monkeypatch):
    vdd = trim_runs(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="model sweep"):
        plots.plot_vref_temp(vdd)
    size = os.path.getsize(tmp_path / "doc" / "vref_temp.png")
    assert 0 < size < plots.MAX_PNG_BYTES


def test_vref_temp_with_model_drawn(tmp_path, monkeypatch):
    vdd = trim_runs(tmp_path, monkeypatch)
    model_csv(tmp_path, plots.CORNERS)
    plots.plot_vref_temp(vdd)
    size = os.path.getsize(tmp_path / "doc" / "vref_temp.png")
    assert 0 < size < plots.MAX_PNG_BYTES


def test_vref_temp_model_corner_missing_fails(tmp_path, monkeypatch):
    vdd = trim_runs(tmp_path, monkeypatch)
    model_csv(tmp_path, ("tt", "ss_cold"))
    with pytest.raises(MeasureError, match="ff_hot"):
        plots.plot_vref_temp(vdd)
    assert not os.path.exists(tmp_path / "doc" / "vref_temp.png")


def test_vref_temp_garbled_model_fails_loudly(tmp_path, monkeypatch):
    vdd = trim_runs(tmp_path, monkeypatch)
    model_csv(tmp_path, (), text=open(case("model_sweep_garbled.csv")).read())
    with pytest.raises(MeasureError, match="non-numeric"):
        plots.plot_vref_temp(vdd)
    assert not os.path.exists(tmp_path / "doc" / "vref_temp.png")


def test_vref_temp_missing_run_fails(tmp_path, monkeypatch):
    vdd = trim_runs(tmp_path, monkeypatch)
    os.remove(tmp_path / "runs" / "trim" / "spec" / "trim" / "ff_hot" / "trim.log")
    with pytest.raises(MeasureError, match="trim.log"):
        plots.plot_vref_temp(vdd)


# ---- signoff sim output ------------------------------------------------------
@pytest.mark.parametrize("text, words", [
    (SIM_LOG, "kr_core extracted, other blocks schematic"),
    ("Not a sign-off. Schematic of kr_ibias, kr_cbias, kr_core, kr_buf, kr_bufadc; runs in x\n", "schematic"),
])
def test_netlists_known(tmp_path, monkeypatch, text, words):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    (tmp_path / "psrr.log").write_text("psrr tt temp=0.0: psrr_100hz_db=71.4\n" + text)
    assert plots.netlists("psrr") == words


@pytest.mark.parametrize("text", [
    "",
    "Not a sign-off. Configured netlists; runs in build/plots/psrr/spec\n",
    "Not a sign-off. Schematic of kr_ibias, kr_widget; runs in x\n",
    SIM_LOG + SIM_LOG,
])
def test_netlists_unread_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    (tmp_path / "psrr.log").write_text(text)
    with pytest.raises(MeasureError):
        plots.netlists("psrr")


def test_netlists_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    with pytest.raises(MeasureError, match="psrr.log"):
        plots.netlists("psrr")


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


@pytest.mark.parametrize("returncode, stdout, ok", [
    (0, "psrr tt temp=0.0: psrr_100hz_db=71.4\n" + SIM_LOG, True),
    # a missed row still gives its curve
    (1, "startup ss_cold temp=0.0: settle_ms=3.9\nrow startup, missed on the schematic: "
        "3.9 ms (at most 2) at ss_cold temp=0.0\n" + SIM_LOG, True),
    (1, "noise tt: the post of bench noise exited with 1: no output; see x/post.log\n" + SIM_LOG, False),
    (1, "noise tt: ngspice: vector zz is not available; see x/run.log\n" + SIM_LOG, False),
    (2, "SIGNOFF ERROR: cannot read the configuration\n", False),
])
def test_simulate_reads_failures(tmp_path, monkeypatch, returncode, stdout, ok):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    monkeypatch.setattr(plots.subprocess, "run", lambda *a, **k: Finished(returncode, stdout))
    if ok:
        plots.simulate("psrr")
    else:
        with pytest.raises(MeasureError):
            plots.simulate("psrr")
    assert (tmp_path / "psrr.log").read_text() == stdout


def test_sim_args_all_corners_nominal():
    args = plots.sim_args("stab")
    assert args[:4] == ["signoff", "sim", plots.CONFIG, "stab"]
    assert args[args.index("--corner") + 1] == "tt,ss_cold,ff_hot"
    assert args[-2:] == ["--samples", "0"]
    assert "cload=2p,3p,4p,5p,6p,7p,8p,10p" in args


# ---- ADC output ----------------------------------------------------------------
def adc_file(path, stop=50e-3):
    t = np.linspace(0, stop, 2001)
    cols = [t, np.full(t.size, 0.23), np.full(t.size, 0.2315), np.where(t > 0.015, 0.2315, 0.0),
            np.full(t.size, 1.8), np.full(t.size, 1.8), np.full(t.size, -118e-9)]
    write_cols(path, cols)


def test_adc_waves_known(tmp_path):
    adc_file(tmp_path / "adc_tran.txt")
    t, vref, vadc, vsamp = plots.adc_waves(str(tmp_path / "adc_tran.txt"))
    assert t[-1] == pytest.approx(50e-3)
    assert np.all(vref == 0.23) and np.all(vadc == 0.2315)
    assert vsamp[0] == 0.0 and vsamp[-1] == 0.2315


def test_adc_waves_short_record_fails(tmp_path):
    adc_file(tmp_path / "adc_tran.txt", stop=35e-3)
    with pytest.raises(MeasureError, match="before"):
        plots.adc_waves(str(tmp_path / "adc_tran.txt"))


def test_adc_waves_garbled_fails(tmp_path):
    adc_file(tmp_path / "adc_tran.txt")
    p = tmp_path / "adc_tran.txt"
    rows = p.read_text().splitlines()
    rows[10] = rows[10].replace("e", "q", 1)
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        plots.adc_waves(str(p))
