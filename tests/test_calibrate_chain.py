import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import calibrate_chain  # noqa: E402

SCRIPT = ROOT / "scripts" / "calibrate_chain.py"
CASES = ROOT / "tests" / "cases" / "calibrate_chain"
FAULT = ROOT / "tests" / "faults" / "chain_count_below_unset.patch"


def known_log():
    return (CASES / "tt_2438_2440.txt").read_text()


def run_script(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--first-mhz", "2438",
                           "--last-mhz", "2440", "--out", str(folder), "--params", str(CASES), *options],
                          capture_output=True, text=True, timeout=120)


# KNOWN LOGS
def test_figures_and_path_are_read_from_a_known_log():
    figures, breaks, path = calibrate_chain.read_log(known_log(), 2438, 2440)
    assert figures == {"chain_band_mismatches": 0, "chain_clear_mismatches": 0, "chain_count_differences": 7, "chain_count_max_difference": 1,
                       "chain_same_trial_max_difference": 1, "chain_trial_mismatches": 0,
                       "chain_preset_mismatches": 0}
    assert breaks == []
    assert [step["trial"] for step in path] == [8, 12, 10, 9]
    assert [step["count"] for step in path] == [949, 983, 966, 956]
    assert path[3] == {"trial": 9, "count": 956, "code": 8, "step_bit": 0, "count_below": 949, "count_above": 956}


def test_band_mismatches_are_read_from_a_known_log():
    figures, breaks, path = calibrate_chain.read_log((CASES / "tt_2416_2418.txt").read_text(), 2416, 2418)
    assert figures["chain_band_mismatches"] == 2 and figures["chain_count_differences"] == 11
    assert figures["chain_clear_mismatches"] == 0
    assert breaks == [] and path is None
    bands = calibrate_chain.targets_of((CASES / "tt_2416_2418.txt").read_text(), 2416, 2418)
    assert bands == {2416: (7, 7), 2417: (7, 8), 2418: (8, 7)}


def test_trials_that_part_are_read_from_a_known_log():
    # At 2428 MHz the first window keeps code 8 with one edge fewer, and the
    # chained search goes on through codes 12, 10 and 9 instead of 4, 6 and 7.
    figures, _, _ = calibrate_chain.read_log((CASES / "tt_2428_2428.txt").read_text(), 2428, 2428)
    assert figures["chain_trial_mismatches"] == 3 and figures["chain_count_max_difference"] == 66
    assert figures["chain_same_trial_max_difference"] == 1 and figures["chain_band_mismatches"] == 0


# BROKEN LOGS
@pytest.mark.parametrize("name", calibrate_chain.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in known_log().splitlines() if not line.startswith(name))
    with pytest.raises(calibrate_chain.BenchError, match=f"no {name}"):
        calibrate_chain.read_log(text, 2438, 2440)


@pytest.mark.parametrize("line", ["chain_band_mismatches = 3x", "chain_band_mismatches =",
                                  "chain_band_mismatches = -1", "chain_band_mismatches = 2.5",
                                  "chain_band_mismatches: 3"])
def test_garbled_figure_fails(line):
    text = known_log().replace("chain_band_mismatches = 0", line)
    with pytest.raises(calibrate_chain.BenchError, match="cannot read"):
        calibrate_chain.read_log(text, 2438, 2440)


def test_repeated_figure_fails():
    text = known_log().replace("chain_count_differences = 7", "chain_count_differences = 7\nchain_count_differences = 0")
    with pytest.raises(calibrate_chain.BenchError, match="2 times"):
        calibrate_chain.read_log(text, 2438, 2440)


def test_figure_that_disagrees_with_the_target_lines_fails():
    text = known_log().replace("target 2439 continuous band 9 chained band 9", "target 2439 continuous band 9 chained band 8")
    with pytest.raises(calibrate_chain.BenchError, match="differ in band"):
        calibrate_chain.read_log(text, 2438, 2440)


def test_more_clear_mismatches_than_band_mismatches_fails():
    text = known_log().replace("chain_clear_mismatches = 0", "chain_clear_mismatches = 1")
    with pytest.raises(calibrate_chain.BenchError, match="more than the 0 band mismatches"):
        calibrate_chain.read_log(text, 2438, 2440)


def test_missing_target_fails():
    text = known_log().replace("target 2439 continuous band 9 chained band 9\n", "")
    with pytest.raises(calibrate_chain.BenchError, match="target lines"):
        calibrate_chain.read_log(text, 2438, 2440)


