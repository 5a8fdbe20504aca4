import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lockedges  # noqa: E402
import model_bench  # noqa: E402
import lockmeas  # noqa: E402

F_VCO = 4.9e9
STOP = 150e-9
DETUNE_MAX = 0.12e-12


def record(path, *, slip_at=None, slip_rate=0.1, unlocked=False, step=4e-12):
    """Locked divider whose LO phase runs away at slip_at, while the bench detuning ramps."""
    time = np.arange(0.0, STOP, step)
    vco = 0.6 * np.sin(2 * np.pi * F_VCO * time)
    offset = np.zeros_like(time)
    if unlocked:
        offset += 0.01 * F_VCO / 2 * time
    if slip_at is not None:
        offset += np.clip(time - slip_at, 0.0, None) * slip_rate * F_VCO / 2
    lo = 0.7 * np.sin(2 * np.pi * (F_VCO / 2 * time + offset) + 0.3)
    detune = np.interp(time, [0.0, lockedges.RAMP_START, STOP], [0.0, 0.0, DETUNE_MAX * 1e12])
    with open(path, "w") as handle:
        handle.write("time vco lo detune_pf\n")
        np.savetxt(handle, np.column_stack([time, vco, lo, detune]), fmt="%.9e")
    return path


def expected(slip_at, slip_rate, tank):
    t_detect = slip_at + lockedges.SLIP_CYCLES / (slip_rate * F_VCO / 2)
    detune = DETUNE_MAX * (t_detect - lockedges.RAMP_START) / (STOP - lockedges.RAMP_START)
    f_tank = F_VCO if tank == "vco" else F_VCO / 2
    c_tank = 1 / ((2 * math.pi * f_tank) ** 2 * lockedges.COIL_H[tank])
    ratio = math.sqrt(c_tank / (c_tank + detune))
    return (1 / ratio - 1) * 100 if tank == "vco" else (1 - ratio) * 100


@pytest.mark.parametrize("tank", ["vco", "ilfd"])
def test_edge_at_known_detuning(tmp_path, tank):
    time, columns = lockedges.read_record(record(tmp_path / "r.txt", slip_at=100e-9))
    percent, beyond = lockedges.lock_edge(time, columns, tank)
    assert not beyond
    assert percent == pytest.approx(expected(100e-9, 0.1, tank), abs=0.03)
    # about 0.065 pF on 1.055 pF
    assert 2.2 < percent < 3.5


def test_later_slip_gives_larger_edge(tmp_path):
    early = lockedges.lock_edge(*lockedges.read_record(record(tmp_path / "a.txt", slip_at=80e-9)), "ilfd")[0]
    late = lockedges.lock_edge(*lockedges.read_record(record(tmp_path / "b.txt", slip_at=120e-9)), "ilfd")[0]
    assert late > early + 1.5


def test_no_slip_reports_lower_bound(tmp_path):
    time, columns = lockedges.read_record(record(tmp_path / "r.txt"))
    percent, beyond = lockedges.lock_edge(time, columns, "vco")
    assert beyond
    assert percent > 5.0


def test_unlocked_operating_point_fails(tmp_path):
    time, columns = lockedges.read_record(record(tmp_path / "r.txt", unlocked=True))
    with pytest.raises(lockmeas.MeasureError, match="not locked"):
        lockedges.lock_edge(time, columns, "vco")


@pytest.mark.parametrize("below, above", [(0.9, 2.1), (2.1, 0.9)])
def test_margin_is_the_nearer_edge(below, above):
    edges = {("fast", 8, "high", "ilfd"): (below, False), ("fast", 8, "high", "vco"): (above, False)}
    [(code, corner, end, low, high, margin)] = lockedges.margins(edges)
    assert (code, corner, end) == (8, "fast", "high")
    assert (low[0], high[0]) == (below, above)
    assert margin == 0.9
    assert f"| 8 | fast | high | {below:.2f} | {above:.2f} | 0.90 |" in lockedges.format_table(lockedges.margins(edges))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time vco lo detune_pf\n1e-12 0.1 x 0\n" * 200)
    with pytest.raises(lockmeas.MeasureError):
        lockedges.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(lockmeas.MeasureError):
        lockedges.read_record(tmp_path / "none.txt")


def test_missing_netlists_fail(tmp_path, capsys):
    assert lockedges.main(["--cells", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_corner_header_follows_the_corner():
    corners = lockedges.read_corners(ROOT / "signoff" / "ocalock.limits.toml")
    header = lockedges.corner_header(corners["slow"], "/pdk")
    assert "parameters_fet_ss.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -40" in header and ".param vdd=1.62" in header


def test_missing_extractions_fail(tmp_path, capsys):
    assert lockedges.main(["--pex", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "vco_core" in error and "ilfd" in error
    assert "bias" not in error


def test_written_table_names_its_run_for_the_model_bench(tmp_path):
    edges = {(corner, code, end, tank): (2.0 + 0.1 * code, False)
             for corner in ("tt", "slow", "fast") for code in (0, 8, 15)
             for end in ("low", "high") for tank in ("vco", "ilfd")}
    path = tmp_path / "table.md"
    lockedges.write_table(path, lockedges.format_table(lockedges.margins(edges)), "commit 0123abc")
    assert model_bench.edges_source(path) == "make lockedges on commit 0123abc"
    assert model_bench.read_lock_edges(path, "slow")[(15, "high")] == (3.5, 3.5)
