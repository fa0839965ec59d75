import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import snm  # noqa: E402
import snm_loop  # noqa: E402

VDD = 0.5
CASES = REPO / "tests" / "cases" / "snm"


# CURVES

def sharp_step(trip, points=501, width=1e-7):
    """Inverter output against its input, falling within 0.1 uV around trip."""
    x = [VDD * index / (points - 1) for index in range(points)]
    x = sorted([value for value in x if abs(value - trip) > width] + [trip - width / 2, trip + width / 2])
    return x, [VDD if value < trip else 0.0 for value in x]


def sampled_step(trip, step_v=1e-3):
    x = [index * step_v for index in range(round(VDD / step_v) + 1)]
    return x, [VDD if value < trip - 1e-12 else 0.0 if value > trip + 1e-12 else VDD / 2 for value in x]


def smooth(trip, gain=40.0, points=501):
    x = [VDD * index / (points - 1) for index in range(points)]
    return x, [VDD / 2 * (1 - math.tanh(gain * (value - trip))) for value in x]


def butterfly(drive_qb, drive_q):
    """Lobes of the cell whose QB inverter is drive_qb and whose Q inverter is drive_q."""
    (q, qb_of_q), (qb, q_of_qb) = drive_qb, drive_q
    return snm.lobes(q, qb_of_q, qb, q_of_qb)


def write_curve(path, sweep, q, qb):
    rows = ["v-sweep v(q) v(qb)"] + [f"{s:.9e} {a:.9e} {b:.9e}" for s, a, b in zip(sweep, q, qb)]
    path.write_text("\n".join(rows) + "\n")