@pytest.mark.parametrize("step, message", [(3, "3 steps"), (2, "out of order")])
def test_missing_path_step_fails(step, message):
    text = "\n".join(line for line in known_log().splitlines() if not line.startswith(f"continuous 2440 step {step}"))
    with pytest.raises(calibrate_chain.BenchError, match=message):
        calibrate_chain.read_log(text, 2438, 2440)


def test_bench_stopped_early_fails():
    text = known_log().replace("$finish called", "")
    with pytest.raises(calibrate_chain.BenchError, match=r"\$finish"):
        calibrate_chain.read_log(text, 2438, 2440)


def test_preset_printed_with_other_values_breaks():
    text = known_log().replace("chain preset code 8 step_bit 0010 count_below 949 count_above 982",
                               "chain preset code 8 step_bit 0010 count_below 949 count_above 981", 1)
    _, breaks, _ = calibrate_chain.read_log(text, 2438, 2440)
    assert len(breaks) == 1 and "count_above 981" in breaks[0] and "drive 2438 MHz window 2" in breaks[0]


def test_preset_never_printed_breaks():
    lines = known_log().splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("chain preset"))
    _, breaks, _ = calibrate_chain.read_log("\n".join(lines[:first] + lines[first + 1:]), 2438, 2440)
    assert len(breaks) == 1 and breaks[0].startswith("no wrapper preset line after 'drive 2438 MHz window 1")


# BENCH
def test_bench_holds_at_tt(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("tt (1.8 V): chain_band_mismatches = 0,")
    _, _, path = calibrate_chain.read_log((tmp_path / "tt.log").read_text(), 2438, 2440)
    assert [step["code"] for step in path] == [8, 8, 8, 8]


def test_band_mismatch_at_the_count_resolution_passes(tmp_path):
    # At 2417 and 2418 MHz the nearer-code sums lie within 2 counts of twice the
    # threshold, and a chained window counts one edge more or less.
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--first-mhz", "2416",
                             "--last-mhz", "2418", "--out", str(tmp_path), "--params", str(CASES)],
                            capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert "chain_band_mismatches = 2, chain_clear_mismatches = 0," in result.stdout
    assert result.stderr.count("a continuous decision within a count's resolution") == 2


def test_wrapper_with_count_below_unset_gives_clear_band_mismatches(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "bench").mkdir(parents=True)
    shutil.copy(ROOT / "bench" / "calibrate_chain.sv", copy / "bench")
    subprocess.run(["patch", "-p1", "--forward", "--quiet", "-d", str(copy), "-i", str(FAULT)], check=True)
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--first-mhz", "2433",
                             "--last-mhz", "2435", "--out", str(tmp_path / "run"), "--params", str(CASES),
                             "--wrapper", str(copy / "bench" / "calibrate_chain.sv")], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 1
    assert "chain_band_mismatches = 3, chain_clear_mismatches = 3," in result.stdout
    assert "chain_preset_mismatches = 3," in result.stdout
    assert "tt: BAND 2434 MHz: continuous band 8 from counts 948 and 957, chained band 9 from counts 0 and 956, " \
        "every decision clear" in result.stderr


def test_missing_wrapper_fails(tmp_path):
    result = run_script(tmp_path, "--wrapper", str(tmp_path / "absent.sv"))
    assert result.returncode == 1 and "missing" in result.stderr and result.stdout == ""


def test_unknown_corner_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt,ss", "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "unknown corner ss" in result.stderr and result.stdout == ""


def test_chain_holds_at_every_target_and_corner(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["tt", "slow", "fast"]
    assert all("chain_clear_mismatches = 0," in line and "chain_preset_mismatches = 0," in line for line in lines)


# LISTED MISS
# The plan asks for the chained band and counts to equal the continuous
# search's. They cannot at a target whose decision lies within one count of its
# threshold, because a fresh wake opens the window at another clk_count phase:
# on the parameter set in tests/cases, 7 targets at tt, 6 at slow and 3 at fast
# differed in band, none clear of that.
@pytest.mark.xfail(strict=True, reason="listed miss: chained and continuous bands differ at the count's resolution")
def test_chained_band_equals_the_continuous_band(tmp_path):
    run_script(tmp_path / "run")
    figures, _, _ = calibrate_chain.read_log((tmp_path / "run" / "tt.log").read_text(), 2438, 2440)
    assert figures["chain_band_mismatches"] == 0
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--first-mhz", "2416",
                             "--last-mhz", "2418", "--out", str(tmp_path / "edge"), "--params", str(CASES)],
                            capture_output=True, text=True, timeout=120)
    figures, _, _ = calibrate_chain.read_log((tmp_path / "edge" / "tt.log").read_text(), 2416, 2418)
    assert figures["chain_band_mismatches"] == 0
