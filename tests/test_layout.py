# ------------------------------------------------------------------------------
# test_layout.py  Checks of the core's layout script and its table
# ------------------------------------------------------------------------------
import importlib.util
import os
import re
from collections import Counter

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load():
    spec = importlib.util.spec_from_file_location("kr_core_layout", os.path.join(ROOT, "layout", "kr_core.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kr = load()


# ---- Layers against the kit ------------------------------------------------------
MAGIC_NAMES = {"nwell": "NWELL", "dnwell": "DNWELL", "diff": "DIFF", "tap": "TAP", "poly": "POLY",
               "licon": "CONT", "npc": "NPC", "nsdm": "NSDM", "psdm": "PSDM", "lvtn": "LVTN",
               "li": "LI", "mcon": "MCON", "met1": "MET1", "via1": "VIA1", "met2": "MET2"}
MAGIC_LABELS = {"li": "LITXT", "met1": "MET1TXT", "met2": "MET2TXT"}


def test_layers_match_kit():
    tech = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.tech")
    assert os.path.isfile(tech), "the kit's Magic technology file is needed: set PDK_ROOT"
    calma = {name: (int(a), int(b)) for name, a, b in
             re.findall(r"^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)", open(tech).read(), re.M)}
    for ours, theirs in MAGIC_NAMES.items():
        assert kr.LAYERS[ours] == calma[theirs], ours
    for ours, theirs in MAGIC_LABELS.items():
        assert kr.LABEL_LAYERS[ours] == calma[theirs], ours


# ---- Common-centroid placement ---------------------------------------------------
def centroid(grid, name):
    places = [(r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == name]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


@pytest.mark.parametrize("rows, columns, dummies", [(5, 5, 6), (3, 7, 2), (7, 3, 2)])
def test_centroid_grid_counts_and_centre(rows, columns, dummies):
    units = {"fixed": 4, "seg0": 1, "seg1": 2, "seg2": 4, "seg3": 8}
    grid = kr.centroid_grid(units, rows, columns)
    assert [len(row) for row in grid] == [columns] * rows
    counts = Counter(cell for row in grid for cell in row)
    assert counts == Counter(units, dummy=dummies)
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    assert grid[rows // 2][columns // 2] == "seg0"
    for name in counts:
        assert centroid(grid, name) == pytest.approx(middle)


def test_table_grid_holds_every_unit():
    units = kr.segment_units()
    assert units == {"fixed": kr.M2_FIXED_UNITS, "seg0": 1, "seg1": 2, "seg2": 4, "seg3": 8}
    grid = kr.centroid_grid(units, *kr.M2_GRID)
    counts = Counter(cell for row in grid for cell in row)
    assert all(counts[name] == count for name, count in units.items())


def test_centroid_grid_even_grid():
    grid = kr.centroid_grid({"fixed": 6, "seg0": 2, "seg1": 4}, 2, 7)
    counts = Counter(cell for row in grid for cell in row)
    assert counts == Counter(fixed=6, seg0=2, seg1=4, dummy=2)
    for name in counts:
        assert centroid(grid, name) == pytest.approx((0.5, 3.0))


def test_centroid_grid_refuses_two_odd_groups():
    with pytest.raises(ValueError, match="point-symmetric"):
        kr.centroid_grid({"fixed": 7, "seg0": 1, "seg1": 2}, 3, 5)


def test_centroid_grid_refuses_overflow():
    with pytest.raises(ValueError, match="do not fit"):
        kr.centroid_grid({"fixed": 8, "seg0": 1}, 2, 4)


def test_centroid_grid_refuses_odd_spare_on_even_grid():
    # 19 units in 4 x 5 leave one dummy: seg0 and the dummy are both odd
    with pytest.raises(ValueError, match="point-symmetric"):
        kr.centroid_grid({"fixed": 4, "seg0": 1, "seg1": 2, "seg2": 4, "seg3": 8}, 4, 5)


# ---- Drawn gates against the table -----------------------------------------------
def gates(cell, flavour_layer=None):
    def merged(name):
        number, kind = kr.LAYERS[name]
        return gdstk.boolean(cell.get_polygons(layer=number, datatype=kind), [], "or")

    found = gdstk.boolean(merged("poly"), merged("diff"), "and")
    if flavour_layer:
        found = gdstk.boolean(found, merged(flavour_layer), "and")
    return found


def test_gate_counts():
    cell, grid, _, _ = kr.build()
    d = kr.DEVICES
    rows = len(grid)
    units = sum(kr.segment_units().values())
    m2_places = rows * len(grid[0])
    lvt = d["M1"].fingers + 2 * kr.M1_ROWS + d["MC1"].fingers + d["MC1B"].fingers
    switches = kr.M2_FIXED_UNITS + 2 ** kr.TRIM_BITS - 1
    keepers = kr.KEEPER_FINGERS * len(kr.KEEPERS)
    total = (lvt + d["MH"].fingers + d["MC2"].fingers + keepers
             + m2_places * d["M2"].fingers + 2 * rows + switches * d["MS"].fingers)
    assert units <= m2_places
    assert len(gates(cell)) == total
    assert len(gates(cell, "lvtn")) == lvt
    assert len(gates(cell, "nwell")) == d["MH"].fingers + keepers


# ---- The schematic against the table ---------------------------------------------
def schematic_widths():
    """{(model, l, d, g, s, b): total W} of blocks/kr_core.spice."""
    totals = Counter()
    for line in open(os.path.join(ROOT, "blocks", "kr_core.spice")):
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        model = words[5].replace("sky130_fd_pr__", "")
        drain, source = sorted((words[1], words[3]))
        key = (model, float(values["l"]), drain, words[2], source, words[4])
        totals[key] += float(values["w"]) * int(values.get("m", 1))
    return totals


def test_ports_match_schematic():
    for line in open(os.path.join(ROOT, "blocks", "kr_core.spice")):
        if line.startswith(".subckt"):
            assert line.split()[2:] == kr.PORTS
            return
    pytest.fail("no .subckt line in blocks/kr_core.spice")


def test_schematic_matches_table():
    d, units = kr.DEVICES, kr.segment_units()

    def key(name, drain, gate, source, body):
        low, high = sorted((drain, source))
        return (d[name].model, d[name].l, low, gate, high, body)

    wanted = Counter()
    for name, terminals in (("MH", ("nh", "en_b", "vdd", "vdd")), ("MC1B", ("nh", "vcas", "nt", "vss")),
                            ("MC1", ("nt", "vch", "nx", "vss")), ("M1", ("nx", "vcore", "vcore", "vcore")),
                            ("MC2", ("vcore", "vcl", "nd", "vss"))):
        wanted[key(name, *terminals)] += d[name].w * d[name].fingers
    for segment, count in units.items():
        net = kr.SEGMENT_NET[segment]
        wanted[key("M2", "nd", "vcore", net, "vss")] += d["M2"].w * d["M2"].fingers * count
        wanted[key("MS", net, kr.SWITCH_GATE[net], "vss", "vss")] += d["MS"].w * d["MS"].fingers * count
    grid = kr.centroid_grid(units, *kr.M2_GRID)
    wanted[key("M2", "nd", "vss", "vss", "vss")] += d["M2"].w * kr.off_dummies(grid)
    for net, w in kr.KEEPERS:
        wanted[("pfet_01v8", kr.KEEPER_L, net, "vtub", "vtub", "vtub")] += w * kr.KEEPER_FINGERS
    found = schematic_widths()
    assert set(found) == set(wanted)
    for k in wanted:
        assert found[k] == pytest.approx(wanted[k]), k
