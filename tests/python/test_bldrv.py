import math
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import bldrv  # noqa: E402

VDD, VBOOST, VSLEEP = 0.8, 1.3, 3.3
RAMP = 1.0  # ns, bitline edge of the synthetic waveforms, 0% to 100%
ACTIVE_END = bldrv.UNPOWERED[1]
VNR_OFF = bldrv.PARKS[-1][1]
HOLD_START, HOLD_SWAP, HOLD_HIGH, STOP = bldrv.HOLDS[0][1], bldrv.HOLDS[0][2], bldrv.HOLDS[1][1], bldrv.HOLDS[1][2]
HOLD_EDGES = [(HOLD_START, HOLD_START + 1, 0.0), (HOLD_SWAP, HOLD_HIGH, 0.7)]
ENABLE = [(at - 0.5, at + 0.5, level) for _, up, down in bldrv.WRITES for at, level in ((up, VDD), (down, 0.0))]
CONFIGS = ("signoff/birlk.toml",)


# ROWS

def rows_max(name):
    rows = {row["name"]: row for row in tomllib.loads((REPO / CONFIGS[0]).read_text()).get("spec", [])}
    return rows[name]["max"]


def bounds():
    """The max of each cell_bldrv row, from the first configuration that holds them."""
    for name in CONFIGS:
        path = REPO / name
        if not path.is_file():
            continue
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
        found = {key: rows[f"cell_bldrv_{key}"]["max"] for key in ("high", "low", "delay", "leak")
                 if f"cell_bldrv_{key}" in rows}
        if found:
            assert len(found) == 4, f"{name} holds only {sorted(found)} of the bldrv rows"
            return found
    raise AssertionError(f"no cell_bldrv rows in {', '.join(CONFIGS)}")


# SYNTHETIC WAVEFORMS

def ramp(at, start, stop, low, high):
    if at <= start:
        return low
    if at >= stop:
        return high
    return low + (high - low) * (at - start) / (stop - start)


def steps(at, start, edges):
    """A wave from start through edges (t0, t1, level), each a linear ramp from the level before."""
    value = start
    for t0, t1, level in edges:
        if at < t0:
            return value
        value = ramp(at, t0, t1, value, level)
    return value


def bitline(line, delay, short, low):
    """A bitline that rises delay ns after its WE edge, sits short of VBOOST, then parks at low."""
    (_, up, down) = next(write for write in bldrv.WRITES if write[0] == line)
    rise = up + delay - 0.9 * RAMP   # 90% of the ramp falls at up + delay
    high = VBOOST - short
    edges = [(0, 1, low), (rise, rise + RAMP, high), (down + 3, down + 3 + RAMP, low)]
    edges += HOLD_EDGES
    return lambda at: steps(at, low, edges)


def write_cell_run(path, settles=(10.0, 10.0), dips=(None, None), stop=bldrv.CELL_END_NS):
    """The run with the selected cell: each bitline closes on VBOOST linearly from 100 mV short at
    its WE edge and enters the 20 mV band settle ns later, or never when settle is None. A dip at
    time t takes it 50 mV short for 2 ns."""
    def line_wave(line, settle, dip):
        up, down = next((up, down) for name, up, down in bldrv.WRITES if name == line)
        span = None if settle is None else settle / 0.8

        def wave(at):
            if at < up or at > down + 1:
                return 0.0
            short = 0.1 if span is None else max(0.0, 0.1 * (1 - (at - up) / span))
            if dip is not None and dip <= at <= dip + 2:
                short = 0.05
            return VBOOST - short
        return wave

    times = sorted({float(t) for t in range(0, int(stop) + 1)} | {t + 0.25 for t in range(0, int(stop))})
    lines = {line: line_wave(line, settle, dip) for line, settle, dip in zip(("BL", "BLB"), settles, dips)}
    names = list(bldrv.CELL_COLUMNS)
    waves = {"v(we)": lambda at: steps(at, 0.0, ENABLE), "v(bl)": lines["BL"], "v(blb)": lines["BLB"],
             "v(vnon_retent)": lambda at: VDD, "v(vboost)": lambda at: VBOOST,
             "v(q)": lambda at: 0.0, "v(qb)": lambda at: VDD}
    text = [" ".join(names)]
    for at in times:
        text.append(" ".join(f"{(at * 1e-9 if name == 'time' else waves[name](at)):.9e}" for name in names))
    (path / bldrv.CELL_WAVES).write_text("\n".join(text) + "\n")


