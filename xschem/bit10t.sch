v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=PU1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l_XPU1_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 -300 0 0 {name=l_XPU1_g sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -330 0 1 {name=l_XPU1_s sig_type=std_logic lab=VRETENT}
C {lab_pin.sym} 220 -300 0 1 {name=l_XPU1_b sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -120 0 0 {name=PD1 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l_XPD1_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 -120 0 0 {name=l_XPD1_g sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -90 0 1 {name=l_XPD1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l_XPD1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=PU2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l_XPU2_d sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 -300 0 0 {name=l_XPU2_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -330 0 1 {name=l_XPU2_s sig_type=std_logic lab=VRETENT}
C {lab_pin.sym} 520 -300 0 1 {name=l_XPU2_b sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -120 0 0 {name=PD2 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l_XPD2_d sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 -120 0 0 {name=l_XPD2_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -90 0 1 {name=l_XPD2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -120 0 1 {name=l_XPD2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=AX1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l_XAX1_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 -300 0 0 {name=l_XAX1_g sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 820 -330 0 1 {name=l_XAX1_s sig_type=std_logic lab=BL}
C {lab_pin.sym} 820 -300 0 1 {name=l_XAX1_b sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=AX2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l_XAX2_d sig_type=std_logic lab=QB}
C {lab_pin.sym} 1080 -300 0 0 {name=l_XAX2_g sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1120 -330 0 1 {name=l_XAX2_s sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1120 -300 0 1 {name=l_XAX2_b sig_type=std_logic lab=VBOOST}
C {rbuf4t.sym} 900 -60 0 0 {name=X1}
C {ipin.sym} -100 -300 0 0 {name=p_WWLB lab=WWLB}
C {ipin.sym} -100 -260 0 0 {name=p_RWL lab=RWL}
C {ipin.sym} -100 -220 0 0 {name=p_RWLB lab=RWLB}
C {iopin.sym} -100 -180 0 0 {name=p_BL lab=BL}
C {iopin.sym} -100 -140 0 0 {name=p_BLB lab=BLB}
C {iopin.sym} -100 -100 0 0 {name=p_RBL lab=RBL}
C {iopin.sym} -100 -60 0 0 {name=p_Q lab=Q}
C {iopin.sym} -100 -20 0 0 {name=p_QB lab=QB}
C {iopin.sym} -100 20 0 0 {name=p_VRETENT lab=VRETENT}
C {iopin.sym} -100 60 0 0 {name=p_VNON_RETENT lab=VNON_RETENT}
C {iopin.sym} -100 100 0 0 {name=p_VBOOST lab=VBOOST}
C {iopin.sym} -100 140 0 0 {name=p_VSS lab=VSS}
C {lab_pin.sym} 820 -60 0 0 {name=l_X1_a sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 -40 0 0 {name=l_X1_en sig_type=std_logic lab=RWL}
C {lab_pin.sym} 820 -20 0 0 {name=l_X1_enb sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 820 0 0 0 {name=l_X1_y sig_type=std_logic lab=RBL}
C {lab_pin.sym} 820 20 0 0 {name=l_X1_vnr sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 820 40 0 0 {name=l_X1_vss sig_type=std_logic lab=VSS}
