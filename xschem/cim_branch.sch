v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded unit branch} -400 -760 0 0 0.5 0.5 {}
T {Written by scripts/draw_branch_bias.py; edit that script, not this file.} -400 -800 0 0 0.25 0.25 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=X}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=XB}
C {ipin.sym} -400 -620 0 0 {name=p4 lab=Q}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=QB}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=VCN}
C {iopin.sym} -400 -540 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2TA l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M2TB l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {M2TA, M2TB: cascode top, 10/1, wide for weak inversion at 100 nA} 380 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2BA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2BB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M2BA, M2BB: cascode bottom, 2/1, drops little so the top stays saturated at BL 0.35 V, 70 C} 380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MBQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {MBQ, MBX: drain block, minimum size, cuts M1 subthreshold leakage in an off cell} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M1A, M1B: source units, 0.6/10, moderate inversion, longest model length for 1.6 % sigma} 380 80 0 0 0.2 0.2 {}
N 20 -360 320 -360 {lab=BL}
N 20 -360 20 -330 {lab=BL}
N 320 -360 320 -330 {lab=BL}
C {lab_pin.sym} 20 -360 0 0 {name=l9 sig_type=std_logic lab=BL}
N 20 -270 20 -250 {lab=cascode_mid}
N 20 -250 20 -230 {lab=cascode_mid}
N 20 -250 320 -250 {lab=cascode_mid}
N 320 -270 320 -250 {lab=cascode_mid}
N 20 -170 20 -150 {lab=cascode_source}
N 20 -150 20 -130 {lab=cascode_source}
N 20 -150 320 -150 {lab=cascode_source}
N 320 -170 320 -150 {lab=cascode_source}
N 320 -250 320 -230 {lab=cascode_mid}
C {lab_pin.sym} 20 -250 0 0 {name=l10 sig_type=std_logic lab=cascode_mid}
C {lab_pin.sym} 20 -150 0 0 {name=l11 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} 20 -50 0 0 {name=l12 sig_type=std_logic lab=block_mid}
C {lab_pin.sym} 20 50 0 0 {name=l13 sig_type=std_logic lab=source_drain}
N 20 -70 20 -50 {lab=block_mid}
N 20 -50 20 -30 {lab=block_mid}
N 20 30 20 50 {lab=source_drain}
N 20 50 20 70 {lab=source_drain}
N 20 50 320 50 {lab=source_drain}
N 320 50 320 70 {lab=source_drain}
N 20 130 20 160 {lab=VSS}
N 320 130 320 160 {lab=VSS}
N 20 160 320 160 {lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 280 -300 0 0 {name=l16 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 -200 0 0 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 280 -200 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 sig_type=std_logic lab=source_gate}
C {lab_pin.sym} 280 100 0 0 {name=l22 sig_type=std_logic lab=source_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -100 0 0 {name=MSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MSX, MSQ: gate switches, no DC current, minimum size} -740 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MSQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 120 0 0 {name=MPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 120 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 120 0 0 {name=MPQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {MPX, MPQ: pull-downs, hold M1 off in an off cell} -620 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -130 0 0 {name=l27 sig_type=std_logic lab=VBN}
N -780 -70 -780 -50 {lab=gate_switch}
N -780 -50 -780 -30 {lab=gate_switch}
C {lab_pin.sym} -780 -50 0 1 {name=l28 sig_type=std_logic lab=gate_switch}
N -780 30 -780 60 {lab=source_gate}
N -840 60 -780 60 {lab=source_gate}
N -780 60 -680 60 {lab=source_gate}
N -840 60 -840 90 {lab=source_gate}
N -680 60 -680 90 {lab=source_gate}
C {lab_pin.sym} -780 60 0 1 {name=l29 sig_type=std_logic lab=source_gate}
C {lab_pin.sym} -820 -100 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} -820 0 0 0 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} -880 120 0 0 {name=l32 sig_type=std_logic lab=XB}
C {lab_pin.sym} -720 120 0 0 {name=l33 sig_type=std_logic lab=QB}
C {lab_pin.sym} -840 150 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 150 0 0 {name=l35 sig_type=std_logic lab=VSS}