def post(*args, env=None):
    return subprocess.run([sys.executable, str(REPO / "measure" / "snm.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


# BUTTERFLY

def test_ideal_step_pair_gives_half_the_supply():
    q_low, q_high = butterfly(sharp_step(VDD / 2), sharp_step(VDD / 2))
    assert q_low == pytest.approx(VDD / 2, abs=1e-3)
    assert q_high == pytest.approx(VDD / 2, abs=1e-3)


def test_sampled_step_loses_at_most_one_sweep_step():
    # The hold testbench sweeps in 5 mV steps, so a step is drawn as a ramp of 5 mV.
    lobes = butterfly(sampled_step(VDD / 2, 5e-3), sampled_step(VDD / 2, 5e-3))
    for side in lobes:
        assert VDD / 2 - 5e-3 - 1e-9 <= side <= VDD / 2


@pytest.mark.parametrize("trip_qb, trip_q, q_low, q_high", [
    (0.20, 0.25, 0.20, 0.25),
    (0.25, 0.20, 0.25, 0.20),
    (0.30, 0.35, 0.15, 0.20),
    (0.35, 0.30, 0.20, 0.15),
])
def test_unequal_lobes_give_the_smaller_one(trip_qb, trip_q, q_low, q_high):
    # A stored 0 is bounded by the QB inverter's trip and by VDD less the Q inverter's trip.
    drive_qb, drive_q = sharp_step(trip_qb), sharp_step(trip_q)
    lobes = butterfly(drive_qb, drive_q)
    assert lobes == pytest.approx((q_low, q_high), abs=1e-6)
    assert snm.smaller_lobe(*lobes) == pytest.approx(min(q_low, q_high), abs=1e-6)


@pytest.mark.parametrize("trip, expected_mv", [(0.0395, 39.5), (0.0405, 40.5)])
def test_just_bistable_near_the_limit(trip, expected_mv):
    snm_mv = snm.butterfly_snm(*sharp_step(trip), *sharp_step(VDD / 2)) * 1e3
    assert snm_mv == pytest.approx(expected_mv, abs=0.01)


@pytest.mark.parametrize("trip_qb, trip_q", [(0.20, 0.30), (0.30, 0.20), (0.15, 0.15)])
def test_square_matches_noise_sources_on_smooth_inverters(trip_qb, trip_q):
    drive_qb, drive_q = smooth(trip_qb), smooth(trip_q)
    x = drive_qb[0]
    noise = snm_loop.noise_margins(x, drive_q[1], drive_qb[1], VDD)
    assert butterfly(drive_qb, drive_q) == pytest.approx(noise, abs=2e-4)


def test_monostable_pair_prints_zero(tmp_path):
    x = [VDD * index / 100 for index in range(101)]
    weak = [0.75 * VDD - 0.5 * value for value in x]
    assert butterfly((x, weak), (x, weak)) == (None, None)
    write_curve(tmp_path / snm.FORCED_Q, x, x, weak)
    write_curve(tmp_path / snm.FORCED_QB, x, weak, x)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "snm_mv = 0.000" in result.stdout
    assert "not bistable" in result.stdout


# POST SCRIPT

def test_post_script_reads_the_run_folder(tmp_path):
    x, qb_of_q = sharp_step(0.2)
    y, q_of_qb = sharp_step(0.3)
    write_curve(tmp_path / snm.FORCED_Q, x, x, qb_of_q)
    write_curve(tmp_path / snm.FORCED_QB, y, q_of_qb, y)
    result = post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == "snm_mv = 200.000"


@pytest.mark.parametrize("case, message", [
    ("missing_column", "no column 'v(qb)'"),
    ("garbled_number", "not a number"),
    ("too_few_points", "at least 21"),
    ("not_finite", "not finite"),
    ("not_forced", "not forced"),
])
def test_bad_curve_file_fails(tmp_path, case, message):
    good = tmp_path / snm.FORCED_QB
    qb, q_of_qb = sharp_step(VDD / 2)
    write_curve(good, qb, q_of_qb, qb)
    result = post(CASES / f"{case}.txt", good)
    assert result.returncode != 0
    assert message in result.stderr
    assert "snm_mv" not in result.stdout


def test_missing_curve_file_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


# SECOND METHOD

def netlist(schematic, folder, top_is_subckt):
    target = folder / f"{schematic}.spice"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(REPO / "xschem" / "xschemrc"),
                    "--tcl", f"set top_is_subckt {top_is_subckt}", "-o", str(folder),
                    "-N", target.name, str(REPO / "xschem" / f"{schematic}.sch")],
                   capture_output=True, text=True, timeout=120)
    assert target.is_file(), f"xschem wrote no netlist of {schematic}"
    return target


def test_snm_second_method(tmp_path):
    deck = netlist("hold_tb", tmp_path, 0)
    cell = netlist("bit10t", tmp_path, 1)
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("*")
    assert not any(line.lower().startswith(".subckt hold_tb") for line in lines)

    point = dict(process="tt", temp=27, vdd=0.5, vboost=0.7, gmin=1e-19)
    bench = snm_loop.bench_lobes(tmp_path / "butterfly", deck, **point)
    noise = snm_loop.noise_lobes(tmp_path / "noise", cell, **point)
    assert None not in bench
    for square, upset in zip(bench, noise):
        assert square == pytest.approx(upset, rel=0.02)

    assert snm_loop.released_share(tmp_path / "butterfly") < 1e-3


# LOBE CLOSING AT A RAIL

RAIL_CASE = REPO / "tests" / "fixtures" / "snm-lobe-closing-at-rail"


def rail_curves():
    return snm.read_curve(RAIL_CASE / snm.FORCED_Q), snm.read_curve(RAIL_CASE / snm.FORCED_QB)


def test_lobe_closing_past_the_rail_counts():
    # Sample 612230005 at ff, -40 C, VBOOST 0.5 V: the stored 1 sits 2.5 uV above VRETENT.
    result = post(RAIL_CASE)
    assert result.returncode == 0, result.stderr
    assert "Q low 154.53 mV, Q high 153.94 mV" in result.stdout
    assert result.stdout.strip().splitlines()[-1] == "snm_mv = 153.936"


def test_rail_case_matches_noise_sources():
    first, second = rail_curves()
    square = snm.lobes(first["v(q)"], first["v(qb)"], second["v(qb)"], second["v(q)"])
    upset = snm_loop.curve_lobes(RAIL_CASE, VDD)
    assert None not in square
    assert square == pytest.approx(upset, rel=2e-3)


# The read node of one curve, scaled so that its end at the upper rail lies 10 uV
# past RAIL_V outside the sweep (open lobe) or inside it (a crossing within the
# sweep). Scaling leaves its end at 0 V where it was.
@pytest.mark.parametrize("curve, node, lobe", [
    (snm.FORCED_QB, "v(q)", 1),    # stored 1: Q with QB at 0 V
    (snm.FORCED_Q, "v(qb)", 0),    # stored 0: QB with Q at 0 V
])
@pytest.mark.parametrize("outward", [True, False])
def test_rail_shift_just_past_the_tolerance(tmp_path, curve, node, lobe, outward):
    first, second = rail_curves()
    curves = {snm.FORCED_Q: first, snm.FORCED_QB: second}
    values = curves[curve][node]
    target = VDD + snm.RAIL_V + 1e-5 if outward else VDD - snm.RAIL_V - 1e-5
    scale = target / values[0]
    curves[curve] = dict(curves[curve], **{node: [value * scale for value in values]})
    for name, data in curves.items():
        write_curve(tmp_path / name, data["v-sweep"], data["v(q)"], data["v(qb)"])

    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    snm_mv = float(result.stdout.strip().splitlines()[-1].split("=")[1])
    lobes = snm.lobes(curves[snm.FORCED_Q]["v(q)"], curves[snm.FORCED_Q]["v(qb)"],
                      curves[snm.FORCED_QB]["v(qb)"], curves[snm.FORCED_QB]["v(q)"])
    if outward:
        assert lobes[lobe] is None
        assert lobes[1 - lobe] is not None
        assert snm_mv == 0.0
        assert "not bistable" in result.stdout
    else:
        assert None not in lobes
        assert snm_mv == pytest.approx(153.9, abs=2.0)


def test_rail_extension_needs_distinct_sweep_ends():
    with pytest.raises(snm.CurveError, match="distinct sweep values"):
        snm.extend([0.0, 0.0, 0.5], [0.5, 0.5, 0.0])
