# ------------------------------------------------------------------------------
# test_sim.py  Typical run of every bench, its judgment of each bench
# ------------------------------------------------------------------------------
import subprocess

import pytest

from kitref2t import sim

ROWS = {"startup": (None, False), "trim_untrimmed_end_tc_mismatch": (None, False),
        "psrr_100hz_stretch": (None, True)}

MET = ("startup tt: settle_code0_ms=1.14, settle_ms=1.14\n"
       "startup tt temp=0 vdd=1.2: settle_ms=1.13\n"
       "row startup, met on the schematic: 1.1411 ms (at most 2) at tt temp=0\n")
MISSED = ("trim tt mismatch: tc_ppm_per_c=13.2..26.0\n"
          "trim tt: tc_ppm_per_c=22.762, code=5\n"
          "row trim_untrimmed_end_tc_mismatch, missed on the schematic: 98.4 ppm/C "
          "(at least -75, at most 75) at tt sample 7\n")


def fake_signoff(monkeypatch, rc, stdout):
    def fake(command, **kwargs):
        return subprocess.CompletedProcess(command, rc, stdout=stdout, stderr="")
    monkeypatch.setattr(sim.subprocess, "run", fake)


# ---- figures_line ------------------------------------------------------------
def test_figures_line_known():
    assert sim.figures_line("startup", MET) == ""
    assert sim.figures_line("trim", MISSED) == ""


def test_figures_line_other_bench_or_corner():
    assert "no figures of func" in sim.figures_line("func", MET)
    assert "no figures" in sim.figures_line("startup", MET.replace("startup tt", "startup ss_cold"))


def test_figures_line_header_without_figures():
    assert "no figures" in sim.figures_line("startup", "startup tt: \nrow startup, met\n")


# ---- run ---------------------------------------------------------------------
def test_run_met(monkeypatch, capsys):
    fake_signoff(monkeypatch, 0, MET)
    assert sim.run("startup", ROWS) == ("ok", "")
    assert "settle_ms=1.14" in capsys.readouterr().out


def test_run_missed_row_is_reported_not_failed(monkeypatch):
    fake_signoff(monkeypatch, 1, MISSED)
    status, note = sim.run("trim", ROWS)
    assert status == "missed"
    assert "trim_untrimmed_end_tc_mismatch" in note


def test_run_no_figures_fails(monkeypatch):
    fake_signoff(monkeypatch, 0, "row startup, met on the schematic: 1.1 ms\n")
    status, note = sim.run("startup", ROWS)
    assert status == "FAIL" and "no figures" in note


def test_run_error_exit_without_rows_fails(monkeypatch):
    fake_signoff(monkeypatch, 1, "startup tt: settle_ms=1.14\n")
    status, note = sim.run("startup", ROWS)
    assert status == "FAIL" and "exited with 1" in note


def test_run_not_measured_fails(monkeypatch):
    fake_signoff(monkeypatch, 1, "startup tt: settle_ms=1.14\n"
                 "row startup, not measured: the deck crashed; see run.log\n")
    assert sim.run("startup", ROWS)[0] == "FAIL"


def test_main_fails_only_on_a_bench_that_did_not_run(monkeypatch):
    outputs = {"startup": (0, MET), "trim": (1, MISSED), "func": (1, "ngspice: error\n")}

    def fake(command, **kwargs):
        rc, out = outputs[command[3]]
        return subprocess.CompletedProcess(command, rc, stdout=out, stderr="")
    monkeypatch.setattr(sim.subprocess, "run", fake)
    monkeypatch.setattr(sim, "spec_rows", lambda path: ROWS)
    assert sim.main(["startup", "trim"]) == 0
    assert sim.main(["trim", "func", "startup"]) == 1
    assert sim.main(["func"]) == 1


def test_main_without_benches():
    assert sim.main([]) == 2


def test_run_garbled_row_line_fails(monkeypatch):
    fake_signoff(monkeypatch, 0, MET + "row startup mett 1.1 ms\n")
    status, note = sim.run("startup", ROWS)
    assert status == "FAIL" and "unread line" in note
