import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import lvlconv  # noqa: E402

VNR = 0.6
BOOST = 1.1
RAMP = 0.5   # ns
STOP = 620.0


# SYNTHETIC WAVEFORMS

def ramp(steps, start, at):
    """A wave from start through (50% time, level) steps, each a linear ramp of RAMP."""
    value = start
    for centre, level in steps:
        if at >= centre + RAMP / 2:
            value = level
        elif at > centre - RAMP / 2:
            return value + (level - value) * (at - centre + RAMP / 2) / RAMP
        else:
            return value
    return value


def write_active(path, rise=10.0, fall=5.0, high=0.0, low=0.0, yb_high=0.0, yb_low=0.0,
                 boost=BOOST, supply=VNR, stop=STOP):
    """A switching run: Y follows A after rise and fall ns, settling high - mV below VBOOST."""
    y_steps = []
    yb_steps = []
    if rise is not None:
        y_steps.append((lvlconv.RISE_NS + rise, boost - high / 1e3))
        yb_steps.append((lvlconv.RISE_NS + rise, yb_low / 1e3))
    if fall is not None:
        y_steps.append((lvlconv.FALL_NS + fall, low / 1e3))
        yb_steps.append((lvlconv.FALL_NS + fall, boost - yb_high / 1e3))
    a_steps = [(lvlconv.RISE_NS, supply), (lvlconv.FALL_NS, 0.0)]
    times = sorted({index * 0.5 for index in range(int(stop / 0.5) + 1)} |
                   {centre + offset for centre, _ in y_steps + a_steps for offset in (-RAMP / 2, RAMP / 2)})
    lines = [" ".join(lvlconv.COLUMNS)]
    for at in times:
        values = [at * 1e-9, ramp(a_steps, 0.0, at), ramp(y_steps, 0.0, at), ramp(yb_steps, boost, at), boost, supply]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_off(path, yb_mv, boost=BOOST, supply=0.0):
    """An unpowered run that ends with YB yb_mv below VBOOST."""
    lines = [" ".join(lvlconv.COLUMNS)]
    for index in range(50):
        at = index * 100e-9
        yb = boost - yb_mv / 1e3 if index > 10 else 0.0
        lines.append(" ".join(f"{value:.9e}" for value in (at, 0.0, 0.0, yb, boost, supply)))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_folder(folder, active=None, unboosted=None, off=(0.1, 0.1)):
    folder.mkdir(parents=True, exist_ok=True)
    write_active(folder / "lvlconv_active.txt", **(active or {}))
    write_active(folder / "lvlconv_unboosted.txt", **(unboosted or {}))
    write_off(folder / "lvlconv_off_active.txt", off[0])
    write_off(folder / "lvlconv_off_sleep.txt", off[1])
    return folder


def figures(folder):
    return lvlconv.measure_folder(folder)


# DELAY

def test_delay_is_the_slower_edge_either_way(tmp_path):
    slow_rise = figures(write_folder(tmp_path / "a", active={"rise": 12.0, "fall": 4.0}))
    slow_fall = figures(write_folder(tmp_path / "b", active={"rise": 4.0, "fall": 12.0}))
    assert slow_rise["delay_ns"] == pytest.approx(12.0, abs=0.02)
    assert slow_fall["delay_ns"] == pytest.approx(12.0, abs=0.02)
    assert slow_rise["stalled"] == slow_fall["stalled"] == 0


def test_delay_just_inside_and_past_the_window(tmp_path):
    inside = figures(write_folder(tmp_path / "a", active={"rise": lvlconv.WINDOW_NS - 2.0}))
    past = figures(write_folder(tmp_path / "b", active={"rise": lvlconv.WINDOW_NS + 0.5}))
    assert inside["delay_ns"] == pytest.approx(lvlconv.WINDOW_NS - 2.0, abs=0.02)
    assert inside["stalled"] == 0
    assert past["delay_ns"] == lvlconv.WINDOW_NS
    assert past["stalled"] == 1


def test_output_that_never_moves_is_flagged(tmp_path):
    result = figures(write_folder(tmp_path, active={"rise": None, "fall": None}))
    assert result["delay_ns"] == lvlconv.WINDOW_NS
    assert result["stalled"] == 2
    assert result["high_mv"] == pytest.approx(BOOST * 1e3, abs=0.5)


def test_delay_just_past_the_row_bound_reads_past_it(tmp_path):
    result = figures(write_folder(tmp_path, active={"rise": 20.05, "fall": 3.0}))
    assert result["delay_ns"] > 20.0


# LEVELS

