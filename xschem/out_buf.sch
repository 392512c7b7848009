v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer, class-AB follower and 1/G divider} -200 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode, 20 uA sunk by the bias block} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MP1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 480 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=ng}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {50 uA into the PMOS level shifter} 500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 740 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {20 uA into the NMOS reference} 760 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MNB
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 0 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS reference diode} 1020 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MN2
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 0 0 1 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 -30 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1260 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {50 uA out of the NMOS level shifter} 1280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=ML1
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 0 0 1 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=ng}
T {PMOS level shifter, own well, small gate load on O1} 1540 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=ML2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 0 0 1 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1780 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 30 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {NMOS level shifter} 1800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MO1
l=0.45u
w=60u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 0 0 1 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2040 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 30 0 0 {name=l31 sig_type=std_logic lab=fol}
C {lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {push device, about 0.2 mA idle, wide for its body effect} 2060 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MO2
l=0.45u
w=80u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 170 0 0 {name=l34 sig_type=std_logic lab=fol}
C {lab_pin.sym} 220 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l36 sig_type=std_logic lab=fol}
T {pull device, own well} 240 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=RT
w=2e-6
l=2.015e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 170 0 0 {name=l37 sig_type=std_logic lab=fol}
C {lab_pin.sym} 460 230 0 0 {name=l38 sig_type=std_logic lab=OUT}
T {divider top, 296 ohm: 0.05 dB above 1/G with the foot's 300 ohm, which puts ff_hot's peak gain after trim mid-way in the row over supply and temperature; the pin's 2 pF sees it with the foot} 500 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RB
w=2e-6
l=2.050e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 170 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 720 230 0 0 {name=l40 sig_type=std_logic lab=foot}
T {divider foot, 300 ohm: with the top and the follower gain the pin sits near 1/G of O1 at f0 (G = 3)} 760 240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 980 200 0 0 {name=CF0
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l41 sig_type=std_logic lab=foot}
C {lab_pin.sym} 980 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {foot low-pass, 10 pF in two plates, corner near 22 MHz} 1020 240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 200 0 0 {name=CF1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l43 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1240 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CWF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l45 sig_type=std_logic lab=fol}
C {lab_pin.sym} 1500 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {wire load estimates} 1540 240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=CWO model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1760 230 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 200 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l49 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2020 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
