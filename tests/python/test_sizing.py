import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import core, devices, layout, readpath, size_cell, spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"


# DEVICE SWEEP AGAINST AN OPERATING POINT

def operating_point(folder, device, width, length, vgs, vds, reverse, corner, temperature):
    polarity = spice.check_device(device)[0]
    sign = 1 if polarity == "n" else -1
    lines = [spice.header("operating point", corner), f".temp {temperature}",
             f"VD d 0 {sign * vds}", f"VG g 0 {sign * vgs}", f"VB b 0 {-sign * reverse}",
             spice.mos("dut", device, "d", "g", "0", "b", width, length)]
    deck = "\n".join(lines) + "\n" + spice.control(["op", "print i(vd) > op.txt"])
    spice.run_one(folder, deck)
    text = (Path(folder) / "op.txt").read_text()
    for line in text.splitlines():
        if line.strip().startswith("i(vd)"):
            return abs(float(line.split("=")[1]))
    raise AssertionError("no current in operating point output")


@pytest.mark.parametrize("device, width, length", [
    ("nfet_01v8", 0.42, 0.15),
    ("pfet_g5v0d10v5", 2.0, 0.5),
])
def test_sweep_matches_operating_point(device, width, length):
    results = devices.sweep(f"test_{device}", [(device, width, length)], corners=("ss",),
                            vds_list=(0.8,), reverse_list=(0.2,), temperatures=(-40,))
    assert len(results) == 1
    swept = results[0]
    index = int(round(0.6 / devices.VGS_STEP))
    assert swept["vgs"][index] == pytest.approx(0.6)
    direct = operating_point(spice.BUILD / f"test_{device}" / "op", device, width, length,
                             0.6, 0.8, 0.2, "ss", -40)
    assert direct > 0
    assert swept["id"][index] == pytest.approx(direct, rel=0.01)


# REFUSED NAMES AND SIZES

def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        spice.check_device("nokit")
    with pytest.raises(ValueError, match="nokit"):
        devices.sweep("test_nokit", [("nokit", 1.0, 1.0)])
    with pytest.raises(ValueError, match="nokit"):
        devices.parse_size("nokit:1/1")
    assert not (spice.BUILD / "test_nokit").exists()


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        spice.header("x", "nokit")


def test_size_without_model_bin_is_refused():
    with pytest.raises(ValueError, match="model bins"):
        spice.mos("x", "pfet_01v8_lvt", "d", "g", "s", "b", 1.0, 0.15)
    with pytest.raises(ValueError, match="model bins"):
        spice.mos("x", "nfet_01v8_lvt", "d", "g", "s", "b", 0.36, 0.15)
    assert "W=0.42 L=0.35" in spice.mos("x", "pfet_01v8_lvt", "d", "g", "s", "b", 0.42, 0.35)


def test_simulator_error_is_raised(tmp_path):
    deck = "* bad\nX1 d g s b nokit W=1 L=1\nV1 d 0 1\n" + spice.control(["op"])
    with pytest.raises(spice.SpiceError):
        spice.run_one(tmp_path / "bad", deck)


# PARSER

def test_table_reads_case():
    table = spice.read_table(CASES / "sweep_good.txt", ["v-sweep", "i(vmd0)"])
    assert list(table["v-sweep"]) == [0.0, 0.5, 1.0]
    assert table["i(vmd0)"][2] == pytest.approx(-3.0e-6)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short_row.txt", "sweep_empty.txt",
                                  "sweep_no_header.txt", "sweep_nan.txt", "absent.txt"])
def test_table_rejects_bad_output(name):
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / name)


def test_table_rejects_missing_column():
    with pytest.raises(spice.SpiceError, match="i\\(vmd1\\)"):
        spice.read_table(CASES / "sweep_good.txt", ["i(vmd1)"])


def test_sweep_reader_rejects_truncated_sweep(tmp_path):
    (tmp_path / "t27_vds0.8_vrb0.txt").write_text((CASES / "sweep_good.txt").read_text())
    files = [(27, 0.8, 0.0, "t27_vds0.8_vrb0.txt")]
    with pytest.raises(spice.SpiceError, match="sweep points"):
        devices.read_sweep(tmp_path, "tt", [("nfet_01v8", 0.42, 0.15)], files)


def test_sweep_reader_rejects_missing_file(tmp_path):
    files = [(27, 0.8, 0.0, "t27_vds0.8_vrb0.txt")]
    with pytest.raises(spice.SpiceError, match="missing"):
        devices.read_sweep(tmp_path, "tt", [("nfet_01v8", 0.42, 0.15)], files)


