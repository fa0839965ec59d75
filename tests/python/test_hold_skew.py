import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import hold_skew  # noqa: E402

GRID = [0.3, 0.35, 0.4, 0.45, 0.5]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


# VALUES

def test_values_are_keyed_by_process_temperature_and_boost(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "skew_hold_snm,sf temp=-40.0 vboost=0.7 vdd=0.45,12.5,mV,layout",
        "skew_hold_snm_mc,sf temp=-40.0 vboost=0.7 vdd=0.45 sample 3,10.25,mV,layout",
        "hold_snm,slow temp=27 vboost=0.5 vdd=0.5,159.7,mV,layout",
    ])
    points = hold_skew.read_values(path)
    assert points[("sf", -40.0, 0.7)] == {None: {0.45: 12.5}, 3: {0.45: 10.25}}
    assert points[("ss", 27.0, 0.5)] == {None: {0.5: 159.7}}


@pytest.mark.parametrize("line, message", [
    ("hold_snm,slow temp=27 vboost=0.5,159.7,mV,layout", "cannot read"),
    ("hold_snm,nokit temp=27 vboost=0.5 vdd=0.5,159.7,mV,layout", "unknown corner nokit"),
    ("hold_snm,slow temp=27 vboost=0.5 vdd=0.5,,mV,layout", "no figure"),
    ("hold_snm,slow temp=27 vboost=0.5 vdd=0.5,void,mV,layout", "no figure"),
])
def test_garbled_value_line_fails(tmp_path, line, message):
    path = write_values(tmp_path / "values.csv", [line])
    with pytest.raises(hold_skew.SkewError, match=message):
        hold_skew.read_values(path)


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(hold_skew.SkewError, match="no such file"):
        hold_skew.read_values(tmp_path / "absent.csv")
    (tmp_path / "bare.csv").write_text("a,b\n1,2\n")
    with pytest.raises(hold_skew.SkewError, match="no columns"):
        hold_skew.read_values(tmp_path / "bare.csv")


def test_runs_at_two_voltages_merge():
    low = {("tt", 27.0, 0.5): {None: {0.45: 150.0}, 1: {0.45: 140.0}}}
    high = {("tt", 27.0, 0.5): {None: {0.5: 170.0}, 1: {0.5: 160.0}}}
    points = hold_skew.merge_grid([low, high])
    assert points == {("tt", 27.0, 0.5): {None: {0.45: 150.0, 0.5: 170.0}, 1: {0.45: 140.0, 0.5: 160.0}}}


def test_a_figure_from_two_runs_fails():
    part = {("tt", 27.0, 0.5): {None: {0.5: 170.0}}}
    with pytest.raises(hold_skew.SkewError, match="two runs"):
        hold_skew.merge_grid([part, part])


# RETENTION VOLTAGE

@pytest.mark.parametrize("margin, expected", [(39.99, 0.4), (40.0, 0.35)])
def test_retention_voltage_just_at_the_limit(margin, expected):
    margins = {0.3: 10.0, 0.35: margin, 0.4: 60.0, 0.45: 80.0, 0.5: 100.0}
    assert hold_skew.retention_voltage(margins, GRID) == (expected, None)


def test_retention_voltage_stops_at_a_dip():
    # A point under the limit between passing ones sets the voltage above it.
    margins = {0.3: 45.0, 0.35: 50.0, 0.4: 30.0, 0.45: 80.0, 0.5: 100.0}
    assert hold_skew.retention_voltage(margins, GRID) == (0.45, None)


def test_retention_voltage_none_when_the_top_fails():
    margins = {vdd: 90.0 for vdd in GRID} | {0.5: 39.0}
    assert hold_skew.retention_voltage(margins, GRID) == (None, None)


def test_a_void_run_that_the_search_reaches_is_reported():
    # The search stops at the void 0.35 V run and says so; it never reads 0.3 V as a pass.
    assert hold_skew.retention_voltage({0.3: 50.0, 0.4: 50.0, 0.45: 50.0, 0.5: 50.0}, GRID) == (0.4, 0.35)
    assert hold_skew.voltage_text(0.4, GRID, 0.35) == "0.400, run at 0.35 V void"


def test_a_void_run_below_a_failing_point_does_not_matter():
    assert hold_skew.retention_voltage({0.35: 20.0, 0.4: 50.0, 0.45: 50.0, 0.5: 50.0}, GRID) == (0.4, None)


# POINT FIGURES

def sample_margins(lowest_passing, at_top):
    return {vdd: (at_top if vdd == 0.5 else 60.0 if vdd >= lowest_passing else 0.0) for vdd in GRID}


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_worst_sample_is_taken_in_both_orders(first, second):
    draws = {1: sample_margins(0.3, 70.0), 2: sample_margins(0.4, 55.0)}
    samples = {None: sample_margins(0.3, 80.0), first: draws[first], second: draws[second]}
    figures = hold_skew.point_figures(samples, GRID)
    assert figures["lowest"] == 55.0
    assert figures["drv_mc"] == 0.4
    assert figures["drv"] == 0.3
    assert figures["nominal"] == 80.0
    assert figures["samples"] == 2


def test_a_sample_that_never_holds_makes_the_point_fail_the_grid():
    samples = {None: sample_margins(0.3, 80.0), 1: sample_margins(0.3, 70.0), 2: {vdd: 0.0 for vdd in GRID}}
    figures = hold_skew.point_figures(samples, GRID)
    assert figures["drv_mc"] is None
    assert hold_skew.voltage_text(figures["drv_mc"], GRID) == "above 0.5"


