# ------------------------------------------------------------------------------
# model.py  Verilog-A model: fit, check against transistors, sweep
# ------------------------------------------------------------------------------
import csv
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from kitref2t import trim
from kitref2t.measure import (K_Q, MeasureError, end_tc_ppm, psrr_db, read_columns,
                              spice_number, worst)

T0_K = 300.15          # 27 C
FIT_VDD = 1.8
LINE_VDDS = (1.5, 1.95)
LINE_TEMP = 27.0
FIT_CODES = (0, 15)
CHECK_CODES = tuple(range(4, 12))
CODES = tuple(range(16))
TEMPS = [float(t) for t in range(0, 71, 5)]
AC_CODE = 5
PSRR_HZ = 100.0
OSDI = os.path.join("build", "kitref2t.osdi")
MODULE = "kitref2t"
SWEEP_COLUMNS = ("corner", "code", "temp_c", "vref_v")
CODE_COLUMNS = ("corner", "code", "vref_0c_v", "vref_27c_v", "vref_70c_v", "tc_end_ppm_per_c",
                "vref_adc_27c_v")
# VREF_ADC at each operating point, echoed after its pt line
ADC_POINT = re.compile(r"^pa phase=(\w+) code=(\d+) temp=(\S+) vdd=(\S+) plot=(\S+) "
                       r"vref_adc=(\S+)\s*$")


# ---- trim ratio from the netlist ---------------------------------------------
def number_or_none(text):
    """Value of a SPICE number; None for an expression such as {w}."""
    try:
        return spice_number(text)
    except MeasureError:
        return None


def card_params(words):
    """key -> text of a card's key=value words."""
    return dict(w.split("=", 1) for w in words if "=" in w)


def multiplier(params, card):
    m = params.get("m", "1")
    value = number_or_none(m)
    if value is None or value <= 0 or value != int(value):
        raise MeasureError(f"multiplier m={m} is not a whole number: {card!r}")
    return value


def mos_widths(subckts, cell, chain, scale, inherited_w, widths):
    """Width of every MOS under cell, keyed by trim.flatten's device names.

    A MOS card's width is its own w, or, for a kit device wrapped in a
    subcircuit whose card reads w={w}, the w of the instance that calls it;
    every m on the way down multiplies it.
    """
    for card in subckts[cell][1]:
        words = card.split()
        nodes = trim.positional(words[1:])
        params = card_params(words[1:])
        if words[0][0] == "m":
            w = number_or_none(params["w"]) if "w" in params else None
            if w is None:
                w = inherited_w
            if w is None or w <= 0:
                raise MeasureError(f"{cell}: no width for {card!r}")
            widths["m." + ".".join(chain + [words[0]])] = w * scale * multiplier(params, card)
        elif words[0][0] == "x" and nodes and nodes[-1] in subckts:
            w = number_or_none(params["w"]) if "w" in params else None
            mos_widths(subckts, nodes[-1], chain + [words[0]], scale * multiplier(params, card),
                       w if w is not None else inherited_w, widths)


def trim_ratio(subckts):
    """(r, fixed width, unit width) of M2: r = W_unit / W_fixed.

    The units of segment b are found by trim.trim_segments. Their common
    channel net is M2's drain; M2's fixed part is every other MOS with the
    units' gate and a channel terminal on that drain. W_unit is the
    segments' total width over 15.
    """
    segments = trim.trim_segments(subckts)
    paths = trim.instances(subckts, trim.TOP_CELL, trim.CORE_CELL, [trim.DUT])
    devices, opaque = [], []
    ports = subckts[trim.CORE_CELL][0]
    trim.flatten(subckts, trim.CORE_CELL, {p: p for p in ports}, paths[0], devices, opaque)
    widths = {}
    mos_widths(subckts, trim.CORE_CELL, paths[0], 1.0, None, widths)
    by_name = {d[0]: d for d in devices}

    # M2's drain and gate
    units = [by_name[u] for b in trim.BITS for u in segments[b]["unit"]]
    gates = {u[2] for u in units}
    drains = set.intersection(*({u[1], u[3]} for u in units))
    if len(gates) != 1 or len(drains) != 1:
        raise MeasureError(f"trim units share {len(gates)} gate nets and {len(drains)} channel "
                           "nets, expected one of each")
    gate, drain = gates.pop(), drains.pop()

    # fixed part
    taken = {u[0] for u in units} | {s for b in trim.BITS for s in segments[b]["switch"]}
    fixed = [d[0] for d in devices if d[0] not in taken and d[2] == gate
             and drain in (d[1], d[3]) and d[1] != d[3]]
    if not fixed:
        raise MeasureError(f"no fixed part of M2: no other MOS has its gate on {gate} "
                           f"and a channel terminal on {drain}")

    w_fixed = sum(widths[d] for d in fixed)
    w_segments = [sum(widths[u] for u in segments[b]["unit"]) for b in trim.BITS]
    w_unit = sum(w_segments) / sum(2 ** b for b in trim.BITS)
    return w_unit / w_fixed, w_fixed, w_unit