def test_levels_just_inside_and_past_50_mv(tmp_path):
    inside = figures(write_folder(tmp_path / "a", active={"high": 49.0, "low": 49.0}))
    past = figures(write_folder(tmp_path / "b", active={"high": 51.0, "low": 51.0}))
    assert inside["high_mv"] == pytest.approx(49.0, abs=0.01)
    assert inside["low_mv"] == pytest.approx(49.0, abs=0.01)
    assert past["high_mv"] == pytest.approx(51.0, abs=0.01)
    assert past["low_mv"] == pytest.approx(51.0, abs=0.01)


def test_levels_take_the_worse_of_y_and_yb_either_way(tmp_path):
    y_worse = figures(write_folder(tmp_path / "a", active={"high": 30.0, "yb_high": 10.0, "low": 20.0, "yb_low": 5.0}))
    yb_worse = figures(write_folder(tmp_path / "b", active={"high": 10.0, "yb_high": 30.0, "low": 5.0, "yb_low": 20.0}))
    for result in (y_worse, yb_worse):
        assert result["high_mv"] == pytest.approx(30.0, abs=0.01)
        assert result["low_mv"] == pytest.approx(20.0, abs=0.01)


def test_level_past_the_rail_counts_as_a_distance(tmp_path):
    result = figures(write_folder(tmp_path, active={"high": -60.0, "low": -60.0}))
    assert result["high_mv"] == pytest.approx(60.0, abs=0.01)
    assert result["low_mv"] == pytest.approx(60.0, abs=0.01)


def test_unboosted_figures_come_from_their_own_run(tmp_path):
    result = figures(write_folder(tmp_path, active={"rise": 3.0}, unboosted={"rise": 40.0, "boost": 0.8, "supply": 0.8}))
    assert result["delay_ns"] == pytest.approx(5.0, abs=0.02)
    assert result["unboosted_delay_ns"] == pytest.approx(40.0, abs=0.02)


# SAFE STATE

def test_safe_takes_the_worse_run_either_way(tmp_path):
    first = figures(write_folder(tmp_path / "a", off=(51.0, 2.0)))
    second = figures(write_folder(tmp_path / "b", off=(2.0, 51.0)))
    inside = figures(write_folder(tmp_path / "c", off=(49.0, 2.0)))
    assert first["safe_mv"] == pytest.approx(51.0, abs=0.01)
    assert second["safe_mv"] == pytest.approx(51.0, abs=0.01)
    assert inside["safe_mv"] == pytest.approx(49.0, abs=0.01)


def test_safe_run_with_the_input_domain_powered_fails(tmp_path):
    write_folder(tmp_path)
    write_off(tmp_path / "lvlconv_off_sleep.txt", 1.0, supply=0.6)
    with pytest.raises(lvlconv.MeasureError, match="not at 0 V"):
        figures(tmp_path)


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "lvlconv_unboosted.txt").unlink()
    with pytest.raises(lvlconv.MeasureError, match="no such file"):
        figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "lvlconv_active.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lvlconv.MeasureError, match="not a number"):
        figures(tmp_path)


