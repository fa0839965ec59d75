* wiring of one cell and its wordline for the write estimate tests
.subckt tiny s0_0 sb0_0 wwlb0 VSS
C1 s0_0 VSS 1e-15
C2 sb0_0 VSS 2e-15
C3 s0_0 sb0_0 0.5e-15
C4 wwlb0 VSS 40e-15
.ends
