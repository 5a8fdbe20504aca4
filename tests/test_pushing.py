import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pushing.py"
CASES = ROOT / "tests" / "cases"

F_VCO = 4.85e9


def ramp(time, start, edge=1e-9):
    return np.clip((time - start) / edge, 0.0, 1.0)


def synthetic(path, *, vdd=1.8, supply_step=0.05, tune_step=0.02, supply_shift=-8e6,
              tune_shift=2.4e6, t_supply=100e-9, t_tune=160e-9, stop=220e-9, step=4e-12,
              ripple=0.0, kick=0.0, settle_tau=0.0, swing=0.8, code=8):
    time = np.arange(0.0, stop, step)
    supply = ramp(time, t_supply)
    if settle_tau:
        supply = supply * (1 - np.exp(-np.clip(time - t_supply, 0, None) / settle_tau))
    frequency = F_VCO + supply_shift * supply + tune_shift * ramp(time, t_tune)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)))
    envelope = swing * np.clip((time - 5e-9) / 5e-9, 0.0, 1.0)
    vco = envelope * np.sin(2 * np.pi * phase)
    vdd_v = vdd + supply_step * ramp(time, t_supply)
    vtune_v = vdd / 2 + tune_step * ramp(time, t_tune) + ripple * np.sin(4 * np.pi * phase)
    vtune_v += kick * np.where(time > t_supply, np.exp(-(time - t_supply) / 1e-9), 0.0)
    band = np.full_like(time, float(code))
    with open(path, "w") as handle:
        handle.write(" time            vco             v(vdd)          v(vtune)        code\n")
        for row in zip(time, vco, vdd_v, vtune_v, band):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


# KNOWN ANSWERS
@pytest.mark.parametrize("vdd, supply_step, supply_shift", [(1.8, 0.05, -8e6), (1.98, -0.05, 8e6)])
def test_pushing_and_tuning_gain(tmp_path, vdd, supply_step, supply_shift):
    code, figures, _ = run(synthetic(tmp_path / "pushing.txt", vdd=vdd, supply_step=supply_step,
                                     supply_shift=supply_shift))
    assert code == 0
    assert figures["pushing_mhz_per_v"] == pytest.approx(-160, rel=0.01)
    assert figures["tuning_gain_mhz_per_v"] == pytest.approx(120, rel=0.01)
    assert figures["pushing_over_tuning"] == pytest.approx(-4 / 3, rel=0.02)
    assert figures["f_vco_before_ghz"] == pytest.approx(4.85, rel=1e-6)
    assert figures["vdd_after_v"] == pytest.approx(vdd + supply_step, abs=1e-4)
    assert figures["vtune_after_v"] - figures["vtune_before_v"] == pytest.approx(0.02, abs=1e-4)
    assert figures["code"] == 8
    assert figures["settling_mhz"] < 0.05


@pytest.mark.parametrize("kick", [0.07, -0.07])
def test_ripple_and_kick_on_vtune(tmp_path, kick):
    code, figures, _ = run(synthetic(tmp_path / "pushing.txt", ripple=0.05, kick=kick))
    assert code == 0
    assert figures["pushing_mhz_per_v"] == pytest.approx(-160, rel=0.01)
    assert figures["tuning_gain_mhz_per_v"] == pytest.approx(120, rel=0.01)


def test_unsettled_plateau_shows(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "pushing.txt", settle_tau=30e-9))
    assert code == 0
    assert figures["settling_mhz"] > 0.1


def test_table(tmp_path):
    record = synthetic(tmp_path / "pushing.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), "--table", f"tt={record}"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "| tt | 8 | 1.800 / 1.850 | 4.8500 / 4.8420 | -160.0 | 120.0 | -1.33 |" in result.stdout


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.txt")
    assert code != 0 and not figures and "cannot read" in stderr


@pytest.mark.parametrize("case", ["pushing_garbled.txt", "pushing_no_vtune.txt"])
def test_garbled_input_fails(case):
    code, figures, _ = run(CASES / case)
    assert code != 0 and not figures


def test_flat_supply_fails(tmp_path):
    code, figures, stderr = run(synthetic(tmp_path / "pushing.txt", supply_step=0.0))
    assert code != 0 and not figures and "vdd has no step" in stderr


def test_tune_before_supply_fails(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "pushing.txt", t_supply=160e-9, t_tune=100e-9))
    assert code != 0 and not figures


def test_stopped_vco_fails(tmp_path):
    code, figures, _ = run(synthetic(tmp_path / "pushing.txt", swing=0.0))
    assert code != 0 and not figures
