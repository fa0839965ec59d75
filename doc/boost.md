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

The input inverter INV0 (MN0 and MP0, lvt) makes AB from A on VNON_RETENT. Each output is pulled down by an lvt NMOS (MN1 with gate A for YB, MN2 with gate AB for Y) under a thick-oxide cascode gated by SLEEP_B (MC1, MC2). The cascodes cut both paths in standby and keep the lvt drains below VBOOST. The latch is the pair MP1 and MP2 (gate Y and gate YB, sources on VBOOST), drawn as one `birlk::pair`. MS, a thick-oxide PMOS from VBOOST to YB with its gate on VNON_RETENT, holds YB at VBOOST when the input domain is off and has |Vgs| of 0.5 V or less when it is on. Every device on VBOOST is thick-oxide.

| device | kind | W/L (um) | between |
|---|---|---|---|
| MP0 | pfet_01v8_lvt | 1.2 / 0.35 | VNON_RETENT, AB |
| MN0 | nfet_01v8_lvt | 2 / 0.15 | AB, VSS |
| MN1, MN2 | nfet_01v8_lvt | 4 / 0.15 | N1, N2 and VSS |
| MC1, MC2 | nfet_g5v0d10v5 | 2 / 0.5 | YB, Y and N1, N2 |
| MP1, MP2 | pfet_g5v0d10v5 | 2 / 0.5, two fingers each | VBOOST and X1, X2 |
| MQ1, MQ2 | pfet_g5v0d10v5 | 2.4 / 0.5 | X1, X2 and YB, Y |
| MS | pfet_g5v0d10v5 | 1.2 / 1 | VBOOST, YB |

### Why the latch has series devices

The first circuit had MP1 and MP2 straight on YB and Y, long enough to be weak. At ss and -40 C that ratio cannot be met. An `nfet_01v8_lvt` carries about 70 nA/um at a 0.6 V gate, while a 1/0.5 `pfet_g5v0d10v5` carries 390 nA at |Vgs| 1.1 V and about ten times more at 1.3 V. A 0.42/0.5 latch against an 8 um input stack left Y at 0.25 V after the falling edge at 0.6 V and VBOOST 1.1 V, and a longer latch device (0.42/1) did not rise past 0.68 V in 300 ns. We therefore put MQ1 (gate A) in series with MP1 and MQ2 (gate AB) in series with MP2. When A rises, MQ1 sees |Vgs| of VBOOST minus VNON_RETENT and lets MN1 pull YB down without a fight, and the same holds for MQ2 on the other edge. The input stack then needs no ratio against the latch, and the cell switches at every combination of 0.6 and 0.8 V with 1.1 and 1.3 V.

The price is a second thick-oxide PMOS in each pull-up. At -40 C and VBOOST 1.1 V these devices are below threshold (about 280 nA/um, a decade per 100 mV), so the rising output is slow at that corner.

### Layout

The devices stand in one row: the VNON_RETENT well with its n-tap and MP0, a substrate tap with MN0, MN1, MN2 and the VH decoupling device MD, the VH well with its thin-oxide n-tap, MP1, MQ1, MP2 and MQ2, a thick-oxide substrate tap with MH, MC1, MK and MC2, then the VBOOST well with MS and its thick-oxide n-tap. MD stands next to the VH well, which keeps the VH track short, and MK stands left of MC2, within the span of the N2 track. The thick NMOS devices hold the VH well and the VBOOST well more than the 2.0 um of nwell.8 apart, so that rule costs no width. Their tap stands 1.025 um from the VH well, against the 0.825 um that Magic asks between thick-oxide diffusion and a thin-oxide well. Each NMOS group has its own substrate tap within the 15 um of LU.2.

Devices with L up to 0.5 um are folded into fingers of at least 2 um, so MN0 has three fingers and MN1 and MN2 have six each. The six fingers make MN1 and MN2 the tallest devices of the row, 0.3 um above the cascodes. A folded device has all its sources on one metal2 column and all its drains on another. Each terminal rises on metal2 to its net's metal3 track above the row. Y and YB each lie between two supply tracks, and the port columns stand right of the VBOOST well, so both tracks are short. Each port runs on metal2 from its track to a pin on the upper edge, where a parent lands its via1. The cell is 46.84 um by 13.33 um (sign-off area 593 um2). `birlk::cell lvlconv` returns its width, height and pin points, and the box of its VBOOST well as `boost`.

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

All figures below come from `signoff sim signoff/birlk.toml lvlconv -j 2` on the extracted cell after `signoff run signoff/birlk.toml --only drc,lvs,pex` had passed. Every edge completed at the rows' points.

