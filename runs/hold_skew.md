Made by python3 measure/hold_skew.py --jobs 3 --out build/hold_skew --record runs/hold_skew.md, which ran for each V of 0.2 to 0.5 V in 25 mV steps

    signoff sim build/hold_skew/configs/birlk.toml hold -j 3 --out build/hold_skew/run0_V --at vdd=V --corner typical,slow,fast
    signoff sim build/hold_skew/configs/crossings.toml hold -j 3 --out build/hold_skew/run1_V --at vdd=V --corner sf,fs

Tables made again from the same run folders by python3 measure/hold_skew.py --tables build/hold_skew, after the script took its figures from the run folders (a void run drops its whole mismatch row from values.csv). Extracted bit10t with 0.42/4 pull-downs along the row, gmin 1e-19, runs capped at 2 minutes.

Hold margin at VRETENT 0.5 V (mV)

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

Data retention voltage: lowest VRETENT of the grid 0.2 to 0.5 V in 25 mV steps from which the margin is at least 40 mV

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
