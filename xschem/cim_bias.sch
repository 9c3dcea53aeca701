v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -760 0 0 0.5 0.5 {}
T {Written by scripts/draw_branch_bias.py; edit that script, not this file.} -400 -800 0 0 0.25 0.25 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -620 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -600 0 0 {name=p5 lab=VCN}
C {opin.sym} -400 -580 0 0 {name=p6 lab=VRST}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p8 lab=VSS}
T {Diode reference, 400 nA} 0 -560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MDT1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MDT2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MDT3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 -370 0 1 {name=l11 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MDT4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MDT1-4: cascode top replica, 4 cell units} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MDB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=diode_cascode}
C {lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MDB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l21 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 180 -300 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 -270 0 1 {name=l23 sig_type=std_logic lab=diode_cascode}
C {lab_pin.sym} 220 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MDB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l25 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 380 -300 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 -270 0 1 {name=l27 sig_type=std_logic lab=diode_cascode}
C {lab_pin.sym} 420 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MDB4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l29 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 580 -300 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 -270 0 1 {name=l31 sig_type=std_logic lab=diode_cascode}
C {lab_pin.sym} 620 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MDB1-4: cascode bottom replica, 4 cell units} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MDE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 sig_type=std_logic lab=diode_cascode}
C {lab_pin.sym} -20 -200 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l35 sig_type=std_logic lab=diode_switch}
C {lab_pin.sym} 20 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MDE1, MDE2: enable, the cell drain block at twice the width for twice the current} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MDE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l37 sig_type=std_logic lab=diode_switch}
C {lab_pin.sym} -20 -100 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -70 0 1 {name=l39 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 20 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 20 -170 20 -130 {lab=diode_switch}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l41 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l43 sig_type=std_logic lab=diode_string1}
C {lab_pin.sym} 20 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MD1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l45 sig_type=std_logic lab=diode_string1}
C {lab_pin.sym} -20 100 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 20 30 20 70 {lab=diode_string1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD2A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 180 0 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 1 {name=l51 sig_type=std_logic lab=diode_string2}
C {lab_pin.sym} 220 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MD2B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l53 sig_type=std_logic lab=diode_string2}
C {lab_pin.sym} 180 100 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 220 30 220 70 {lab=diode_string2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD3A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l57 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 380 0 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=l59 sig_type=std_logic lab=diode_string3}
C {lab_pin.sym} 420 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MD3B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l61 sig_type=std_logic lab=diode_string3}
C {lab_pin.sym} 380 100 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 130 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 420 30 420 70 {lab=diode_string3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD4A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l65 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 580 0 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l67 sig_type=std_logic lab=diode_string4}
C {lab_pin.sym} 620 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MD4B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l69 sig_type=std_logic lab=diode_string4}
C {lab_pin.sym} 580 100 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 620 30 620 70 {lab=diode_string4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD5A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l73 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 780 0 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 1 {name=l75 sig_type=std_logic lab=diode_string5}
C {lab_pin.sym} 820 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MD5B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l77 sig_type=std_logic lab=diode_string5}
C {lab_pin.sym} 780 100 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 820 30 820 70 {lab=diode_string5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MD6A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l81 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 980 0 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 1 {name=l83 sig_type=std_logic lab=diode_string6}
C {lab_pin.sym} 1020 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MD6B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l85 sig_type=std_logic lab=diode_string6}
C {lab_pin.sym} 980 100 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 130 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 1020 30 1020 70 {lab=diode_string6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD7A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l89 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 1180 0 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l91 sig_type=std_logic lab=diode_string7}
C {lab_pin.sym} 1220 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MD7B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l93 sig_type=std_logic lab=diode_string7}
C {lab_pin.sym} 1180 100 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 1220 30 1220 70 {lab=diode_string7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MD8A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l97 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 1380 0 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 30 0 1 {name=l99 sig_type=std_logic lab=diode_string8}
C {lab_pin.sym} 1420 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MD8B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l101 sig_type=std_logic lab=diode_string8}
C {lab_pin.sym} 1380 100 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MD1A-MD8B: M1 units, 8 strings of 2 at 50 nA, the cell current density} 1460 80 0 0 0.2 0.2 {}
N 1420 30 1420 70 {lab=diode_string8}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=RG w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -280 0 1 {name=l105 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -300 -220 0 1 {name=l106 sig_type=std_logic lab=VBN}
T {RG: gate tie, no DC current, parts the IBIAS and VBN pins} -210 -270 0 0 0.2 0.2 {}
T {PMOS mirror} 1400 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l108 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1420 -570 0 1 {name=l109 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1420 -600 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {MPD: mirror diode, 100 nA, long for low standby leakage} 1460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -480 0 0 {name=l112 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 -450 0 1 {name=l113 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1420 -480 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {MPE: pull-up, turns the mirror off in standby} 1460 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MCC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l115 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1380 -300 0 0 {name=l116 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 -270 0 1 {name=l117 sig_type=std_logic lab=copy_drain}
C {lab_pin.sym} 1420 -300 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {MCC: cascode on VBN, holds the copy near 0.17 V with no start-up state} 1460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MCS l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l119 sig_type=std_logic lab=copy_drain}
C {lab_pin.sym} 1380 -200 0 0 {name=l120 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 -170 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {MCS: M1 unit, 100 nA copy} 1460 -220 0 0 0.2 0.2 {}
N 1420 -270 1420 -230 {lab=copy_drain}
T {VCN replica} 2300 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MPC1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -600 0 0 {name=l124 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2320 -570 0 1 {name=l125 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 -600 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=MPC2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -600 0 0 {name=l128 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2520 -570 0 1 {name=l129 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2520 -600 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MPC3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -600 0 0 {name=l132 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2720 -570 0 1 {name=l133 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2720 -600 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -600 0 0 {name=MPC4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -630 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -600 0 0 {name=l136 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2920 -570 0 1 {name=l137 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2920 -600 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {MPC1-4: mirror units, 400 nA into the chain} 2960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -450 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -480 0 1 {name=l139 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2280 -450 0 0 {name=l140 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 -420 0 1 {name=l141 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 2320 -450 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {MR1-6: cascode length, 6 in series at 400 nA split the headroom at BL 0.35 V between M1 and the cascode; the current sets how fast VCN recovers when the rows switch} 2360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -350 0 0 {name=MR2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -380 0 1 {name=l143 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 2280 -350 0 0 {name=l144 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 -320 0 1 {name=l145 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 2320 -350 0 1 {name=l146 sig_type=std_logic lab=VSS}
N 2320 -420 2320 -380 {lab=chain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -250 0 0 {name=MR3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -280 0 1 {name=l147 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 2280 -250 0 0 {name=l148 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 -220 0 1 {name=l149 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 2320 -250 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 2320 -320 2320 -280 {lab=chain2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 0 0 {name=MR4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=l151 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 2280 -150 0 0 {name=l152 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 -120 0 1 {name=l153 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 2320 -150 0 1 {name=l154 sig_type=std_logic lab=VSS}
N 2320 -220 2320 -180 {lab=chain3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -50 0 0 {name=MR5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 1 {name=l155 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 2280 -50 0 0 {name=l156 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 -20 0 1 {name=l157 sig_type=std_logic lab=chain5}
C {lab_pin.sym} 2320 -50 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 2320 -120 2320 -80 {lab=chain4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 50 0 0 {name=MR6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 20 0 1 {name=l159 sig_type=std_logic lab=chain5}
C {lab_pin.sym} 2280 50 0 0 {name=l160 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2320 80 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 50 0 1 {name=l162 sig_type=std_logic lab=VSS}
N 2320 -20 2320 20 {lab=chain5}
T {VRST} 3300 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MPL1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -600 0 0 {name=l164 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3320 -570 0 1 {name=l165 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3320 -600 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MPL2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=l168 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3520 -570 0 1 {name=l169 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3520 -600 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -600 0 0 {name=MPL3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -630 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 -600 0 0 {name=l172 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3720 -570 0 1 {name=l173 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3720 -600 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -600 0 0 {name=MPL4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 -600 0 0 {name=l176 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3920 -570 0 1 {name=l177 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3920 -600 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {MPL1-4: mirror units, 400 nA into the level diode} 3960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -430 0 0 {name=MLV l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -460 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -430 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -400 0 1 {name=l181 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3320 -430 0 1 {name=l182 sig_type=std_logic lab=reset_level}
T {MLV: level diode in its own well, V_SG tracks the follower V_GS over process} 3360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -280 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -310 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -280 0 0 {name=l184 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3320 -250 0 1 {name=l185 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3320 -280 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {MF: follower, sets 0.40 V and cancels the level diode drift} 3360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -130 0 0 {name=MK1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -160 0 1 {name=l187 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3280 -130 0 0 {name=l188 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3320 -100 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -130 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -130 0 0 {name=MK2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -160 0 1 {name=l191 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3480 -130 0 0 {name=l192 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3520 -100 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -130 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -130 0 0 {name=MK3 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -160 0 1 {name=l195 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3680 -130 0 0 {name=l196 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720 -100 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -130 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -130 0 0 {name=MK4 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -160 0 1 {name=l199 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3880 -130 0 0 {name=l200 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3920 -100 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -130 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {MK1-4: M1 units, 400 nA follower bias for under 200 kOhm} 3960 -150 0 0 0.2 0.2 {}
T {Standby clamps and wire loads} 3300 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MZ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l203 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3280 200 0 0 {name=l204 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3320 230 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 200 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MZ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l207 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3480 200 0 0 {name=l208 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 230 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 200 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=MZ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l211 sig_type=std_logic lab=reset_level}
C {lab_pin.sym} 3680 200 0 0 {name=l212 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3720 230 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 200 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MZ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l215 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3880 200 0 0 {name=l216 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3920 230 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 200 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {MZ1-4: clamps, minimum size} 3960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3300 370 0 1 {name=l219 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3300 430 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {VBN across the block, estimate} 3390 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 520 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3300 490 0 1 {name=l221 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3300 550 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {VCN across the block, estimate} 3390 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 640 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 610 0 1 {name=l223 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3300 670 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {mirror gate line, estimate} 3390 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 760 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 730 0 1 {name=l225 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 3300 790 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {VRST across the block, estimate} 3390 740 0 0 0.2 0.2 {}
