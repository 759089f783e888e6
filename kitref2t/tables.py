"""Sizing tables of the kitref2t core (make tables: python3 -m kitref2t.tables).

Why the core's pair is M1 = nfet_01v8_lvt W/L 5/1 over M2 = nfet_01v8
0.42/0.18 (blocks/kr_core.spice), from the numbers of zero_tc_pairs.csv
(M1 at |Vds| 0.3 / 1.0 V; M1 runs near 0.35 V in the core):
  - zero-TC VREF at 27 C 0.205 / 0.211 V at tt, 0.316 / 0.322 V at ss,
    0.130 / 0.137 V at ff: 0.13 to 0.32 V over corners; box TC at the best
    ratio 10 / 7, 15 / 13 and 6.5 / 3.8 ppm/C; ln(smax/smin) 0.46 / 0.49.
  - M2 = 0.42/0.18 gives every M1 in the table its highest zero-TC VREF at
    ss. It is also the bin whose threshold moves most with process
    (vth_vs_w.csv: +64 mV at ss, -53 mV at ff), which is what spreads its
    VREF from 0.13 to 0.32 V.
  - Over M2 0.42/0.18, M1 at L = 0.15 is left out for DIBL: its zero-TC
    VREF moves 21 to 35 mV between |Vds| 0.3 and 1.0 V, against 5 to 12 mV
    at L >= 0.5. At L = 8 the worst-corner box TC at the zero-TC ratio is
    92 to 111 ppm/C, and at W/L 1/2 it is 51 to 64 ppm/C.
  - Take the pairs whose tt VREF moves under 10 mV between those two Vds
    and whose box TC is under 20 ppm/C at every corner. Of these, the ones with
    the highest zero-TC VREF (0.20 V or more at tt) are M1 5/0.5, 5/1 and
    1/0.5 over 0.42/0.18, and 5/0.5 over 1/0.18. The chosen pair has the
    smallest spread among them: 0.46 to 0.49, against 0.51 to 0.93. M1 5/2
    over 0.42/0.18 spreads less (0.39 to 0.43), but its box TC reaches
    26 ppm/C.
  - No pair reaches 0.25 V at every corner. The highest worst-corner
    zero-TC VREF is 0.226 V (M1 5/0.15 at 1.0 V over M2 1/0.18, spread
    0.36), and that M1 is a short-L one.
  - The reverse assignment, a short-L lvt (L = 0.15) over a long nfet_01v8
    (L = 4 or 8), has a zero TC at every corner in none of its 24 rows.
    Where a corner does have one, its VREF is at most 0.105 V (ff; 0.064 V
    at tt). This is with gmin = 1e-15 S.

Every table comes from schematic ngspice runs of single kit devices (models
through `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER`,
`.options gmin=1e-15`: the default 1e-12 S across every junction would add a
picoamp per volt to picoamp currents). Decks are written to a temporary
folder, at most two ngspice runs at a time. Files written to doc/tables/:

  zero_vgs_current.csv  drain current at Vgs = 0 (gate, source and body tied;
                        pfet with gate, source and body at 1.8 V) per um of
                        width and per square (I*L/W), |Vds| 0.3 and 1.0 V,
                        nfet_01v8_lvt, nfet_01v8, pfet_01v8, L 0.15/0.5/1/4,
                        W 1/5, at tt 27 C, ss 0 C, ff 70 C
  gm_id.csv             gm/ID against ID/(W/L), W/L = 5/1, |Vds| = 0.5 V,
                        |Vgs| 0 to 1.0 V in 10 mV steps, tt 27 C; gm is the
                        central difference of the DC sweep. Below |Vgs| of
                        about 0.3 V the pfet 5/1 carries only its drain
                        junction's leakage (about 4 fA): gm/ID there is near
                        zero and its digits are numerical noise
  vth_vs_w.csv          @m[vth] at |Vds| = 0.1 V, |Vgs| = 0.5 V, body at
                        source, nfet_01v8 and nfet_01v8_lvt over W and L, at
                        tt, ss and ff, 27 C, with the ss-tt and ff-tt shifts
  zero_tc_pairs.csv     zero-TC pairs (below), sorted by the process spread
                        of the zero-TC ratio, pairs with none last
  zero_tc_pairs.png     zero-TC VREF at tt against that spread

Zero-TC pairs, from decoupled tables per corner (tt, ss, ff; 0 to 70 C in
5 C steps, plus 27 C; the supply does not enter, M1's Vds is fixed):
  - M1 = nfet_01v8_lvt at Vgs = 0, body at its source, |Vds| 0.3 or 1.0 V:
    its current per finger I1(T);
  - M2 = diode-connected nfet_01v8 fed from a current source swept from
    1e-18 to 1e-5 A, 8 points a decade: Vgs2(I, T);
  - VREF(T) = Vgs2(s*I1(T), T), interpolated linearly in ln(I), where s is
    the current per M2 unit over the current per M1 finger (the mirror or
    size ratio the core sets);
  - s0: the first s, on 241 points from 1e-3 to 1e3, where V(70) - V(0)
    changes sign (log-interpolated between the two points), counting only
    points where VREF at 27 C is at least kT/q (25.9 mV). Below that, M2 is
    not saturated and carries femtoamps near its own junction leakage. V(70)
    and V(0) then differ by tenths of a millivolt with either sign, so such
    sign changes are not zero TCs;
  - at s0: VREF at 27 C; the box TC over all temperatures at the best s
    within a factor of 2 of s0; and ln(max s0 / min s0) over the three
    corners, the process
    sensitivity of the zero-TC ratio (D. Osipov and S. Paul, "Simulation-Based
    Design Procedure for sub 1 V CMOS Current Reference", section III,
    step 1). A corner with no zero TC in that range leaves its cells empty,
    and then the spread is empty too.

The run fails (non-zero exit) if an ngspice run fails, an analysis is
missing or repeats its plot (a failed analysis keeps the old plot), a result
file is missing or garbled, or a value that must be there is NaN.
"""

