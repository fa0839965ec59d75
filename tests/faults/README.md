# Planted faults

Each fault of the specification is a patch here that the sign-off configuration applies to a copy of the design. Its first lines say that it is a deliberate test bug.

| patch | what it changes | must fail |
|---|---|---|
| `rbuf_enable_inverted.patch` | row 0's driver swaps RWL and RWLB, in `magic/array.tcl` and in the generated `xschem/array16x16.sch` alike | `spec:read_access` |
| `lvlconv_stuck_vsupply.patch` | the gates of BL's pull-up and pull-down in `bldrv` sit on VNON_RETENT (VSUPPLY) instead of GA, the output of the BL side's NAND gate, in `magic/bldrv.tcl` and `xschem/bldrv.sch` alike | `spec:write_time` (fault `lvlconv_stuck_vsupply`) |
| `pulldown_thin_oxide.patch` | the storage pull-downs of `bit10t` become `nfet_01v8` of the same size, in `magic/bit10t.tcl` and `xschem/bit10t.sch` alike | `spec:skew_hold_snm` of `signoff/crossings.toml` (fault `pulldown_thin_oxide_retention`) |

The write fault was run on its own before it was listed; its figures are in `doc/write.md`. The thin pull-down was first caught by the write row at ss and -40 C (`pulldown_thin_oxide_write`), which cost nine macro runs and rested on the boosted node of the macro. It is now caught by the hold margin at the skew corners, at the cost of cell runs; the retention figures are in `doc/hold.md`. The faults `pulldown_thin_oxide` (against the standby row), `keeper_tied_vretent` and `boost_ring_removed` need benches and a check that are not built yet and stand in `signoff/pending` as `plan:fault:` rows.
