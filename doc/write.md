# The macro birlk16x16 and its boosted write

`birlk16x16` is the 16 x 16 macro: `array16x16` with one wordline keeper `wlkeeper` a row and one bitline boost driver `bldrv` a column. `birlk::array -rows 16 -cols 16 -local 8` draws the core array and then the macro around it (`magic/array.tcl`, `magic/macro.tcl`); `-macro {}` draws the core alone. Its schematic is typed out flat by `scripts/macro_schematic.py`, together with the write and boost testbenches, and the Python tests check that the committed files match the script.

## Floorplan

The periphery stands on the array's pitch (picture: `doc/floorplan.png`, drawn from the GDS by `make floorplan`).

- The sixteen bitline drivers stand in one row 1.0 um above the array, each in its own column of 10.81 um and mirrored in x in the odd columns like the cells. BL and BLB continue on metal2 straight up into the driver. WE, SLEEP_B, VNON_RETENT, VBOOST and VSS run on the drivers' metal3 rails, which join by abutment and are extended to both edges of the macro.
- The keepers stand right of the array in two columns, one keeper a band of two rows, stacked at 6.42 um. The keeper of an even row stands level with its wordline, 0.075 um above its band, and WWLB runs straight on metal3 with a step of metal3 in the 1.5 um channel. The keeper of an odd row is mirrored in y at its band's edge in the farther column, and its wordline crosses the nearer column on metal4. The keepers' metal1 rails run over each column and rise to the drivers' rails.
- WSEL comes in from the left edge on metal4 over the read periphery and the array, which use metal1 to metal3 only, and lands on its keeper's pad. D comes up from the lower edge on a metal5 line over its column to the driver's metal4 pad.
- The supplies are metal5 straps over the whole height: four left of the columns, which land on the array's rails and on the drivers' rails, and eight on the column boundaries that the data lines leave free, which land on the array's rails. Four metal4 straps along the lower edge join every metal5 strap of their net and reach both side edges.
- `magic/macro.tcl` refuses a driver wider than the column pitch, a keeper taller than two rows, a cell without a pin, pad or rail that the floorplan needs, and two metal4 lines of different nets that would come closer than m4.2 with their pads (`tests/tcl/macro.test`).

| port | edge | layer |
|---|---|---|
| WSEL0 to WSEL15 | left, at their keepers' pads in their rows' bands | metal4 |
| RSEL0 to RSEL15 | left, on the rows' rails | metal3 |
| WE, SLEEP_B | left, above the rows, on the drivers' rails | metal3 |
| D0 to D15 | lower, one in each column | metal5 |
| Q0 to Q15 | lower, one in each column | metal2 |
| VRETENT, VNON_RETENT, VBOOST, VSS | upper and lower, straps over the whole height | metal5 |

The macro is 293.36 x 134.26 um in `make layout`, and `signoff run signoff/birlk.toml` gives `birlk16x16.area_um2` = 39,454 um2, against at most 45,000 um2. The core array takes 14,641 um2 of it. The sizes came down in these steps, each measured by `make layout` or the sign-off run:

| step | macro (um2) |
|---|---|
| first landing, drivers and keepers in towers | 167,032 |
| read periphery of the array from 90.5 to 43.6 um wide (`doc/read.md`) | 145,006 |
| converter as a slice of 5.5 x 25.71 um, keeper 42.51 x 6.42 um, driver 10.81 x 78.2 um, on the pitch | 43,711 |
| converter slice of 5.5 x 19.20 um, keeper 36.00 x 6.42 um, driver 10.81 x 65.18 um | 39,454 |

The shorter wires lighten the lines. In the extraction of the sign-off run the bitlines carry 16.8 to 22.7 fF of wiring and the wordlines at most 61.7 fF (WWLB1), keeper and channel included (`python3 measure/net_cap.py` on `build/signoff/birlk/netlists/birlk16x16.spice`), against 53 to 104 fF and 67 to 129 fF in the towers. The figures of the macro's rows before and after, from `signoff run signoff/birlk.toml`:

