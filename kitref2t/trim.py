# ------------------------------------------------------------------------------
# trim.py  Two-temperature trim bench and trim segment currents
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

from kitref2t.measure import (MeasureError, box_tc_ppm, end_tc_ppm, pick_trim_code,
                              segment_current, segment_off_pct, worst)

# The production trim picks the code at 0 and 70 C on 1.8 V. The TC before
# and after trim is then read at the corner's supply, at DEFAULT_CODE and at
# the picked code.
DEFAULT_CODE = 5
CODES = range(16)
SEARCH_TEMPS = (0.0, 70.0)
TC_TEMPS = [float(t) for t in range(0, 71, 5)]
SEARCH_VDD = 1.8
POINT = re.compile(r"^pt phase=(\w+) code=(\d+) temp=(\S+) vdd=(\S+) plot=(\S+) vref=(\S+)\s*$")

# trim segments, read at codes 0 and 15
TOP_CELL = "kitref2t"
DUT = "xdut"
# the IP's cards in a bench: EN_ADC from the rail through 1 kOhm and the
# ADC's 5 pF reservoir on VREF_ADC
DUT_CARDS = [f"{DUT} VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC {TOP_CELL}",
             "Rena VDD EN_ADC 1k", "Cres VREF_ADC 0 5p"]
CORE_CELL = "kr_core"
BITS = range(4)
SEGMENT_CODES = (0, 15)
ROLES = ("switch", "unit")
SWITCH = re.compile(r"^sw code=(\d+) bit=(\d+) role=(switch|unit) temp=(\S+) vdd=(\S+) "
                    r"plot=(\S+) dev=(\S+) id=(\S+)\s*$")
# an on switch's drop, read at code 15
DROP = re.compile(r"^drop bit=(\d+) plot=(\S+) dev=(\S+) vds=(\S+)\s*$")


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"{name} is not set")
    return v


