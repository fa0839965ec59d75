# Hold testbench and static noise margin

The hold rows judge how well `bit10t` keeps its data in standby. The `hold` bench prints `snm_mv`, the side of the largest square that fits in the smaller lobe of the cell's butterfly curves (Seevinck's static noise margin). Rows `hold_snm` and `hold_snm_mc` require at least 40 mV at VRETENT 0.5 V, VBOOST 0.5 and 0.7 V, every corner and every temperature, the second with 40 mismatch samples at each point.

## Testbench

`xschem/hold_tb.sch` holds the cell at its standby levels and forces each storage node in turn. It is netlisted as a plain deck, without a `.subckt` wrapper:

    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 0' \
        -o build/netlist -N hold_tb.spice xschem/hold_tb.sch

| port | level | note |
|---|---|---|
| VRETENT | `{vdd}` | 0.5 V in the hold rows |
| VBOOST | `{vboost}` | 0.5 V and 0.7 V |
| WWLB | `{vboost}` | access devices off |
| BL, BLB | 0 V | the standby state after the discharge |
| VNON_RETENT, RWL, RWLB, RBL | 0 V | read port power gated |
| VSS | 0 V | |
| Q, QB | forced in turn | through RFQ and RFQB |

Each storage node is tied through a resistor to its own sweep source. The resistor is 1e-3 ohm while its node is forced and 1e20 ohm while the node is released. The deck first sweeps Q from 0 V to VRETENT in 5 mV steps and records QB. It then changes both resistors with `alter` and sweeps QB, recording Q. Both curves therefore come from one circuit and see the same mismatch draw. The curves are written with `wrdata` into the run folder as `butterfly_q.txt` and `butterfly_qb.txt` (columns `v-sweep v(q) v(qb) i(vfq) i(vfqb) i(vret)`).

We checked that the sign-off command keeps the draw across a reset too. A scratch deck that repeats the first sweep after `alterparam` and `reset` gave the same curve to the last printed digit, in the nominal run and in two mismatch samples. The committed deck uses `alter` because it avoids reloading the models, which took 0.07 s a run.

A released resistor carries at most 5e-21 A. The leakage into a storage node held at 0 V is 140 aA at ss, -40 C and VBOOST 0.7 V, so the released path is below 5e-5 of the cell's own leakage at the two ss, -40 C points (`runs/hold_gmin.txt`).

## Measure

`measure/snm.py` runs after each simulation as the bench's post script. It reads the two curve files from `$SIGNOFF_DIR` (or from a folder or two files given on the command line) and works as follows.

- The first curve is plotted as (Q, QB) and the second is mirrored into the same plane.
- Both curves are turned by 45 degrees, so that the diagonal of a square becomes vertical, and the vertical gap between them is taken on the union of their sample points.
- Each curve is first carried on along its end segment to 1 mV (`RAIL_V`) past both ends of its sweep. A stored node can sit a few microvolts outside the supply, on junction leakage from the VBOOST well, and the stable point that closes a lobe at a rail then lies just past the last swept point.
- A lobe is a stretch where the gap keeps one sign and which ends in a crossing or a touch (within 1 uV) on both sides. A stretch that still runs to the end of the extended curves is open. The largest square in a lobe has a side equal to the largest gap divided by the square root of 2.
- The script prints both lobes as a text line and `snm_mv` for the smaller one.

The first version had no extension, so a lobe whose curves met just past a rail was counted as open and the cell scored 0. A review run (`signoff sim signoff/birlk.toml hold --seed 20261223` on the first cell) showed it at ff, -40 C and VBOOST 0.5 V in sample 612230005, where the stored 1 sits 2.5 uV above VRETENT, and at the nominal fs corner at -40 C. That pair of curves is the fixture `tests/fixtures/snm-lobe-closing-at-rail/`. The measure now gives 154.53 and 153.94 mV for its two lobes. Noise sources applied to the same two curves (`python3 measure/snm_loop.py --curves tests/fixtures/snm-lobe-closing-at-rail`) give 154.53 and 153.93 mV. The tests also scale one read node of a copy so that its end at the rail lies 10 uV beyond `RAIL_V` outside the sweep, where the lobe must be open and the figure 0, and 10 uV inside it, where both lobes must close.

