# CI budget of the first release

CI must end within 60 minutes on a machine that may have only two cores, which leaves about 105 CPU minutes once the serial steps are taken off. The architecture's budget (birlk architecture, section "Build and budgets") shares those minutes among the rows and the faults, and plans 90 s of CPU for a pattern run. We compared every item with what it costs today and projected the first release with the pattern rows costed from one measured pattern run on the extracted macro. With today's figures the first release needs about 151 CPU minutes, 46 minutes (44%) more than two cores give in an hour. It does not fit, and it does not fit either if the read and write rows reach their own targets.

## Sources

| name | run |
|---|---|
| CI | `.ci/run` on a clean clone at 9e7850f, held to two cores with `taskset -c 0,1`: 76 min 22 s user and 3 min 37 s system, 79.98 CPU minutes (`runs/ci_wall.txt`) |
| sign-off | the same run's `signoff run signoff/birlk.toml`, 4,291.6 CPU s, and `signoff run signoff/crossings.toml`, 343.2 CPU s, with the wall time of each check (`runs/ci_times_birlk.csv`, `runs/ci_times_crossings.csv`) |
| bench CPU | `make bench-cpu`, each bench simulated alone with `signoff sim -j 8` on the extracted cells (`runs/bench_cpu.csv`) |
| probe | `python3 runs/pattern_probe/make_deck.py --run build/pattern_probe/pattern_tt`, one pattern run at tt and 27 C, 145.5 CPU s (`runs/pattern_probe/reports/pattern_tt.txt`, described in the note "Pattern probe on the extracted macro") |

The sign-off does not split its CPU by check, so two items are taken by difference. Build and own tests are the CI's CPU less that of both sign-off runs. The faults are each sign-off run's CPU less its benches (from the bench CPU) and less the wall time of its DRC, LVS and extraction checks. The read and write figures are today's. Both benches are being made cheaper on another branch, so those two figures will change.

## Budget against today

