import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import supply_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply"
ENVIRONMENT = {"PDK_ROOT": "/kit"}


def test_project_includes_are_inlined_and_roots_filled():
    lines = supply_bench.expand(CASES / "top.sp", ENVIRONMENT)
    assert lines[0] == "* expand probe"
    assert f'sim_args=["{ROOT}/build/logic/probe.vvp"]' in lines[1]
    assert lines[2] == ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert "r1 a 0 1k" in lines


def test_include_loop_fails():
    with pytest.raises(supply_bench.BenchError, match="includes itself"):
        supply_bench.expand(CASES / "loop.sp", ENVIRONMENT)


def test_missing_deck_fails():
    with pytest.raises(supply_bench.BenchError, match="cannot read"):
        supply_bench.expand(CASES / "absent.sp", ENVIRONMENT)


def test_figures_are_read_by_name():
    text = "idd_macro_ma = 12.5\nnote: x = y\nidd_logic_ma = -3e-2\ngarbage = abc\n"
    assert supply_bench.figures_of(text) == {"idd_macro_ma": 12.5, "idd_logic_ma": -0.03}


def test_unset_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "supply_bench.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr and "idd_ma" not in result.stdout


def test_cosim_files_are_linked_under_lower_case_names(tmp_path):
    logic = tmp_path / "Build With Capitals"
    logic.mkdir()
    (logic / "Logic.vvp").write_text("#! vvp\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = ["* probe", f'.model ctrl d_cosim simulation="ivlng" sim_args=["{logic}/Logic.vvp"] delay=1p', "r1 a 0 1k"]
    out = supply_bench.localise_cosim(lines, run)
    assert out[1] == '.model ctrl d_cosim simulation="ivlng" sim_args=["./cosim0.vvp"] delay=1p'
    assert out[0] == lines[0] and out[2] == lines[2]
    assert (run / "cosim0.vvp").resolve() == (logic / "Logic.vvp").resolve()
    assert out[1] == out[1].lower()


def test_missing_cosim_file_fails(tmp_path):
    lines = [f'.model ctrl d_cosim simulation="ivlng" sim_args=["{tmp_path}/absent.vvp"]']
    with pytest.raises(supply_bench.BenchError, match="no co-simulation file"):
        supply_bench.localise_cosim(lines, tmp_path)


def test_a_logic_that_never_loaded_is_a_failure():
    log = ("Instance: a.xdut.xctrl.actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 21/0.\n"
           "idd_macro_ma = 0.326\n")
    assert "input counts: 21/0" in supply_bench.cosim_failure(log)
    assert "Unable to open" in supply_bench.cosim_failure("/work/x.vvp: Unable to open input file.\n")
    assert supply_bench.cosim_failure("idd_macro_ma = 12.47\n") is None
