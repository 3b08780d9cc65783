# =============================================================================
# test_sequencer_bench.py  log reading and failures of the logic benches
# =============================================================================

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sequencer_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def case(name):
    return os.path.join(CASES, name)


# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------

def test_bench_log_known_count():
    figures = sequencer_bench.read_figures(case("sequencer_bench_known.log"),
                                           ["sequencer.failures"])
    assert figures == {"sequencer.failures": 17}


def test_reset_log_keeps_each_figure_apart():
    figures = sequencer_bench.read_figures(
        case("sequencer_reset_known.log"),
        ["sequencer.unknown_outputs", "sequencer.powerup_ready_early"])
    assert figures == {"sequencer.unknown_outputs": 3,
                       "sequencer.powerup_ready_early": 128}


def test_figure_printed_by_another_bench_is_missing():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.read_figures(case("sequencer_bench_known.log"),
                                     ["sequencer.unknown_outputs"])


@pytest.mark.parametrize("name", [
    "sequencer_bench_garbled.log",
    "sequencer_bench_no_samples.log",
    "sequencer_bench_cut.log",
    "sequencer_bench_twice.log",
    "sequencer_bench_missing.log",
])
def test_bad_log_fails(name):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.read_figures(case(name), ["sequencer.failures"])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    real_which = shutil.which
    monkeypatch.setattr(sequencer_bench.shutil, "which",
                        lambda tool: None if tool == "verilator" else real_which(tool))
    assert sequencer_bench.main(["--work", str(tmp_path)]) == 1
    assert "verilator" in capsys.readouterr().err


def test_compile_failure_fails(tmp_path):
    root = tmp_path / "root"
    for path in (sequencer_bench.RTL, sequencer_bench.RESET):
        os.makedirs(root / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), root / path)
    with open(root / sequencer_bench.RTL, "a") as handle:
        handle.write("module broken (\n")
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.reset(str(root), str(work))


def test_reset_run_known_answer(tmp_path):
    figures = sequencer_bench.reset(os.path.abspath(ROOT), str(tmp_path))
    assert figures == {"sequencer.unknown_outputs": 0,
                       "sequencer.powerup_ready_early": 128}
