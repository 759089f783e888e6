# ------------------------------------------------------------------------------
# test_model.py  Model fit, worst error, parse and compiled model
# ------------------------------------------------------------------------------
import csv
import math
import os
import subprocess

import numpy as np
import pytest

from kitref2t import model, trim
from kitref2t.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KNOWN = {"V0": 0.2500, "a1": 80e-6, "a2": -4.0e-7, "n": 1.20, "S_line": -30e-6}
KNOWN_R = 0.25


def case(name):
    return os.path.join(CASES, name)


def text(name):
    return open(case(name), encoding="ascii").read()


def synthetic(params, r, digits=None):
    """Fit points as the bench takes them: codes 0 and 15 over temperature, two supplies."""
    points = [(c, t, model.FIT_VDD, model.model_vref(params, r, c, t, model.FIT_VDD))
              for c in model.FIT_CODES for t in model.TEMPS]
    points += [(c, model.LINE_TEMP, v, model.model_vref(params, r, c, model.LINE_TEMP, v))
               for c in model.FIT_CODES for v in model.LINE_VDDS]
    if digits:
        points = [(c, t, v, round(x, digits)) for c, t, v, x in points]
    return points


# ---- fit ---------------------------------------------------------------------
def test_fit_recovers_known_parameters():
    params, resid = model.fit(synthetic(KNOWN, KNOWN_R), KNOWN_R)
    for key, value in KNOWN.items():
        assert params[key] == pytest.approx(value, rel=1e-7, abs=1e-12)
    assert resid < 1e-12


def test_fit_from_microvolt_points():
    # ngspice echoes VREF to 1 uV; the parameters must still come back closely
    params, resid = model.fit(synthetic(KNOWN, KNOWN_R, digits=6), KNOWN_R)
    assert params["V0"] == pytest.approx(KNOWN["V0"], abs=2e-6)
    assert params["a1"] == pytest.approx(KNOWN["a1"], abs=0.2e-6)
    assert params["a2"] == pytest.approx(KNOWN["a2"], abs=5e-9)
    assert params["n"] == pytest.approx(KNOWN["n"], abs=1e-3)
    assert params["S_line"] == pytest.approx(KNOWN["S_line"], abs=10e-6)
    assert resid <= 1e-6


def test_fit_predicts_unfitted_codes():
    params, _ = model.fit(synthetic(KNOWN, KNOWN_R), KNOWN_R)
    for code in model.CHECK_CODES:
        for t in (0.0, 70.0):
            assert model.model_vref(params, KNOWN_R, code, t, 1.8) == pytest.approx(
                model.model_vref(KNOWN, KNOWN_R, code, t, 1.8), abs=1e-9)


def test_fit_one_code_fails():
    points = [p for p in synthetic(KNOWN, KNOWN_R) if p[0] == 0]
    with pytest.raises(MeasureError, match="do not fix"):
        model.fit(points, KNOWN_R)


def test_fit_one_supply_fails():
    points = [p for p in synthetic(KNOWN, KNOWN_R) if p[2] == model.FIT_VDD]
    with pytest.raises(MeasureError, match="do not fix"):
        model.fit(points, KNOWN_R)


def test_fit_nan_fails():
    points = synthetic(KNOWN, KNOWN_R)
    points[3] = points[3][:3] + (float("nan"),)
    with pytest.raises(MeasureError, match="NaN"):
        model.fit(points, KNOWN_R)


# ---- worst error -------------------------------------------------------------
def errors_at(worst_key):
    keys = [(c, t) for c in (4, 5, 6) for t in (0.0, 70.0)]
    transistors = {k: 0.23 for k in keys}
    model_points = {k: 0.23 + 0.1e-3 * (i + 1) for i, k in enumerate(keys)}
    model_points[worst_key] = 0.23 - 1.5e-3
    return model_points, transistors


def test_largest_error_first():
    err, code, temp = model.largest_error(*errors_at((4, 0.0)))
    assert (err, code, temp) == (pytest.approx(1.5), 4, 0.0)


