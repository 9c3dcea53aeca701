v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics/integrator.py; edit that script, not this file.} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VINT}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INTEG}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=RSTI}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VCN}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VRST}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
T {mirror input, 8 units of two 3/10 in series} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=in_mid1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPI1B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=in_mid1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 320 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPI2A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=BL}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=in_mid2}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 580 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPI2B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=in_mid2}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=BL}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 840 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPI3A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=in_mid3}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 1100 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPI3B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=in_mid3}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 1360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPI4A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=in_mid4}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 1620 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPI4B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=in_mid4}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 1880 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPI5A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2100 30 0 0 {name=l35 sig_type=std_logic lab=in_mid5}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 2140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPI5B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l37 sig_type=std_logic lab=in_mid5}
C {lab_pin.sym} -20 160 0 0 {name=l38 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 190 0 0 {name=l39 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 20 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 60 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MPI6A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 160 0 0 {name=l42 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 190 0 0 {name=l43 sig_type=std_logic lab=in_mid6}
C {lab_pin.sym} 280 160 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 320 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MPI6B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l45 sig_type=std_logic lab=in_mid6}
C {lab_pin.sym} 500 160 0 0 {name=l46 sig_type=std_logic lab=BL}
C {lab_pin.sym} 540 190 0 0 {name=l47 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 540 160 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 580 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MPI7A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 160 0 0 {name=l50 sig_type=std_logic lab=BL}
C {lab_pin.sym} 800 190 0 0 {name=l51 sig_type=std_logic lab=in_mid7}
C {lab_pin.sym} 800 160 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 840 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MPI7B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l53 sig_type=std_logic lab=in_mid7}
C {lab_pin.sym} 1020 160 0 0 {name=l54 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1060 190 0 0 {name=l55 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1060 160 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 1100 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MPI8A l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 160 0 0 {name=l58 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1320 190 0 0 {name=l59 sig_type=std_logic lab=in_mid8}
C {lab_pin.sym} 1320 160 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma} 1360 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=MPI8B l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 0 {name=l61 sig_type=std_logic lab=in_mid8}
C {lab_pin.sym} 1540 160 0 0 {name=l62 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1580 190 0 0 {name=l63 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1580 160 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold} 1620 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MCI1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=MCI2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l69 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 240 320 0 0 {name=l70 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 280 350 0 0 {name=l71 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 320 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 320 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MCI3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l73 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 500 320 0 0 {name=l74 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 350 0 0 {name=l75 sig_type=std_logic lab=BL}
C {lab_pin.sym} 540 320 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 580 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=MCI4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l77 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 760 320 0 0 {name=l78 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 800 350 0 0 {name=l79 sig_type=std_logic lab=BL}
C {lab_pin.sym} 800 320 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 840 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MCI5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l81 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1020 320 0 0 {name=l82 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1060 350 0 0 {name=l83 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1060 320 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 1100 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=MCI6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l85 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1280 320 0 0 {name=l86 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 350 0 0 {name=l87 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1320 320 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 1360 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=MCI7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l89 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1540 320 0 0 {name=l90 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1580 350 0 0 {name=l91 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1580 320 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 1620 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 320 0 0 {name=MCI8 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l93 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 1800 320 0 0 {name=l94 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1840 350 0 0 {name=l95 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1840 320 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro} 1880 310 0 0 0.15 0.15 {}
T {mirror output, 1 unit} -40 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPOA l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 510 0 0 {name=l99 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 20 480 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {mirror unit, as the input units} 60 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MPOB l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l101 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 240 480 0 0 {name=l102 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 510 0 0 {name=l103 sig_type=std_logic lab=mir_b}
C {lab_pin.sym} 280 480 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {mirror unit, series} 320 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MCO l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l105 sig_type=std_logic lab=mir_b}
C {lab_pin.sym} 500 480 0 0 {name=l106 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 510 0 0 {name=l107 sig_type=std_logic lab=mir_out}
C {lab_pin.sym} 540 480 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {cascode unit, as the input units} 580 470 0 0 0.15 0.15 {}
T {VCP replica} -40 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MR1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l110 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 670 0 0 {name=l111 sig_type=std_logic lab=rep_1}
C {lab_pin.sym} 20 640 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {replica: three 0.5/10 in series hold the mirror V_SD near 0.14 V at full scale} 60 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=MR2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l113 sig_type=std_logic lab=rep_1}
C {lab_pin.sym} 240 640 0 0 {name=l114 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 280 670 0 0 {name=l115 sig_type=std_logic lab=rep_2}
C {lab_pin.sym} 280 640 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {replica, series} 320 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MR3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l117 sig_type=std_logic lab=rep_2}
C {lab_pin.sym} 500 640 0 0 {name=l118 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 670 0 0 {name=l119 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 640 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {replica, series, diode} 580 630 0 0 0.15 0.15 {}
T {VCP sink, one 25 nA reference unit} -40 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MST1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l121 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 800 0 0 {name=l122 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 830 0 0 {name=l123 sig_type=std_logic lab=ms_k1}
C {lab_pin.sym} 20 800 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {VCP sink: cascode top, branch unit} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MSB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l125 sig_type=std_logic lab=ms_k1}
C {lab_pin.sym} 240 800 0 0 {name=l126 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 280 830 0 0 {name=l127 sig_type=std_logic lab=ms_c1}
C {lab_pin.sym} 280 800 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {VCP sink: cascode bottom, branch unit} 320 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MST2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l129 sig_type=std_logic lab=ms_c1}
C {lab_pin.sym} 500 800 0 0 {name=l130 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 830 0 0 {name=l131 sig_type=std_logic lab=ms_k2}
C {lab_pin.sym} 540 800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {VCP sink: cascode top, branch unit} 580 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MSB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l133 sig_type=std_logic lab=ms_k2}
C {lab_pin.sym} 760 800 0 0 {name=l134 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 800 830 0 0 {name=l135 sig_type=std_logic lab=ms_c2}
C {lab_pin.sym} 800 800 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {VCP sink: cascode bottom, branch unit} 840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MST3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l137 sig_type=std_logic lab=ms_c2}
C {lab_pin.sym} 1020 800 0 0 {name=l138 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1060 830 0 0 {name=l139 sig_type=std_logic lab=ms_k3}
C {lab_pin.sym} 1060 800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {VCP sink: cascode top, branch unit} 1100 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MSB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l141 sig_type=std_logic lab=ms_k3}
C {lab_pin.sym} 1280 800 0 0 {name=l142 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1320 830 0 0 {name=l143 sig_type=std_logic lab=ms_c3}
C {lab_pin.sym} 1320 800 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {VCP sink: cascode bottom, branch unit} 1360 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MST4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l145 sig_type=std_logic lab=ms_c3}
C {lab_pin.sym} 1540 800 0 0 {name=l146 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1580 830 0 0 {name=l147 sig_type=std_logic lab=ms_k4}
C {lab_pin.sym} 1580 800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {VCP sink: cascode top, branch unit} 1620 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MSB4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l149 sig_type=std_logic lab=ms_k4}
C {lab_pin.sym} 1800 800 0 0 {name=l150 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1840 830 0 0 {name=l151 sig_type=std_logic lab=ms_c4}
C {lab_pin.sym} 1840 800 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {VCP sink: cascode bottom, branch unit} 1880 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MSM1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l153 sig_type=std_logic lab=ms_c4}
C {lab_pin.sym} 2060 800 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 830 0 0 {name=l155 sig_type=std_logic lab=ms_s1}
C {lab_pin.sym} 2100 800 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {VCP sink: M1 unit, 4 in series} 2140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MSM2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l157 sig_type=std_logic lab=ms_s1}
C {lab_pin.sym} -20 960 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 990 0 0 {name=l159 sig_type=std_logic lab=ms_s2}
C {lab_pin.sym} 20 960 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {VCP sink: M1 unit, 4 in series} 60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MSM3 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l161 sig_type=std_logic lab=ms_s2}
C {lab_pin.sym} 240 960 0 0 {name=l162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 990 0 0 {name=l163 sig_type=std_logic lab=ms_s3}
C {lab_pin.sym} 280 960 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {VCP sink: M1 unit, 4 in series} 320 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MSM4 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l165 sig_type=std_logic lab=ms_s3}
C {lab_pin.sym} 500 960 0 0 {name=l166 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 990 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 960 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {VCP sink: M1 unit, 4 in series} 580 950 0 0 0.15 0.15 {}
T {steering} -40 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l169 sig_type=std_logic lab=mir_out}
C {lab_pin.sym} -20 1120 0 0 {name=l170 sig_type=std_logic lab=gate_int}
C {lab_pin.sym} 20 1150 0 0 {name=l171 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 20 1120 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {steering to VINT: drop under 10 mV at 0.75 V, small charge} 60 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 0 {name=l173 sig_type=std_logic lab=mir_out}
C {lab_pin.sym} 240 1120 0 0 {name=l174 sig_type=std_logic lab=gate_park}
C {lab_pin.sym} 280 1150 0 0 {name=l175 sig_type=std_logic lab=park}
C {lab_pin.sym} 280 1120 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {steering to park, as MSI} 320 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 0 {name=l177 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 500 1120 0 0 {name=l178 sig_type=std_logic lab=gate_park}
C {lab_pin.sym} 540 1150 0 0 {name=l179 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 540 1120 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {dummy: takes back MSI's gate charge on VINT at each INTEG edge} 580 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1120 0 0 {name=MF1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l181 sig_type=std_logic lab=park}
C {lab_pin.sym} 760 1120 0 0 {name=l182 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 800 1150 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1120 0 0 {name=l184 sig_type=std_logic lab=park}
T {park follower on VRST: three keep park under 0.74 V at 0.4 uA ss_cold} 840 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=MF2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=l185 sig_type=std_logic lab=park}
C {lab_pin.sym} 1020 1120 0 0 {name=l186 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 1060 1150 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1120 0 0 {name=l188 sig_type=std_logic lab=park}
T {park follower, second of three} 1100 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1120 0 0 {name=MF3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 0 {name=l189 sig_type=std_logic lab=park}
C {lab_pin.sym} 1280 1120 0 0 {name=l190 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 1320 1150 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1120 0 0 {name=l192 sig_type=std_logic lab=park}
T {park follower, third of three} 1360 1110 0 0 0.15 0.15 {}
T {integrator capacitor, 4 pF} -40 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l193 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 0 1310 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {1.0 pF: 25.82 um square at 1.5 fF/um2} 30 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 1280 0 0 {name=C2 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1250 0 0 {name=l195 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 260 1310 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {1.0 pF: 25.82 um square at 1.5 fF/um2} 290 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 1280 0 0 {name=C3 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1250 0 0 {name=l197 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 520 1310 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {1.0 pF: 25.82 um square at 1.5 fF/um2} 550 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 1280 0 0 {name=C4 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l199 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 780 1310 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {1.0 pF: 25.82 um square at 1.5 fF/um2} 810 1270 0 0 0.15 0.15 {}
T {reset} -40 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l201 sig_type=std_logic lab=VINT}
C {lab_pin.sym} -20 1440 0 0 {name=l202 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 20 1470 0 0 {name=l203 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 20 1440 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {reset: 6.5 kOhm at ss_cold, 26 ns into 4 pF} 60 1430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l205 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 240 1440 0 0 {name=l206 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 280 1470 0 0 {name=l207 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 280 1440 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {dummy: half of MRS, takes back its channel charge} 320 1430 0 0 0.15 0.15 {}
T {VRST and park decoupling} -40 1530 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CR model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l209 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 0 1630 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {1 pF: steering edges and the comparator kick VRST at the DISCHARGE edge} 30 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=CP model=cap_cmim w=12.91e-6 l=12.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l211 sig_type=std_logic lab=park}
C {lab_pin.sym} 260 1630 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {0.25 pF: holds park, whose followers hang on VRST, at k = 0} 290 1590 0 0 0.15 0.15 {}
T {steering timing, break before make} -40 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=XIBP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l214 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 20 1790 0 0 {name=l215 sig_type=std_logic lab=integ_b}
C {lab_pin.sym} 20 1760 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 60 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=XIBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l217 sig_type=std_logic lab=integ_b}
C {lab_pin.sym} 240 1760 0 0 {name=l218 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 280 1790 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1760 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 320 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=XNIPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1760 0 0 {name=l222 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 540 1790 0 0 {name=l223 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 540 1760 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 580 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=XNIPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1760 0 0 {name=l226 sig_type=std_logic lab=gate_park}
C {lab_pin.sym} 800 1790 0 0 {name=l227 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 800 1760 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 840 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=XNINA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l229 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 1020 1760 0 0 {name=l230 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 1060 1790 0 0 {name=l231 sig_type=std_logic lab=xni_x}
C {lab_pin.sym} 1060 1760 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {logic: series pair at twice the width} 1100 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=XNINB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l233 sig_type=std_logic lab=xni_x}
C {lab_pin.sym} 1280 1760 0 0 {name=l234 sig_type=std_logic lab=gate_park}
C {lab_pin.sym} 1320 1790 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1760 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {logic: series pair at twice the width} 1360 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1760 0 0 {name=XI1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1760 0 0 {name=l238 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 1580 1790 0 0 {name=l239 sig_type=std_logic lab=int_m}
C {lab_pin.sym} 1580 1760 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 1620 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1760 0 0 {name=XI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 0 {name=l241 sig_type=std_logic lab=int_m}
C {lab_pin.sym} 1800 1760 0 0 {name=l242 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 1840 1790 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1760 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 1880 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1760 0 0 {name=XI2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1730 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 1760 0 0 {name=l246 sig_type=std_logic lab=int_m}
C {lab_pin.sym} 2100 1790 0 0 {name=l247 sig_type=std_logic lab=gate_int}
C {lab_pin.sym} 2100 1760 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 2140 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=XI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l249 sig_type=std_logic lab=gate_int}
C {lab_pin.sym} -20 1920 0 0 {name=l250 sig_type=std_logic lab=int_m}
C {lab_pin.sym} 20 1950 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 60 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1920 0 0 {name=XNPPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1890 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1920 0 0 {name=l254 sig_type=std_logic lab=integ_b}
C {lab_pin.sym} 280 1950 0 0 {name=l255 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 280 1920 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 320 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1920 0 0 {name=XNPPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1920 0 0 {name=l258 sig_type=std_logic lab=gate_int}
C {lab_pin.sym} 540 1950 0 0 {name=l259 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 540 1920 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 580 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1920 0 0 {name=XNPNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l261 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 760 1920 0 0 {name=l262 sig_type=std_logic lab=integ_b}
C {lab_pin.sym} 800 1950 0 0 {name=l263 sig_type=std_logic lab=xnp_x}
C {lab_pin.sym} 800 1920 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {logic: series pair at twice the width} 840 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1920 0 0 {name=XNPNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 0 {name=l265 sig_type=std_logic lab=xnp_x}
C {lab_pin.sym} 1020 1920 0 0 {name=l266 sig_type=std_logic lab=gate_int}
C {lab_pin.sym} 1060 1950 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1920 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {logic: series pair at twice the width} 1100 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1920 0 0 {name=XP1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1890 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1920 0 0 {name=l270 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 1320 1950 0 0 {name=l271 sig_type=std_logic lab=park_m}
C {lab_pin.sym} 1320 1920 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 1360 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1920 0 0 {name=XP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 0 {name=l273 sig_type=std_logic lab=park_m}
C {lab_pin.sym} 1540 1920 0 0 {name=l274 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 1580 1950 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1920 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 1620 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1920 0 0 {name=XP2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1890 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1920 0 0 {name=l278 sig_type=std_logic lab=park_m}
C {lab_pin.sym} 1840 1950 0 0 {name=l279 sig_type=std_logic lab=gate_park}
C {lab_pin.sym} 1840 1920 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 1880 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1920 0 0 {name=XP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 0 {name=l281 sig_type=std_logic lab=gate_park}
C {lab_pin.sym} 2060 1920 0 0 {name=l282 sig_type=std_logic lab=park_m}
C {lab_pin.sym} 2100 1950 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1920 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 2140 1910 0 0 0.15 0.15 {}
T {reset driver} -40 2010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=XR1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l286 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 2110 0 0 {name=l287 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 2080 0 0 {name=l288 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 60 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2080 0 0 {name=XR1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 0 {name=l289 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 240 2080 0 0 {name=l290 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 280 2110 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2080 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 320 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=XR2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2080 0 0 {name=l294 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540 2110 0 0 {name=l295 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 540 2080 0 0 {name=l296 sig_type=std_logic lab=VDD}
T {logic: short, P twice N} 580 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2080 0 0 {name=XR2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l297 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 760 2080 0 0 {name=l298 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 800 2110 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2080 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {logic: short, P twice N} 840 2070 0 0 0.15 0.15 {}
T {wire loads} -40 2170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=CWV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l301 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 0 2270 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {VINT over the capacitor array, 20 fF} 30 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 2240 0 0 {name=CWB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 2210 0 0 {name=l303 sig_type=std_logic lab=BL}
C {lab_pin.sym} 260 2270 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {BL across the mirror's 18 gates, 10 fF} 290 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2240 0 0 {name=CWC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 2210 0 0 {name=l305 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 520 2270 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {VCP along nine cascodes, 5 fF} 550 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 2240 0 0 {name=CWA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 2210 0 0 {name=l307 sig_type=std_logic lab=mir_a}
C {lab_pin.sym} 780 2270 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {mirror drains joined, 3 fF} 810 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2240 0 0 {name=CWO model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 2210 0 0 {name=l309 sig_type=std_logic lab=mir_out}
C {lab_pin.sym} 1040 2270 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {output to the steering pair, 1 fF} 1070 2230 0 0 0.15 0.15 {}