| row | towers | on the pitch |
|---|---|---|
| write_time, worst (ss, -40 C) | 34.29 ns | 32.602 ns |
| cell_birlk16x16_write_pattern (ss, -40 C) | 197.25 ns | 193.754 ns |
| boost_speedup (tt, 27 C) | 36.69 | 37.994 |
| read_access, worst (ss, -40 C, `array16x16`) | 21.73 ns | 21.236 ns |

Writing the macro's GDS in `make layout`, Magic reports 28 problems in its feedback, with no reason given, at the same two spots of the converter for D (about 0.6 x 0.1 um, 12 um above the converter's foot) in each of the fourteen inner drivers. The cells' own GDS have none, and the macro's GDS passes DRC and LVS in the sign-off run. The cause is not found yet.

Every storage node of the array is labelled in the top cell of both `array16x16` and `birlk16x16`, as `S<row>_<column>` (Q) and `SB<row>_<column>` (QB), on a minimum square of metal1 over the cell's own. A bench's probes and initial conditions then find them under a layout fault too, where only top-cell labels name nets. Before this, the read bench's `.ic` lines were ignored under `rbuf_enable_inverted` (ngspice warns and goes on), so that fault ran from an operating point with undefined data.

`signoff run signoff/birlk.toml` passes drc, lvs and pex on the macro.

## Write testbench

`xschem/write_tb.sch` holds VRETENT and VNON_RETENT at 0.8 V, VBOOST at 1.3 V and SLEEP_B at 3.3 V, every RSEL low, and writes four words: row 0 with pattern 0, row 0 with pattern 1, row 15 with pattern 0 and row 15 with pattern 1. Pattern 0 stores 1 in the even columns and 0 in the odd ones (1 in column 0, 0 in column 15), pattern 1 is its inverse. Each written row starts from pattern 1, so each of the four writes flips every cell of its row, and the second write of a row flips cells that the first one has just written.

