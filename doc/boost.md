# The boost domain cells

## Level converter

`lvlconv` turns a VNON_RETENT-level input A into Y at the VBOOST level and its complement YB. It is drawn by `birlk::cell lvlconv` (`magic/lvlconv.tcl`), and its schematic is `xschem/lvlconv.sch`.

| port | direction | function |
|---|---|---|
| A | input | VNON_RETENT level |
| SLEEP_B | input | 3.3 V in active mode, 0 V in standby |
| Y | output | A at the VBOOST level |
| YB | output | the complement of Y, VBOOST while VNON_RETENT is off |
| VNON_RETENT, VBOOST, VSS | supply | |

The input inverter (MN0 and MP0, lvt) makes AB from A on VNON_RETENT. Each output is pulled down by an lvt NMOS (MN1 with gate A for YB, MN2 with gate AB for Y) under a thick-oxide cascode gated by SLEEP_B (MC1, MC2). The latch is thin oxide. MP1 and MP2 (lvt, gates Y and YB) feed YB and Y through the series devices MQ1 and MQ2 (standard Vt, gates A and AB), all four in an n-well of their own on the switched rail VH. VH comes from VBOOST through the thick-oxide NMOS header MH, whose gate is SLEEP_B at 3.3 V in active mode. MD, a thin NMOS used as a capacitor, holds VH down when SLEEP_B rises (see Standby and its exit).

