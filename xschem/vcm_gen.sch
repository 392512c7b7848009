v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode reference} -200 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VCM}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RT0
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=t0}
T {11 of 20 equal units give 0.45 VDD} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RT1
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -30 0 0 {name=l6 sig_type=std_logic lab=t0}
C {lab_pin.sym} 460 30 0 0 {name=l7 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RT2
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 -30 0 0 {name=l8 sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 30 0 0 {name=l9 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=RT3
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 -30 0 0 {name=l10 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=RT4
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -30 0 0 {name=l12 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1240 30 0 0 {name=l13 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RT5
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -30 0 0 {name=l14 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1500 30 0 0 {name=l15 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=RT6
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 -30 0 0 {name=l16 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1760 30 0 0 {name=l17 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=RT7
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 -30 0 0 {name=l18 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=t7}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RT8
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 0 {name=l20 sig_type=std_logic lab=t7}
C {lab_pin.sym} 200 230 0 0 {name=l21 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=RT9
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 170 0 0 {name=l22 sig_type=std_logic lab=t8}
C {lab_pin.sym} 460 230 0 0 {name=l23 sig_type=std_logic lab=t9}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RT10
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 170 0 0 {name=l24 sig_type=std_logic lab=t9}
C {lab_pin.sym} 720 230 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=RB0
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 170 0 0 {name=l26 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 980 230 0 0 {name=l27 sig_type=std_logic lab=b0}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=RB1
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 170 0 0 {name=l28 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1240 230 0 0 {name=l29 sig_type=std_logic lab=b1}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RB2
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 170 0 0 {name=l30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1500 230 0 0 {name=l31 sig_type=std_logic lab=b2}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=RB3
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 170 0 0 {name=l32 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1760 230 0 0 {name=l33 sig_type=std_logic lab=b3}
C {sg13g2_pr/rppd.sym} 2020 200 0 0 {name=RB4
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 170 0 0 {name=l34 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2020 230 0 0 {name=l35 sig_type=std_logic lab=b4}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RB5
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 370 0 0 {name=l36 sig_type=std_logic lab=b4}
C {lab_pin.sym} 200 430 0 0 {name=l37 sig_type=std_logic lab=b5}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=RB6
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 370 0 0 {name=l38 sig_type=std_logic lab=b5}
C {lab_pin.sym} 460 430 0 0 {name=l39 sig_type=std_logic lab=b6}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RB7
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 370 0 0 {name=l40 sig_type=std_logic lab=b6}
C {lab_pin.sym} 720 430 0 0 {name=l41 sig_type=std_logic lab=b7}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=RB8
w=1e-6
l=6.734e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 370 0 0 {name=l42 sig_type=std_logic lab=b7}
C {lab_pin.sym} 980 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 400 0 0 {name=CD
model=cap_cmim
w=44.67e-6
l=44.67e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 370 0 0 {name=l44 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1240 430 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {decoupling, time constant well under 0.1 us} 1280 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CW model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1500 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {wire load estimate} 1540 440 0 0 0.18 0.18 {}