def test_largest_error_last():
    err, code, temp = model.largest_error(*errors_at((6, 70.0)))
    assert (err, code, temp) == (pytest.approx(1.5), 6, 70.0)


def test_largest_error_missing_model_point():
    model_points, transistors = errors_at((4, 0.0))
    del model_points[(5, 70.0)]
    with pytest.raises(MeasureError, match="code 5, 70 C"):
        model.largest_error(model_points, transistors)


def test_largest_error_nothing_to_compare():
    with pytest.raises(MeasureError, match="no transistor points"):
        model.largest_error({(4, 0.0): 0.23}, {})


# ---- echo lines --------------------------------------------------------------
def test_points_known():
    got = model.points_of(text("model_points.txt"), "check", (4, 5), (0, 70), 1.8)
    assert got == {(4, 0.0): 0.2328, (4, 70.0): 0.2338, (5, 0.0): 0.2295, (5, 70.0): 0.2297}


@pytest.mark.parametrize("name, message", [
    ("model_points_truncated.txt", "unparsed"),
    ("model_points_garbled.txt", "garbled"),
    ("model_points_missing.txt", "no point at code 5, 0 C"),
    ("model_points_failed_op.txt", "operating point failed"),
])
def test_points_broken(name, message):
    with pytest.raises(MeasureError, match=message):
        model.points_of(text(name), "check", (4, 5), (0, 70), 1.8)


def test_points_unexpected_code():
    with pytest.raises(MeasureError, match="unexpected point at code 5"):
        model.points_of(text("model_points.txt"), "check", (4,), (0, 70), 1.8)


def test_points_other_supply_missing():
    with pytest.raises(MeasureError, match="no point"):
        model.points_of(text("model_points.txt"), "check", (4, 5), (0, 70), 1.5)


# ---- r from the netlist ------------------------------------------------------
def test_ratio_schematic_style():
    r, fixed, unit = model.trim_ratio(trim.read_subckts([case("model_core.spice")]))
    assert (r, fixed, unit) == (pytest.approx(0.25), pytest.approx(6.0), pytest.approx(1.5))


def test_ratio_extracted_style():
    # fixed part 48 x 0.42, segments 16, 32, 64 and 128 x 0.42
    r, fixed, unit = model.trim_ratio(trim.read_subckts([case("trim_core_flat.spice")]))
    assert (r, fixed, unit) == (pytest.approx(1 / 3), pytest.approx(20.16), pytest.approx(6.72))


def test_ratio_no_trim_segment():
    with pytest.raises(MeasureError, match="switch 2 is missing"):
        model.trim_ratio(trim.read_subckts([case("trim_core_no_switch.spice")]))


def test_ratio_no_fixed_part():
    with pytest.raises(MeasureError, match="no fixed part"):
        model.trim_ratio(trim.read_subckts([case("model_core_no_fixed.spice")]))


def test_spice_numbers():
    assert model.number_or_none("0.42") == 0.42
    assert model.number_or_none("1.5u") == pytest.approx(1.5e-6)
    assert model.number_or_none("2meg") == 2e6
    assert model.number_or_none("{w}") is None


# ---- ripple ------------------------------------------------------------------
def test_ripple_known_pole():
    f = np.logspace(0, 6, 121)
    h = -2e-5 * (1 + 1j * f / 70.0)
    gain, pole = model.ripple(f, h)
    assert gain == pytest.approx(-2e-5, rel=1e-3)
    assert pole == pytest.approx(70.0, rel=1e-3)


def test_ripple_steeper_rise_matched_at_100hz():
    # two zeros at 70 Hz: 9.66 dB down at 100 Hz, a one-pole rejection with its pole at 34.8 Hz
    f = np.logspace(0, 6, 121)
    h = 2e-5 * (1 + 1j * f / 70.0) ** 2
    gain, pole = model.ripple(f, h)
    drop = 20 * math.log10(1 + (100 / 70.0) ** 2)
    assert gain == pytest.approx(2e-5, rel=1e-3)
    assert pole == pytest.approx(100 / math.sqrt(10 ** (drop / 10) - 1), rel=1e-3)


