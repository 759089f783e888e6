# ------------------------------------------------------------------------------
# test_adc.py  ADC buffer figures on known waveforms
# ------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from kitref2t import post
from kitref2t.measure import (MeasureError, edge_times, peak_move, sampled_errors,
                              settled_mean)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_cols(path, cols):
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


# ---- edge_times --------------------------------------------------------------
def test_edge_times_known():
    # a 1 V trapezoid: up from 1 to 2 ms, down from 5 to 6 ms
    t = np.linspace(0, 10e-3, 1001)
    v = np.interp(t, [0, 1e-3, 2e-3, 5e-3, 6e-3, 10e-3], [0, 0, 1, 1, 0, 0])
    assert edge_times(t, v, 0.9, "rise") == pytest.approx([1.9e-3])
    assert edge_times(t, v, 0.9, "fall") == pytest.approx([5.1e-3])
    assert edge_times(t, v, 0.25, "fall") == pytest.approx([5.75e-3])


def test_edge_times_counts_every_edge():
    t = np.linspace(0, 4e-3, 4001)
    v = (np.sin(2 * math.pi * 1e3 * t) > 0).astype(float)
    assert len(edge_times(t, v, 0.5, "fall")) == 4
    assert edge_times(t, v, 2.0, "fall") == []


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1], 0.5, "fall"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "fall"),
    ([0, 2, 1], [0, 1, 0], 0.5, "fall"),
    ([0, 1, 2], [0, 1, 0], 0.5, "down"),
    ([], [], 0.5, "rise"),
])
def test_edge_times_bad_input_fails(args):
    with pytest.raises(MeasureError):
        edge_times(*args)


# ---- settled_mean and peak_move ----------------------------------------------
def test_settled_mean_known():
    t = np.linspace(0, 2e-3, 201)
    v = 0.23 + 20e-6 * np.sin(2 * math.pi * 5e3 * t)
    assert settled_mean(t, v, 1e-3, 2e-3, 0.1e-3) == pytest.approx(0.23, abs=1e-6)


def test_settled_mean_moving_fails():
    # 0.2 mV of drift in the window against a 0.1 mV allowance
    t = np.linspace(0, 2e-3, 201)
    v = 0.23 + 0.2 * t
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean(t, v, 1e-3, 2e-3, 0.1e-3)


def test_settled_mean_window_outside_fails():
    t = np.linspace(0, 2e-3, 201)
    with pytest.raises(MeasureError, match="outside"):
        settled_mean(t, 0.23 + 0 * t, 1e-3, 3e-3, 0.1e-3)


def test_peak_move_signed_both_orders():
    # a +0.4 mV bump and a -0.7 mV dip, in either order: the dip is the peak
    t = np.linspace(0, 10e-3, 1001)
    bump = 0.4e-3 * np.exp(-((t - 3e-3) / 0.3e-3) ** 2)
    dip = -0.7e-3 * np.exp(-((t - 6e-3) / 0.3e-3) ** 2)
    for a, b in ((bump, dip), (dip[::-1], bump[::-1])):
        assert peak_move(t, 0.23 + a + b, 1e-3, 9e-3, 0.23) == pytest.approx(-0.7e-3, rel=1e-3)
    # a larger bump wins over the dip
    assert peak_move(t, 0.23 + 2.5 * bump + dip, 1e-3, 9e-3, 0.23) == pytest.approx(1e-3, rel=1e-3)


def test_peak_move_outside_window_ignored():
    t = np.linspace(0, 10e-3, 1001)
    v = 0.23 + np.where(t < 2e-3, 5e-3, 0.1e-3)
    assert peak_move(t, v, 3e-3, 9e-3, 0.23) == pytest.approx(0.1e-3)


# ---- sampled_errors ----------------------------------------------------------
def test_sampled_errors_known():
    t = np.linspace(0, 1e-3, 11)
    v = 0.23 + 1e-3 * t / 1e-3
    errs = sampled_errors(t, v, [0.25e-3, 0.8e-3], 0.23)
    assert errs == pytest.approx([0.25e-3, 0.8e-3])


