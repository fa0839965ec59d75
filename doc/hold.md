# Hold testbench and static noise margin

The hold rows judge how well `bit10t` keeps its data in standby. The `hold` bench prints `snm_mv`, the side of the largest square that fits in the smaller lobe of the cell's butterfly curves (Seevinck's static noise margin). Rows `hold_snm` and `hold_snm_mc` of `signoff/birlk.toml` require at least 40 mV at VRETENT 0.5 V, VBOOST 0.5 and 0.7 V, every corner and every temperature, the second with 40 mismatch samples at each point. Rows `skew_hold_snm` and `skew_hold_snm_mc` of `signoff/crossings.toml` ask the same at the skew corners sf and fs (and tt), which the specification does not judge. Both configurations run in CI.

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

A released resistor carries at most 5e-21 A. With the first cell the leakage into a storage node held at 0 V was 140 aA at ss, -40 C and VBOOST 0.7 V, and `measure/hold_gmin.py` finds the released path at most 5e-4 of the node's own leakage for the cell now drawn (`runs/hold_gmin_extracted.txt`).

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

The cell as first landed had 0.42/2 pull-downs. Its schematic and extracted tables at the specification's corners stand in the history of this note. The sections below describe the cell with 0.42/4 pull-downs laid along the row (`doc/sizing.md`), whose figures are in the sections Hold over process skew and Extracted figures.

## Fresh mismatch draw

`signoff sim signoff/birlk.toml hold --seed 20261223` draws 40 other samples at every point of the hold rows, with seeds that CI never uses. It is a score, not a gate.

| cell | gmin | samples scored 0 | lowest sample | where |
|---|---|---|---|---|
| first cell, 0.42/2 pull-downs | 1e-17 | 0 of 720 | 71.68 mV | ss, -40 C, VBOOST 0.7 V, sample 612230024 |
| 0.42/4 pull-downs along the row | 1e-19 | 0 of 720 | 142.26 mV | ss, -40 C, VBOOST 0.7 V, sample 612230021 |

Both runs used the measure with the rail extension. In the first run, sample 612230005 at ff, -40 C and VBOOST 0.5 V, the review's case, scores 153.94 mV. The runs were made on 2026-12-24, the first on the extracted first cell at the commit that repaired the measure, the second on the extracted cell as committed now, into `build/scratch/` (not committed).

## Second method

`measure/snm_loop.py` computes the same margin by a different route. It copies `bit10t` from its netlist into a subcircuit whose two inverters take their inputs on new ports, so the loop is cut. One source sweeps both inputs from -VRETENT to 2 VRETENT in 1 mV steps, which gives each inverter's transfer curve as a separate simulation with one solution at every point. Seevinck's two noise sources are then applied to these curves. The inverter that drives QB sees Q + Vn, the one that drives Q sees QB - Vn, and the script searches for the smallest Vn of each polarity at which the loop Q = f(g(Q + Vn) - Vn) keeps only one fixed point. That voltage equals the side of the largest square in the corresponding lobe. This method shares no geometry code with `snm.py` and does not use the forcing resistors.

Run with `python3 measure/snm_loop.py`, at tt, 27 C, VRETENT 0.5 V, VBOOST 0.7 V and gmin 1e-19:

| method | Q low (mV) | Q high (mV) |
|---|---|---|
| hold testbench, butterfly | 180.90 | 180.90 |
| cut loop, noise sources | 182.06 | 182.06 |

The two agree within 0.7%, about the step size of the bench's sweep. With `--vdd 0.3 --vboost 0.5` they give 93.20 mV and 93.21 mV, and with `--vdd 0.1 --vboost 0.3` 6.67 mV and 6.73 mV. `test_snm_second_method` netlists both schematics, runs both methods at the typical point and requires each lobe to agree within 2%. It takes about 2 s. With `--curves FOLDER` the script applies the noise sources to the two curves of a bench run folder instead, which is how the review's rail curves were compared (section Measure).

`runs/skew_loop/run.sh` compares the two methods at every skew point (sf and fs, -40, 27 and 125 C, VBOOST 0.5 and 0.7 V) on the schematic. On the first cell (`runs/skew_loop/results_pd_l2.txt`) they agree within 0.6 mV everywhere, including the two lobes of about 215 mV at fs, -40 C and VBOOST 0.5 V that the first measure scored 0, and the 1.46 mV against 0.90 mV at sf, -40 C and VBOOST 0.7 V. On the cell with 0.42/4 pull-downs (`runs/skew_loop/results.txt`) they agree within 0.9 mV, and at sf, -40 C and VBOOST 0.7 V both give 73.3 mV.