Where the curves enclose fewer than two lobes, the cell is not bistable and the script prints `snm_mv = 0.000` with a line saying so. A monostable cell has no second lobe to measure, so 0 is the defined value, and the row fails with a number instead of a voided run. At VRETENT 0.2 V, VBOOST 0.4 V and tt, 27 C the cell is monostable, and both this measure and the second method below print 0.

The script stops with exit code 1 and a message on stderr for a missing file, a missing column, a field that is no number or is not finite, fewer than 21 points, or a forced node that is more than 1 mV away from its sweep value. The functions `lobes` and `butterfly_snm` carry the computation and are used by `tests/python/test_snm.py`.

Sweeping in 5 mV steps reads at most 0.5% low against 2 mV steps (132.49 mV against 133.03 mV at tt, 27 C, VBOOST 0.7 V). The step was chosen for CPU time.

## Figures

The schematic figures below were made with

    signoff sim signoff/birlk.toml hold --schematic -j 2 --out build/scratch/mc/out

on the configuration as it stood then (gmin 1e-16). The gmin 1e-17 column comes from the same command with a scratch copy whose only change is gmin (`build/hold_gmin/gmin_1e-17.toml`, written by `measure/hold_gmin.py`) and `--samples 0`. The layout did not exist yet; the extracted figures follow in their own section.

| corner | temp (C) | VBOOST (V) | snm_mv, gmin 1e-16 | snm_mv, gmin 1e-17 | lowest of 40 samples | sigma of samples |
|---|---|---|---|---|---|---|
| typical | -40 | 0.5 | 133.7 | 133.8 | 117.2 | 6.8 |
| typical | -40 | 0.7 | 95.7 | 95.4 | 79.0 | 6.8 |
| typical | 27 | 0.5 | 170.9 | 170.9 | 155.0 | 6.5 |
| typical | 27 | 0.7 | 132.5 | 132.5 | 116.3 | 6.9 |
| typical | 125 | 0.5 | 197.4 | 197.4 | 187.6 | 2.9 |
| typical | 125 | 0.7 | 184.2 | 184.2 | 170.6 | 4.9 |
| slow | -40 | 0.5 | 124.6 | 124.9 | 107.8 | 6.8 |
| slow | -40 | 0.7 | 89.6 | 87.7 | 72.3 | 6.8 |
| slow | 27 | 0.5 | 159.7 | 159.7 | 144.1 | 6.6 |
| slow | 27 | 0.7 | 120.6 | 120.6 | 104.2 | 6.8 |
| slow | 125 | 0.5 | 195.7 | 195.7 | 185.0 | 3.3 |
| slow | 125 | 0.7 | 174.7 | 174.7 | 159.6 | 5.7 |
| fast | -40 | 0.5 | 146.1 | 146.1 | 130.1 | 6.8 |
| fast | -40 | 0.7 | 106.9 | 106.8 | 90.6 | 6.9 |
| fast | 27 | 0.5 | 183.1 | 183.1 | 168.4 | 6.0 |
| fast | 27 | 0.7 | 146.5 | 146.5 | 130.6 | 6.8 |
| fast | 125 | 0.5 | 196.0 | 196.0 | 184.3 | 3.1 |
| fast | 125 | 0.7 | 192.1 | 192.1 | 180.1 | 4.0 |

The worst point is ss, -40 C with VBOOST 0.7 V. The nominal cell gives 87.7 mV there at gmin 1e-17, and the lowest of its 40 mismatch samples gives 71.3 mV (sample 25, same scratch configuration, `--corner slow --at temp=-40 --at vboost=0.7`). At gmin 1e-16 the lowest sample reads 72.3 mV.

The margin is smaller at VBOOST 0.7 V at every point. The pull-ups already lose against the pull-downs, and the reverse body bias weakens them further, so the trip point of each inverter moves away from VRETENT/2. At tt, 27 C the two nodes meet at 0.18 V with VBOOST 0.5 V and at 0.14 V with VBOOST 0.7 V.

