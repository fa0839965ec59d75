v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline keeper testbench: WSEL steps 0 to VNON_RETENT and back, then the same with VBOOST at VNON_RETENT,} -640 -460 0 0 0.4 0.4 {}
T {then a standby episode: SLEEP_B falls, VNON_RETENT falls, VBOOST drops to 0.7 V and stays for 5 us, then the same episode at VBOOST 1.3 V with its exit and a second select.} -640 -430 0 0 0.4 0.4 {}
T {WWLB carries 146 fF: 32 access gates of 0.42/0.5 (about 0.85 fF each) and 119 fF of wordline, the worst row of the extracted birlk16x16 less the keeper.} -640 -395 0 0 0.3 0.3 {}
C {wlkeeper.sym} 480 -240 0 0 {name=xdut}
C {lab_pin.sym} 400 -240 0 0 {name=l_dut_wsel sig_type=std_logic lab=WSEL}
C {lab_pin.sym} 400 -220 0 0 {name=l_dut_sleep_b sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 400 -200 0 0 {name=l_dut_wwlb sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 400 -180 0 0 {name=l_dut_vnon_retent sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 400 -160 0 0 {name=l_dut_vboost sig_type=std_logic lab=VBOOST}
C {gnd.sym} 400 -140 0 0 {name=l_dut_vss lab=0}
C {vsource.sym} -600 -200 0 0 {name=VNR value="pwl(0 \{vnr_level\} 200n \{vnr_level\} 210n \{vnr_standby\} 5500n \{vnr_standby\} 5510n \{vnr_level\})" savecurrent=false}
C {lab_pin.sym} -600 -230 0 1 {name=l_vnr sig_type=std_logic lab=VNON_RETENT}
C {gnd.sym} -600 -170 0 0 {name=l_vnr_m lab=0}
C {vsource.sym} -500 -200 0 0 {name=VBST value="pwl(0 \{vb_level\} 300n \{vb_level\} 400n \{vb_standby\} 5300n \{vb_standby\} 5400n \{vb_level\})" savecurrent=false}
C {lab_pin.sym} -500 -230 0 1 {name=l_vbst sig_type=std_logic lab=VBOOST}
C {gnd.sym} -500 -170 0 0 {name=l_vbst_m lab=0}
C {vsource.sym} -400 -200 0 0 {name=VSLP value="pwl(0 \{vsleep\} 100n \{vsleep\} 110n \{sleep_standby\} 5600n \{sleep_standby\} 5610n \{vsleep\})" savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=l_vslp sig_type=std_logic lab=SLEEP_B}
C {gnd.sym} -400 -170 0 0 {name=l_vslp_m lab=0}
C {vsource.sym} -300 -200 0 0 {name=VWSEL value="pwl(0 0 19.75n 0 20.25n \{a_level\} 319.75n \{a_level\} 320.25n 0 5699.75n 0 5700.25n \{a_late\} 5999.75n \{a_late\} 6000.25n 0)" savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=l_vwsel sig_type=std_logic lab=WSEL}
C {gnd.sym} -300 -170 0 0 {name=l_vwsel_m lab=0}
C {capa.sym} 700 -200 0 0 {name=CWL value=146f m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l_cwl_p sig_type=std_logic lab=WWLB}
C {gnd.sym} 700 -170 0 0 {name=l_cwl_m lab=0}
C {code_shown.sym} -640 40 0 0 {name=runs only_toplevel=false value="* Run levels: the row's point first, with the standby steps held at the active levels.
.param vnr_level=\{vdd\} vnr_standby=\{vdd\} a_level=\{vdd\} a_late=0 vb_level=\{vboost\} vb_standby=\{vboost\} sleep_standby=\{vsleep\}
.csparam vsupply=\{vdd\}
.csparam vboosted=\{vboost\}
.ic v(wwlb)=\{vb_level\}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 620n 0 0.5n
wrdata wlkeeper_active.txt v(wsel) v(wwlb) v(vboost) v(vnon_retent) v(sleep_b)
* Unboosted: VBOOST at VNON_RETENT.
alterparam vb_level=$&vsupply
alterparam vb_standby=$&vsupply
reset
tran 0.1n 620n 0 0.5n
wrdata wlkeeper_unboosted.txt v(wsel) v(wwlb) v(vboost) v(vnon_retent) v(sleep_b)
* Standby episode: WSEL low, SLEEP_B to 0 V at 100 ns, VNON_RETENT to 0 V at 200 ns,
* VBOOST from the row's level to 0.7 V between 300 and 400 ns.
alterparam vb_level=$&vboosted
alterparam vb_standby=0.7
alterparam vnr_standby=0
alterparam sleep_standby=0
alterparam a_level=0
reset
tran 1n 5u 0 10n
wrdata wlkeeper_standby.txt v(wsel) v(wwlb) v(vboost) v(vnon_retent) v(sleep_b)
* Thin-oxide stress: the same episode from VBOOST 1.3 V with a select before it, then the exit
* in the mode order (VBOOST at 5.3 us, VNON_RETENT at 5.5 us, SLEEP_B at 5.6 us) and a second
* select at 5.7 us. Every node is written for measure/thin_stress.py.
alterparam vb_level=1.3
alterparam a_level=$&vsupply
alterparam a_late=$&vsupply
reset
tran 1n 6300n 0 5n
wrdata wlkeeper_stress.txt all
.endc"}
