# The array and its read path

`array16x16` is the bit array with its whole read path: 256 `bit10t` cells, two cascade strips, the output stage of each column, the row drivers and the group selects. It is drawn by `birlk::array -rows 16 -cols 16 -local 8` (`magic/array.tcl`), and its schematic is typed out by `scripts/array_schematic.py`. The write wordlines WWLB and the bitlines BL and BLB are ports, so the macro can add its own write periphery around it.

## Ports

| port | direction | function |
|---|---|---|
| RSEL0 to RSEL15 | input | read row select, one-hot, active high, VNON_RETENT level |
| Q0 to Q15 | output | read data |
| WWLB0 to WWLB15 | input | write wordlines, active low, held at VBOOST between writes |
| BL0 to BL15, BLB0 to BLB15 | inout | write bitlines |
| VRETENT, VNON_RETENT, VBOOST, VSS | supply | |

RSEL and the supplies are labelled at the left edge, Q at the lower edge, WWLB at the right edge and the bitlines at the upper edge.

## Read path

A read of row r runs through five stages.

- The row driver (two lvt inverters, N 2/0.15 and P 4/0.35) turns RSEL into RWLB and RWL across the row.
- The port `rbuf4t` of each cell in the row drives its local read bitline LBL to the stored bit. Eight cells share one local bitline.
- The group select of the row's group enables that group's `rcascade` in every column. It is two NAND4 of the group's RWLB lines, a NOR2 and two inverters, so EN is the OR of the group's row selects and ENB its complement.
- `rcascade` (lvt tri-state buffer, N 2/0.15 and P 2/0.35 stacks) inverts LBL onto the column's global read bitline GRBL. The other group's cascade is tri-stated.
- The output inverter (lvt, N 1/0.15 and P 0.42/0.35) drives Q, and a keeper inverter from Q back to GRBL (standard-Vt 0.42/2 devices) holds GRBL between reads, so it never floats.

The port drives the stored bit, the cascade inverts it and the output stage inverts it back, so Q equals the stored bit (review R11). Every device of the read path sits on VNON_RETENT, which is off in standby.

## Floorplan

Columns are 10.81 um wide and rows 3.21 um high, the pitch of `bit10t`. Odd columns are mirrored in x and odd rows of a group in y, so neighbours share their edges, taps and wells.

- Each group of eight rows sits on a cascade strip (`rstrip`, 4.61 um high) holding one `rcascade` per column. The strip passes BL, BLB, VBOOST, VRETENT and GRBL through, brings the group's local bitline down to the cascade's input, and ties the column's VSS and VNON_RETENT lines onto metal3 rails that run along the strip. The EN and ENB rails of the strip carry the group select.
- GRBL is a metal2 line of the array's own over the pull-downs, where the cell has no metal2.
- The output strip (`rbottom`, 6.5 um high) below the lowest cascade strip holds the output inverter and keeper of each column and the rails that join every column's VBOOST and VRETENT lines.
- Left of the array, 2.1 um from the first column's VBOOST well (the kit's 2.0 um from a high-voltage well to any other n-well), the group selects lie in the strips' height. Their five gates stand side by side, each with one 0.5 um channel per input on its left and 0.3 um beyond the last channel.
- The row drivers stand at the rows' heights in the two columns of the selects' inverters, the second inverter of every row under ENB and the first under EN. Drivers of neighbouring rows are 0.75 um apart, so the n-wells of each column are drawn as one, which also takes in the select inverters of the upper strip.
- The columns join neither a strip's lower VSS and VNON_RETENT rails to its upper ones nor the output strip's rails to the strips. Two metal2 lines under the ENB inverters run the whole height and join every one of those rails. The drivers under EN take their supplies from the upper rails of the strip below their group, because the wire from EN to ENB runs lower in the strip.
- The periphery gates come from `birlk::gate` (`magic/gate.tcl`), static CMOS gates drawn in diffusion, poly, li and metal1 only, so the array routes metal2 and metal3 over them.

