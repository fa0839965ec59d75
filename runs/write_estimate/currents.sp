* write path device currents for the hand estimate, tt and 27 C, VRETENT 0.8 V, VBOOST 1.3 V
.temp 27
.option gmin=1e-19
.param vdd=0.8 vboost=1.3

* Each device conducts with its gates as in the write and its output at the start and at the
* end of the swing that it drives, so the mean of the two is the stage's current.
* access device AX: pfet_g5v0d10v5 0.42/0.5, source on BL at VBOOST, gate on WWLB at 0 V,
* charging Q from 0 V to 90% of VRETENT
Vb1 bl 0 {vboost}
Va1 qa 0 0
X1 qa 0 bl bl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Va2 qb 0 {0.9*vdd}
X2 qb 0 bl bl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* pull-down PD on Q: nfet_g5v0d10v5 0.42/4, gate on QB still at VRETENT
Vg3 gq 0 {vdd}
Vd3 da 0 0.02
X3 da gq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
Vd4 db 0 {0.9*vdd}
X4 db gq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4

* pull-down PD on QB: nfet_g5v0d10v5 0.42/4, gate on Q lifted towards the boosted bitline,
* taken at 1.2 V, discharging QB from VRETENT to 10% of it
Vg9 gb 0 1.2
Vd9 dc 0 {vdd}
X9 dc gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
Vd10 dd 0 {0.1*vdd}
X10 dd gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4

* keeper pull-down stack MNO over MNS, nfet_g5v0d10v5 2/0.5 each, gates at VBOOST and
* SLEEP_B 3.3 V, WWLB from VBOOST down to 0.35 V, where AX starts to conduct
Vg5 gy 0 {vboost}
Vg6 gs 0 3.3
Vd5 wa 0 {vboost}
X5 wa gy m5 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X6 m5 gs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Vd7 wb 0 0.35
X7 wb gy m7 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X8 m7 gs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

.control
op
let a0 = 1e6 * i(va1)
let a1 = 1e6 * i(va2)
let p0 = -1e6 * i(vd3)
let p1 = -1e6 * i(vd4)
let f0 = -1e6 * i(vd9)
let f1 = -1e6 * i(vd10)
let k0 = -1e6 * i(vd5)
let k1 = -1e6 * i(vd7)
echo "access_ua at 0 V $&a0 at 0.72 V $&a1"
echo "pulldown_ua at 0.02 V $&p0 at 0.72 V $&p1"
echo "release_ua at 0.8 V $&f0 at 0.08 V $&f1"
echo "keeper_ua at vboost $&k0 at 0.35 V $&k1"
.endc
.end