import concurrent.futures
import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from kitref2t.measure import MeasureError, box_tc_ppm, read_columns
from kitref2t.post import read_prints

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join(ROOT, "doc", "tables")
STAMP = "# generated by kitref2t/tables.py (make tables); do not edit"
MAX_RUNS = 2          # ngspice processes at once
RUN_TIMEOUT = 900     # s, one ngspice run

FLAVOURS = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
VDD = 1.8             # source, gate and body of the pfet
CORNERS = ("tt", "ss", "ff")

# table 1: zero-Vgs current
ZV_L = (0.15, 0.5, 1, 4)
ZV_W = (1, 5)
ZV_VDS = (0.3, 1.0)
ZV_CORNERS = (("tt", 27.0), ("ss", 0.0), ("ff", 70.0))

# table 2: gm/ID
GM_W, GM_L, GM_VDS = 5, 1, 0.5
GM_STEP = 0.01

# table 3: threshold
VTH_FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt")
VTH_W = (0.42, 0.55, 0.75, 1, 2, 5)
VTH_L = (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8)
VTH_VDS, VTH_VGS, VTH_TEMP = 0.1, 0.5, 27.0

# table 4: zero-TC pairs
M1_L = (0.15, 0.5, 1, 2, 8)
M1_W = (1, 5)
M1_VDS = (0.3, 1.0)
M2_L = (0.15, 0.18, 0.25, 1, 4, 8)
M2_W = (0.42, 1, 2)
PAIR_TEMPS = tuple(float(t) for t in sorted(set(range(0, 71, 5)) | {27}))
LOG10_I = (-18.0, -5.0, 0.125)          # M2 current sweep: start, stop, step (decades)
S_GRID = np.logspace(-3, 3, 241)
S_NEAR = np.exp(np.linspace(-math.log(2), math.log(2), 121))
CHOSEN = ((5.0, 1.0), (0.42, 0.18))     # (W1, L1), (W2, L2) of kr_core
VT27 = 8.617333262e-5 * 300.15          # kT/q at 27 C, V: least VREF of a zero TC


class TablesError(MeasureError):
    """A table could not be made."""


# ---- decks and runs ---------------------------------------------------------

def kit_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TablesError("PDK_ROOT is not set: it must name the folder holding sky130A")
    lib = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise TablesError(f"{lib}: no such file (check PDK_ROOT)")
    return lib