The tiler refuses rows or columns that are no multiple of the group size, sizes under 1, and groups of more than eight rows, which is as many as two NAND4 can OR. The read periphery is 43.6 um wide (x = -43.6 to 0), and the sign-off bounding box of `array16x16` is 216.75 x 67.55 um, 14641 um2.

## Read testbench

`xschem/read_tb.sch` holds the array at 0.8 V with VBOOST 1.3 V, every WWLB at VBOOST and every bitline parked at VSS, the state that the bitline driver leaves between writes. Each Q carries 10 fF. The stored data are set by `.ic` on every storage node, which the array labels in its top cell so that the lines still apply under a layout fault: the checkerboard d(r, c) = (r + c + 1) mod 2, then its inverse after `alterparam` and `reset` in the same run. Rows 15, 0, 7, 8 and 15 are read in turn, RSEL high for 60 ns each, 20 ns apart. With this pattern each read of rows 0, 7, 8 and 15 follows a read of the opposite value in both column 0 and column 15, and the two transients give both values in every measured row and column, 16 measured reads in all.

`measure/read.py` takes each read from RSEL at 50% to Q at 50% towards the expected bit. A read counts only if Q held the opposite value when it started, crossed inside the window and still shows the bit at the window's end. Otherwise it is reported as stalled with the window length, 60 ns, as its figure, so the row fails with a number (review R9). It prints `access_ns`, the worst read, and `stalled`, the number of stalled reads.

`test_read.py` reads the same value twice on the schematic at tt (row 8 then row 0, both holding 1 in column 0): the second read shows no crossing. With the opposite value read first (row 7 then row 0) the crossing is there.

## Figures

The sign-off run `signoff run signoff/birlk.toml` on the extracted array gave these access times (`runs/read_signoff.csv`). Every read completed.

| corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| typical (tt) | 9.906 | 7.673 | 6.368 |
| slow (ss) | 21.731 | 13.427 | 9.463 |
| fast (ff) | 5.922 | 5.057 | 4.496 |

