# Sizing of the bit cell and the read port

`bit10t` holds its data in a cross-coupled pair of thick-oxide inverters on VRETENT, written through two thick-oxide PMOS access devices whose n-well sits on VBOOST. `rbuf4t` is its read port, a tri-state inverter on VNON_RETENT that drives the local read bitline RBL from QB. The sizes below are drawn in `magic/bit10t.tcl` and `magic/rbuf4t.tcl` and entered in the xschem schematics.

| device | function | kind | W/L (um) |
|---|---|---|---|
| PU1, PU2 | core pull-up | pfet_g5v0d10v5 | 2 / 0.5 |
| PD1, PD2 | core pull-down | nfet_g5v0d10v5 | 0.42 / 2 |
| AX1, AX2 | write access | pfet_g5v0d10v5 | 0.42 / 0.5 |
| RP1, RP2 | read port pull-up stack | pfet_01v8_lvt | 1 / 0.35 |
| RN1, RN2 | read port pull-down stack | nfet_01v8_lvt | 0.5 / 0.15 |

The read estimate also assumed a cascade (`rcascade`, not drawn yet) of nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 2/0.35. Its sizes are settled with the array.

## How the figures were made

Every figure here is a schematic estimate from the Python scripts in `sizing/`, which write plain ngspice decks against the kit's `sky130.lib.spice` with gmin 1e-17 (as `signoff/birlk.toml`) and run at most two ngspice processes, one thread each. The whole set was made by

    python3 sizing/size_cell.py

in about 15 minutes on two cores (23 CPU minutes), and its output is `runs/sizing.txt`. The run folders stay in `build/sizing/`. Parts can be rerun with `--skip`, which leaves the record alone.

| script | makes |
|---|---|
| `sizing/devices.py` | Id against Vgs of one device of each kind at tt, ss and ff, -40, 27 and 125 C, Vds 0.05 and 0.8 V, with and without 0.2 V of reverse body bias |
| `sizing/core.py` | hold margin of the core (nominal and 40 mismatch samples) and the core's write time |
| `sizing/readpath.py` | transient of the whole read path, with stage delays, and the cascade's trip point |
| `sizing/size_cell.py` | the chosen sizes, the candidates, and the record |

## Core

### Hold

The hold margin is taken at VRETENT 0.5 V with VBOOST 0.5 and 0.7 V, so the pull-ups and access devices see 0 and 0.2 V of reverse body bias. The wordline sits at VBOOST and both bitlines at 0 V. Each half of the cell is simulated with both its input and its output forced on a 5 mV grid, and its transfer curve is the line where the output current changes sign. A free output node carries only femtoamperes at ss and -40 C, and a DC sweep of it fails to settle in the steep part of the curve, so the output is forced rather than left free. The two curves then go through the same butterfly measure as the sign-off bench (`measure/snm.py`).

At ss and -40 C the thick-oxide devices carry very little current. At |Vds| 0.8 V and 0.2 V of reverse bias, a 2/0.5 pull-up with |Vgs| of 0.5 V carries 6.9 fA, and an off 0.42/2 pull-down carries less than 20 aA (`runs/sizing.txt`, devices). Off currents at -40 C below about 2e-17 A are at the gmin floor (8e-18 A at 0.8 V) and only show that the real figure is smaller.

The candidates below differ from the chosen core in one device each, at ss and -40 C, the worst point of every run.

| candidate | hold, VBOOST 0.5 V (mV) | hold, VBOOST 0.7 V (mV) | write (ns) | drawn cell (um) |
|---|---|---|---|---|
| chosen | 124.8 | 87.7 | 10.80 | 8.08 x 3.21 |
| PU 1/0.5 | 129.0 | 92.1 | 8.02 | 7.44 x 3.21 |
| PU 4/0.5 | 129.6 | 91.3 | 16.33 | 10.08 x 3.21 |
| PD 0.42/1 | 105.9 | 61.7 | 11.91 | not drawable |
| PD 0.42/4 | 190.5 | 158.0 | 18.01 | 8.08 x 4.94 |
| AX 0.84/0.5 | 124.8 | 87.7 | 7.14 | 8.08 x 3.21 |

The drawn sizes come from `birlk::cell bit10t -sizes` in Magic. PD 0.42/1 is refused by the generator, because the pull-up gate must lie within the longer pull-down gate that it joins.

