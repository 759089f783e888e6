# ------------------------------------------------------------------------------
# post.py  Bench figures from the ngspice outputs
# ------------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

from kitref2t.measure import (K_Q, MeasureError, edge_times, line_mv_per_v, loop_margins,
                              node_time_constant, peak_move, psrr_db, read_columns,
                              rms_noise, sampled_errors, settle_ms, settled_mean,
                              spot_noise, worst)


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
# EN_ADC of code 5 low from 28 ms: VREF_ADC is down and the current read
# from 38 ms, after the tail's ramp and VREF_ADC's fall at ss_cold, 0 C
FUNC_ADC_OFF = (38e-3, 40e-3)
# func_tran.txt: time, VREF (code 5), i(Vsup), EN, VREF at codes 0 and 15,
# VREF_ADC (code 5), VREF_ADC of the copy whose EN_ADC falls while EN is low
FUNC_COLUMNS = 8
FUNC_VREF_COLUMNS = {5: 1, 0: 4, 15: 5}
FUNC_VREF_ADC_COLUMN = 6
FUNC_VREF_ADC_SLEEP_COLUMN = 7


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

    # the ADC output, code 5: idd_na above is with both outputs on
    vadc = tr[:, FUNC_VREF_ADC_COLUMN]
    vadc_set = window_mean(t, vadc, *FUNC_SETTLED)
    emit("vref_adc_v", vadc_set)
    emit("vref_adc_offset_mv", (vadc_set - v_set) * 1e3)
    emit("idd_adc_off_na", window_mean(t, isup, *FUNC_ADC_OFF) * 1e9)
    emit("vref_adc_off_v", window_mean(t, vadc, *FUNC_ADC_OFF))
    emit("vref_adc_en_off_v", window_mean(t, vadc, *FUNC_OFF))

    # EN high again with EN_ADC low: VREF_ADC's peak from the EN edge on
    vadc_sleep = tr[:, FUNC_VREF_ADC_SLEEP_COLUMN]
    emit("vref_adc_en_cycle_v", peak_move(t, vadc_sleep, FUNC_EN_ON, t[-1], 0.0))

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
# startup_tran.txt: time, then VREF at each code in CODES, then VREF_ADC at
# each code
STARTUP_COLUMNS = 1 + 2 * len(CODES)

def post_startup():
    d = run_dir()
    op = read_prints(os.path.join(d, "startup_op.txt"),
                     [f"v(vref{c})" for c in CODES] + [f"v(vref_adc{c})" for c in CODES])
    tr = read_columns(os.path.join(d, "startup_tran.txt"), STARTUP_COLUMNS)
    for output, first in (("", 1), ("_adc", 1 + len(CODES))):
        settle = {}
        for k, c in enumerate(CODES):
            settle[c] = settle_ms(tr[:, 0], tr[:, first + k], op[f"v(vref{output}{c})"])
            emit(f"settle{output}_code{c}_ms", settle[c])
        code, value = worst_code(settle)
        emit(f"settle{output}_ms", value)
        emit(f"settle{output}_worst_code", code)
    emit("vref_final_v", op["v(vref5)"])
    emit("vref_adc_final_v", op["v(vref_adc5)"])


# ---- psrr --------------------------------------------------------------------
def psrr_figures(f, h, prefix):
    emit(f"{prefix}_100hz_db", psrr_db(f, h, 100.0))
    emit(f"{prefix}_dc_db", psrr_db(f, h, f[0]))
    emit(f"{prefix}_1khz_db", psrr_db(f, h, 1e3))


# psrr_ac.txt: frequency, then VREF and VREF_ADC, each as re, im
PSRR_COLUMNS = 5


def post_psrr():
    d = run_dir()
    ac = read_columns(os.path.join(d, "psrr_ac.txt"), PSRR_COLUMNS)
    psrr_figures(ac[:, 0], ac[:, 1] + 1j * ac[:, 2], "psrr")
    psrr_figures(ac[:, 0], ac[:, 3] + 1j * ac[:, 4], "psrr_adc")


def post_psrr_vref():
    # psrr_ac.txt of a deck without the ADC output: frequency, VREF as re, im
    d = run_dir()
    ac = read_columns(os.path.join(d, "psrr_ac.txt"), 3)
    psrr_figures(ac[:, 0], ac[:, 1] + 1j * ac[:, 2], "psrr")


# ---- line --------------------------------------------------------------------
def post_line():
    d = run_dir()
    dc = read_columns(os.path.join(d, "line_dc.txt"), 2)
    emit("line_mv_per_v", line_mv_per_v(dc[:, 0], dc[:, 1], 1.5, 1.95))
    emit("low_supply_mv_per_v", line_mv_per_v(dc[:, 0], dc[:, 1], 1.2, 1.8))


