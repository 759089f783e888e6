# ------------------------------------------------------------------------------
# measure.py  Measurements from the ngspice bench outputs
# ------------------------------------------------------------------------------
import math
import re

import numpy as np


# Raise this on missing, empty, garbled, NaN or out-of-range data. A
# measurement that cannot run must fail, never return a pass or a zero.
class MeasureError(ValueError):
    """A measurement could not be made from the data given."""


K_Q = 8.617333262e-5   # Boltzmann constant over the electron charge, V/K


# ---- SPICE numbers -----------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 0.42, 2 or 1.5u."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


# ---- input checks ------------------------------------------------------------
def _arr(x, name, dtype=float):
    """1-D finite array of at least one point."""
    try:
        a = np.asarray(x, dtype=dtype).ravel()
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if a.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return a


def _same_len(a, b, na, nb):
    if a.size != b.size:
        raise MeasureError(f"{na} has {a.size} points but {nb} has {b.size}")


def _increasing(x, name):
    if x.size < 2 or not np.all(np.diff(x) > 0):
        raise MeasureError(f"{name}: needs at least 2 strictly increasing points")


# ---- wrdata files ------------------------------------------------------------
def read_columns(path, ncols):
    """Array (rows, ncols) of an ngspice wrdata file of at least 2 rows."""
    # Plain wrdata writes k real vectors as 2k columns (x, y pairs), with
    # wr_singlescale k + 1. A complex vector takes two columns, re and im.
    if not isinstance(ncols, int) or ncols < 1:
        raise MeasureError(f"ncols must be a positive integer, got {ncols!r}")
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    rows = []
    for num, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != ncols:
            raise MeasureError(
                f"{path}:{num}: {len(tokens)} columns, expected {ncols}")
        # a wr_vecnames header fails here as a non-numeric token
        try:
            row = [float(tok) for tok in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{num}: non-numeric token in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path}:{num}: NaN or inf in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} row, need at least 2")
    return np.array(rows)


# ---- bench figures -----------------------------------------------------------
def box_tc_ppm(temps, vrefs):
    """Box-method TC in ppm/C, (Vmax - Vmin) / (Vmean * (Tmax - Tmin)) * 1e6."""
    t = _arr(temps, "temps")
    v = _arr(vrefs, "vrefs")
    _same_len(t, v, "temps", "vrefs")
    span = t.max() - t.min()
    if span <= 0:
        raise MeasureError("temps: need at least 2 distinct temperatures")
    vmean = v.mean()
    if vmean <= 0:
        raise MeasureError(f"vrefs: mean {vmean:g} V is not positive")
    return (v.max() - v.min()) / (vmean * span) * 1e6


def end_tc_ppm(t_lo, v_lo, t_hi, v_hi, v_nom):
    """Signed end-to-end TC in ppm/C, positive when VREF rises with temperature."""
    a = _arr([t_lo, v_lo, t_hi, v_hi, v_nom], "end_tc_ppm arguments")
    if a.size != 5:
        # five equal-length arrays flatten to more than five numbers
        raise MeasureError("end_tc_ppm: each argument must be one number")
    t_lo, v_lo, t_hi, v_hi, v_nom = (float(x) for x in a)
    if not t_hi > t_lo:
        raise MeasureError(f"t_hi {t_hi:g} C is not above t_lo {t_lo:g} C")
    if v_nom <= 0:
        raise MeasureError(f"v_nom {v_nom:g} V is not positive")
    return (v_hi - v_lo) / (v_nom * (t_hi - t_lo)) * 1e6


def _spectrum(freqs, values, name):
    """(freqs, values) checked: same length, rising positive frequencies, values above zero."""
    fr = _arr(freqs, "freqs")
    _same_len(fr, values, "freqs", name)
    _increasing(fr, "freqs")
    if fr[0] <= 0:
        raise MeasureError("freqs: must be positive")
    if np.any(values <= 0):
        raise MeasureError(f"{name}: zero or negative at some frequency")
    return fr, values