| item | runs | budget (CPU min) | today (CPU min) | from |
|---|---|---|---|---|
| build and own tests | | 8 | 2.7 | CI less both sign-off runs (4,799 less 4,634.8 s) |
| DRC, LVS and extraction | | 4 | 2.1 | sign-off, wall time of the checks (120.0 s and 5.7 s); their CPU is not recorded apart |
| hold rows | 738 | 5 | 4.4 | bench CPU, 266.0 s |
| crossing rows | 738 | 5 | 4.7 | bench CPU, 284.8 s |
| cell rows of the periphery | 99 | 3.5 | 5.5 | bench CPU, lvlconv 41.5 s, wlkeeper 27.1 s, bldrv 262.2 s |
| read row | 9 | 7.5 | 14.6 (today's) | bench CPU, 875.3 s, 97.3 s a run |
| write and boost rows | 10 | 9 | 19.3 (today's) | bench CPU, write 959.9 s (106.7 s a run) and boost 199.4 s |
| whole write at 0.6 V, slow corner at -40 C | 1 | 1.7 | 1.8 | bench CPU, 108.4 s |
| pattern rows | 24 | 36 | not built | |
| standby rows | up to 15 | 5 | not built | |
| faults | | 22 | 24.7 | sign-off by difference: 1,431.8 s for the read and converter faults, 52.7 s for the thin pull-down on the crossings |
| total | | 106.7 | 80.0 | equal to the CI's 79.98 minutes, since two items are differences |

Five items already run over their share: the cell rows, the read row, the write and boost rows, the whole write at 0.6 V and the faults. Today's CI stays inside 105 CPU minutes only because the pattern and standby rows are not built.

## The pattern run

The probe runs the planned operations on the extracted macro: four writes on the corner words, each sharing its slot with a read of the other word, the standby episode in the architecture's mode order with a 2 us hold, and the read-back of both words. Its windows are those of the periphery's rows at 0.6 V (a write slot of 620 ns) and a read window of 100 ns, set from a read of 54.6 ns at tt and 27 C. It cost 145.5 CPU s, 62% above the 90 s target.

| part of the run | CPU (s) |
|---|---|
| loading the models and the netlist | 8.2 |
| four write slots with their reads | 83.7 |
| read-back after standby | 9.9 |
| standby entry and exit | 20.3 |
| standby hold, 2 us | 23.4 |
| whole run | 145.5 |

These figures were taken while other work loaded the machine's 8 cores to between 8 and 14. The run took 32 ms an iteration against the architecture's 24 ms. At 24 ms it would cost about 109 s, still 21% above the target.

Three findings of the probe move the projection.

- The read path at 0.6 V takes 1,008.6 ns at ss and -40 C (`runs/pattern_probe/reports/read_ss2000.txt`), against 54.6 ns at tt, because the row driver and the group select are slow at that supply. Windows set from the slowest corner would need reads of about 1.2 us. With such reads the same run cost 211.8 s.
- The written "1" nodes were still 26 to 32 mV above VRETENT after 10 us of hold at tt. A hold long enough for them to settle, which `signoff/pending` asks of the retention row, costs 9 to 12 CPU s a microsecond with steps of at most 10 ns.
- Steps of at most 50 ns left every decoded figure unchanged and cut the run to 123.4 s, and the hold to about 2.5 s a microsecond. The single write times moved by up to 5.3%, so such a step needs the comparison that the architecture asks of any cheaper deck before a bench uses it.

## Projection for the first release

The pattern rows are 24 runs: the 9 of `pattern` (three corners at three temperatures) and the 15 of `pattern_mc` (five samples at each corner). `standby_retention` and `keeper_hold` are judged at the corners' own temperatures, the same points as three of the pattern runs, and take their figures from those runs. The keeper fault runs the retention row again, three more pattern runs. The projections cost every pattern run as the probe at tt. The other corners were not run.

| item | A: today's figures | B: read and write at their targets | C: B with 1.2 us reads | D: B with 50 ns steps |
|---|---|---|---|---|
| build, own tests, DRC, LVS and extraction | 4.8 | 4.8 | 4.8 | 4.8 |
| hold and crossing rows | 9.1 | 9.1 | 9.1 | 9.1 |
| cell rows of the periphery | 5.5 | 5.5 | 5.5 | 5.5 |
| read row | 14.6 | 7.5 | 7.5 | 7.5 |
| write and boost rows | 19.3 | 9.0 | 9.0 | 9.0 |
| whole write at 0.6 V | 1.8 | 1.8 | 1.8 | 1.8 |
| pattern rows, 24 runs | 58.2 | 58.2 | 84.7 | 49.4 |
| standby rows | 5.0 | 5.0 | 5.0 | 5.0 |
| faults today (read, converter, thin pull-down) | 24.7 | 15.9 | 15.9 | 15.9 |
| keeper fault, 3 pattern runs | 7.3 | 7.3 | 10.6 | 6.2 |
| pull-down fault on standby (3 runs) and ring check | 1.1 | 1.1 | 1.1 | 1.1 |
| total | 151.4 | 125.2 | 155.0 | 115.3 |
| over 105 CPU minutes by | 46.4 | 20.2 | 50.0 | 10.3 |

The standby rows, the pull-down fault on standby and the ring check are not built, so they carry the budget's own figures (20 s a standby run, a few seconds for the ring check). In B and C the read and converter faults cost the budget's 15 minutes (18 macro runs at 50 s) and the thin pull-down on the crossings its 0.9 minutes of today. The write of a distinct word to every row, which `signoff/pending` asks of a typical-corner pattern run, is in no column. At about 20 s a write slot it adds about 4 minutes to each run that carries it.

None of the four fits. With today's figures the first release needs 151.4 CPU minutes, which on two cores is about 76 minutes of wall time before any serial step. If the read and write rows reach their targets (B), 20 minutes remain over. For B to fit, all 27 pattern runs together may take 45.3 minutes, about 100 s a run. The probe needs 145.5 s (123.4 s with 50 ns steps), and a pattern bench whose reads cover today's read path at ss and -40 C needs more than 210 s. Following the architecture, these numbers go to review and no check is dropped.

## After the floorplan

The macro on the array's pitch, the narrower read periphery and the cut boost bench were measured again on 2026-12-25 (`make bench-cpu`, `runs/bench_cpu.csv`, eight runs in parallel on an otherwise idle machine, and `signoff run signoff/birlk.toml` on eight cores, 3,867 s user and 174 s system, 4,041 CPU s against 4,292 s).

| item | before (CPU min) | after (CPU min) | a run |
|---|---|---|---|
| hold and crossing rows | 9.1 | 10.0 | 0.41 s |
| cell rows of the periphery | 5.5 | 5.6 | lvlconv 0.90 s, wlkeeper 1.58 s, bldrv 7.39 s |
| read row | 14.6 | 13.9 | 92.8 s |
| write and boost rows | 19.3 | 17.0 | write 101.8 s, boost 103.7 s |
| whole write at 0.6 V | 1.8 | 1.6 | 96.6 s |
| faults (read and converter, by difference) | 23.9 | 23.2 | |

Column A of the projection then comes to 148.6 CPU minutes, 43.6 over. The shorter wires saved little, because a macro run's cost is in its devices, its events and its windows, not in its wiring capacitors (the write bench's segment profile in `runs/economy/write.md`). Only the whole write at 0.6 V now meets its target of 100 s. The read and write benches stay near twice their 50 s, and the bitline driver's bench at 7.4 s against 2 s. The attempts at a cheaper read and write bench and why each was not taken are in `runs/economy/read.md` and `runs/economy/write.md`.

## Not measured

- The pattern at any corner other than tt at 27 C, and the pattern with mismatch.
- The CPU of the DRC, LVS and extraction checks apart from their wall time, and the CPU of the faults apart from the difference above.
- Any figure on an idle machine. The bench CPU was taken with 6 to 8 runs in parallel and the probe beside other work, and the note "The array and its read path" (section CPU time) records that such load moved the read bench's CPU by half.