Delay at 0.8 V with VBOOST 1.3 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 6.336 | 4.123 | 2.904 |
| slow (ss) | 10.165 | 5.771 | 3.745 |
| fast (ff) | 4.115 | 3.051 | 2.278 |

Delay at 0.6 V with VBOOST 1.1 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 51.231 | 14.584 | 6.146 |
| slow (ss) | 166.79 | 31.37 | 9.837 |
| fast (ff) | 18.616 | 7.827 | 4.142 |

The 0.6 V point misses its 100 ns bound at ss and -40 C. The rising output waits for MP2 and MQ2 in series at |Vgs| 1.1 V: YB falls 16 ns after A, and Y reaches 50% 150 ns later. The two other combinations are worst at ss and -40 C too (86.75 ns at 0.6 V with 1.3 V, 85.49 ns at 0.8 V with 1.1 V).

At every point of the level rows the outputs are within 0.14 mV of VBOOST (high_mv) and 0.35 mV of VSS (low_mv), and safe_mv is at most 0.363 mV (ff, 125 C, VBOOST 0.7 V).

### VBOOST equal to VSUPPLY

At 0.8 V with VBOOST 0.8 V the thick-oxide pull-ups have |Vgs| of 0.8 V. The converter completes at 125 C (tt 32.4 ns, ss 65.9 ns, ff 17.1 ns) and at ff and 27 C (151.4 ns, Y 16 mV below VBOOST). At every other point of the three corners Y stays 0.58 to 0.92 V below VBOOST after 300 ns, so an unboosted write through this converter does not complete at tt and 27 C. The unboosted reference of boost_speedup will see that.

### Input domain off

With VNON_RETENT and A at 0 V, YB stays within 0.4 mV of VBOOST for 5 us at every corner and temperature, with SLEEP_B at 3.3 V and at 0 V, VBOOST 0.7, 1.1 and 1.3 V. An earlier form of this run started from YB at 0 V and ramped VBOOST from 0 V in 1 us. There MS could not restore YB at VBOOST 0.7 V in the cold within 5 us (YB 0.54 to 0.60 V below VBOOST at -40 C on all three corners, 0.40 and 0.55 V at 27 C on tt and ss). A power-up in standby from a latch in the wrong state is therefore not covered by the safe state at 0.7 V.

## Second simulation at tt

At tt, 27 C, 0.8 V and VBOOST 1.3 V the extracted cell gives 4.123 ns and the schematic (`signoff sim ... --schematic`) 2.463 ns, a ratio of 1.67. The extracted wiring adds about 10 fF to each output, against 5 fF of load. `test_lvlconv.py` runs both simulations and requires the ratio to lie between 1 and 2. At 0.6 V with VBOOST 1.1 V the schematic gives 8.504 ns against 14.584 ns extracted.

## Wordline driver

`wlkeeper` drives one write wordline WWLB. It is drawn by `birlk::cell wlkeeper` (`magic/wlkeeper.tcl`), which places an `lvlconv` as a subcell, and its schematic `xschem/wlkeeper.sch` has the converter as an instance.

| port | direction | function |
|---|---|---|
| WSEL | input | write row select, VNON_RETENT level, active high |
| SLEEP_B | input | 3.3 V in active mode, 0 V in standby |
| WWLB | output | write wordline, active low, VBOOST level |
| VNON_RETENT, VBOOST, VSS | supply | |

