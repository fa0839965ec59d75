v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold testbench of bit10t: standby levels, both storage nodes forced in turn} -640 -460 0 0 0.4 0.4 {}
T {BL and BLB sit at 0 V, the standby state after the discharge. WWLB is at VBOOST, so the access devices are off.} -640 -420 0 0 0.3 0.3 {}
T {VNON_RETENT, RWL, RWLB and RBL are at 0 V, so the read port is power gated.} -640 -395 0 0 0.3 0.3 {}
C {bit10t.sym} 480 -240 0 0 {name=Xdut}
C {lab_pin.sym} 400 -240 0 0 {name=l_dut_wwlb sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 400 -220 0 0 {name=l_dut_bl sig_type=std_logic lab=BL}
C {lab_pin.sym} 400 -200 0 0 {name=l_dut_blb sig_type=std_logic lab=BLB}
C {lab_pin.sym} 400 -180 0 0 {name=l_dut_rwl sig_type=std_logic lab=RWL}
C {lab_pin.sym} 400 -160 0 0 {name=l_dut_rwlb sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 400 -140 0 0 {name=l_dut_rbl sig_type=std_logic lab=RBL}
C {lab_pin.sym} 400 -120 0 0 {name=l_dut_q sig_type=std_logic lab=Q}
C {lab_pin.sym} 400 -100 0 0 {name=l_dut_qb sig_type=std_logic lab=QB}
C {lab_pin.sym} 400 -80 0 0 {name=l_dut_vretent sig_type=std_logic lab=VRETENT}
C {lab_pin.sym} 400 -60 0 0 {name=l_dut_vnon_retent sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 400 -40 0 0 {name=l_dut_vboost sig_type=std_logic lab=VBOOST}
C {gnd.sym} 400 -20 0 0 {name=l_dut_vss lab=0}
C {vsource.sym} -600 -200 0 0 {name=VRET value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -230 0 1 {name=l_vret sig_type=std_logic lab=VRETENT}
C {gnd.sym} -600 -170 0 0 {name=l_vret_m lab=0}
C {vsource.sym} -500 -200 0 0 {name=VBST value=\{vboost\} savecurrent=false}
C {lab_pin.sym} -500 -230 0 1 {name=l_vbst sig_type=std_logic lab=VBOOST}
C {gnd.sym} -500 -170 0 0 {name=l_vbst_m lab=0}
C {vsource.sym} -400 -200 0 0 {name=VWWLB value=\{vboost\} savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=l_vwwlb sig_type=std_logic lab=WWLB}
C {gnd.sym} -400 -170 0 0 {name=l_vwwlb_m lab=0}
C {vsource.sym} -300 -200 0 0 {name=VBL value=0 savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=l_vbl sig_type=std_logic lab=BL}
C {gnd.sym} -300 -170 0 0 {name=l_vbl_m lab=0}
C {vsource.sym} -200 -200 0 0 {name=VBLB value=0 savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=l_vblb sig_type=std_logic lab=BLB}
C {gnd.sym} -200 -170 0 0 {name=l_vblb_m lab=0}
C {vsource.sym} -100 -200 0 0 {name=VNR value=0 savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=l_vnr sig_type=std_logic lab=VNON_RETENT}
C {gnd.sym} -100 -170 0 0 {name=l_vnr_m lab=0}
C {vsource.sym} 0 -200 0 0 {name=VRWL value=0 savecurrent=false}
C {lab_pin.sym} 0 -230 0 1 {name=l_vrwl sig_type=std_logic lab=RWL}
C {gnd.sym} 0 -170 0 0 {name=l_vrwl_m lab=0}
C {vsource.sym} 100 -200 0 0 {name=VRWLB value=0 savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=l_vrwlb sig_type=std_logic lab=RWLB}
C {gnd.sym} 100 -170 0 0 {name=l_vrwlb_m lab=0}
C {vsource.sym} 200 -200 0 0 {name=VRBL value=0 savecurrent=false}
C {lab_pin.sym} 200 -230 0 1 {name=l_vrbl sig_type=std_logic lab=RBL}
C {gnd.sym} 200 -170 0 0 {name=l_vrbl_m lab=0}
C {res.sym} 800 -230 0 0 {name=RFQ value=\{rq\} m=1}
C {lab_pin.sym} 800 -260 0 1 {name=l_rfq_p sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 -200 0 1 {name=l_rfq_m sig_type=std_logic lab=FQ}
C {vsource.sym} 800 -130 0 0 {name=VFQ value=0 savecurrent=false}
C {lab_pin.sym} 800 -160 0 1 {name=l_vfq_p sig_type=std_logic lab=FQ}
C {gnd.sym} 800 -100 0 0 {name=l_vfq_m lab=0}
C {res.sym} 960 -230 0 0 {name=RFQB value=\{rqb\} m=1}
C {lab_pin.sym} 960 -260 0 1 {name=l_rfqb_p sig_type=std_logic lab=QB}
C {lab_pin.sym} 960 -200 0 1 {name=l_rfqb_m sig_type=std_logic lab=FQB}
C {vsource.sym} 960 -130 0 0 {name=VFQB value=0 savecurrent=false}
C {lab_pin.sym} 960 -160 0 1 {name=l_vfqb_p sig_type=std_logic lab=FQB}
C {gnd.sym} 960 -100 0 0 {name=l_vfqb_m lab=0}
C {code_shown.sym} -640 40 0 0 {name=sweeps only_toplevel=false value="* Standby levels: VRETENT at vdd, VBOOST and WWLB at vboost (access devices off),
* BL and BLB at 0 V after the discharge, VNON_RETENT, RWL, RWLB and RBL at 0 V.
* A forcing resistor is 1e-3 ohm while its node is swept and 1e20 ohm when
* released, so a released node sees 5e-21 A at 0.5 V against aA to fA of leakage.
* The resistors are altered in place with no reset, so both sweeps see the
* same circuit and the same mismatch draw.
.param rq=1e-3 rqb=1e20
.csparam vtop=\{vdd\}
.control
set wr_singlescale
set wr_vecnames
dc vfq 0 $&vtop 5e-3
wrdata butterfly_q.txt v(q) v(qb) i(vfq) i(vfqb) i(vret)
alter rfq resistance=1e20
alter rfqb resistance=1e-3
dc vfqb 0 $&vtop 5e-3
wrdata butterfly_qb.txt v(q) v(qb) i(vfq) i(vfqb) i(vret)
.endc"}
