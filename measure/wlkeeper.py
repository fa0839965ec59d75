#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import thin_stress  # noqa: E402
import wrdata  # noqa: E402
from lvlconv import MeasureError, crossings, read_waves, sample  # noqa: E402

# BENCH SCHEDULE
RISE_NS = 20.0          # WSEL rising through 50%
FALL_NS = 320.0         # WSEL falling through 50%
WINDOW_NS = 300.0
SETTLE_NS = 1.0
STANDBY_NS = 500.0      # VBOOST has reached 0.7 V by then
COLUMNS = ["time", "v(wsel)", "v(wwlb)", "v(vboost)", "v(vnon_retent)", "v(sleep_b)"]
SWITCHING = (("wlkeeper_active.txt", ""), ("wlkeeper_unboosted.txt", "unboosted_"))
STANDBY = "wlkeeper_standby.txt"
STRESS = "wlkeeper_stress.txt"
SELECT_BAND_V = 0.02    # WWLB within this of VSS once selected
RELEASE_BAND_V = 0.05   # WWLB within this of VBOOST once released


def select_edges(waves):
    time = waves["time"]
    supply = sample(time, waves["v(vnon_retent)"], RISE_NS)
    if supply <= 0:
        raise MeasureError("VNON_RETENT is not powered in a switching run")
    edges = crossings(time, waves["v(wsel)"], supply / 2)
    if [rising for _, rising in edges] != [True, False]:
        raise MeasureError(f"WSEL crosses 50% {len(edges)} times, a rise and a fall expected")
    for (at, _), planned in zip(edges, (RISE_NS, FALL_NS)):
        if abs(at - planned) > 1.0:
            raise MeasureError(f"WSEL crosses 50% at {at:.2f} ns, the schedule has {planned:.2f} ns")
    return [at for at, _ in edges]


def measure_switching(waves):
    """delay_ns (worse edge, the window when WWLB stalls), high_mv and low_mv of WWLB."""
    time = waves["time"]
    rise, fall = select_edges(waves)
    delays, stalled, levels = [], 0, {}
    # WWLB falls when the row is selected and rises when it is released.
    for start, falling in ((rise, True), (fall, False)):
        boost = sample(time, waves["v(vboost)"], start)
        if boost <= 0:
            raise MeasureError("VBOOST is not powered in a switching run")
        end = start + WINDOW_NS
        toward = [at for at, up in crossings(time, waves["v(wwlb)"], boost / 2)
                  if start < at <= end and up != falling]
        level = sample(time, waves["v(wwlb)"], end - SETTLE_NS)
        if toward and (level < boost / 2) == falling:
            delays.append(toward[-1] - start)
        else:
            delays.append(WINDOW_NS)
            stalled += 1
        if falling:
            levels["low_mv"] = abs(level) * 1e3
        else:
            levels["high_mv"] = abs(sample(time, waves["v(vboost)"], end - SETTLE_NS) - level) * 1e3
    return {"delay_ns": max(delays), "stalled": stalled, **levels}


def measure_bands(waves):
    """select_ns: WSEL rising to WWLB within 20 mV of VSS; release_ns: WSEL falling to WWLB within
    50 mV of VBOOST. Each is the window when WWLB is outside its band as the window closes."""
    time = waves["time"]
    rise, fall = select_edges(waves)
    boost = sample(time, waves["v(vboost)"], fall)
    wwlb = waves["v(wwlb)"]
    select = wrdata.settle(time, [abs(value) for value in wwlb], rise, rise + WINDOW_NS, SELECT_BAND_V, MeasureError)
    release = wrdata.settle(time, [abs(boost - value) for value in wwlb], fall, fall + WINDOW_NS, RELEASE_BAND_V,
                            MeasureError)
    return {"select_ns": select, "release_ns": release}


def measure_standby(waves):
    """Lowest WWLB once the standby levels are reached."""
    time = waves["time"]
    if time[-1] <= STANDBY_NS:
        raise MeasureError(f"the standby run ends at {time[-1]:.1f} ns, before {STANDBY_NS:.0f} ns")
    for name in ("v(vnon_retent)", "v(sleep_b)", "v(wsel)"):
        if abs(sample(time, waves[name], STANDBY_NS)) > 1e-3:
            raise MeasureError(f"{name} is not at 0 V in the standby run")
    values = [value for at, value in zip(time, waves["v(wwlb)"]) if at >= STANDBY_NS]
    return min(values) * 1e3


def measure_folder(folder):
    folder = Path(folder)
    figures = {}
    for name, prefix in SWITCHING:
        waves = read_waves(folder / name, COLUMNS)
        for key, value in measure_switching(waves).items():
            figures[prefix + key] = value
        if not prefix:
            figures.update(measure_bands(waves))
    figures["standby_mv"] = measure_standby(read_waves(folder / STANDBY, COLUMNS))
    return figures


def report(figures):
    lines = []
    for key in ("delay_ns", "high_mv", "low_mv", "stalled", "select_ns", "release_ns", "unboosted_delay_ns",
                "unboosted_high_mv", "unboosted_low_mv", "unboosted_stalled", "standby_mv"):
        if key not in figures:
            raise MeasureError(f"no figure {key}")
        value = figures[key]
        lines.append(f"{key} = {value}" if key.endswith("stalled") else f"{key} = {value:.3f}")
    return lines


def main(argv):
    if len(argv) > 1:
        raise MeasureError("usage: wlkeeper.py [FOLDER]")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give the run folder or set SIGNOFF_DIR")
    print("\n".join(report(measure_folder(folder)) + thin_stress.folder_lines(folder, STRESS, MeasureError)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"wlkeeper.py: {error}", file=sys.stderr)
        sys.exit(1)