def fet(name, flavour, d, g, s, b, w, l):
    """One finger with the junction areas the kit needs (as = W*0.29 um)."""
    a, p = w * 0.29, 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{flavour} w={w:g} l={l:g} "
            f"as={a:.4g} ad={a:.4g} ps={p:.4g} pd={p:.4g}")


def head(title, lib, corner):
    return [f"* kitref2t sizing tables: {title} (written by kitref2t/tables.py)",
            f".lib {lib} {corner}",
            ".options gmin=1e-15"]


def mark(tag):
    """Echo the plot an analysis made; run() checks each tag once, plots unique."""
    return f'echo "analysis tag={tag} plot=$curplot"'


MARK = re.compile(r"^analysis tag=(\S+) plot=(\S+)\s*$")


def run(deck, workdir):
    """Run one deck (name, text, tags) in workdir; fail on any sign of failure."""
    name, text, tags = deck
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w", encoding="ascii") as fh:
        fh.write(text)
    try:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir,
                           capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TablesError(f"{name}: ngspice ran over {RUN_TIMEOUT} s") from None
    out = r.stdout + r.stderr
    with open(os.path.join(workdir, name + ".log"), "w", encoding="utf-8") as fh:
        fh.write(out)
    if r.returncode != 0:
        raise TablesError(f"{name}: ngspice exited with {r.returncode}")
    errs = [l for l in out.splitlines() if re.search(r"\berror\b", l, re.I)]
    if errs:
        raise TablesError(f"{name}: ngspice reported: {errs[0].strip()}")
    seen, plots = set(), set()
    for line in out.splitlines():
        m = MARK.match(line.strip())
        if not m:
            continue
        tag, plot = m.groups()
        if tag in seen or plot in plots:
            raise TablesError(f"{name}: analysis {tag} repeats (plot {plot}): an analysis failed")
        seen.add(tag)
        plots.add(plot)
    missing = [t for t in tags if t not in seen]
    if missing:
        raise TablesError(f"{name}: analyses {missing[:3]} did not run")
    return name


def run_all(decks, workdir):
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futs = [pool.submit(run, d, workdir) for d in decks]
        for f in futs:
            f.result()


def sign(flavour):
    """Sign that turns i(Vdrain) into the channel current (positive into an
    nfet's drain, out of a pfet's drain)."""
    return 1.0 if flavour.startswith("pfet") else -1.0


# ---- table 1: zero-Vgs current ----------------------------------------------

def zv_devices():
    return list(itertools.product(FLAVOURS, ZV_L, ZV_W, ZV_VDS))


def zv_deck(lib, corner, temp):
    lines = head(f"zero-Vgs current, {corner} {temp:g} C", lib, corner)
    lines.append(f"Vs vs 0 {VDD}")
    for i, (fl, l, w, vds) in enumerate(zv_devices()):
        if fl.startswith("pfet"):
            lines += [f"Vd{i} d{i} 0 {VDD - vds:g}", fet(f"z{i}", fl, f"d{i}", "vs", "vs", "vs", w, l)]
        else:
            lines += [f"Vd{i} d{i} 0 {vds:g}", fet(f"z{i}", fl, f"d{i}", "0", "0", "0", w, l)]
    n = len(zv_devices())
    lines += [".control", "set num_threads=1", "set width=1000",
              f"option temp={temp:g}", "op", mark("op"),
              "print " + " ".join(f"i(Vd{i})" for i in range(n)) + f" > zv_{corner}.txt",
              ".endc", ".end"]
    return (f"zv_{corner}", "\n".join(lines) + "\n", ["op"])


def zv_rows(workdir):
    rows = []
    for corner, temp in ZV_CORNERS:
        names = [f"i(vd{i})" for i in range(len(zv_devices()))]
        vals = read_prints(os.path.join(workdir, f"zv_{corner}.txt"), names)
        for i, (fl, l, w, vds) in enumerate(zv_devices()):
            i_d = sign(fl) * vals[names[i]]
            rows.append([fl, corner, f"{temp:g}", f"{vds:g}", f"{l:g}", f"{w:g}",
                         f"{i_d:.5g}", f"{i_d / w * 1e12:.5g}", f"{i_d * l / w * 1e12:.5g}"])
    return (["flavour", "corner", "temp_C", "vds_abs_V", "l_um", "w_um", "id_A",
             "id_per_um_pA_per_um", "id_per_square_pA"], rows)


