v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lvlconv.sym} 0 400 0 0 {name=XD}
C {lab_pin.sym} -80 400 0 0 {name=l_xd_a sig_type=std_logic lab=D}
C {lab_pin.sym} -80 420 0 0 {name=l_xd_sleep_b sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} -80 440 0 0 {name=l_xd_y sig_type=std_logic lab=YD}
C {lab_pin.sym} -80 460 0 0 {name=l_xd_yb sig_type=std_logic lab=YDB}
C {lab_pin.sym} -80 480 0 0 {name=l_xd_vnon_retent sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} -80 500 0 0 {name=l_xd_vboost sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} -80 520 0 0 {name=l_xd_vss sig_type=std_logic lab=VSS}
C {lvlconv.sym} 300 400 0 0 {name=XW}
C {lab_pin.sym} 220 400 0 0 {name=l_xw_a sig_type=std_logic lab=WE}
C {lab_pin.sym} 220 420 0 0 {name=l_xw_sleep_b sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 220 440 0 0 {name=l_xw_y sig_type=std_logic lab=YW}
C {lab_pin.sym} 220 460 0 0 {name=l_xw_yb sig_type=std_logic lab=YWB}
C {lab_pin.sym} 220 480 0 0 {name=l_xw_vnon_retent sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 220 500 0 0 {name=l_xw_vboost sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 220 520 0 0 {name=l_xw_vss sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=MHB L=1 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l_MHB_d sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 180 -300 0 0 {name=l_MHB_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 220 -270 0 1 {name=l_MHB_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 220 -300 0 1 {name=l_MHB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MDB L=2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l_MDB_d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l_MDB_g sig_type=std_logic lab=VHB}
C {lab_pin.sym} 420 -270 0 1 {name=l_MDB_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l_MDB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=NP1A L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l_NP1A_d sig_type=std_logic lab=GA}
C {lab_pin.sym} 580 -300 0 0 {name=l_NP1A_g sig_type=std_logic lab=YD}
C {lab_pin.sym} 620 -330 0 1 {name=l_NP1A_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 620 -300 0 1 {name=l_NP1A_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=NP2A L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l_NP2A_d sig_type=std_logic lab=GA}
C {lab_pin.sym} 780 -300 0 0 {name=l_NP2A_g sig_type=std_logic lab=YW}
C {lab_pin.sym} 820 -330 0 1 {name=l_NP2A_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 820 -300 0 1 {name=l_NP2A_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MFA L=1 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l_MFA_d sig_type=std_logic lab=GA}
C {lab_pin.sym} 980 -300 0 0 {name=l_MFA_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1020 -270 0 1 {name=l_MFA_s sig_type=std_logic lab=KA}
C {lab_pin.sym} 1020 -300 0 1 {name=l_MFA_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=NN1A L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l_NN1A_d sig_type=std_logic lab=KA}
C {lab_pin.sym} 1180 -300 0 0 {name=l_NN1A_g sig_type=std_logic lab=YD}
C {lab_pin.sym} 1220 -270 0 1 {name=l_NN1A_s sig_type=std_logic lab=MA}
C {lab_pin.sym} 1220 -300 0 1 {name=l_NN1A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=NN2A L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l_NN2A_d sig_type=std_logic lab=MA}
C {lab_pin.sym} 1380 -300 0 0 {name=l_NN2A_g sig_type=std_logic lab=YW}
C {lab_pin.sym} 1420 -270 0 1 {name=l_NN2A_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l_NN2A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=GKA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l_GKA_d sig_type=std_logic lab=GA}
C {lab_pin.sym} 1580 -300 0 0 {name=l_GKA_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1620 -330 0 1 {name=l_GKA_s sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1620 -300 0 1 {name=l_GKA_b sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=PUA1 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l_PUA1_d sig_type=std_logic lab=BL}
C {lab_pin.sym} 1780 -300 0 0 {name=l_PUA1_g sig_type=std_logic lab=GA}
C {lab_pin.sym} 1820 -330 0 1 {name=l_PUA1_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 1820 -300 0 1 {name=l_PUA1_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=PUA2 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l_PUA2_d sig_type=std_logic lab=BL}
C {lab_pin.sym} 1980 -300 0 0 {name=l_PUA2_g sig_type=std_logic lab=GA}
C {lab_pin.sym} 2020 -330 0 1 {name=l_PUA2_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 2020 -300 0 1 {name=l_PUA2_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=PD2A L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l_PD2A_d sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 -100 0 0 {name=l_PD2A_g sig_type=std_logic lab=GA}
C {lab_pin.sym} 220 -70 0 1 {name=l_PD2A_s sig_type=std_logic lab=PA}
C {lab_pin.sym} 220 -100 0 1 {name=l_PD2A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=PD1A L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l_PD1A_d sig_type=std_logic lab=PA}
C {lab_pin.sym} 380 -100 0 0 {name=l_PD1A_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 420 -70 0 1 {name=l_PD1A_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l_PD1A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=NP1B L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l_NP1B_d sig_type=std_logic lab=GB}
C {lab_pin.sym} 580 -100 0 0 {name=l_NP1B_g sig_type=std_logic lab=YDB}
C {lab_pin.sym} 620 -130 0 1 {name=l_NP1B_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 620 -100 0 1 {name=l_NP1B_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=NP2B L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l_NP2B_d sig_type=std_logic lab=GB}
C {lab_pin.sym} 780 -100 0 0 {name=l_NP2B_g sig_type=std_logic lab=YW}
C {lab_pin.sym} 820 -130 0 1 {name=l_NP2B_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 820 -100 0 1 {name=l_NP2B_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MFB L=1 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l_MFB_d sig_type=std_logic lab=GB}
C {lab_pin.sym} 980 -100 0 0 {name=l_MFB_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1020 -70 0 1 {name=l_MFB_s sig_type=std_logic lab=KB}
C {lab_pin.sym} 1020 -100 0 1 {name=l_MFB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=NN1B L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l_NN1B_d sig_type=std_logic lab=KB}
C {lab_pin.sym} 1180 -100 0 0 {name=l_NN1B_g sig_type=std_logic lab=YDB}
C {lab_pin.sym} 1220 -70 0 1 {name=l_NN1B_s sig_type=std_logic lab=MB}
C {lab_pin.sym} 1220 -100 0 1 {name=l_NN1B_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=NN2B L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l_NN2B_d sig_type=std_logic lab=MB}
C {lab_pin.sym} 1380 -100 0 0 {name=l_NN2B_g sig_type=std_logic lab=YW}
C {lab_pin.sym} 1420 -70 0 1 {name=l_NN2B_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l_NN2B_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=GKB L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l_GKB_d sig_type=std_logic lab=GB}
C {lab_pin.sym} 1580 -100 0 0 {name=l_GKB_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1620 -130 0 1 {name=l_GKB_s sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1620 -100 0 1 {name=l_GKB_b sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=PUB1 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l_PUB1_d sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1780 -100 0 0 {name=l_PUB1_g sig_type=std_logic lab=GB}
C {lab_pin.sym} 1820 -130 0 1 {name=l_PUB1_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 1820 -100 0 1 {name=l_PUB1_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=PUB2 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l_PUB2_d sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1980 -100 0 0 {name=l_PUB2_g sig_type=std_logic lab=GB}
C {lab_pin.sym} 2020 -130 0 1 {name=l_PUB2_s sig_type=std_logic lab=VHB}
C {lab_pin.sym} 2020 -100 0 1 {name=l_PUB2_b sig_type=std_logic lab=VHB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=PD2B L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l_PD2B_d sig_type=std_logic lab=BLB}
C {lab_pin.sym} 180 100 0 0 {name=l_PD2B_g sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 130 0 1 {name=l_PD2B_s sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 100 0 1 {name=l_PD2B_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=PD1B L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l_PD1B_d sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 100 0 0 {name=l_PD1B_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 420 130 0 1 {name=l_PD1B_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l_PD1B_b sig_type=std_logic lab=VSS}
C {ipin.sym} -600 -300 0 0 {name=p_D lab=D}
C {ipin.sym} -600 -260 0 0 {name=p_WE lab=WE}
C {ipin.sym} -600 -220 0 0 {name=p_SLEEP_B lab=SLEEP_B}
C {iopin.sym} -600 -180 0 0 {name=p_BL lab=BL}
C {iopin.sym} -600 -140 0 0 {name=p_BLB lab=BLB}
C {iopin.sym} -600 -100 0 0 {name=p_VNON_RETENT lab=VNON_RETENT}
C {iopin.sym} -600 -60 0 0 {name=p_VBOOST lab=VBOOST}
C {iopin.sym} -600 -20 0 0 {name=p_VSS lab=VSS}
