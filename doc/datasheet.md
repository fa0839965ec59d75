# birlk16x16 datasheet

`birlk16x16` is a 256-bit retention memory of 16 words of 16 bits on SKY130, built around the low-leakage 10T cell with PMOS access devices and a boosted write. This datasheet is being written with the macro. It holds the write so far; the port table, the modes, the standby figures and the read through the macro's ports follow with their benches.

## Write

A write is a boosted write. The selected row's WWLB falls from VBOOST to VSS, and each column's driver raises one bitline to VBOOST and holds the other at VSS while WE is high.

| parameter | condition | value | run |
|---|---|---|---|
| write time, WSEL at 50% to the rising node at 90% and the falling node at 10% of VRETENT | VRETENT 0.8 V, VBOOST 1.3 V, tt, ss and ff at -40, 27 and 125 C | at most 32.6 ns (ss, -40 C), limit 200 ns | `signoff run signoff/birlk.toml`, `runs/write_signoff.csv` |
| write time at the typical corner | tt, 27 C | 20.4 ns | same |
| write time at the pattern's supply, WSEL pulse 450 ns | VRETENT 0.6 V, VBOOST 1.1 V, tt, ss and ff at -40, 27 and 125 C | at most 193.8 ns (ss, -40 C) without mismatch, limit 400 ns | `runs/write_pattern.csv` |
| D and WE set-up to WSEL, as tested | | 40 ns | write bench schedule |
| WSEL pulse, as tested | | 200 ns | write bench schedule |
| WE hold after WSEL falls, as tested | | 20 ns | write bench schedule |
| unboosted write time, VBOOST = VRETENT = 0.8 V | tt, 27 C | 773 ns | `runs/write_signoff.csv` |
| speedup of the boost | tt, 27 C | 38.0 | same |

The figures hold with WSEL, D and WE driven by sources with 1 ns edges. WE drives the inputs of the converters in all sixteen bitline drivers, so it needs a driver sized for that load. With mismatch at ss and -40 C, a write of 0 right after a write of 1 at the pattern's supply can outlast the 450 ns WSEL pulse and then fails.

### Minimum active boost

A write needs VBOOST at least 0.4 V above VRETENT. With the periphery of the first landing, VBOOST at 1.2 V and VRETENT at 0.8 V, every write completed at every corner and temperature, the slowest in 110.3 ns at ss and -40 C, and with VBOOST at 1.1 V or 1.0 V no write completed at ss and -40 C (`runs/write_minboost.csv`). That run has not been repeated with the redrawn periphery, which writes at the pattern's supply, VBOOST 1.1 V and VRETENT 0.6 V, 0.5 V apart.

### Current into VRETENT

During a write the access device keeps feeding the written "1" node from the boosted bitline, and the current flows on through the pull-up into VRETENT for as long as WSEL is high. The regulator behind VRETENT must sink it.

| parameter | condition | value | run |
|---|---|---|---|
| charge into VRETENT per write of 16 bits, 200 ns WSEL pulse and 20 ns to WE falling | ff, 125 C (worst) | 13.1 pC | `runs/write_signoff.csv` |
| same | tt, 27 C | 6.8 pC | same |
| peak current into VRETENT | ff, 125 C (worst) | 70.4 uA (4.4 uA a column) | same |
| same | tt, 27 C | 38.1 uA | same |

A written "1" node stays above VRETENT after the write and decays through its pull-up, to about 1.0 V 200 ns after WSEL fell at ss and -40 C in the run of the first landing (`doc/write.md`).
