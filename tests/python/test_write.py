import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import write  # noqa: E402

VDD = 0.8
VBOOST = 1.3
RAMP = 2.0     # ns, storage node edge of the synthetic waves
FAST = 30.0    # ns, WSEL to the rising node at 90% in a healthy write
SOURCING = -1e-6
GRID = 10.0    # ns


# SYNTHETIC WAVEFORMS

def pwl(points, at):
    """A wave through (ns, level) points, held flat before the first and after the last."""
    if at <= points[0][0]:
        return points[0][1]
    for (earlier, first), (later, second) in zip(points, points[1:]):
        if at <= later:
            if later == earlier:
                return second
            return first + (second - first) * (at - earlier) / (later - earlier)
    return points[-1][1]


def select_points(schedule, row):
    points = [(0.0, 0.0)]
    for planned in schedule:
        if planned.row == row:
            points += [(planned.rise_ns - write.EDGE_NS / 2, 0.0), (planned.rise_ns + write.EDGE_NS / 2, VDD),
                       (planned.fall_ns - write.EDGE_NS / 2, VDD), (planned.fall_ns + write.EDGE_NS / 2, 0.0)]
    return points


def cell_points(schedule, row, column, shapes):
    """S and SB of one cell; shapes maps (write index, column) to a delay, None or (rising, falling).

    A delay puts the rising node at 90% of VDD that long after WSEL, None leaves the cell
    as it was, and a pair gives both nodes' points in ns after WSEL.
    """
    value = write.initial_bit(row, column)
    s, sb = [(0.0, VDD * value)], [(0.0, VDD * (1 - value))]
    for index, planned in enumerate(schedule):
        if planned.row != row:
            continue
        shape = shapes.get((index, column), FAST)
        if shape is None:
            continue
        if isinstance(shape, tuple):
            up, down = shape
        else:
            up = [(shape - 0.9 * RAMP, 0.0), (shape + 0.1 * RAMP, VDD)]
            down = [(shape - RAMP, VDD), (shape, 0.0)]
        rising, falling = (s, sb) if write.pattern_bit(planned.pattern, column) else (sb, s)
        rising += [(planned.rise_ns + at, level) for at, level in up]
        falling += [(planned.rise_ns + at, level) for at, level in down]
    return s, sb


def bench_waves(schedule, rows, shapes=None):
    waves = {"v(vretent)": [(0.0, VDD)], "v(vnon_retent)": [(0.0, VDD)], "i(vret)": [(0.0, SOURCING)]}
    for row in rows:
        waves[f"v(wsel{row})"] = select_points(schedule, row)
        for column in write.MEASURED_COLUMNS:
            s, sb = cell_points(schedule, row, column, shapes or {})
            waves[f"v(xdut.s{row}_{column})"], waves[f"v(xdut.sb{row}_{column})"] = s, sb
    return waves


def boost_waves(shapes=None):
    waves = bench_waves(write.boost_writes(), (0,), shapes)
    start, end = write.boost_ramp()
    waves["v(vboost)"] = [(start, VBOOST), (end, VDD)]
    return waves


def save(path, waves, names, stop):
    """A waveform file as wrdata writes it, on a coarse grid plus every corner of the waves."""
    times = {index * GRID for index in range(int(stop / GRID) + 1)} | {stop}
    times |= {at for name in names[1:] for at, _ in waves[name]}
    lines = [" ".join(names)]
    for at in sorted(at for at in times if 0 <= at <= stop):
        values = [at * 1e-9] + [pwl(waves[name], at) for name in names[1:]]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_bench(folder, shapes=None, change=None, names=None, stop=None):
    waves = bench_waves(write.writes(), write.WRITE_ROWS, shapes)
    waves.update(change or {})
    save(folder / write.WAVES, waves, names or write.wave_columns(), stop or write.stop_ns(write.writes()))
    return folder


def boost_bench(folder, shapes=None, change=None, stop=None):
    waves = boost_waves(shapes)
    waves.update(change or {})
    stop = stop or write.stop_ns(write.boost_writes())
    save(folder / write.BOOST_WAVES, waves, write.boost_wave_columns(), stop)
    return folder


