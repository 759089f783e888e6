# ------------------------------------------------------------------------------
# test_trim_segments.py  Trim segment currents: netlist search and parse
# ------------------------------------------------------------------------------
import os

import pytest

from kitref2t import trim
from kitref2t.measure import MeasureError, segment_current, segment_off_pct

CASES = os.path.join(os.path.dirname(__file__), "cases")
NFET = "msky130_fd_pr__nfet_01v8"


def case(name):
    return os.path.join(CASES, name)


def core(name="trim_core_flat.spice"):
    return trim.trim_segments(trim.read_subckts([case(name)]))


def flat(*path):
    return "m.xdut.x1." + ".".join(path)


FLAT_SEGMENTS = {
    0: {"switch": [flat("m5")], "unit": [flat("x4", NFET)]},
    1: {"switch": [flat("x8", NFET)], "unit": [flat("x6", NFET), flat("x7", NFET)]},
    2: {"switch": [flat("x10", NFET)], "unit": [flat("x9", NFET)]},
    3: {"switch": [flat("x13", NFET), flat("x14", NFET), flat("x15", NFET)],
        "unit": [flat("x11", NFET), flat("x12", NFET)]},
}


def log(edit=None):
    text = open(case("trim_segments.txt")).read()
    return edit(text) if edit else text


# ------------------------------------------------------------------------------
# Netlist search
# ------------------------------------------------------------------------------
def test_segments_flat_netlist():
    # renumbered devices, a MOS card, swapped drain and source, a split switch
    assert core() == FLAT_SEGMENTS