# ---- stab and stab_adc --------------------------------------------------------
def loop_figures(name):
    ac = read_columns(os.path.join(run_dir(), name), 3)
    m = loop_margins(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    emit("pm_deg", m["pm_deg"])
    emit("ugf_hz", m["ugf_hz"])
    emit("gm_db", m["gm_db"])


def post_stab():
    loop_figures("stab_t.txt")


def post_stab_adc():
    loop_figures("stab_adc_t.txt")


# ---- adc ---------------------------------------------------------------------
# timing of benches/adc.sp: sampling from 15 ms for 8 periods of 1 ms, EN_ADC
# low at 30 ms and high again at 40 ms, record to 50 ms
ADC_SAMPLE_START = 15e-3
ADC_SAMPLES = 8
ADC_PERIOD = 1e-3
ADC_EN_OFF = 30e-3
ADC_EN_ON = 40e-3
ADC_STOP = 50e-3
# settled windows before each event, and the most VREF or VREF_ADC may move
# inside one
ADC_SETTLED_S = 1e-3
ADC_SETTLED_V = 0.1e-3
# the sampling instant: the connect switch's gate falls through 90% of its swing
ADC_SAMPLE_LEVEL = 0.9
# adc_tran.txt: time, VREF, VREF_ADC, csamp, connect gate, EN_ADC, i(Vsup)
ADC_COLUMNS = 7


def post_adc():
    d = run_dir()
    tr = read_columns(os.path.join(d, "adc_tran.txt"), ADC_COLUMNS)
    t, vref, vadc, vsamp, gate = (tr[:, k] for k in range(5))
    isup = -tr[:, 6]
    if t[-1] < ADC_STOP * 0.999:
        raise MeasureError(f"transient ended at {t[-1]:g} s, before {ADC_STOP:g} s")

    # settled levels before sampling
    before = (ADC_SAMPLE_START - ADC_SETTLED_S, ADC_SAMPLE_START)
    vref_set = settled_mean(t, vref, *before, ADC_SETTLED_V)
    vadc_set = settled_mean(t, vadc, *before, ADC_SETTLED_V)
    emit("vref_v", vref_set)
    emit("vref_adc_v", vadc_set)
    emit("vref_adc_offset_mv", (vadc_set - vref_set) * 1e3)
    emit("idd_na", window_mean(t, isup, *before) * 1e9)

    # sampling error: the sampling capacitor at each instant against
    # VREF_ADC's settled value
    instants = edge_times(t, gate, ADC_SAMPLE_LEVEL * gate.max(), "fall")
    if len(instants) != ADC_SAMPLES:
        raise MeasureError(f"{len(instants)} sampling instants, expected {ADC_SAMPLES}")
    errors = sampled_errors(t, vsamp, instants, vadc_set)
    emit("adc_err_first_mv", errors[0] * 1e3)
    emit("adc_err_last_mv", errors[-1] * 1e3)
    emit("adc_err_mv", worst([abs(e) for e in errors], "max")[0] * 1e3)

    # VREF's peak move while sampling and after each EN_ADC edge, each from
    # a settled level just before
    sampling_end = ADC_SAMPLE_START + ADC_SAMPLES * ADC_PERIOD
    kicks = {"sample": peak_move(t, vref, ADC_SAMPLE_START, sampling_end, vref_set)}
    edges = {"off": (ADC_EN_OFF, ADC_EN_ON), "on": (ADC_EN_ON, ADC_STOP)}
    levels = {}
    for name, (t_edge, t_next) in edges.items():
        levels[name] = settled_mean(t, vref, t_edge - ADC_SETTLED_S, t_edge, ADC_SETTLED_V)
        kicks[name] = peak_move(t, vref, t_edge, t_next, levels[name])
    for name, value in kicks.items():
        emit(f"vref_kick_{name}_mv", value * 1e3)
    emit("vref_kick_mv", worst([abs(k) for k in kicks.values()], "max")[0] * 1e3)

    # EN_ADC low: VREF_ADC pulled down and the current; EN_ADC high again:
    # VREF_ADC back within 1% of its level before
    emit("vref_adc_off_v", window_mean(t, vadc, ADC_EN_ON - ADC_SETTLED_S, ADC_EN_ON))
    emit("idd_adc_off_na", window_mean(t, isup, ADC_EN_ON - ADC_SETTLED_S, ADC_EN_ON) * 1e9)
    after = t >= ADC_EN_ON
    emit("en_adc_on_ms", settle_ms(t[after] - ADC_EN_ON, vadc[after], vadc_set))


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
           "psrr_vref": post_psrr_vref, "adc": post_adc, "stab_adc": post_stab_adc,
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