def test_sampled_errors_outside_fails():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        sampled_errors(t, 0 * t, [1.5e-3], 0.0)


# ---- post adc ----------------------------------------------------------------
VREF = 0.230
VADC = 0.2315


def adc_files(d, errors=None, kick_on=0.4e-3, kick_off=-0.3e-3, kick_sample=0.1e-3,
              samples=post.ADC_SAMPLES, tstop=post.ADC_STOP):
    """adc_tran.txt with the deck's timing: sampling errors in V at each
    instant, VREF kicks in V after each EN_ADC edge and while sampling."""
    errors = [-0.1e-3 * (k + 1) for k in range(samples)] if errors is None else errors
    t = np.linspace(0, tstop, int(round(tstop / 2e-6)) + 1)
    start, period = post.ADC_SAMPLE_START, post.ADC_PERIOD

    # connect gate: high from 0.1 to 0.8 ms of each period, 10 us edges
    gate = np.zeros(t.size)
    vsamp = np.zeros(t.size)
    vadc = np.full(t.size, VADC)
    for k in range(samples):
        t_on, t_off = start + k * period + 0.1e-3, start + k * period + 0.8e-3
        gate += np.interp(t, [t_on, t_on + 10e-6, t_off, t_off + 10e-6], [0, 1.8, 1.8, 0],
                          left=0, right=0)
        # VREF_ADC's error is errors[k] while connected, and the sampling
        # capacitor holds it to the period's end
        vsamp[(t >= t_on) & (t < start + (k + 1) * period)] = VADC + errors[k]
        vadc[(t >= t_on) & (t <= t_off)] = VADC + errors[k]
    vref = np.full(t.size, VREF)
    vref += kick_sample * np.exp(-((t - start - 2.5e-3) / 0.2e-3) ** 2)
    vref += kick_off * np.exp(-((t - post.ADC_EN_OFF - 1e-3) / 0.3e-3) ** 2)
    vref += kick_on * np.exp(-((t - post.ADC_EN_ON - 1e-3) / 0.3e-3) ** 2)

    # EN_ADC low from 30 to 40 ms; VREF_ADC down by 36 ms and back by an
    # exponential of 0.2 ms
    en = np.where((t >= post.ADC_EN_OFF) & (t < post.ADC_EN_ON), 0.0, 1.8)
    down = (t >= post.ADC_EN_OFF) & (t < post.ADC_EN_ON)
    vadc[down] = np.interp(t[down], [post.ADC_EN_OFF, 36e-3], [VADC, 0.01])
    up = t >= post.ADC_EN_ON
    vadc[up] = 0.01 + (VADC - 0.01) * (1 - np.exp(-(t[up] - post.ADC_EN_ON) / 0.2e-3))
    isup = np.where((t > 36e-3) & (t <= post.ADC_EN_ON), -65e-9, -119e-9)
    write_cols(os.path.join(d, "adc_tran.txt"), [t, vref, vadc, vsamp, gate, en, isup])


