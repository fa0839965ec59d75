# Pattern probe on the extracted macro

The probe is a scratch ngspice deck, `pattern_probe.spice`, that runs the operations of the planned pattern testbench on the extracted `birlk16x16` at tt and 27 C, with VRETENT and VNON_RETENT at 0.6 V, VBOOST at 1.1 V and SLEEP_B at 3.3 V. It was written to measure what one pattern run costs before the bench is built. It is not a bench of `signoff/birlk.toml` and gates nothing. `make_deck.py` types the deck out (`--check` compares it with the committed one) and, with `--run FOLDER`, writes a variant into a folder under `build/`, runs it there and decodes the waves with `decode.py`. The kit's model lines and options are those that `signoff` puts in front of every bench, with `$PDK_ROOT` in place of the kit's folder. The folder's `.spiceinit` sets `num_threads=1`, `ngbehavior=hsa` and `ng_nomodcheck`, as `[spice] init` does, and puts the repository's root on ngspice's source path, so that the deck includes the netlist as `build/signoff/birlk/netlists/birlk16x16.spice`.

The netlist was extracted by `signoff run signoff/birlk.toml --only drc,lvs,pex` after `make setup layout netlist` on this branch (drc, lvs and pex passed). Every run below was made from the repository's root with

```
python3 runs/pattern_probe/make_deck.py --run build/pattern_probe/NAME [OPTIONS]
```

and its report is kept in `reports/NAME.txt`.

## Schedule

Words are the checkerboard of the read bench, d(r, c) = (r + c + 1) mod 2, and its inverse, so rows 0 and 15 hold opposite words. Both rows start from the inverse of their first word, and every write flips all 16 cells of its row. Even columns take D from one source and odd columns from another.

| slot | from (ns) | write | read of the other word, as WSEL falls |
|---|---|---|---|
| 1 | 20 | row 0, checkerboard | row 15, its initial word |
| 2 | 640 | row 15, checkerboard | row 0, checkerboard |
| 3 | 1260 | row 0, inverse | row 15, checkerboard |
| 4 | 1880 | row 15, inverse | row 0, inverse (the disturb step) |

A slot lasts 620 ns. D and WE change at its start, WSEL rises 100 ns later (the converter's 100 ns) and stays high 400 ns (the whole write's 400 ns), and WE falls 20 ns after WSEL, which parks both bitlines at VSS. The next slot starts 120 ns after WSEL falls, which covers the keeper's release of 100 ns and the read of the other word. A read holds RSEL high for 100 ns and is strobed 1 ns before RSEL falls. A bit is taken as 1 when Q is above half of VNON_RETENT.

The inverse write of row 15 drives every bitline against the word that row 0 took in the slot before, so a wordline of row 0 that is released too slowly would corrupt row 0 there. Row 0 is read after that write's WSEL has fallen, and this read is the disturb step.

The standby episode follows slot 4. Each edge below is a 50 ns ramp followed by 50 ns of settling, and the hold is 2 us in the committed deck.