def post(*args, env=None):
    return subprocess.run([sys.executable, str(REPO / "measure" / "write.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(out):
    assert out.returncode == 0, out.stderr
    return dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)


def results_of(folder):
    results, _ = write.measure_write_folder(folder)
    return {(result["index"], result["column"]): result for result in results}


# SCHEDULE

def test_four_writes_on_the_stated_times():
    assert [tuple(planned) for planned in write.writes()] == [
        (0, 0, 20.0, 60.0, 260.0, 280.0, 300.0, "boosted"),
        (0, 1, 420.0, 460.0, 660.0, 680.0, 300.0, "boosted"),
        (15, 0, 820.0, 860.0, 1060.0, 1080.0, 300.0, "boosted"),
        (15, 1, 1220.0, 1260.0, 1460.0, 1480.0, 300.0, "boosted"),
    ]
    assert write.stop_ns(write.writes()) == 1560.0


def test_boost_writes_phases_and_ramp():
    planned = write.boost_writes()
    assert [(item.row, item.pattern, item.phase) for item in planned] == [
        (0, 0, "boosted"), (0, 1, "boosted"), (0, 0, "unboosted"), (0, 1, "unboosted")]
    assert planned[:2] == write.writes()[:2]
    assert write.boost_ramp() == (740.0, 840.0)
    assert [tuple(item)[2:7] for item in planned[2:]] == [
        (1040.0, 1240.0, 2440.0, 2460.0, 1200.0), (2560.0, 2760.0, 3960.0, 3980.0, 1200.0)]
    assert write.stop_ns(planned) == 3960.0


def limits_row(name):
    import tomllib
    rows = tomllib.loads((REPO / "signoff" / "birlk.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


@pytest.mark.parametrize("schedule", [write.writes(), write.pattern_writes(), write.boost_writes()])
def test_each_window_closes_before_the_next_data_change(schedule):
    for planned, later in zip(schedule, schedule[1:]):
        assert planned.rise_ns + planned.window_ns < later.data_ns
        assert planned.we_fall_ns < later.data_ns


def test_unboosted_stall_still_bounds_the_speedup():
    # A stalled unboosted write gives the window over the boosted time as a lower bound of the
    # speedup. With the boosted write at the 200 ns of write_time it must still reach the row.
    assert write.UNBOOSTED_WINDOW_NS / limits_row("write_time")["max"] >= limits_row("boost_speedup")["min"]


def test_wave_columns():
    assert write.wave_columns() == [
        "time", "v(wsel0)", "v(wsel15)", "v(vretent)", "v(vnon_retent)", "i(vret)",
        "v(xdut.s0_0)", "v(xdut.sb0_0)", "v(xdut.s0_15)", "v(xdut.sb0_15)",
        "v(xdut.s15_0)", "v(xdut.sb15_0)", "v(xdut.s15_15)", "v(xdut.sb15_15)"]
    assert write.boost_wave_columns() == [
        "time", "v(wsel0)", "v(vretent)", "v(vnon_retent)", "i(vret)",
        "v(xdut.s0_0)", "v(xdut.sb0_0)", "v(xdut.s0_15)", "v(xdut.sb0_15)", "v(vboost)"]


def test_patterns_and_every_write_flips_the_cell():
    assert write.pattern_bit(0, 0) == 1 and write.pattern_bit(0, 15) == 0
    assert write.ROWS == write.COLUMNS == 16
    for column in range(write.COLUMNS):
        assert write.pattern_bit(1, column) == 1 - write.pattern_bit(0, column)
    for row in write.WRITE_ROWS:
        for column in write.MEASURED_COLUMNS:
            values = [write.initial_bit(row, column)] + [write.pattern_bit(planned.pattern, column)
                                                          for planned in write.writes() if planned.row == row]
            assert all(later != earlier for earlier, later in zip(values, values[1:]))


# WRITE TIME

def test_healthy_writes(tmp_path):
    out = post(write_bench(tmp_path))
    assert figures(out) == {"time_ns": "30.000", "stalled": "0", "vretent_pc": "0.000",
                            "vretent_peak_ua": "-1.000"}
    assert "boosted write 0: row 0 column 0 writes 1 on S0_0 in 30.00 ns" in out.stdout
    assert "boosted write 3: row 15 column 15 writes 1 on S15_15 in 30.00 ns" in out.stdout


def test_rising_node_crossing_from_the_interpolation(tmp_path):
    # From 0.1 V at 10 ns to 0.8 V at 24 ns, 0.72 V is reached 0.62 / 0.7 of the way: 22.4 ns.
    # The falling node is through 10% by 19 ns.
    shape = ([(10.0, 0.1), (24.0, VDD)], [(10.0, VDD), (20.0, 0.0)])
    result = results_of(write_bench(tmp_path, {(0, 15): shape}))[(0, 15)]
    assert result["node"] == "v(xdut.sb0_15)" and result["value"] == 0
    assert result["ns"] == pytest.approx(22.4, abs=1e-6)
    assert result["reason"] is None


def test_level_follows_the_supplies(tmp_path):
    # With VNON_RETENT at 1.0 V, WSEL (0 to 0.8 V over 1 ns) crosses 0.5 V 0.125 ns after its
    # nominal edge. With VRETENT at 0.7 V the level is 0.63 V, on a node ramping 0 to 0.8 V over 10 to 18 ns.
    change = {"v(vnon_retent)": [(0.0, 1.0)], "v(vretent)": [(0.0, 0.7)]}
    shape = ([(10.0, 0.0), (18.0, VDD)], [(10.0, VDD), (14.0, 0.0)])
    results = results_of(write_bench(tmp_path, {(2, 0): shape}, change))
    assert results[(2, 0)]["start"] == pytest.approx(write.writes()[2].rise_ns + 0.125, abs=1e-6)
    assert results[(2, 0)]["ns"] == pytest.approx(10.0 + 8.0 * 0.63 / 0.8 - 0.125, abs=1e-6)


def test_falling_node_through_90_percent_is_never_the_figure(tmp_path):
    # The falling node passes 90% of VRETENT at 1.2 ns and 10% at 2.8 ns, long before the rising one.
    rising = [(FAST - 0.9 * RAMP, 0.0), (FAST + 0.1 * RAMP, VDD)]
    falling = [(1.0, VDD), (3.0, 0.0)]
    results = results_of(write_bench(tmp_path, {(0, 0): (rising, falling), (0, 15): (rising, falling)}))
    assert results[(0, 0)]["node"] == "v(xdut.s0_0)"
    assert results[(0, 15)]["node"] == "v(xdut.sb0_15)"
    for column in write.MEASURED_COLUMNS:
        assert results[(0, column)]["ns"] == pytest.approx(FAST, abs=1e-6)
        assert results[(0, column)]["fall_ns"] == pytest.approx(2.8, abs=1e-6)
        assert results[(0, column)]["reason"] is None


def test_late_falling_node_sets_the_time(tmp_path):
    # The rising node is at 90% by 30 ns, the falling one reaches 10% at 100 + 0.9 * 10 = 109 ns.
    rising = [(FAST - 0.9 * RAMP, 0.0), (FAST + 0.1 * RAMP, VDD)]
    result = results_of(write_bench(tmp_path, {(0, 0): (rising, [(100.0, VDD), (110.0, 0.0)])}))[(0, 0)]
    assert result["ns"] == pytest.approx(109.0, abs=1e-6)
    assert result["rise_ns"] == pytest.approx(FAST, abs=1e-6)
    assert result["reason"] is None


def test_falling_node_that_stays_high_stalls(tmp_path):
    rising = [(FAST - 0.9 * RAMP, 0.0), (FAST + 0.1 * RAMP, VDD)]
    out = post(write_bench(tmp_path, {(0, 0): (rising, [])}))
    assert figures(out)["time_ns"] == "300.000"
    assert figures(out)["stalled"] == "1"
    assert "STALLED (falling node: no crossing inside the window)" in out.stdout


def test_cell_that_falls_back_after_wsel_is_stalled(tmp_path):
    # Written in 30 ns, then back to the old value 10 ns after WSEL falls.
    back = write.PULSE_NS + 10.0
    rising = [(FAST - 0.9 * RAMP, 0.0), (FAST + 0.1 * RAMP, VDD), (back, VDD), (back + RAMP, 0.0)]
    falling = [(FAST - RAMP, VDD), (FAST, 0.0), (back, 0.0), (back + RAMP, VDD)]
    out = post(write_bench(tmp_path, {(2, 15): (rising, falling)}))
    assert figures(out)["time_ns"] == "300.000"
    assert figures(out)["stalled"] == "1"
    assert "STALLED (the cell lost the new value after WSEL fell)" in out.stdout


@pytest.mark.parametrize("delay, printed", [(200.5, "200.500"), (199.5, "199.500")])
def test_just_past_and_inside_the_write_row(tmp_path, delay, printed):
    out = post(write_bench(tmp_path, {(2, 15): delay}))
    assert figures(out)["time_ns"] == printed
    assert figures(out)["stalled"] == "0"


@pytest.mark.parametrize("first, last", [(50.0, 40.0), (40.0, 50.0)])
def test_slowest_cell_sets_the_figure(tmp_path, first, last):
    out = post(write_bench(tmp_path, {(0, 0): first, (3, 15): last}))
    assert figures(out)["time_ns"] == "50.000"
    assert f"row 0 column 0 writes 1 on S0_0 in {first:.2f} ns" in out.stdout
    assert f"row 15 column 15 writes 1 on S15_15 in {last:.2f} ns" in out.stdout


def test_write_that_never_completes_prints_the_window(tmp_path):
    out = post(write_bench(tmp_path, {(3, 0): None}))
    assert figures(out)["time_ns"] == "300.000"
    assert figures(out)["stalled"] == "1"
    assert ("boosted write 3: row 15 column 0 writes 0 on SB15_0 in 300.00 ns (rising 300.00, "
            "falling 300.00)  STALLED (no crossing inside the window)") in out.stdout


def test_crossing_after_the_window_is_stalled(tmp_path):
    # The file runs on to 1560 ns, so the crossing 305 ns after the first WSEL is in the file.
    result = results_of(write_bench(tmp_path, {(0, 0): 305.0}))[(0, 0)]
    assert result["ns"] == write.WINDOW_NS
    assert result["reason"] == "no crossing inside the window"


def test_node_already_high_at_wsel_is_stalled(tmp_path):
    out = post(write_bench(tmp_path, {(1, 0): -10.0}))
    assert figures(out)["time_ns"] == "300.000"
    assert figures(out)["stalled"] == "1"
    assert "row 0 column 0 writes 0 on SB0_0 in 300.00 ns" in out.stdout
    assert "STALLED (node already above the level as WSEL rises)" in out.stdout


# CHARGE INTO VRETENT

def test_constant_reverse_current_gives_current_times_span(tmp_path):
    out = post(write_bench(tmp_path, change={"i(vret)": [(0.0, 2e-6)]}))
    span = write.PULSE_NS + write.HOLD_NS
    assert figures(out)["vretent_pc"] == f"{2e-6 * span * 1e-9 * 1e12:.3f}" == "0.440"
    assert figures(out)["vretent_peak_ua"] == "2.000"


def test_sourcing_current_gives_no_charge(tmp_path):
    out = post(write_bench(tmp_path, change={"i(vret)": [(0.0, -3e-6)]}))
    assert figures(out)["vretent_pc"] == "0.000"
    assert figures(out)["vretent_peak_ua"] == "-3.000"


def triangle(centre, peak, half=10.0):
    return [(centre - half, SOURCING), (centre - half + 1, 0.0), (centre, peak), (centre + half - 1, 0.0),
            (centre + half, SOURCING)]


@pytest.mark.parametrize("first, last", [(4e-6, 3e-6), (3e-6, 4e-6)])
def test_largest_charge_over_the_writes(tmp_path, first, last):
    # Each triangle above zero is 18 ns wide, so it carries 9 ns times its peak.
    starts = [planned.rise_ns for planned in write.writes()]
    current = triangle(starts[0] + 50, first) + triangle(starts[3] + 50, last)
    out = post(write_bench(tmp_path, change={"i(vret)": current}))
    assert figures(out)["vretent_pc"] == f"{9e-9 * 4e-6 * 1e12:.3f}" == "0.036"
    assert figures(out)["vretent_peak_ua"] == "4.000"


def test_reverse_current_outside_the_writes_is_not_counted(tmp_path):
    between = (write.writes()[0].we_fall_ns + write.writes()[1].rise_ns) / 2
    inside = write.writes()[1].rise_ns + 50
    current = triangle(between, 50e-6) + triangle(inside, 1e-6)
    out = post(write_bench(tmp_path, change={"i(vret)": current}))
    assert figures(out)["vretent_pc"] == "0.009"
    assert figures(out)["vretent_peak_ua"] == "1.000"


# BOOST

UNBOOSTED = {(2, 0): 100.0, (2, 15): 120.0, (3, 0): 110.0, (3, 15): 100.0}


@pytest.mark.parametrize("first, last", [(40.0, 24.0), (24.0, 40.0)])
def test_speedup_from_both_phases(tmp_path, first, last):
    out = post("--boost", boost_bench(tmp_path, UNBOOSTED | {(0, 15): first, (1, 0): last}))
    assert figures(out) == {"boosted_ns": "40.000", "unboosted_ns": "120.000", "unboosted_stalled": "0",
                            "boosted_stalled": "0", "speedup": "3.000"}
    assert "unboosted write 2: row 0 column 15 writes 0 on SB0_15 in 120.00 ns (rising 120.00, falling 119.80), VBOOST 0.800 V" in out.stdout
    assert "boosted write 0: row 0 column 0 writes 1 on S0_0 in 30.00 ns (rising 30.00, falling 29.80), VBOOST 1.300 V" in out.stdout


def test_unboosted_stall_gives_a_lower_bound(tmp_path):
    out = post("--boost", boost_bench(tmp_path, UNBOOSTED | {(3, 15): None}))
    assert figures(out) == {"boosted_ns": "30.000", "unboosted_ns": "1200.000", "unboosted_stalled": "1",
                            "boosted_stalled": "0", "speedup": "40.000"}
    assert "speedup is a lower bound" in out.stdout


@pytest.mark.parametrize("delay, stalled, printed", [(1199.0, "0", "1199.000"), (1201.0, "1", "1200.000")])
def test_unboosted_write_just_inside_and_past_its_window(tmp_path, delay, stalled, printed):
    out = post("--boost", boost_bench(tmp_path, UNBOOSTED | {(3, 0): delay}))
    assert figures(out)["unboosted_stalled"] == stalled
    assert figures(out)["unboosted_ns"] == printed


def test_boosted_stall_is_counted(tmp_path):
    out = post("--boost", boost_bench(tmp_path, UNBOOSTED | {(1, 0): 350.0}))
    assert figures(out)["boosted_stalled"] == "1"
    assert figures(out)["boosted_ns"] == "300.000"
    assert figures(out)["speedup"] == "0.400"


# BAD INPUT

def assert_fails(out, message):
    assert out.returncode == 1
    assert message in out.stderr
    assert " = " not in out.stdout


def test_missing_file_fails(tmp_path):
    assert_fails(post(tmp_path), "write_waves.txt: no such file")
    write_bench(tmp_path)
    assert_fails(post("--boost", tmp_path), "boost_waves.txt: no such file")


def test_missing_folder_fails(tmp_path):
    assert_fails(post(tmp_path / "absent"), "no such file")


def test_missing_column_fails(tmp_path):
    names = [name for name in write.wave_columns() if name != "v(xdut.sb15_15)"]
    assert_fails(post(write_bench(tmp_path, names=names)), "no column 'v(xdut.sb15_15)'")


def test_missing_vboost_fails(tmp_path):
    boost_bench(tmp_path)
    path = tmp_path / write.BOOST_WAVES
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")
    assert_fails(post("--boost", tmp_path), "no column 'v(vboost)'")


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:40] + [replace_field(lines[40], 5, "x")] + lines[41:], "not a number"),
    (lambda lines: lines[:40] + [" ".join(lines[40].split()[:-1])] + lines[41:], "fields, header has"),
    (lambda lines: lines[:40] + [replace_field(lines[40], 7, "inf")] + lines[41:], "not finite"),
    (lambda lines: lines[:10], "points, at least"),
    (lambda lines: lines[:1] + lines[1:][::-1], "time runs backwards"),
    (lambda lines: lines[:1], "no data"),
])
def test_garbled_or_short_file_fails(tmp_path, damage, message):
    path = write_bench(tmp_path) / write.WAVES
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    assert_fails(post(tmp_path), message)


