v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator, two stages, PMOS input} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -650 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -680 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -620 0 0 {name=p4 lab=CMPEN}
C {ipin.sym} -400 -590 0 0 {name=p9 lab=AZ}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=VCN}
C {iopin.sym} -300 -620 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -590 0 0 {name=p8 lab=VSS}

T {bias reference} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MS1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two cell units on VBN sink 200 nA} -460 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 0 {name=l1 sig_type=std_logic lab=SINK}
C {lab_pin.sym} -420 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -380 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 0 0 {name=MS2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -30 0 0 {name=l5 sig_type=std_logic lab=SINK}
C {lab_pin.sym} -270 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -230 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode on VCN holds the sink's drain at the cell's level} -460 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -180 0 0 {name=l9 sig_type=std_logic lab=SINKC}
C {lab_pin.sym} -420 -150 0 0 {name=l10 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -380 -120 0 0 {name=l11 sig_type=std_logic lab=SINK}
C {lab_pin.sym} -380 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable switch, stops the bias while disabled} -460 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -330 0 0 {name=l13 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -420 -300 0 0 {name=l14 sig_type=std_logic lab=CMPEN}
C {lab_pin.sym} -380 -270 0 0 {name=l15 sig_type=std_logic lab=SINKC}
C {lab_pin.sym} -380 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=MB1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, one fifth of the tail} -460 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -480 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -450 0 0 {name=l18 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -380 -420 0 0 {name=l19 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -380 -450 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -450 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls VBC to VDD while disabled} -310 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} -230 -480 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -270 -450 0 0 {name=l22 sig_type=std_logic lab=CMPEN}
C {lab_pin.sym} -230 -420 0 0 {name=l23 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -230 -450 0 0 {name=l24 sig_type=std_logic lab=VDD}

T {first stage} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MT l=2u w=3.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 7x the bias diode less the step source, 1.4 uA with it} 40 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -480 0 0 {name=s1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -450 0 0 {name=s2 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 120 -420 0 0 {name=s3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -450 0 0 {name=s4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for weak inversion, well on the tail for headroom at VRST} -60 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=s5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=s6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -270 0 0 {name=s7 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -300 0 0 {name=s8 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MP1} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=s9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -300 0 0 {name=s10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -270 0 0 {name=s11 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -300 0 0 {name=s12 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load, long for matching} -60 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=s13 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 -100 0 0 {name=s14 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -70 0 0 {name=s15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=s16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MN1} 140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=s17 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 -100 0 0 {name=s18 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -70 0 0 {name=s19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=s20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled at 0.8 of the diode, gain without hysteresis} -60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=s21 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 100 0 0 {name=s22 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 130 0 0 {name=s23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=s24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN4 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MN3} 140 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=s25 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 100 0 0 {name=s26 sig_type=std_logic lab=XA}
C {lab_pin.sym} 220 130 0 0 {name=s27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=s28 sig_type=std_logic lab=VSS}
T {second stage} 500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=M2P1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode} 390 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -330 0 0 {name=s29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -300 0 0 {name=s30 sig_type=std_logic lab=YA}
C {lab_pin.sym} 470 -270 0 0 {name=s31 sig_type=std_logic lab=YA}
C {lab_pin.sym} 470 -300 0 0 {name=s32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=M2P2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M2P1} 590 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -330 0 0 {name=s33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 -300 0 0 {name=s34 sig_type=std_logic lab=YA}
C {lab_pin.sym} 670 -270 0 0 {name=s35 sig_type=std_logic lab=Y}
C {lab_pin.sym} 670 -300 0 0 {name=s36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=M2N1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal to MN1, so at most the tail current} 390 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -130 0 0 {name=s37 sig_type=std_logic lab=YA}
C {lab_pin.sym} 430 -100 0 0 {name=s38 sig_type=std_logic lab=XA}
C {lab_pin.sym} 470 -70 0 0 {name=s39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -100 0 0 {name=s40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -100 0 0 {name=M2N2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M2N1, gate on the held copy of X} 590 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -130 0 0 {name=s41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 630 -100 0 0 {name=s42 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 670 -70 0 0 {name=s43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -100 0 0 {name=s44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=MY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds Y low while disabled, and the zeroing switch ties HOLD to it, so M2N2 stays off} 590 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 70 0 0 {name=s45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 630 100 0 0 {name=s46 sig_type=std_logic lab=CMPENB}
C {lab_pin.sym} 670 130 0 0 {name=s47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 100 0 0 {name=s48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 390 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 70 0 0 {name=s49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 100 0 0 {name=s50 sig_type=std_logic lab=CMPEN}
C {lab_pin.sym} 470 130 0 0 {name=s51 sig_type=std_logic lab=CMPENB}
C {lab_pin.sym} 470 100 0 0 {name=s52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 250 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 220 0 0 {name=s53 sig_type=std_logic lab=CMPENB}
C {lab_pin.sym} 430 250 0 0 {name=s54 sig_type=std_logic lab=CMPEN}
C {lab_pin.sym} 470 280 0 0 {name=s55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 250 0 0 {name=s56 sig_type=std_logic lab=VSS}

T {output inverter} 800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {threshold pulled low toward Y's zeroed level, high while disabled} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -270 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -300 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 -100 0 0 {name=l66 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -70 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l68 sig_type=std_logic lab=VSS}

T {wire loads} 1200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {first stage output} 1140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -330 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 -270 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 -300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {second stage output} 1290 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -330 0 0 {name=l79 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1350 -270 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {VBC to the tail} 1440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -330 0 0 {name=l81 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1500 -270 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {tail node} 1140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -130 0 0 {name=l83 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1200 -70 0 0 {name=l84 sig_type=std_logic lab=VSS}

T {offset storage} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CH model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=lCHt sig_type=std_logic lab=X}
C {lab_pin.sym} 0 430 0 0 {name=lCHb sig_type=std_logic lab=HOLD}
T {96 fF from X to HOLD, holds the zeroed level for 6.5 us} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MZ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lMZt sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 400 0 0 {name=lMZg sig_type=std_logic lab=ZG}
C {lab_pin.sym} 220 430 0 0 {name=lMZb2 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 400 0 0 {name=lMZb sig_type=std_logic lab=VSS}
T {close M2N2 as a diode while zeroing, and hold HOLD at Y, low, while disabled; minimum size, short for the highest threshold, leaks least at ff_hot} 140 480 0 0 0.2 0.2 {}

T {trip step} 500 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=MU1 l=10u w=0.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=lMU1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 450 0 0 {name=lMU1g sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 480 0 0 {name=lMU1b2 sig_type=std_logic lab=STEP}
C {lab_pin.sym} 520 450 0 0 {name=lMU1b sig_type=std_logic lab=VDD}
T {step source, 4.8 mV of trip step at tt; one long device, because a series stack left floating nodes that stalled the DC sweeps with the comparator off} 500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MWX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lMWXt sig_type=std_logic lab=STEP}
C {lab_pin.sym} 1480 450 0 0 {name=lMWXg sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1520 480 0 0 {name=lMWXb2 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 450 0 0 {name=lMWXb sig_type=std_logic lab=VSS}
T {step current into X while zeroing} 1440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 450 0 0 {name=MWA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 420 0 0 {name=lMWAt sig_type=std_logic lab=STEP}
C {lab_pin.sym} 1630 450 0 0 {name=lMWAg sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1670 480 0 0 {name=lMWAb2 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1670 450 0 0 {name=lMWAb sig_type=std_logic lab=VSS}
T {and into XA after, so the trip point moves up by twice the step current over the pair's gm} 1590 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 650 0 0 {name=MAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 0 {name=lMAPt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 650 0 0 {name=lMAPg sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1520 680 0 0 {name=lMAPb2 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1520 650 0 0 {name=lMAPb sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 650 0 0 {name=MAN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 620 0 0 {name=lMANt sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1630 650 0 0 {name=lMANg sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1670 680 0 0 {name=lMANb2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 650 0 0 {name=lMANb sig_type=std_logic lab=VSS}
T {AZ inverter} 1440 700 0 0 0.2 0.2 {}

T {zeroing switch gate, AZ or not CMPEN} 1800 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 650 0 0 {name=MGP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=lMGP1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 650 0 0 {name=lMGP1g sig_type=std_logic lab=CMPEN}
C {lab_pin.sym} 1820 680 0 0 {name=lMGP1b2 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1820 650 0 0 {name=lMGP1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 650 0 0 {name=MGP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 620 0 0 {name=lMGP2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1930 650 0 0 {name=lMGP2g sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1970 680 0 0 {name=lMGP2b2 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1970 650 0 0 {name=lMGP2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=lMGN1t sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1780 800 0 0 {name=lMGN1g sig_type=std_logic lab=CMPEN}
C {lab_pin.sym} 1820 830 0 0 {name=lMGN1b2 sig_type=std_logic lab=ZGN}
C {lab_pin.sym} 1820 800 0 0 {name=lMGN1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 950 0 0 {name=MGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 920 0 0 {name=lMGN2t sig_type=std_logic lab=ZGN}
C {lab_pin.sym} 1780 950 0 0 {name=lMGN2g sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1820 980 0 0 {name=lMGN2b2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 950 0 0 {name=lMGN2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1650 -300 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 -330 0 0 {name=l85 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1650 -270 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {held node} 1590 -250 0 0 0.2 0.2 {}
