import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lockmeas.py"
CASES = ROOT / "tests" / "cases"

F_VCO = 4.9e9


def synthetic(path, *, t_enable=2e-9, t_lock=30e-9, lo_offset=0.004, lo_ratio=2.0,
              clk_ratio=16.0, locked_offset=0.0, clk_offset=0.0, stop=100e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    envelope = np.clip((time - t_enable - 3e-9) / 5e-9, 0.0, 1.0)
    vco_phase = F_VCO * time
    vco = 0.7 * envelope * np.sin(2 * np.pi * vco_phase)

    # LO free-running off frequency until t_lock, then on the divided VCO
    free = F_VCO / lo_ratio * (1 + lo_offset) * time
    held = F_VCO / lo_ratio * (1 + locked_offset) * time
    jump = np.interp(t_lock, time, free) - np.interp(t_lock, time, held)
    lo_phase = np.where(time < t_lock, free, held + jump)
    lo = 0.5 * envelope * np.sin(2 * np.pi * lo_phase)

    clk_phase = F_VCO / clk_ratio * (1 + clk_offset) * time + 0.3
    clk = (0.9 + 0.9 * np.tanh(8 * np.sin(2 * np.pi * clk_phase))) * (time > t_enable + 8e-9)
    enable = np.where(time > t_enable, 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write("time vco lo clk enable\n")
        for row in zip(time, vco, lo, clk, enable):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_locked_divider(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "wake.txt"))
    assert code == 0
    # a 0.4% offset enters the 0.02-cycle band five LO cycles before true lock
    assert 25.5 < figures["lock_ns"] < 28.2
    assert figures["divide_error_ppm"] < 20
    assert figures["f_vco_ghz"] == pytest.approx(4.9, rel=1e-4)
    assert figures["f_lo_ghz"] == pytest.approx(2.45, rel=1e-4)


def test_lock_counts_from_enable(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "wake.txt", t_enable=10e-9))
    assert code == 0
    assert 17.5 < figures["lock_ns"] < 20.2


def test_lo_at_vco_frequency_is_not_locked(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "wake.txt", lo_ratio=1.0, lo_offset=0.0, t_lock=0.0))
    assert code != 0
    assert figures["divide_error_ppm"] > 4e5


def test_small_lo_error_is_measured(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "wake.txt", locked_offset=300e-6))
    assert figures["lo_error_ppm"] == pytest.approx(300, rel=0.1)
    assert figures["divide_error_ppm"] == pytest.approx(300, rel=0.1)


def test_worst_of_lo_and_clock(tmp_path):
    _, clock_worse, _ = run(synthetic(tmp_path / "a.txt", locked_offset=0.0, clk_offset=800e-6))
    assert clock_worse["clk_error_ppm"] == pytest.approx(800, rel=0.15)
    assert clock_worse["divide_error_ppm"] == clock_worse["clk_error_ppm"]
    _, lo_worse, _ = run(synthetic(tmp_path / "b.txt", locked_offset=90e-6, clk_offset=0.0))
    assert lo_worse["lo_error_ppm"] > lo_worse["clk_error_ppm"]
    assert lo_worse["divide_error_ppm"] == lo_worse["lo_error_ppm"]


def test_clock_at_one_eighth_fails_ratio(tmp_path):
    _, figures, _ = run(synthetic(tmp_path / "wake.txt", clk_ratio=8.0))
    assert figures["clk_error_ppm"] > 4e5


def test_free_running_divider_reports_no_lock(tmp_path):
    code, figures, stderr = run(synthetic(tmp_path / "wake.txt", t_lock=1.0))
    assert code != 0
    assert "lock_ns" not in figures
    assert figures["divide_error_ppm"] > 3000


def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.txt")
    assert code != 0 and not figures and "cannot read" in stderr


@pytest.mark.parametrize("case", ["wake_garbled.txt", "wake_no_clk.txt", "wake_short.txt"])
def test_garbled_input_fails(case):
    code, figures, _ = run(CASES / case)
    assert code != 0 and not figures