# ---- table 2: gm/ID ----------------------------------------------------------

def gm_deck(lib):
    lines = head("gm/ID, tt 27 C", lib, "tt")
    lines += [f"Vs vs 0 {VDD}", "Vg g 0 0",
              "Egp gp 0 vs g 1",                       # pfet gate at VDD - |Vgs|
              f"Vdn dn 0 {GM_VDS:g}", f"Vdp dp 0 {VDD - GM_VDS:g}"]
    for k, fl in enumerate(FLAVOURS):
        if fl.startswith("pfet"):
            lines.append(f"Vdd{k} dp d{k} 0")
            lines.append(fet(f"g{k}", fl, f"d{k}", "gp", "vs", "vs", GM_W, GM_L))
        else:
            lines.append(f"Vdd{k} dn d{k} 0")
            lines.append(fet(f"g{k}", fl, f"d{k}", "g", "0", "0", GM_W, GM_L))
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "option temp=27", f"dc Vg 0 1.0 {GM_STEP:g}", mark("dc"),
              "wrdata gm.txt " + " ".join(f"i(Vdd{k})" for k in range(len(FLAVOURS))),
              ".endc", ".end"]
    return ("gm", "\n".join(lines) + "\n", ["dc"])


def gm_rows(workdir):
    d = read_columns(os.path.join(workdir, "gm.txt"), 1 + len(FLAVOURS))
    vgs = d[:, 0]
    if vgs.size != round(1.0 / GM_STEP) + 1 or abs(vgs[-1] - 1.0) > 1e-6:
        raise TablesError(f"gm.txt: sweep has {vgs.size} points ending at {vgs[-1]:g} V")
    rows = []
    for k, fl in enumerate(FLAVOURS):
        # current into the nfet's drain: i(Vdd) is from dn through the source
        # into the drain, positive; out of the pfet's drain it is negative
        i_d = d[:, 1 + k] * (-sign(fl))
        if np.any(i_d <= 0):
            raise TablesError(f"gm.txt: {fl} current not positive over the sweep")
        gm = np.gradient(i_d, vgs)
        for v, i, g in zip(vgs, i_d, gm):
            rows.append([fl, f"{v:.3f}", f"{i:.5g}", f"{i / (GM_W / GM_L):.5g}",
                         f"{g:.5g}", f"{g / i:.5g}"])
    return (["flavour", "vgs_abs_V", "id_A", "id_per_square_A", "gm_S", "gm_over_id_per_V"], rows)


# ---- table 3: threshold against W and L -------------------------------------

def vth_devices():
    return list(itertools.product(VTH_FLAVOURS, VTH_W, VTH_L))


def vth_name(i, fl):
    return f"@m.xv{i}.msky130_fd_pr__{fl}[vth]"


def vth_deck(lib, corner):
    lines = head(f"threshold, {corner} {VTH_TEMP:g} C", lib, corner)
    lines += [f"Vd d 0 {VTH_VDS:g}", f"Vg g 0 {VTH_VGS:g}"]
    for i, (fl, w, l) in enumerate(vth_devices()):
        lines.append(fet(f"v{i}", fl, "d", "g", "0", "0", w, l))
    lines += [".control", "set num_threads=1", "set width=1000",
              f"option temp={VTH_TEMP:g}", "op", mark("op"),
              "print " + " ".join(vth_name(i, fl) for i, (fl, _, _) in enumerate(vth_devices()))
              + f" > vth_{corner}.txt",
              ".endc", ".end"]
    return (f"vth_{corner}", "\n".join(lines) + "\n", ["op"])


def vth_rows(workdir):
    vth = {}
    for corner in CORNERS:
        names = [vth_name(i, fl) for i, (fl, _, _) in enumerate(vth_devices())]
        vals = read_prints(os.path.join(workdir, f"vth_{corner}.txt"), names)
        vth[corner] = [vals[n] for n in names]
    rows = []
    for i, (fl, w, l) in enumerate(vth_devices()):
        t, s, f = (vth[c][i] for c in CORNERS)
        rows.append([fl, f"{w:g}", f"{l:g}", f"{t:.5f}", f"{s:.5f}", f"{f:.5f}",
                     f"{(s - t) * 1e3:.2f}", f"{(f - t) * 1e3:.2f}"])
    return (["flavour", "w_um", "l_um", "vth_tt_V", "vth_ss_V", "vth_ff_V",
             "dvth_ss_tt_mV", "dvth_ff_tt_mV"], rows)


