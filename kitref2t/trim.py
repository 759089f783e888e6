"""The trim bench: production two-temperature trim of kitref2t, then its TC.

Run as `python3 -m kitref2t.trim` by signoff (a command bench) from the
project's root, with SIGNOFF_HEADER (models, corner, options),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run folder) and
SIGNOFF_VDD set. One ngspice run solves the operating point of the whole
IP (blocks/kitref2t.spice, TRIM pins driven through 1 kOhm, VREF into 5 pF):
  - at 1.8 V, every code 0..15 at 0 and 70 C: the code is the one with the
    least |V(70) - V(0)| (the production trim, done at 1.8 V);
  - at the corner's supply, every code at 0 to 70 C in 5 C steps: the TC
    after trim is the box TC at the chosen code, the TC before trim the box
    TC at the default code 5.
Every point is echoed with its code, temperature, supply and the name of the
plot its operating point made; a point whose plot name repeats (a failed op
keeps the old plot), a missing or repeated point, or an unparsed line fails
the run with a non-zero exit (design review D8).

Prints: tc_ppm_per_c, code, vref_untrimmed_v, vref_trimmed_v,
tc_untrimmed_ppm_per_c, and for the two extreme codes at the corner's
supply and 27 C, vref_code0_v and vref_code15_v.

The trim's reach in each direction (design review R2-1), from the signed
end-to-end TC e(code) = (V(70) - V(0)) / (V(27) * 70 C) at the corner's
supply: tc_untrimmed_end_ppm_per_c = e(5), the TC a part brings before
trim; trim_reach_up_ppm_per_c = e(0) - e(5), how much positive TC codes
below 5 can add; trim_reach_down_ppm_per_c = e(5) - e(15), how much codes
above 5 can take away. The trim acts through ln(W2), so the two differ.
"""

import os
import re
import subprocess
import sys

from kitref2t.measure import MeasureError, box_tc_ppm, end_tc_ppm, pick_trim_code

DEFAULT_CODE = 5
CODES = range(16)
SEARCH_TEMPS = (0.0, 70.0)
TC_TEMPS = [float(t) for t in range(0, 71, 5)]
SEARCH_VDD = 1.8
POINT = re.compile(r"^pt phase=(search|tc) code=(\d+) temp=(\S+) vdd=(\S+) plot=(\S+) vref=(\S+)\s*$")


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"{name} is not set")
    return v


def deck(header, netlist, top, vdd):
    lines = [
        "* kitref2t trim bench (written by kitref2t/trim.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f"Vsup VDD 0 dc {SEARCH_VDD}",
        "Ren VDD EN 1k",
    ]
    for b in range(4):
        lines.append(f"Vb{b} tb{b} 0 dc 0")
        lines.append(f"Rt{b} tb{b} TRIM{b} 1k")
    lines += ["Cload VREF 0 5p",
              "xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF kitref2t",
              ".control", "set num_threads=1"]

    def points(phase, v, temps):
        out = [f"alter Vsup dc = {v}"]
        for code in CODES:
            for b in range(4):
                out.append(f"alter Vb{b} dc = {v if code >> b & 1 else 0}")
            for t in temps:
                out += [f"option temp={t:g}", "op",
                        f'echo "pt phase={phase} code={code} temp={t:g} vdd={v} plot=$curplot vref=$&v(VREF)"']
        return out

    lines += points("search", SEARCH_VDD, SEARCH_TEMPS)
    lines += points("tc", vdd, TC_TEMPS)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, vdd):
    plots = set()
    search, sweep = [], {}
    for line in text.splitlines():
        if not line.startswith("pt "):
            continue
        m = POINT.match(line)
        if not m:
            raise MeasureError(f"unparsed point line {line!r}")
        phase, code, temp, v, plot, vref = m.groups()
        if plot in plots:
            raise MeasureError(f"plot {plot} repeated: an operating point failed ({line!r})")
        plots.add(plot)
        try:
            code, temp, v, vref = int(code), float(temp), float(v), float(vref)
        except ValueError:
            raise MeasureError(f"garbled point line {line!r}") from None
        if phase == "search" and abs(v - SEARCH_VDD) < 1e-9:
            search.append((code, temp, vref))
        elif phase == "tc" and abs(v - vdd) < 1e-9:
            key = (code, temp)
            if key in sweep:
                raise MeasureError(f"point code {code}, {temp:g} C at {v} V repeated")
            sweep[key] = vref
        else:
            raise MeasureError(f"point at an unexpected supply: {line!r}")
    return search, sweep


