# Planted faults

Each fault of the specification is a patch here that the sign-off configuration applies to a copy of the design. Its first lines say that it is a deliberate test bug. No fault is planted yet: the cells that the faults touch (the keeper, the level converter, the bit driver and the macro) are not built, and every fault stands in `signoff/pending` as a `plan:fault:` row.
