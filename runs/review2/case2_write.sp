write at ss -40C, both node times
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/netlist/bit10t.spice
.temp -40
.option gmin=1e-16
.param vr=0.8 vb=1.3 tw=TW
vret vret 0 {vr}
vnr vnr 0 {vr}
vbst vbst 0 {vb}
vbl bl 0 {vb}
vblb blb 0 0
vwl wwlb 0 pwl(0 {vb} 1n {vb} 2n 0 {tw+1n} 0 {tw+2n} {vb})
vrwl rwl 0 0
vrwlb rwlb 0 {vr}
vrbl rbl 0 0
xc wwlb bl blb rwl rwlb rbl q qb vret vnr vbst 0 bit10t
.ic v(q)=0 v(qb)={vr}
.control
set num_threads=1
tran 0.2n 1.2u
meas tran tq when v(q)=0.72 rise=1
meas tran tqb when v(qb)=0.08 fall=1
meas tran qend find v(q) at=1.19u
meas tran qbend find v(qb) at=1.19u
meas tran qat find v(q) at=201.5n
meas tran qbat find v(qb) at=201.5n
.endc
.end