WSEL goes through the converter to Y, and the output stage makes WWLB = NOT Y. MPO (gate Y) pulls WWLB up from VBOOST, and MNO (gate Y) in series with MNS (gate SLEEP_B) pulls it down. The keeper MPK, from VBOOST to WWLB with its gate on SLEEP_B, is cut off with |Vgs| of about 2 V in active mode and holds WWLB at VBOOST in standby. YB of the converter is not used. All four devices are `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, 2/0.5 except MPK (1.2/0.5). MNO at 3/0.5 and MNS at 4/0.5 gave 20.41 ns against 20.34 ns at ss and -40 C, since the converter sets the delay, so the smaller devices stayed.

The output stage lies right of the converter in one row: the VBOOST well with its thick-oxide n-tap and MPK, a thick-oxide substrate tap with MHK and MNS, MNO, then the VHK well with its thin-oxide n-tap and MPO, and the port columns. In the pull-down MNS lies between WWLB and M and the thin MNO between M and VSS, so the thin device is at the foot of the stack. The keeper's well is kept 2.5 um (nwell.8 with margin) from the converter's VBOOST well (`boost`). That well lies left of the converter's port columns, so the keeper's well starts 0.2 um from the converter's edge. MHK and MNS hold the VBOOST well and the VHK well apart, and their tap also covers MNO within LU.2. The output stage is lower than the converter's tracks, so its devices are folded into fingers of 2 um whatever their length (two each for MHK, MNS and MPO). The converter's pins rise on metal2 to the driver's metal3 tracks. The cell is 68.5 um by 20.3 um (sign-off area 1345 um2).

### Testbench

`xschem/wlkeeper_tb.sch` loads WWLB with 35 fF: 16 access-device gates of `pfet_g5v0d10v5` 0.42/0.5 at about 0.85 fF each, and about 20 fF for 173 um of wordline across 16 columns of 10.81 um. WSEL steps as A does in the converter's testbench, once at the row's point and once with VBOOST at VNON_RETENT. A third run is a standby episode from the active levels with WSEL low: SLEEP_B falls at 100 ns, VNON_RETENT at 200 ns, and VBOOST drops to 0.7 V between 300 and 400 ns and stays there until 5 us. `measure/wlkeeper.py` prints `delay_ns` (WSEL at 50% to WWLB at 50%, the slower edge, the 300 ns window when an edge stalls), `high_mv`, `low_mv`, their unboosted counterparts and `standby_mv`, the lowest WWLB from 500 ns on.

| row | figure | bound | at | from |
|---|---|---|---|---|
| cell_wlkeeper_standby | standby_mv | at least 650 mV | 0.6 V, VBOOST 1.1 V before standby | keeper_hold |
| cell_wlkeeper_delay | delay_ns | at most 20 ns | 0.8 V, VBOOST 1.3 V | a tenth of write_time's 200 ns |

### Figures

From `signoff sim signoff/birlk.toml wlkeeper -j 2` on the extracted cell. Delay at 0.8 V with VBOOST 1.3 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 12.557 | 8.325 | 5.921 |
| slow (ss) | 20.336 | 11.801 | 7.712 |
| fast (ff) | 8.181 | 6.071 | 4.597 |

The delay row is missed by 0.34 ns at ss and -40 C, on the falling edge, which waits for the converter's rising Y. The release takes 10.2 ns there. At 0.6 V with VBOOST 1.1 V the delay is 270.75 ns at ss and -40 C and 26.85 ns at tt and 27 C. At tt and 27 C the schematic gives 4.141 ns against 8.325 ns extracted.

In standby WWLB stays at VBOOST (699.99 to 700 mV) at every corner and temperature. The same run on the schematic with MPK removed also gave 699.98 to 700 mV. MNS cuts the pull-down in standby, so without the keeper WWLB is left to leakage, which 5 us cannot show. A removed keeper is therefore not caught by this bench (review R7 expects that), and `keeper_hold` needs the fault that ties WWLB to VRETENT.

With VBOOST at VNON_RETENT the driver completes both edges only at 125 C and 0.8 V (38.1 ns on ff, 72.7 ns on tt, 148.9 ns on ss), because the converter stalls elsewhere.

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

Every port is labelled on its metal3 track at the left edge of the cell.

### Circuit

The input logic sits in the VNON_RETENT domain and uses lvt devices, so that it works at 0.6 V at ss and -40 C.

- Two inverters make DB and WEB.
- Two NOR2 make HBL = NOR(DB, WEB) = D AND WE and HBLB = NOR(D, WEB) = (NOT D) AND WE.

Each of HBL and HBLB goes through its own `lvlconv`. Only the converter's YB output is used, which is at VBOOST while its input is low.

The output stage is drawn in thick oxide on VBOOST, so nothing thin leaks from VBOOST in standby.

- SLB is NOT SLEEP_B, from a thick-oxide inverter on VBOOST. It is at 0 V in active mode and at VBOOST in standby.
- Each bitline has a pull-up stack from VBOOST (PU1 gated by SLB, then PU2 gated by YB) and a pull-down stack to VSS (PD2 gated by YB, then PD1 gated by SLEEP_B). YB low turns the pull-up on, YB at VBOOST turns the pull-down on.
- In standby SLEEP_B at 0 V turns PD1 off and SLB at VBOOST turns PU1 off, so the bitline floats whatever YB does. The float therefore follows SLEEP_B directly and does not depend on the VNON_RETENT logic.

| device | kind | W/L (um) | note |
|---|---|---|---|
| input inverters | nfet_01v8_lvt, pfet_01v8_lvt | 1/0.15, 2/0.35 | |
| NOR2 | nfet_01v8_lvt, pfet_01v8_lvt | 1/0.15, 4/0.35 | series PMOS made wide for the rising HBL |
| SN, SP | nfet_g5v0d10v5, pfet_g5v0d10v5 | 1.5/0.5 | SLB inverter |
| PU1, PU2 | pfet_g5v0d10v5 | 4/0.5 | two stacks in parallel for each bitline |
| PD2 | nfet_g5v0d10v5 | 2/0.5 | two stacks in parallel |
| PD1 | nfet_g5v0d10v5 | 2/4 | long, see below |

PD1 is 4 um long because it sets the leakage of a bitline held at 0.7 V in standby. At tt and 125 C a 4/0.5 device leaked 270 pA at 0.7 V and a 4/4 device 2.9 pA, while its on current at 3.3 V gate drive (16 uA at 0.1 V) still makes it a small part of the pull-down resistance.

#### Bitline load

We load each bitline with 20 fF. Sixteen access-device drains (pfet_g5v0d10v5 0.42/0.5 with the extracted drain area of `bit10t`) take 3.2 fF, from an ngspice ramp at tt. The wiring of BLB0 in the extracted `array16x16` is 16.7 fF (BL0 12.8 fF), so the 55 um of metal2 weigh about five times the drains.

### Layout

The cell is one row. The converters for D and WE are placed as subcells at the left, 2.5 um apart and 2.5 um from the devices, which follow from left to right in five blocks.

- The header MHB, folded into eight fingers of 2 um so that it stays lower than the converter, then the footers MFA and MFB. Each has a thick-oxide substrate tap below it.
- A thin substrate tap, the NMOS stacks of the two NAND gates and the capacitor MDB. Each stack is one column with NN2 at VSS below NN1 and the stack node KA or KB at the top. MDB is folded into two fingers of 1.5 um, which halves its width, and has its own substrate tap.
- The VHB well, a thin-oxide n-well with a thin n-tap below each column. It holds NP1 and NP2 of each gate in one column and the four pull-up fingers in another.
- The pull-down stacks, one column for each bitline with PD2 above PD1, each with a thick-oxide substrate tap.
- The VBOOST well with GKA and GKB in one chain and a thick-oxide n-tap.

A footer is thick oxide and its NMOS stack thin, so the two cannot share a diffusion. Each footer stands in the thick block and meets its stack node on a metal3 track. The footer has no VSS contact, and its tap rises on a metal2 column left of the stack node. The two pull-up fingers of a bitline share one drain contact, so BL and BLB each have a single drain of 3 um by 0.28 um in the VHB well. The keepers are too narrow for two contact columns, so GA and VBOOST leave their chain on metal1. Blocks of different oxide or well keep 1 um apart, where Magic asks 0.825 um from thick-oxide diffusion to a thin-oxide well, and the pull-downs keep the VHB and VBOOST wells 9.6 um apart. Every net meets on a metal3 track above the row, reached by metal2 from each pin, and the drawing stops with an error where two metal2 lines of different nets would come closer than m2.2.

With the converter drawn as it now stands the cell is 141.6 um by 23.91 um (sign-off area 3376 um2), and the two converters take 99 um of the width. `signoff run signoff/birlk.toml --only drc,lvs,pex` passes drc, lvs and pex for `bldrv`.

### Testbench

`xschem/bldrv_tb.sch` drives the extracted cell through its ports. The run is one transient.

- D = 1 is written from 100 ns to 1100 ns and D = 0 from 2100 ns to 3100 ns, each write followed by 1 us of parking. A release at 0.6 V, ss and -40 C took longer than the 300 ns first allowed.
- VNON_RETENT falls to 0 V at 4100 ns with SLEEP_B still at 3.3 V (the unpowered input domain).
- SLEEP_B falls at 4500 ns and VBOOST drops to 0.7 V. Switches then hold both bitlines at 0 V for 50 us and at 0.7 V for 50 us.

The standby currents come from the transient because a DC operating point in that state did not converge at -40 C (gmin stepping and source stepping failed, and ngspice printed the unconverged values). The transient uses Gear integration, because with the trapezoid rule the current into a held bitline alternated by 15 nA from step to step.

`measure/bldrv.py` prints these figures.

| figure | meaning |
|---|---|
| high_mv | VBOOST minus the driven-high bitline over the last 20 ns of each write, worst of both |
| low_mv | the distance from VSS of the driven-low bitline, of both parked bitlines after each write and of both bitlines with VNON_RETENT at 0 V |
| delay_ns | WE at 50% to the rising bitline at 90% of VBOOST, worst of both writes, or the 1000 ns window when the bitline has not risen by its end |
| stalled | the number of writes that did not rise |
| leak_na | the largest bitline current averaged over the last 5 us of either hold, both bitlines |

### Rows

| row | bound | at | comes from |
|---|---|---|---|
| cell_bldrv_high | at most 10 mV | vdd 0.6 and 0.8, vboost 1.1 and 1.3 | write_time |
| cell_bldrv_low | at most 10 mV | vdd 0.6 and 0.8, vboost 1.1 and 1.3 | write_time |
| cell_bldrv_delay | at most 20 ns | vdd 0.8, vboost 1.3 | write_time, a tenth of its 200 ns |
| cell_bldrv_leak | at most 0.05 nA | vdd 0.8, vboost 1.3 | standby_power |

Each row runs every corner at -40, 27 and 125 C. Two bitlines at 50 pA and 0.7 V take 70 pW a column, 4.4 pW of each bit's 50 pW.

### Figures

All figures are on the extracted cell, from `signoff sim signoff/birlk.toml bldrv -j 2`, which ran the 36 points of the rows. Every row was met and no write stalled.

Delay at VSUPPLY 0.8 V and VBOOST 1.3 V (ns):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 10.26 | 7.05 | 5.23 |
| slow (ss) | 17.69 | 10.47 | 6.93 |
| fast (ff) | 6.62 | 5.11 | 4.05 |

Delay at VSUPPLY 0.6 V and VBOOST 1.1 V (ns), not judged by a row:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 124.3 | 34.8 | 13.9 |
| slow (ss) | 496.1 | 90.0 | 25.1 |
| fast (ff) | 40.5 | 16.3 | 8.6 |

Standby bitline current (pA):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | 2.84 | 2.43 | 28.5 |
| slow (ss) | 3.29 | 3.07 | 26.7 |
| fast (ff) | 2.70 | 2.80 | 30.6 |

Over all 36 points high_mv was at most 0.0098 mV and low_mv at most 0.00083 mV.

The same bench on the schematic (`--schematic --corner typical`, 0.8 V, VBOOST 1.3 V, 27 C) gave a delay of 3.38 ns against 7.05 ns extracted, so the wiring of the long metal3 tracks and of the converters doubles the delay. Most of the delay at 0.6 V is the input logic and the converter, whose lvt devices are near threshold there.

### Special cases

**Unpowered input domain.** With VNON_RETENT at 0 V and SLEEP_B at 3.3 V each converter holds YB at VBOOST, so both pull-downs are on and both bitlines stay at VSS. This window is part of low_mv at every point above.

**VBOOST equal to VSUPPLY.** `signoff sim signoff/birlk.toml bldrv -j 2 --at vdd=0.8 --at vboost=0.8 --at temp=-40,27,125` shows that the driver is not fit for unboosted writes below 125 C. The thick-oxide pull-ups see only 0.8 V of gate drive, below their threshold, and the converter's YB rises slowly, so the pull-down turns on late.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical (tt) | stalled, parked bitline at 486 mV | 761 ns for BL, BLB stalled | 46 ns |
| slow (ss) | stalled | stalled | 93 ns |
| fast (ff) | stalled | 287 ns | 26 ns |

With the converter's YB also written out, the tt and 27 C deck of that run showed BL taking about 800 ns to reach VBOOST and YB about 1 us to return to VBOOST after WE falls. The unboosted write of the boost row at tt and 27 C will therefore be set by the driver, not by the cell.

**Standby.** Both bitlines float. A floating bitline settles towards 0 V, where it drew at most 2.8 pA at 27 C and 14.3 pA at 125 C in the runs above. The larger current at 0.7 V flows to VSS, since the pull-up then has no voltage across it.

## Open items

- cell_lvlconv_delay_pattern is missed at ss and -40 C (166.8 ns against 100 ns).
- The converter stalls at VBOOST equal to VSUPPLY below 125 C, except at ff and 27 C.
- cell_wlkeeper_delay is missed at ss and -40 C (20.34 ns against 20 ns).
- The converter and the driver are wide (46.84 um and 68.5 um) because every terminal has its own metal2 column.
- `bldrv` is 156.8 um wide against the 10.81 um column pitch, so the macro needs it folded or another floorplan.
- The bitline driver, like the converter, does not drive at VBOOST equal to VSUPPLY below 125 C, so the unboosted reference of boost_speedup cannot be measured through the real drivers as they stand.
- At -40 C the operating point of the bitline driver's bench converged only by ngspice's transient fallback, which the sign-off run notes.
