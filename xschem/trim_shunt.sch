v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shunt trim bank} -200 -400 0 0 0.6 0.6 {}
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
l=8.892e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 230 0 0 {name=l34 sig_type=std_logic lab=B}
T {fixed part, 594 ohm} 240 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=R0
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 170 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 230 0 0 {name=l36 sig_type=std_logic lab=s0_0}
T {one branch, 11.49 kohm with its gate; bit k repeats it 2^k times} 500 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN0
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 1 {name=l37 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 740 170 0 0 {name=l38 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 740 230 0 0 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {gate at the x2 end, where U2 holds the node at VCM} 760 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 200 0 0 {name=MP0
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 200 0 1 {name=l41 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1000 170 0 0 {name=l42 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 1000 230 0 0 {name=l43 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=RGN0
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 170 0 0 {name=l45 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1240 230 0 0 {name=l46 sig_type=std_logic lab=GN0}
T {gate feed, 50 kohm: Rn2 is large, so charge at x2 turns U2's input current} 1280 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RGP0
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 170 0 0 {name=l47 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1500 230 0 0 {name=l48 sig_type=std_logic lab=GP0}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=R1
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 170 0 0 {name=l49 sig_type=std_logic lab=A}
C {lab_pin.sym} 1760 230 0 0 {name=l50 sig_type=std_logic lab=s1_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 200 0 0 {name=MN1
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 200 0 1 {name=l51 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 2040 170 0 0 {name=l52 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 2040 230 0 0 {name=l53 sig_type=std_logic lab=B}
C {lab_pin.sym} 2040 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP1
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 1 {name=l55 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 220 370 0 0 {name=l56 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 220 430 0 0 {name=l57 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=R2
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 370 0 0 {name=l59 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 430 0 0 {name=l60 sig_type=std_logic lab=s1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MN2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 1 {name=l61 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 740 370 0 0 {name=l62 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 740 430 0 0 {name=l63 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 400 0 0 {name=MP2
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 400 0 1 {name=l65 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1000 370 0 0 {name=l66 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 1000 430 0 0 {name=l67 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RGN1
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 370 0 0 {name=l69 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1240 430 0 0 {name=l70 sig_type=std_logic lab=GN1}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RGP1
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 370 0 0 {name=l71 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1500 430 0 0 {name=l72 sig_type=std_logic lab=GP1}
C {sg13g2_pr/rppd.sym} 1760 400 0 0 {name=R3
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 370 0 0 {name=l73 sig_type=std_logic lab=A}
C {lab_pin.sym} 1760 430 0 0 {name=l74 sig_type=std_logic lab=s2_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 400 0 0 {name=MN3
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 400 0 1 {name=l75 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2040 370 0 0 {name=l76 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 2040 430 0 0 {name=l77 sig_type=std_logic lab=B}
C {lab_pin.sym} 2040 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP3
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 1 {name=l79 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 220 570 0 0 {name=l80 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 220 630 0 0 {name=l81 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 600 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 460 600 0 0 {name=R4
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 570 0 0 {name=l83 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 630 0 0 {name=l84 sig_type=std_logic lab=s2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MN4
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 1 {name=l85 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 740 570 0 0 {name=l86 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 740 630 0 0 {name=l87 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 600 0 0 {name=MP4
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 600 0 1 {name=l89 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 1000 570 0 0 {name=l90 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 1000 630 0 0 {name=l91 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=R5
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 570 0 0 {name=l93 sig_type=std_logic lab=A}
C {lab_pin.sym} 1240 630 0 0 {name=l94 sig_type=std_logic lab=s2_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MN5
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 600 0 1 {name=l95 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 1520 570 0 0 {name=l96 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 1520 630 0 0 {name=l97 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 600 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 600 0 0 {name=MP5
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 600 0 1 {name=l99 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 1780 570 0 0 {name=l100 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 1780 630 0 0 {name=l101 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 600 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2020 600 0 0 {name=R6
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 570 0 0 {name=l103 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 630 0 0 {name=l104 sig_type=std_logic lab=s2_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MN6
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 800 0 1 {name=l105 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 220 770 0 0 {name=l106 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 220 830 0 0 {name=l107 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=MP6
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 800 0 1 {name=l109 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 480 770 0 0 {name=l110 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 480 830 0 0 {name=l111 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 800 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RGN2
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 770 0 0 {name=l113 sig_type=std_logic lab=T2}
C {lab_pin.sym} 720 830 0 0 {name=l114 sig_type=std_logic lab=GN2}
C {sg13g2_pr/rppd.sym} 980 800 0 0 {name=RGP2
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 770 0 0 {name=l115 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 980 830 0 0 {name=l116 sig_type=std_logic lab=GP2}
C {sg13g2_pr/rppd.sym} 1240 800 0 0 {name=R7
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 770 0 0 {name=l117 sig_type=std_logic lab=A}
C {lab_pin.sym} 1240 830 0 0 {name=l118 sig_type=std_logic lab=s3_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MN7
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 800 0 1 {name=l119 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1520 770 0 0 {name=l120 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} 1520 830 0 0 {name=l121 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 800 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=MP7
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 800 0 1 {name=l123 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1780 770 0 0 {name=l124 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} 1780 830 0 0 {name=l125 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 800 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2020 800 0 0 {name=R8
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 770 0 0 {name=l127 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 830 0 0 {name=l128 sig_type=std_logic lab=s3_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MN8
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1000 0 1 {name=l129 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 220 970 0 0 {name=l130 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 220 1030 0 0 {name=l131 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1000 0 0 {name=MP8
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1000 0 1 {name=l133 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 480 970 0 0 {name=l134 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 480 1030 0 0 {name=l135 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 1000 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 720 1000 0 0 {name=R9
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 970 0 0 {name=l137 sig_type=std_logic lab=A}
C {lab_pin.sym} 720 1030 0 0 {name=l138 sig_type=std_logic lab=s3_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=MN9
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 1000 0 1 {name=l139 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1000 970 0 0 {name=l140 sig_type=std_logic lab=s3_2}
C {lab_pin.sym} 1000 1030 0 0 {name=l141 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 1000 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=MP9
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1000 0 1 {name=l143 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1260 970 0 0 {name=l144 sig_type=std_logic lab=s3_2}
C {lab_pin.sym} 1260 1030 0 0 {name=l145 sig_type=std_logic lab=B}
C {lab_pin.sym} 1260 1000 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R10
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 970 0 0 {name=l147 sig_type=std_logic lab=A}
C {lab_pin.sym} 1500 1030 0 0 {name=l148 sig_type=std_logic lab=s3_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1000 0 0 {name=MN10
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1000 0 1 {name=l149 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1780 970 0 0 {name=l150 sig_type=std_logic lab=s3_3}
C {lab_pin.sym} 1780 1030 0 0 {name=l151 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 1000 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1000 0 0 {name=MP10
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2000 1000 0 1 {name=l153 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 2040 970 0 0 {name=l154 sig_type=std_logic lab=s3_3}
C {lab_pin.sym} 2040 1030 0 0 {name=l155 sig_type=std_logic lab=B}
C {lab_pin.sym} 2040 1000 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R11
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1170 0 0 {name=l157 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 1230 0 0 {name=l158 sig_type=std_logic lab=s3_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1200 0 0 {name=MN11
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1200 0 1 {name=l159 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 480 1170 0 0 {name=l160 sig_type=std_logic lab=s3_4}
C {lab_pin.sym} 480 1230 0 0 {name=l161 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 1200 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1200 0 0 {name=MP11
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1200 0 1 {name=l163 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 740 1170 0 0 {name=l164 sig_type=std_logic lab=s3_4}
C {lab_pin.sym} 740 1230 0 0 {name=l165 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 1200 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=R12
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 1170 0 0 {name=l167 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 1230 0 0 {name=l168 sig_type=std_logic lab=s3_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1200 0 0 {name=MN12
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1200 0 1 {name=l169 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1260 1170 0 0 {name=l170 sig_type=std_logic lab=s3_5}
C {lab_pin.sym} 1260 1230 0 0 {name=l171 sig_type=std_logic lab=B}
C {lab_pin.sym} 1260 1200 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MP12
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1200 0 1 {name=l173 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1520 1170 0 0 {name=l174 sig_type=std_logic lab=s3_5}
C {lab_pin.sym} 1520 1230 0 0 {name=l175 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 1200 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1760 1200 0 0 {name=R13
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 1170 0 0 {name=l177 sig_type=std_logic lab=A}
C {lab_pin.sym} 1760 1230 0 0 {name=l178 sig_type=std_logic lab=s3_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1200 0 0 {name=MN13
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 1200 0 1 {name=l179 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2040 1170 0 0 {name=l180 sig_type=std_logic lab=s3_6}
C {lab_pin.sym} 2040 1230 0 0 {name=l181 sig_type=std_logic lab=B}
C {lab_pin.sym} 2040 1200 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MP13
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1400 0 1 {name=l183 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 220 1370 0 0 {name=l184 sig_type=std_logic lab=s3_6}
C {lab_pin.sym} 220 1430 0 0 {name=l185 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 1400 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 460 1400 0 0 {name=R14
w=1e-6
l=44.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1370 0 0 {name=l187 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 1430 0 0 {name=l188 sig_type=std_logic lab=s3_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MN14
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1400 0 1 {name=l189 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 740 1370 0 0 {name=l190 sig_type=std_logic lab=s3_7}
C {lab_pin.sym} 740 1430 0 0 {name=l191 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 1400 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1400 0 0 {name=MP14
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 1400 0 1 {name=l193 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1000 1370 0 0 {name=l194 sig_type=std_logic lab=s3_7}
C {lab_pin.sym} 1000 1430 0 0 {name=l195 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 1400 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1240 1400 0 0 {name=RGN3
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1370 0 0 {name=l197 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1240 1430 0 0 {name=l198 sig_type=std_logic lab=GN3}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RGP3
w=0.5e-6
l=98.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1370 0 0 {name=l199 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1500 1430 0 0 {name=l200 sig_type=std_logic lab=GP3}
C {sg13g2_pr/cap_cpara.sym} 1760 1400 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 1370 0 0 {name=l201 sig_type=std_logic lab=A}
C {lab_pin.sym} 1760 1430 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {wire load estimates} 1800 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2020 1400 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l203 sig_type=std_logic lab=B}
C {lab_pin.sym} 2020 1430 0 0 {name=l204 sig_type=std_logic lab=VSS}
