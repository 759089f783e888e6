# ------------------------------------------------------------------------------
# plots.py  Datasheet plots from the sign-off benches
# ------------------------------------------------------------------------------
import argparse
import glob
import io
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kitref2t import model, post, trim
from kitref2t.measure import (MeasureError, box_tc_ppm, loop_margins, pick_trim_code,
                              read_columns)

# ---- settings ----------------------------------------------------------------
CONFIG      = "signoff/kitref2t.toml"
LIMITS      = "signoff/kitref2t.limits.toml"
RUNS        = "build/plots"
DOC         = "doc"
MODEL_SWEEP = "build/model_sweep"
SOURCE      = "kitref2t/plots.py"

CELLS   = ("kr_core", "kr_cbias", "kr_ibias", "kr_buf", "kr_bufadc")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPS   = (0.0, 70.0)
COLD    = 0.0
CLOADS  = ("2p", "3p", "4p", "5p", "6p", "7p", "8p", "10p")

# func.sp: EN rises at 22 ms with a 1 us edge
EN_RISE_S = 22e-3

# rows drawn on the plots
KICK_MAX_MV   = 1.0
PSRR_MIN_DB   = 55.0
PSRR_FREQ_HZ  = 100.0
PM_MIN_DEG    = 55.0
SETTLE_MAX_MS = 2.0

DPI           = 90
MAX_PNG_BYTES = 100_000
SIM_TIMEOUT_S = 3600

# One signoff sim a group, all three corners, nominal only
GROUPS = {
    "trim":    (("trim",),           ()),
    "startup": (("func", "startup"), (f"temp={COLD:g}",)),
    "psrr":    (("psrr",),           ("temp=" + ",".join(f"{t:g}" for t in TEMPS),)),
    "stab":    (("stab",),           ("temp=" + ",".join(f"{t:g}" for t in TEMPS),
                                      "cload=" + ",".join(CLOADS))),
    "adc":     (("adc",),            ("temp=" + ",".join(f"{t:g}" for t in TEMPS),)),
}


# ---- simulations -------------------------------------------------------------
def corner_vdd(path=LIMITS):
    """Corner name -> supply in V, from the locked limits."""
    try:
        with open(path, "rb") as fh:
            corners = tomllib.load(fh).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    out = {c.get("name"): c.get("vdd") for c in corners}
    missing = [c for c in CORNERS if not isinstance(out.get(c), (int, float))]
    if missing:
        raise MeasureError(f"{path}: no supply for corners {missing}")
    return {c: float(out[c]) for c in CORNERS}


def sim_args(group):
    """The signoff sim arguments of a group, as written on its plot."""
    benches, at = GROUPS[group]
    args = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS)]
    for item in at:
        args += ["--at", item]
    return args + ["--samples", "0"]


def log_path(group):
    return os.path.join(RUNS, f"{group}.log")


def simulate(group):
    cmd = sim_args(group) + ["-j", "2", "--out", os.path.join(RUNS, group)]
    print("+ " + " ".join(cmd), flush=True)
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{' '.join(cmd)}: no result in {SIM_TIMEOUT_S} s") from None
    text = r.stdout + r.stderr
    os.makedirs(RUNS, exist_ok=True)
    with open(log_path(group), "w", encoding="utf-8") as fh:
        fh.write(text)
    print(text, end="", flush=True)

    # signoff sim exits 1 when a row is missed as well as when a run fails. A
    # missed row (start-up at ss_cold) still gives a curve, a failed run none.
    failed = [line for line in text.splitlines()
              if "; see " in line or "not measured" in line or "exited with" in line]
    if r.returncode not in (0, 1) or failed:
        raise MeasureError(f"signoff sim of {group} failed (exit {r.returncode}): "
                           f"{failed[0] if failed else 'see above'}")