def run_post(monkeypatch, d, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return post.main([bench])


def figures(text):
    out = {}
    for line in text.splitlines():
        k, _, v = line.partition(" = ")
        out[k] = float(v)
    return out


def test_post_adc_known(tmp_path, monkeypatch, capsys):
    adc_files(str(tmp_path))
    assert run_post(monkeypatch, tmp_path, "adc") == 0
    f = figures(capsys.readouterr().out)
    assert f["vref_v"] == pytest.approx(VREF, abs=1e-7)
    assert f["vref_adc_v"] == pytest.approx(VADC, abs=1e-7)
    assert f["vref_adc_offset_mv"] == pytest.approx(1.5, abs=1e-4)
    assert f["adc_err_first_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert f["adc_err_last_mv"] == pytest.approx(-0.8, abs=1e-6)
    assert f["adc_err_mv"] == pytest.approx(0.8, abs=1e-6)
    assert f["vref_kick_sample_mv"] == pytest.approx(0.1, rel=1e-3)
    assert f["vref_kick_off_mv"] == pytest.approx(-0.3, rel=1e-3)
    assert f["vref_kick_on_mv"] == pytest.approx(0.4, rel=1e-3)
    assert f["vref_kick_mv"] == pytest.approx(0.4, rel=1e-3)
    assert f["vref_adc_off_v"] == pytest.approx(0.01, abs=1e-9)
    assert f["idd_na"] == pytest.approx(119.0, rel=1e-6)
    assert f["idd_adc_off_na"] == pytest.approx(65.0, rel=1e-6)
    # back within 1% of the swing's end: 0.2 ms * ln(0.2215 / 2.315 mV)
    assert f["en_adc_on_ms"] == pytest.approx(0.2 * math.log((VADC - 0.01) / (0.01 * VADC)),
                                             abs=0.005)


def test_post_adc_worst_both_orders(tmp_path, monkeypatch, capsys):
    # the worst error by magnitude, positive or negative, wherever it stands;
    # the off edge's dip outweighs a smaller on kick
    for errors, worst in (([0.3e-3] + [-0.05e-3] * 7, 0.3), ([-0.05e-3] * 7 + [-0.6e-3], 0.6)):
        adc_files(str(tmp_path), errors=errors, kick_on=0.2e-3, kick_off=-0.9e-3)
        assert run_post(monkeypatch, tmp_path, "adc") == 0
        f = figures(capsys.readouterr().out)
        assert f["adc_err_mv"] == pytest.approx(worst, abs=1e-6)
        assert f["vref_kick_mv"] == pytest.approx(0.9, rel=1e-3)


def test_post_adc_missing_sample_fails(tmp_path, monkeypatch, capsys):
    adc_files(str(tmp_path), errors=[0.0] * 7, samples=7)
    assert run_post(monkeypatch, tmp_path, "adc") == 1
    assert "sampling instants" in capsys.readouterr().err


def test_post_adc_short_record_fails(tmp_path, monkeypatch):
    adc_files(str(tmp_path), tstop=45e-3)
    assert run_post(monkeypatch, tmp_path, "adc") == 1


def test_post_adc_unsettled_vref_fails(tmp_path, monkeypatch, capsys):
    # VREF still moving by 0.5 mV before the EN_ADC edge
    adc_files(str(tmp_path), kick_off=0.0)
    p = tmp_path / "adc_tran.txt"
    d = np.loadtxt(p)
    d[:, 1] += np.interp(d[:, 0], [28e-3, 30e-3], [0.0, 0.5e-3], left=0, right=0.5e-3)
    write_cols(p, list(d.T))
    assert run_post(monkeypatch, tmp_path, "adc") == 1
    assert "not settled" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["adc_tran_garbled.txt", "adc_tran_short.txt"])
def test_post_adc_bad_case_fails(tmp_path, monkeypatch, name):
    (tmp_path / "adc_tran.txt").write_text(open(os.path.join(CASES, name)).read())
    assert run_post(monkeypatch, tmp_path, "adc") == 1


def test_post_adc_missing_file_fails(tmp_path, monkeypatch):
    assert run_post(monkeypatch, tmp_path, "adc") == 1


# ---- post stab_adc -----------------------------------------------------------
def test_post_stab_adc_two_poles(tmp_path, monkeypatch, capsys):
    # 1000 / ((1 + j f / 10 Hz)(1 + j f / 100 kHz)): unity near 10 kHz, and
    # 90 deg less the second pole's atan(0.1) there
    f = np.logspace(0, 7, 281)
    tl = 1000 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e5))
    write_cols(str(tmp_path / "stab_adc_t.txt"), [f, tl.real, tl.imag])
    assert run_post(monkeypatch, tmp_path, "stab_adc") == 0
    out = figures(capsys.readouterr().out)
    assert out["ugf_hz"] == pytest.approx(9950, rel=0.01)
    assert out["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(0.0995)), abs=0.2)


def test_post_stab_adc_missing_fails(tmp_path, monkeypatch):
    assert run_post(monkeypatch, tmp_path, "stab_adc") == 1