def test_a_void_sample_run_is_carried_to_the_table():
    void = {vdd: 60.0 for vdd in GRID if vdd != 0.35}
    samples = {None: sample_margins(0.3, 80.0), 1: sample_margins(0.3, 70.0), 2: void}
    figures = hold_skew.point_figures(samples, GRID)
    assert (figures["drv_mc"], figures["drv_mc_void"]) == (0.4, 0.35)


def test_point_without_nominal_or_samples_fails():
    with pytest.raises(hold_skew.SkewError, match="no nominal run"):
        hold_skew.point_figures({1: sample_margins(0.3, 70.0)}, GRID)
    with pytest.raises(hold_skew.SkewError, match="no mismatch sample"):
        hold_skew.point_figures({None: sample_margins(0.3, 70.0)}, GRID)


def test_sigma_by_hand():
    samples = {None: sample_margins(0.3, 80.0), 1: sample_margins(0.3, 50.0), 2: sample_margins(0.3, 54.0)}
    # Two samples 4 mV apart have a sample standard deviation of 4 / sqrt(2).
    assert hold_skew.point_figures(samples, GRID)["sigma"] == pytest.approx(2.8284, abs=1e-4)


def test_tables_list_processes_in_order():
    points = {
        ("sf", -40.0, 0.7): {None: sample_margins(0.45, 74.0), 1: sample_margins(0.45, 60.0)},
        ("tt", 27.0, 0.5): {None: sample_margins(0.3, 170.0), 1: sample_margins(0.3, 150.0)},
    }
    margin, retention = hold_skew.tables(points, GRID)
    rows = [line for line in margin.splitlines() if line.startswith("| tt") or line.startswith("| sf")]
    assert rows == ["| tt | 27 | 0.5 | 170.0 | 150.0 | 0.0 |", "| sf | -40 | 0.7 | 74.0 | 60.0 | 0.0 |"]
    assert "| sf | -40 | 0.7 | 0.450 | 0.450 |" in retention


# CAPPED CONFIGURATIONS

SCRATCH = hold_skew.REPO / "build" / "tests" / "capped"


def test_capped_copy_adds_minutes_to_the_hold_bench():
    path = hold_skew.capped_config("signoff/crossings.toml", 2, SCRATCH)
    text = (hold_skew.REPO / path).read_text()
    assert 'name = "hold"\nminutes = 2\n' in text
    assert text.replace("minutes = 2\n", "") == (hold_skew.REPO / "signoff" / "crossings.toml").read_text()


def test_capped_copy_refuses_a_configuration_without_one_hold_bench():
    source = hold_skew.REPO / "build" / "tests" / "nohold.toml"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text('name = "nokit"\n')
    with pytest.raises(hold_skew.SkewError, match="one hold bench"):
        hold_skew.capped_config(str(source.relative_to(hold_skew.REPO)), 2, SCRATCH)


# RUN FOLDERS

def make_run(root, name, text):
    folder = root / "spec" / "hold" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


def test_run_folders_give_figures_and_skip_void_runs(tmp_path):
    make_run(tmp_path, "sf_temp_-40_vboost_0.7_vdd_0.45", "butterfly lobes: ...\nsnm_mv = 12.500\n")
    make_run(tmp_path, "sf_temp_-40_vboost_0.7_vdd_0.45_sample_3", "snm_mv = 10.250\n")
    make_run(tmp_path, "sf_temp_-40_vboost_0.7_vdd_0.45_sample_4", None)
    make_run(tmp_path, "sf_temp_-40_vboost_0.7_vdd_0.45_sample_5", "snm.py: no such file\n")
    points = hold_skew.read_runs(tmp_path)
    assert points == {("sf", -40.0, 0.7): {None: {0.45: 12.5}, 3: {0.45: 10.25}}}


@pytest.mark.parametrize("name, text, message", [
    ("sf_temp_-40_vboost_0.7", "snm_mv = 1.0\n", "cannot read the folder name"),
    ("nokit_temp_-40_vboost_0.7_vdd_0.5", "snm_mv = 1.0\n", "unknown corner nokit"),
    ("sf_temp_-40_vboost_0.7_vdd_0.5", "snm_mv = x\n", "no number"),
    ("sf_temp_-40_vboost_0.7_vdd_0.5", "snm_mv = 1.0\nsnm_mv = 2.0\n", "2 figures"),
])
def test_garbled_run_folder_fails(tmp_path, name, text, message):
    make_run(tmp_path, name, text)
    with pytest.raises(hold_skew.SkewError, match=message):
        hold_skew.read_runs(tmp_path)


def test_missing_run_folders_fail(tmp_path):
    with pytest.raises(hold_skew.SkewError, match="no run folders"):
        hold_skew.read_runs(tmp_path)


def test_values_csv_must_agree_with_the_run_folders():
    points = {("tt", 27.0, 0.5): {None: {0.5: 170.0}}}
    hold_skew.check_against(points, {("tt", 27.0, 0.5): {None: {0.5: 170.005}}})
    with pytest.raises(hold_skew.SkewError, match="values.csv has 170.5"):
        hold_skew.check_against(points, {("tt", 27.0, 0.5): {None: {0.5: 170.5}}})
    with pytest.raises(hold_skew.SkewError, match="its run folder None"):
        hold_skew.check_against(points, {("tt", 27.0, 0.5): {1: {0.5: 170.0}}})


def test_a_margin_held_at_the_foot_of_the_grid_is_a_bound():
    assert hold_skew.voltage_text(0.3, GRID) == "0.300 or lower"
    assert hold_skew.voltage_text(0.35, GRID) == "0.350"