def write_run(path, delays=(3.0, 3.0), shorts=(1e-5, 1e-5), lows=(1e-6, 1e-6), leaks=((2e-12, 2e-12), (4e-12, 4e-12)),
              we=None, vboost_standby=0.7, stop=STOP, columns=None, drop_after=None, settles=(10.0, 10.0)):
    write_cell_run(path, settles)
    times = set(range(0, int(ACTIVE_END) + 1)) | {float(t) for t in range(int(ACTIVE_END), int(stop) + 1, 100)}
    times |= {t + 0.5 for t in range(0, int(ACTIVE_END))}
    for line, delay in zip(("BL", "BLB"), delays):
        if delay is not None:
            up = next(write for write in bldrv.WRITES if write[0] == line)[1]
            for k in range(11):
                times.add(up + delay - 0.9 * RAMP + k * RAMP / 10)
    times = sorted(t for t in times if t <= stop)
    we = we or ENABLE
    lines = {}
    for line, delay, short, low in zip(("BL", "BLB"), delays, shorts, lows):
        if delay is None:
            lines[line] = lambda at, low=low: steps(at, low, HOLD_EDGES)
        else:
            lines[line] = bitline(line, delay, short, low)

    def current(line_index, at):
        if HOLD_START < at <= HOLD_SWAP:
            return leaks[0][line_index]
        if HOLD_HIGH < at:
            return -leaks[1][line_index]
        return 0.0

    names = columns or ["time", "v(d)", "v(we)", "v(bl)", "v(blb)", "v(vnon_retent)", "v(vboost)", "v(sleep_b)",
                        "i(vhbl)", "i(vhblb)"]
    waves = {
        "v(d)": lambda at: 0.0,
        "v(we)": lambda at: steps(at, 0.0, we),
        "v(bl)": lines["BL"],
        "v(blb)": lines["BLB"],
        "v(vnon_retent)": lambda at: ramp(at, VNR_OFF, VNR_OFF + 10, VDD, 0.0),
        "v(vboost)": lambda at: ramp(at, ACTIVE_END + 100, ACTIVE_END + 200, VBOOST, vboost_standby),
        "v(sleep_b)": lambda at: ramp(at, ACTIVE_END, ACTIVE_END + 10, VSLEEP, 0.0),
        "i(vhbl)": lambda at: current(0, at),
        "i(vhblb)": lambda at: current(1, at),
    }
    text = [" ".join(names)]
    for at in times:
        if drop_after is not None and at > drop_after:
            break
        text.append(" ".join(f"{(at * 1e-9 if name == 'time' else waves[name](at)):.9e}" for name in names))
    (path / bldrv.WAVES).write_text("\n".join(text) + "\n")
    return path


def figures(folder):
    lines = bldrv.report(bldrv.measure_folder(folder))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


# HEALTHY RUN

def test_rise_with_the_cell_around_its_bound(tmp_path):
    bound = rows_max("cell_bldrv_rise")
    for settle in (bound - 0.5, bound + 0.5):
        found = figures(write_run(tmp_path, settles=(settle, 5.0)))
        assert found["rise_ns"] == pytest.approx(settle, abs=0.05)


@pytest.mark.parametrize("settles", [(20.0, 40.0), (40.0, 20.0)])
def test_slower_bitline_with_the_cell_sets_the_rise(tmp_path, settles):
    assert figures(write_run(tmp_path, settles=settles))["rise_ns"] == pytest.approx(40.0, abs=0.05)