We first tried to follow the cell's state through a DC sweep of the noise sources on the closed loop. The sweep did not hold the state: near Vn = 0 it jumped between the two stored values and the metastable point, also with tighter tolerances (abstol 1e-20, reltol 1e-5). With the loop cut, every point of the sweep has one solution.

## gmin

The rule in "birlk architecture" (section Schematics and testbenches) and in "Design review of the architecture" (finding R1) says that a figure which moves by more than 1% when gmin drops one decade is not trusted. `measure/hold_gmin.py` runs the hold bench at one corner and temperature for a list of gmin values, each in a scratch copy of the configuration, and exits with 1 if any decade moves the figure by 1% or more.

With the first cell, 1e-16 against 1e-17 moved the figure at ss, -40 C and VBOOST 0.7 V by 2.2% (`runs/hold_gmin.txt`), so the configuration went to 1e-17. The 0.42/4 pull-downs leak less, and 1e-17 was no longer enough. On the extracted cell:

    python3 measure/hold_gmin.py --gmin 1e-17 1e-18 1e-19 1e-20 --record runs/hold_gmin_extracted.txt
    python3 measure/hold_gmin.py --config signoff/crossings.toml --corner sf --gmin 1e-17 1e-18 1e-19 1e-20 \
        --record runs/hold_gmin_extracted_sf.txt

| corner | VBOOST (V) | 1e-17 | 1e-18 | 1e-19 | 1e-20 | 1e-19 to 1e-20 |
|---|---|---|---|---|---|---|
| ss, -40 C | 0.5 | 189.82 | 190.01 | 186.76 | 186.75 | 0.01% |
| ss, -40 C | 0.7 | 150.68 | 156.50 | 156.60 | 156.59 | 0.01% |
| sf, -40 C | 0.5 | 106.73 | 106.73 | 106.75 | 106.74 | 0.01% |
| sf, -40 C | 0.7 | 73.845 | 73.273 | 73.249 | 73.233 | 0.02% |

At ss, -40 C the figure moves by 3.7% from 1e-17 to 1e-18 and by 1.7% from 1e-18 to 1e-19, and by 0.01% below that. Both configurations and the sizing scripts therefore run at gmin 1e-19.

At gmin 1e-17 the ss figure also moved with ngspice's reltol, which the configurations leave at its default of 1e-3 (`python3 runs/hold_reltol/run.py`, schematic, `runs/hold_reltol/results.txt`):

| point | gmin | reltol 1e-3 | 1e-4 | 1e-5 | 1e-6 |
|---|---|---|---|---|---|
| ss, -40 C, VBOOST 0.7 V | 1e-17 | 151.03 | 156.53 | 160.80 | 163.72 |
| ss, -40 C, VBOOST 0.7 V | 1e-19 | 156.57 | 156.57 | 156.57 | 145.00 |
| sf, -40 C, VBOOST 0.7 V | 1e-19 | 73.26 | 73.27 | 73.26 | 72.41 |

Each figure is the smaller lobe in mV. At gmin 1e-19, reltol 1e-3 to 1e-5 agree within 0.01 mV. At reltol 1e-6 both points drop, by 7% at ss and 1.2% at sf, and we have not found why. Both lie far above the 40 mV bound.

## Hold over process skew

The specification judges hold at tt, ss and ff. Hold is weakest where the pull-up is slow and the pull-down fast, so we studied the cell at all five process corners of the kit, on the extracted layout, at -40, 27 and 125 C and VBOOST 0.5 and 0.7 V, nominal and with 40 mismatch samples. The data retention voltage (DRV) is the lowest VRETENT on a 25 mV grid from 0.2 to 0.5 V from which the margin stays at least 40 mV. The tables come from

    python3 measure/hold_skew.py --jobs 3 --record runs/hold_skew.md