Two thick-oxide devices set the state when the input domain is off. MS, a PMOS from VBOOST to YB with its gate on VNON_RETENT, pulls YB to VBOOST and has |Vgs| of 0.5 V or less while VNON_RETENT is up. MK, an NMOS from N2 to VSS with its gate on YB, then pulls Y low through MC2. Without MK nothing pulls Y down once AB has fallen with VNON_RETENT, and at 125 C the leakage of the lvt MP2 lifted Y and drove both bitlines of the driver to VBOOST with the input domain off (schematic run of the bitline driver's bench at tt and ff, 125 C).

| device | kind | W/L (um) | between |
|---|---|---|---|
| MP0 | pfet_01v8_lvt | 2 / 0.35 | VNON_RETENT, AB |
| MN0 | nfet_01v8_lvt | 6 / 0.15 | AB, VSS |
| MN1, MN2 | nfet_01v8_lvt | 12 / 0.15 | N1, N2 and VSS |
| MC1, MC2 | nfet_g5v0d10v5 | 2 / 2 | YB, Y and N1, N2 |
| MH | nfet_g5v0d10v5 | 2 / 0.5 | VBOOST, VH |
| MP1, MP2 | pfet_01v8_lvt | 1.2 / 0.35 | VH and X1, X2 |
| MQ1, MQ2 | pfet_01v8 | 1.2 / 0.15 | X1, X2 and YB, Y |
| MS | pfet_g5v0d10v5 | 2.4 / 0.5 | VBOOST, YB |
| MK | nfet_g5v0d10v5 | 1.2 / 0.5 | N2, VSS |
| MD | nfet_01v8 | 2 / 1 | gate on VH, the rest on VSS |

### Why the latch is thin oxide

The converter as first signed off had a thick-oxide latch on VBOOST (candidate A below). At ss and -40 C a `pfet_g5v0d10v5` carries 0.50 uA/um at |Vgs| = |Vds| = 1.1 V, against 31 uA/um for a `pfet_01v8_lvt` 0.35 um long and 13 uA/um for a `pfet_01v8` 0.15 um long (single-device operating points on the kit's models). With two thick devices in series in each pull-up, the rising output took 167 ns at 0.6 V and VBOOST 1.1 V on the extracted cell. A thin device may sit in the VBOOST domain only behind a switch that is off in standby and must never see more than 1.8 V. The header MH is that switch. SLEEP_B never reaches a thin gate.

The input devices set what is left of the delay. An `nfet_01v8_lvt` carries only 0.076 uA/um at a 0.6 V gate at ss and -40 C, so MN1 and MN2 are 12 um wide. The series devices are standard Vt because an lvt series device with A at 0.6 V and VH at 1.1 V is still partly on and fights the input device (candidate B). The cascodes are 2 um long to cut the standby current at 125 C (a 0.5 um `nfet_g5v0d10v5` leaks 356 pA/um at ff, 125 C and 0.7 V, a 2 um one 25 pA/um).

### Layout

The converter is a slice 5.5 um wide and 19.20 um tall (sign-off area 97.4 um2), drawn so that a parent can set copies side by side at the keeper pitch of 6.42 um, as drawn or mirrored. The devices stand one above the other with their gates across the slice, grouped by well from the bottom up:

- the VNON_RETENT well with MP0 and its n-tap,
- one diffusion for MN0, MN1 and MN2 with a VSS region between neighbours, then MD with the substrate tap beside it,
- the VH well with MQ1 on MP1 and MQ2 on MP2, and the well's tap beside MP1,
- the thick NMOS devices: MH with MK beside it and MK's substrate tap past MK's spine, then MC1 and MC2 side by side on one gate,
- the VBOOST well with MS and its tap beside MS's source.

Every net has a metal2 column along the slice. AB and SLEEP_B share the leftmost one, since AB ends at the latch and SLEEP_B starts at MH.

| column x (um) | net |
|---|---|
| 0.45 | AB below the latch, SLEEP_B from MH up |
| 0.91 | VNON_RETENT |
| 1.37 | VBOOST |
| 1.83 | VH |
| 2.29 | N1 |
| 2.75 | N2 |
| 3.21 | VSS |
| 3.67 | YB |
| 4.13 | A |
| 4.59 | Y |

A device's gate spine lies on the column of its gate, and its sources and drains land through an mcon and a via1 on columns on the other side of the spine. Those columns stand at least one pitch (0.46 um) from the gate's, which keeps the via1 pad of the gate and of the nearest land m1.2 apart. A land whose column lies beyond the diffusion reaches it on a metal1 strip. Y and YB lie two pitches apart with A between them. The slice draws on li, metal1 and metal2 only, so metal3 and above are free over it.

The thin NMOS devices are folded into fingers as wide as the room between their spine and the far side allows (MN0 two of 3 um, MN1 four of 3 um, MN2 three of 4 um), with an even number where the next device takes over the VSS region. MH and MK fold into two fingers each, so that MK fits between MH and its own spine, and the pair takes one row of 1.81 um instead of two. The node between a latch device and its series device is bare diffusion 0.415 um long (lvtn.3b with the lvt gate's lvtn.4b), against 0.8 um for two contacted ends and the gap between them. `birlk::cell lvlconv` works out the floorplan across the slice before it draws, so a size that does not fit (a series device too wide for one finger, a tap pushed out of the slice, a W that splits onto no 5 nm grid) is refused and leaves no cell behind.

Each well keeps half of its spacing to the wells of a neighbouring slice, which stands 0.92 um away at 6.42 um. The VNON_RETENT and VH wells stay 0.175 um inside the sides (nwell.2a), and the VBOOST well 0.54 um (nwell.8). The VBOOST well reaches right as far as the thin wells, so a parent that keeps nwell.8 right of `boost` clears them too, as today's wordline keeper does. The thick NMOS devices start 0.825 um above the VH well (hvi.5 and the implant's margin), and the VBOOST well begins 0.43 um above them (hvdifftap.18). The VH tap's n implant keeps the 0.38 um of nsdm.2 from MD's, because Magic fills a narrower gap with a notched implant that the kit's KLayout deck refuses.

The slice ends at the top of the VBOOST well. The ports end on metal2 at the upper edge, where a parent lands its via1, 0.6 um apart, the column spacing of the parents' own routing. The ports that land highest (YB, VNON_RETENT) keep their columns, and the others jog apart above their last land, so the pins add no height.

| port | pin x (um) |
|---|---|
| A | 4.27 |
| SLEEP_B | 0.31 |
| Y | 4.87 |
| YB | 3.67 |
| VNON_RETENT | 0.91 |
| VBOOST | 1.51 |
| VSS | 3.07 |

`birlk::cell lvlconv` returns the width, the height, the pin points and the box of the VBOOST well as `boost`. The Tcl tests check the slice's bounds and pins, match the default converter and a resized one against their schematic with netgen, and run Magic's full rules on each alone and on five copies at 6.42 um in both orientations, and the kit's KLayout rules on the five copies.

The row floorplan of the first landing was 46.84 um by 13.33 um (593 um2). The slice has shorter wiring on Y and YB, and its delay at ss, -40 C and 0.6 V fell from 41.03 ns to 27.72 ns (Figures below).

An earlier floorplan with Y and YB on neighbouring tracks and the ports at the left edge coupled 4.4 fF between Y and YB and had 202 ns at ss, -40 C and 0.6 V. Separating the tracks brought that to 172 ns, and the wider pull-ups of the table to 167 ns.

## Testbench

`xschem/lvlconv_tb.sch` drives the extracted cell through its ports, with 5 fF on Y and on YB for the driver gates. A rises through 50% at 20 ns and falls at 320 ns, and each edge has a 300 ns window. Four transients run in one deck.

- The row's point: VNON_RETENT at vdd, VBOOST at vboost.
- Unboosted: VBOOST at vdd.
- Input domain off: VNON_RETENT and A at 0 V for 5 us, from YB at VBOOST, with SLEEP_B at vsleep.
- The same with SLEEP_B at 0 V.

`measure/lvlconv.py` prints the figures from the four waveform files.

| figure | meaning |
|---|---|
| delay_ns | A at 50% of VNON_RETENT to Y at 50% of VBOOST, the slower edge. An edge that does not complete in its window, or whose output is back on the wrong side at the window's end, counts as the 300 ns window |
| stalled | the number of such edges |
| high_mv | distance of Y or YB from VBOOST when high, 1 ns before the window ends, worst of both |
| low_mv | distance of Y or YB from VSS when low, worst of both |
| unboosted_delay_ns, unboosted_high_mv, unboosted_low_mv, unboosted_stalled | the same at VBOOST equal to VNON_RETENT |
| safe_mv | distance of YB from VBOOST at the end of the unpowered runs, worse of the two |

The levels are distances, so an output beyond its rail counts too. `tests/python/test_lvlconv.py` covers each figure just inside and just past its bound, the worse edge and the worse output in both orders, a missing file, a garbled line, a missing column and an input off the schedule.

## Rows

| row | figure | bound | at | from |
|---|---|---|---|---|
| cell_lvlconv_delay | delay_ns | at most 20 ns | 0.8 V, VBOOST 1.3 V | a tenth of write_time's 200 ns |
| cell_lvlconv_delay_pattern | delay_ns | at most 100 ns | 0.6 V, VBOOST 1.1 V | pattern, whose windows follow the slow corner |
| cell_lvlconv_high | high_mv | at most 50 mV | 0.6 and 0.8 V with VBOOST 1.1 and 1.3 V | write_time and pattern: the driver is cut off |
| cell_lvlconv_low | low_mv | at most 50 mV | the same | the driver is fully on |
| cell_lvlconv_safe | safe_mv | at most 50 mV | 0.6 V with VBOOST 0.7, 1.1 and 1.3 V | keeper_hold |

Every row runs all three corners at -40, 27 and 125 C. The sign-off command takes every combination of the values in `at`, so a single delay row over 0.6 and 0.8 V with 1.1 and 1.3 V would also judge 0.6 V with 1.3 V and 0.8 V with 1.1 V, which are no operating points of the specification, under one bound. The delay is therefore split into one row per operating point. The level rows keep the whole grid, since the levels are met at every combination.

## Figures

All figures below come from `signoff sim signoff/birlk.toml lvlconv -j 1` on the extracted slice, after `signoff run signoff/birlk.toml --only drc,lvs,pex` had passed. The printed lines are in `runs/lvlconv_slice.txt`. Every edge completed at the rows' points.

Delay at 0.8 V with VBOOST 1.3 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 1.827 | 1.601 | 1.431 |
| slow (ss) | 2.416 | 2.025 | 1.743 |
| fast (ff) | 1.414 | 1.268 | 1.151 |

Delay at 0.6 V with VBOOST 1.1 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 9.027 | 3.435 | 2.103 |
| slow (ss) | 27.715 | 6.841 | 3.048 |
| fast (ff) | 3.410 | 2.085 | 1.584 |

The row floorplan took 41.029 ns at ss, -40 C and 0.6 V, and 2.096 ns at tt, 27 C and 0.8 V.
The thick-oxide converter took 166.79 ns at ss and -40 C and 0.6 V, and 10.165 ns at 0.8 V (candidate A below).

At every point of the level rows the outputs are within 1.45 mV of VBOOST (high_mv) and 8.82 mV of VSS (low_mv), both at ff, 125 C, 0.6 V and VBOOST 1.3 V, where the lvt latch leaks most. safe_mv is at most 10.40 mV (ff, -40 C, VBOOST 0.7 V). With MS at 1.2/1, YB sagged 63 mV at ff and 27 C with SLEEP_B low, while Y floated up from the switched rail and took its charge from YB, so MS became 2.4/0.5.

### VBOOST equal to VSUPPLY

At 0.8 V with VBOOST 0.8 V the thin latch has |Vgs| of 0.8 V. The extracted converter completes both edges at every corner and temperature (the `unboosted_` figures of the 0.8 V runs), in 187.9 ns at ss and -40 C with Y still 235 mV below VBOOST 1 ns before the window closes, and in 9.41 ns at tt and 27 C. The row floorplan took 245.11 ns and 12.36 ns. The thick-oxide converter completed only at 125 C and at ff and 27 C.

### Input domain off

With VNON_RETENT and A at 0 V, YB stays within 9.4 mV of VBOOST for 5 us at every corner and temperature, with SLEEP_B at 3.3 V and at 0 V, VBOOST 0.7, 1.1 and 1.3 V, and MK holds Y low through MC2 while SLEEP_B is high. An earlier form of this run started from YB at 0 V and ramped VBOOST from 0 V in 1 us. There MS could not restore YB at VBOOST 0.7 V in the cold within 5 us (YB 0.54 to 0.60 V below VBOOST at -40 C on all three corners, 0.40 and 0.55 V at 27 C on tt and ss). A power-up in standby from a latch in the wrong state is therefore not covered by the safe state at 0.7 V.

## Second simulation at tt

At tt, 27 C, 0.8 V and VBOOST 1.3 V the extracted slice gives 1.601 ns and the schematic (`signoff sim ... --schematic`) 1.457 ns, a ratio of 1.10 (`runs/lvlconv_slice.txt`). The extracted netlist of the slice has 2.9 fF on Y and 4.1 fF on YB, to ground and to other nets together, against 5 fF of load. The row floorplan gave 2.096 ns, a ratio of 1.44, with about 10 fF of wiring on each output. `test_lvlconv.py` runs both simulations and requires the ratio to lie between 1 and 2. At 0.6 V with VBOOST 1.1 V the schematic gives 2.811 ns against 3.435 ns extracted.

## Wordline driver

`wlkeeper` drives one write wordline WWLB. It is drawn by `birlk::cell wlkeeper` (`magic/wlkeeper.tcl`), which places an `lvlconv` as a subcell, and its schematic `xschem/wlkeeper.sch` has the converter as an instance.

| port | direction | function |
|---|---|---|
| WSEL | input | write row select, VNON_RETENT level, active high |
| SLEEP_B | input | 3.3 V in active mode, 0 V in standby |
| WWLB | output | write wordline, active low, VBOOST level |
| VNON_RETENT, VBOOST, VSS | supply | |

WSEL goes through the converter to Y, and the output stage makes WWLB = NOT Y. MPO (`pfet_01v8` 4/0.15, gate Y) pulls WWLB up from the switched rail VHK, which the thick-oxide header MHK (4/0.5, gate SLEEP_B) takes from VBOOST. The pull-down is MNS (`nfet_g5v0d10v5` 4/2, gate SLEEP_B) on WWLB over MNO (`nfet_01v8_lvt` 2/0.15, gate Y) to VSS. The thin MNO stands at the foot of the stack so that its drain never floats at the wordline's level (see Standby and its exit). The keeper MPK (`pfet_g5v0d10v5` 1.2/0.5), from VBOOST to WWLB with its gate on SLEEP_B, is cut off with |Vgs| of about 2 V in active mode and holds WWLB at VBOOST in standby. YB of the converter is not used.

The keeper is drawn for a stack of keepers at 6.42 um, two rows of the array, all in the same orientation (not mirrored in y). The converter stands at the right, turned by 90 degrees, so that its width becomes the keeper's height and its pins face left. The keeper uses only the width, height, pins and `boost` that `birlk::cell lvlconv` returns. It is 6.42 um tall, or the converter's width and 0.42 um where the converter is wider than 6.0 um.

The output stage lies left of the converter in one row: MPO in the VHK well with its thin-oxide n-tap above it, MNO, MNS and MHK with a thick-oxide substrate tap above MHK, then MPK in the VBOOST well with its thick-oxide n-tap above it. In the pull-down MNS lies between WWLB and M and the thin MNO between M and VSS, so the thin device is at the foot of the stack. MNO has no tap of its own, because the thick tap covers it within LU.2. The thick NMOS devices hold the VHK well and the VBOOST well apart. The VBOOST well spans the keeper's height and merges with the wells of the keepers above and below, while the VHK well keeps nwell.2a from the next keeper's. Every device is folded into fingers of 2 um whatever its length (two each for MHK, MNS and MPO), so MNS is the tallest at 4.8 um. The drawing stops with an error where a device would not fit the pitch.

SLEEP_B, VNON_RETENT, VBOOST and VSS run on metal1 rails over the keeper's full height between the output stage and the converter, so that stacked keepers join by abutment. Each pin of the converter continues on metal2 to its rail, and A and Y to a via2 over the first rail. The nets of the output stage run on horizontal metal3 tracks. WSEL and Y keep the height of the converter's pins, except that Y's track moves off its pin by the 0.03 um that the slice's pins of A and Y, 0.6 um apart, lack for two tracks. Every other track takes the lowest height that keeps m3.2 from the tracks beside it and keeps its via stack on a rail clear of the converter's metal2. WSEL and WWLB end in metal3 pads of 1.2 by 0.33 um at the left edge. The cell has no metal4 or metal5, so the macro can route over it on both.

| item | x (um) | y (um) |
|---|---|---|
| WSEL pad, centre | 0.800 | 4.480 |
| WWLB pad, centre | 0.800 | 0.315 |
| VSS rail | 14.295 | 0 to 6.42 |
| VBOOST rail | 14.895 | 0 to 6.42 |
| SLEEP_B rail | 15.495 | 0 to 6.42 |
| VNON_RETENT rail | 16.095 | 0 to 6.42 |

The rails are 0.4 um wide. `birlk::cell wlkeeper` returns the pad centres as `pads` and the rails' x as `rails`.

The cell is 36.00 um by 6.42 um (sign-off area 229.8 um2) with the converter slice of 19.20 um, which takes that much of the width. With the first slice of 25.71 um it was 42.51 um wide. With the converter as it stood before its slice (48.04 um by 13.33 um) the same code drew 30.13 um by 48.46 um. The Tcl test `boost-keeper-tile` stacks three keepers at their height and checks them with Magic's full rules.

### Testbench

`xschem/wlkeeper_tb.sch` loads WWLB with 146 fF: the 32 access-device gates of a row (`pfet_g5v0d10v5` 0.42/0.5, about 0.85 fF each) and 119 fF of wiring. The wiring is that of WWLB14, the worst row of the extracted `birlk16x16` of the first landing (129.3 fF), less the 10.7 fF inside the keeper as it was then drawn. The keeper as now drawn has 4.6 fF of its own on WWLB. On the pitch the macro's worst wordline (WWLB1) carries 61.7 fF of wiring, keeper and channel included, so a row loads its keeper with about 89 fF with the gates. The bench keeps 146 fF, which leaves the keeper rows on the safe side (see Bitline load for the measure). The bench first loaded 35 fF, which counted 16 gates instead of 32 and the array's wordline alone. WSEL steps as A does in the converter's testbench, once at the row's point and once with VBOOST at VNON_RETENT. A third run is a standby episode from the active levels with WSEL low: SLEEP_B falls at 100 ns, VNON_RETENT at 200 ns, and VBOOST drops to 0.7 V between 300 and 400 ns and stays there until 5 us. `measure/wlkeeper.py` prints `delay_ns` (WSEL at 50% to WWLB at 50%, the slower edge, the 300 ns window when an edge stalls), `high_mv`, `low_mv`, their unboosted counterparts and `standby_mv`, the lowest WWLB from 500 ns on.

| row | figure | bound | at | from |
|---|---|---|---|---|
| cell_wlkeeper_standby | standby_mv | at least 650 mV | 0.6 V, VBOOST 1.1 V before standby | keeper_hold |
| cell_wlkeeper_delay | delay_ns | at most 20 ns | 0.8 V, VBOOST 1.3 V | a tenth of write_time's 200 ns |

### Figures

From `signoff sim signoff/birlk.toml wlkeeper --corner C` for each corner on the extracted cell as now drawn, with the 146 fF load, recorded in `runs/wlkeeper_pitch.txt`.

| figure | point | worst | where |
|---|---|---|---|
| delay_ns (WWLB at 50%) | 0.8 V, VBOOST 1.3 V | 4.073 ns | ss, -40 C (20.336 ns with the thick-oxide stage and 35 fF) |
| select_ns (within 20 mV of VSS) | 0.6 V, VBOOST 1.1 V | 36.156 ns | ss, -40 C |
| release_ns (within 50 mV of VBOOST) | 0.6 V, VBOOST 1.1 V | 54.116 ns | ss, -40 C |
| thin_v | 0.8 V, VBOOST 1.3 V, stress run | 1.508 V | tt, -40 C |
| standby_mv | 0.6 V, VBOOST 1.1 V before standby | 699.97 mV | ss, 125 C |

select_ns and release_ns at 0.6 V with VBOOST 1.1 V (ns):

| corner | select -40 C | select 27 C | select 125 C | release -40 C | release 27 C | release 125 C |
|---|---|---|---|---|---|---|
| typical (tt) | 13.343 | 7.016 | 6.180 | 19.633 | 8.132 | 4.955 |
| slow (ss) | 36.156 | 11.166 | 7.710 | 54.116 | 15.478 | 6.957 |
| fast (ff) | 6.371 | 5.042 | 5.142 | 8.456 | 5.038 | 3.826 |

The keeper in one row beside the converter of 46.84 um, 68.5 um wide, gave 5.405 ns, 51.841 ns and 74.514 ns for the first three figures at ss and -40 C. The keeper on the pitch around the converter before its slice gave 4.942 ns, 50.294 ns and 70.401 ns, and with the slice 4.073 ns, 36.156 ns and 54.116 ns, so most of the gain comes with the slice. These runs had the first slice of 25.71 um. The sign-off run with the final slice of 19.20 um gave 3.968 ns, 34.918 ns, 44.94 ns and 1.4645 V as the worst delay, select, release and thin_v (`signoff run signoff/birlk.toml`, spec check).

The release is the tighter of the two. It waits for the converter's Y to fall through MN2, whose gate AB comes from the input inverter at 0.6 V, and then for the 0.15 um `pfet_01v8` MPO to pull 146 fF up through the header.

In standby WWLB stays at or above VBOOST (699.97 to 817.94 mV) at every corner and temperature. MNS cuts the pull-down in standby, so without the keeper WWLB is left to leakage, which 5 us cannot show. A removed keeper is therefore not caught by this bench (review R7 expects that), and `keeper_hold` needs the fault that ties WWLB to VRETENT.

## Bitline driver

`bldrv` drives the two bitlines of one column. During a write (WE high) it drives one bitline to VBOOST and the other to VSS from D, between writes it parks both at VSS, and in standby (SLEEP_B at 0 V) it lets both float. The layout is drawn by `birlk::cell bldrv` (`magic/bldrv.tcl`), the schematic is `xschem/bldrv.sch` and the testbench `xschem/bldrv_tb.sch`.

### Ports

| port | direction | level | function |
|---|---|---|---|
| D | input | VNON_RETENT | write data, BL high for 1 |
| WE | input | VNON_RETENT | write enable, active high |
| SLEEP_B | input | 3.3 V | 3.3 V in active mode, 0 V in standby |
| BL, BLB | inout | VBOOST | bitlines |
| VNON_RETENT, VBOOST, VSS | supply | | |

BL and BLB are metal2 pins on the lower edge, D is a metal4 pad, and the other ports are labelled on their metal3 rails at the left edge of the cell.

### Circuit

D and WE each go through a converter of their own (XD and XW), so that the path from WE to a bitline holds one converter and nothing else at the input level. D is set up before WE, so its converter is off the critical path.

The rest of the cell sits in the switched domain VHB, which the thick-oxide header MHB (16/1, gate SLEEP_B) takes from VBOOST, and below it.

- Each bitline has a NAND2 of the data output (YD for BL, YDB for BLB) and YW, in lvt devices. Its output G is low during a write that drives the bitline high. Its pull-down stack has the thick-oxide footer MF (gate SLEEP_B) on top and the two thin NMOS below.
- G drives the thin pull-up PU (`pfet_01v8` 3/0.25, two fingers on one bitline contact) from VHB and the thick-oxide pull-down PD2 (gate G) over the long PD1 (gate SLEEP_B) to VSS.
- GK, a thick-oxide PMOS from VBOOST to G with its gate on SLEEP_B, holds G at VBOOST in standby so that PU stays off.
- MDB, a thin NMOS used as a capacitor, holds VHB down when SLEEP_B rises.
- In standby SLEEP_B at 0 V turns off MHB, MF and PD1, so both bitlines float whatever the converters do. The float follows SLEEP_B directly and does not depend on the VNON_RETENT logic.

| device | kind | W/L (um) | note |
|---|---|---|---|
| MHB | nfet_g5v0d10v5 | 16 / 1 | header, eight fingers |
| NP1, NP2 | pfet_01v8_lvt | 1.2 / 0.35 | NAND2 pull-ups |
| MF | nfet_g5v0d10v5 | 1.2 / 1 | NAND2 footer |
| NN1, NN2 | nfet_01v8_lvt | 1.2 / 0.15 | NAND2 pull-downs |
| GK | pfet_g5v0d10v5 | 0.42 / 0.5 | holds G in standby |
| PU | pfet_01v8 | 2 x 3 / 0.25 | bitline pull-up |
| PD2 | nfet_g5v0d10v5 | 1 / 0.5 | bitline pull-down |
| PD1 | nfet_g5v0d10v5 | 2 / 4 | long, see below |
| MDB | nfet_01v8 | 3 / 2 | capacitor on VHB |

PD1 is 4 um long because it sets the leakage of a bitline held at 0.7 V in standby. At tt and 125 C a 4/0.5 device leaked 270 pA at 0.7 V and a 4/4 device 2.9 pA, while its on current at 3.3 V gate drive still makes it a small part of the pull-down resistance.

PU is 0.25 um long. At ss and -40 C a 0.25 um `pfet_01v8` carries 3.1 uA/um at |Vgs| 1.1 V against 1.0 uA/um at 0.35 um, and at ff and 125 C it leaks 28 pA/um with Vgs at 0 against 13 pA/um, most of that in the drain junction on the bitline (single-device operating points). The two fingers share their drain, which halves that junction. A 0.15 um device leaks 20 nA/um there and would empty VHB through the header in standby.

#### Bitline load

We load each bitline with 68 fF. The wiring of BLB14, the worst of the 32 bitlines in the extracted `birlk16x16` of the first landing, is 104.0 fF, of which 38.9 fF lies inside the bitline driver as it was then drawn, so 65.0 fF lies between the driver and the cells. Fifteen unselected access-device drains take 3.0 fF (0.2 fF each, from an ngspice ramp at tt). The sixteenth cell is a real `bit10t`, switched onto the bitlines for the run of the `cell_bldrv_rise` row. The extracted driver brings its own wiring. The array alone has 16.7 fF on BLB0. With the macro on the array's pitch the worst bitline, BLB0, carries 22.7 fF of wiring, 4.5 fF of it inside the driver, and the lightest 16.8 fF (`python3 measure/net_cap.py` on the macro's netlist of `signoff run signoff/birlk.toml`, the sum of the extracted capacitors on each net). We keep the 68 fF, which now covers the macro's bitline three times over. As a hand check, BLB0 of the array is a metal2 line of about 67 um between the VBOOST and VRETENT lines, at about 0.23 fF/um for its area, fringe and two neighbours, or 15.4 fF against the extracted 16.7 fF.

### Layout

The driver fills one column of the array, 10.81 um wide, and is placed directly above it, mirrored in x in the odd columns like the cells. Nothing but the rails, the VBOOST well and the bitline pins comes within 0.7 um of either side, so that mirrored neighbours abut. Three rows of devices lie below the two converters, and the other devices stand beside the converters.

- The pull-down stacks, one column for each bitline with PD2 at the bitline contact and PD1 laid 4 um long along the column up to VSS, each with a thick-oxide substrate tap below it.
- The VHB well, 1 um above them, with one column for the NAND pull-ups of both gates (those of YW in the middle) and one for the four bitline pull-up fingers, each pair around its own drain of 3 um by 0.28 um, and a thin n-tap.
- The VBOOST well with GKA and GKB in one chain and a thick-oxide n-tap, 2.5 um above the VHB well. This well runs across the whole column and merges with the neighbours'.

The converter for D stands 2.5 um above the VBOOST well with its pins up, and the one for WE stands upside down above it, so that the pins of one port share a metal2 column. Between them lie the metal3 tracks of D, YD and YDB, the five rails (VSS, VBOOST, SLEEP_B, VNON_RETENT and WE), then YW. A port of one converter alone has its track on that converter's side of the rails. The rails cross the whole width and join the neighbouring drivers by abutment.

A converter 5.5 um wide leaves 3.6 um of the column beside it. The header MHB, folded into eight fingers of 2 um, stands there beside the converter for D with its thick-oxide tap below it and the footers MFA and MFB above it. The thin NMOS stacks of both NAND gates and the capacitor MDB (two fingers of 1.5 um) with a thin substrate tap stand beside the converter for WE, 1 um from the tracks. A row whose columns do not fit beside its converter, as with the converter of 46.84 um, is stacked with the others instead, and the lane table must then be searched again. The cell takes the converter only through the width, height and pins that `birlk::cell lvlconv` returns.

Every other net runs on a metal4 lane along the column, over the devices and the converters. A contact reaches its lane through a via1 and via2 stack, a metal2 lift of up to 1.89 um where its neighbours need one, and a metal3 jog. The lane of each net and the lift of each contact are searched by `scripts/bldrv_lanes.py` from the contacts and tracks of the drawn cell (coordinate descent from random starts, seed 14), and the table it prints is kept in `magic/bldrv.tcl`; `--check` tells whether the table is still current, and it must be run again when the converter or a size changes. Before the wiring is painted, the drawing checks every metal2, metal3 and metal4 shape against those of other nets and against the tracks, bridges pieces of one net that come closer than the spacing, and stops with an error at a clash. D lands on a 1.2 um metal4 pad at x = 2.02 um just above the lower edge, where the macro lands its via4, and BL and BLB leave the lower edge on metal2 at x = 0.625 um and 2.29 um. The cell has no metal5.

With the converter of 5.50 um by 19.20 um the cell is 10.81 um by 65.18 um (sign-off area 704.6 um2 in `signoff run signoff/birlk.toml`), with the same lane table. With the first slice of 25.71 um it was 78.2 um: the rows and their clearance to the converter took 20.54 um, the two converters 51.42 um and the tracks between them 6.24 um, so the 60 um of the floorplan cannot be met while the converters stand one above the other. With all rows stacked below the converters it was 92.44 um, and with the converter of 46.84 um by 13.33 um 49.44 um by 67.68 um. `signoff run signoff/birlk.toml --only drc,lvs,pex` passes drc, lvs and pex for `bldrv` and `lvlconv`, with 168 fF of wiring in the extracted driver. Three drivers placed as in the array (column 0, column 1 mirrored, column 2) meet Magic's full rules (`tests/tcl/boost.test`).

### Testbench

`xschem/bldrv_tb.sch` drives the extracted cell through its ports in three transients.

- The first holds the schedule of the driver's own rows. D = 1 is written from 100 ns to 1100 ns and D = 0 from 2100 ns to 3100 ns, each write followed by 1 us of parking. VNON_RETENT falls to 0 V at 4100 ns with SLEEP_B still at 3.3 V (the unpowered input domain). SLEEP_B falls at 4500 ns and VBOOST drops to 0.7 V. Switches then hold both bitlines at 0 V for 50 us and at 0.7 V for 50 us.
- The second switches a selected `bit10t` (WWLB at 0 V, VRETENT at vdd) onto the bitlines and runs the two writes to 3200 ns, for `rise_ns`.
- The third repeats the writes and the standby entry of the first from VBOOST 1.3 V with the bitlines floating, then the standby exit in the mode order (VBOOST at 5.0 us, VNON_RETENT at 5.3 us, SLEEP_B at 5.4 us) and a write of 0 at 5.6 us, and writes every node for `measure/thin_stress.py`. It first ran the whole 105.8 us schedule before the exit, which gave the same figures at 20.6 CPU s a run against 7.3 s after the cut. On the driver as now drawn a run takes 5.5 CPU s (`runs/bench_cpu.csv`, `python3 scripts/bench_cpu.py` for this bench alone with two jobs).

The standby currents come from the transient because a DC operating point in that state did not converge at -40 C. The transient uses Gear integration, because with the trapezoid rule the current into a held bitline alternated by 15 nA from step to step.

| figure | meaning |
|---|---|
| high_mv | VBOOST minus the driven-high bitline over the last 20 ns of each write, worst of both |
| low_mv | the distance from VSS of the driven-low bitline, of both parked bitlines after each write and of both bitlines with VNON_RETENT at 0 V |
| delay_ns | WE at 50% to the rising bitline at 90% of VBOOST, worst of both writes, or the 1000 ns window when the bitline has not risen by its end |
| stalled | the number of writes that did not rise |
| leak_na | the largest bitline current averaged over the last 5 us of either hold, both bitlines |
| rise_ns | WE at 50% to the rising bitline within 20 mV of VBOOST for good with the selected cell on it, worst of both writes, or the 500 ns window |
| thin_v | the largest voltage between two terminals of a thin-oxide device in the third run |

### Rows

| row | bound | at | comes from |
|---|---|---|---|
| cell_bldrv_high | at most 10 mV | vdd 0.6 and 0.8, vboost 1.1 and 1.3 | write_time |
| cell_bldrv_low | at most 10 mV | vdd 0.6 and 0.8, vboost 1.1 and 1.3 | write_time |
| cell_bldrv_delay | at most 20 ns | vdd 0.8, vboost 1.3 | write_time, a tenth of its 200 ns |
| cell_bldrv_rise | at most 100 ns | vdd 0.6, vboost 1.1 | pattern, whose windows follow the slow corner |
| cell_bldrv_leak | at most 0.05 nA | vdd 0.8, vboost 1.3 | standby_power |
| cell_bldrv_thin_v | at most 1.8 V | vdd 0.8, vboost 1.3 | the thin-oxide device's limit |

Each row runs every corner at -40, 27 and 125 C. Two bitlines at 50 pA and 0.7 V take 70 pW a column, 4.4 pW of each bit's 50 pW.

### Figures

All figures are on the extracted cell as now drawn, from `signoff sim signoff/birlk.toml bldrv --corner C` for each of the three corners (`runs/bldrv_pitch/sim_typical.txt`, `sim_slow.txt` and `sim_fast.txt`), after `signoff run signoff/birlk.toml --only drc,lvs,pex` had passed for `bldrv`. Every row was met at its own points and no write stalled. The figures of the driver as a row of devices beside its converters, before it was drawn on the column pitch, are in brackets. These runs had the converter slice of 25.71 um. The sign-off run with the final slice of 19.20 um gave 6.612 ns, 49.22 ns, 1.652 V and 44.4 pA as the worst delay, rise, thin_v and leakage (`signoff run signoff/birlk.toml`, spec check).

Delay to 90% of VBOOST at VSUPPLY 0.8 V and VBOOST 1.3 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 5.187 (6.815) | 4.310 (5.715) | 3.882 (5.105) |
| slow (ss) | 6.691 (8.776) | 5.362 (7.091) | 4.629 (6.098) |
| fast (ff) | 4.055 (5.383) | 3.580 (4.732) | 3.302 (4.330) |

Rise to within 20 mV of VBOOST with the selected cell, VSUPPLY 0.6 V and VBOOST 1.1 V (ns), row `cell_bldrv_rise`:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 23.16 (30.13) | 9.62 (12.90) | 6.40 (8.35) |
| slow (ss) | 48.87 (68.37) | 14.80 (20.43) | 8.17 (10.81) |
| fast (ff) | 12.74 (16.34) | 6.98 (9.18) | 5.27 (6.96) |

The bench keeps the 68 fF load of the first landing, so the gain is the driver's own wiring. The thick-oxide driver took 496.1 ns to 90% of VBOOST at ss and -40 C with 20 fF and no cell.

Standby bitline current (pA), row `cell_bldrv_leak`:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 1.28 (1.82) | 1.41 (1.40) | 22.4 (22.4) |
| slow (ss) | 2.85 (5.32) | 1.20 (1.43) | 17.6 (17.6) |
| fast (ff) | 2.64 (1.14) | 1.34 (1.33) | 44.4 (44.4) |

The largest is still the bitline held at 0 V at ff and 125 C, most of it the pull-up's drain junction, which stays one drain of 3 um by 0.28 um for each bitline, and it stands 11% under the row's bound. thin_v is at most 1.653 V (ss, -40 C; 1.675 V before), 0.15 V under the row's bound. Over all 36 points high_mv was at most 1.42 mV (ff, 125 C, 0.6 V, VBOOST 1.3 V) and low_mv at most 0.09 mV (ss, -40 C, 0.6 V, VBOOST 1.1 V).

### Special cases

**Unpowered input domain.** With VNON_RETENT at 0 V and SLEEP_B at 3.3 V each converter holds YB at VBOOST and, through MK, Y at VSS, so both NAND outputs are high, both pull-downs are on and both bitlines stay at VSS. This window is part of low_mv at every point above.

**Standby.** Both bitlines float. SLEEP_B at 0 V turns off MHB, MF and PD1, and GK holds G at VBOOST, so PU stays off whatever the converters do.

## Candidates at the pattern's supply

The converter was tried in three forms on the kit's models with 15 fF on each output (`python3 runs/boost_candidates/run.py`, results in `runs/boost_candidates/results.txt`). The standby current is the average current from VBOOST over the last 10 us of a 50 us standby at VBOOST 0.7 V, after SLEEP_B, VNON_RETENT and VBOOST have fallen in the mode order.

| candidate | delay at 0.6 V, VBOOST 1.1 V, ss, -40 C | delay at 0.8 V, VBOOST 1.3 V, ss, -40 C | standby, tt 27 C | standby, tt 125 C | standby, ff 125 C |
|---|---|---|---|---|---|
| A, thick latch with thick series devices on VBOOST (as first signed off) | 133.4 ns | 8.56 ns | below 3 pA | 140 pA | 305 pA |
| B, lvt latch behind the header MH, lvt series devices, 0.5 um cascodes | 20.0 ns | 2.07 ns | 1.6 pA | 360 pA | 764 pA |
| C, B with the wider input stage, standard-Vt series devices, 2 um cascodes, MK and MD (as drawn) | 17.2 ns | 2.52 ns | 0.07 pA | 83 pA | 106 pA |

A's average at tt and 27 C is -2.5 pA, which is the settling of the transient rather than a current. On the extracted cells the delay at 0.6 V and ss, -40 C went from 166.8 ns (A) to 40.9 ns (C), and the wordline driver's delay at 0.8 V from 20.34 ns to 5.38 ns (`signoff sim signoff/birlk.toml lvlconv` and `wlkeeper`).

The bitline driver went the same way. As first drawn it had a NOR2 of D and WE at the input level ahead of each converter. On the kit's models with the new converter, that NOR2 still took 101 ns at 0.6 V and ss, -40 C to hand WE on to the converter, because an `nfet_01v8_lvt` at a 0.6 V gate carries 0.076 uA/um there. With a converter for D and one for WE and the NAND2 in the switched domain, WE reaches the pull-up through one converter. The pull-up was tried at 8/0.35, 8/0.25 and 2 x 3/0.25 on the schematic with the selected cell on a 68 fF bitline. The rise to within 20 mV of VBOOST took 52 ns, 29 ns and 30 ns at ss and -40 C, and the current into a bitline held at 0 V in standby at ff and 125 C was 65 pA, 87 pA and 92 pA, most of it the drain junction, which the schematic counts once for each finger. The drawn layout shares the drain, and the extracted cell draws 44.4 pA there.

## Standby and its exit

Every path from VBOOST to VSS in standby (SLEEP_B, VNON_RETENT at 0 V, VBOOST at 0.7 V) passes through a thick-oxide device that is off.

| cell | path | off thick-oxide device |
|---|---|---|
| lvlconv | VBOOST, MH, VH, latch, Y or YB, cascode, MN1 or MN2, VSS | MH, and MC1 or MC2 |
| lvlconv | VBOOST, MS (on), YB, MC1, N1, MN1, VSS | MC1 |
| lvlconv | VBOOST, MS (on), YB, MQ1 and MP1, VH, MP2 and MQ2, Y, MC2, N2, MN2 or MK, VSS | MC2 |
| wlkeeper | VBOOST, MPK (on), WWLB, MNS, M, MNO, VSS | MNS |
| wlkeeper | VBOOST, MHK, VHK, MPO, WWLB, MNS, M, MNO, VSS | MHK and MNS |
| bldrv | VBOOST, MHB, VHB, PU, bitline, PD2, PD1, VSS | MHB and PD1 |
| bldrv | VBOOST, GK (on), G, MF, K, NN1 and NN2, VSS | MF |
| bldrv | VBOOST, GK (on), G, NP1 or NP2, VHB, PU, bitline, PD2, PD1, VSS | PD1 |

MD and MDB are gates on VH and VHB, and the thin n-wells on VH, VHK and VHB reach VSS only through their junctions to the substrate.

In standby the switched rails are not pulled down. They float near VBOOST, fed through MS and the latch (VH), through GK and the NAND pull-ups (VHB) or through MPO from the kept wordline (VHK). The wordline can stand above the 0.7 V of VBOOST for a while after VBOOST falls, because MPO still connects it to VHK (819 mV at the most in the keeper bench's standby run), which leaves the access devices more firmly off.

When SLEEP_B rises at the standby exit, the thick NMOS devices that it drives couple their gate's step into the nodes below them before they conduct. A floating VH and a floating node between a thick footer and a thin device were lifted past 1.8 V on the schematic (2.06 V on MNO's source at ff, 27 C with MNO on top of MNS, 2.53 V on the NAND's foot in the bitline driver), so the thin devices now sit at the foot of their stacks, and MD and MDB hold the switched rails. The keeper bench and the driver bench each end with a select or a write, standby entry, standby and exit from VBOOST 1.3 V, and `measure/thin_stress.py` prints `thin_v`, the largest voltage between two terminals of any thin-oxide device in the extracted cell over that run. The rows `cell_wlkeeper_thin_v` and `cell_bldrv_thin_v` hold it at 1.8 V.

## Open items

- The loads of the keeper and driver benches (146 fF and 68 fF) come from the macro's first landing with its towers. On the array's pitch the macro loads them with about 89 fF and 26 fF, so the benches stay conservative. They are not lowered.
- The bitline driver is 65.18 um tall, above the 60 um that was aimed at, because its two converters stand one above the other. A converter for WE shared by all columns would take 19.2 um off each driver, but changes the driver's circuit and its bench.
- The margins that are left: release_ns 44.9 ns against 100 ns and rise_ns 49.2 ns against 100 ns at ss and -40 C, and the standby current of a bitline held at 0 V, 44.4 pA against 50 pA at ff and 125 C.
- At -40 C the operating point of the bitline driver's bench converged only by ngspice's transient fallback, which the sign-off run notes.
