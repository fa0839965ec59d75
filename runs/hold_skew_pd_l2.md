Made by python3 measure/hold_skew.py --jobs 3, tables by python3 measure/hold_skew.py --tables, in a checkout of commit 6fc06a8 (the first cell, 0.42/2 pull-downs along the column, with the repaired measure) whose signoff/birlk.toml and signoff/crossings.toml were set to gmin 1e-19 as now. It ran for each V of 0.2 to 0.5 V in 25 mV steps

    signoff sim build/hold_skew/configs/birlk.toml hold -j 3 --out build/hold_skew/run0_V --at vdd=V --corner typical,slow,fast
    signoff sim build/hold_skew/configs/crossings.toml hold -j 3 --out build/hold_skew/run1_V --at vdd=V --corner sf,fs

Extracted bit10t of that commit, runs capped at 2 minutes.

Hold margin at VRETENT 0.5 V (mV)

| process | temp (C) | VBOOST (V) | snm_mv | lowest of 40 samples | sigma of samples |
|---|---|---|---|---|---|
| tt | -40 | 0.5 | 133.8 | 111.3 | 7.0 |
| tt | -40 | 0.7 | 95.4 | 73.1 | 6.9 |
| tt | 27 | 0.5 | 170.9 | 148.8 | 6.9 |
| tt | 27 | 0.7 | 132.5 | 109.7 | 7.2 |
| tt | 125 | 0.5 | 197.4 | 178.7 | 3.8 |
| tt | 125 | 0.7 | 184.3 | 162.5 | 5.6 |
| ss | -40 | 0.5 | 124.9 | 102.9 | 6.8 |
| ss | -40 | 0.7 | 87.5 | 66.6 | 6.8 |
| ss | 27 | 0.5 | 159.7 | 136.5 | 7.0 |
| ss | 27 | 0.7 | 120.6 | 97.6 | 7.1 |
| ss | 125 | 0.5 | 195.8 | 176.0 | 4.2 |
| ss | 125 | 0.7 | 174.7 | 151.6 | 6.3 |
| ff | -40 | 0.5 | 146.1 | 122.8 | 7.2 |
| ff | -40 | 0.7 | 106.8 | 83.7 | 7.2 |
| ff | 27 | 0.5 | 183.1 | 160.0 | 6.5 |
| ff | 27 | 0.7 | 146.5 | 123.4 | 7.3 |
| ff | 125 | 0.5 | 196.0 | 178.4 | 3.8 |
| ff | 125 | 0.7 | 192.1 | 170.8 | 4.8 |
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

Data retention voltage: lowest VRETENT of the grid 0.2 to 0.5 V in 25 mV steps from which the margin is at least 40 mV

| process | temp (C) | VBOOST (V) | DRV nominal (V) | DRV, worst of 40 samples (V) |
|---|---|---|---|---|
| tt | -40 | 0.5 | 0.375 | 0.400 |
| tt | -40 | 0.7 | 0.425 | 0.450 |
| tt | 27 | 0.5 | 0.325 | 0.350 |
| tt | 27 | 0.7 | 0.375 | 0.425 |
| tt | 125 | 0.5 | 0.275 | 0.300 |
| tt | 125 | 0.7 | 0.300 | 0.350 |
| ss | -40 | 0.5 | 0.375 | 0.425 |
| ss | -40 | 0.7 | 0.425 | 0.475 |
| ss | 27 | 0.5 | 0.350 | 0.375 |
| ss | 27 | 0.7 | 0.400 | 0.425 |
| ss | 125 | 0.5 | 0.275 | 0.325 |
| ss | 125 | 0.7 | 0.325 | 0.375 |
| ff | -40 | 0.5 | 0.375 | 0.400 |
| ff | -40 | 0.7 | 0.425 | 0.450 |
| ff | 27 | 0.5 | 0.325 | 0.350 |
| ff | 27 | 0.7 | 0.375 | 0.400 |
| ff | 125 | 0.5 | 0.250 | 0.275 |
| ff | 125 | 0.7 | 0.300 | 0.325 |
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