def test_file_cut_before_the_last_window_closes_fails(tmp_path):
    assert_fails(post(write_bench(tmp_path, stop=1500.0)), "before the last window closes at 1560.000 ns")


@pytest.mark.parametrize("change, message", [
    ({"v(wsel15)": [(0.0, 0.0)]}, "v(wsel15) does not rise through half of VNON_RETENT between 820 and 1060 ns"),
    ({"v(wsel0)": select_points(write.writes()[:1], 0)}, "v(wsel0) does not rise"),
    ({"v(vnon_retent)": [(0.0, 0.0)]}, "v(wsel0) does not rise"),
    ({"v(vnon_retent)": [(0.0, 0.0)], "v(wsel0)": [(at, level - 1e-6)
                                                  for at, level in select_points(write.writes(), 0)]},
     "v(wsel0) does not rise"),
])
def test_no_wsel_crossing_fails(tmp_path, change, message):
    assert_fails(post(write_bench(tmp_path, change=change)), message)


def test_no_wsel_crossing_in_the_boost_bench_fails(tmp_path):
    early = write.boost_writes()[:3]
    assert_fails(post("--boost", boost_bench(tmp_path, change={"v(wsel0)": select_points(early, 0)})),
                 "between 2560 and 3960 ns")


def test_run_folder_from_signoff_dir_or_argument(tmp_path):
    write_bench(tmp_path)
    boost_bench(tmp_path)
    by_env = post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert by_env.stdout == post(tmp_path).stdout and "time_ns" in by_env.stdout
    boost_env = post("--boost", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert boost_env.stdout == post("--boost", tmp_path).stdout and "speedup" in boost_env.stdout
    bare = dict(os.environ)
    bare.pop("SIGNOFF_DIR", None)
    assert_fails(post(env=bare), "set SIGNOFF_DIR")
    assert_fails(post(tmp_path, tmp_path), "usage: write.py [--boost | --pattern] [FOLDER]")
    assert_fails(post("--boot", tmp_path), "usage: write.py [--boost | --pattern] [FOLDER]")


# WRITE AT THE PATTERN'S SUPPLY

def pattern_bench(folder, shapes=None):
    schedule = write.pattern_writes()
    waves = bench_waves(schedule, write.WRITE_ROWS, shapes)
    save(folder / write.PATTERN_WAVES, waves, write.wave_columns(), write.stop_ns(schedule))
    return folder


def pattern_row_max():
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((REPO / "signoff" / "birlk.toml").read_text())["spec"]}
    return rows["cell_birlk16x16_write_pattern"]["max"]