which runs `signoff sim` on `signoff/birlk.toml` (tt, ss, ff) and `signoff/crossings.toml` (sf, fs) once for each VRETENT of the grid, on copies whose hold bench voids a run after 2 minutes. It takes each figure from the run folder that `measure/snm.py` wrote it to and checks it against `values.csv`, because the sign-off command leaves a whole mismatch row out of `values.csv` when one of its runs voids. A void run is named in the DRV table where the search reaches it, and the DRV there is an upper bound. The first cell was run the same way from a checkout of its commit, at the same gmin (`runs/hold_skew_pd_l2.md`).

### First cell

With 0.42/2 pull-downs the cell holds at tt, ss and ff (least sample 66.6 mV at ss, -40 C and VBOOST 0.7 V), but not at sf:

| process | temp (C) | VBOOST (V) | snm_mv | lowest of 40 samples | sigma of samples |
|---|---|---|---|---|---|
| sf | -40 | 0.5 | 37.8 | 15.3 | 7.0 |
| sf | -40 | 0.7 | 1.5 | 0.0 | 2.7 |
| sf | 27 | 0.5 | 76.6 | 53.0 | 7.3 |
| sf | 27 | 0.7 | 36.9 | 13.3 | 7.2 |
| sf | 125 | 0.5 | 134.9 | 111.3 | 7.2 |
| sf | 125 | 0.7 | 97.0 | 73.1 | 7.5 |
| fs | -40 | 0.5 | 214.9 | 195.8 | 4.0 |
| fs | -40 | 0.7 | 189.5 | 168.8 | 6.5 |
| fs | 27 | 0.5 | 198.7 | 183.5 | 4.6 |
| fs | 27 | 0.7 | 208.1 | 189.1 | 3.9 |
| fs | 125 | 0.5 | 142.7 | 124.0 | 6.1 |
| fs | 125 | 0.7 | 176.8 | 161.4 | 5.3 |

| process | temp (C) | VBOOST (V) | DRV nominal (V) | DRV, worst of 40 samples (V) |
|---|---|---|---|---|
| sf | -40 | 0.5 | above 0.5 | above 0.5 |
| sf | -40 | 0.7 | above 0.5 | above 0.5 |
| sf | 27 | 0.5 | 0.475 | 0.500 |
| sf | 27 | 0.7 | above 0.5 | above 0.5 |
| sf | 125 | 0.5 | 0.375 | 0.425 |
| sf | 125 | 0.7 | 0.425 | 0.475 |
| fs | -40 | 0.5 | 0.225 | 0.250 |
| fs | -40 | 0.7 | 0.275 | 0.300 |
| fs | 27 | 0.5 | 0.200 or lower | 0.225 |
| fs | 27 | 0.7 | 0.225 | 0.275 |
| fs | 125 | 0.5 | 0.200 or lower | 0.225 |
| fs | 125 | 0.7 | 0.200 or lower | 0.250 |

At sf and -40 C the cell keeps no lobe of 40 mV at any VRETENT up to 0.5 V, and at VBOOST 0.7 V 25 of the 40 samples are monostable (0 mV). At 27 C and VBOOST 0.7 V it holds 36.9 mV nominal. The fs corner, where the pull-down is slow, holds more than at tt. The worst DRV over the specification's corners is 0.475 V (ss, -40 C, VBOOST 0.7 V, worst sample).

### Cell with 0.42/4 pull-downs

