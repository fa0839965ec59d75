# Own tests that miss

Each test below is marked as an expected failure (strict, so it fails CI once it passes and must then leave this list).

| test | row | what it shows |
|---|---|---|
| `tests/python/test_sizing.py::test_hold_margin_matches_signoff_bench[signoff/birlk.toml-slow-ss]` | sizing hold against the bench at ss, -40 C | With the 0.42/4 pull-downs the sizing's forced-grid estimate reads 158.0 mV at ss, -40 C and VBOOST 0.7 V, and the hold bench 151.0 mV on the same schematic, 4.6% apart against the 3% of the test. Both figures move with ngspice's reltol at this point (`doc/hold.md`, section Numerical accuracy). The same comparison at sf, -40 C agrees within 0.1 mV and passes. |
