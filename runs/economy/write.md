# Write bench: a shorter period

Not adopted. The write bench of 5256b82 stands.

The write period was cut from 400 ns to 300 ns and each write's window from 300 ns to 250 ns from WSEL (`write_period300.patch`, applied to 5256b82, then `python3 scripts/macro_schematic.py`). WSEL still stays high for 200 ns and WE falls 20 ns after it, so a stalled write would print 250 ns, past the 200 ns of write_time. The next data change then comes 10 ns after the window closes, 40 ns after WE fell instead of 140 ns.

| corner | temperature (C) | figure | old | new | change (%) |
|---|---|---|---|---|---|
| slow | -40 | time_ns | 34.287 | 34.419 | +0.38 |
| slow | -40 | stalled | 0 | 0 | +0.00 |
| slow | -40 | vretent_pc | 2.594 | 2.596 | +0.08 |
| slow | -40 | vretent_peak_ua | 18.238 | 18.016 | -1.22 |
| slow | -40 | ngspice CPU s | 102.29 | 99.3 | -2.92 |
| slow | -40 | time points | 553 | 518 |  |

Command: `runs/economy/compare.sh write slow -40`, then `python3 runs/economy/table.py write`, which printed the table above. The old and the new deck ran at the same time, on a machine whose load average stood between 7 and 12. The comparison at tt and 27 C was stopped unfinished once the slow corner had decided the case.

The peak reverse current into VRETENT moved by 1.2%, more than the 1% that a change may move a figure, and the write time by 0.4%. Each write now starts 100 ns sooner after the one before it, so from a slightly different state. Which node moved the peak was not looked into. The CPU fell by 3%, within the spread of the load, while the time points fell by 6%. The points that were cut are idle ones at the bench's largest step (10 ns), and they cost less than the average point. Most of the cost sits at the 16 events of the run (D with WE rising, WSEL rising, WSEL falling and WE falling, for each of four writes).

The write bench at the pattern's supply (write_pattern) has the same four events a write and idle time only between WE falling and the next data change (130 ns of its 700 ns period), so the same cut was not tried there.

## Where a write run spends its CPU

The write deck of 5256b82 at ss and -40 C was run with a stop and ngspice's `rusage` at each of the times below (`runs/economy/segments.py deck RUN_FOLDER OUT 55 100 250 300 415 455 500 650 700 815` on the run folder of `signoff sim signoff/birlk.toml write --corner slow --at temp=-40`, then `runs/economy/rerun.sh OUT SPICEINIT_FOLDER` and `segments.py report OUT` with the same times). The first write's data and WE change at 20 ns, WSEL rises at 60 ns and falls at 260 ns, and WE falls at 280 ns. The second write follows 400 ns later.

| from (ns) | to (ns) | time points | iterations | CPU (s) |
|---|---|---|---|---|
| 0 | 55 | 88 | 484 | 14.10 |
| 55 | 100 | 35 | 149 | 4.61 |
| 100 | 250 | 18 | 57 | 1.93 |
| 250 | 300 | 57 | 230 | 7.62 |
| 300 | 415 | 16 | 51 | 1.76 |
| 415 | 455 | 45 | 191 | 6.00 |
| 455 | 500 | 32 | 137 | 4.55 |
| 500 | 650 | 18 | 55 | 1.82 |
| 650 | 700 | 57 | 233 | 7.11 |
| 700 | 815 | 16 | 49 | 1.45 |
| 815 | end | 310 | 1239 | 38.22 |

The transient took 89.2 s of the 102.4 s of the ngspice process. The start from the `.ic` values and the first data change took 14.1 s, and the second write 20.9 s, of which its two idle spans (WSEL high after the write, WE low before the next data change) took 3.3 s. Were every idle span of the run cut to nothing, the transient would lose about 14 s, 15%. The rest goes to the four events of each write.