| process | temp (C) | VBOOST (V) | snm_mv | lowest of 40 samples | sigma of samples |
|---|---|---|---|---|---|
| tt | -40 | 0.5 | 194.5 | 180.4 | 4.7 |
| tt | -40 | 0.7 | 161.6 | 149.7 | 4.6 |
| tt | 27 | 0.5 | 206.6 | 193.6 | 3.6 |
| tt | 27 | 0.7 | 180.9 | 168.8 | 4.5 |
| tt | 125 | 0.5 | 194.1 | 178.3 | 4.0 |
| tt | 125 | 0.7 | 200.1 | 185.4 | 3.5 |
| ss | -40 | 0.5 | 186.8 | 177.2 | 4.6 |
| ss | -40 | 0.7 | 156.6 | 142.2 | 4.7 |
| ss | 27 | 0.5 | 203.8 | 191.0 | 3.9 |
| ss | 27 | 0.7 | 175.1 | 162.2 | 4.6 |
| ss | 125 | 0.5 | 199.1 | 183.7 | 3.7 |
| ss | 125 | 0.7 | 197.2 | 182.8 | 3.6 |
| ff | -40 | 0.5 | 198.4 | 184.6 | 4.5 |
| ff | -40 | 0.7 | 166.8 | 154.7 | 4.6 |
| ff | 27 | 0.5 | 208.8 | 195.1 | 3.4 |
| ff | 27 | 0.7 | 188.3 | 174.0 | 4.4 |
| ff | 125 | 0.5 | 186.4 | 170.2 | 4.4 |
| ff | 125 | 0.7 | 200.0 | 184.6 | 3.6 |
| sf | -40 | 0.5 | 106.7 | 93.4 | 4.8 |
| sf | -40 | 0.7 | 73.2 | 60.4 | 4.6 |
| sf | 27 | 0.5 | 126.7 | 113.5 | 4.7 |
| sf | 27 | 0.7 | 93.5 | 80.4 | 4.7 |
| sf | 125 | 0.5 | 168.7 | 154.8 | 4.4 |
| sf | 125 | 0.7 | 135.2 | 120.7 | 4.8 |
| fs | -40 | 0.5 | 199.0 | 184.2 | 4.6 |
| fs | -40 | 0.7 | 219.8 | 205.8 | 3.4 |
| fs | 27 | 0.5 | 174.5 | 159.2 | 5.0 |
| fs | 27 | 0.7 | 203.2 | 188.0 | 4.2 |
| fs | 125 | 0.5 | 120.7 | 103.9 | 5.5 |
| fs | 125 | 0.7 | 157.9 | 140.3 | 5.3 |

| process | temp (C) | VBOOST (V) | DRV nominal (V) | DRV, worst of 40 samples (V) |
|---|---|---|---|---|
| tt | -40 | 0.5 | 0.250 | 0.275 |
| tt | -40 | 0.7 | 0.300 | 0.325 |
| tt | 27 | 0.5 | 0.225 | 0.250 |
| tt | 27 | 0.7 | 0.275 | 0.300 |
| tt | 125 | 0.5 | 0.225 | 0.250 |
| tt | 125 | 0.7 | 0.250 | 0.275 |
| ss | -40 | 0.5 | 0.250 | 0.325, run at 0.275 V void |
| ss | -40 | 0.7 | 0.350 | 0.375 |
| ss | 27 | 0.5 | 0.225 | 0.250 |
| ss | 27 | 0.7 | 0.275 | 0.300 |
| ss | 125 | 0.5 | 0.250 | 0.275 |
| ss | 125 | 0.7 | 0.300 | 0.300 |
| ff | -40 | 0.5 | 0.250 | 0.250 |
| ff | -40 | 0.7 | 0.300 | 0.325 |
| ff | 27 | 0.5 | 0.225 | 0.225 |
| ff | 27 | 0.7 | 0.250 | 0.275 |
| ff | 125 | 0.5 | 0.200 or lower | 0.225 |
| ff | 125 | 0.7 | 0.225 | 0.250 |
| sf | -40 | 0.5 | 0.400 | 0.425 |
| sf | -40 | 0.7 | 0.450 | 0.475 |
| sf | 27 | 0.5 | 0.375 | 0.400 |
| sf | 27 | 0.7 | 0.425 | 0.450 |
| sf | 125 | 0.5 | 0.325 | 0.350 |
| sf | 125 | 0.7 | 0.375 | 0.400 |
| fs | -40 | 0.5 | 0.200 or lower | 0.200 or lower |
| fs | -40 | 0.7 | 0.225 | 0.250 |
| fs | 27 | 0.5 | 0.200 or lower | 0.200 or lower |
| fs | 27 | 0.7 | 0.200 or lower | 0.200 or lower |
| fs | 125 | 0.5 | 0.225 | 0.275 |
| fs | 125 | 0.7 | 0.200 or lower | 0.225 |

Every sample holds at least 40 mV at every corner, temperature and boost, including sf and fs. The least is 60.4 mV at sf, -40 C and VBOOST 0.7 V, where the nominal cell holds 73.2 mV. At the specification's corners the margin roughly doubled (142.2 mV least at ss, -40 C).