# ---- table 4: zero-TC pairs --------------------------------------------------

def m1_keys():
    return list(itertools.product(M1_W, M1_L, M1_VDS))


def m2_keys():
    return list(itertools.product(M2_W, M2_L))


def pair_deck(lib, corner):
    a, b, step = LOG10_I
    lines = head(f"decoupled zero-TC tables, {corner}", lib, corner)
    lines.append(f"Vctl ctl 0 {a:g}")                   # log10 of M2's current
    for i, (w, l, vds) in enumerate(m1_keys()):
        lines += [f"Va{i} a{i} 0 {vds:g}", fet(f"a{i}", "nfet_01v8_lvt", f"a{i}", "0", "0", "0", w, l)]
    for j, (w, l) in enumerate(m2_keys()):
        lines += [f"Bb{j} 0 b{j} I=pwr(10, v(ctl))", fet(f"b{j}", "nfet_01v8", f"b{j}", f"b{j}", "0", "0", w, l)]
    vecs = [f"i(Va{i})" for i in range(len(m1_keys()))] + [f"v(b{j})" for j in range(len(m2_keys()))]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for k, t in enumerate(PAIR_TEMPS):
        lines += [f"option temp={t:g}", f"dc Vctl {a:g} {b:g} {step:g}", mark(f"t{k}"),
                  f"wrdata pair_{corner}_{k}.txt " + " ".join(vecs)]
    lines += [".endc", ".end"]
    return (f"pair_{corner}", "\n".join(lines) + "\n", [f"t{k}" for k in range(len(PAIR_TEMPS))])


def pair_tables(workdir, corner):
    """I1[key] over PAIR_TEMPS (A per finger), log current grid, V2[key][temp, current]."""
    a, b, step = LOG10_I
    npts = round((b - a) / step) + 1
    n1, n2 = len(m1_keys()), len(m2_keys())
    i1 = np.zeros((n1, len(PAIR_TEMPS)))
    v2 = np.zeros((n2, len(PAIR_TEMPS), npts))
    for k in range(len(PAIR_TEMPS)):
        path = os.path.join(workdir, f"pair_{corner}_{k}.txt")
        d = read_columns(path, 1 + n1 + n2)
        if d.shape[0] != npts or abs(d[0, 0] - a) > 1e-9 or abs(d[-1, 0] - b) > 1e-9:
            raise TablesError(f"{path}: sweep has {d.shape[0]} points from {d[0, 0]:g} to {d[-1, 0]:g}")
        i1[:, k] = -d[0, 1:1 + n1]          # M1 does not see the sweep
        v2[:, k, :] = d[:, 1 + n1:].T
    if np.any(i1 <= 0):
        raise TablesError(f"pair_{corner}: an M1 current is not positive")
    return i1, d[:, 0] * math.log(10.0), v2


def vref(tab, i1k, v2k, s):
    """VREF(T) = Vgs2(s*I1(T), T), linear in ln(I); NaN outside the table."""
    i1, lni, v2 = tab
    x = np.log(s * i1[i1k])
    out = np.array([np.interp(x[k], lni, v2[v2k, k]) for k in range(len(PAIR_TEMPS))])
    out[(x < lni[0]) | (x > lni[-1])] = np.nan
    return out