def test_short_line_and_missing_column_fail(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "lvlconv_active.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:30] + [" ".join(lines[30].split()[:-1])] + lines[31:]) + "\n")
    with pytest.raises(lvlconv.MeasureError, match="fields"):
        figures(tmp_path)
    path.write_text("\n".join([lines[0].replace("v(yb)", "v(yc)")] + lines[1:]) + "\n")
    with pytest.raises(lvlconv.MeasureError, match="no column"):
        figures(tmp_path)


def test_input_off_schedule_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "lvlconv_active.txt"
    lines = path.read_text().splitlines()
    fields = [line.split() for line in lines[1:]]
    for row in fields:
        row[1] = "0.000000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in fields]) + "\n")
    with pytest.raises(lvlconv.MeasureError, match="A crosses 50% 0 times"):
        figures(tmp_path)


def test_script_exits_non_zero_on_an_empty_folder(tmp_path):
    run = subprocess.run([sys.executable, str(REPO / "measure" / "lvlconv.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert run.stdout == ""


def test_script_prints_every_figure(tmp_path):
    write_folder(tmp_path)
    run = subprocess.run([sys.executable, str(REPO / "measure" / "lvlconv.py"), str(tmp_path)],
                         capture_output=True, text=True, check=True)
    names = re.findall(r"^(\w+) = ", run.stdout, re.MULTILINE)
    assert names == ["delay_ns", "high_mv", "low_mv", "stalled", "unboosted_delay_ns", "unboosted_high_mv",
                     "unboosted_low_mv", "unboosted_stalled", "safe_mv"]


# SECOND SIMULATION
# The extracted delay at tt, 27 C, 0.8 V and VBOOST 1.3 V against the schematic's. The
# extracted wiring slows the cell, so the ratio must lie between 1 and 2.

def delay_of(output):
    found = re.findall(r"^lvlconv typical temp=27(?:\.0)? vboost=1\.3 vdd=0\.8: delay_ns=([0-9.]+)", output, re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"no single delay_ns in the sign-off output:\n{output}")
    return float(found[0])


def test_extracted_delay_against_schematic(tmp_path):
    assert shutil.which("signoff") is not None, "the signoff command is not on the PATH"
    for needed in ("build/gds/lvlconv.gds", "build/netlist/lvlconv.spice", "build/netlist/lvlconv_tb.spice"):
        assert (REPO / needed).is_file(), f"{needed} is not built"
    command = ["signoff", "sim", "signoff/birlk.toml", "lvlconv", "--corner", "typical",
               "--at", "vdd=0.8", "--at", "vboost=1.3", "--at", "temp=27"]
    delays = []
    for extra, folder in (([], "extracted"), (["--schematic"], "schematic")):
        run = subprocess.run(command + extra + ["--out", str(tmp_path / folder)], cwd=REPO,
                             capture_output=True, text=True, env=dict(os.environ))
        assert run.returncode == 0, run.stdout + run.stderr
        delays.append(delay_of(run.stdout))
    extracted, schematic = delays
    assert 1.0 <= extracted / schematic <= 2.0, f"extracted {extracted} ns, schematic {schematic} ns"


# WORDLINE KEEPER

import wlkeeper  # noqa: E402
import wrdata  # noqa: E402


def write_keeper_active(path, select=8.0, release=4.0, boost=1.3, supply=0.8):
    """WWLB falls select ns after WSEL rises and rises release ns after it falls."""
    wwlb_steps = []
    if select is not None:
        wwlb_steps.append((wlkeeper.RISE_NS + select, 0.0))
    if release is not None:
        wwlb_steps.append((wlkeeper.FALL_NS + release, boost))
    wsel_steps = [(wlkeeper.RISE_NS, supply), (wlkeeper.FALL_NS, 0.0)]
    times = sorted({index * 0.5 for index in range(int(STOP / 0.5) + 1)} |
                   {centre + offset for centre, _ in wwlb_steps + wsel_steps for offset in (-RAMP / 2, RAMP / 2)})
    lines = [" ".join(wlkeeper.COLUMNS)]
    for at in times:
        values = [at * 1e-9, ramp(wsel_steps, 0.0, at), ramp(wwlb_steps, boost, at), boost, supply, 3.3]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_keeper_standby(path, lowest_mv, sleep=0.0):
    """A standby episode whose WWLB dips to lowest_mv after the standby levels are reached."""
    lines = [" ".join(wlkeeper.COLUMNS)]
    for index in range(60):
        at = index * 100.0
        wwlb = lowest_mv / 1e3 if index == 30 else 0.7
        boost = 1.1 if at < 400 else 0.7
        supply = 0.6 if at < 200 else 0.0
        sleep_b = 3.3 if at < 100 else sleep
        lines.append(" ".join(f"{value:.9e}" for value in (at * 1e-9, 0.0, wwlb, boost, supply, sleep_b)))
    path.write_text("\n".join(lines) + "\n")


def keeper_folder(folder, active=None, standby=700.0):
    folder.mkdir(parents=True, exist_ok=True)
    write_keeper_active(folder / "wlkeeper_active.txt", **(active or {}))
    write_keeper_active(folder / "wlkeeper_unboosted.txt", boost=0.8)
    write_keeper_standby(folder / "wlkeeper_standby.txt", standby)
    return wlkeeper.measure_folder(folder)


def test_keeper_delay_is_the_slower_edge_either_way(tmp_path):
    slow_select = keeper_folder(tmp_path / "a", {"select": 15.0, "release": 5.0})
    slow_release = keeper_folder(tmp_path / "b", {"select": 5.0, "release": 15.0})
    assert slow_select["delay_ns"] == pytest.approx(15.0, abs=0.02)
    assert slow_release["delay_ns"] == pytest.approx(15.0, abs=0.02)


def test_keeper_edge_past_the_window_is_flagged(tmp_path):
    result = keeper_folder(tmp_path, {"select": wlkeeper.WINDOW_NS + 0.5})
    assert result["delay_ns"] == wlkeeper.WINDOW_NS
    assert result["stalled"] == 1


def test_keeper_standby_just_inside_and_past_650_mv(tmp_path):
    assert keeper_folder(tmp_path / "a", standby=651.0)["standby_mv"] == pytest.approx(651.0, abs=0.01)
    assert keeper_folder(tmp_path / "b", standby=649.0)["standby_mv"] == pytest.approx(649.0, abs=0.01)


def test_keeper_standby_with_sleep_b_high_fails(tmp_path):
    keeper_folder(tmp_path)
    write_keeper_standby(tmp_path / "wlkeeper_standby.txt", 700.0, sleep=3.3)
    with pytest.raises(lvlconv.MeasureError, match="sleep_b"):
        wlkeeper.measure_folder(tmp_path)


def test_keeper_missing_or_garbled_input_fails(tmp_path):
    keeper_folder(tmp_path)
    path = tmp_path / "wlkeeper_active.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + ["0.1 nan-ish"] + lines[11:]) + "\n")
    with pytest.raises(lvlconv.MeasureError):
        wlkeeper.measure_folder(tmp_path)
    (tmp_path / "wlkeeper_standby.txt").unlink()
    run = subprocess.run([sys.executable, str(REPO / "measure" / "wlkeeper.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# WORDLINE KEEPER AT THE PATTERN'S SUPPLY

def band_entry(step, band, boost):
    """Where a RAMP-wide linear step of 50% time `step` enters a band of `band` V at its far rail."""
    return step + RAMP / 2 - RAMP * band / boost


def keeper_rows():
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((REPO / "signoff" / "birlk.toml").read_text())["spec"]}
    return rows["cell_wlkeeper_select"]["max"], rows["cell_wlkeeper_release"]["max"]


def test_keeper_band_times_just_inside_and_past_their_bounds(tmp_path):
    select_max, release_max = keeper_rows()
    boost = 1.1
    for offset, name in ((-0.5, "inside"), (0.5, "past")):
        found = keeper_folder(tmp_path / name, {"select": select_max + offset, "release": release_max + offset,
                                                "boost": boost, "supply": 0.6})
        assert found["select_ns"] == pytest.approx(band_entry(select_max + offset, wlkeeper.SELECT_BAND_V, boost), abs=0.01)
        assert found["release_ns"] == pytest.approx(band_entry(release_max + offset, wlkeeper.RELEASE_BAND_V, boost), abs=0.01)
        assert (found["select_ns"] > select_max) == (offset > 0)
        assert (found["release_ns"] > release_max) == (offset > 0)


def test_keeper_select_and_release_do_not_swap(tmp_path):
    found = keeper_folder(tmp_path, {"select": 30.0, "release": 70.0, "boost": 1.1, "supply": 0.6})
    assert found["select_ns"] == pytest.approx(band_entry(30.0, wlkeeper.SELECT_BAND_V, 1.1), abs=0.01)
    assert found["release_ns"] == pytest.approx(band_entry(70.0, wlkeeper.RELEASE_BAND_V, 1.1), abs=0.01)
    found = keeper_folder(tmp_path / "b", {"select": 70.0, "release": 30.0, "boost": 1.1, "supply": 0.6})
    assert found["select_ns"] == pytest.approx(band_entry(70.0, wlkeeper.SELECT_BAND_V, 1.1), abs=0.01)


def test_keeper_wordline_that_never_reaches_its_band_prints_the_window(tmp_path):
    found = keeper_folder(tmp_path / "a", {"select": None, "boost": 1.1, "supply": 0.6})
    assert found["select_ns"] == wlkeeper.WINDOW_NS
    found = keeper_folder(tmp_path / "b", {"release": None, "boost": 1.1, "supply": 0.6})
    assert found["release_ns"] == wlkeeper.WINDOW_NS


def test_band_entry_counts_the_last_entry():
    time = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
    distances = [0.5, 0.01, 0.01, 0.2, 0.0, 0.0]
    assert wrdata.settle(time, distances, 0.0, 50.0, 0.02) == pytest.approx(30.0 + 10.0 * 0.18 / 0.2)
    assert wrdata.settle(time, [0.5, 0.4, 0.3, 0.2, 0.1, 0.05], 0.0, 50.0, 0.02) == 50.0
    with pytest.raises(wrdata.WaveError):
        wrdata.settle(time, distances, 60.0, 70.0, 0.02)


# SAMPLING

def test_sample_interpolates_inside_the_run_and_refuses_outside():
    import wrdata
    time, wave = [0.0, 10.0, 20.0], [0.0, 1.0, 0.5]
    assert wrdata.sample(time, wave, 5.0) == pytest.approx(0.5)
    assert wrdata.sample(time, wave, 20.0) == pytest.approx(0.5)
    for at in (-0.001, 20.001):
        with pytest.raises(wrdata.WaveError, match="no sample"):
            wrdata.sample(time, wave, at)
