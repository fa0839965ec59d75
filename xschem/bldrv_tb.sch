v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench of bldrv: two writes, parking, an unpowered input domain, then standby with the bitlines held} -640 -560 0 0 0.4 0.4 {}
T {Each bitline carries 68 fF: the wiring of BLB14, the worst column of the extracted birlk16x16, less the driver (65.0 fF), and 15 access-device drains (3.0 fF).} -640 -520 0 0 0.3 0.3 {}
T {A second run switches a selected bit10t onto the bitlines and writes 1 then 0; a third repeats the first from VBOOST 1.3 V with floating bitlines and a standby exit at 5 us.} -640 -470 0 0 0.3 0.3 {}
T {measure/bldrv.py prints high_mv, low_mv, delay_ns, rise_ns, leak_na and thin_v from the files that the deck writes.} -640 -495 0 0 0.3 0.3 {}
C {bldrv.sym} 480 -240 0 0 {name=Xdut}
C {lab_pin.sym} 400 -240 0 0 {name=l_dut_d sig_type=std_logic lab=D}
C {lab_pin.sym} 400 -220 0 0 {name=l_dut_we sig_type=std_logic lab=WE}
C {lab_pin.sym} 400 -200 0 0 {name=l_dut_sleep_b sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 400 -180 0 0 {name=l_dut_bl sig_type=std_logic lab=BL}
C {lab_pin.sym} 400 -160 0 0 {name=l_dut_blb sig_type=std_logic lab=BLB}
C {lab_pin.sym} 400 -140 0 0 {name=l_dut_vnon_retent sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 400 -120 0 0 {name=l_dut_vboost sig_type=std_logic lab=VBOOST}
C {gnd.sym} 400 -100 0 0 {name=l_dut_vss lab=0}
C {vsource.sym} -600 -200 0 0 {name=VNRDC value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -230 0 1 {name=l_vnrdc_p sig_type=std_logic lab=NRDC}
C {gnd.sym} -600 -170 0 0 {name=l_vnrdc_m lab=0}
C {vsource.sym} -600 -60 0 0 {name=VNROFF value="pwl(0 0 4100n 0 4110n \{-vdd\} \{t_exit+300e-9\} \{-vdd\} \{t_exit+310e-9\} 0)" savecurrent=false}
C {lab_pin.sym} -600 -90 0 1 {name=l_vnroff_p sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} -600 -30 0 1 {name=l_vnroff_m sig_type=std_logic lab=NRDC}
C {vsource.sym} -500 -200 0 0 {name=VBST value="pwl(0 \{vboost\} 4600n \{vboost\} 4700n 0.7 \{t_exit\} 0.7 \{t_exit+100e-9\} \{vboost\})" savecurrent=false}
C {lab_pin.sym} -500 -230 0 1 {name=l_vbst sig_type=std_logic lab=VBOOST}
C {gnd.sym} -500 -170 0 0 {name=l_vbst_m lab=0}
C {vsource.sym} -400 -200 0 0 {name=VSLP value="pwl(0 \{vsleep\} 4500n \{vsleep\} 4510n 0 \{t_exit+400e-9\} 0 \{t_exit+410e-9\} \{vsleep\})" savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=l_vslp sig_type=std_logic lab=SLEEP_B}
C {gnd.sym} -400 -170 0 0 {name=l_vslp_m lab=0}
C {vsource.sym} -300 -200 0 0 {name=VD value="pwl(0 0 49.5n 0 50.5n \{vdd\} 1599.5n \{vdd\} 1600.5n 0)" savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=l_vd sig_type=std_logic lab=D}
C {gnd.sym} -300 -170 0 0 {name=l_vd_m lab=0}
C {vsource.sym} -200 -200 0 0 {name=VWE value="pwl(0 0 99.5n 0 100.5n \{vdd\} 1099.5n \{vdd\} 1100.5n 0 2099.5n 0 2100.5n \{vdd\} 3099.5n \{vdd\} 3100.5n 0 \{t_exit+599.5e-9\} 0 \{t_exit+600.5e-9\} \{vdd\} \{t_exit+1099.5e-9\} \{vdd\} \{t_exit+1100.5e-9\} 0)" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=l_vwe sig_type=std_logic lab=WE}
C {gnd.sym} -200 -170 0 0 {name=l_vwe_m lab=0}
C {capa.sym} 700 -200 0 0 {name=CBL value=68f m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l_cbl_p sig_type=std_logic lab=BL}
C {gnd.sym} 700 -170 0 0 {name=l_cbl_m lab=0}
C {capa.sym} 800 -200 0 0 {name=CBLB value=68f m=1}
C {lab_pin.sym} 800 -230 0 1 {name=l_cblb_p sig_type=std_logic lab=BLB}
C {gnd.sym} 800 -170 0 0 {name=l_cblb_m lab=0}
C {vsource.sym} 900 -130 0 0 {name=VHBL value="pwl(0 0 54800n 0 55800n 0.7)" savecurrent=false}
C {lab_pin.sym} 900 -160 0 1 {name=l_vhbl_p sig_type=std_logic lab=HBL}
C {gnd.sym} 900 -100 0 0 {name=l_vhbl_m lab=0}
C {vsource.sym} 1000 -130 0 0 {name=VHBLB value="pwl(0 0 54800n 0 55800n 0.7)" savecurrent=false}
C {lab_pin.sym} 1000 -160 0 1 {name=l_vhblb_p sig_type=std_logic lab=HBLB}
C {gnd.sym} 1000 -100 0 0 {name=l_vhblb_m lab=0}
C {vsource.sym} 1100 -130 0 0 {name=VHOLD value="pwl(0 0 4799.5n 0 4800.5n \{hold_on\})" savecurrent=false}
C {lab_pin.sym} 1100 -160 0 1 {name=l_vhold_p sig_type=std_logic lab=HOLD}
C {gnd.sym} 1100 -100 0 0 {name=l_vhold_m lab=0}
C {bit10t.sym} 480 200 0 0 {name=xcell}
C {lab_pin.sym} 400 200 0 0 {name=l_cell_wwlb sig_type=std_logic lab=0}
C {lab_pin.sym} 400 220 0 0 {name=l_cell_bl sig_type=std_logic lab=CBL}
C {lab_pin.sym} 400 240 0 0 {name=l_cell_blb sig_type=std_logic lab=CBLB}
C {lab_pin.sym} 400 260 0 0 {name=l_cell_rwl sig_type=std_logic lab=0}
C {lab_pin.sym} 400 280 0 0 {name=l_cell_rwlb sig_type=std_logic lab=VCELL}
C {lab_pin.sym} 400 300 0 0 {name=l_cell_rbl sig_type=std_logic lab=RBL}
C {lab_pin.sym} 400 320 0 0 {name=l_cell_q sig_type=std_logic lab=Q}
C {lab_pin.sym} 400 340 0 0 {name=l_cell_qb sig_type=std_logic lab=QB}
C {lab_pin.sym} 400 360 0 0 {name=l_cell_vretent sig_type=std_logic lab=VCELL}
C {lab_pin.sym} 400 380 0 0 {name=l_cell_vnon_retent sig_type=std_logic lab=VCELL}
C {lab_pin.sym} 400 400 0 0 {name=l_cell_vboost sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 400 420 0 0 {name=l_cell_vss sig_type=std_logic lab=0}
C {vsource.sym} 1200 -130 0 0 {name=VCELL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1200 -160 0 1 {name=l_vcell_p sig_type=std_logic lab=VCELL}
C {gnd.sym} 1200 -100 0 0 {name=l_vcell_m lab=0}
C {vsource.sym} 1300 -130 0 0 {name=VCON value=\{cell_on\} savecurrent=false}
C {lab_pin.sym} 1300 -160 0 1 {name=l_vcon_p sig_type=std_logic lab=CON}
C {gnd.sym} 1300 -100 0 0 {name=l_vcon_m lab=0}
C {code_shown.sym} -640 40 0 0 {name=control only_toplevel=false value="* Active mode: VNON_RETENT at vdd, VBOOST at vboost, SLEEP_B at vsleep.
* D = 1 is written from 100 ns to 1100 ns, D = 0 from 2100 ns to 3100 ns, and the bitlines
* are parked for 1 us after each write, which a release at 0.6 V, ss and -40 C needs.
* VNON_RETENT falls at 4100 ns with SLEEP_B still high. Standby: SLEEP_B falls at 4500 ns
* and VBOOST drops to 0.7 V by 4700 ns. From 4800 ns the switches hold BL and BLB at 0 V
* for 50 us, then at 0.7 V for 50 us. A DC operating point
* does not converge here at -40 C, so the standby currents come from this transient.
* Gear integration: the trapezoid rule rings on the held bitlines by +-15 nA, step to step.
.option method=gear
.param cell_on=0 hold_on=1 t_exit=106e-6
SHBL BL HBL HOLD 0 swhold
SHBLB BLB HBLB HOLD 0 swhold
SCBL BL CBL CON 0 swhold
SCBLB BLB CBLB CON 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e20
.control
set wr_singlescale
set wr_vecnames
tran 10n 105800n
wrdata bldrv_wave.txt v(d) v(we) v(bl) v(blb) v(vnon_retent) v(vboost) v(sleep_b) i(vhbl) i(vhblb)
* The selected cell switched onto the bitlines for the two writes.
alterparam cell_on=1
reset
tran 1n 3200n 0 5n
wrdata bldrv_cell.txt v(d) v(we) v(bl) v(blb) v(vnon_retent) v(vboost) v(q) v(qb)
* Thin-oxide stress from VBOOST 1.3 V: the same writes and standby entry with floating bitlines,
* and the exit moved from 106 us to 5 us, in the mode order (VBOOST at 5.0 us, VNON_RETENT at
* 5.3 us, SLEEP_B at 5.4 us), then a write of 0 at 5.6 us. Every node is written for
* measure/thin_stress.py.
alterparam cell_on=0
alterparam hold_on=0
alterparam t_exit=5e-6
alterparam vboost=1.3
reset
tran 10n 6500n
wrdata bldrv_stress.txt all
.endc"}