# ---- fit ---------------------------------------------------------------------
def core_term(code, temp_c, r):
    """-(k/q)*T*ln(1 + code*r), the trim term per unit of n."""
    return -K_Q * (temp_c + 273.15) * math.log(1.0 + code * r)


def fit(points, r):
    """V0, a1, a2, n and S_line by least squares from (code, temp_c, vdd, vref) points.

    VREF = V0 + a1*(T - T0) + a2*(T - T0)^2 - n*(k/q)*T*ln(1 + code*r) + S_line*(VDD - 1.8)
    """
    if len(points) < 5:
        raise MeasureError(f"{len(points)} points cannot fix five parameters")
    rows, vrefs = [], []
    for code, temp_c, vdd, vref in points:
        dt = temp_c + 273.15 - T0_K
        rows.append([1.0, dt, dt * dt, core_term(code, temp_c, r), vdd - FIT_VDD])
        vrefs.append(vref)
    a, y = np.array(rows), np.array(vrefs)
    if not np.all(np.isfinite(a)) or not np.all(np.isfinite(y)):
        raise MeasureError("fit points hold NaN or inf")
    p, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < 5:
        raise MeasureError("fit points do not fix all five parameters "
                           "(they need two codes, three temperatures and two supplies)")
    resid = float(np.max(np.abs(a @ p - y)))
    return dict(zip(("V0", "a1", "a2", "n", "S_line"), (float(x) for x in p))), resid


def fit_offset(vref, vref_adc):
    """Vos, Vos_tc and the largest residual of VREF_ADC - VREF = Vos + Vos_tc*(T - T0).

    Both map (code, temp_c) -> volts over the same points.
    """
    if set(vref) != set(vref_adc):
        raise MeasureError("VREF and VREF_ADC points differ")
    if len({t for _, t in vref}) < 2:
        raise MeasureError("the offset fit needs two temperatures or more")
    keys = sorted(vref)
    a = np.array([[1.0, t + 273.15 - T0_K] for _, t in keys])
    d = np.array([vref_adc[k] - vref[k] for k in keys])
    if not np.all(np.isfinite(d)):
        raise MeasureError("offset points hold NaN or inf")
    p, _, _, _ = np.linalg.lstsq(a, d, rcond=None)
    return float(p[0]), float(p[1]), float(np.max(np.abs(a @ p - d)))


def model_vref(params, r, code, temp_c, vdd):
    """The model's equation at one point, for the tests."""
    dt = temp_c + 273.15 - T0_K
    return (params["V0"] + params["a1"] * dt + params["a2"] * dt * dt
            + params["n"] * core_term(code, temp_c, r) + params["S_line"] * (vdd - FIT_VDD))


def ripple(freqs, h, f_match=PSRR_HZ):
    """(H_rip, f_rip) of h = VREF/VDD: the signed gain at the lowest frequency,
    and the pole at which a one-pole rejection equals h's at f_match."""
    f = np.asarray(freqs, dtype=float)
    h = np.asarray(h, dtype=complex)
    dc = psrr_db(f, h, f[0])
    if abs(h[0].imag) > 0.1 * abs(h[0].real):
        raise MeasureError(f"ripple gain at {f[0]:g} Hz has a phase of "
                           f"{math.degrees(np.angle(h[0])):.0f} deg: its DC value is not reached")
    drop = dc - psrr_db(f, h, f_match)
    if drop <= 0:
        raise MeasureError(f"the rejection does not fall from its {dc:.1f} dB by {f_match:g} Hz")
    return math.copysign(10 ** (-dc / 20), h[0].real), f_match / math.sqrt(10 ** (drop / 10) - 1)


