# ------------------------------------------------------------------------------
# test_noise.py  Spot and integrated noise on known spectra
# ------------------------------------------------------------------------------
import math
import os
import shutil

import numpy as np
import pytest

from kitref2t import post
from kitref2t.measure import MeasureError, rms_noise, spot_noise

CASES = os.path.join(os.path.dirname(__file__), "cases")

# the bench's sweep, 20 points a decade from 0.1 Hz to 100 kHz
F = np.logspace(-1, 5, 121)
WHITE = 100e-9
CORNER = 1e3


def flicker_and_white(f):
    """100 nV/sqrt(Hz) white with a 1/f corner at 1 kHz."""
    return WHITE * np.sqrt(1 + CORNER / f)


def flicker_and_white_rms(f_lo, f_hi):
    return WHITE * math.sqrt((f_hi - f_lo) + CORNER * math.log(f_hi / f_lo))


# ---- spot_noise --------------------------------------------------------------
def test_spot_on_and_between_points():
    vn = flicker_and_white(F)
    assert spot_noise(F, vn, 100.0) == pytest.approx(WHITE * math.sqrt(11), rel=1e-9)
    # 1/f alone is a straight line in log-log, so off-grid points are exact
    pink = 50e-9 * np.sqrt(1.0 / F)
    assert spot_noise(F, pink, 3.0) == pytest.approx(50e-9 / math.sqrt(3.0), rel=1e-9)


def test_spot_sweep_end_rounding():
    # an end point printed a part in 1e11 off still reads as the end
    f = F.copy()
    f[-1] = 99999.9999999
    assert spot_noise(f, flicker_and_white(F), 1e5) == pytest.approx(
        flicker_and_white(F)[-1], rel=1e-9)


# ---- rms_noise ---------------------------------------------------------------
def test_rms_white_known():
    vn = np.full(F.size, WHITE)
    assert rms_noise(F, vn, 10.0, 1e5) == pytest.approx(WHITE * math.sqrt(1e5 - 10.0), rel=1e-9)


def test_rms_flicker_exact_per_decade():
    # pure 1/f: the same power in each decade, K ln(10)
    pink = 1e-6 * np.sqrt(1.0 / F)
    one = rms_noise(F, pink, 0.1, 1.0)
    assert one == pytest.approx(1e-6 * math.sqrt(math.log(10)), rel=1e-9)
    assert rms_noise(F, pink, 1e3, 1e4) == pytest.approx(one, rel=1e-9)


@pytest.mark.parametrize("band", [(0.1, 10.0), (10.0, 1e5), (0.1, 1e5), (0.37, 2.9e3)])
def test_rms_flicker_and_white(band):
    # a sum of power laws sampled at 20 points a decade, off-grid band ends
    # included, comes within 0.2% of the closed form
    vn = flicker_and_white(F)
    assert rms_noise(F, vn, *band) == pytest.approx(flicker_and_white_rms(*band), rel=2e-3)


def test_rms_bands_add_in_power():
    vn = flicker_and_white(F)
    low, high = rms_noise(F, vn, 0.1, 10.0), rms_noise(F, vn, 10.0, 1e5)
    assert math.hypot(low, high) == pytest.approx(rms_noise(F, vn, 0.1, 1e5), rel=1e-12)
    # the low band is dominated by 1/f, the high one by the white floor
    assert low < high


@pytest.mark.parametrize("freqs, density, band", [
    (F, flicker_and_white(F), (0.05, 10.0)),             # below the sweep
    (F, flicker_and_white(F), (10.0, 2e5)),              # above the sweep
    (F, flicker_and_white(F), (10.0, 10.0)),             # empty band
    (F, flicker_and_white(F), (100.0, 10.0)),            # reversed band
    (F[::-1], flicker_and_white(F), (10.0, 100.0)),      # falling frequencies
    (F[:-1], flicker_and_white(F), (10.0, 100.0)),       # lengths differ
    (F, np.where(F > 1e3, 0.0, flicker_and_white(F)), (10.0, 100.0)),
    (F, -flicker_and_white(F), (10.0, 100.0)),
    (F, np.where(F > 1e3, np.nan, flicker_and_white(F)), (10.0, 100.0)),
    (F, ["1e-7x"] * F.size, (10.0, 100.0)),
])
def test_rms_bad_input_fails(freqs, density, band):
    with pytest.raises(MeasureError):
        rms_noise(freqs, density, *band)


def test_spot_outside_sweep_fails():
    with pytest.raises(MeasureError):
        spot_noise(F, flicker_and_white(F), 2e5)


# ---- post noise --------------------------------------------------------------
def noise_files(d, density=None, total=None, freqs=F):
    density = flicker_and_white(freqs) if density is None else density
    np.savetxt(os.path.join(d, "noise_spectrum.txt"), np.column_stack([freqs, density]),
               fmt="%.10e")
    total = flicker_and_white_rms(freqs[0], freqs[-1]) if total is None else total
    with open(os.path.join(d, "noise_total.txt"), "w") as fh:
        fh.write(f"onoise_total = {total:.10e}\n")


def run_post(monkeypatch, d):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    return post.main(["noise"])


def test_post_noise_known(tmp_path, monkeypatch, capsys):
    noise_files(str(tmp_path))
    assert run_post(monkeypatch, tmp_path) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["noise_10hz_nv"]) == pytest.approx(100 * math.sqrt(101), rel=1e-5)
    assert float(out["noise_100hz_nv"]) == pytest.approx(100 * math.sqrt(11), rel=1e-5)
    assert float(out["noise_1khz_nv"]) == pytest.approx(100 * math.sqrt(2), rel=1e-5)
    assert float(out["noise_0p1_10hz_uv"]) == pytest.approx(
        flicker_and_white_rms(0.1, 10.0) * 1e6, rel=2e-3)
    assert float(out["noise_10hz_100khz_uv"]) == pytest.approx(
        flicker_and_white_rms(10.0, 1e5) * 1e6, rel=2e-3)


def test_post_noise_total_mismatch_fails(tmp_path, monkeypatch, capsys):
    # a spectrum cut short at 10 kHz no longer adds up to the simulator's total
    short = F[F <= 1e4 * 1.0001]
    noise_files(str(tmp_path), freqs=short, density=flicker_and_white(short),
                total=flicker_and_white_rms(0.1, 1e5))
    assert run_post(monkeypatch, tmp_path) == 1
    assert "onoise_total" in capsys.readouterr().err


def test_post_noise_short_sweep_fails(tmp_path, monkeypatch, capsys):
    # a sweep that stops at 10 kHz cannot give the 10 Hz to 100 kHz band
    short = F[F <= 1e4 * 1.0001]
    noise_files(str(tmp_path), freqs=short, density=flicker_and_white(short),
                total=flicker_and_white_rms(0.1, 1e4))
    assert run_post(monkeypatch, tmp_path) == 1
    assert "outside the sweep" in capsys.readouterr().err


def test_post_noise_garbled_spectrum_fails(tmp_path, monkeypatch, capsys):
    noise_files(str(tmp_path))
    shutil.copy(os.path.join(CASES, "noise_spectrum_garbled.txt"),
                os.path.join(tmp_path, "noise_spectrum.txt"))
    assert run_post(monkeypatch, tmp_path) == 1
    assert "non-numeric" in capsys.readouterr().err


def test_post_noise_missing_total_fails(tmp_path, monkeypatch, capsys):
    noise_files(str(tmp_path))
    os.remove(os.path.join(tmp_path, "noise_total.txt"))
    assert run_post(monkeypatch, tmp_path) == 1
    assert "noise_total.txt" in capsys.readouterr().err