def test_segments_schematic_names(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(
        ".subckt sky130_fd_pr__nfet_01v8 d g s b\n"
        "Msky130_fd_pr__nfet_01v8 d g s b nshort_model\n.ends\n"
        ".subckt kr_core vdd vss trim0 trim1 trim2 trim3 vcore\n"
        + "".join(f"XM2{b} nd vcore ns{b} vss sky130_fd_pr__nfet_01v8 mult=16 m=16\n"
                  f"XMS{b} ns{b} trim{b} vss vss sky130_fd_pr__nfet_01v8\n" for b in range(4))
        + ".ends kr_core\n"
        ".subckt kitref2t VDD VSS TRIM0 TRIM1 TRIM2 TRIM3\n"
        "xcore VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 vcore kr_core\n.ends kitref2t\n")
    segments = trim.trim_segments(trim.read_subckts([str(p)]))
    assert segments[2] == {"switch": [f"m.xdut.xcore.xms2.{NFET}"],
                           "unit": [f"m.xdut.xcore.xm22.{NFET}"]}


def test_segments_follow_include(tmp_path):
    (tmp_path / "models.spice").write_text(open(case("trim_core_flat.spice")).read())
    top = tmp_path / "top.spice"
    top.write_text(".include models.spice\n")
    assert trim.trim_segments(trim.read_subckts([str(top)])) == FLAT_SEGMENTS


@pytest.mark.parametrize("name, message", [
    ("trim_core_no_switch.spice", "switch 2 is missing"),
    ("trim_core_no_unit.spice", "switch 1 drives no unit"),
    ("trim_core_no_port.spice", "no port trim3"),
    ("trim_core_garbled.spice", "has 10 nodes"),
    ("trim_core_unknown.spice", "unknown subcircuit"),
    ("trim_core_shared.spice", "shares units"),
])
def test_segments_broken_netlist_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        core(name)


def test_segments_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        trim.read_subckts([str(tmp_path / "absent.spice")])


def test_segments_missing_cell_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt kitref2t a b\n.ends\n")
    with pytest.raises(MeasureError, match="kr_core not found"):
        trim.trim_segments(trim.read_subckts([str(p)]))


def test_deck_reads_every_device():
    lines = trim.segment_points(FLAT_SEGMENTS, 1.95, 70.0)
    lets = [l for l in lines if l.startswith("let ")]
    currents = [l for l in lets if l.endswith("[id]")]
    drops = [l for l in lets if l.endswith("[vds]")]
    assert len(currents) == 2 * 12
    assert len(drops) == 6
    assert len({l.split()[1] for l in lets}) == len(lets)
    assert f"let unit0_3_1 = @{flat('x12', NFET)}[id]" in lets
    assert f"let drop_3_1 = @{flat('x14', NFET)}[vds]" in lets


@pytest.mark.parametrize("keeper", [
    "X17 a_90_8# VTUB VTUB VTUB sky130_fd_pr__pfet_01v8 w=10.85 l=0.5\n"
    "X18 VTUB VTUB a_90_8# VTUB sky130_fd_pr__pfet_01v8 w=10.85 l=0.5",
    "X17 a_90_8# VTUB a_90_8# VTUB sky130_fd_pr__pfet_01v8 w=8.5 l=0.5",
])
def test_segments_skip_keeper(tmp_path, keeper):
    # a p-channel keeper with its drains on the segment's bus and its source on
    # the port vtub is no unit, nor is one with source and drain on the bus
    text = open(case("trim_core_flat.spice")).read().replace("C0 a_90_8# VSS 4f", keeper)
    text = text.replace("TRIM3 VCORE\n", "TRIM3 VCORE VTUB\n").replace("VCORE kr_core", "VCORE VREF kr_core")
    text += ".subckt sky130_fd_pr__pfet_01v8 d g s b\nMp d g s b pmos_model\n.ends\n"
    p = tmp_path / "cells.spice"
    p.write_text(text)
    assert trim.trim_segments(trim.read_subckts([str(p)])) == FLAT_SEGMENTS


# ------------------------------------------------------------------------------
# Switch drops
# ------------------------------------------------------------------------------
DROPS = "".join(f"drop bit={b} plot=op274 dev={d} vds={v}\n" for b, d, v in [
    (0, flat("m5"), "1.0e-5"), (1, flat("x8", NFET), "2.0e-5"), (2, flat("x10", NFET), "-4.0e-5"),
    (3, flat("x13", NFET), "3.0e-5"), (3, flat("x14", NFET), "-6.0e-5"), (3, flat("x15", NFET), "5.0e-5")])


def test_drops_known_answer():
    # a swapped finger reads a negative Vds; the largest |Vds| of a segment counts
    assert trim.parse_drops(DROPS, FLAT_SEGMENTS) == pytest.approx([1e-5, 2e-5, 4e-5, 6e-5])


@pytest.mark.parametrize("order", [1, -1])
def test_drops_either_order(order):
    text = "".join(DROPS.splitlines(keepends=True)[::order])
    assert trim.parse_drops(text, FLAT_SEGMENTS)[3] == pytest.approx(6e-5)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("vds=2.0e-5", "vds=2.O-5"), "garbled"),
    (lambda t: t.replace("vds=2.0e-5", "vds=nan"), "NaN"),
    (lambda t: t.replace("vds=2.0e-5", "vds="), "unparsed"),
    (lambda t: t.replace("plot=op274", "plot=op275", 1), "more than one plot"),
    (lambda t: "".join(l for l in t.splitlines(keepends=True) if "x14" not in l), "no drop"),
    (lambda t: t + t.splitlines(keepends=True)[0], "repeated"),
    (lambda t: t.replace("bit=0", "bit=1", 1), "unexpected drop line"),
])
def test_drops_broken_fails(edit, message):
    with pytest.raises(MeasureError, match=message):
        trim.parse_drops(edit(DROPS), FLAT_SEGMENTS)