# ---- worst error -------------------------------------------------------------
def largest_error(model, transistors):
    """(|error| in mV, code, temp_c) of the largest |model - transistors|.

    Both map (code, temp_c) -> VREF; every point of transistors must be in
    model.
    """
    if not transistors:
        raise MeasureError("no transistor points to compare")
    keys = sorted(transistors)
    missing = [k for k in keys if k not in model]
    if missing:
        raise MeasureError(f"model has no point at code {missing[0][0]}, {missing[0][1]:g} C")
    errors = [abs(model[k] - transistors[k]) * 1e3 for k in keys]
    err, i = worst(errors, "max")
    return err, keys[i][0], keys[i][1]


# ---- decks -------------------------------------------------------------------
def points_of(text, phase, codes, temps, vdd):
    """(code, temp_c) -> VREF of one phase's pt lines; every point exactly once."""
    points = trim.read_points(text)
    got = {(c, t): v for (ph, c, t, vv), v in points.items() if ph == phase and abs(vv - vdd) < 1e-9}
    return exactly(got, phase, codes, temps, vdd, "point")


def exactly(got, phase, codes, temps, vdd, what):
    """got, if its keys are exactly every (code, temp) of codes and temps."""
    want = {(c, float(t)) for c in codes for t in temps}
    missing = sorted(want - set(got))
    if missing:
        raise MeasureError(f"{phase}: no {what} at code {missing[0][0]}, {missing[0][1]:g} C, {vdd} V")
    extra = sorted(set(got) - want)
    if extra:
        raise MeasureError(f"{phase}: unexpected {what} at code {extra[0][0]}, {extra[0][1]:g} C")
    return got


def ac_lines(vdd, temp, name):
    """Control lines of the ripple run at code AC_CODE."""
    return ([f"alter Vsup dc = {vdd}"] + trim.set_code(AC_CODE, vdd)
            + [f"option temp={temp:g}", "set wr_singlescale", "ac dec 20 0.01 1meg",
               f"wrdata {name} v(VREF)"])


def with_adc(lines):
    """Control lines with VREF_ADC echoed, as a pa line, after every pt line."""
    out = []
    for line in lines:
        out.append(line)
        if line.startswith('echo "pt '):
            head = line[len('echo "pt '):line.index(" vref=")]
            out.append(f'echo "pa {head} vref_adc=$&v(VREF_ADC)"')
    return out


def adc_points_of(text, phase, codes, temps, vdd):
    """(code, temp_c) -> VREF_ADC of one phase's pa lines.

    Every pa line must follow the pt line of the same point and plot, so a
    VREF_ADC is never read from another operating point.
    """
    last, got = None, {}
    for line in text.splitlines():
        if line.startswith("pt "):
            last = trim.POINT.match(line)
            continue
        if not line.startswith("pa "):
            continue
        m = ADC_POINT.match(line)
        if not m:
            raise MeasureError(f"unparsed ADC point line {line!r}")
        if last is None or m.groups()[:5] != last.groups()[:5]:
            raise MeasureError(f"ADC point line {line!r} does not follow its own pt line")
        last = None
        ph, code, temp, v, _, value = m.groups()
        try:
            key, v, value = (int(code), float(temp)), float(v), float(value)
        except ValueError:
            raise MeasureError(f"garbled ADC point line {line!r}") from None
        if ph != phase or abs(v - vdd) > 1e-9:
            continue
        if key in got:
            raise MeasureError(f"{phase}: ADC point at code {key[0]}, {key[1]:g} C repeated")
        if not math.isfinite(value):
            raise MeasureError(f"{phase}: VREF_ADC at code {key[0]}, {key[1]:g} C is not finite")
        got[key] = value
    return exactly(got, phase, codes, temps, vdd, "ADC point")


