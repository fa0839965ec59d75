# Boost bench: a shorter unboosted phase

Adopted. The unboosted writes of the boost bench got 200 ns of set-up instead of 1000 ns, a WSEL pulse and window of 1200 ns instead of 4000 ns, and 100 ns from WE falling to the next data change instead of 300 ns (`measure/write.py`, `UNBOOSTED_SETUP_NS`, `UNBOOSTED_PULSE_NS` and `UNBOOSTED_GAP_NS`, and `python3 scripts/macro_schematic.py` types out `xschem/boost_tb.sch`). The run now simulates 3.96 us instead of 11.36 us. The boosted writes and the VBOOST ramp are unchanged.

| corner | temperature (C) | figure | old | new | change (%) |
|---|---|---|---|---|---|
| fast | 27 | boosted_ns | 17.058 | 17.058 | +0.00 |
| fast | 27 | unboosted_ns | 316.07 | 316.07 | +0.00 |
| fast | 27 | unboosted_stalled | 0 | 0 | +0.00 |
| fast | 27 | boosted_stalled | 0 | 0 | +0.00 |
| fast | 27 | speedup | 18.529 | 18.529 | +0.00 |
| fast | 27 | ngspice CPU s | 179.29 | 104.43 | -41.75 |
| fast | 27 | time points | 1465 | 728 |  |
| typical | 27 | boosted_ns | 21.18 | 21.18 | +0.00 |
| typical | 27 | unboosted_ns | 777.07 | 778.28 | +0.16 |
| typical | 27 | unboosted_stalled | 0 | 0 | +0.00 |
| typical | 27 | boosted_stalled | 0 | 0 | +0.00 |
| typical | 27 | speedup | 36.69 | 36.747 | +0.16 |
| typical | 27 | ngspice CPU s | 172.92 | 99.02 | -42.74 |
| typical | 27 | time points | 1450 | 710 |  |

Commands: `runs/economy/compare.sh boost typical 27` (the row's only point) and `runs/economy/compare.sh boost fast 27`, then `python3 runs/economy/table.py boost`, which printed the table above. compare.sh netlists the bench of 5256b82 and simulates both decks with `signoff sim` on the same extracted birlk16x16 (it compares the two cells.spice files), then runs each deck again with ngspice alone. CPU is user plus system of that ngspice process, one thread. The old and the new deck ran at the same time, on a machine whose load average stood between 5 and 12.

The window holds the slowest unboosted write of the row's point, 778.28 ns at tt and 27 C, with 422 ns to spare (the window is 1.54 times the figure). Were a redrawn layout to stall the unboosted write, the speedup would print the window over the boosted time as a lower bound. With the boosted write at the 200 ns of write_time that bound is still 6, above the row's 5 (`test_unboosted_stall_still_bounds_the_speedup`). Outside the row, at ss and 27 C, the new bench stalled all four unboosted writes in the 1.2 us window and printed a speedup of 43.693 as such a bound, with the boosted writes at 27.465 ns (`signoff sim signoff/birlk.toml boost --corner slow --at temp=27 -j 1`, 124.9 s of CPU for the whole `signoff sim`). The old bench was not run at that point.

At tt and 27 C the set-up of 200 ns moved the unboosted time by 0.16%. A trial with 300 ns of set-up, the same window and gap (`runs/economy/boost_trial.py deck RUN_FOLDER OUT 300 1200 100` on the run folder of `signoff sim signoff/birlk.toml boost` at 5256b82, run by `runs/economy/rerun.sh`, and `boost_trial.py measure OUT 300 1200 100`) gave 777.086 ns against 777.07 ns. The bitline is then probably not quite settled after 200 ns at VBOOST equal to VSUPPLY, but the move stays within the 1% allowed.
