v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series trim bank} -200 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=A}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=B}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=T0}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=T1}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=T2}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=T3}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MIP0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bit inverter, small: static gate load only} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MIN0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=T0}
C {lab_pin.sym} 480 -30 0 0 {name=l6 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MIP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 1 {name=l9 sig_type=std_logic lab=T1}
C {lab_pin.sym} 740 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MIN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 0 0 1 {name=l13 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=MIP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 0 0 1 {name=l17 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1260 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 30 0 0 {name=l19 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MIN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 0 0 1 {name=l21 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MIP3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 0 0 1 {name=l25 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1780 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 30 0 0 {name=l27 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MIN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 0 0 1 {name=l29 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2040 -30 0 0 {name=l30 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2040 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RF
w=4e-6
l=2.494e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 0 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 200 230 0 0 {name=l34 sig_type=std_logic lab=B}
T {fixed part, 179 ohm, at the B end} 240 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=RS0_0
w=4e-6
l=3.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 170 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 230 0 0 {name=l36 sig_type=std_logic lab=n0}
T {bit 0: 1 units of 254.0 ohm} 500 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RB0_0
w=4e-6
l=1.555e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 170 0 0 {name=l37 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 720 230 0 0 {name=l38 sig_type=std_logic lab=n0}
T {bypass 0.54 of the segment with its gates} 760 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=MN0_0
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 200 0 1 {name=l39 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1000 170 0 0 {name=l40 sig_type=std_logic lab=A}
C {lab_pin.sym} 1000 230 0 0 {name=l41 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1000 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {bit 0: 8 gate copies, on-resistance scales with the segment} 1020 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 200 0 0 {name=MP0_0
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 200 0 1 {name=l43 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1260 170 0 0 {name=l44 sig_type=std_logic lab=A}
C {lab_pin.sym} 1260 230 0 0 {name=l45 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1260 200 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN0_1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 200 0 1 {name=l47 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1520 170 0 0 {name=l48 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 230 0 0 {name=l49 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1520 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 200 0 0 {name=MP0_1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 200 0 1 {name=l51 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1780 170 0 0 {name=l52 sig_type=std_logic lab=A}
C {lab_pin.sym} 1780 230 0 0 {name=l53 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 200 0 0 {name=MN0_2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 200 0 1 {name=l55 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 2040 170 0 0 {name=l56 sig_type=std_logic lab=A}
C {lab_pin.sym} 2040 230 0 0 {name=l57 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 2040 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP0_2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 1 {name=l59 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 220 370 0 0 {name=l60 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 430 0 0 {name=l61 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 220 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 400 0 0 {name=MN0_3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 400 0 1 {name=l63 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 480 370 0 0 {name=l64 sig_type=std_logic lab=A}
C {lab_pin.sym} 480 430 0 0 {name=l65 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 480 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MP0_3
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 1 {name=l67 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 740 370 0 0 {name=l68 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 430 0 0 {name=l69 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 740 400 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 400 0 0 {name=MN0_4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 400 0 1 {name=l71 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1000 370 0 0 {name=l72 sig_type=std_logic lab=A}
C {lab_pin.sym} 1000 430 0 0 {name=l73 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1000 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 400 0 0 {name=MP0_4
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 400 0 1 {name=l75 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1260 370 0 0 {name=l76 sig_type=std_logic lab=A}
C {lab_pin.sym} 1260 430 0 0 {name=l77 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1260 400 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MN0_5
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 400 0 1 {name=l79 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1520 370 0 0 {name=l80 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 430 0 0 {name=l81 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1520 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 400 0 0 {name=MP0_5
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 400 0 1 {name=l83 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1780 370 0 0 {name=l84 sig_type=std_logic lab=A}
C {lab_pin.sym} 1780 430 0 0 {name=l85 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1780 400 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 400 0 0 {name=MN0_6
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 400 0 1 {name=l87 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 2040 370 0 0 {name=l88 sig_type=std_logic lab=A}
C {lab_pin.sym} 2040 430 0 0 {name=l89 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 2040 400 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP0_6
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 1 {name=l91 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 220 570 0 0 {name=l92 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 630 0 0 {name=l93 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 220 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MN0_7
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 600 0 1 {name=l95 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 480 570 0 0 {name=l96 sig_type=std_logic lab=A}
C {lab_pin.sym} 480 630 0 0 {name=l97 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 480 600 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MP0_7
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 1 {name=l99 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 740 570 0 0 {name=l100 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 630 0 0 {name=l101 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 740 600 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 980 600 0 0 {name=RGN0
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 570 0 0 {name=l103 sig_type=std_logic lab=T0}
C {lab_pin.sym} 980 630 0 0 {name=l104 sig_type=std_logic lab=GN0}
T {gate feed, 50 kohm: an on switch no longer loads the inner nodes with its channel} 1020 640 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=RGP0
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 570 0 0 {name=l105 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1240 630 0 0 {name=l106 sig_type=std_logic lab=GP0}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l107 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1500 630 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire load estimates} 1540 640 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1760 600 0 0 {name=CWH0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l109 sig_type=std_logic lab=h0_0}
C {lab_pin.sym} 1760 630 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2020 600 0 0 {name=RS1_0
w=4e-6
l=3.082e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 570 0 0 {name=l111 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 630 0 0 {name=l112 sig_type=std_logic lab=g1_0}
T {bit 1: 2 units of 217.2 ohm} 2060 640 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RS1_1
w=4e-6
l=3.082e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 770 0 0 {name=l113 sig_type=std_logic lab=g1_0}
C {lab_pin.sym} 200 830 0 0 {name=l114 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=RB1_0
w=4e-6
l=1.25e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 770 0 0 {name=l115 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 460 830 0 0 {name=l116 sig_type=std_logic lab=h1_1}
T {bypass 0.54 of the segment with its gates} 500 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RB1_1
w=4e-6
l=1.25e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 770 0 0 {name=l117 sig_type=std_logic lab=h1_1}
C {lab_pin.sym} 720 830 0 0 {name=l118 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 800 0 0 {name=MN1_0
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 800 0 1 {name=l119 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 1000 770 0 0 {name=l120 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1000 830 0 0 {name=l121 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 1000 800 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {bit 1: 4 gate copies, on-resistance scales with the segment} 1020 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 800 0 0 {name=MP1_0
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 800 0 1 {name=l123 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1260 770 0 0 {name=l124 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1260 830 0 0 {name=l125 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 1260 800 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MN1_1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 800 0 1 {name=l127 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 1520 770 0 0 {name=l128 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1520 830 0 0 {name=l129 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 1520 800 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=MP1_1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 800 0 1 {name=l131 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1780 770 0 0 {name=l132 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1780 830 0 0 {name=l133 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 1780 800 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 800 0 0 {name=MN1_2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 800 0 1 {name=l135 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 2040 770 0 0 {name=l136 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2040 830 0 0 {name=l137 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 2040 800 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MP1_2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1000 0 1 {name=l139 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 220 970 0 0 {name=l140 sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 1030 0 0 {name=l141 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 220 1000 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=MN1_3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1000 0 1 {name=l143 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 480 970 0 0 {name=l144 sig_type=std_logic lab=n0}
C {lab_pin.sym} 480 1030 0 0 {name=l145 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 480 1000 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=MP1_3
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1000 0 1 {name=l147 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 740 970 0 0 {name=l148 sig_type=std_logic lab=n0}
C {lab_pin.sym} 740 1030 0 0 {name=l149 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 740 1000 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 980 1000 0 0 {name=RGN1
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 970 0 0 {name=l151 sig_type=std_logic lab=T1}
C {lab_pin.sym} 980 1030 0 0 {name=l152 sig_type=std_logic lab=GN1}
C {sg13g2_pr/rppd.sym} 1240 1000 0 0 {name=RGP1
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 970 0 0 {name=l153 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1240 1030 0 0 {name=l154 sig_type=std_logic lab=GP1}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l155 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1500 1030 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1000 0 0 {name=CWH1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 970 0 0 {name=l157 sig_type=std_logic lab=h1_0}
C {lab_pin.sym} 1760 1030 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2020 1000 0 0 {name=RS2_0
w=4e-6
l=2.786e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 970 0 0 {name=l159 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 1030 0 0 {name=l160 sig_type=std_logic lab=g2_0}
T {bit 2: 4 units of 198.1 ohm} 2060 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RS2_1
w=4e-6
l=2.786e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1170 0 0 {name=l161 sig_type=std_logic lab=g2_0}
C {lab_pin.sym} 200 1230 0 0 {name=l162 sig_type=std_logic lab=g2_1}
C {sg13g2_pr/rppd.sym} 460 1200 0 0 {name=RS2_2
w=4e-6
l=2.786e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1170 0 0 {name=l163 sig_type=std_logic lab=g2_1}
C {lab_pin.sym} 460 1230 0 0 {name=l164 sig_type=std_logic lab=g2_2}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RS2_3
w=4e-6
l=2.786e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1170 0 0 {name=l165 sig_type=std_logic lab=g2_2}
C {lab_pin.sym} 720 1230 0 0 {name=l166 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=RB2_0
w=4e-6
l=1.091e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 1170 0 0 {name=l167 sig_type=std_logic lab=h2_0}
C {lab_pin.sym} 980 1230 0 0 {name=l168 sig_type=std_logic lab=h2_1}
T {bypass 0.54 of the segment with its gates} 1020 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 1200 0 0 {name=RB2_1
w=4e-6
l=1.091e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1170 0 0 {name=l169 sig_type=std_logic lab=h2_1}
C {lab_pin.sym} 1240 1230 0 0 {name=l170 sig_type=std_logic lab=h2_2}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RB2_2
w=4e-6
l=1.091e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1170 0 0 {name=l171 sig_type=std_logic lab=h2_2}
C {lab_pin.sym} 1500 1230 0 0 {name=l172 sig_type=std_logic lab=h2_3}
C {sg13g2_pr/rppd.sym} 1760 1200 0 0 {name=RB2_3
w=4e-6
l=1.091e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 1170 0 0 {name=l173 sig_type=std_logic lab=h2_3}
C {lab_pin.sym} 1760 1230 0 0 {name=l174 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1200 0 0 {name=MN2_0
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 1200 0 1 {name=l175 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2040 1170 0 0 {name=l176 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2040 1230 0 0 {name=l177 sig_type=std_logic lab=h2_0}
C {lab_pin.sym} 2040 1200 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {bit 2: 2 gate copies, on-resistance scales with the segment} 2060 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MP2_0
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1400 0 1 {name=l179 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 220 1370 0 0 {name=l180 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 1430 0 0 {name=l181 sig_type=std_logic lab=h2_0}
C {lab_pin.sym} 220 1400 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1400 0 0 {name=MN2_1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1400 0 1 {name=l183 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 480 1370 0 0 {name=l184 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 1430 0 0 {name=l185 sig_type=std_logic lab=h2_0}
C {lab_pin.sym} 480 1400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1400 0 0 {name=MP2_1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1400 0 1 {name=l187 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 740 1370 0 0 {name=l188 sig_type=std_logic lab=n1}
C {lab_pin.sym} 740 1430 0 0 {name=l189 sig_type=std_logic lab=h2_0}
C {lab_pin.sym} 740 1400 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 980 1400 0 0 {name=RGN2
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 1370 0 0 {name=l191 sig_type=std_logic lab=T2}
C {lab_pin.sym} 980 1430 0 0 {name=l192 sig_type=std_logic lab=GN2}
C {sg13g2_pr/rppd.sym} 1240 1400 0 0 {name=RGP2
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1370 0 0 {name=l193 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1240 1430 0 0 {name=l194 sig_type=std_logic lab=GP2}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l195 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1500 1430 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1400 0 0 {name=CWH2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 1370 0 0 {name=l197 sig_type=std_logic lab=h2_0}
C {lab_pin.sym} 1760 1430 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2020 1400 0 0 {name=RS3_0
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 1370 0 0 {name=l199 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2020 1430 0 0 {name=l200 sig_type=std_logic lab=g3_0}
T {bit 3: 8 units of 185.8 ohm} 2060 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RS3_1
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1570 0 0 {name=l201 sig_type=std_logic lab=g3_0}
C {lab_pin.sym} 200 1630 0 0 {name=l202 sig_type=std_logic lab=g3_1}
C {sg13g2_pr/rppd.sym} 460 1600 0 0 {name=RS3_2
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1570 0 0 {name=l203 sig_type=std_logic lab=g3_1}
C {lab_pin.sym} 460 1630 0 0 {name=l204 sig_type=std_logic lab=g3_2}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=RS3_3
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1570 0 0 {name=l205 sig_type=std_logic lab=g3_2}
C {lab_pin.sym} 720 1630 0 0 {name=l206 sig_type=std_logic lab=g3_3}
C {sg13g2_pr/rppd.sym} 980 1600 0 0 {name=RS3_4
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 1570 0 0 {name=l207 sig_type=std_logic lab=g3_3}
C {lab_pin.sym} 980 1630 0 0 {name=l208 sig_type=std_logic lab=g3_4}
C {sg13g2_pr/rppd.sym} 1240 1600 0 0 {name=RS3_5
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1570 0 0 {name=l209 sig_type=std_logic lab=g3_4}
C {lab_pin.sym} 1240 1630 0 0 {name=l210 sig_type=std_logic lab=g3_5}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=RS3_6
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1570 0 0 {name=l211 sig_type=std_logic lab=g3_5}
C {lab_pin.sym} 1500 1630 0 0 {name=l212 sig_type=std_logic lab=g3_6}
C {sg13g2_pr/rppd.sym} 1760 1600 0 0 {name=RS3_7
w=4e-6
l=2.598e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 1570 0 0 {name=l213 sig_type=std_logic lab=g3_6}
C {lab_pin.sym} 1760 1630 0 0 {name=l214 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 2020 1600 0 0 {name=RB3_0
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 1570 0 0 {name=l215 sig_type=std_logic lab=h3_0}
C {lab_pin.sym} 2020 1630 0 0 {name=l216 sig_type=std_logic lab=h3_1}
T {bypass 0.54 of the segment with its gates} 2060 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RB3_1
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1770 0 0 {name=l217 sig_type=std_logic lab=h3_1}
C {lab_pin.sym} 200 1830 0 0 {name=l218 sig_type=std_logic lab=h3_2}
C {sg13g2_pr/rppd.sym} 460 1800 0 0 {name=RB3_2
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1770 0 0 {name=l219 sig_type=std_logic lab=h3_2}
C {lab_pin.sym} 460 1830 0 0 {name=l220 sig_type=std_logic lab=h3_3}
C {sg13g2_pr/rppd.sym} 720 1800 0 0 {name=RB3_3
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1770 0 0 {name=l221 sig_type=std_logic lab=h3_3}
C {lab_pin.sym} 720 1830 0 0 {name=l222 sig_type=std_logic lab=h3_4}
C {sg13g2_pr/rppd.sym} 980 1800 0 0 {name=RB3_4
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 1770 0 0 {name=l223 sig_type=std_logic lab=h3_4}
C {lab_pin.sym} 980 1830 0 0 {name=l224 sig_type=std_logic lab=h3_5}
C {sg13g2_pr/rppd.sym} 1240 1800 0 0 {name=RB3_5
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1770 0 0 {name=l225 sig_type=std_logic lab=h3_5}
C {lab_pin.sym} 1240 1830 0 0 {name=l226 sig_type=std_logic lab=h3_6}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RB3_6
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1770 0 0 {name=l227 sig_type=std_logic lab=h3_6}
C {lab_pin.sym} 1500 1830 0 0 {name=l228 sig_type=std_logic lab=h3_7}
C {sg13g2_pr/rppd.sym} 1760 1800 0 0 {name=RB3_7
w=4e-6
l=0.9902e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 1770 0 0 {name=l229 sig_type=std_logic lab=h3_7}
C {lab_pin.sym} 1760 1830 0 0 {name=l230 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1800 0 0 {name=MN3_0
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 1800 0 1 {name=l231 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2040 1770 0 0 {name=l232 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2040 1830 0 0 {name=l233 sig_type=std_logic lab=h3_0}
C {lab_pin.sym} 2040 1800 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {bit 3: 1 gate copies, on-resistance scales with the segment} 2060 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2000 0 0 {name=MP3_0
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 2000 0 1 {name=l235 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 220 1970 0 0 {name=l236 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 2030 0 0 {name=l237 sig_type=std_logic lab=h3_0}
C {lab_pin.sym} 220 2000 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 460 2000 0 0 {name=RGN3
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1970 0 0 {name=l239 sig_type=std_logic lab=T3}
C {lab_pin.sym} 460 2030 0 0 {name=l240 sig_type=std_logic lab=GN3}
C {sg13g2_pr/rppd.sym} 720 2000 0 0 {name=RGP3
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1970 0 0 {name=l241 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 720 2030 0 0 {name=l242 sig_type=std_logic lab=GP3}
C {sg13g2_pr/cap_cpara.sym} 980 2000 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 1970 0 0 {name=l243 sig_type=std_logic lab=n3}
C {lab_pin.sym} 980 2030 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 2000 0 0 {name=CWH3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1970 0 0 {name=l245 sig_type=std_logic lab=h3_0}
C {lab_pin.sym} 1240 2030 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l247 sig_type=std_logic lab=A}
C {lab_pin.sym} 1500 2030 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 2000 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1760 1970 0 0 {name=l249 sig_type=std_logic lab=B}
C {lab_pin.sym} 1760 2030 0 0 {name=l250 sig_type=std_logic lab=VSS}
