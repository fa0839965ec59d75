v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lvlconv.sym} 0 -300 0 0 {name=XLC}
C {lab_pin.sym} -80 -300 0 0 {name=l_xlc_a sig_type=std_logic lab=WSEL}
C {lab_pin.sym} -80 -280 0 0 {name=l_xlc_sleep_b sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} -80 -260 0 0 {name=l_xlc_y sig_type=std_logic lab=Y}
C {lab_pin.sym} -80 -240 0 0 {name=l_xlc_yb sig_type=std_logic lab=YB}
C {lab_pin.sym} -80 -220 0 0 {name=l_xlc_vnon_retent sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} -80 -200 0 0 {name=l_xlc_vboost sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} -80 -180 0 0 {name=l_xlc_vss sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MHK L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l_MHK_d sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 280 -200 0 0 {name=l_MHK_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 320 -170 0 1 {name=l_MHK_s sig_type=std_logic lab=VHK}
C {lab_pin.sym} 320 -200 0 1 {name=l_MHK_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPO L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l_MPO_d sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 580 -200 0 0 {name=l_MPO_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 -230 0 1 {name=l_MPO_s sig_type=std_logic lab=VHK}
C {lab_pin.sym} 620 -200 0 1 {name=l_MPO_b sig_type=std_logic lab=VHK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l_MNO_d sig_type=std_logic lab=M}
C {lab_pin.sym} 880 -200 0 0 {name=l_MNO_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 -170 0 1 {name=l_MNO_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l_MNO_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MNS L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l_MNS_d sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1180 -200 0 0 {name=l_MNS_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1220 -170 0 1 {name=l_MNS_s sig_type=std_logic lab=M}
C {lab_pin.sym} 1220 -200 0 1 {name=l_MNS_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MPK L=0.5 W=1.2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l_MPK_d sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1480 -200 0 0 {name=l_MPK_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1520 -230 0 1 {name=l_MPK_s sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1520 -200 0 1 {name=l_MPK_b sig_type=std_logic lab=VBOOST}
C {ipin.sym} -300 -300 0 0 {name=p_WSEL lab=WSEL}
C {ipin.sym} -300 -260 0 0 {name=p_SLEEP_B lab=SLEEP_B}
C {opin.sym} -300 -220 0 0 {name=p_WWLB lab=WWLB}
C {iopin.sym} -300 -180 0 0 {name=p_VNON_RETENT lab=VNON_RETENT}
C {iopin.sym} -300 -140 0 0 {name=p_VBOOST lab=VBOOST}
C {iopin.sym} -300 -100 0 0 {name=p_VSS lab=VSS}
