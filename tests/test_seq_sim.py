# ============================================================================
# test_seq_sim.py   sequencer bench output parsing and runs
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("seq_sim", ROOT / "benches" / "seq_sim.py")
seq_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_sim)

KNOWN = (CASES / "seq_sim_known.txt").read_text()


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; the bench runs need it")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_known_output():
    found = seq_sim.read_figures(KNOWN)
    assert found == {"failures": 2, "checks": 458, "unknown_outputs": 3}


def test_missing_figure_fails():
    with pytest.raises(seq_sim.SimError, match="unknown_outputs"):
        seq_sim.read_figures((CASES / "seq_sim_missing.txt").read_text())


def test_garbled_line_fails():
    with pytest.raises(seq_sim.SimError, match="garbled"):
        seq_sim.read_figures((CASES / "seq_sim_garbled.txt").read_text())


@pytest.mark.parametrize("line", [
    "failures=2",
    "failures = -2",
    "failures = 2.0",
    "failures = 2 of 458",
    "failures = ",
    "failures = X",
])
def test_every_garbled_form_fails(line):
    with pytest.raises(seq_sim.SimError, match="garbled"):
        seq_sim.read_figures(KNOWN.replace("failures = 2", line))


def test_figure_printed_twice_fails():
    with pytest.raises(seq_sim.SimError, match="twice"):
        seq_sim.read_figures(KNOWN + "failures = 0\n")


def test_simulator_error_fails():
    text = KNOWN.replace("checks = 458", "checks = 458\nFATAL: model.sv:60: a parameter is missing")
    with pytest.raises(seq_sim.SimError, match="FATAL"):
        seq_sim.read_figures(text)


def test_no_checks_fails():
    with pytest.raises(seq_sim.SimError, match="no check"):
        seq_sim.read_figures(KNOWN.replace("failures = 2", "failures = 0")
                             .replace("checks = 458", "checks = 0"))


def test_more_failures_than_checks_fails():
    with pytest.raises(seq_sim.SimError, match="failures"):
        seq_sim.read_figures(KNOWN.replace("checks = 458", "checks = 1"))


# ----------------------------------------------------------------------------
# Runs of made-up benches
# ----------------------------------------------------------------------------

def test_run_reads_known_counts(icarus, tmp_path):
    found, output = seq_sim.simulate(tmp_path, [CASES / "seq_sim_figures.sv"], "figures_top")
    assert found == {"failures": 1, "checks": 7, "unknown_outputs": 4}
    assert "FAIL made-up" in output


def test_fatal_stop_after_figures_fails(icarus, tmp_path):
    with pytest.raises(seq_sim.SimError, match="vvp ended"):
        seq_sim.simulate(tmp_path, [CASES / "seq_sim_fatal.sv"], "fatal_top")


def test_compile_error_fails(icarus, tmp_path):
    with pytest.raises(seq_sim.SimError, match="iverilog ended"):
        seq_sim.simulate(tmp_path, [CASES / "seq_sim_broken.sv"], "broken_top")


def test_missing_source_fails(tmp_path):
    with pytest.raises(seq_sim.SimError, match="missing"):
        seq_sim.simulate(tmp_path, [CASES / "seq_sim_absent.sv"], "absent_top")


def test_failed_run_prints_no_figure(icarus, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq_sim, "SOURCES", [CASES / "seq_sim_broken.sv"])
    monkeypatch.setattr(seq_sim, "TOP", "broken_top")
    assert seq_sim.main() != 0
    assert " = " not in capsys.readouterr().out