# ------------------------------------------------------------------------------
# Echo lines
# ------------------------------------------------------------------------------
def test_parse_known_answer():
    currents = trim.parse_segments(log(), FLAT_SEGMENTS, 1.95, 70.0)
    # every finger counts by |id|: a swapped unit or switch adds, never cancels
    assert currents[15]["unit"] == pytest.approx([4e-12, 8e-12, 16e-12, 32e-12])
    assert currents[0]["unit"] == pytest.approx([8e-15, 8e-15, 64e-15, 96e-15])
    assert currents[0]["switch"] == pytest.approx([1e-16, 2e-16, 4e-16, 8e-16])
    figures = dict(trim.segment_figures(currents))
    assert figures["seg3_on_na"] == pytest.approx(0.032)
    assert figures["seg3_off_na"] == pytest.approx(96e-6)
    assert figures["seg3_switch_off_na"] == pytest.approx(0.8e-6)
    assert [figures[f"seg{b}_off_pct"] for b in range(4)] == pytest.approx([0.2, 0.1, 0.4, 0.3])
    assert figures["seg_off_pct_max"] == pytest.approx(0.4)


@pytest.mark.parametrize("off", [[4e-15, 3e-15, 2e-15, 1e-15], [1e-15, 2e-15, 3e-15, 4e-15]])
def test_worst_segment_either_order(off):
    on = [1e-12] * 4
    figures = dict(trim.segment_figures({0: {"unit": off, "switch": [0.0] * 4},
                                         15: {"unit": on, "switch": on}}))
    assert figures["seg_off_pct_max"] == pytest.approx(0.4)


def drop(dev, code):
    def edit(text):
        lines = text.splitlines()
        kept = [l for l in lines if not (f"code={code} " in l and f"dev={dev} " in l)]
        assert len(kept) == len(lines) - 1
        return "\n".join(kept) + "\n"
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop(flat("x14", NFET), 0), "no current for"),
    (drop(flat("x9", NFET), 15), "no current for"),
    (lambda t: t.replace("id=6.40000E-14", "id=6.4OOOOE-14"), "garbled"),
    (lambda t: t.replace("id=6.40000E-14", "id="), "unparsed"),
    (lambda t: t.replace("id=6.40000E-14", "id=nan"), "NaN"),
    (lambda t: t.replace("plot=op274", "plot=op273"), "share a plot"),
    (lambda t: t.replace("plot=op273", "plot=op272"), "repeated or mixed"),
    (lambda t: t.replace("plot=op273 dev=m.xdut.x1.m5", "plot=op271 dev=m.xdut.x1.m5"), "repeated or mixed"),
    (lambda t: t + t.splitlines()[-1] + "\n", "repeated"),
    (lambda t: t.replace("dev=m.xdut.x1.m5 ", "dev=m.xdut.x1.m9 ", 1), "unexpected segment line"),
    (lambda t: t.replace("temp=70 vdd=1.95 plot=op273", "temp=27 vdd=1.95 plot=op273", 1), "unexpected temperature"),
])
def test_parse_broken_log_fails(edit, message):
    with pytest.raises(MeasureError, match=message):
        trim.parse_segments(log(edit), FLAT_SEGMENTS, 1.95, 70.0)


def test_parse_no_lines_fails():
    with pytest.raises(MeasureError, match="no current for"):
        trim.parse_segments("", FLAT_SEGMENTS, 1.95, 70.0)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def test_segment_current_known():
    assert segment_current([2e-12, -1e-12, 0.5e-12]) == pytest.approx(3.5e-12)


@pytest.mark.parametrize("ids", [[], [1e-12, float("nan")], [float("inf")], ["x"]])
def test_segment_current_bad_input_fails(ids):
    with pytest.raises(MeasureError):
        segment_current(ids)


def test_segment_off_pct_known():
    assert segment_off_pct([1e-12, 2e-12], [5e-15, 1e-15]) == pytest.approx([0.5, 0.05])


@pytest.mark.parametrize("on, off, message", [
    ([1e-12, 0.0], [1e-15, 1e-15], "segment 1: on current"),
    ([1e-12, 1e-12], [1e-15, -1e-15], "negative"),
    ([1e-12, 1e-12], [1e-15], "points"),
    ([], [], "empty"),
])
def test_segment_off_pct_bad_input_fails(on, off, message):
    with pytest.raises(MeasureError, match=message):
        segment_off_pct(on, off)
