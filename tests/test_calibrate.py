import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import calibrate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "calibrate"
CHAIN_PARAMS = ROOT / "tests" / "cases" / "calibrate_chain"   # the parameter set the model path was recorded on


def log(window):
    # Read as bytes, because text mode would turn the carriage returns into newlines.
    return (CASES / f"window_{window}.txt").read_bytes().decode()


def rows():
    return calibrate.read_path(CASES / "path.txt")


def results(texts=None):
    texts = texts or {}
    return {window: calibrate.parse_run(texts.get(window, log(window)), window) for window in range(4)}


# The model's continuous search at 2440 MHz, tt, as calibrate_chain.model_path gives it
MODEL = [{"trial": 8, "count": 949, "code": 8, "step_bit": 4, "count_below": 949, "count_above": 0},
         {"trial": 12, "count": 983, "code": 8, "step_bit": 2, "count_below": 949, "count_above": 983},
         {"trial": 10, "count": 966, "code": 8, "step_bit": 1, "count_below": 949, "count_above": 966},
         {"trial": 9, "count": 956, "code": 8, "step_bit": 0, "count_below": 949, "count_above": 956}]


def write_path(folder, text):
    path = folder / "path.txt"
    path.write_text(text)
    return path


# PATH TABLE
def test_path_gives_each_window_its_presets():
    path = rows()
    assert path[0] == {"preset_en": 0, "code": 0, "step_bit": 8, "count_below": 0, "count_above": 0}
    assert path[2] == {"preset_en": 1, "code": 8, "step_bit": 2, "count_below": 947, "count_above": 982}
    assert [path[window]["step_bit"] for window in range(4)] == [8, 4, 2, 1]


@pytest.mark.parametrize("old, new, message", [
    ("2 1 8 2 947 982", "2 1 8 2 947", "six whole numbers"),
    ("2 1 8 2 947 982", "2 1 8 2 947 9.5", "six whole numbers"),
    ("2 1 8 2 947 982\n", "", "needs windows 0 to 3"),
    ("3 1 8 1 947 964", "2 1 8 1 947 964", "given twice"),
    ("1 1 8 4 947 0", "1 1 8 2 947 0", "window 1 trials bit 2"),
    ("1 1 8 4 947 0", "1 0 8 4 947 0", "only window 0 runs from reset"),
    ("0 0 0 8 0 0", "0 0 0 8 947 0", "reset values"),
    ("2 1 8 2 947 982", "2 1 8 2 947 2048", "out of range"),
])
def test_bad_path_fails(tmp_path, old, new, message):
    text = (CASES / "path.txt").read_text()
    assert old in text
    with pytest.raises(calibrate.CalibrationError, match=message):
        calibrate.read_path(write_path(tmp_path, text.replace(old, new)))


def test_missing_path_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="cannot read"):
        calibrate.read_path(tmp_path / "absent.txt")


# RUN LOGS
def test_known_log_gives_registers_count_and_figures():
    result = calibrate.parse_run(log(1), 1)
    assert result["presets"] == {"code": 8, "step_bit": 4, "count_below": 947, "count_above": 0}
    assert result["after"] == {"code": 8, "step_bit": 2, "count_below": 947, "count_above": 982}
    assert result["count"] == 982
    assert result["figures"] == {"trial_code": 12, "f_vco_ghz": 5.02784}
    assert result["done"] is None


def test_last_window_gives_the_search_result():
    result = calibrate.parse_run(log(3), 3)
    assert result["done"] == 9 and result["count"] == 955
    assert result["figures"]["ready_us"] == 3.47121 and result["figures"]["final_code"] == 9
    assert result["figures"]["f_lo_mhz"] == 2444.8 and result["figures"]["lo_over_8_clk_ppm"] == 0.6


def test_carriage_returns_split_lines():
    assert "\rchain step code 8" in log(0)
    assert calibrate.parse_run(log(0), 0)["count"] == 947


def test_missing_step_line_fails():
    text = "\n".join(line for line in log(2).replace("\r", "\n").splitlines() if "chain step" not in line)
    with pytest.raises(calibrate.CalibrationError, match="window 2: the step never ended"):
        calibrate.parse_run(text, 2)