def vrefs_at(sweep, code, temps):
    """VREF of one code at the given temperatures; a missing point fails."""
    missing = [t for t in temps if (code, t) not in sweep]
    if missing:
        raise MeasureError(f"code {code}: missing temperatures {missing}")
    return [sweep[(code, t)] for t in temps]


def tc_at(sweep, code):
    return box_tc_ppm(TC_TEMPS, vrefs_at(sweep, code, TC_TEMPS))


def end_tc_at(sweep, code):
    lo, hi = TC_TEMPS[0], TC_TEMPS[-1]
    v_lo, v_hi = vrefs_at(sweep, code, (lo, hi))
    return end_tc_ppm(lo, v_lo, hi, v_hi, v27(sweep, code))


def reach(sweep):
    """(untrimmed end TC, reach up, reach down) in ppm/C, as in the module's text."""
    e0, e5, e15 = (end_tc_at(sweep, c) for c in (0, DEFAULT_CODE, 15))
    return e5, e0 - e5, e5 - e15


def v27(sweep, code):
    # 27 C lies between the 25 and 30 C points: linear interpolation
    a, b = vrefs_at(sweep, code, (25.0, 30.0))
    return a + (b - a) * (27.0 - 25.0) / 5.0


def main():
    try:
        header, netlist, rundir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        try:
            vdd = float(env("SIGNOFF_VDD"))
        except ValueError:
            raise MeasureError("SIGNOFF_VDD is not a number") from None
        top = os.path.abspath(os.path.join("blocks", "kitref2t.spice"))
        for p in (header, netlist, top):
            if not os.path.isfile(p):
                raise MeasureError(f"{p}: no such file")
        path = os.path.join(rundir, "trim.sp")
        with open(path, "w", encoding="ascii") as fh:
            fh.write(deck(os.path.abspath(header), os.path.abspath(netlist), top, vdd))
        r = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=rundir, capture_output=True,
                           text=True, timeout=1500)
        with open(os.path.join(rundir, "trim.log"), "w", encoding="utf-8") as fh:
            fh.write(r.stdout + r.stderr)
        if r.returncode != 0:
            raise MeasureError(f"ngspice exited with {r.returncode}; see trim.log")
        errs = [l for l in (r.stdout + r.stderr).splitlines() if re.search(r"\berror\b", l, re.I)]
        if errs:
            raise MeasureError(f"ngspice reported an error: {errs[0]!r}; see trim.log")
        search, sweep = parse(r.stdout, vdd)
        code, table = pick_trim_code(search, CODES, SEARCH_TEMPS)
        for c in CODES:
            if c not in {k[0] for k in sweep}:
                raise MeasureError(f"code {c} missing from the sweep at {vdd} V")
        for c in CODES:
            v0, v70 = table[c]
            print(f"search code {c}: V(0 C) = {v0:.6f} V, V(70 C) = {v70:.6f} V")
        print(f"tc_ppm_per_c = {tc_at(sweep, code):.6g}")
        print(f"code = {code}")
        print(f"tc_untrimmed_ppm_per_c = {tc_at(sweep, DEFAULT_CODE):.6g}")
        print(f"vref_untrimmed_v = {v27(sweep, DEFAULT_CODE):.6g}")
        print(f"vref_trimmed_v = {v27(sweep, code):.6g}")
        print(f"vref_code0_v = {v27(sweep, 0):.6g}")
        print(f"vref_code15_v = {v27(sweep, 15):.6g}")
        e5, up, down = reach(sweep)
        print(f"tc_untrimmed_end_ppm_per_c = {e5:.6g}")
        print(f"trim_reach_up_ppm_per_c = {up:.6g}")
        print(f"trim_reach_down_ppm_per_c = {down:.6g}")
    except (MeasureError, subprocess.TimeoutExpired) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
