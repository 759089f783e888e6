# ------------------------------------------------------------------------------
# post.py  Bench figures from the ngspice outputs
# ------------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

from kitref2t.measure import (K_Q, MeasureError, line_mv_per_v, loop_margins,
                              node_time_constant, psrr_db, read_columns, rms_noise,
                              settle_ms, spot_noise)


# ---- run folder and prints ---------------------------------------------------
def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return d


def corner_temp():
    t = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(t)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is {t!r}, not a temperature") from None


def read_prints(path, names):
    """Values of an ngspice `print ... > file`: lines `name = value`."""
    try:
        text = open(path, encoding="ascii").read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}: garbled line {line!r}") from None
    out = {}
    for n in names:
        v = vals.get(n.lower())
        if v is None or not math.isfinite(v):
            raise MeasureError(f"{path}: no finite value for {n}")
        out[n] = v
    return out


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def window_mean(t, y, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise MeasureError(f"fewer than 3 points between {t0:g} and {t1:g} s")
    return float(np.mean(y[sel]))


# trim codes of the three copies in benches/startup.sp and benches/func.sp
CODES = (0, 5, 15)


def worst_code(figures, pick=max):
    """(code, value) of the worst per-code figure, by pick."""
    code = pick(figures, key=lambda c: figures[c])
    return code, figures[code]


# ---- func --------------------------------------------------------------------
# windows of benches/func.sp: EN low from 20 to 22 ms, record to 40 ms
FUNC_SETTLED = (18e-3, 20e-3)
FUNC_OFF = (21e-3, 22e-3)
FUNC_EN_ON = 22e-3 + 1e-6
# func_tran.txt: time, VREF (code 5), i(Vsup), EN, VREF at codes 0 and 15
FUNC_COLUMNS = 6
FUNC_VREF_COLUMNS = {5: 1, 0: 4, 15: 5}


def post_func():
    d = run_dir()
    vt = K_Q * (corner_temp() + 273.15)
    op = read_prints(os.path.join(d, "func_op.txt"), [
        "v(vref)", "v(xdut.vcore)", "v(xdut.vch)", "v(xdut.vcl)", "v(xdut.xcore.nx)",
        "v(xdut.xcore.nd)", "v(xdut.xcore.nh)", "v(xdut.xcore.nt)", "v(vdd)",
        "v(xdut.xbuf.s)", "v(xdut.xbuf.a)", "v(xdut.vcas)"])
    tr = read_columns(os.path.join(d, "func_tran.txt"), FUNC_COLUMNS)
    t, vref, isup = tr[:, 0], tr[:, 1], -tr[:, 2]
    if t[-1] < 40e-3 * 0.999:
        raise MeasureError(f"transient ended at {t[-1]:g} s, before 40 ms")

    # headroom of the core and the buffer, code 5
    vcore, vch, vcl = op["v(xdut.vcore)"], op["v(xdut.vch)"], op["v(xdut.vcl)"]
    nx, nd, nh = op["v(xdut.xcore.nx)"], op["v(xdut.xcore.nd)"], op["v(xdut.xcore.nh)"]
    nt = op["v(xdut.xcore.nt)"]
    emit("vcore_v", vcore)
    emit("vch_v", vch)
    emit("vcl_v", vcl)
    emit("vds_m1_vt", (nx - vcore) / vt)
    emit("vcas_v", op["v(xdut.vcas)"])
    emit("vds_mc1_vt", (nt - nx) / vt)
    emit("vds_mc1b_vt", (nh - nt) / vt)
    emit("vsd_mfb_v", op["v(vdd)"] - vch)
    emit("vds_m2_vt", nd / vt)
    emit("vds_mc2_vt", (vcore - nd) / vt)
    emit("vsd_mp1_v", op["v(xdut.xbuf.s)"] - op["v(xdut.xbuf.a)"])
    emit("vds_mn2_vt", op["v(vref)"] / vt)

    # vcore's time constant: g = I_M1/(n*Vt) from M2 in weak inversion, so
    # tau = C_vcore*n*Vt/I_M1 = C_vcore/g
    ac = read_columns(os.path.join(d, "func_zcore.txt"), 3)
    g, c, tau = node_time_constant(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    emit("c_vcore_ff", c * 1e15)
    emit("g_vcore_ns", g * 1e9)
    emit("tau_vcore_ms", tau * 1e3)

    # settled, off and current, code 5
    v_set = window_mean(t, vref, *FUNC_SETTLED)
    emit("vref_v", v_set)
    emit("idd_na", window_mean(t, isup, *FUNC_SETTLED) * 1e9)
    emit("off_na", window_mean(t, isup, *FUNC_OFF) * 1e9)
    emit("vref_off_v", window_mean(t, vref, *FUNC_OFF))

    # restart at each code: the last exit from VREF's 1% band, timed from
    # the EN edge
    after = t >= FUNC_EN_ON
    restart = {}
    for code, col in FUNC_VREF_COLUMNS.items():
        v_code = tr[:, col]
        settled = window_mean(t, v_code, *FUNC_SETTLED)
        if code != 5:
            emit(f"vref_code{code}_v", settled)
        restart[code] = settle_ms(t[after] - FUNC_EN_ON, v_code[after], settled)
    for code in CODES:
        emit(f"restart_code{code}_ms", restart[code])
    code, value = worst_code(restart)
    emit("restart_ms", value)
    emit("restart_worst_code", code)


# ---- startup -----------------------------------------------------------------
# startup_tran.txt: time, then VREF at each code in CODES
STARTUP_COLUMNS = 1 + len(CODES)

def post_startup():
    d = run_dir()
    op = read_prints(os.path.join(d, "startup_op.txt"), [f"v(vref{c})" for c in CODES])
    tr = read_columns(os.path.join(d, "startup_tran.txt"), STARTUP_COLUMNS)
    settle = {}
    for k, c in enumerate(CODES):
        settle[c] = settle_ms(tr[:, 0], tr[:, 1 + k], op[f"v(vref{c})"])
        emit(f"settle_code{c}_ms", settle[c])
    code, value = worst_code(settle)
    emit("settle_ms", value)
    emit("settle_worst_code", code)
    emit("vref_final_v", op["v(vref5)"])


# ---- psrr --------------------------------------------------------------------
def post_psrr():
    d = run_dir()
    ac = read_columns(os.path.join(d, "psrr_ac.txt"), 3)
    f = ac[:, 0]
    h = ac[:, 1] + 1j * ac[:, 2]
    emit("psrr_100hz_db", psrr_db(f, h, 100.0))
    emit("psrr_dc_db", psrr_db(f, h, f[0]))
    emit("psrr_1khz_db", psrr_db(f, h, 1e3))


# ---- line --------------------------------------------------------------------
def post_line():
    d = run_dir()
    dc = read_columns(os.path.join(d, "line_dc.txt"), 2)
    emit("line_mv_per_v", line_mv_per_v(dc[:, 0], dc[:, 1], 1.5, 1.95))
    emit("low_supply_mv_per_v", line_mv_per_v(dc[:, 0], dc[:, 1], 1.2, 1.8))


# ---- stab --------------------------------------------------------------------
def post_stab():
    d = run_dir()
    ac = read_columns(os.path.join(d, "stab_t.txt"), 3)
    m = loop_margins(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    emit("pm_deg", m["pm_deg"])
    emit("ugf_hz", m["ugf_hz"])
    emit("gm_db", m["gm_db"])


# ---- noise -------------------------------------------------------------------
NOISE_SPOTS = ((10.0, "noise_10hz_nv"), (100.0, "noise_100hz_nv"), (1e3, "noise_1khz_nv"))
NOISE_BANDS = ((0.1, 10.0, "noise_0p1_10hz_uv"), (10.0, 100e3, "noise_10hz_100khz_uv"))
# allowed gap between this integral and ngspice's onoise_total over the sweep
NOISE_TOTAL_TOL = 0.01


def post_noise():
    d = run_dir()
    sp = read_columns(os.path.join(d, "noise_spectrum.txt"), 2)
    f, vn = sp[:, 0], sp[:, 1]
    total = read_prints(os.path.join(d, "noise_total.txt"), ["onoise_total"])["onoise_total"]

    # The integral over the whole sweep must match the simulator's total, so a
    # file cut short or read from the wrong plot fails here.
    whole = rms_noise(f, vn, f[0], f[-1])
    if total <= 0 or abs(whole / total - 1) > NOISE_TOTAL_TOL:
        raise MeasureError(f"integrated noise {whole:.4g} V differs from onoise_total "
                           f"{total:.4g} V by more than {NOISE_TOTAL_TOL:.0%}")

    for freq, name in NOISE_SPOTS:
        emit(name, spot_noise(f, vn, freq) * 1e9)
    for f_lo, f_hi, name in NOISE_BANDS:
        emit(name, rms_noise(f, vn, f_lo, f_hi) * 1e6)


# ---- command -----------------------------------------------------------------
BENCHES = {"func": post_func, "startup": post_startup, "psrr": post_psrr,
           "line": post_line, "stab": post_stab, "noise": post_noise}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kitref2t.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    # A figure that cannot be measured exits non-zero with a message, so it is
    # never printed as a pass or a zero.
    try:
        BENCHES[argv[0]]()
    except MeasureError as exc:
        print(f"post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