@pytest.mark.parametrize("window, name", [(0, "f_vco_ghz"), (1, "trial_code"), (3, "ready_us"),
                                          (3, "lo_over_8_clk_ppm")])
def test_missing_figure_fails(window, name):
    text = "\n".join(line for line in log(window).splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(calibrate.CalibrationError, match=f"no {name}"):
        calibrate.parse_run(text, window)


@pytest.mark.parametrize("line", ["f_vco_ghz = 4.93x", "f_vco_ghz = 4.9.3", "f_vco_ghz = -"])
def test_garbled_figure_fails(line):
    with pytest.raises(calibrate.CalibrationError, match="unreadable figure"):
        calibrate.parse_run(log(2).replace("f_vco_ghz = 4.93568", line), 2)


def test_failed_measurement_reads_as_missing():
    # ngspice echoes an empty value when the measurement behind it failed.
    with pytest.raises(calibrate.CalibrationError, match="no f_vco_ghz"):
        calibrate.parse_run(log(2).replace("f_vco_ghz = 4.93568", "f_vco_ghz = "), 2)


def test_preset_line_in_a_window_from_reset_fails():
    with pytest.raises(calibrate.CalibrationError, match="1 preset lines"):
        calibrate.parse_run(log(1), 0)


def test_last_window_without_its_end_fails():
    with pytest.raises(calibrate.CalibrationError, match="did not end once"):
        calibrate.parse_run(log(3).replace("chain done code 9 at 3488.475 ns\n", ""), 3)


# CHAIN
def test_chain_that_holds_has_no_breaks():
    assert calibrate.check_chain(rows(), results()) == []


def test_count_above_one_off_breaks_the_chain():
    text = log(1).replace("count_above 982 count 982", "count_above 983 count 983")
    breaks = calibrate.check_chain(rows(), results({1: text}))
    assert breaks == ["window 1 ended with count_above 983, window 2 preset 982"]


def test_preset_that_did_not_take_breaks_the_chain():
    # The wrapper printed its preset, but count_below kept its reset value.
    text = log(2).replace("count_below 947 count_above 964 count 964", "count_below 0 count_above 964 count 964")
    breaks = calibrate.check_chain(rows(), results({2: text}))
    assert len(breaks) == 2
    assert breaks[0].startswith("window 2 ended with {'code': 8, 'step_bit': 1, 'count_below': 0,")
    assert breaks[1] == "window 2 ended with count_below 0, window 3 preset 947"


def test_final_code_other_than_the_decision_breaks_the_chain():
    text = log(3).replace("chain done code 9", "chain done code 8")
    assert calibrate.check_chain(rows(), results({3: text})) == ["the search ended on code 8, its registers give 9"]


@pytest.mark.parametrize("code, below, above, final", [
    (8, 947, 955, 9),       # sum 1902 at most 1906.25: the code above is nearer
    (8, 950, 957, 8),       # sum 1907 above it
    (0, 890, 896, 1),       # 3 x 896 - 890 = 1798 at most 1906.25
    (0, 600, 900, 0),       # 2100 above it
    (0, 2000, 600, 1),      # negative
    (15, 1000, 0, 15),
])
def test_final_code_follows_the_decision(code, below, above, final):
    after = {"code": code, "step_bit": 0, "count_below": below, "count_above": above}
    assert calibrate.expected_final(after) == final


def test_preset_other_than_the_path_breaks_the_chain():
    text = log(3).replace("count_above 964 at 51.063", "count_above 965 at 51.063")
    breaks = calibrate.check_chain(rows(), results({3: text}))
    assert len(breaks) == 1 and breaks[0].startswith("window 3 preset")


# DECISIONS
def test_kept_and_rejected_steps_have_positive_margins():
    path, runs = rows(), results()
    assert calibrate.decision(0, path, runs[0]) == (8, True, pytest.approx(6.125))
    assert calibrate.decision(1, path, runs[1]) == (12, False, pytest.approx(28.875))


def test_swapped_counts_give_negative_margins():
    # Window 0 keeps code 8 with window 1's count, and window 1 rejects code 12 with window 0's.
    path = rows()
    kept = calibrate.parse_run(log(0).replace("count_above 0 count 947", "count_above 0 count 982"), 0)
    rejected = calibrate.parse_run(log(1).replace("count_above 982 count 982", "count_above 982 count 947"), 1)
    assert calibrate.decision(0, path, kept) == (8, True, pytest.approx(-28.875))
    assert calibrate.decision(1, path, rejected) == (12, False, pytest.approx(-6.125))


# RECORD
def test_record_of_a_chain_that_holds():
    text = calibrate.record(rows(), results(), [], MODEL)
    assert "| 0 | 8 | 947 | kept | 6.125 | 4.84864 | 8, 949 |" in text
    assert "| 3 | 9 | 955 | rejected | 1.875 | 4.88960 | 9, 956 |" in text
    assert "- final code 9 (band read 9 after ready)" in text
    assert "counts 947 + 955 = 1902 against 1906.25, margin 4.250 counts" in text
    assert "- step error 0.52 of a count; every decision is further from its threshold" in text
    assert "- search time 13.3150 us from enable" in text
    assert text.rstrip().endswith("- chain held")


def test_record_names_the_breaks():
    text = calibrate.record(rows(), results(), ["window 1 ended with count_above 983, window 2 preset 982"], MODEL)
    assert text.rstrip().endswith("- chain broken: window 1 ended with count_above 983, window 2 preset 982")


def test_decision_closer_than_the_step_error_is_named():
    # 953 edges keep code 9 by 0.125 of a count, less than the 0.52 that the step may read low.
    kept = log(3).replace("chain step code 8 step_bit 0000 count_below 947 count_above 955 count 955",
                          "chain step code 9 step_bit 0000 count_below 953 count_above 964 count 953")
    record = calibrate.record(rows(), results({3: kept}), [], MODEL)
    assert "| 3 | 9 | 953 | kept | 0.125 |" in record
    assert "to be run again at a finer step: window 3" in record


def test_band_other_than_the_trial_fails():
    with pytest.raises(calibrate.CalibrationError, match="the band read 11, the trial is code 10"):
        calibrate.record(rows(), results({2: log(2).replace("trial_code = 10", "trial_code = 11")}), [], MODEL)


# COMMAND LINE
def test_runs_already_in_the_folder_are_read(tmp_path, capsys):
    for window in range(4):
        folder = tmp_path / f"window_{window}" / "spec" / "calibrate" / f"tt_window_{window}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_bytes(log(window).encode())
    assert calibrate.main([str(CASES / "path.txt"), "--out", str(tmp_path), "--no-run", "--params",
                           str(CHAIN_PARAMS)]) == 0
    text = capsys.readouterr().out
    assert (tmp_path / "record.md").read_text() == text
    assert "| 1 | 12 | 982 | rejected | 28.875 | 5.02784 | 12, 983 |" in text


def test_windows_are_read_from_two_folders(tmp_path, capsys):
    for window in range(4):
        base = tmp_path / ("second" if window >= 2 else "first")
        folder = base / f"window_{window}" / "spec" / "calibrate" / f"tt_window_{window}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_bytes(log(window).encode())
    assert calibrate.main([str(CASES / "path.txt"), "--out", str(tmp_path / "second"), "--windows", "2,3",
                           "--others", str(tmp_path / "first"), "--no-run"]) == 0
    assert "- chain held" in capsys.readouterr().out
    assert calibrate.main([str(CASES / "path.txt"), "--out", str(tmp_path / "second"), "--no-run"]) == 1
    assert "window 0: expected one run log" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert calibrate.main([str(CASES / "path.txt"), "--out", str(tmp_path), "--no-run"]) == 1
    assert "window 0: expected one run log" in capsys.readouterr().err


def test_model_path_runs_in_a_folder_given_relative(tmp_path, monkeypatch):
    # make calibrate names its folder relative to the project
    monkeypatch.chdir(tmp_path)
    Path("model").mkdir()
    assert calibrate.model_path(Path("model"), CHAIN_PARAMS) == MODEL
