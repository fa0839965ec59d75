import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import thin_stress  # noqa: E402

CASE = REPO / "tests" / "cases" / "thin_stress"
NODES = ("in", "slp", "out", "vb", "xdut.vh")


def write_case(folder, levels, names=None):
    """The case's deck and cells, and a wave file holding each node at its level for 30 points,
    with any node overridden at the middle point by levels' (node, volts) of a spike."""
    for name in ("cells.spice", "run.sp"):
        (folder / name).write_text((CASE / name).read_text())
    base, spikes = levels
    names = names or ["time", *NODES]
    lines = [" ".join(names)]
    for index in range(30):
        values = [index * 1e-9]
        for name in names[1:]:
            value = base.get(name, 0.0)
            if index == 15 and name in spikes:
                value = spikes[name]
            values.append(value)
        lines.append(" ".join(f"{value:.9e}" for value in values))
    (folder / "stress.txt").write_text("\n".join(lines) + "\n")
    return folder


QUIET = {"in": 0.0, "slp": 3.3, "out": 1.3, "vb": 1.3, "xdut.vh": 1.3}


def test_every_thin_device_below_the_subcircuits_is_found(tmp_path):
    subckts = thin_stress.read_subckts((CASE / "cells.spice").read_text())
    devices = thin_stress.flatten(thin_stress.top_instances((CASE / "run.sp").read_text(), subckts), subckts)
    found = {path: terminals for path, _, terminals in devices}
    assert found["xdut.xl.xmp"] == ["out", "in", "xdut.vh", "xdut.vh"]
    assert found["xdut.xl.xmn"] == ["out", "in", "0", "0"]
    assert found["xdut.xmh"] == ["vb", "slp", "xdut.vh", "0"]


@pytest.mark.parametrize("spike, over", [(1.79, False), (1.81, True)])
def test_planted_case_just_inside_and_past_the_limit(tmp_path, spike, over):
    write_case(tmp_path, (QUIET, {"xdut.vh": spike}))
    volts, path, pair, _ = thin_stress.measure_folder(tmp_path, "stress.txt")
    assert volts == pytest.approx(spike)
    assert path == "xdut.xl.xmp" and set(pair) <= set("dgsb")
    assert (volts > thin_stress.LIMIT_V) == over
    assert ("OVER" in thin_stress.report((volts, path, pair, 15.0))[0]) == over


def test_thick_device_stress_is_not_counted(tmp_path):
    # SLEEP_B at 3.3 V against VH at 0 V is 3.3 V across the thick header only.
    write_case(tmp_path, ({**QUIET, "xdut.vh": 0.0, "out": 0.0}, {}))
    volts, path, _, _ = thin_stress.measure_folder(tmp_path, "stress.txt")
    assert volts == pytest.approx(0.0) and path != "xdut.xmh"


@pytest.mark.parametrize("spikes, worst", [({"out": 1.6, "in": 1.6, "xdut.vh": 1.6}, "xdut.xl.xmn"),
                                           ({"xdut.vh": 1.7}, "xdut.xl.xmp")])
def test_worst_device_wins_either_way(tmp_path, spikes, worst):
    # The inverter's NMOS alone sees its drain and gate against VSS, its PMOS alone sees VH.
    write_case(tmp_path, ({**QUIET, "out": 0.0, "xdut.vh": 0.0}, spikes))
    volts, path, _, _ = thin_stress.measure_folder(tmp_path, "stress.txt")
    assert path == worst
    assert volts == pytest.approx(max(spikes.values()))


def test_missing_node_waveform_fails(tmp_path):
    write_case(tmp_path, (QUIET, {}), names=["time", "in", "slp", "out", "vb"])
    with pytest.raises(thin_stress.StressError, match="no waveform of its node xdut.vh"):
        thin_stress.measure_folder(tmp_path, "stress.txt")


def test_missing_or_garbled_file_fails(tmp_path):
    write_case(tmp_path, (QUIET, {}))
    with pytest.raises(thin_stress.StressError, match="no such file"):
        thin_stress.measure_folder(tmp_path, "absent.txt")
    path = tmp_path / "stress.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + ["1e-9 0.0 3.3 garbled 1.3 1.3"] + lines[6:]) + "\n")
    with pytest.raises(thin_stress.StressError, match="not a number"):
        thin_stress.measure_folder(tmp_path, "stress.txt")
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(thin_stress.StressError, match="cells.spice: no such file"):
        thin_stress.measure_folder(tmp_path, "stress.txt")


def test_netlist_faults_fail():
    with pytest.raises(thin_stress.StressError, match="never closed"):
        thin_stress.read_subckts(".subckt a x\nXM x x x x sky130_fd_pr__nfet_01v8 L=1 W=1\n")
    subckts = thin_stress.read_subckts((CASE / "cells.spice").read_text())
    with pytest.raises(thin_stress.StressError, match="nodes for the 5 ports"):
        thin_stress.flatten([["xdut", "a", "b", "top"]], subckts)
    with pytest.raises(thin_stress.StressError, match="places no cell"):
        thin_stress.top_instances("* empty deck\nV1 a 0 1\n", subckts)