def test_ripple_never_falls():
    f = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError, match="does not fall"):
        model.ripple(f, 2e-5 * np.ones_like(f, dtype=complex))


def test_ripple_dc_not_reached():
    f = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError, match="DC value"):
        model.ripple(f, 2e-5 * (1 + 1j * f / 0.5))


# ---- ADC output --------------------------------------------------------------
# VREF_ADC - VREF = 1.5 mV + 4 uV/K * (T - 27 C), on the fit's codes
KNOWN_VOS, KNOWN_VOS_TC = 1.5e-3, 4e-6


def adc_of(sweep, vos=KNOWN_VOS, vos_tc=KNOWN_VOS_TC):
    return {(c, t): v + vos + vos_tc * (t - 27.0) for (c, t), v in sweep.items()}


def test_fit_offset_known():
    vref = {(c, t): model.model_vref(KNOWN, KNOWN_R, c, t, 1.8)
            for c in model.FIT_CODES for t in model.TEMPS}
    vos, vos_tc, resid = model.fit_offset(vref, adc_of(vref))
    assert vos == pytest.approx(KNOWN_VOS, abs=1e-9)
    assert vos_tc == pytest.approx(KNOWN_VOS_TC, rel=1e-6)
    assert resid < 1e-9
    # a negative offset keeps its sign
    vos, vos_tc, _ = model.fit_offset(vref, adc_of(vref, -2e-3, -1e-6))
    assert (vos, vos_tc) == (pytest.approx(-2e-3, abs=1e-9), pytest.approx(-1e-6, rel=1e-6))


def test_fit_offset_one_temperature_fails():
    vref = {(0, 27.0): 0.23, (15, 27.0): 0.20}
    with pytest.raises(MeasureError, match="two temperatures"):
        model.fit_offset(vref, adc_of(vref))


def test_fit_offset_other_points_fails():
    vref = {(0, 0.0): 0.23, (0, 70.0): 0.23}
    with pytest.raises(MeasureError, match="differ"):
        model.fit_offset(vref, {(0, 0.0): 0.23, (15, 70.0): 0.23})


def test_with_adc_follows_every_point():
    lines = model.with_adc(trim.op_points("check", 1.8, (4, 5), (0, 70)))
    pt = [i for i, l in enumerate(lines) if l.startswith('echo "pt ')]
    pa = [i for i, l in enumerate(lines) if l.startswith('echo "pa ')]
    assert len(pt) == len(pa) == 4 and [i + 1 for i in pt] == pa
    assert "vref_adc=$&v(VREF_ADC)" in lines[pa[0]]


ADC_TEXT = """pt phase=check code=4 temp=0 vdd=1.8 plot=op1 vref=0.232800
pa phase=check code=4 temp=0 vdd=1.8 plot=op1 vref_adc=0.234100
pt phase=check code=4 temp=70 vdd=1.8 plot=op2 vref=0.233800
pa phase=check code=4 temp=70 vdd=1.8 plot=op2 vref_adc=0.235400
"""


def test_adc_points_known():
    got = model.adc_points_of(ADC_TEXT, "check", (4,), (0, 70), 1.8)
    assert got == {(4, 0.0): 0.2341, (4, 70.0): 0.2354}


@pytest.mark.parametrize("broken, message", [
    (ADC_TEXT.replace("vref_adc=0.235400", "vref_adc=0.23x5400"), "garbled"),
    (ADC_TEXT.replace("plot=op2 vref_adc", "plot=op1 vref_adc"), "does not follow"),
    ("\n".join(ADC_TEXT.splitlines()[:3]) + "\n", "no ADC point"),
    (ADC_TEXT.replace("pa phase=check code=4 temp=70", "pa phase=check code=4 temp=70 x"), "unparsed"),
    (ADC_TEXT + ADC_TEXT.splitlines()[3] + "\n", "does not follow"),
])
def test_adc_points_broken(broken, message):
    with pytest.raises(MeasureError, match=message):
        model.adc_points_of(broken, "check", (4,), (0, 70), 1.8)