- The pull-down length sets the margin. A weak, long pull-down lets the pull-up hold the high node against its leakage. PD 0.42/4 nearly doubles the margin, but it adds 1.73 um to the cell height. The sign-off bounding box of the drawn cell is already 35.94 um2, and it would grow by at least 14 um2, past the 40 um2 of the `bitcell_area` row.
- PU 1/0.5 gains 4.4 mV nominally, but its lowest of 40 mismatch samples at ss, -40 C and VBOOST 0.7 V is 69.7 mV, against 69.6 mV for the chosen core (`build/sizing/try_mc`, a one-off run of `core.hold_margins` with the same seeds). The margin is not monotonic in the pull-up width (87.7 mV at 2 um between 92.1 and 91.3 mV), which points at the model bins rather than at the circuit. PU 4/0.5 gives a lowest sample of 76.4 mV but makes the cell 2 um wider, which also breaks the area row.
- AX does not take part in hold, because it is off. A wider AX writes faster, but write time is far inside its share of the write row, and AX shares its diffusion with PU.

The chosen core keeps the margin well above the 40 mV of the hold rows in a cell that meets the area row.

| corner | temp (C) | VBOOST 0.5 V (mV) | VBOOST 0.7 V (mV) | lowest of 40 samples, VBOOST 0.7 V (mV) |
|---|---|---|---|---|
| tt | -40 | 134.0 | 95.3 | 79.3 |
| tt | 27 | 171.8 | 133.0 | 116.5 |
| tt | 125 | 197.4 | 184.6 | 169.4 |
| ss | -40 | 124.8 | 87.7 | 69.6 |
| ss | 27 | 160.3 | 120.7 | 102.0 |
| ss | 125 | 195.8 | 174.7 | 157.8 |
| ff | -40 | 146.6 | 106.9 | 87.9 |
| ff | 27 | 183.7 | 147.3 | 127.9 |
| ff | 125 | 196.1 | 192.0 | 175.4 |

The nominal figures agree with the sign-off hold bench on the same schematic (87.66 mV at ss, -40 C, VBOOST 0.7 V and gmin 1e-17, `doc/hold.md`). `test_hold_margin_matches_signoff_bench` repeats this comparison at that point and requires 3%. The mismatch draws are the kit's and depend on the deck, so the samples here and those of the sign-off bench are different draws with about the same spread.

### Write

The write estimate writes a 1 into Q at VRETENT 0.8 V and VBOOST 1.3 V, with BL held at VBOOST and BLB at 0 V by ideal sources and a 100 ns wordline pulse. The time runs from WWLB at 50% to the later of Q at 90% and QB at 10% of VRETENT, and the cell must keep the new value once the wordline closes (the rule of the second review, case 2). In the second review's run at ss and -40 C (`runs/review2/results.txt`, case 2, wordline falling at 2 ns) Q crossed 90% at 3.75 ns and QB crossed 10% only at 9.95 ns, so the falling node sets the time.

| corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| tt | 6.35 | 5.21 | 4.69 |
| ss | 10.80 | 7.37 | 6.05 |
| ff | 4.31 | 3.88 | 3.74 |

The write row allows 200 ns for the whole boosted write, through the level converters, the drivers and the bitlines. We set the core a share of 50 ns, and 10.8 ns leaves the rest to the periphery of the next steps.

## Read port

### Read path model

The read row asks for 50 ns from RSEL to Q at 0.8 V, every corner at -40, 27 and 125 C. Since the cell is laid out only once, the port was sized on a model of the whole path before the layout was drawn.

- A row driver of two lvt inverters (N 2/0.15, P 4/0.35) drives RWLB and RWL across 16 columns.
- The selected port drives a local read bitline of eight cells. The seven other ports hold the complement of the value being read, which is the worst case for leakage.
- The group select is a NOR of the group's row selects, a NAND and an inverter. It enables one cascade onto the global read bitline of two groups. The other group's cascade is idle and holds the opposite value.
- A keeper (standard-Vt, 0.42/2) holds the global read bitline, and an output inverter (lvt, N 1/0.15, P 0.42/0.35) drives Q into 10 fF.
- Wires are 0.2 fF/um. The local bitline is 8 cells of 5 um plus 5 um, the global bitline 16 cells plus 20 um and a row 16 cells of 8 um plus 10 um. The drawn cell is 3.21 um along the column, so the bitline wires of the estimate are about 50% longer than drawn.

Each measured read is preceded by a read of the opposite value, and a read that does not finish in its window is reported as the window with a flag.