def psrr_db(freqs, h, f):
    """PSRR in dB at f from h = VREF/VDD, complex or a magnitude, read in log10(f)."""
    fr, mag = _spectrum(freqs, np.abs(_arr(h, "h", dtype=complex)), "|h|")
    f = float(f)
    if not (fr[0] <= f <= fr[-1]):
        raise MeasureError(f"f = {f:g} Hz outside the sweep {fr[0]:g} to {fr[-1]:g} Hz")
    return float(np.interp(np.log10(f), np.log10(fr), -20 * np.log10(mag)))


def node_time_constant(freqs, z):
    """(g, c, tau) of a node from its driving-point impedance z(f).

    g is Re(1/z) at the lowest frequency, the pole is where Im(1/z) first
    reaches Re(1/z), and c = g * tau.
    """
    fr = _arr(freqs, "freqs")
    zz = _arr(z, "z", dtype=complex)
    _same_len(fr, zz, "freqs", "z")
    _increasing(fr, "freqs")
    if fr[0] <= 0:
        raise MeasureError("freqs: must be positive")
    if np.any(zz == 0):
        raise MeasureError("z: zero impedance at some frequency")
    y = 1 / zz
    g = float(y[0].real)
    if g <= 0:
        raise MeasureError(f"Re(y) at {fr[0]:g} Hz is {g:g} S, not positive")
    ratio = y.imag / y.real
    above = np.nonzero(ratio >= 1)[0]
    if above.size == 0:
        raise MeasureError(f"Im(y) never reaches Re(y) up to {fr[-1]:g} Hz: no pole in the sweep")
    i = int(above[0])
    if i == 0:
        raise MeasureError(f"Im(y) already exceeds Re(y) at {fr[0]:g} Hz: sweep starts above the pole")

    # pole frequency, log-interpolated between the points either side
    lr0, lr1 = math.log(max(ratio[i - 1], 1e-30)), math.log(ratio[i])
    lf0, lf1 = math.log(fr[i - 1]), math.log(fr[i])
    f_pole = math.exp(lf0 + (0.0 - lr0) * (lf1 - lf0) / (lr1 - lr0))
    tau = 1 / (2 * math.pi * f_pole)
    return g, g * tau, tau


def settle_ms(t, v, final, tol=0.01, end_tol=0.005, window=(0.08, 0.60)):
    """Start-up settling time in ms, the last exit from final's tol band.

    t is in seconds, final and window in volts.
    """
    ta = _arr(t, "t")
    va = _arr(v, "v")
    _same_len(ta, va, "t", "v")
    _increasing(ta, "t")
    final = float(final)
    if not math.isfinite(final):
        raise MeasureError("final: NaN or inf")

    # final must come from an operating point of the same circuit, not from
    # the waveform, so a dead or creeping output fails these checks.
    lo, hi = window
    end = va[-1]
    for name, val in (("final (op)", final), ("end value", end)):
        if not (lo <= val <= hi):
            raise MeasureError(f"{name} {val:.6g} V outside the window {lo:g} to {hi:g} V")
    if abs(end - final) > end_tol * abs(final):
        raise MeasureError(
            f"end value {end:.6g} V differs from the op value {final:.6g} V "
            f"by more than {end_tol:.3%}: not settled or settling to a wrong value")

    # last exit from the band, interpolated between samples
    err = np.abs(va - final) - tol * abs(final)
    out = np.nonzero(err > 0)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i == ta.size - 1:
        raise MeasureError("v is outside the band at the end of the record")
    frac = err[i] / (err[i] - err[i + 1])
    return float((ta[i] + frac * (ta[i + 1] - ta[i])) * 1e3)