## Second method

`measure/snm_loop.py` computes the same margin by a different route. It copies `bit10t` from its netlist into a subcircuit whose two inverters take their inputs on new ports, so the loop is cut. One source sweeps both inputs from -VRETENT to 2 VRETENT in 1 mV steps, which gives each inverter's transfer curve as a separate simulation with one solution at every point. Seevinck's two noise sources are then applied to these curves. The inverter that drives QB sees Q + Vn, the one that drives Q sees QB - Vn, and the script searches for the smallest Vn of each polarity at which the loop Q = f(g(Q + Vn) - Vn) keeps only one fixed point. That voltage equals the side of the largest square in the corresponding lobe. This method shares no geometry code with `snm.py` and does not use the forcing resistors.

Run with `python3 measure/snm_loop.py`, at tt, 27 C, VRETENT 0.5 V, VBOOST 0.7 V and gmin 1e-17:

| method | Q low (mV) | Q high (mV) |
|---|---|---|
| hold testbench, butterfly | 132.49 | 132.49 |
| cut loop, noise sources | 133.05 | 133.06 |

The two agree within 0.4%, which is the step size of the bench's sweep. With `--vdd 0.3 --vboost 0.5` they give 28.38 mV and 28.49 mV, and with `--vdd 0.2 --vboost 0.4` both report no lobe. `test_snm_second_method` netlists both schematics, runs both methods at the typical point and requires each lobe to agree within 2%. It takes about 2 s.

We first tried to follow the cell's state through a DC sweep of the noise sources on the closed loop. The sweep did not hold the state: near Vn = 0 it jumped between the two stored values and the metastable point, also with tighter tolerances (abstol 1e-20, reltol 1e-5). With the loop cut, every point of the sweep has one solution.

## gmin

The rule in "birlk architecture" (section Schematics and testbenches) and in "Design review of the architecture" (finding R1) says that a figure which moves by more than 1% when gmin drops one decade is not trusted. `measure/hold_gmin.py` runs the hold bench at ss, -40 C for a list of gmin values, each in a scratch copy of `signoff/birlk.toml`, and writes `runs/hold_gmin.txt`. It exits with 1 if any decade moves the figure by 1% or more.

    python3 measure/hold_gmin.py --schematic --gmin 1e-16 1e-17 1e-18

| VBOOST (V) | gmin 1e-16 | gmin 1e-17 | gmin 1e-18 | 1e-16 to 1e-17 | 1e-17 to 1e-18 |
|---|---|---|---|---|---|
| 0.5 | 124.59 | 124.87 | 124.90 | 0.22% | 0.02% |
| 0.7 | 89.59 | 87.66 | 87.53 | 2.20% | 0.15% |

At VBOOST 0.7 V the figure moves by 2.2% from 1e-16 to 1e-17, so gmin 1e-16 does not meet the rule for this bench. At ss, -40 C the cell's leakage currents are between tens of aA and 140 aA, while 1e-16 S adds 50 aA per junction at 0.5 V. From 1e-17 to 1e-18 the figure moves by 0.15%. `signoff/birlk.toml` therefore sets gmin 1e-17. With 1e-17 only the -40 C figures change, by up to 2.2% at ss and 0.3% at tt (table above).

The same run on the extracted layout, at the committed gmin and one decade below, is `runs/hold_gmin_extracted.txt`:

    python3 measure/hold_gmin.py --gmin 1e-17 1e-18 --record runs/hold_gmin_extracted.txt

| VBOOST (V) | gmin 1e-17 | gmin 1e-18 | move |
|---|---|---|---|
| 0.5 | 124.86 | 124.90 | 0.03% |
| 0.7 | 87.665 | 87.519 | 0.17% |

Both moves are under 1%, so the extracted hold figures meet the rule at the committed gmin.

## CPU time

