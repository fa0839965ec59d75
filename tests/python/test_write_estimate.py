import csv
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "runs" / "write_estimate"))
import estimate  # noqa: E402

CASES = REPO / "tests" / "cases"


def signoff_figure(row, where):
    with open(REPO / "runs" / "write_signoff.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for entry in csv.DictReader(lines):
        if entry["row"] == row and entry["where"] == where:
            return float(entry["value"])
    raise AssertionError(f"runs/write_signoff.csv has no {row} at {where}")


def test_hand_estimate_against_the_signoff_write_time():
    # The extracted macro of this checkout, as the sign-off command extracts it.
    result = subprocess.run(["signoff", "extract", "signoff/birlk.toml", "birlk16x16"], cwd=REPO,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    _, estimated = estimate.worst(REPO / "build" / "extracted" / "birlk16x16.spice")
    simulated = signoff_figure("write_time", "typical temp=27 vboost=1.3 vdd=0.8")
    assert 0.5 < estimated / simulated < 2.0, (estimated, simulated)


def test_wiring_sums_every_capacitor_of_a_net():
    found = estimate.wiring_ff(CASES / "estimate_caps.spice")
    assert found["s0_0"] == pytest.approx(1.5)
    assert found["sb0_0"] == pytest.approx(2.5)
    assert found["wwlb0"] == pytest.approx(40.0)


def test_stages_by_hand():
    # 1 fF of wiring on each node, no extra wordline load beyond the keeper bench's own.
    wiring = {"s0_0": 1.0, "sb0_0": 1.0, "wwlb0": estimate.KEEPER_LOAD_FF - 16 * estimate.node_loads()[2]}
    amps = {"access": 4.0, "pulldown": 0.0, "release": 0.5, "keeper": 50.0}
    q, qb, _ = estimate.node_loads()
    found = estimate.estimate(wiring, amps, 0, 0)
    assert found["wordline_ns"] == pytest.approx(0.0, abs=1e-9)
    assert found["rise1_ns"] == pytest.approx((1.0 + q) * 0.72 / 4.0)
    assert found["fall1_ns"] == pytest.approx(found["rise1_ns"] / 2 + (1.0 + qb) * 0.72 / 0.5)
    assert found["write_ns"] == pytest.approx(estimate.KEEPER_NS + found["fall1_ns"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(estimate.EstimateError, match="no such file"):
        estimate.wiring_ff(tmp_path / "none.spice")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C1 s0_0 VSS onefF\n")
    with pytest.raises(estimate.EstimateError, match="no number"):
        estimate.wiring_ff(path)


def test_missing_node_fails():
    with pytest.raises(estimate.EstimateError, match="no capacitance on"):
        estimate.worst(CASES / "estimate_caps.spice")


def test_garbled_current_fails(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("access_ua at 0 V 4.7 at 0.72 V\n")
    with pytest.raises(estimate.EstimateError, match="unread line"):
        estimate.currents(path)