def transistor_deck(header, netlist, top, vdd, temp):
    lines = trim.bench_deck("kitref2t model bench, transistors (written by kitref2t/model.py)",
                            (header, netlist, top),
                            trim.DUT_CARDS, ac=True)
    lines += with_adc(trim.op_points("fit", FIT_VDD, FIT_CODES, TEMPS))
    for v in LINE_VDDS:
        lines += trim.op_points("line", v, FIT_CODES, [LINE_TEMP])
    lines += with_adc(trim.op_points("check", vdd, CHECK_CODES, TEMPS))
    lines += ac_lines(vdd, temp, "transistors_ac.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_card(params, r):
    values = dict(params, r=r, T0=T0_K)
    return f".model kref {MODULE} " + " ".join(f"{k}={v:.10g}" for k, v in values.items())


def model_deck(osdi, params, r, vdd, temp):
    lines = trim.bench_deck("kitref2t model bench, Verilog-A model (written by kitref2t/model.py)",
                            (), [model_card(params, r),
                                 "Nref VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC kref",
                                 "Rena VDD EN_ADC 1k", "Cres VREF_ADC 0 5p"], ac=True)
    lines.insert(lines.index(".control") + 1, f"pre_osdi {osdi}")
    lines += with_adc(trim.op_points("sweep", vdd, CODES, TEMPS))
    lines += ac_lines(vdd, temp, "model_ac.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path):
    ac = read_columns(path, 3)
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 2]


# ---- sweep files -------------------------------------------------------------
def code_table(sweep, sweep_adc):
    """Rows (code, V(0 C), V(27 C), V(70 C), end-to-end TC in ppm/C, VREF_ADC(27 C)) of a full sweep."""
    table = []
    for code in CODES:
        v0, v70 = trim.vrefs_at(sweep, code, (0.0, 70.0))
        v27 = trim.v27(sweep, code)
        table.append((code, v0, v27, v70, end_tc_ppm(0.0, v0, 70.0, v70, v27),
                      trim.v27(sweep_adc, code)))
    return table


def write_csv(path, columns, rows):
    with open(path, "w", newline="", encoding="ascii") as fh:
        out = csv.writer(fh, lineterminator="\n")
        out.writerow(columns)
        out.writerows(rows)


def write_sweep(rundir, corner, sweep, sweep_adc):
    rows = [(corner, c, f"{t:g}", f"{sweep[(c, t)]:.6f}") for c in CODES for t in TEMPS]
    write_csv(os.path.join(rundir, "model_sweep.csv"), SWEEP_COLUMNS, rows)
    rows = [(corner, c, f"{a:.6f}", f"{b:.6f}", f"{d:.6f}", f"{tc:.2f}", f"{e:.6f}")
            for c, a, b, d, tc, e in code_table(sweep, sweep_adc)]
    write_csv(os.path.join(rundir, "model_codes.csv"), CODE_COLUMNS, rows)


def read_csv(path, columns):
    """Data rows of a CSV file whose header is exactly columns."""
    try:
        with open(path, newline="", encoding="ascii") as fh:
            rows = [r for r in csv.reader(fh) if any(cell.strip() for cell in r)]
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    if tuple(cell.strip() for cell in rows[0]) != columns:
        raise MeasureError(f"{path}: columns {rows[0]}, expected {list(columns)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data rows")
    for num, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise MeasureError(f"{path}:{num}: {len(row)} fields, expected {len(columns)}")
    return rows[1:]


def collect(runs, out):
    """Copy each corner's sweep and code table from signoff's run folders to out."""
    corners = ("tt", "ss_cold", "ff_hot")
    os.makedirs(os.path.join(out, "codes"), exist_ok=True)
    for corner in corners:
        folder = os.path.join(runs, corner)
        sweep = read_csv(os.path.join(folder, "model_sweep.csv"), SWEEP_COLUMNS)
        codes = read_csv(os.path.join(folder, "model_codes.csv"), CODE_COLUMNS)
        if {r[0] for r in sweep + codes} != {corner}:
            raise MeasureError(f"{folder}: rows of another corner")
        if len(sweep) != len(CODES) * len(TEMPS) or len(codes) != len(CODES):
            raise MeasureError(f"{folder}: {len(sweep)} sweep rows and {len(codes)} code rows")
        shutil.copyfile(os.path.join(folder, "model_sweep.csv"), os.path.join(out, f"{corner}.csv"))
        shutil.copyfile(os.path.join(folder, "model_codes.csv"),
                        os.path.join(out, "codes", f"{corner}.csv"))
        print(f"{corner}: code  V(0 C)     V(27 C)    V(70 C)    end TC (ppm/C)  VREF_ADC(27 C)")
        for _, code, v0, v27, v70, tc, adc in codes:
            print(f"{corner}: {int(code):4d}  {v0}   {v27}   {v70}   {float(tc):+8.1f}        {adc}")


# ---- command -----------------------------------------------------------------
def bench():
    header, netlist, top, rundir, vdd, temp = trim.bench_inputs()
    corner = trim.env("SIGNOFF_CORNER")
    osdi = os.path.abspath(OSDI)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{OSDI}: no such file (make model builds it)")

    # r from the widths
    r, w_fixed, w_unit = trim_ratio(trim.read_subckts([header, netlist, top]))

    # transistors
    for name in ("transistors_ac.txt", "model_ac.txt"):
        if os.path.exists(os.path.join(rundir, name)):
            os.remove(os.path.join(rundir, name))
    text = trim.run_ngspice(rundir, "transistors", transistor_deck(header, netlist, top, vdd, temp))
    points = [(c, t, FIT_VDD, v) for (c, t), v in points_of(text, "fit", FIT_CODES, TEMPS, FIT_VDD).items()]
    for v in LINE_VDDS:
        points += [(c, t, v, x) for (c, t), x in points_of(text, "line", FIT_CODES, [LINE_TEMP], v).items()]
    check = points_of(text, "check", CHECK_CODES, TEMPS, vdd)
    check_adc = adc_points_of(text, "check", CHECK_CODES, TEMPS, vdd)
    fit_vref = points_of(text, "fit", FIT_CODES, TEMPS, FIT_VDD)
    fit_adc = adc_points_of(text, "fit", FIT_CODES, TEMPS, FIT_VDD)
    freqs, h = read_ac(os.path.join(rundir, "transistors_ac.txt"))

    # fit
    params, resid = fit(points, r)
    params["H_rip"], params["f_rip"] = ripple(freqs, h)
    params["Vos"], params["Vos_tc"], resid_adc = fit_offset(fit_vref, fit_adc)

    # compiled model
    text = trim.run_ngspice(rundir, "model", model_deck(osdi, params, r, vdd, temp))
    sweep = points_of(text, "sweep", CODES, TEMPS, vdd)
    sweep_adc = adc_points_of(text, "sweep", CODES, TEMPS, vdd)
    model_freqs, model_h = read_ac(os.path.join(rundir, "model_ac.txt"))
    err, err_code, err_temp = largest_error(sweep, check)
    err_adc, err_adc_code, err_adc_temp = largest_error(sweep_adc, check_adc)
    write_sweep(rundir, corner, sweep, sweep_adc)

    # figures
    for code, v0, v27, v70, tc, adc in code_table(sweep, sweep_adc):
        print(f"model code {code:2d}  {v0:.6f} V at 0 C  {v27:.6f} V at 27 C  {v70:.6f} V at 70 C  "
              f"{tc:+.1f} ppm/C end to end  VREF_ADC {adc:.6f} V at 27 C")
    figures = [
        ("err_mv", err), ("err_code", err_code), ("err_temp_c", err_temp),
        ("fit_resid_mv", resid * 1e3),
        ("err_adc_mv", err_adc), ("err_adc_code", err_adc_code), ("err_adc_temp_c", err_adc_temp),
        ("vos_adc_mv", params["Vos"] * 1e3), ("vos_adc_tc_uv_per_k", params["Vos_tc"] * 1e6),
        ("fit_adc_resid_mv", resid_adc * 1e3),
        ("v0_mv", params["V0"] * 1e3), ("a1_uv_per_k", params["a1"] * 1e6),
        ("a2_nv_per_k2", params["a2"] * 1e9), ("n_eff", params["n"]),
        ("r", r), ("w2_fixed_um", w_fixed), ("w2_unit_um", w_unit),
        ("s_line_uv_per_v", params["S_line"] * 1e6),
        ("psrr_dc_db", -20 * math.log10(abs(params["H_rip"]))),
        ("psrr_pole_hz", params["f_rip"]),
        ("psrr_100hz_db", psrr_db(freqs, h, 100.0)),
        ("model_psrr_100hz_db", psrr_db(model_freqs, model_h, 100.0)),
        ("psrr_1khz_db", psrr_db(freqs, h, 1e3)),
        ("model_psrr_1khz_db", psrr_db(model_freqs, model_h, 1e3)),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            bench()
        elif argv[0] == "collect" and len(argv) == 3:
            collect(argv[1], argv[2])
        else:
            print("usage: python3 -m kitref2t.model [collect RUNS OUT]", file=sys.stderr)
            return 2
    except (MeasureError, subprocess.TimeoutExpired) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