# ---- trim switches in the netlist --------------------------------------------
def spice_cards(text):
    """Cards of a SPICE file, continuations joined, comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if cards:
                cards[-1] += " " + stripped[1:]
            continue
        cards.append(stripped)
    # "l = 1" and "l=1" are the same parameter
    return [re.sub(r"\s*=\s*", "=", c) for c in cards]


def positional(words):
    """Words of a card before its first parameter."""
    out = []
    for w in words:
        if "=" in w:
            break
        out.append(w)
    return out


def read_subckts(paths):
    """Subcircuits defined in the files and in what they .include: name -> (ports, cards)."""
    subckts, done = {}, set()
    todo = [os.path.abspath(p) for p in paths]
    while todo:
        path = todo.pop(0)
        if path in done:
            continue
        done.add(path)
        try:
            with open(path, encoding="utf-8", errors="replace") as fh:
                cards = spice_cards(fh.read())
        except OSError as exc:
            raise MeasureError(f"{path}: cannot read ({exc})") from None
        current = None
        for card in cards:
            words = card.split()
            if words[0].lower() in (".include", ".inc") and len(words) > 1:
                todo.append(os.path.join(os.path.dirname(path), words[1].strip("'\"")))
                continue
            # SPICE names are case-insensitive; only file names keep their case
            card = card.lower()
            words = card.split()
            if words[0] == ".subckt" and len(words) > 1:
                ports = [w for w in positional(words[2:]) if not w.endswith(":")]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current:
                    subckts.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current:
                current[2].append(card)
    return subckts


def instances(subckts, cell, target, chain):
    """Instance paths of target under cell."""
    out = []
    for card in subckts[cell][1]:
        words = card.split()
        if words[0][0] != "x":
            continue
        nodes = positional(words[1:])
        if not nodes:
            raise MeasureError(f"{cell}: instance without a subcircuit: {card!r}")
        model = nodes[-1]
        if model not in subckts:
            continue
        if len(nodes) - 1 != len(subckts[model][0]):
            raise MeasureError(f"{cell}: {words[0]} has {len(nodes) - 1} nodes, "
                               f"{model} has {len(subckts[model][0])} ports")
        if model == target:
            out.append(chain + [words[0]])
        else:
            out += instances(subckts, model, target, chain + [words[0]])
    return out


def flatten(subckts, cell, netmap, chain, devices, opaque):
    """MOS devices under cell as (ngspice name, drain, gate, source) on the top cell's nets.

    netmap maps the cell's ports to the nets above; an inner net is named by
    its instance path. Instances of subcircuits that are not defined go to
    opaque as (name, nets).
    """
    def net(n):
        if n in netmap:
            return netmap[n]
        return n if n == "0" else ".".join(chain + [n])

    for card in subckts[cell][1]:
        words = card.split()
        nodes = positional(words[1:])
        if words[0][0] == "m":
            if len(nodes) < 5:
                raise MeasureError(f"{cell}: MOS card with fewer than four nodes: {card!r}")
            devices.append(("m." + ".".join(chain + [words[0]]), *(net(n) for n in nodes[:3])))
        elif words[0][0] == "x":
            if not nodes:
                raise MeasureError(f"{cell}: instance without a subcircuit: {card!r}")
            model, nets = nodes[-1], [net(n) for n in nodes[:-1]]
            if model not in subckts:
                opaque.append((words[0], nets))
                continue
            ports = subckts[model][0]
            if len(ports) != len(nets):
                raise MeasureError(f"{cell}: {words[0]} has {len(nets)} nodes, {model} has {len(ports)} ports")
            flatten(subckts, model, dict(zip(ports, nets)), chain + [words[0]], devices, opaque)


def trim_segments(subckts):
    """Bit -> {"switch": names, "unit": names} of kr_core's trim segments.

    The switch fingers are the MOS whose gate is the port trim<bit>. Each has
    one channel terminal on a port (VSS) and one on the segment's source net;
    the units are the other MOS with one channel terminal on that net and the
    other inside the core (nd). A keeper, with its drains on the net and its
    source on the port vtub, is not a unit, and neither is a MOS with both
    channel terminals on the net.
    """
    # Find devices by net, not by name, so the drawn core's renumbered
    # devices are read too.
    for cell in (TOP_CELL, CORE_CELL):
        if cell not in subckts:
            raise MeasureError(f"subcircuit {cell} not found")
    paths = instances(subckts, TOP_CELL, CORE_CELL, [DUT])
    if len(paths) != 1:
        raise MeasureError(f"{TOP_CELL} holds {len(paths)} instances of {CORE_CELL}, expected 1")
    ports = subckts[CORE_CELL][0]
    devices, opaque = [], []
    flatten(subckts, CORE_CELL, {p: p for p in ports}, paths[0], devices, opaque)

    switches = {}
    for bit in BITS:
        port = f"trim{bit}"
        if port not in ports:
            raise MeasureError(f"{CORE_CELL} has no port {port}")
        switches[bit] = [d for d in devices if d[2] == port]
        if not switches[bit]:
            raise MeasureError(f"no MOS in {CORE_CELL} has its gate on {port}: switch {bit} is missing")
    switch_names = {d[0] for bit in BITS for d in switches[bit]}
    outside = set(ports)

    segments, taken = {}, set()
    for bit in BITS:
        nets = set()
        for name, drain, _, source in switches[bit]:
            inner = [t for t in (drain, source) if t not in ports and t != "0"]
            if len(inner) != 1:
                raise MeasureError(f"switch {bit}: {name} has {len(inner)} channel terminals "
                                   "off the ports, expected 1 (the segment's source net)")
            nets.add(inner[0])
        units = [d[0] for d in devices if d[0] not in switch_names
                 and (d[1] in nets) != (d[3] in nets) and not {d[1], d[3]} & outside]
        if not units:
            raise MeasureError(f"switch {bit} drives no unit (nets {sorted(nets)})")
        if taken & set(units):
            raise MeasureError(f"segment {bit} shares units with another segment")
        taken |= set(units)
        hidden = [n for n, nodes in opaque if set(nodes) & (nets | {f"trim{bit}"})]
        if hidden:
            raise MeasureError(f"segment {bit}: {hidden[0]} is an instance of an unknown subcircuit")
        names = [d[0] for d in switches[bit]]
        if len(set(names)) != len(names) or len(set(units)) != len(units):
            raise MeasureError(f"segment {bit}: a device is listed twice")
        segments[bit] = {"switch": names, "unit": units}
    return segments


# ---- deck --------------------------------------------------------------------
def bench_deck(title, includes, dut, ac=False):
    """Deck lines up to the control section: supply, EN and trim pins through 1 kOhm, 5 pF.

    dut is the list of cards of the device under test; ac puts a unit AC
    source on the supply.
    """
    lines = [f"* {title}"] + [f".include {p}" for p in includes]
    lines += [f"Vsup VDD 0 dc {SEARCH_VDD}" + (" ac 1" if ac else ""), "Ren VDD EN 1k"]
    for b in BITS:
        lines.append(f"Vb{b} tb{b} 0 dc 0")
        lines.append(f"Rt{b} tb{b} TRIM{b} 1k")
    lines += ["Cload VREF 0 5p", *dut, ".control", "set num_threads=1"]
    return lines


def set_code(code, v):
    """Control lines driving the trim pins to code on a supply of v."""
    return [f"alter Vb{b} dc = {v if code >> b & 1 else 0}" for b in BITS]


def op_points(phase, v, codes, temps):
    """Control lines of one op a point, each echoed as a pt line."""
    out = [f"alter Vsup dc = {v}"]
    for code in codes:
        out += set_code(code, v)
        for t in temps:
            out += [f"option temp={t:g}", "op",
                    f'echo "pt phase={phase} code={code} temp={t:g} vdd={v} plot=$curplot vref=$&v(VREF)"']
    return out


def deck(header, netlist, top, vdd, temp, segments):
    lines = bench_deck("kitref2t trim bench (written by kitref2t/trim.py)", (header, netlist, top),
                       DUT_CARDS)
    lines += op_points("search", SEARCH_VDD, CODES, SEARCH_TEMPS)
    lines += op_points("tc", vdd, CODES, TC_TEMPS)
    lines += segment_points(segments, vdd, temp)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_points(segments, vdd, temp):
    """Every switch's and unit's drain current at codes 0 and 15, corner's supply and temperature."""
    out = [f"alter Vsup dc = {vdd}"]
    for code in SEGMENT_CODES:
        out += set_code(code, vdd)
        out += [f"option temp={temp:g}", "op"]
        for bit in BITS:
            for role in ROLES:
                for i, dev in enumerate(segments[bit][role]):
                    # one vector name a device: a failed let cannot echo an old value
                    name = f"{role}{code}_{bit}_{i}"
                    out += [f"let {name} = @{dev}[id]",
                            f'echo "sw code={code} bit={bit} role={role} temp={temp:g} vdd={vdd} '
                            f'plot=$curplot dev={dev} id=$&{name}"']
                    if code == 15 and role == "switch":
                        out += [f"let drop_{bit}_{i} = @{dev}[vds]",
                                f'echo "drop bit={bit} plot=$curplot dev={dev} vds=$&drop_{bit}_{i}"']
    return out


