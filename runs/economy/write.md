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