def line_mv_per_v(vdd, vref, lo, hi):
    """Line sensitivity in mV/V, the span of vref over lo <= vdd <= hi.

    vdd need not be sorted.
    """
    s = _arr(vdd, "vdd")
    r = _arr(vref, "vref")
    _same_len(s, r, "vdd", "vref")
    lo, hi = float(lo), float(hi)
    if not hi > lo:
        raise MeasureError(f"range {lo:g} to {hi:g} V is empty")
    # 1 uV of slack, for a .dc end point that misses lo or hi by rounding
    eps = 1e-6
    if s.min() > lo + eps or s.max() < hi - eps:
        raise MeasureError(
            f"sweep {s.min():g} to {s.max():g} V does not cover {lo:g} to {hi:g} V")
    inside = (s >= lo - eps) & (s <= hi + eps)
    if inside.sum() < 3:
        raise MeasureError(f"only {int(inside.sum())} points in {lo:g} to {hi:g} V, need 3")
    sel = r[inside]
    return float((sel.max() - sel.min()) / (hi - lo) * 1e3)


# ---- noise -------------------------------------------------------------------
def _density(freqs, density):
    return _spectrum(freqs, _arr(density, "density"), "density")


def _in_sweep(fr, f, name):
    # a relative slack of 1e-9 for sweep ends printed with rounding
    f = float(f)
    if not (fr[0] * (1 - 1e-9) <= f <= fr[-1] * (1 + 1e-9)):
        raise MeasureError(f"{name} = {f:g} Hz outside the sweep {fr[0]:g} to {fr[-1]:g} Hz")
    return min(max(f, fr[0]), fr[-1])


def spot_noise(freqs, density, f):
    """Noise density at f, read log-log between the sweep's points, in density's unit."""
    fr, vn = _density(freqs, density)
    f = _in_sweep(fr, f, "f")
    return float(np.exp(np.interp(np.log(f), np.log(fr), np.log(vn))))


def rms_noise(freqs, density, f_lo, f_hi):
    """RMS noise over f_lo to f_hi from a density in V/sqrt(Hz), in V."""
    fr, vn = _density(freqs, density)
    f_lo, f_hi = _in_sweep(fr, f_lo, "f_lo"), _in_sweep(fr, f_hi, "f_hi")
    if not f_hi > f_lo:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is empty")

    # band ends read log-log, the points inside kept
    inside = (fr > f_lo) & (fr < f_hi)
    f = np.concatenate(([f_lo], fr[inside], [f_hi]))
    s = np.concatenate(([spot_noise(fr, vn, f_lo)], vn[inside], [spot_noise(fr, vn, f_hi)])) ** 2

    # Each step is integrated as a power law, as ngspice's own total is, so a
    # 1/f stretch sampled at 20 points a decade comes out exact.
    ratio = f[1:] / f[:-1]
    exponent = np.log(s[1:] / s[:-1]) / np.log(ratio) + 1
    flicker = np.abs(exponent) < 1e-9
    exponent = np.where(flicker, 1.0, exponent)
    power = s[:-1] * f[:-1] * np.where(flicker, np.log(ratio), (ratio ** exponent - 1) / exponent)
    return float(math.sqrt(power.sum()))


# ---- loop gain ---------------------------------------------------------------
def _cross(x, y, level, i):
    """Fraction of segment i at which y crosses level (linear)."""
    return (y[i] - level) / (y[i] - y[i + 1])