def test_crossing_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert spice.crossing(time, wave, 0.5, True) == pytest.approx(0.5)
    assert spice.crossing(time, wave, 0.5, False) == pytest.approx(2.5)
    assert spice.crossing(time, wave, 2.0, True) is None


# BUTTERFLY

def steep(vin, trip, vdd=0.5, gain=200.0):
    return np.clip(vdd / 2 - gain * (vin - trip), 0.0, vdd)


def test_snm_of_symmetric_cell():
    vin = np.linspace(0, 0.5, 501)
    margin = core.butterfly_snm(vin, steep(vin, 0.25), steep(vin, 0.25))
    assert margin == pytest.approx(0.25, abs=0.003)


@pytest.mark.parametrize("first, second", [(0.10, 0.20), (0.20, 0.10)])
def test_snm_takes_smaller_lobe_in_both_orders(first, second):
    vin = np.linspace(0, 0.5, 501)
    margin = core.butterfly_snm(vin, steep(vin, first), steep(vin, second))
    assert margin == pytest.approx(0.10, abs=0.003)


def test_snm_of_monostable_cell_is_zero():
    vin = np.linspace(0, 0.5, 501)
    flat = np.full_like(vin, 0.4)
    assert core.butterfly_snm(vin, flat, steep(vin, 0.25)) == 0.0


def test_snm_rejects_garbled_curve():
    vin = np.linspace(0, 0.5, 11)
    curve = steep(vin, 0.25)
    curve[3] = math.nan
    with pytest.raises(ValueError):
        core.butterfly_snm(vin, curve, steep(vin, 0.25))
    with pytest.raises(ValueError):
        core.butterfly_snm(vin, curve[:5], steep(vin, 0.25))


def test_zero_contour_finds_transfer_curve():
    vin = np.linspace(0, 0.5, 101)
    vout = np.linspace(0, 0.5, 101)
    target = 0.5 / (1 + np.exp((vin - 0.2) / 0.02))
    current = 1e-15 * np.sinh((vout[:, None] - target[None, :]) / 0.03)
    points_in, points_out = core.zero_contour(vin, vout, current)
    expected = 0.5 / (1 + np.exp((points_in - 0.2) / 0.02))
    assert np.max(np.abs(points_out - expected)) < 0.004


def test_zero_contour_rejects_bad_grid():
    vin = np.linspace(0, 0.5, 11)
    with pytest.raises(ValueError):
        core.zero_contour(vin, vin, np.ones((10, 11)))
    with pytest.raises(ValueError, match="sign"):
        core.zero_contour(vin, vin, np.ones((11, 11)))


def test_nested_sweep_shape_is_checked():
    table = spice.read_table(CASES / "hold_grid.txt")
    vin, vout, current = core.grid_from_table(table, "i(vm1_0)", 0.25)
    assert list(vin) == [0.0, 0.25, 0.5]
    assert list(vout) == [0.0, 0.25, 0.5]
    # rows run along VOUT, columns along VIN
    assert current[1, 2] == pytest.approx(5.0)
    assert current[2, 0] == pytest.approx(6.0)
    broken = {key: value[:-1] for key, value in table.items()}
    with pytest.raises(spice.SpiceError):
        core.grid_from_table(broken, "i(vm1_0)", 0.25)


# READ MEASUREMENT

def read_case(tmp_path, name):
    target = tmp_path / name
    target.mkdir()
    (target / "read.txt").write_text((CASES / f"{name}.txt").read_text())
    reads = [("a", 5.0, 105.0), ("b", 125.0, 225.0), ("a", 245.0, 345.0)]
    return readpath.measure(target, reads)


def test_read_measure_of_complete_reads(tmp_path):
    results = read_case(tmp_path, "read_good")
    assert [result["value"] for result in results] == [1, 0]
    assert all(result["complete"] for result in results)
    assert results[0]["access"] == pytest.approx(30.0, abs=0.05)
    assert results[1]["access"] == pytest.approx(20.0, abs=0.05)
    assert sum(results[0]["stages"].values()) == pytest.approx(30.0, abs=0.05)


def test_read_that_never_completes_reports_window(tmp_path):
    results = read_case(tmp_path, "read_stuck")
    assert not results[0]["complete"]
    assert results[0]["access"] == pytest.approx(100.0)


def test_read_measure_rejects_missing_output(tmp_path):
    with pytest.raises(spice.SpiceError):
        readpath.measure(tmp_path, [("a", 5.0, 105.0), ("b", 125.0, 225.0), ("a", 245.0, 345.0)])


# JUDGEMENT

def test_hold_limit_just_past():
    assert size_cell.hold_failures({("ss", -40, 0.7): 40.1}) == []
    assert size_cell.hold_failures({("ss", -40, 0.7): 39.9}) == [("ss", -40, 0.7)]
    assert size_cell.hold_failures({("ss", -40, 0.7): [41.0, 39.9]}) == [("ss", -40, 0.7)]