A whole `signoff sim signoff/birlk.toml hold --schematic -j 2` covers both hold rows, 18 nominal runs and 720 mismatch runs. It used 274 s of user and 63 s of system time, 5.6 CPU minutes against the 6 minute budget, and took 3 min 9 s on 2 cores (`runs/hold_cpu.txt`). A run costs 0.46 s of CPU, of which ngspice takes about 0.3 s (0.23 s to read the models and the cell) and `snm.py` about 0.1 s. The post script uses no numpy, because importing numpy alone took 0.9 s of CPU on this machine. The first version of the deck, with 2 mV steps and a reset between the sweeps, used 7.8 CPU minutes.

On the extracted layout at gmin 1e-17, CI times the bench once more on its own (`make bench-cpu`). In the clean-clone CI run of 2026-12-23 the 738 runs took 285.8 s of CPU, 0.39 s a run, and 41 s on 8 cores (`runs/bench_cpu.csv`). `scripts/bench_cpu.py` takes the CPU of `signoff sim` and all its children from getrusage. On one run at 4 cores it gave 324.2 s, against 324.4 s (289.2 s user and 35.2 s system) from the shell's `time` around the same command.

## Extracted figures

The figures below come from `make signoff` on the extracted layout (`signoff run signoff/birlk.toml`, gmin 1e-17), run on 2026-12-23; they were read from `build/signoff/birlk/spec/values.csv`.

| corner | temp (C) | VBOOST (V) | snm_mv | lowest of 40 samples | sigma of samples |
|---|---|---|---|---|---|
| typical | -40 | 0.5 | 133.8 | 111.3 | 7.0 |
| typical | -40 | 0.7 | 95.4 | 73.2 | 6.8 |
| typical | 27 | 0.5 | 170.9 | 148.8 | 6.8 |
| typical | 27 | 0.7 | 132.5 | 109.7 | 7.2 |
| typical | 125 | 0.5 | 197.4 | 178.7 | 3.8 |
| typical | 125 | 0.7 | 184.3 | 162.5 | 5.5 |
| slow | -40 | 0.5 | 124.9 | 102.9 | 6.8 |
| slow | -40 | 0.7 | 87.7 | 66.9 | 6.6 |
| slow | 27 | 0.5 | 159.7 | 136.5 | 6.9 |
| slow | 27 | 0.7 | 120.6 | 97.6 | 7.0 |
| slow | 125 | 0.5 | 195.8 | 176.0 | 4.1 |
| slow | 125 | 0.7 | 174.7 | 151.6 | 6.3 |
| fast | -40 | 0.5 | 146.1 | 122.8 | 7.1 |
| fast | -40 | 0.7 | 106.8 | 83.7 | 7.1 |
| fast | 27 | 0.5 | 183.1 | 160.0 | 6.5 |
| fast | 27 | 0.7 | 146.5 | 123.4 | 7.2 |
| fast | 125 | 0.5 | 196.0 | 178.4 | 3.7 |
| fast | 125 | 0.7 | 192.1 | 170.8 | 4.7 |

Both hold rows are met after extraction: `hold_snm` is 87.665 mV and `hold_snm_mc` 66.909 mV, both at ss, -40 C and VBOOST 0.7 V, against at least 40 mV. The nominal figures agree with the schematic ones at gmin 1e-17 to within 0.1 mV: the extracted netlist adds capacitance, which a DC sweep does not see, and the layout's junction areas. Mismatch sample 30 is the lowest at every point, so it is one unlucky draw of the fixed seed rather than a weak corner; at ss, -40 C and VBOOST 0.7 V it lies 2.6 standard deviations below the mean of the 40 samples (84.5 mV).

## Open items

- In 6 of the 738 hold runs of that sign-off run (five at ss and one at tt, all at -40 C, all mismatch samples) ngspice found the first operating point only through its transient fallback, and the sign-off command notes this. The likely cause is the read port's inner nodes `np` and `nn`, which float while VNON_RETENT is 0 V. The six figures (80.5 to 114.6 mV) lie within two standard deviations of their point's mean, and the lowest sample (30) is not among them, so nothing was changed. A `.nodeset` on those nodes has not been tried.
- The butterfly bench holds VNON_RETENT at 0 V. A hold figure with the read port powered (active mode, read lines idle) has not been run.
