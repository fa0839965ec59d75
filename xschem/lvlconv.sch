v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP0 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l_MP0_d sig_type=std_logic lab=AB}
C {lab_pin.sym} 180 -300 0 0 {name=l_MP0_g sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -330 0 1 {name=l_MP0_s sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 220 -300 0 1 {name=l_MP0_b sig_type=std_logic lab=VNON_RETENT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MN0 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l_MN0_d sig_type=std_logic lab=AB}
C {lab_pin.sym} 480 -300 0 0 {name=l_MN0_g sig_type=std_logic lab=A}
C {lab_pin.sym} 520 -270 0 1 {name=l_MN0_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l_MN0_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MN1 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l_MN1_d sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 -300 0 0 {name=l_MN1_g sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -270 0 1 {name=l_MN1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l_MN1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=MN2 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l_MN2_d sig_type=std_logic lab=N2}
C {lab_pin.sym} 1080 -300 0 0 {name=l_MN2_g sig_type=std_logic lab=AB}
C {lab_pin.sym} 1120 -270 0 1 {name=l_MN2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=MC1 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l_MC1_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 180 -100 0 0 {name=l_MC1_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 220 -70 0 1 {name=l_MC1_s sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -100 0 1 {name=l_MC1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=MC2 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l_MC2_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 480 -100 0 0 {name=l_MC2_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 520 -70 0 1 {name=l_MC2_s sig_type=std_logic lab=N2}
C {lab_pin.sym} 520 -100 0 1 {name=l_MC2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MH L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l_MH_d sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 780 -100 0 0 {name=l_MH_g sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 820 -70 0 1 {name=l_MH_s sig_type=std_logic lab=VH}
C {lab_pin.sym} 820 -100 0 1 {name=l_MH_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MP1 L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l_MP1_d sig_type=std_logic lab=X1}
C {lab_pin.sym} 1080 -100 0 0 {name=l_MP1_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 1120 -130 0 1 {name=l_MP1_s sig_type=std_logic lab=VH}
C {lab_pin.sym} 1120 -100 0 1 {name=l_MP1_b sig_type=std_logic lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MP2 L=0.35 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l_MP2_d sig_type=std_logic lab=X2}
C {lab_pin.sym} 180 100 0 0 {name=l_MP2_g sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 70 0 1 {name=l_MP2_s sig_type=std_logic lab=VH}
C {lab_pin.sym} 220 100 0 1 {name=l_MP2_b sig_type=std_logic lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MQ1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l_MQ1_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 480 100 0 0 {name=l_MQ1_g sig_type=std_logic lab=A}
C {lab_pin.sym} 520 70 0 1 {name=l_MQ1_s sig_type=std_logic lab=X1}
C {lab_pin.sym} 520 100 0 1 {name=l_MQ1_b sig_type=std_logic lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MQ2 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l_MQ2_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 100 0 0 {name=l_MQ2_g sig_type=std_logic lab=AB}
C {lab_pin.sym} 820 70 0 1 {name=l_MQ2_s sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 100 0 1 {name=l_MQ2_b sig_type=std_logic lab=VH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MS L=0.5 W=2.4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l_MS_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 1080 100 0 0 {name=l_MS_g sig_type=std_logic lab=VNON_RETENT}
C {lab_pin.sym} 1120 70 0 1 {name=l_MS_s sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1120 100 0 1 {name=l_MS_b sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MK L=0.5 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_MK_d sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 300 0 0 {name=l_MK_g sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 330 0 1 {name=l_MK_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l_MK_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MD L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l_MD_d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l_MD_g sig_type=std_logic lab=VH}
C {lab_pin.sym} 520 330 0 1 {name=l_MD_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l_MD_b sig_type=std_logic lab=VSS}
C {ipin.sym} -100 -300 0 0 {name=p_A lab=A}
C {ipin.sym} -100 -260 0 0 {name=p_SLEEP_B lab=SLEEP_B}
C {opin.sym} -100 -220 0 0 {name=p_Y lab=Y}
C {opin.sym} -100 -180 0 0 {name=p_YB lab=YB}
C {iopin.sym} -100 -140 0 0 {name=p_VNON_RETENT lab=VNON_RETENT}
C {iopin.sym} -100 -100 0 0 {name=p_VBOOST lab=VBOOST}
C {iopin.sym} -100 -60 0 0 {name=p_VSS lab=VSS}