| step | from (ns) | change |
|---|---|---|
| entry | 2500 | SLEEP_B 3.3 to 0 V, so the keepers hold the wordlines and the parked bitlines float |
| | 2600 | VNON_RETENT 0.6 to 0 V |
| | 2700 | VRETENT 0.6 to 0.5 V |
| | 2800 | VBOOST 1.1 to 0.7 V |
| hold | 2900 | 2 us |
| exit | 4900 | VBOOST 0.7 to 1.1 V |
| | 5000 | VRETENT 0.5 to 0.6 V |
| | 5100 | VNON_RETENT 0 to 0.6 V |
| | 5200 | SLEEP_B 0 to 3.3 V |
| read-back | 5300 | row 15, then row 0 (the pattern's last read) |

`standby_errors` counts the wrong bits of the read-back, and `standby_wwlb_mv` is the lowest WWLB of any row between the 50% points of SLEEP_B falling and rising. `margin_mv` is the smallest distance of any Q from half of VNON_RETENT at any strobe, counted towards the expected bit.

Because rows 0 and 15 hold opposite words, the read of row 0 in slot 2 returns the word that the read in slot 1 returned, and so does the read in slot 4 after slot 3. Those two reads cannot show a read path that does not switch. Every other read flips every Q. Q is lost in standby, where VNON_RETENT is off.

## Read path at 0.6 V

Before the windows were set, the read path alone was run with four long reads (rows 15, 0, 15, 0, each the opposite of the one before). The worst access over the 16 columns, from RSEL at 50% to Q at 50%, of the three reads after the first:

| run | corner | access (ns) | CPU user+sys (s) |
|---|---|---|---|
| `read_tt`, `--read-probe` | tt, 27 C | 54.64 | 61.0 |
| `read_ss2000`, `--read-probe --corner ss --read-ns 2000` | ss, -40 C, high R and C | 1008.58 | 99.6 |

The read window of 100 ns comes from the tt figure. At ss and -40 C a read takes about 1 us, ten times the window, because every stage of the row driver and the group select is slow at 0.6 V. For the read of row 0 the stages crossed 0.3 V at these times after RSEL:

| node | tt, 27 C (ns) | ss, -40 C (ns) |
|---|---|---|
| RWLB0 falls | 8.3 | 121.7 |
| RWL0 rises | 16.2 | 329.9 |
| EN0 rises | 26.4 | 524.2 |
| ENB0 falls | 39.2 | 736.3 |
| Q1 falls (the slowest column at tt) | 54.6 | 1008.5 |

A first ss run with 400 ns windows completed no read. The read path has no row at 0.6 V today, so nothing in sign-off holds it to the pattern's windows.

## Runs and decoded data

Every run is at tt and 27 C. CPU is user plus system time of ngspice, one thread.

| run | options | simulated (us) | accepted points | iterations | CPU (s) | transient (s) |
|---|---|---|---|---|---|---|
| `pattern_tt` | (the committed deck) | 5.54 | 1052 | 4212 | 145.5 | 136.5 |
| `pattern_tt_hold0` | `--hold-ns 0` | 3.54 | 852 | 3678 | 122.1 | 113.9 |
| `pattern_tt_hold10000` | `--hold-ns 10000` | 13.54 | 1849 | 5958 | 211.7 | 231.5 |
| `pattern_tt_read1200` | `--read-ns 1200` | 12.14 | 1715 | 6123 | 211.8 | 231.8 |
| `pattern_tt_step50` | `--max-step-ns 50` | 5.54 | 729 | 3374 | 123.4 | 115.9 |
| `pattern_tt_hold10000_step50` | `--hold-ns 10000 --max-step-ns 50` | 13.54 | 891 | 3860 | 143.3 | 133.0 |

ngspice's transient time is clock time, so under load it can exceed the CPU time. The machine carried a load of 8 to 14 on its 8 cores from other work during these runs, so the CPU figures read high. The committed deck took 0.138 s an accepted point, 4.0 iterations a point and 32 ms an iteration, against 0.1 s, 3.8 and 24 ms in the architecture's costing. At 24 ms an iteration the same run would cost about 109 s.

No run found a wrong bit. The three runs that differ only in the hold gave:

| figure | `pattern_tt` | `pattern_tt_hold0` | `pattern_tt_hold10000` |
|---|---|---|---|
| errors (4 active reads, 64 bits) | 0 | 0 | 0 |
| standby_errors (2 reads, 32 bits) | 0 | 0 | 0 |
| standby_wwlb_mv | 704.6 | 780.2 | 702.5 |
| margin_mv | 297.1 | 297.1 | 297.1 |
| writes, columns 0 and 15 (ns) | 39.76 to 43.71 | 39.76 to 43.71 | 39.76 to 43.71 |

The write time runs from WSEL at 50% to the later of the rising node at 90% and the falling node at 10% of VRETENT, as in the write bench. In `pattern_tt` every selected WWLB was within 1 mV of VSS 100 ns after WSEL rose and within 1 mV of VBOOST 100 ns after it fell. The lowest WWLB is reached at the end of the hold, where the wordlines are still settling towards VBOOST at 0.7 V (row 14 at 704.6 mV after 2 us, row 15 at 702.5 mV after 10 us). Without a hold, the lowest WWLB is 780.2 mV as VBOOST starts to rise again, so that run does not judge the keeper. With steps of at most 50 ns the four figures did not change, and the single writes moved by -1.2 to +5.3% (41.53 to 45.22 ns, the worst 3.5% later). With 1.2 us reads every Q had longer to settle, and `margin_mv` was 299.9 mV.

## Where the CPU goes

The split of `pattern_tt_hold0` follows the accepted points in each part of the schedule, at the run's mean of 0.134 s of transient a point. The hold is the difference between `pattern_tt` and `pattern_tt_hold0`.

| part | points | CPU (s) |
|---|---|---|
| loading the models and the netlist | | 8.2 |
| slot 1 (write and read, from the start) | 179 | 24.0 |
| slots 2 to 4 | 149, 150, 146 | 59.7 |
| standby entry, 400 ns | 75 | 10.0 |
| standby exit, 400 ns | 77 | 10.3 |
| read-back, two reads | 74 | 9.9 |
| hold, 2 us | 200 | 23.4 |
| the committed deck | 1052 | 145.5 |

The operations (four slots and the read-back) take 93.6 s, 64% of the run, and the standby episode 43.7 s, 30%, of which the hold is 23.4 s. The hold costs about 10 points and 9 to 12 s of CPU a microsecond, because the step is held to 10 ns. With steps of up to 50 ns it costs about 2.5 s a microsecond (143.3 against 123.4 s for 8 us more hold).

Widening the reads to 1.2 us, which today's read path would need at ss and -40 C, adds 66.3 s (`pattern_tt_read1200`).

## Storage nodes in standby

A written "1" node is left at 0.7 to 0.9 V by a boosted write at 0.6 V, above VRETENT. In standby it falls towards VRETENT at 0.5 V only slowly, at 2 to 4 mV a microsecond at tt and 27 C. In `pattern_tt_hold10000` the "1" nodes of the four corner cells were 33 to 83 mV above VRETENT as the hold began and 26 to 32 mV above it after 10 us. The "0" nodes were pulled to about -0.1 V by the fall of VBOOST and were back within 1.2 mV of VSS after 10 us, and the lowest wordline was still 2.5 mV above VBOOST. A hold that lets the storage nodes settle is therefore far longer than 10 us at tt, and longer still where leakage is lower.

## Not run

- The pattern at ss, ff or any other temperature, and with mismatch. The read figure at ss and -40 C is the only other corner measured.
- A run with gmin a decade lower, and a comparison of the `uic` start with an operating-point start.
- The write of a distinct word to every row that `signoff/pending` asks of a typical-corner pattern run.
- Any run on an idle machine.