def parse_drops(text, segments):
    """Largest |Vds| of each segment's switch fingers at code 15, in V, bit 0..3."""
    drops, plots = {}, set()
    for line in text.splitlines():
        if not line.startswith("drop "):
            continue
        m = DROP.match(line)
        if not m:
            raise MeasureError(f"unparsed drop line {line!r}")
        bit, plot, dev, vds = m.groups()
        try:
            bit, vds = int(bit), float(vds)
        except ValueError:
            raise MeasureError(f"garbled drop line {line!r}") from None
        if not math.isfinite(vds):
            raise MeasureError(f"garbled drop line {line!r}: NaN or inf")
        if bit not in segments or dev not in segments[bit]["switch"]:
            raise MeasureError(f"unexpected drop line {line!r}")
        if (bit, dev) in drops:
            raise MeasureError(f"drop of {dev} repeated")
        plots.add(plot)
        drops[(bit, dev)] = abs(vds)
    if len(plots) > 1:
        raise MeasureError("drop lines from more than one plot")
    out = []
    for bit in BITS:
        missing = [d for d in segments[bit]["switch"] if (bit, d) not in drops]
        if missing:
            raise MeasureError(f"segment {bit}: no drop for {missing}")
        out.append(max(drops[(bit, d)] for d in segments[bit]["switch"]))
    return out