def zero_tc(tab, i1k, v2k):
    """(s0, VREF at 27 C, box TC at the best s near s0) or None if no zero TC."""
    k0, k70, k27 = PAIR_TEMPS.index(0.0), PAIR_TEMPS.index(70.0), PAIR_TEMPS.index(27.0)
    v = np.array([vref(tab, i1k, v2k, s) for s in S_GRID])
    if np.any(np.isnan(v)):
        raise TablesError("the M2 current sweep does not cover s*I1 for s in 1e-3..1e3")
    dv = v[:, k70] - v[:, k0]
    live = v[:, k27] >= VT27            # M2 saturated and above its own leakage
    idx = np.nonzero((np.sign(dv[:-1]) * np.sign(dv[1:]) <= 0) & live[:-1] & live[1:])[0]
    if idx.size == 0:
        return None
    j = idx[0]
    f = dv[j] / (dv[j] - dv[j + 1]) if dv[j] != dv[j + 1] else 0.0
    s0 = S_GRID[j] * (S_GRID[j + 1] / S_GRID[j]) ** f
    v0 = vref(tab, i1k, v2k, s0)
    tcs = [box_tc_ppm(PAIR_TEMPS, vref(tab, i1k, v2k, s0 * u)) for u in S_NEAR]
    return s0, v0[k27], min(tcs)


def pair_rows(workdir):
    tabs = {c: pair_tables(workdir, c) for c in CORNERS}
    k27 = PAIR_TEMPS.index(27.0)
    out = []
    for (i, (w1, l1, vds)), (j, (w2, l2)) in itertools.product(enumerate(m1_keys()), enumerate(m2_keys())):
        z = {c: zero_tc(tabs[c], i, j) for c in CORNERS}
        cells = [f"{w1:g}", f"{l1:g}", f"{vds:g}", f"{w2:g}", f"{l2:g}",
                 f"{tabs['tt'][0][i, k27] * 1e12:.4g}"]
        for c in CORNERS:
            cells += ["", "", ""] if z[c] is None else \
                [f"{z[c][0]:.4g}", f"{z[c][1]:.4f}", f"{z[c][2]:.1f}"]
        found = [z[c][0] for c in CORNERS if z[c] is not None]
        spread = math.log(max(found) / min(found)) if len(found) == len(CORNERS) else None
        cells.append("" if spread is None else f"{spread:.3f}")
        out.append((spread, cells))
    out.sort(key=lambda r: (r[0] is None, r[0] if r[0] is not None else 0.0))
    header = ["m1_w_um", "m1_l_um", "m1_vds_V", "m2_w_um", "m2_l_um", "i1_tt27_pA"]
    for c in CORNERS:
        header += [f"s0_{c}", f"vref27_{c}_V", f"boxtc_{c}_ppm_per_C"]
    header.append("ln_smax_over_smin")
    return header, [r[1] for r in out]


# ---- output ------------------------------------------------------------------