def loop_margins(freqs, t):
    """pm_deg, ugf_hz and gm_db of a loop gain t(f) from Tian's probe.

    t is a return ratio, near 0 deg at low frequency for negative feedback.
    """
    fr = _arr(freqs, "freqs")
    tc = _arr(t, "t", dtype=complex)
    _same_len(fr, tc, "freqs", "t")
    _increasing(fr, "freqs")
    if fr[0] <= 0:
        raise MeasureError("freqs: must be positive")
    if np.any(tc == 0):
        raise MeasureError("t: zero loop gain at some frequency")

    # dB and unwrapped phase, read linearly in log10(f)
    x = np.log10(fr)
    db = 20 * np.log10(np.abs(tc))
    ph = np.degrees(np.unwrap(np.angle(tc)))
    if abs(ph[0]) > 90:
        raise MeasureError(
            f"loop gain phase {ph[0]:.1f} deg at {fr[0]:g} Hz: not negative feedback "
            "(check the probe sign)")
    if db[0] <= 0:
        raise MeasureError(f"|t| = {10 ** (db[0] / 20):.3g} <= 1 at the lowest frequency")

    # unity-gain crossing
    down = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if down.size == 0:
        raise MeasureError("|t| never falls through 1 within the sweep")
    i = down[0]
    a = _cross(x, db, 0.0, i)
    x_u = x[i] + a * (x[i + 1] - x[i])
    ph_u = ph[i] + a * (ph[i + 1] - ph[i])
    pm = 180.0 + ph_u

    # With pm <= 0 the phase already passed -180 deg below the unity-gain
    # frequency, so gm is read at that first crossing and comes out negative.
    if pm > 0:
        # search from the unity crossing onward, starting at the interpolated point
        xs = np.concatenate(([x_u], x[i + 1:]))
        ps = np.concatenate(([ph_u], ph[i + 1:]))
        ds = np.concatenate(([0.0], db[i + 1:]))
    else:
        xs, ps, ds = x, ph, db
    fall = np.nonzero((ps[:-1] > -180) & (ps[1:] <= -180))[0]
    if fall.size == 0:
        # 999 dB stands for no -180 deg crossing within the sweep
        gm = 999.0
    else:
        k = fall[0]
        b = _cross(xs, ps, -180.0, k)
        gm = -float(ds[k] + b * (ds[k + 1] - ds[k]))
    return {"pm_deg": float(pm), "ugf_hz": float(10 ** x_u), "gm_db": gm}


# ---- selection ---------------------------------------------------------------
def worst(values, kind):
    """Worst value and its index, the least for 'min' and the greatest for 'max'.

    The first index wins a tie.
    """
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', got {kind!r}")
    a = _arr(values, "values")
    i = int(np.argmin(a) if kind == "min" else np.argmax(a))
    return float(a[i]), i


def pick_trim_code(points, codes=range(16), temps=(0.0, 70.0)):
    """Trim code with the least |V(temps[1]) - V(temps[0])|, the lower on a tie.

    points are (code, temp, vref). Returns (code, table), table mapping
    code -> (V(temps[0]), V(temps[1])).
    """
    codes = [int(c) for c in codes]
    temps = tuple(float(x) for x in temps)
    if len(temps) != 2 or temps[0] == temps[1]:
        raise MeasureError(f"temps must be 2 distinct temperatures, got {temps}")
    if not codes or len(set(codes)) != len(codes):
        raise MeasureError("codes must be non-empty and distinct")

    # every (code, temp) of codes x temps once, no other point
    seen = {}
    for p in points:
        try:
            code, temp, vref = p
            code_f, temp, vref = float(code), float(temp), float(vref)
        except (TypeError, ValueError):
            raise MeasureError(f"point {p!r} is not (code, temp, vref)") from None
        if not (math.isfinite(code_f) and math.isfinite(temp) and math.isfinite(vref)):
            raise MeasureError(f"point {p!r}: NaN or inf")
        if code_f != int(code_f) or int(code_f) not in codes:
            raise MeasureError(f"point {p!r}: unknown code")
        ti = [j for j, tt in enumerate(temps) if abs(temp - tt) <= 1e-6]
        if not ti:
            raise MeasureError(f"point {p!r}: unknown temperature")
        key = (int(code_f), ti[0])
        if key in seen:
            raise MeasureError(f"point (code {key[0]}, {temps[key[1]]:g} C) repeated")
        seen[key] = vref
    missing = [(c, temps[j]) for c in codes for j in (0, 1) if (c, j) not in seen]
    if missing:
        raise MeasureError(f"missing points (code, temp): {missing}")

    table = {c: (seen[(c, 0)], seen[(c, 1)]) for c in sorted(codes)}
    best = None
    for c in sorted(codes):
        d = abs(table[c][1] - table[c][0])
        if best is None or d < best[1]:
            best = (c, d)
    return best[0], table