# ---- echo lines --------------------------------------------------------------
def parse_segments(text, segments, vdd, temp):
    """Currents from the sw lines: code -> role -> [current of bit 0..3] in A."""
    point_plots = {m.group(5) for m in map(POINT.match, text.splitlines()) if m}
    ids, plots = {}, {}
    for line in text.splitlines():
        if not line.startswith("sw "):
            continue
        m = SWITCH.match(line)
        if not m:
            raise MeasureError(f"unparsed segment line {line!r}")
        code, bit, role, t, v, plot, dev, current = m.groups()
        try:
            code, bit, t, v, current = int(code), int(bit), float(t), float(v), float(current)
        except ValueError:
            raise MeasureError(f"garbled segment line {line!r}") from None
        if code not in SEGMENT_CODES or bit not in segments or dev not in segments[bit][role]:
            raise MeasureError(f"unexpected segment line {line!r}")
        if abs(t - temp) > 1e-9 or abs(v - vdd) > 1e-9:
            raise MeasureError(f"segment line at an unexpected temperature or supply: {line!r}")
        if plot in point_plots or plots.setdefault(code, plot) != plot:
            raise MeasureError(f"plot {plot} of code {code} repeated or mixed: an operating point failed")
        if (code, dev) in ids:
            raise MeasureError(f"{dev} at code {code} repeated")
        ids[(code, dev)] = current
    if len(set(plots.values())) != len(plots):
        raise MeasureError("codes 0 and 15 share a plot: an operating point failed")
    out = {}
    for code in SEGMENT_CODES:
        out[code] = {role: [] for role in ROLES}
        for bit in BITS:
            for role in ROLES:
                devs = segments[bit][role]
                missing = [d for d in devs if (code, d) not in ids]
                if missing:
                    raise MeasureError(f"code {code}, segment {bit}: no current for {missing}")
                out[code][role].append(segment_current([ids[(code, d)] for d in devs]))
    return out


def segment_figures(currents):
    """(name, value) of the segment prints, from parse_segments' result."""
    # Read the units, not the switch, because an off segment's current mostly
    # leaves through its sources' junctions, which the switch never sees.
    on, off = currents[15]["unit"], currents[0]["unit"]
    pct = segment_off_pct(on, off)
    figures = []
    for bit in BITS:
        figures += [(f"seg{bit}_on_na", on[bit] * 1e9), (f"seg{bit}_off_na", off[bit] * 1e9),
                    (f"seg{bit}_off_pct", pct[bit]),
                    (f"seg{bit}_switch_off_na", currents[0]["switch"][bit] * 1e9)]
    figures.append(("seg_off_pct_max", worst(pct, "max")[0]))
    return figures


def read_points(text):
    """Points of the pt lines: (phase, code, temp, vdd) -> vref."""
    plots, points = set(), {}
    for line in text.splitlines():
        if not line.startswith("pt "):
            continue
        m = POINT.match(line)
        if not m:
            raise MeasureError(f"unparsed point line {line!r}")
        phase, code, temp, v, plot, vref = m.groups()
        # a failed op keeps the previous plot, so its name repeats
        if plot in plots:
            raise MeasureError(f"plot {plot} repeated: an operating point failed ({line!r})")
        plots.add(plot)
        try:
            code, temp, v, vref = int(code), float(temp), float(v), float(vref)
        except ValueError:
            raise MeasureError(f"garbled point line {line!r}") from None
        if not all(math.isfinite(x) for x in (temp, v, vref)):
            raise MeasureError(f"garbled point line {line!r}: NaN or inf")
        key = (phase, code, temp, v)
        if key in points:
            raise MeasureError(f"point {phase} code {code}, {temp:g} C at {v} V repeated")
        points[key] = vref
    return points