def test_pattern_schedule_holds_a_write_past_the_row_bound():
    bound = pattern_row_max()
    for planned in write.pattern_writes():
        assert planned.fall_ns - planned.rise_ns > bound
        assert planned.window_ns > planned.fall_ns - planned.rise_ns
    starts = [planned.data_ns for planned in write.pattern_writes()]
    ends = [planned.rise_ns + planned.window_ns for planned in write.pattern_writes()]
    assert all(end <= start for end, start in zip(ends, starts[1:]))


@pytest.mark.parametrize("slow", [0, 3])
def test_pattern_write_just_inside_and_past_its_bound(tmp_path, slow):
    bound = pattern_row_max()
    for delay in (bound - 0.5, bound + 0.5):
        out = post("--pattern", pattern_bench(tmp_path, {(slow, 15): delay}))
        assert float(figures(out)["time_ns"]) == pytest.approx(delay, abs=0.05)
        assert figures(out)["stalled"] == "0"


def test_pattern_write_that_never_completes_prints_its_window(tmp_path):
    out = post("--pattern", pattern_bench(tmp_path, {(3, 0): None}))
    assert figures(out)["time_ns"] == f"{write.PATTERN_WINDOW_NS:.3f}"
    assert figures(out)["stalled"] == "1"


def test_pattern_bench_reads_only_its_own_file(tmp_path):
    write_bench(tmp_path)
    assert_fails(post("--pattern", tmp_path), "write_pattern_waves.txt: no such file")
    assert_fails(post("--pattern", "--boost", tmp_path), "usage: write.py [--boost | --pattern] [FOLDER]")