def netlists(group):
    """Words for the netlists a group's run used, from its signoff sim output."""
    path = log_path(group)
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    found = re.findall(r"Schematic of ([^;\n]+); runs in", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines name the schematic blocks, expected 1")
    schematic = {name.strip() for name in found[0].split(",")}
    unknown = schematic - set(CELLS)
    if unknown:
        raise MeasureError(f"{path}: unknown blocks {sorted(unknown)}")
    extracted = [c for c in CELLS if c not in schematic]
    if not extracted:
        return "schematic"
    return f"{' and '.join(extracted)} extracted, other blocks schematic"


def caption(group):
    return (f"Transistors, {netlists(group)}, from\n{' '.join(sim_args(group))}\n"
            f"Generated by {SOURCE} (make plots)")


def run_folder(group, bench, name):
    path = os.path.join(RUNS, group, "spec", bench, name)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no such run folder")
    return path


# ---- readers -----------------------------------------------------------------
def trimmed_curve(log_text, vdd):
    """(code, temps, vrefs) at the code the trim bench picks, from its trim.log."""
    search, sweep = trim.parse(log_text, vdd)
    code, _ = pick_trim_code(search, trim.CODES, trim.SEARCH_TEMPS)
    return code, list(trim.TC_TEMPS), trim.vrefs_at(sweep, code, trim.TC_TEMPS)


def psrr_curve(path):
    """(freqs, PSRR in dB at VREF) from psrr_ac.txt."""
    ac = read_columns(path, post.PSRR_COLUMNS)
    mag = np.hypot(ac[:, 1], ac[:, 2])
    if np.any(mag <= 0):
        raise MeasureError(f"{path}: |VREF/VDD| is zero at some frequency")
    return ac[:, 0], -20 * np.log10(mag)


def phase_margin(path):
    ac = read_columns(path, 3)
    return loop_margins(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])["pm_deg"]


def restart_curve(path):
    """(time after EN rises, VREF at code 5) from func_tran.txt."""
    tr = read_columns(path, post.FUNC_COLUMNS)
    after = tr[:, 0] >= EN_RISE_S
    if after.sum() < 3:
        raise MeasureError(f"{path}: record ends before EN rises at {EN_RISE_S * 1e3:g} ms")
    return tr[after, 0] - EN_RISE_S, tr[after, post.FUNC_VREF_COLUMNS[5]]


def read_model_sweep(paths):
    """Corner -> code -> (temps, vrefs) sorted by temperature, from the model's CSVs.

    Every corner must hold all 16 codes, each at the same two or more temperatures.
    """
    if not paths:
        raise MeasureError("no model sweep files given")
    points = {}
    for path in paths:
        for num, row in enumerate(model.read_csv(path, model.SWEEP_COLUMNS), 2):
            corner = row[0].strip()
            try:
                code, temp, vref = (float(x) for x in row[1:])
            except ValueError:
                raise MeasureError(f"{path}:{num}: non-numeric field in {row}") from None
            if not corner or not all(map(math.isfinite, (code, temp, vref))):
                raise MeasureError(f"{path}:{num}: empty corner, NaN or inf in {row}")
            if code != int(code) or int(code) not in trim.CODES:
                raise MeasureError(f"{path}:{num}: code {row[1]} is not 0 to 15")
            if not 0 < vref < 2:
                raise MeasureError(f"{path}:{num}: VREF {vref:g} V is not a reference voltage")
            key = (corner, int(code), temp)
            if key in points:
                raise MeasureError(f"{path}:{num}: {corner}, code {int(code)}, {temp:g} C repeated")
            points[key] = vref

    out = {}
    for corner in sorted({k[0] for k in points}):
        out[corner] = {}
        grid = None
        for code in trim.CODES:
            temps = sorted(k[2] for k in points if k[0] == corner and k[1] == code)
            if len(temps) < 2:
                raise MeasureError(f"model sweep: {corner}, code {code} has {len(temps)} "
                                   "temperatures, need at least 2")
            if grid is None:
                grid = temps
            elif temps != grid:
                raise MeasureError(f"model sweep: {corner}, code {code} is at other "
                                   "temperatures than code 0")
            out[corner][code] = (np.array(temps), np.array([points[(corner, code, t)] for t in temps]))
    return out


