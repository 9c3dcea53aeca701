v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Controller power switch} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VDDL}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SLEEP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}

T {stacked header} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MH1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series cut the off leakage at ff_hot} -60 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -350 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 -320 0 0 {name=l3 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -350 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MH2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 150 Ohm together at ss_cold, so VDDL settles in a few ns} -60 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}

T {decoupling on VDDL} 300 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MC1 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS gate capacitors, about 0.37 pF each and 4.5 pF in all, hold the clock-edge droop. Larger ones stall ngspice at the first clock edge.} 240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -380 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -350 0 0 {name=l110 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 320 -320 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -350 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -350 0 0 {name=MC2 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -380 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 -350 0 0 {name=l114 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 470 -320 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -350 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MC3 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -350 0 0 {name=l118 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 620 -320 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -350 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -350 0 0 {name=MC4 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -380 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 -350 0 0 {name=l122 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 770 -320 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -350 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MC5 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -350 0 0 {name=l126 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 -320 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -350 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -350 0 0 {name=MC6 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -380 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -350 0 0 {name=l130 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1070 -320 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -350 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MC7 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -150 0 0 {name=l134 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 320 -120 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -150 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -150 0 0 {name=MC8 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -180 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 -150 0 0 {name=l138 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 470 -120 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -150 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MC9 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -150 0 0 {name=l142 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 620 -120 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -150 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -150 0 0 {name=MC10 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 -150 0 0 {name=l146 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 770 -120 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -150 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MC11 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -150 0 0 {name=l150 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 -120 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -150 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -150 0 0 {name=MC12 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -180 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -150 0 0 {name=l154 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1070 -120 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -150 0 0 {name=l156 sig_type=std_logic lab=VSS}

T {standby discharge} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MD l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, holds VDDL at VSS in standby with little crowbar at the SLEEP edge} -60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 0 {name=l21 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 50 0 0 {name=l22 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 80 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l24 sig_type=std_logic lab=VSS}