### Port candidates

At ss, -40 C and 0.8 V, with the port stage taken from RWLB at 50% to RBL at 50%:

| port | read 1 (ns) | read 0 (ns) | port stage of the read of 1 (ns) |
|---|---|---|---|
| nfet_01v8 and pfet_01v8, 0.42/0.15 | 770.0 | 114.9 | 455 |
| nfet_01v8 and pfet_01v8, 2/0.15 | 629.9 | 20.2 | 363 |
| nfet_01v8 and pfet_01v8, 4/0.15 | 668.7 | 18.6 | 390 |
| lvt, P 0.42/0.35, N 0.42/0.15 | 21.3 | 23.4 | 7.3 |
| lvt, P 1/0.35, N 0.5/0.15 (chosen) | 13.4 | 21.6 | 3.7 |
| lvt, P 2/0.35, N 1/0.15 | 11.4 | 16.3 | 2.9 |

No port in `nfet_01v8`/`pfet_01v8` reaches the 50 ns read row. The standard-Vt PMOS stack carries so little current at ss and -40 C (a 0.42/0.15 device carries 41 nA at |Vgs| 0.8 V) that the local bitline takes 363 ns to reach half the supply with 2 um devices, and a wider port adds drain capacitance as fast as it adds current (4 um is slower than 2 um). A cascade with a lower trip point can't rescue it either (next section). The port is therefore lvt, which the second review (case 4) asked for. Its supply VNON_RETENT is off in standby.

The chosen port is the smallest lvt port that leaves more than half the read row to the periphery of the real array. The 2/1 port saves another 5 ns, at twice the drain load on the bitline.

### Cascade trip point

The plan asked for a cascade with a low trip point, to catch a slowly rising local bitline early. With the lvt port the falling bitline (read 0) is the slower read, and a lower trip point makes it slower still. At ss and -40 C the lvt NMOS is the weak device (0.82 nA for a 0.42/0.15 device at |Vgs| 0.5 V, against 120 nA for the lvt PMOS 0.42/0.35), so widening the NMOS moves the trip point little.

| cascade | trip point (V) | read 1 (ns) | read 0 (ns) |
|---|---|---|---|
| N 2/0.15, P 2/0.35 (estimate) | 0.491 | 13.4 | 21.6 |
| N 4/0.15, P 1/0.35 | 0.455 | 12.0 | 32.1 |
| N 4/0.15, P 0.42/0.35 | 0.446 | 11.8 | 113.7 |

The cascade of the estimate is kept. Its trip point lies between 0.491 and 0.528 V over all nine corners and temperatures.

### Read estimate with the chosen port

| corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| tt | 8.32 | 6.31 | 5.10 |
| ss | 21.63 | 12.64 | 8.47 |
| ff | 4.37 | 3.77 | 3.57 |

Every figure is the slower of a read of 1 and a read of 0. At 125 C the off lvt PMOS stack of a port whose cell holds a 1 leaks enough to pull the floating local bitline up between reads, so a read of 1 finds it already high and its port stage reads 0 ns. The read of 0 that follows still has to pull it down, and it is the slower read there.

As a hand check of the port stage, a read of 0 at tt and 27 C discharges about 26 fF (9 fF of wire, about 1 fF of drain for each of 8 ports, and 9 fF of cascade gate) from 0.8 to 0.4 V through the NMOS stack. One nfet_01v8_lvt 0.5/0.15 carries 16 uA at Vgs and Vds of 0.8 V, and the stack of two about half, so the stage takes about 26 fF x 0.4 V / 8 uA = 1.3 ns. The estimate gives 1.93 ns from RWL at 50% to RBL at 50%, which includes the last part of the wordline edge. `test_read_access_matches_ngspice_measure` compares the Python measure of a whole read with ngspice's own `meas` on the same waveform, to within 0.05 ns.

## Open items

- The kit's lvt and standard-Vt models carry no gate-tunnelling current (igcmod and igbmod are 0). The port's gates on QB therefore add nothing to the standby current in simulation. A cell with its port draws 36.1135 fA from VRETENT at tt and 27 C, and a cell without one 36.1130 fA (`runs/port_leak/run.sh`). The gate leakage of the thin-oxide port in silicon is not estimated here.
- The read estimate uses a lumped wire model and no extracted layout. The `read_access` row is measured on the extracted `array16x16` with the array.
- The write estimate uses ideal bitlines. The `write_time` row is measured on the macro through the real drivers.
