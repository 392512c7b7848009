v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirrors} -200 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IB1}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=IB2}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MCI
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {stacked diode sets the cascode gate} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MI
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 -30 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {long mirror device for low mismatch} 500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MC1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 740 -30 0 0 {name=l15 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 740 30 0 0 {name=l16 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 740 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {cascode, raises output resistance} 760 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MO1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 0 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MC2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1260 -30 0 0 {name=l23 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1260 30 0 0 {name=l24 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1260 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MO2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1520 30 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CB
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1760 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {filters mirror gate against coupled noise} 1800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2020 0 0 0 {name=CWI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l32 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2020 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {wire load estimates} 2060 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l34 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 200 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l36 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 460 230 0 0 {name=l37 sig_type=std_logic lab=VSS}