def model_sweep():
    """The model's sweep over the three corners, or None when no CSV is there."""
    paths = sorted(glob.glob(os.path.join(MODEL_SWEEP, "*.csv")))
    if not paths:
        return None
    sweep = read_model_sweep(paths)
    missing = [c for c in CORNERS if c not in sweep]
    if missing:
        raise MeasureError(f"model sweep in {MODEL_SWEEP}/ has no corner {', '.join(missing)}")
    return sweep


# ---- figures -----------------------------------------------------------------
def figure(title, text, ncols=1):
    width = 6.8 if ncols == 1 else 9.6
    fig, axes = plt.subplots(1, ncols, figsize=(width, 4.4), squeeze=False)
    fig.suptitle(title, fontsize=11)

    # about 19 characters an inch at 6.5 pt
    lines = [part for line in text.splitlines()
             for part in textwrap.wrap(line, int(width * 19), break_on_hyphens=False)]
    fig.text(0.01, 0.01, "\n".join(lines), ha="left", va="bottom", fontsize=6.5, color="0.3")
    return fig, list(axes[0])


def save(fig, name, rect=(0, 0.09, 1, 1)):
    """Write doc/NAME as a 256-colour PNG; rect None keeps the layout as it is."""
    if rect is not None:
        fig.tight_layout(rect=rect)
    os.makedirs(DOC, exist_ok=True)
    path = os.path.join(DOC, name)

    # A palette of 256 colours keeps the antialiased curves and a third of the
    # size. No Software tag, so an unchanged plot gives an unchanged file.
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(256, dither=Image.Dither.NONE).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    print(f"wrote {path} ({size / 1000:.0f} kB)")


def plot_vref_temp(vdd):
    # transistors at the trimmed code
    curves = {}
    for corner in CORNERS:
        path = os.path.join(run_folder("trim", "trim", corner), "trim.log")
        try:
            text = open(path, encoding="utf-8").read()
        except OSError as exc:
            raise MeasureError(f"{path}: cannot read ({exc})") from None
        curves[corner] = trimmed_curve(text, vdd[corner])
    sweep = model_sweep()

    if sweep is None:
        model_line = (f"Model curves not drawn: no CSV in {MODEL_SWEEP}/ "
                      "(make model-sweep writes them)")
    else:
        model_line = f"Model at every code: {MODEL_SWEEP}/*.csv from make model-sweep"
    text = f"{caption('trim')}\n{model_line}"
    title = "VREF against temperature, transistors at the trimmed code"
    if sweep is not None:
        title = "VREF against temperature, model at every trim code and transistors at the trimmed code"
    fig, axes = figure(title, text, ncols=len(CORNERS))
    fig.set_figheight(4.9)

    norm = matplotlib.colors.Normalize(vmin=min(trim.CODES), vmax=max(trim.CODES))
    cmap = matplotlib.colormaps["viridis"]
    for ax, corner in zip(axes, CORNERS):
        code, temps, vrefs = curves[corner]
        if sweep is not None:
            for other, (model_temps, model_vrefs) in sweep[corner].items():
                ax.plot(model_temps, model_vrefs * 1e3, color=cmap(norm(other)),
                        lw=1.8 if other == code else 0.8,
                        label=f"model, code {code}" if other == code else None)
        tc = box_tc_ppm(temps, vrefs)
        ax.plot(temps, np.array(vrefs) * 1e3, "o-", ms=3.5, lw=0.8, color="black",
                label=f"transistors, code {code}\n{tc:.1f} ppm/C")
        ax.set_title(f"{corner}, {vdd[corner]:g} V", fontsize=9)
        ax.set_xlabel("temperature (C)")
        ax.set_xlim(0, 70)
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=7, loc="lower center" if sweep is None else "best")
    axes[0].set_ylabel("VREF (mV)")

    if sweep is None:
        save(fig, "vref_temp.png", rect=(0, 0.12, 1, 1))
        raise MeasureError(f"drawn with the transistor curves only, because {MODEL_SWEEP}/ "
                           "holds no CSV of the model sweep (make model-sweep writes them)")

    # the colour bar goes in a strip kept free by the layout
    fig.tight_layout(rect=(0, 0.12, 0.92, 1))
    bar = fig.colorbar(matplotlib.cm.ScalarMappable(norm=norm, cmap=cmap),
                       cax=fig.add_axes((0.935, 0.22, 0.012, 0.62)))
    bar.set_label("trim code (model)", fontsize=8)
    save(fig, "vref_temp.png", rect=None)