def test_read_limit_just_past():
    fast = {"value": 1, "access": 49.9, "complete": True, "stages": {}}
    slow = {"value": 0, "access": 50.1, "complete": True, "stages": {}}
    assert size_cell.read_failures({("ss", -40): [fast]}) == []
    assert size_cell.read_failures({("ss", -40): [fast, slow]}) == [("ss", -40)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_read_in_both_orders(order):
    reads = [{"value": 1, "access": 12.0, "complete": True, "stages": {}},
             {"value": 0, "access": 31.0, "complete": True, "stages": {}}]
    picked = readpath.worst([reads[index] for index in order])
    assert picked["access"] == 31.0


def test_incomplete_read_is_worst():
    reads = [{"value": 1, "access": 40.0, "complete": True, "stages": {}},
             {"value": 0, "access": 20.0, "complete": False, "stages": {}}]
    assert readpath.worst(reads)["complete"] is False
    assert size_cell.read_failures({("ss", -40): reads}) == [("ss", -40)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_hold_margin_in_both_orders(order):
    margins = [{("tt", 27, 0.5): 120.0}, {("ss", -40, 0.7): 88.0}]
    merged = {}
    for index in order:
        merged.update(margins[index])
    assert size_cell.least(merged) == (("ss", -40, 0.7), 88.0)


def test_write_that_never_completes_fails():
    assert size_cell.write_failures({("ss", -40): None}) == [("ss", -40)]
    assert size_cell.write_failures({("ss", -40): 49.9}) == []
    assert size_cell.write_failures({("ss", -40): 50.1}) == [("ss", -40)]


# WRITE MEASUREMENT

def write_table(q_done, qb_done, end_q=0.8, end_qb=0.0):
    """WWLB falls at 5 ns; Q rises to 0.8 V by q_done and QB falls to 0 V by qb_done."""
    time = np.linspace(0.0, 200.0, 2001)
    wwlb = np.where(time < 5.0, 1.3, np.where(time < 105.0, 0.0, 1.3))
    q = np.interp(time, [0.0, 5.0, q_done, 150.0, 200.0], [0.0, 0.0, 0.8, 0.8, end_q])
    qb = np.interp(time, [0.0, 5.0, qb_done, 150.0, 200.0], [0.8, 0.8, 0.0, 0.0, end_qb])
    return {"time": time * 1e-9, "v(wwlb)": wwlb, "v(q)": q, "v(qb)": qb}


@pytest.mark.parametrize("q_done, qb_done", [(25.0, 45.0), (45.0, 25.0)])
def test_write_time_takes_later_node_in_both_orders(q_done, qb_done):
    # the slower node sets the time: QB at 10% is 90% of its ramp, Q at 90% likewise
    time = core.write_time(write_table(q_done, qb_done), 5.0, 100.0)
    assert time == pytest.approx(0.9 * (max(q_done, qb_done) - 5.0), abs=0.2)


def test_write_past_pulse_or_reverting_fails():
    assert core.write_time(write_table(20.0, 130.0), 5.0, 100.0) is None
    assert core.write_time(write_table(20.0, 30.0, end_q=0.0, end_qb=0.8), 5.0, 100.0) is None


# CASCADE TRIP POINT

def test_trip_point_of_a_line():
    vin = np.linspace(0.0, 0.8, 81)
    table = {"v-sweep": vin, "v(y)": 0.8 - 2.0 * vin}
    # y = x where 0.8 - 2x = x
    assert readpath.trip_point(table) == pytest.approx(0.8 / 3, abs=1e-6)


def test_trip_point_without_crossing_fails():
    vin = np.linspace(0.0, 0.8, 81)
    with pytest.raises(spice.SpiceError, match="never crosses"):
        readpath.trip_point({"v-sweep": vin, "v(y)": vin + 0.1})


# SECOND METHODS

def test_read_access_matches_ngspice_measure():
    """The Python measure of one read of a 1 against ngspice's own meas, tt and 27 C."""
    path = readpath.ReadPath()
    text, reads = readpath.deck(path, "tt", 27, window=40.0)
    row, rise, fall = reads[1]
    assert row == "b"
    meas = (f"meas tran tacc trig v(rsel_b) val=0.4 rise=1 from={rise - 1}n "
            f"targ v(q) val=0.4 rise=1 from={rise - 1}n\n"
            "echo tacc $&tacc > meas.txt")
    text = text.replace("wrdata read.txt", meas + "\nwrdata read.txt", 1)
    folder = spice.run_folder("test_read_meas")
    spice.run_one(folder, text)
    python = readpath.measure(folder, reads)[0]
    assert python["value"] == 1 and python["complete"]
    fields = (folder / "meas.txt").read_text().split()
    assert fields[0] == "tacc"
    assert python["access"] == pytest.approx(float(fields[1]) * 1e9, abs=0.05)


@pytest.mark.parametrize("config, corner, process", [
    ("signoff/birlk.toml", "slow", "ss"),
    ("signoff/crossings.toml", "sf", "sf"),
])
def test_hold_margin_matches_signoff_bench(config, corner, process):
    """The sizing's forced-grid butterfly against the hold bench at -40 C, VBOOST 0.7 V,
    both on the bit10t schematic at the configuration's gmin."""
    margins = core.hold_margins(size_cell.CORE, f"test_hold_bench_{process}", corners=(process,),
                                temperatures=(-40,), vboosts=(0.7,))
    out = spice.BUILD / f"test_hold_bench_signoff_{process}"
    result = subprocess.run(["signoff", "sim", config, "hold", "--schematic",
                             "--corner", corner, "--samples", "0", "--at", "temp=-40",
                             "--at", "vboost=0.7", "-j", "1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = re.findall(r"snm_mv=([0-9.]+)", result.stdout)
    assert len(figures) == 1, result.stdout
    assert margins[(process, -40, 0.7)] == pytest.approx(float(figures[0]), rel=0.03)


# DRAWN PITCH

def test_pitch_lines_are_read():
    output = "noise\nCELL pd_l4 10.810 3.210 11.380 4.155\nCELL pd_l2 8.810 3.210 9.380 4.155\n"
    cells = layout.parse(output, ["pd_l4", "pd_l2"])
    assert cells["pd_l4"] == {"pitch": (10.81, 3.21), "box": (11.38, 4.155)}
    assert cells["pd_l2"]["pitch"] == (8.81, 3.21)


@pytest.mark.parametrize("output, message", [
    ("CELL pd_l4 10.810 3.210 11.380 4.155\n", "no size for pd_l2"),
    ("CELL pd_l4 10.810 3.210 11.380\nCELL pd_l2 8.810 3.210 9.380 4.155\n", "no size for pd_l4"),
    ("REFUSED pd_l2 birlk::cell bit10t: make PD narrower\n", "make PD narrower"),
])
def test_missing_or_refused_pitch_fails(output, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.parse(output, ["pd_l4", "pd_l2"])


def test_sizes_as_tcl():
    assert layout.tcl_sizes({"PD": {"l": 4.0}, "AX": {"w": 0.84, "l": 0.5}}) == "PD {l 4} AX {w 0.84 l 0.5}"


def test_drawn_pitch_matches_the_built_cell():
    """Magic's plan of the default cell against the FIXED_BBOX that make layout writes."""
    drawn = layout.drawn_cells({"default": {}})["default"]
    text = (ROOT / "build" / "mag" / "bit10t.mag").read_text()
    match = re.search(r"^string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)
    assert match, "no FIXED_BBOX in build/mag/bit10t.mag; run make layout"
    left, bottom, right, top = map(int, match.groups())
    numerator, denominator = map(int, re.search(r"^magscale (\d+) (\d+)$", text, re.MULTILINE).groups())
    scale = 0.01 * numerator / denominator    # sky130A's lambda is 0.01 um
    assert drawn["pitch"] == pytest.approx(((right - left) * scale, (top - bottom) * scale), abs=1e-3)


def test_wire_caps_follow_the_pitch():
    # Eight cells of 3.21 um and a 5 um stub at 0.2 fF/um make 6.136 fF.
    caps = readpath.wire_caps(10.81, 3.21)
    assert caps["local_wire"] == pytest.approx(6.136)
    assert caps["global_wire"] == pytest.approx(0.2 * (16 * 3.21 + 20))
    assert caps["row_wire"] == pytest.approx(0.2 * (16 * 10.81 + 10))
    assert readpath.ReadPath().local_wire == pytest.approx(caps["local_wire"])


@pytest.mark.parametrize("width, height", [(0.0, 3.21), (10.81, -1.0)])
def test_wire_caps_refuse_a_pitch_that_is_not_positive(width, height):
    with pytest.raises(ValueError, match="must be positive"):
        readpath.wire_caps(width, height)


def test_hold_output_grid_runs_past_both_rails():
    # A stored node a few microvolts outside the supply must still find its zero of current.
    deck, _ = core.hold_deck(size_cell.CORE, "tt", 1, None, (27,), (0.7,))
    sweep = re.search(r"^dc VIN \S+ \S+ \S+ VOUT (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert sweep, deck
    start, stop, step = map(float, sweep.groups())
    assert start < 0 and stop - step > core.HOLD_VDD
