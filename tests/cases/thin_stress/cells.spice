* two-level cell for the thin-oxide stress measure: a thick header, a thin inverter and a subcell
.subckt leaf A Y VH VSS
XMP Y A VH VH sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt top A SLEEP_B Y VBOOST VSS
XMH VBOOST SLEEP_B VH VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XL A Y VH VSS leaf
.ends