def parse(text, vdd):
    search, sweep = [], {}
    for (phase, code, temp, v), vref in read_points(text).items():
        if phase == "search" and abs(v - SEARCH_VDD) < 1e-9:
            search.append((code, temp, vref))
        elif phase == "tc" and abs(v - vdd) < 1e-9:
            sweep[(code, temp)] = vref
        else:
            raise MeasureError(f"point {phase} code {code}, {temp:g} C at an unexpected supply, {v} V")
    return search, sweep


# ---- figures -----------------------------------------------------------------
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
    """(untrimmed end TC, reach up, reach down) in ppm/C: e(5), e(0) - e(5), e(5) - e(15).

    e is the signed end-to-end TC at the corner's supply. The trim acts
    through ln(W2), so the reach up and down differ.
    """
    e0, e5, e15 = (end_tc_at(sweep, c) for c in (0, DEFAULT_CODE, 15))
    return e5, e0 - e5, e5 - e15


def v27(sweep, code):
    # 27 C lies between the 25 and 30 C points: linear interpolation
    a, b = vrefs_at(sweep, code, (25.0, 30.0))
    return a + (b - a) * (27.0 - 25.0) / 5.0


# ---- run ---------------------------------------------------------------------
def bench_inputs(top=None):
    """(header, netlist, top level, run folder, supply, temperature) from signoff's environment.

    top is the top level's file, blocks/kitref2t.spice unless given.
    """
    header, netlist, rundir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    try:
        vdd = float(env("SIGNOFF_VDD"))
        temp = float(env("SIGNOFF_TEMP"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    top = os.path.abspath(top or os.path.join("blocks", f"{TOP_CELL}.spice"))
    for p in (header, netlist, top):
        if not os.path.isfile(p):
            raise MeasureError(f"{p}: no such file")
    return os.path.abspath(header), os.path.abspath(netlist), top, rundir, vdd, temp


def run_ngspice(rundir, name, text, timeout=1500):
    """Write NAME.sp, run ngspice once on it and return its output; NAME.log keeps it."""
    with open(os.path.join(rundir, f"{name}.sp"), "w", encoding="ascii") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=rundir, capture_output=True,
                       text=True, timeout=timeout)
    with open(os.path.join(rundir, f"{name}.log"), "w", encoding="utf-8") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise MeasureError(f"ngspice exited with {r.returncode}; see {name}.log")
    errs = [l for l in (r.stdout + r.stderr).splitlines() if re.search(r"\berror\b", l, re.I)]
    if errs:
        raise MeasureError(f"ngspice reported an error: {errs[0]!r}; see {name}.log")
    return r.stdout


# ---- command -----------------------------------------------------------------
def top_argument(argv):
    """The file after --top, the only option; None without it."""
    if not argv:
        return None
    if len(argv) != 2 or argv[0] != "--top":
        raise MeasureError(f"usage: python3 -m kitref2t.trim [--top FILE], got {argv}")
    return argv[1]


def main(argv=None):
    try:
        top = top_argument(sys.argv[1:] if argv is None else argv)
        header, netlist, top, rundir, vdd, temp = bench_inputs(top)
        segments = trim_segments(read_subckts([header, netlist, top]))
        stdout = run_ngspice(rundir, "trim", deck(header, netlist, top, vdd, temp, segments))

        # picked code and figures
        search, sweep = parse(stdout, vdd)
        figures = segment_figures(parse_segments(stdout, segments, vdd, temp))
        drops = parse_drops(stdout, segments)
        figures += [(f"seg{bit}_switch_drop_mv", drops[bit] * 1e3) for bit in BITS]
        figures.append(("seg_switch_drop_mv_max", worst(drops, "max")[0] * 1e3))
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
        for name, value in figures:
            print(f"{name} = {value:.6g}")
    except (MeasureError, subprocess.TimeoutExpired) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
