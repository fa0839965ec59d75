floating wordline in standby, ss -40C
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/netlist/bit10t.spice
.temp -40
.option gmin=1e-16
vret vret 0 0.5
vbst vbst 0 0.7
cw wwlb 0 50f
xpd wwlb 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
vbl bl 0 0
vblb blb 0 0
xc wwlb bl blb 0 0 0 q qb vret 0 vbst 0 bit10t
.ic v(wwlb)=1.1 v(q)=0.5 v(qb)=0
.control
set num_threads=1
tran 1u 3 0 10m uic
meas tran w300u find v(wwlb) at=300u
meas tran w10m find v(wwlb) at=10m
meas tran w100m find v(wwlb) at=100m
meas tran w1s find v(wwlb) at=1
meas tran w3s find v(wwlb) at=3
meas tran t650 when v(wwlb)=0.65 fall=1
.endc
.end