The worst is 21.7 ns at ss and -40 C against the 50 ns of the read row. The same deck with gmin at 1e-20 instead of 1e-19 gave 21.731 ns again (`runs/read_gmin.txt`). A standalone ngspice run of the same bench on the schematic (the kit's models, gmin 1e-19, one thread) gave 11.5 ns there, so the extracted wiring nearly doubles the access time at that corner. A `signoff sim` run with a 0.25 ns step at every time point gave 21.885 ns at ss and -40 C and 7.680 ns at tt, against 21.731 ns and 7.673 ns with the bench's steps of up to 2 ns in the idle parts of the schedule.

At 0.6 V, ff and 125 C a read fails when the other seven cells of the local bitline hold the opposite value, because the leakage of their ports' lvt pull-ups outweighs the selected port's pull-down.

## Narrower periphery

The periphery was 90.5 um wide while the row drivers stood in four bands left of the group selects, and the array's box was 17809 um2. Moving the drivers into the selects' inverter columns and closing the gaps between the select gates from 3.0 um to their channels brought it to 43.6 um. The RWL tracks left of the array shrink from about 60 um to 7 um and the RWLB tracks to about half, while RSEL now runs about 25 um in from the left edge. The macro `birlk16x16` as built from the same source shrinks from 167,032 to 145,006 um2 (the size that `make layout` prints). In `signoff run signoff/birlk.toml --only drc,lvs,pex`, `array16x16`, every cell it places and the macro are DRC and LVS clean.

The read bench was run again on the extracted array with `signoff sim signoff/birlk.toml read --corner C --at vdd=0.8 --at vboost=1.3 --at temp=-40,27,125` for the slow, typical and fast corners (`runs/read_periphery.csv`). Every read completed. The access times moved by 3% at most, all of them down, and the worst is 21.236 ns at ss and -40 C against 21.731 ns before. The whole sign-off run with the macro on the array's pitch (`signoff run signoff/birlk.toml`) gave the same worst, 21.236 ns, and the macro is now 39,454 um2 against 167,032 um2 with the old periphery and the towers (`doc/write.md`, Floorplan).

| corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| typical (tt) | 9.858 | 7.575 | 6.302 |
| slow (ss) | 21.236 | 13.126 | 9.422 |
| fast (ff) | 5.849 | 5.006 | 4.460 |

## Hand estimate at tt and 27 C

Each stage's step delay is t = C x 0.4 V / I, with C from the extraction (wire) and the device sizes (gate and junction), and I the mean of the driving device's current at 0.4 V and at the far rail. The currents are single-device operating points from `runs/read_estimate/run.sh`, which runs `currents.sp` and writes `currents.txt`. Gate capacitance is taken as 8.3 fF/um2 of thin oxide plus 0.25 fF/um of overlap on each side, junctions at about 0.5 fF each. Since every stage is driven by the ramp of the one before it, each stage also gets half of its input ramp, taken as twice the step delay of the stage before (for the first stage, half the 0.5 ns RSEL edge).

| stage | C (fF) | I (uA) | step delay (ns) | with input ramp (ns) | simulated (ns) |
|---|---|---|---|---|---|
| RWLB falls (driver N 2/0.15) | 138 (58 wire, 54 port gates, 17 driver, 7 NAND) | 78.7 | 0.70 | 0.95 | 0.61 |
| NAND4 output rises (P 1/0.35) | 22 (4.5 wire, 15 NOR2 gate) | 16.4 | 0.55 | 1.25 | |
| NOR2 output falls (N 1/0.15) | 22 (2.8 wire, 17 inverter gate) | 31.8 | 0.28 | 0.83 | |
| EN rises (P 4/0.35) | 126 (51 wire, 56 cascade gates, 17 inverter) | 66.4 | 0.76 | 1.04 | 2.90 for the three stages |
| ENB falls (N 2/0.15) | 161 (50 wire, 109 cascade gates) | 78.7 | 0.82 | 1.58 | 1.81 |
| GRBL rises (cascade P stack) | 18 (9.3 wire) | 13.4 after the keeper | 0.53 | 1.35 | 1.10 |
| Q falls (output N 1/0.15) | 28 (2.6 wire, 10 load, 14 keeper gates) | 31.8 | 0.35 | 0.88 | 1.26 |
| read of 0 | | | 3.99 | 7.88 | 7.68 |

The read of 0 (column 15 of row 0) waits for ENB, which enables the cascade's pull-up. The local bitline reaches 50% earlier: RWL rises 0.47 ns after RWLB (78 fF, P 4/0.35) and the port's NMOS stack discharges the 25 fF of the local bitline (7.7 fF of wire) with 5.7 uA in 1.78 ns, 2.95 ns after RSEL against 3.11 ns for ENB. The simulation has the local bitline at 50% at 3.93 ns and ENB at 5.32 ns.

The read of 1 (column 15 of row 7) waits for EN instead (2.29 ns of step delay). The cascade's NMOS stack pulls GRBL down with 28.8 uA in 0.25 ns and the output PMOS (6.9 uA) charges Q in 1.63 ns, so the estimate is 4.17 ns of step delay and 6.96 ns with the input ramps, against 5.62 ns simulated.

The estimate lies within 3% of the simulated read of 0 and 24% above the read of 1, close enough to show a factor of 2 in either direction. The stage waveforms came from one run of the sign-off deck at tt and 27 C with the internal nodes written out as well.

## CPU time

At first a run of the read bench on the extracted array took about 190 s of CPU, 150 s of which went into ngspice's expansion of the kit's subcircuit models, which grows with the square of the device count (300 lvt devices 1.2 s, 1200 devices 27 s). The kit's own ngspice start-up, `set ngbehavior=hsa` and `set ng_nomodcheck`, brings the expansion of the array down to 6 s, and it now stands in `[spice] init` of both configurations. The hold figures did not move with it (156.6 and 142.17 mV). With the idle steps of up to 2 ns, a run takes about 85 s (two transients of 392 time points and about 35 s each). `runs/bench_cpu.csv` has the CPU time of the whole read bench, 820.6 s for its 9 runs at first (91 s a run with 8 runs in parallel) and 875.3 s (97 s a run with 6 in parallel) after every storage node got a top-cell label, and `runs/read_cpu.txt` the breakdown and the extraction of `array16x16`. The same measurement taken while other work loaded the machine gave 147 s a run, so the figure moves by half with the load.

We tried to make the read bench cheaper without moving its figure, and kept none of the changes (`runs/economy/read.md`). RSEL windows of 40 ns instead of 60 ns, with a stalled read printed as 60 ns so that it still fails the row, removed 16% of the time points and moved the access time by 0.05% (21.731 to 21.720 ns at ss and -40 C, 7.673 ns both at tt and 27 C). The ngspice process took 104.1 s of CPU against 103.7 s before at ss and -40 C, and 70.2 s against 74.3 s at tt and 27 C. A run with a stop at every segment puts the idle part of a window at about 1.3 s of a read's 6.8 s, so the cut is worth about 9% of a run, and it would make the bench fail every read between 40 and 50 ns, inside the row's bound. A largest step of 4 ns instead of 2 ns moved the figure by 1.1%, dropping the first, unmeasured read of each transient in favour of an `.ic` on every Q moved it by 5.3%, and RSEL edges without breakpoints (tanh edges in a B source) by 8.0%, all at ss and -40 C. Most of the cost of a run lies at its 20 RSEL edges, each a burst of short steps, and these trials found none of them that the measured reads can do without, so the read bench stays at about 97 s a run against the 50 s of the architecture's budget.

The 9 runs of the read row cost far more than the 4 minutes that the plan set aside for them, and the fault `rbuf_enable_inverted` runs them again. That is a finding for the budget: every bench on the array or the macro carries the model evaluation of about 2,900 devices at every time point. The whole `.ci/run` on a clean clone, held to two cores with `taskset`, still took 32 min 19 s, of which the read row and its fault took about 21 min (the spec check of the specification less that of the crossings, which runs the hold bench alone, plus the faults check) (`runs/ci_wall.txt`), so the 60 minutes of the architecture hold for now, while the pattern rows of the macro are still to come.

## Fault

`rbuf_enable_inverted` (`tests/faults/rbuf_enable_inverted.patch`) swaps the two outputs of row 0's driver in layout and schematic alike, so the ports of row 0 are enabled while the row is idle and disabled while it is read, and the group select sees row 0 selected when it is not. In the sign-off run the patched copy read 60 ns, the window, at all nine points of the row, against 50 ns. A `signoff sim` run of the patched copy at the typical corner showed 14, 12 and 12 of the 16 reads stalled at -40, 27 and 125 C. In those runs the storage nodes had no top-cell labels, so ngspice ignored the bench's `.ic` lines under the fault (it warns and goes on) and the data were those of the operating point. Since every storage node is labelled in the top cell, the `.ic` lines apply under the fault too, and the faults check of `signoff run signoff/birlk.toml` at 1e9e725 again gave 60 ns at all nine points.

## Open items

- The read bench reads columns 0 and 15 only. The other columns share the row drivers and the group select and differ only in the wire to the output.
- Antenna rules are not run by the sign-off command.
- The estimate was made for tt and 27 C only, and its wire capacitances come from the extraction of the earlier, wider periphery.
- The figures of the narrower periphery come from `signoff sim`, and the whole `signoff run` has not been repeated on it, so the sign-off figures above and the fault's nine points still belong to the earlier floorplan.