# ---- sweep files -------------------------------------------------------------
def full_sweep(params):
    return {(c, t): model.model_vref(params, KNOWN_R, c, t, 1.8)
            for c in model.CODES for t in model.TEMPS}


def test_sweep_files_and_collect(tmp_path, capsys):
    runs, out = tmp_path / "runs", tmp_path / "out"
    for corner in ("tt", "ss_cold", "ff_hot"):
        (runs / corner).mkdir(parents=True)
        sweep = full_sweep(KNOWN)
        model.write_sweep(str(runs / corner), corner, sweep, adc_of(sweep))
    model.collect(str(runs), str(out))
    with open(out / "tt.csv", newline="") as fh:
        rows = list(csv.reader(fh))
    assert tuple(rows[0]) == ("corner", "code", "temp_c", "vref_v")
    assert len(rows) == 1 + 16 * 15
    with open(out / "codes" / "ff_hot.csv", newline="") as fh:
        codes = list(csv.reader(fh))
    assert len(codes) == 17
    # VREF_ADC at 27 C sits the offset above VREF (six decimals in the file)
    assert float(codes[1][6]) - float(codes[1][3]) == pytest.approx(KNOWN_VOS, abs=2e-6)
    assert "end TC" in capsys.readouterr().out


def test_code_table_known_tc():
    sweep = {(c, t): 0.2 + 1e-5 * c * (t - 27.0) for c in model.CODES for t in model.TEMPS}
    table = model.code_table(sweep, adc_of(sweep))
    code, v0, v27, v70, tc, adc = table[3]
    assert (code, v27) == (3, pytest.approx(0.2))
    assert tc == pytest.approx(3e-5 / 0.2 * 1e6)
    assert adc == pytest.approx(0.2 + KNOWN_VOS)


def test_collect_missing_corner(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    sweep = full_sweep(KNOWN)
    model.write_sweep(str(runs / "tt"), "tt", sweep, adc_of(sweep))
    with pytest.raises(MeasureError, match="ss_cold"):
        model.collect(str(runs), str(tmp_path / "out"))


# ---- compiled model in ngspice -----------------------------------------------
def test_compiled_model_matches_equation(tmp_path):
    # OpenVAF and one ngspice run of 240 model points take about a second
    osdi = tmp_path / "kitref2t.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "kitref2t.va"), "-o", str(osdi)],
                   check=True, capture_output=True, timeout=60)
    params = dict(KNOWN, H_rip=-2e-5, f_rip=70.0, Vos=KNOWN_VOS, Vos_tc=KNOWN_VOS_TC)
    deck = model.model_deck(str(osdi), params, KNOWN_R, 1.8, 27.0)
    out = trim.run_ngspice(str(tmp_path), "model", deck, timeout=60)
    sweep = model.points_of(out, "sweep", model.CODES, model.TEMPS, 1.8)
    for (code, t), vref in sweep.items():
        assert vref == pytest.approx(model.model_vref(KNOWN, KNOWN_R, code, t, 1.8), abs=2e-6)
    expected = adc_of(sweep)
    for key, vref_adc in model.adc_points_of(out, "sweep", model.CODES, model.TEMPS, 1.8).items():
        assert vref_adc == pytest.approx(expected[key], abs=2e-6)

    # S_line + H_rip*s/(2 pi f_rip): -30e-6 V/V at DC and, at 100 Hz, the
    # rise of a one-pole rejection with its pole at 105 Hz
    f, h = model.read_ac(str(tmp_path / "model_ac.txt"))
    gain, pole = model.ripple(f, h)
    assert gain == pytest.approx(-30e-6, rel=1e-3)
    assert pole == pytest.approx(105.0, rel=0.03)