The DRV of the worst sample at sf, -40 C and VBOOST 0.7 V is 0.475 V, 25 mV under the standby VRETENT of 0.5 V. That corner keeps data with 40 mV of margin at the specification's standby point, but VRETENT must not sag below 0.475 V there. At the specification's corners the worst DRV is 0.375 V (ss, -40 C, VBOOST 0.7 V). Five runs at ss, -40 C and VRETENT 0.2 to 0.275 V ran past 2 minutes in ngspice's convergence aids and were voided. Only the one at 0.275 V (VBOOST 0.5 V) lies where the search reaches it, so the worst-sample DRV of 0.325 V there is an upper bound.

The crossing rows `skew_hold_snm` and `skew_hold_snm_mc` judge the VRETENT 0.5 V column of sf, fs and tt in CI. In `make signoff` they read 73.249 mV and 60.392 mV (sample 31), both at sf, -40 C and VBOOST 0.7 V.

## Thin-oxide pull-down fault

The fault `pulldown_thin_oxide_retention` of `signoff/crossings.toml` applies `tests/faults/pulldown_thin_oxide.patch`, which makes both storage pull-downs `nfet_01v8` of the same size, and judges `skew_hold_snm`. In the faults check of `signoff run signoff/crossings.toml` the row fell to 18.66 mV at sf, -40 C and VBOOST 0.7 V, against 73.25 mV for the healthy cell, so the fault is caught. The stronger thin-oxide NMOS pulls the stored 1 down harder against the reverse-biased pull-up, which is where the cell is weakest. The check ran 18 cell runs in 10 s.

## CPU time

`make bench-cpu` runs each hold bench once more on its own and writes `runs/bench_cpu.csv`. It is not part of CI. On 2026-12-24, on the extracted cell with 0.42/4 pull-downs and gmin 1e-19, with 8 jobs:

| configuration | runs | CPU (s) | per run (s) | wall (s) |
|---|---|---|---|---|
| `signoff/birlk.toml` | 738 | 321.5 | 0.436 | 46.0 |
| `signoff/crossings.toml` | 738 | 294.3 | 0.399 | 42.6 |

Each is inside its 6 CPU-minute line of the budget in "birlk architecture" (section Build and budgets), the hold rows at 5.4 minutes and the crossing rows at 4.9 minutes. `scripts/bench_cpu.py` takes the CPU of `signoff sim` and all its children from getrusage. On one run of the first cell at 4 cores it gave 324.2 s, against 324.4 s (289.2 s user and 35.2 s system) from the shell's `time` around the same command. A run costs about 0.4 s of CPU, of which ngspice takes about 0.3 s and `snm.py` about 0.1 s. The post script uses no numpy, because importing numpy alone took 0.9 s of CPU on this machine.

## Extracted figures

`make signoff` on 2026-12-24 (`signoff run` on both configurations, gmin 1e-19) gives the figures of the VRETENT 0.5 V table above, which came from the same configurations. The specification's rows read:

| row | figure | where |
|---|---|---|
| `hold_snm` | 156.6 mV | ss, -40 C, VBOOST 0.7 V |
| `hold_snm_mc` | 142.17 mV | ss, -40 C, VBOOST 0.7 V, sample 31 |
| `skew_hold_snm` | 73.249 mV | sf, -40 C, VBOOST 0.7 V |
| `skew_hold_snm_mc` | 60.392 mV | sf, -40 C, VBOOST 0.7 V, sample 31 |

All four are met. The `bitcell_area` stretch row reads 47.284 um2 against 40 um2 and is not met (`doc/sizing.md`, section Area).

## Open items

- In each configuration, 34 of the 738 hold runs of that sign-off run found an operating point of their sweeps only through ngspice's transient fallback, and the sign-off command notes this. At gmin 1e-17 on the first cell it was 6 runs. The likely cause is the read port's inner nodes `np` and `nn`, which float while VNON_RETENT is 0 V, and the lower gmin leaves them less tied. Their figures are not set apart, and a `.nodeset` on those nodes has not been tried.
- At reltol 1e-6 the figure drops by 7% at ss, -40 C and by 1.2% at sf, -40 C (section gmin). We have not found why.
- At sf, -40 C and VBOOST 0.7 V the worst sample's DRV is 0.475 V, 25 mV under the standby VRETENT. The datasheet, when it is written, must give this limit.
- The butterfly bench holds VNON_RETENT at 0 V. A hold figure with the read port powered (active mode, read lines idle) has not been run.
