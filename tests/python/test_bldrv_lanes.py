import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "scripts"))
import bldrv_lanes  # noqa: E402


# JOGS

def test_short_jog_is_lengthened_to_the_area_rule():
    x1, y1, x2, y2 = bldrv_lanes.jog(5.0, 10.0, 5.0)
    assert (x2 - x1) * (y2 - y1) == pytest.approx(bldrv_lanes.M3_AREA)
    assert (x1 + x2) / 2 == pytest.approx(5.0)


def test_long_jog_reaches_past_both_vias():
    x1, _, x2, _ = bldrv_lanes.jog(2.0, 10.0, 6.0)
    assert (x1, x2) == (pytest.approx(2.0 - bldrv_lanes.JOG_REACH), pytest.approx(6.0 + bldrv_lanes.JOG_REACH))


@pytest.mark.parametrize("x", [bldrv_lanes.KEEP + 0.05, bldrv_lanes.LIMIT - 0.05])
def test_lengthened_jog_stays_out_of_the_keep_out_strips(x):
    x1, _, x2, _ = bldrv_lanes.jog(x, 10.0, x)
    assert x1 >= bldrv_lanes.KEEP - 1e-9
    assert x2 <= bldrv_lanes.LIMIT + 1e-9


def test_bitline_jog_may_start_in_the_strip():
    x1, _, x2, _ = bldrv_lanes.jog(0.625, 0.35, 0.97)
    assert x1 < bldrv_lanes.KEEP
    assert x2 >= 0.97 + bldrv_lanes.JOG_REACH


# SPACING

@pytest.mark.parametrize("gap, clash", [(0.29, True), (0.31, False)])
def test_spacing_just_inside_and_just_past(gap, clash):
    a = (0.0, 0.0, 1.0, 1.0)
    for b in [(1.0 + gap, 0.0, 2.0, 1.0), (0.0, 1.0 + gap, 1.0, 2.0)]:
        assert bldrv_lanes.near(a, b, 0.3) is clash
        assert bldrv_lanes.near(b, a, 0.3) is clash


def test_pins_of_two_nets_on_one_spot_clash_and_of_one_net_do_not():
    lanes = {"GA": 3.0, "GB": 3.0, "D": 8.0}
    plan = bldrv_lanes.Plan([("GA", 3.0, 5.0, True), ("GB", 3.0, 5.0, True)])
    layers = {layer for layer, _, _ in plan.clashes(lanes, [0.0, 0.0])}
    assert {"metal2", "metal3", "metal4"} <= layers
    plan = bldrv_lanes.Plan([("GA", 3.0, 5.0, True), ("GA", 3.0, 5.5, True)])
    assert plan.clashes({"GA": 3.0, "D": 8.0}, [0.0, 0.0]) == []


def test_lift_clears_a_neighbour():
    lanes = {"GA": 6.0, "GB": 2.0, "D": 8.5}
    plan = bldrv_lanes.Plan([("GA", 4.0, 5.0, True), ("GB", 4.8, 5.0, True)])
    assert plan.clashes(lanes, [0.0, 0.0])
    assert plan.clashes(lanes, [0.0, 1.26]) == []


# TABLES

def test_tables_key_each_lift_by_column_net_and_count():
    columns = [("PU", [("VHB", 1.0, 2.0), ("BL", 2.0, 2.0), ("VHB", 1.0, 3.0)])]
    lifts = [0.0, 0.0, -0.63, 0.0, 0.63]
    text = bldrv_lanes.tables(columns, {"BL": 0.97, "BLB": 9.0, "VHB": 5.0, "D": 4.0}, lifts,
                              ["BL", "BLB", "VHB", "D"])
    assert "    variable lanes {BL 0.97 BLB 9 VHB 5 D 4}\n" in text
    assert "{PU VHB 2} -0.63" in text
    assert "BL 0.35 BLB 0.98" in text


def test_the_driver_holds_the_tables_of_its_lane_search():
    source = (REPO / "magic" / "bldrv.tcl").read_text()
    assert source.count("    variable lanes {") == 1
    assert "scripts/bldrv_lanes.py" in source
