# Read bench: shorter windows and other trials

None of these changes was adopted. The read bench of 5256b82 stands.

## Windows of 40 ns

Every RSEL window was cut from 60 ns to 40 ns, and a read that does not complete printed 60 ns, past the 50 ns of read_access, instead of the window (`read_window40.patch`, applied to 5256b82, then `python3 scripts/array_schematic.py`). The figures stayed within 0.05% and the time points fell by 16%, but the CPU fell by 5.6% at tt and not at all at ss (the profile below puts the saving near 9%). That gain did not pay for a bench that fails every read between 40 and 50 ns, inside the row's bound.

| corner | temperature (C) | figure | old | new | change (%) |
|---|---|---|---|---|---|
| slow | -40 | access_ns | 21.731 | 21.72 | -0.05 |
| slow | -40 | stalled | 0 | 0 | +0.00 |
| slow | -40 | ngspice CPU s | 103.74 | 104.12 | +0.37 |
| slow | -40 | time points | 614 | 514 |  |
| typical | 27 | access_ns | 7.673 | 7.673 | +0.00 |
| typical | 27 | stalled | 0 | 0 | +0.00 |
| typical | 27 | ngspice CPU s | 74.33 | 70.2 | -5.56 |
| typical | 27 | time points | 700 | 600 |  |

Commands: `runs/economy/compare.sh read slow -40` and `runs/economy/compare.sh read typical 27`, then `python3 runs/economy/table.py read` (which printed the table above). compare.sh netlists the bench of 5256b82 and simulates both decks with `signoff sim` on the same extracted array16x16 (it compares the two cells.spice files), then runs each deck again with ngspice alone. CPU is user plus system of that ngspice process, one thread. The old and the new deck ran at the same time, on a machine whose load average stood between 7 and 12, so a CPU figure moves by several percent between runs. Time points are the rows of both waveform files.

The points that were cut lie in the idle part of each window, where ngspice takes its largest step (2 ns) and converges in few iterations. Most of the cost sits at the 20 RSEL edges of a run: each edge sets two breakpoints, after which the step restarts at a tenth of the last one, and the read path switches.

## Other trials at ss and -40 C

Each deck was made by `runs/economy/read_trials.py RUN_FOLDER OUT VARIANT` from the run folder of `signoff sim signoff/birlk.toml read --corner slow --at temp=-40` and run by `runs/economy/rerun.sh OUT SPICEINIT_FOLDER`. The reference run was the same deck with an extra `op` before each transient. These runs were made one or two at a time under a changing load, so their CPU figures compare only roughly.

| deck | time points a transient | access_ns | change (%) | ngspice CPU (s) |
|---|---|---|---|---|
| reference | 307 | 21.731 | | 85.7 |
| maximum step 4 ns (`tmax4`) | 260 | 21.977 | +1.13 | 76.0 |
| first read replaced by `.ic` on every Q (`preread_ic`) | 245 | 22.882 | +5.30 | 132.9 |
| RSEL edges as tanh in a B source, no breakpoints (`smooth_edges`) | 215 | 23.475 | +8.03 | 81.3 |

The `preread_ic` figure was measured with every read of rows 0, 7, 8 and 15 counted (`read_trials.py measure OUT preread_ic`). Without the first read, the other group's local bitline and cascade start from the operating point rather than from a read, and the inverse run's read of row 7 in column 15 took 22.88 ns against 21.73 ns.

## Where a read run spends its CPU

The read deck of 5256b82 at ss and -40 C was run with a stop and ngspice's `rusage` at each of the times below in its first transient (`runs/economy/segments.py deck RUN_FOLDER OUT 4.5 30 64.5 84.5 110 144.5 164.5` on the run folder of `signoff sim signoff/birlk.toml read --corner slow --at temp=-40`, then `runs/economy/rerun.sh OUT SPICEINIT_FOLDER` and `segments.py report OUT` with the same times). RSEL15 is high from 5 to 65 ns for the unmeasured read, RSEL0 from 85 to 145 ns, and the next reads follow every 80 ns.

| from (ns) | to (ns) | time points | iterations | CPU (s) |
|---|---|---|---|---|
| 0 | 4.5 | 14 | 26 | 0.78 |
| 4.5 | 30 | 33 | 140 | 3.00 |
| 30 | 64.5 | 20 | 54 | 1.32 |
| 64.5 | 84.5 | 29 | 113 | 2.37 |
| 84.5 | 110 | 29 | 139 | 2.78 |
| 110 | 144.5 | 20 | 60 | 1.28 |
| 144.5 | 164.5 | 29 | 123 | 2.76 |
| 164.5 | end | 190 | 783 | 15.05 |

The first transient took 29.3 s. A read with its gap takes about 6.8 s: 2.8 s from RSEL rising through the access, 1.3 s for the idle rest of the window, and 2.4 to 2.8 s for RSEL falling and the gap. Windows of 40 ns take 20 ns from that idle part, worth about 0.8 s a read or 8 s (9%) a run by this profile, against -5.6% and +0.4% in the paired runs above, where the load spreads the CPU by several percent. Even the whole idle part of every window would come to about 13 s a run. The whole ngspice process, stops included, took 105.4 s on the loaded machine.
