import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_bench.py"
CASES = ROOT / "tests" / "cases" / "logic"


def run_bench(folder, model, params=CASES / "params.txt"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "--model", str(model), "--params", str(params)],
                          env=environment, capture_output=True, text=True, timeout=120)


def test_counts_are_read_from_known_logs():
    assert logic_bench.figure_of((CASES / "tb_output.txt").read_text(), "bench_failures") == 3
    assert logic_bench.figure_of((CASES / "reset_output.txt").read_text(), "reset_unknowns") == 0


def test_power_up_failures_count_in_the_bench_figure():
    counts = [("bench_failures", "bench_failures", 2), ("powerup_failures", "bench_failures", 5),
              ("reset_unknowns", "reset_unknowns", 1)]
    for ordered in (counts, counts[::-1]):
        assert logic_bench.sum_figures(ordered) == {"bench_failures": 7, "reset_unknowns": 1}
    names = {(top, figure) for _, top, _, figure in logic_bench.SIMULATIONS}
    assert ("logic_powerup_tb", "bench_failures") in names


def test_missing_summary_fails():
    text = (CASES / "tb_output.txt").read_text().replace("bench_failures = 3\n", "")
    with pytest.raises(logic_bench.BenchError, match="no bench_failures"):
        logic_bench.figure_of(text, "bench_failures")


@pytest.mark.parametrize("line", ["bench_failures = 3x", "bench_failures =", "bench_failures = -1",
                                  "bench_failures = 2.5", "bench_failures: 3"])
def test_garbled_number_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure_of(f"FAIL 1.000 ns: x\n{line}\n", "bench_failures")


def test_repeated_summary_fails():
    with pytest.raises(logic_bench.BenchError, match="2 times"):
        logic_bench.figure_of("reset_unknowns = 0\nreset_unknowns = 4\n", "reset_unknowns")


def test_failed_compile_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "broken_model")
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr and "bench_failures" not in result.stdout


def test_simulation_stopped_by_the_model_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "fatal_model")
    assert result.returncode != 0
    assert "vvp exited" in result.stderr and "bench_failures" not in result.stdout


def test_missing_model_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent")
    assert result.returncode != 0 and "missing" in result.stderr and result.stdout == ""


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and result.stdout == ""
