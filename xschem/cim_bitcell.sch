v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weight cell, 6T} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=WL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLW}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=BLWB}
C {opin.sym} -300 -400 0 0 {name=p4 lab=Q}
C {opin.sym} -300 -370 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p7 lab=VSS}

T {cross-coupled pair} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPU1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, so the access device wins a write} -60 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds Q low against the access device} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MPU2 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MPU1} 190 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -200 0 0 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 270 -170 0 0 {name=l11 sig_type=std_logic lab=QB}
C {lab_pin.sym} 270 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MPD1} 190 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -30 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 270 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l16 sig_type=std_logic lab=VSS}

T {access devices} 500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 4x the pull-up's strength for a write at ss_cold} 440 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 0 {name=l17 sig_type=std_logic lab=BLW}
C {lab_pin.sym} 480 -100 0 0 {name=l18 sig_type=std_logic lab=WL}
C {lab_pin.sym} 520 -70 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MA1} 640 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 0 {name=l21 sig_type=std_logic lab=BLWB}
C {lab_pin.sym} 680 -100 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 720 -70 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