# ---- trim segments -----------------------------------------------------------
def segment_current(ids):
    """Current of one trim segment in A from its fingers' drain currents."""
    # Add |id|, because an extracted finger may have drain and source swapped,
    # which only turns the sign of its id.
    a = _arr(ids, "switch finger currents")
    return float(np.abs(a).sum())


def segment_off_pct(on, off):
    """Off current over on current of each trim segment, in percent."""
    a_on = _arr(on, "on currents")
    a_off = _arr(off, "off currents")
    _same_len(a_on, a_off, "on currents", "off currents")
    dead = np.nonzero(a_on <= 0)[0]
    if dead.size:
        raise MeasureError(f"segment {int(dead[0])}: on current {a_on[dead[0]]:g} A is not positive")
    if np.any(a_off < 0):
        raise MeasureError("off currents: negative value")
    return [float(x) for x in a_off / a_on * 100.0]


# ---- edges, windows and samples ----------------------------------------------
def edge_times(t, v, level, edge):
    """Times at which v crosses level, 'rise' or 'fall', interpolated in t."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    ta = _arr(t, "t")
    va = _arr(v, "v")
    _same_len(ta, va, "t", "v")
    _increasing(ta, "t")
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError("level: NaN or inf")
    if edge == "rise":
        idx = np.nonzero((va[:-1] < level) & (va[1:] >= level))[0]
    else:
        idx = np.nonzero((va[:-1] > level) & (va[1:] <= level))[0]
    frac = (level - va[idx]) / (va[idx + 1] - va[idx])
    return [float(x) for x in ta[idx] + frac * (ta[idx + 1] - ta[idx])]


def _window(t, v, t0, t1):
    ta = _arr(t, "t")
    va = _arr(v, "v")
    _same_len(ta, va, "t", "v")
    _increasing(ta, "t")
    t0, t1 = float(t0), float(t1)
    if not t1 > t0:
        raise MeasureError(f"window {t0:g} to {t1:g} s is empty")
    if t0 < ta[0] or t1 > ta[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s outside the record {ta[0]:g} to {ta[-1]:g} s")
    sel = (ta >= t0) & (ta <= t1)
    if sel.sum() < 3:
        raise MeasureError(f"fewer than 3 points between {t0:g} and {t1:g} s")
    return ta[sel], va[sel]


def settled_mean(t, v, t0, t1, span):
    """Mean of v over t0 to t1; fails when v moves by more than span there."""
    _, w = _window(t, v, t0, t1)
    moved = float(w.max() - w.min())
    if moved > span:
        raise MeasureError(f"not settled: v moves by {moved:.4g} between {t0:g} and {t1:g} s, "
                           f"more than {span:g}")
    return float(w.mean())


def peak_move(t, v, t0, t1, ref):
    """Signed v - ref of the largest |v - ref| over t0 to t1."""
    _, w = _window(t, v, t0, t1)
    d = w - float(ref)
    return float(d[int(np.argmax(np.abs(d)))])


def sampled_errors(t, v, instants, ref):
    """v at each instant, read linearly between points, minus ref."""
    ta = _arr(t, "t")
    va = _arr(v, "v")
    _same_len(ta, va, "t", "v")
    _increasing(ta, "t")
    ti = _arr(instants, "instants")
    if ti.min() < ta[0] or ti.max() > ta[-1]:
        raise MeasureError("an instant lies outside the record")
    return [float(x) for x in np.interp(ti, ta, va) - float(ref)]