def test_bitline_that_never_settles_prints_the_rise_window(tmp_path):
    write_run(tmp_path)
    write_cell_run(tmp_path, settles=(None, 10.0))
    lines = bldrv.report(bldrv.measure_folder(tmp_path))
    assert "rise_ns = 500" in lines
    assert any("BL with the selected cell" in line and "STALLED" in line for line in lines)


def test_bitline_that_leaves_the_band_counts_from_its_last_entry(tmp_path):
    write_run(tmp_path)
    up = bldrv.WRITES[0][1]
    write_cell_run(tmp_path, settles=(10.0, 10.0), dips=(up + 60.0, None))
    assert figures(tmp_path)["rise_ns"] == pytest.approx(62.0 + 0.6, abs=0.7)


def test_missing_cell_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / bldrv.CELL_WAVES).unlink()
    with pytest.raises(bldrv.BenchError, match="no such file"):
        bldrv.measure_folder(tmp_path)


def test_cell_run_that_ends_early_fails(tmp_path):
    write_run(tmp_path)
    write_cell_run(tmp_path, stop=2000.0)
    with pytest.raises(bldrv.BenchError, match="before 3200"):
        bldrv.measure_folder(tmp_path)


def test_clean_run_gives_every_figure(tmp_path):
    found = figures(write_run(tmp_path))
    assert found["delay_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["stalled"] == 0
    assert found["high_mv"] == pytest.approx(1e-2, rel=1e-3)
    assert found["low_mv"] == pytest.approx(1e-3, rel=1e-3)
    assert found["leak_na"] == pytest.approx(4e-3, rel=1e-3)


def test_rows_are_found():
    assert set(bounds()) == {"high", "low", "delay", "leak"}


# JUST INSIDE AND JUST PAST EACH BOUND

@pytest.mark.parametrize("side", [-1, 1])
def test_high_level_around_its_bound(tmp_path, side):
    bound = bounds()["high"]
    short = (bound + side * 0.5) * 1e-3
    found = figures(write_run(tmp_path, shorts=(short, 1e-5)))
    assert (found["high_mv"] > bound) == (side > 0)


@pytest.mark.parametrize("side", [-1, 1])
def test_low_level_around_its_bound(tmp_path, side):
    bound = bounds()["low"]
    found = figures(write_run(tmp_path, lows=(1e-6, (bound + side * 0.5) * 1e-3)))
    assert (found["low_mv"] > bound) == (side > 0)


@pytest.mark.parametrize("side", [-1, 1])
def test_delay_around_its_bound(tmp_path, side):
    bound = bounds()["delay"]
    found = figures(write_run(tmp_path, delays=(3.0, bound + side * 0.5)))
    assert (found["delay_ns"] > bound) == (side > 0)
    assert found["stalled"] == 0


@pytest.mark.parametrize("side", [-1, 1])
def test_leak_around_its_bound(tmp_path, side):
    bound = bounds()["leak"]
    current = (bound + side * 0.05 * bound) * 1e-9
    found = figures(write_run(tmp_path, leaks=((2e-12, 2e-12), (4e-12, current))))
    assert (found["leak_na"] > bound) == (side > 0)


# WORST OF SEVERAL, IN BOTH ORDERS

@pytest.mark.parametrize("delays", [(3.0, 7.0), (7.0, 3.0)])
def test_slower_bitline_sets_the_delay(tmp_path, delays):
    assert figures(write_run(tmp_path, delays=delays))["delay_ns"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("shorts", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_weaker_high_level_sets_the_figure(tmp_path, shorts):
    assert figures(write_run(tmp_path, shorts=shorts))["high_mv"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("lows", [(1e-4, 3e-3), (3e-3, 1e-4)])
def test_higher_low_level_sets_the_figure(tmp_path, lows):
    assert figures(write_run(tmp_path, lows=lows))["low_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("leaks", [((5e-12, 1e-12), (2e-12, 3e-12)), ((1e-12, 2e-12), (3e-12, 5e-12))])
def test_largest_standby_current_sets_the_leak(tmp_path, leaks):
    assert figures(write_run(tmp_path, leaks=leaks))["leak_na"] == pytest.approx(5e-3, rel=1e-3)


def test_negative_deviations_count_by_size(tmp_path):
    found = figures(write_run(tmp_path, shorts=(-2e-3, 1e-5), lows=(-3e-3, 1e-6)))
    assert found["high_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["low_mv"] == pytest.approx(3.0, rel=1e-3)


# STALLS

def test_rise_just_inside_the_window_completes(tmp_path):
    found = figures(write_run(tmp_path, delays=(3.0, 990.0)))
    assert found["stalled"] == 0
    assert found["delay_ns"] == pytest.approx(990.0, abs=0.01)


def test_rise_just_past_the_window_is_stalled(tmp_path):
    found = figures(write_run(tmp_path, delays=(3.0, 1000.5)))
    assert found["stalled"] == 1
    assert found["delay_ns"] == pytest.approx(1000.0, abs=0.01)


def test_bitline_that_never_rises_prints_the_window(tmp_path):
    found = figures(write_run(tmp_path, delays=(3.0, None)))
    assert found["stalled"] == 1
    assert found["delay_ns"] == pytest.approx(1000.0, abs=0.01)
    assert found["high_mv"] == pytest.approx(VBOOST * 1e3, rel=1e-3)


def test_rise_short_of_ninety_percent_is_stalled(tmp_path):
    short = 0.11 * VBOOST
    found = figures(write_run(tmp_path, shorts=(short, 1e-5)))
    assert found["stalled"] == 1
    assert found["delay_ns"] == pytest.approx(1000.0, abs=0.01)


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(bldrv.BenchError, match="no such file"):
        bldrv.measure_folder(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("1.300000000e+00", "1.3x", 1), "not a number"),
    (lambda text: text.replace("1.300000000e+00", "nan", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:20]), "points"),
    (lambda text: text.replace(" 0.000000000e+00\n", "\n", 1), "fields"),
])
def test_garbled_or_short_file_fails(tmp_path, damage, message):
    path = write_run(tmp_path) / bldrv.WAVES
    path.write_text(damage(path.read_text()))
    with pytest.raises(bldrv.BenchError, match=message):
        bldrv.measure_folder(tmp_path)


def test_missing_column_fails(tmp_path):
    columns = ["time", "v(d)", "v(we)", "v(bl)", "v(blb)", "v(vnon_retent)", "v(vboost)", "v(sleep_b)", "i(vhbl)"]
    write_run(tmp_path, columns=columns)
    with pytest.raises(bldrv.BenchError, match="no column 'i\\(vhblb\\)'"):
        bldrv.measure_folder(tmp_path)


def test_run_that_ends_early_fails(tmp_path):
    write_run(tmp_path, drop_after=HOLD_HIGH + 1000.0)
    with pytest.raises(bldrv.BenchError, match="ends at"):
        bldrv.measure_folder(tmp_path)


def test_enable_off_its_schedule_fails(tmp_path):
    we = list(ENABLE)
    we[2] = (we[2][0] + 100, we[2][1] + 100, VDD)
    write_run(tmp_path, we=we)
    with pytest.raises(bldrv.BenchError, match="do not match the schedule"):
        bldrv.measure_folder(tmp_path)


def test_hold_outside_standby_fails(tmp_path):
    write_run(tmp_path, vboost_standby=0.8)
    with pytest.raises(bldrv.BenchError, match="no standby hold"):
        bldrv.measure_folder(tmp_path)


def test_run_folder_from_signoff_dir_or_argument(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bldrv.BenchError, match="SIGNOFF_DIR"):
        bldrv.run_folder([])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bldrv.run_folder([]) == tmp_path
    assert bldrv.run_folder(["elsewhere"]) == Path("elsewhere")
    with pytest.raises(bldrv.BenchError, match="usage"):
        bldrv.run_folder(["one", "two"])


def test_figures_are_finite_numbers(tmp_path):
    for value in figures(write_run(tmp_path)).values():
        assert math.isfinite(value)
