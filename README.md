# birlk

birlk is a retention memory for a sensor-node chip on SKY130. It is built around the low-leakage 10T cell of "A 1.85fW/bit Ultra Low Leakage 10T SRAM with Speed Compensation Scheme" (section II), redrawn under the kit's ordinary logic rules. The cell core is drawn in thick-oxide devices with PMOS access devices whose n-well sits on the boosted supply VBOOST, and the four-transistor read port is power gated with VNON_RETENT in standby.

The layouts come from `birlk`, a Magic Tcl package of layout primitives under `magic/`. Schematics and testbenches are xschem under `xschem/`, netlisted in batch to plain ngspice decks. The design is "birlk architecture"; the faults found in it are tracked in `doc/design_review.rst`, the sizing is `doc/sizing.md`, the hold bench `doc/hold.md`, the array with its read path `doc/read.md`, the boost domain cells (level converter, wordline keeper, bitline driver) `doc/boost.md`, the macro `birlk16x16` with its boosted write `doc/write.md`, and the datasheet so far `doc/datasheet.md`.

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind (Python packages included) and run the work:

```
make test       # own tests: the Tcl library, the measures and the sizing code
make signoff    # build every layout and netlist from source, then signoff run on both configurations
```

`make layout` and `make netlist` build the layouts (`build/mag`, `build/gds`) and the netlists (`build/netlist`) alone. `make floorplan` draws the picture of the macro's floorplan, `doc/floorplan.png`, from its GDS with `scripts/floorplan_png.py` (KLayout's Python module, as in `$PYTHON_EXE`). The schematic of `array16x16` and the read testbench are typed out by `python3 scripts/array_schematic.py`, and the flat schematic of the macro `birlk16x16` with the write, boost and pattern-supply write testbenches by `python3 scripts/macro_schematic.py`. Their outputs are committed; `--check` tells whether they are up to date, and the Python tests run it. `make signoff` runs `signoff run signoff/birlk.toml` (the specification) and `signoff run signoff/crossings.toml` (our own rows at the skew corners sf and fs), each whole, and writes the time of each check to `runs/ci_times_birlk.csv` and `runs/ci_times_crossings.csv`. `.ci/run` installs the system packages, runs `make test` and `make signoff`, fails if either fails, and prints `signoff/pending`, `tests/misses.md` and the CPU files.

`runs/ci_budget.md` sets the architecture's CPU budget beside what each item costs, with the projection for the first release from a scratch pattern run on the extracted macro (`runs/pattern_probe/`, not part of CI). `make bench-cpu` simulates each bench once more on its own and writes its CPU time to `runs/bench_cpu.csv`, because `signoff run` runs all benches in one process. It is not part of CI. Run it whenever a bench, its cell, its corners or its rows change, and commit the file.

The sizing runs are `python3 sizing/size_cell.py` (about 15 minutes on two cores); they write `runs/sizing.txt`, which `doc/sizing.md` explains. The hold study over the five process corners is `python3 measure/hold_skew.py` (`doc/hold.md`).

### Drawing in Magic

`make setup` (part of `make test`) writes a Tcl autoload index, `tclIndex`, into the first folder of Tcl's `tcl_pkgPath`, a site folder that Magic's interpreter also searches, so that a Magic started from the root of a checkout loads the `birlk` package of that checkout the first time a `birlk::` command is used. No `package require` is needed:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
birlk::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -fingers 2 -dummies 1
birlk::cell bit10t
birlk::cell rbuf4t
birlk::cell rcascade
birlk::gate -type nand -inputs 2 -n {dev nfet_01v8_lvt w 2 l 0.15} -p {dev pfet_01v8_lvt w 1 l 0.35} -name my_nand2
birlk::array -rows 16 -cols 16 -local 8
```

The last line draws the core array `array16x16` and the macro `birlk16x16` around it; `-macro {}` draws the core alone, and `-name` and `-macro` rename the two cells.

Started elsewhere, the first `birlk::` command stops with a message that names the folder to start from. The index is written only where no other program's `tclIndex` is found; `tclsh magic/autoload.tcl FOLDER` writes it to another folder on Tcl's `auto_path`.

## Tools

The project needs the kit sky130A under `$PDK_ROOT` and these tools on the PATH: Magic, tclsh, xschem, ngspice, KLayout, netgen and `signoff`.

`signoff` is the project's sign-off command (`signoff help`). It judges what the build has made against `signoff/birlk.toml` and the locked limits that it includes, and against `signoff/crossings.toml`, whose rows are our own. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell, view and fault of the specification that is not met or not built yet, and every crossing row that is not met (`birlk_crossings:spec:ROW`).

## Layout

| folder | holds |
|---|---|
| `magic/` | the `birlk` Tcl package, one file per primitive and per cell, and the kit rule values in `rules.tcl` |
| `xschem/` | schematics, symbols and testbenches |
| `measure/` | scripts that turn simulation output into the figures that the benches print, among them `thin_stress.py`, which finds the largest voltage across any thin-oxide device of an extracted cell over a bench's stress run, and `net_cap.py`, which sums the extracted wiring capacitance of named nets |
| `sizing/` | the hand sizing scripts |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | own tests (`tcl/`, `python/`), their inputs (`cases/`, `fixtures/`) and the planted faults (`faults/`) |
| `doc/` | engineering notes |
| `runs/` | recorded runs and the CPU time of each sign-off check |

Own tests that are known to miss are listed in `tests/misses.md`, which CI prints beside `signoff/pending`.
