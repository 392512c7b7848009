v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirrors and gm servo} -400 -600 0 0 0.6 0.6 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=IB1}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=IB2}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=IB3}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=IB4}
T {Replica scale} -300 240 0 0 0.4 0.4 {}
C {code_shown.sym} 0 300 0 0 {name=PARAMS only_toplevel=false value=".param replica_ratio=14 branch_ratio=8"}
T {replica_ratio is the CFOA X follower width (MXN 112 um, MXP 93.38 um, 14 fingers, 0.6 um) over the replica width. branch_ratio is the beta-multiplier ratio.} 300 260 0 0 0.18 0.18 {}
T {Reference} -300 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MCI
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 600 0 1 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 630 0 0 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {stacked diode, level for the tail} 30 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MI
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 600 0 1 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 630 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {IREF mirror reference} 330 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MT
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l9 sig_type=std_logic lab=nt}
C {lab_pin.sym} 580 600 0 1 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 630 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {10 uA servo amplifier tail} 630 640 0 0 0.18 0.18 {}
T {Servo amplifier} -300 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MA
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l13 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 900 0 1 {name=l14 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 930 0 0 {name=l15 sig_type=std_logic lab=nt}
C {lab_pin.sym} 20 900 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {large pair, servo offset about 2%} 30 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MB
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 870 0 0 {name=l17 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 280 900 0 1 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 320 930 0 0 {name=l19 sig_type=std_logic lab=nt}
C {lab_pin.sym} 320 900 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched to MA} 330 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MLA
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 900 0 1 {name=l22 sig_type=std_logic lab=na}
C {lab_pin.sym} 620 930 0 0 {name=l23 sig_type=std_logic lab=na}
C {lab_pin.sym} 620 900 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {mirror load} 630 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MLB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 870 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 900 0 1 {name=l26 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 930 0 0 {name=l27 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 920 900 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matched to MLA} 930 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RZ
w=0.5u
l=5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 870 0 0 {name=l29 sig_type=std_logic lab=pgo}
C {lab_pin.sym} 1200 930 0 0 {name=l30 sig_type=std_logic lab=pg}
T {about 2.6 kohm, loop probe point and zero} 1230 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 870 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 930 0 0 {name=l32 sig_type=std_logic lab=pg}
T {dominant pole, holds Vsg at RF} 1530 940 0 0 0.18 0.18 {}
T {Servo branches} -300 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 1 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1230 0 0 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 1200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {long source, matched to MP2 and MP3} 30 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MP2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1200 0 1 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 1230 0 0 {name=l39 sig_type=std_logic lab=t2}
C {lab_pin.sym} 320 1200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {matched to MP1} 330 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MRP1
l=0.6u
w='93.38u/replica_ratio'
ng='14/replica_ratio'
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 580 1200 0 1 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1230 0 0 {name=l43 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1200 0 0 {name=l44 sig_type=std_logic lab=t1}
T {replica of MXP, own well, 5 um fingers} 630 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MRN1
l=0.6u
w='112u/replica_ratio'
ng='14/replica_ratio'
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1170 0 0 {name=l45 sig_type=std_logic lab=m1}
C {lab_pin.sym} 880 1200 0 1 {name=l46 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 1230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {replica of MXN, 6 um fingers} 930 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RG
w=0.5u
l=34.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1170 0 0 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1200 1230 0 0 {name=l50 sig_type=std_logic lab=u2}
T {gm reference, 17 kohm sets 20 uA at tt} 1230 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MRP2
l=0.6u
w='branch_ratio*93.38u/replica_ratio'
ng='branch_ratio*14/replica_ratio'
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1170 0 0 {name=l51 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1480 1200 0 1 {name=l52 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1520 1230 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1520 1200 0 0 {name=l54 sig_type=std_logic lab=u2}
T {branch_ratio times MRP1} 1530 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MRN2
l=0.6u
w='branch_ratio*112u/replica_ratio'
ng='branch_ratio*14/replica_ratio'
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1170 0 0 {name=l55 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 1200 0 1 {name=l56 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1820 1230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {branch_ratio times MRN1} 1830 1240 0 0 0.18 0.18 {}
T {Start-up} -300 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MSP
l=40u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1530 0 0 {name=l61 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 1500 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 30 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MSN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1470 0 0 {name=l63 sig_type=std_logic lab=sx}
C {lab_pin.sym} 280 1500 0 1 {name=l64 sig_type=std_logic lab=m1}
C {lab_pin.sym} 320 1530 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {releases start-up once the replica conducts} 330 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MSU
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1470 0 0 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 1500 0 1 {name=l68 sig_type=std_logic lab=sx}
C {lab_pin.sym} 620 1530 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {pulls the servo gate down from the zero state} 630 1540 0 0 0.18 0.18 {}
T {Output mirrors} -300 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MP3
l=2u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 1 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1830 0 0 {name=l73 sig_type=std_logic lab=no}
C {lab_pin.sym} 20 1800 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {7/8 of the replica current, drain held like that of MP1} 30 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=MCS
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1770 0 0 {name=l75 sig_type=std_logic lab=no}
C {lab_pin.sym} 280 1800 0 1 {name=l76 sig_type=std_logic lab=no}
C {lab_pin.sym} 320 1830 0 0 {name=l77 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 1800 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {stacked diode sets the cascode gate} 330 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MOS
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 0 {name=l79 sig_type=std_logic lab=ns}
C {lab_pin.sym} 580 1800 0 1 {name=l80 sig_type=std_logic lab=ns}
C {lab_pin.sym} 620 1830 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {output mirror reference} 630 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CB
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 1770 0 0 {name=l83 sig_type=std_logic lab=ns}
C {lab_pin.sym} 900 1830 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {1 pF, holds the mirror gate to VSS at 70 MHz} 930 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CBC
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 1770 0 0 {name=l85 sig_type=std_logic lab=no}
C {lab_pin.sym} 1200 1830 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {0.5 pF, holds the cascode gate} 1230 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CBR
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 1770 0 0 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1500 1830 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {1 pF, holds the reference gate to VSS at 70 MHz} 1530 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MC1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1770 0 0 {name=l89 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1780 1800 0 1 {name=l90 sig_type=std_logic lab=no}
C {lab_pin.sym} 1820 1830 0 0 {name=l91 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1820 1800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {cascode, servo copy} 1830 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MO1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1770 0 0 {name=l93 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2080 1800 0 1 {name=l94 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2120 1830 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1800 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {10 uA at tt from the servo} 2130 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=MCR1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1770 0 0 {name=l97 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 2380 1800 0 1 {name=l98 sig_type=std_logic lab=no}
C {lab_pin.sym} 2420 1830 0 0 {name=l99 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 2420 1800 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {cascode, second servo copy} 2430 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MOR1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 0 {name=l101 sig_type=std_logic lab=nr1}
C {lab_pin.sym} -20 2000 0 1 {name=l102 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 2030 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {10 uA from the servo, so the whole output follows it} 30 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2000 0 0 {name=MC2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1970 0 0 {name=l105 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 280 2000 0 1 {name=l106 sig_type=std_logic lab=no}
C {lab_pin.sym} 320 2030 0 0 {name=l107 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 320 2000 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MO2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1970 0 0 {name=l109 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 580 2000 0 1 {name=l110 sig_type=std_logic lab=ns}
C {lab_pin.sym} 620 2030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2000 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=MCR2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1970 0 0 {name=l113 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 880 2000 0 1 {name=l114 sig_type=std_logic lab=no}
C {lab_pin.sym} 920 2030 0 0 {name=l115 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 920 2000 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MOR2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1970 0 0 {name=l117 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1180 2000 0 1 {name=l118 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 2030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=MC3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1970 0 0 {name=l121 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1480 2000 0 1 {name=l122 sig_type=std_logic lab=no}
C {lab_pin.sym} 1520 2030 0 0 {name=l123 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 1520 2000 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2000 0 0 {name=MO3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1970 0 0 {name=l125 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 1780 2000 0 1 {name=l126 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1820 2030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=MCR3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1970 0 0 {name=l129 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 2080 2000 0 1 {name=l130 sig_type=std_logic lab=no}
C {lab_pin.sym} 2120 2030 0 0 {name=l131 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 2120 2000 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2000 0 0 {name=MOR3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1970 0 0 {name=l133 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 2380 2000 0 1 {name=l134 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2420 2030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {Common-mode current} -300 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MCR4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 0 {name=l151 sig_type=std_logic lab=IB4}
C {lab_pin.sym} -20 2200 0 1 {name=l152 sig_type=std_logic lab=no}
C {lab_pin.sym} 20 2230 0 0 {name=l153 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 20 2200 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {cascode, servo copy} 30 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=MOR4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2170 0 0 {name=l155 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 280 2200 0 1 {name=l156 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 2230 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2200 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {10 uA from the servo} 330 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MCS4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2170 0 0 {name=l161 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 580 2200 0 1 {name=l162 sig_type=std_logic lab=no}
C {lab_pin.sym} 620 2230 0 0 {name=l163 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 620 2200 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {cascode, servo copy} 630 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=MOS4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 2170 0 0 {name=l165 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 880 2200 0 1 {name=l166 sig_type=std_logic lab=ns}
C {lab_pin.sym} 920 2230 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2200 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {10 uA from the servo: the whole of IB4 follows it, so VCM holds over the RC corners and climbs with temperature as the cores want} 930 2240 0 0 0.18 0.18 {}
T {Wire load estimates} -300 2440 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CWI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l137 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 2530 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 2500 0 0 {name=CWG model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l139 sig_type=std_logic lab=pg}
C {lab_pin.sym} 300 2530 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CWT1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l141 sig_type=std_logic lab=t1}
C {lab_pin.sym} 600 2530 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2500 0 0 {name=CWT2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l143 sig_type=std_logic lab=t2}
C {lab_pin.sym} 900 2530 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l145 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1200 2530 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 2470 0 0 {name=l147 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1500 2530 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 2500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 2470 0 0 {name=l149 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1800 2530 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2470 0 0 {name=l159 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 2100 2530 0 0 {name=l160 sig_type=std_logic lab=VSS}
