# Start without an operating point: boost and write_pattern

Both benches start their transient from the `.ic` values without an operating point (`uic`). The `.ic` lines set VRETENT, VNON_RETENT, VBOOST, SLEEP_B, the sixteen WWLB nets and every storage node of the array. Each run below was compared with the same deck started from an operating point, on the same extracted birlk16x16.

| bench | point | start | boosted_ns or time_ns | unboosted_ns | speedup or vretent_pc | vretent_peak_ua | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|
| boost (the cut schedule) | tt, 27 C | uic | 21.180 | 778.280 | 36.747 | | 99.0 |
| boost (the cut schedule) | tt, 27 C | operating point | 21.179 | 778.275 | 36.748 | | 185.3 |
| write_pattern | ss, -40 C, 0.6 V, VBOOST 1.1 V | uic | 197.247 | | 0.526 | 1.697 | 98.3, whole `signoff sim` |
| write_pattern | ss, -40 C, 0.6 V, VBOOST 1.1 V | operating point | 197.254 | | 0.526 | 1.696 | 170.4 |

The figures agree within 0.06%. Both operating points converged only through ngspice's dynamic gmin stepping.

Commands:

- boost, uic: the new deck of `runs/economy/compare.sh boost typical 27`, run again by ngspice alone (`build/economy/boost-typical-27/new-cpu`), then `python3 measure/write.py --boost FOLDER`.
- boost, operating point: `runs/economy/uic_check.sh RUN_FOLDER SPICEINIT_FOLDER OUT` on the run folder of that same `signoff sim`, then `python3 measure/write.py --boost OUT`.
- write_pattern, uic: `signoff sim signoff/birlk.toml write_pattern -j 1` (its row's point), whose post script printed the figures. The CPU is that of the whole `signoff sim`, extraction included.
- write_pattern, operating point: `runs/economy/uic_check.sh` on that run folder, then `python3 measure/write.py --pattern OUT`.
