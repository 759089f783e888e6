# ------------------------------------------------------------------------------
# test_crossings.py  Estimate scaling and run verdicts of the crossings
# ------------------------------------------------------------------------------
import os

import pytest

from kitref2t import crossings
from kitref2t.measure import MeasureError, spice_number

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as fh:
        return fh.read()


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("20f", 20e-15), ("1.5p", 1.5e-12), ("2MEG", 2e6), ("3m", 3e-3), ("1e-14", 1e-14),
    ("40fF", 40e-15), (".5u", 0.5e-6),
])
def test_spice_number_known(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f20", "2O f", "1..5p", "nan"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(MeasureError):
        spice_number(text)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_scale_estimates_known(scale):
    text, caps, tubs = crossings.scale_estimates(read("crossings_cell.spice"), scale)
    assert (caps, tubs) == (2, 2)
    lines = text.splitlines()
    cw_a = next(l for l in lines if l.startswith("Cw_a"))
    cw_b = next(l for l in lines if l.startswith("Cw_b"))
    assert spice_number(cw_a.split()[3]) == pytest.approx(20e-15 * scale)
    assert spice_number(cw_b.split()[3]) == pytest.approx(1.5e-12 * scale)
    assert cw_b.endswith("$ estimated wire load")
    assert f"area={700 * scale:g}" in text and f"perim={111 * scale:g}" in text
    # transistor junctions and comments are not estimates
    assert "as=0.29 ad=0.29 ps=2.58 pd=2.58" in text
    assert "* area=5 in a comment stays" in text


def test_scale_estimates_garbled_fails():
    with pytest.raises(MeasureError, match="SPICE number"):
        crossings.scale_estimates("Cw_a a vss x20f\n", 2.0)
    with pytest.raises(MeasureError, match="without a value"):
        crossings.scale_estimates("Cw_a a vss\n", 2.0)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
ROWS = {
    "psrr_100hz":         (None, False),
    "psrr_100hz_stretch": (None, True),
    "phase_margin":       (None, False),
    "startup":            (None, False),
    "supply_current":     ({"tt"}, False),
}


def judge(rc, name, error="", corner="ss_cold"):
    return crossings.judge(rc, read(name), error, corner, ROWS)


def test_judge_met():
    assert judge(0, "crossings_signoff_met.txt") == ("ok", "")


def test_judge_missed_row_is_not_a_failure():
    status, note = judge(1, "crossings_signoff_missed.txt")
    assert status == "missed"
    assert note == "missed psrr_100hz; missed psrr_100hz_stretch (stretch)"


def test_judge_row_outside_its_corners_is_noted():
    out = "row supply_current, missed on the schematic: 2194 nA (at most 220) at ff_hot\n"
    assert crossings.judge(1, out, "", "ff_hot", ROWS) == (
        "ok", "missed supply_current (outside its corners)")
    assert crossings.judge(1, out, "", "tt", ROWS) == ("missed", "missed supply_current")


@pytest.mark.parametrize("rc, name, error, message", [
    (1, "crossings_signoff_not_measured.txt", "", "startup not measured"),
    (1, "crossings_signoff_not_measured.txt", "", "1 of 1 runs gave no value"),
    (0, "crossings_signoff_garbled.txt", "", "unread line"),
    (1, "crossings_signoff_met.txt", "", "exited with 1"),
    (0, "crossings_signoff_met.txt", "no pm_deg", "no pm_deg"),
    (1, "crossings_signoff_missed.txt", "no psrr_100hz_db", "no psrr_100hz_db"),
])
def test_judge_failures(rc, name, error, message):
    status, note = judge(rc, name, error)
    assert status == "FAIL"
    assert message in note


def test_judge_unknown_row_fails():
    out = "row nosuchrow, missed on the schematic: 1 V (at most 0) at tt\n"
    assert crossings.judge(1, out, "", "tt", ROWS)[0] == "FAIL"


def test_judge_empty_output_with_error_exit_fails():
    assert crossings.judge(2, "", "", "tt", ROWS)[0] == "FAIL"


def test_spec_rows_follow_include(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "x.y"\ncorners = ["tt"]\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "b"\nfigure = "x.z"\nstretch = true\n')
    assert crossings.spec_rows(str(config)) == {"a": ({"tt"}, False), "b": (None, True)}


def test_spec_rows_garbled_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[spec]\nname = 1\n")
    with pytest.raises(MeasureError, match="cannot read"):
        crossings.spec_rows(str(config))


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------
def run_folder(tmp_path, text, runs=1):
    for i in range(runs):
        folder = tmp_path / "spec" / "psrr" / f"tt_{i}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return str(tmp_path)


def test_read_figures_known(tmp_path):
    folder = run_folder(tmp_path, "psrr_100hz_db = 47.9127\npsrr_dc_db = 102.849\n")
    assert crossings.read_figures(folder, "psrr", ["psrr_100hz_db"]) == {"psrr_100hz_db": 47.9127}


@pytest.mark.parametrize("text, runs, message", [
    ("psrr_dc_db = 102.849\n", 1, "no psrr_100hz_db"),
    ("psrr_100hz_db = 47.9127\n", 2, "2 run folders"),
    ("psrr_100hz_db = 47.9127\n", 0, "0 run folders"),
])
def test_read_figures_missing_fails(tmp_path, text, runs, message):
    folder = run_folder(tmp_path, text, runs)
    with pytest.raises(MeasureError, match=message):
        crossings.read_figures(folder, "psrr", ["psrr_100hz_db"])


def test_read_figures_garbled_fails(tmp_path):
    folder = run_folder(tmp_path, "psrr_100hz_db = 47.9x27\n")
    with pytest.raises(MeasureError, match="garbled"):
        crossings.read_figures(folder, "psrr", ["psrr_100hz_db"])


# ------------------------------------------------------------------------------
# Trim bench at the crossings
# ------------------------------------------------------------------------------
TRIM_LOG = ("search code 0: V(0 C) = 0.250000 V, V(70 C) = 0.260000 V\n"
            "code = 9\nseg_off_pct_max = 0.45676\nseg_switch_drop_mv_max = 5.7e-05\n")


def trim_folder(tmp_path, text, name="command.log"):
    folder = tmp_path / "spec" / "trim" / "ss_cold_temp_70.0_vdd_1.95"
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return str(tmp_path)


def test_read_figures_trim_command_log(tmp_path):
    folder = trim_folder(tmp_path, TRIM_LOG)
    assert crossings.read_figures(folder, "trim", ["seg_off_pct_max", "code"]) == {
        "seg_off_pct_max": 0.45676, "code": 9.0}


def test_read_figures_trim_needs_command_log(tmp_path):
    folder = trim_folder(tmp_path, TRIM_LOG, name="post.log")
    with pytest.raises(MeasureError, match="cannot read"):
        crossings.read_figures(folder, "trim", ["seg_off_pct_max"])


def test_read_figures_trim_garbled_fails(tmp_path):
    folder = trim_folder(tmp_path, TRIM_LOG.replace("0.45676", "0.456x76"))
    with pytest.raises(MeasureError, match="garbled"):
        crossings.read_figures(folder, "trim", ["seg_off_pct_max"])


def test_trim_bench_listed_with_its_figures():
    benches = {name: figures for name, _, figures in crossings.BENCHES}
    assert "trim" in crossings.COMMANDS
    assert {"seg_off_pct_max", "seg_switch_drop_mv_max", "tc_ppm_per_c"} <= set(benches["trim"])


@pytest.mark.parametrize("out, status", [
    ("row trim_segment_off, met on the schematic: 0.45 % (at most 0.5) at ss_cold\n", "ok"),
    ("row trim_segment_off, missed on the schematic: 0.84 % (at most 0.5) at ss_cold\n", "missed"),
])
def test_judge_trim_row(out, status):
    rows = dict(ROWS, trim_segment_off=(None, False))
    assert crossings.judge(0 if status == "ok" else 1, out, "", "ss_cold", rows)[0] == status