def write_csv(name, header, rows):
    path = os.path.join(OUT_DIR, name)
    with open(path, "w", encoding="ascii", newline="") as fh:
        fh.write(STAMP + "\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(header)
        w.writerows(rows)
    return path


def check_csv(name, may_be_empty=()):
    """Re-read a written table: every numeric cell finite; empty only in the
    columns whose names start with one of may_be_empty."""
    path = os.path.join(OUT_DIR, name)
    if not os.path.isfile(path):
        raise TablesError(f"{path}: missing")
    with open(path, encoding="ascii") as fh:
        if fh.readline().rstrip("\n") != STAMP:
            raise TablesError(f"{path}: first line is not the generated-file stamp")
        rows = list(csv.reader(fh))
    if len(rows) < 2:
        raise TablesError(f"{path}: no data rows")
    header = rows[0]
    for num, row in enumerate(rows[1:], 3):
        if len(row) != len(header):
            raise TablesError(f"{path}:{num}: {len(row)} cells, header has {len(header)}")
        for col, cell in zip(header, row):
            if col == "flavour" or col == "corner":
                continue
            if cell == "" and col.startswith(tuple(may_be_empty)):
                continue
            try:
                ok = math.isfinite(float(cell))
            except ValueError:
                ok = False
            if not ok:
                raise TablesError(f"{path}:{num}: {col} = {cell!r} is not a number")
    return header, rows[1:]


def plot_pairs(header, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    col = {h: k for k, h in enumerate(header)}
    pts, chosen = [], []
    for r in rows:
        if r[col["ln_smax_over_smin"]] == "":
            continue
        p = (float(r[col["ln_smax_over_smin"]]), float(r[col["vref27_tt_V"]]))
        key = ((float(r[col["m1_w_um"]]), float(r[col["m1_l_um"]])),
               (float(r[col["m2_w_um"]]), float(r[col["m2_l_um"]])))
        (chosen if key == CHOSEN else pts).append(p)
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    if pts:
        ax.scatter(*zip(*pts), s=9, c="0.45", label="candidate pairs")
    if chosen:
        ax.scatter(*zip(*chosen), s=50, marker="*", c="tab:red",
                   label="chosen: lvt 5/1 over nfet 0.42/0.18")
    ax.set_xlabel("ln(s0 max / s0 min) over tt, ss, ff")
    ax.set_ylabel("zero-TC VREF at tt, 27 C (V)")
    ax.set_title("kitref2t zero-TC pairs (schematic, make tables)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    path = os.path.join(OUT_DIR, "zero_tc_pairs.png")
    fig.savefig(path)
    plt.close(fig)
    if not chosen:
        raise TablesError("the chosen pair has no zero TC at every corner: nothing to mark")
    if os.path.getsize(path) > 100_000:
        raise TablesError(f"{path}: over 100 kB")
    return path


def summary(header, rows):
    """Print the figures the docstring argues from, as this run made them."""
    col = {h: k for k, h in enumerate(header)}

    def num(r, h):
        return float(r[col[h]]) if r[col[h]] != "" else None

    def vrefs(r):
        return [num(r, f"vref27_{c}_V") for c in CORNERS]

    full = [r for r in rows if r[col["ln_smax_over_smin"]] != ""]
    for r in rows:
        key = ((num(r, "m1_w_um"), num(r, "m1_l_um")), (num(r, "m2_w_um"), num(r, "m2_l_um")))
        if key == CHOSEN:
            print("chosen pair: " + ", ".join(f"{h}={v}" for h, v in zip(header, r)))
    best = max(full, key=lambda r: min(vrefs(r)))
    print(f"highest worst-corner zero-TC VREF: {min(vrefs(best)):.4f} V, M1 "
          f"{best[col['m1_w_um']]}/{best[col['m1_l_um']]} at {best[col['m1_vds_V']]} V over M2 "
          f"{best[col['m2_w_um']]}/{best[col['m2_l_um']]}")
    rev = [r for r in rows if num(r, "m1_l_um") == min(M1_L) and num(r, "m2_l_um") >= 4]
    rv = [v for r in rev for v in vrefs(r) if v is not None]
    print(f"reverse assignment (M1 L {min(M1_L):g}, M2 L >= 4): {len(rev)} rows, "
          f"{sum(r[col['ln_smax_over_smin']] != '' for r in rev)} with a zero TC at every corner, "
          f"highest zero-TC VREF {max(rv) if rv else float('nan'):.4f} V")


def make(lib, workdir):
    decks = [pair_deck(lib, c) for c in CORNERS]
    decks += [zv_deck(lib, c, t) for c, t in ZV_CORNERS]
    decks += [vth_deck(lib, c) for c in CORNERS]
    decks.append(gm_deck(lib))
    run_all(decks, workdir)
    os.makedirs(OUT_DIR, exist_ok=True)
    write_csv("zero_vgs_current.csv", *zv_rows(workdir))
    write_csv("gm_id.csv", *gm_rows(workdir))
    write_csv("vth_vs_w.csv", *vth_rows(workdir))
    write_csv("zero_tc_pairs.csv", *pair_rows(workdir))
    for name in ("zero_vgs_current.csv", "gm_id.csv", "vth_vs_w.csv"):
        check_csv(name)
    # a pair with no zero TC at a corner leaves these cells empty
    header, rows = check_csv("zero_tc_pairs.csv",
                             may_be_empty=("s0_", "vref27_", "boxtc_", "ln_smax"))
    plot_pairs(header, rows)
    summary(header, rows)


def main():
    try:
        lib = kit_lib()
    except TablesError as exc:
        print(f"tables: {exc}", file=sys.stderr)
        return 1
    workdir = tempfile.mkdtemp(prefix="kitref2t_tables_")
    try:
        make(lib, workdir)
    except (MeasureError, OSError) as exc:
        print(f"tables: {exc} (decks and logs kept in {workdir})", file=sys.stderr)
        return 1
    shutil.rmtree(workdir, ignore_errors=True)
    print(f"tables: written to {os.path.relpath(OUT_DIR, ROOT)}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