def plot_psrr():
    fig, (ax,) = figure("PSRR at VREF, 5 pF", caption("psrr"))
    for corner in CORNERS:
        for temp, style in zip(TEMPS, ("-", "--")):
            folder = run_folder("psrr", "psrr", f"{corner}_temp_{temp:.1f}")
            f, psrr = psrr_curve(os.path.join(folder, "psrr_ac.txt"))
            ax.semilogx(f, psrr, style, color=COLOURS[corner], label=f"{corner}, {temp:g} C")
    ax.plot([PSRR_FREQ_HZ], [PSRR_MIN_DB], "kv", ms=6)
    ax.annotate(f"limit: at least {PSRR_MIN_DB:g} dB at {PSRR_FREQ_HZ:g} Hz",
                (PSRR_FREQ_HZ, PSRR_MIN_DB), xytext=(8, -4), textcoords="offset points",
                fontsize=8, va="top")
    ax.axhline(PSRR_MIN_DB, color="0.4", ls=":", lw=1)
    ax.set_xlim(1, 1e6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    save(fig, "psrr.png")


def plot_startup():
    fig, (up, restart) = figure(f"VREF at turn-on, 5 pF, code 5, {COLD:g} C", caption("startup"), ncols=2)
    for corner in CORNERS:
        name = f"{corner}_temp_{COLD:.1f}"
        tr = read_columns(os.path.join(run_folder("startup", "startup", name), "startup_tran.txt"),
                          post.STARTUP_COLUMNS)
        vref = tr[:, 1 + post.CODES.index(5)]
        up.plot(tr[:, 0] * 1e3, vref * 1e3, color=COLOURS[corner], label=corner)
        t, v = restart_curve(os.path.join(run_folder("startup", "func", name), "func_tran.txt"))
        restart.plot(t * 1e3, v * 1e3, color=COLOURS[corner], label=corner)
    up.set_title("supply ramp of 10 us, EN tied to VDD (startup bench)", fontsize=9)
    up.set_xlabel("time after the ramp starts (ms)")
    restart.set_title("EN rises with the supply up (func bench)", fontsize=9)
    restart.set_xlabel("time after EN rises (ms)")
    up.set_ylabel("VREF (mV)")
    for ax in (up, restart):
        ax.axvline(SETTLE_MAX_MS, color="0.4", ls=":", lw=1)
        ax.annotate(f"{SETTLE_MAX_MS:g} ms", (SETTLE_MAX_MS, 0.02), xycoords=("data", "axes fraction"),
                    xytext=(3, 0), textcoords="offset points", fontsize=8)
        ax.set_xlim(0, 8)
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=8, loc="lower right")
    save(fig, "startup.png")


def plot_phase_margin():
    fig, (ax,) = figure("Buffer phase margin against load capacitance", caption("stab"))
    loads = [float(c.rstrip("p")) for c in CLOADS]
    for corner in CORNERS:
        for temp, style in zip(TEMPS, ("o-", "s--")):
            margins = [phase_margin(os.path.join(
                           run_folder("stab", "stab", f"{corner}_cload_{c}_temp_{temp:.1f}"),
                           "stab_t.txt")) for c in CLOADS]
            ax.plot(loads, margins, style, ms=4, color=COLOURS[corner], label=f"{corner}, {temp:g} C")
    ax.axhline(PM_MIN_DEG, color="0.4", ls=":", lw=1)
    ax.annotate(f"limit {PM_MIN_DEG:g} deg", (loads[0], PM_MIN_DEG), xytext=(0, 4),
                textcoords="offset points", fontsize=8)
    ax.set_xticks(loads)
    ax.set_xlabel("load capacitance (pF)")
    ax.set_ylabel("phase margin (deg)")
    ax.set_ylim(PM_MIN_DEG - 10, 95)
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8, ncol=3, loc="lower left")
    save(fig, "phase_margin.png")


