import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "calibrate" / "cosim_presets.sp"


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"no {name} in the ngspice log"
    return float(match.group(1))


def test_presets_reach_the_logic_through_d_cosim(tmp_path):
    # ngspice lower-cases the d_cosim path, so the logic goes in a lower-case folder.
    folder = tmp_path / "run"
    folder.mkdir()
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "chain.vvp"),
                    str(ROOT / "bench" / "calibrate_chain_cosim.sv"), str(ROOT / "bench" / "calibrate_chain.sv"),
                    str(ROOT / "rtl" / "ocalock_ctrl.sv")], check=True)
    wrapper = (ROOT / "bench" / "calibrate_ctrl.spice").read_text()
    assert '"$ROOT/build/calibrate/calibrate_chain.vvp"' in wrapper
    (folder / "calibrate_ctrl.spice").write_text(
        wrapper.replace('"$ROOT/build/calibrate/calibrate_chain.vvp"', f'"{folder / "chain.vvp"}"'))
    # the wrapper includes the product's pin buffers from ../spice
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "ocalock_ctrl_pins.spice", tmp_path / "spice")
    shutil.copy(DECK, folder / "deck.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert re.search(r"chain preset code 8 step_bit 0100 count_below 947 count_above 1234 at", log), log[-2000:]

    # band 8 from reset, then the preset trial 8 | 4
    assert figure(log, "band3") > 1.5 and figure(log, "band2_early") < 0.3
    bits = [figure(log, name) > 0.9 for name in ("band2", "band1", "band0")]
    assert bits == [True, False, False]