- D and WE change 40 ns before WSEL rises, WSEL stays high for 200 ns (the write row's limit), and WE falls 20 ns after WSEL, which parks both bitlines at VSS.
- `measure/write.py` times every write of the four corner cells (rows 0 and 15, columns 0 and 15) from WSEL at 50% to the later of the rising storage node at 90% of VRETENT and the falling node at 10% of VRETENT. It prints the worst as `time_ns`.
- A write counts as completed only if the cell still holds the new value 300 ns after WSEL rose, 100 ns after WSEL fell. A write that does not complete, or a cell that already holds the value when WSEL rises, is counted as the window, 300 ns, and in `stalled`.
- The charge that the circuit pushes back into the VRETENT source during a write, from WSEL rising to WE falling, is `vretent_pc` (largest of the four writes), and the peak of that reverse current is `vretent_peak_ua`.

The rising node alone is not enough. With the access device boosted, Q reaches 90% within 20 ns at ss and -40 C, but QB is pulled down only by its 0.42/4 thick-oxide pull-down, whose gate is the rising node, and it reaches 10% 35 ns later. A written "1" node stays above VRETENT after the write (about 1.0 V, 200 ns after WSEL fell, at ss and -40 C), so the next write of the opposite value starts against a stronger pull-down. The bench's second write of each row covers that case.

The transient starts from the initial conditions without an operating point (`uic`). With every storage node held by `.ic`, the operating point of the extracted macro took 45 s of CPU at tt and did not converge within 20 minutes at ff and -40 C. The supplies and the sixteen WWLB nets start at their levels too, and the storage nodes settle within 10 ns, 30 mV from their initial values, long before the first WSEL at 60 ns. The figures at ss and -40 C agreed within 0.01 ns with and without `uic`.

Steps of at most 10 ns keep a run at about 75 s of CPU. At tt and -40 C steps of at most 2 ns gave 33.65 ns against 35.64 ns, so the figures read about 6% late; the falling node's slow tail is interpolated across long steps.

## Write figures

From `signoff run signoff/birlk.toml` on the extracted macro on the array's pitch (`runs/write_signoff.csv`):

| corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| tt | 22.415 | 20.360 | 20.269 |
| ss | 32.602 | 27.297 | 25.528 |
| ff | 15.959 | 15.924 | 16.838 |

The worst is 32.6 ns at ss and -40 C against the 200 ns of the write row, and no write stalled. With the drivers and keepers in towers the same run gave 22.890, 21.942 and 21.946 ns at tt, 34.287, 28.420 and 26.982 ns at ss and 17.143, 17.058 and 18.040 ns at ff, and with the thick-oxide periphery of the first landing 35.635, 28.658 and 26.758 ns at tt, 53.758, 39.883 and 33.759 ns at ss and 24.327, 22.524 and 21.620 ns at ff.

The charge pushed back into VRETENT per write, and its peak current, from the same run:

| corner | -40 C (pC, uA) | 27 C (pC, uA) | 125 C (pC, uA) |
|---|---|---|---|
| tt | 4.58, 28.3 | 6.83, 38.1 | 9.81, 52.7 |
| ss | 2.60, 19.2 | 4.44, 26.6 | 7.07, 40.0 |
| ff | 7.33, 40.7 | 9.90, 54.0 | 13.05, 70.4 |

A write of 16 columns with WSEL held for 200 ns pushes up to 13.1 pC into VRETENT, at ff and 125 C, with a peak of 70.4 uA (4.4 uA a column). The current flows for as long as WSEL is high, so a shorter pulse cuts the charge, not the peak.

### Start without an operating point

The write bench starts from its `.ic` values without an operating point (`uic`). With the redrawn periphery the converters' switched rails and latch nodes are not among those values, so the start was compared again at ss and -40 C with an operating-point start of the same deck (`runs/write_uic.txt`): 34.290 ns against 34.287 ns, within 0.01%. With the macro on the array's pitch the two starts gave 32.602 ns both, and 2.604 against 2.601 pC into VRETENT. The bench at the pattern's supply at its row's point (ss, -40 C) gave 197.254 ns from an operating point against 197.247 ns, and the boost bench with its shorter schedule at tt and 27 C gave 21.179 ns, 778.275 ns and 36.748 against 21.180 ns, 778.280 ns and 36.747 (`runs/economy/uic.md`). Both operating points converged only through ngspice's dynamic gmin stepping and added 70 to 85 s of CPU to the run.

## Write at the pattern's supply

`xschem/write_pattern_tb.sch` is the write bench with the timing of the pattern's supply (0.6 V, VBOOST 1.1 V): D and WE change 100 ns before WSEL, WSEL stays high 450 ns, and each write's window is 550 ns from WSEL, so that a slow write is measured and a stalled one prints 550 ns. `measure/write.py --pattern` times it as `write.py` times the write row. The row `cell_birlk16x16_write_pattern` allows 400 ns. A macro run costs about 100 CPU s, so CI judges only the slow corner at -40 C, where the boost domain is slowest.

| corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| tt | 70.616 | 41.386 | 30.352 |
| ss | 193.750 | 66.701 | 40.113 |
| ff | 39.981 | 30.066 | 24.443 |

The nine points come from `signoff sim signoff/birlk.toml write_pattern --corner C --at vdd=0.6 --at vboost=1.1 --at temp=-40,27,125` on the extracted macro on the array's pitch (`runs/write_pattern.csv`), and the sign-off run gave 193.754 ns at ss and -40 C. No write stalled. With the drivers and keepers in towers the same points gave 76.785, 44.539 and 33.817 ns at tt, 197.247, 69.467 and 43.790 ns at ss and 42.223, 31.559 and 26.762 ns at ff. With the periphery of the first landing every write at that point stalled in the 300 ns window of the write bench, and a write with WSEL held for 2 us took 550 ns. The schematic gives 127.06 ns at the same point (`signoff sim signoff/birlk.toml write_pattern --schematic --corner slow`).

## Boost testbench

`xschem/boost_tb.sch` writes row 0 twice with VBOOST at 1.3 V, lowers VBOOST to VSUPPLY (0.8 V) over 100 ns, and writes the same two words again, at the typical corner only. The unboosted writes get 200 ns of set-up, so that the bitline driver has its bitline up before WSEL, and a window of 1.2 us. `measure/write.py --boost` prints the worst of each phase and their ratio as `speedup`. Were the unboosted write to stall, the speedup would be the window over the boosted time, a lower bound, with `unboosted_stalled` set.

In the sign-off run the boosted writes took 21.18 ns and the unboosted ones 777.07 ns, which completed inside the window, so `speedup` is 36.69 against the stretch row's 5. That run had 1 us of set-up and a window of 4 us. The shorter schedule gives 21.18 ns, 778.28 ns and 36.747 at the same point (Bench cost below). With the macro on the array's pitch and the shorter schedule the sign-off run gave 20.355 ns, 773.36 ns and 37.994 (`runs/write_signoff.csv`). With the thick-oxide periphery of the first landing the figures were 28.50 ns, 2048.0 ns and 71.87. The thin-oxide periphery now switches at VBOOST equal to VSUPPLY, so the unboosted write is set more by the cell's access device and less by the drivers.

## Hand estimate

`runs/write_estimate/estimate.py` estimates the write at tt and 27 C from single-device currents (`runs/write_estimate/run.sh` runs `currents.sp`) and the extracted capacitances of the four corner cells.

- The keeper's own bench gives 4.00 ns from WSEL at 50% to WWLB at 0.35 V, where the access device starts to conduct, with 146 fF on WWLB (the extracted keeper at tt and 27 C in `signoff sim signoff/birlk.toml wlkeeper`). The macro's wordline carries 81 fF (row 0) and 121 fF (row 15), wiring from the extraction plus sixteen access gates, so the keeper sees less than on its bench, and the difference at the stack's 48 uA takes 1.3 and 0.5 ns off.
- The rising node (12.6 fF for Q, 17.6 fF for QB, wiring plus gates and drains) charges to 0.72 V through the access device at 4.36 uA, in 2.1 and 2.9 ns.
- The falling node starts once the rising one is half way up and discharges to 0.08 V through its pull-down, whose gate is taken at 1.2 V (0.55 uA), in 24.2 ns for QB.

The estimate is 27.7 ns against 21.9 ns simulated at tt and 27 C (34.8 ns against 28.7 ns with the periphery of the first landing). `tests/python/test_write_estimate.py` extracts the macro again and requires the ratio of the two to lie between 0.5 and 2.

## Faults

`lvlconv_stuck_vsupply` puts the gates of BL's pull-up and pull-down in `bldrv` on VNON_RETENT instead of the NAND output GA, so the stack sees a level of VSUPPLY where the converter's level belongs. BL then never rises, and every write of a 1 stalls, as does the following write of a 0 into the cell that kept its 0.

In the faults check of the sign-off run with the redrawn driver the write time was 300 ns, the window, with 6 of 8 writes stalled, at every corner and temperature, as with the first driver (`runs/write_faults.csv`). It moves past 200 ns everywhere, so the fault is caught.

`tests/faults/pulldown_thin_oxide.patch` makes both storage pull-downs `nfet_01v8` of the same size in layout and schematic alike. It was first listed against the write row as `pulldown_thin_oxide_write`: at ss and -40 C on the extracted macro the second write of each row stalled, because with the written "1" node at about 1.0 V on its gate the thin-oxide pull-down held the low node at 0.19 to 0.26 V against the boosted access device (300 ns with 4 stalled at ss and -40 C, 16.3 to 61.5 ns at the other eight points, `runs/write_faults.csv`). The sign-off run with the redrawn periphery still gave 300 ns there, with one point of nine outside the bound. That catch cost nine macro runs and rested on the boosted node of the macro, so the entry moved to the crossings as `pulldown_thin_oxide_retention`, against `skew_hold_snm`: with the patch the hold margin at sf, -40 C and VBOOST 0.7 V falls to 18.66 mV against 73.25 mV for the healthy cell (`signoff run signoff/crossings.toml`, faults check), and the check takes 10 s.

## Minimum boost

`runs/write_minboost.csv` holds the lowest VBOOST at which the macro of the first landing wrote at 0.8 V: 1.2 V at every corner and temperature, 110.3 ns at ss and -40 C, and every measured write stalled at ss and -40 C at 1.1 and 1.0 V. That run was not repeated with the redrawn periphery.

## CPU

`make bench-cpu` for the two benches (`runs/bench_cpu.csv`, six runs in parallel) measured 914 s of CPU for the nine write runs, 102 s a run with the extraction's share, and 200 s for the one boost run, which simulates 11.4 us. The architecture's budget gave the write and boost rows 6 minutes for ten short transients; they take 18.6 minutes, three times that. A standalone ngspice run of the deck at tt and -40 C took 77 s, about 55 s of it in the transient itself (ngspice's `rusage`); the rest of the 102 s is loading the models and the netlist of 4,000 devices and 23,700 capacitors, and the run's share of the extraction. The two write faults simulate the write row once more each, another 30 minutes of CPU, against 25 minutes that the budget gave all faults together.

### Bench cost

We cut the boost bench's unboosted phase, whose time points were mostly idle steps of 10 ns. The unboosted writes now get 200 ns of set-up instead of 1 us and a window of 1.2 us instead of 4 us, and the next data change follows WE by 100 ns instead of 300 ns. The run simulates 3.96 us instead of 11.36 us, with 710 time points instead of 1450. At tt and 27 C the figures went from 21.18 ns, 777.07 ns and a speedup of 36.69 to 21.18 ns, 778.28 ns and 36.747 (0.16%), and at ff and 27 C they stayed at 17.058 ns, 316.07 ns and 18.529. The ngspice process took 99 s of CPU instead of 173 s at tt and 27 C, and 104 s instead of 179 s at ff and 27 C (`runs/economy/boost.md`). `scripts/bench_cpu.py` gave 118 s for the boost run, extraction included, against 199 s, and 103.7 s with the macro on the array's pitch (`runs/bench_cpu.csv`), still above the architecture's 100 s. The window is 1.54 times the unboosted write at the row's point. Were a redrawn layout to stall that write, the speedup would print as the window over the boosted time, a lower bound that stays above the row's 5 for any boosted write within the 200 ns of the write row. Outside the row, at ss and 27 C, every unboosted write stalled in the new window and the speedup printed 43.693 as such a bound, with the boosted writes at 27.465 ns (`signoff sim signoff/birlk.toml boost --corner slow --at temp=27`). The old schedule was not run there.

The same kind of cut does not pay on the write bench. A period of 300 ns instead of 400 ns, with each window at 250 ns, removed 6% of the time points at ss and -40 C but only 3% of the CPU, and it moved the peak reverse current by 1.2%, so it was not taken (`runs/economy/write.md`). A run stopped at every segment shows why (`runs/economy/write.md`). Of the 89 s that the transient took at ss and -40 C, the start from the `.ic` values and the first data change took 14 s, and each write about 21 s, of which its idle spans took only about 3.5 s. The rest goes to the 16 events of the run (data with WE rising, WSEL rising, WSEL falling and WE falling, for each of four writes), and each of them belongs to the write row's schedule. The write bench therefore stays at about 107 s a run against the architecture's 50 s, and the write at the pattern's supply, whose schedule leaves only 130 ns of each 700 ns period between WE falling and the next data change, at 108 s against 100 s. Both are findings for the budget. With the macro on the array's pitch `make bench-cpu` gives 101.8 s a write run and 96.6 s for the write at the pattern's supply, which now meets its target (`runs/bench_cpu.csv`, `runs/ci_budget.md`).