def adc_waves(path):
    """(t, VREF, VREF_ADC, sampling capacitor) from adc_tran.txt, in s and V."""
    tr = read_columns(path, post.ADC_COLUMNS)
    if tr[-1, 0] < post.ADC_STOP * 0.999:
        raise MeasureError(f"{path}: record ends at {tr[-1, 0]:g} s, before {post.ADC_STOP:g} s")
    return tr[:, 0], tr[:, 1], tr[:, 2], tr[:, 3]


def plot_adc():
    fig, (samp, kick) = figure("ADC output: sampling at 1 kS/s and VREF at the EN_ADC edges",
                               caption("adc"), ncols=2)
    t0 = post.ADC_SAMPLE_START
    for corner in CORNERS:
        for temp, style in zip(TEMPS, ("-", "--")):
            t, vref, vadc, vsamp = adc_waves(os.path.join(
                run_folder("adc", "adc", f"{corner}_temp_{temp:.1f}"), "adc_tran.txt"))
            label = f"{corner}, {temp:g} C"
            if temp == COLD:
                sel = (t >= t0) & (t <= t0 + 3 * post.ADC_PERIOD)
                samp.plot((t[sel] - t0) * 1e3, vadc[sel] * 1e3, style, color=COLOURS[corner],
                          label=f"VREF_ADC, {label}")
                samp.plot((t[sel] - t0) * 1e3, vsamp[sel] * 1e3, ":", color=COLOURS[corner], lw=1)
            before = (t >= post.ADC_EN_OFF - post.ADC_SETTLED_S) & (t < post.ADC_EN_OFF)
            sel = t >= post.ADC_EN_OFF - post.ADC_SETTLED_S
            ref = float(np.mean(vref[before]))
            kick.plot(t[sel] * 1e3, (vref[sel] - ref) * 1e3, style, color=COLOURS[corner], label=label)
    samp.set_title("VREF_ADC (solid) and the sampling capacitor (dotted), 0 C", fontsize=9)
    samp.set_xlabel(f"time after {t0 * 1e3:g} ms (ms)")
    samp.set_ylabel("voltage (mV)")
    kick.set_title("VREF's move, EN_ADC low at 30 ms and high at 40 ms", fontsize=9)
    kick.set_xlabel("time (ms)")
    kick.set_ylabel("VREF less its level before (mV)")
    for level in (-KICK_MAX_MV, KICK_MAX_MV):
        kick.axhline(level, color="0.4", ls=":", lw=1)
    kick.annotate(f"limit +-{KICK_MAX_MV:g} mV", (post.ADC_EN_OFF * 1e3, KICK_MAX_MV), xytext=(0, 3),
                  textcoords="offset points", fontsize=8)
    kick.set_ylim(-1.5 * KICK_MAX_MV, 1.5 * KICK_MAX_MV)
    for ax in (samp, kick):
        ax.grid(True, alpha=0.4)
    samp.legend(fontsize=7, loc="lower right")
    kick.legend(fontsize=7, ncol=2, loc="lower right")
    save(fig, "adc.png")


# ---- command -----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitref2t.plots")
    parser.add_argument("--draw-only", action="store_true",
                        help=f"draw from the runs already in {RUNS}/, simulate nothing")
    args = parser.parse_args(argv)

    try:
        vdd = corner_vdd()
        if not args.draw_only:
            for group in GROUPS:
                simulate(group)
    except MeasureError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1

    # Each plot stands alone, so a missing model sweep stops only its own.
    failed = []
    for name, draw in (("psrr.png", plot_psrr), ("startup.png", plot_startup),
                       ("phase_margin.png", plot_phase_margin), ("adc.png", plot_adc),
                       ("vref_temp.png", lambda: plot_vref_temp(vdd))):
        try:
            draw()
        except MeasureError as exc:
            plt.close("all")
            print(f"plots: {name}: {exc}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
