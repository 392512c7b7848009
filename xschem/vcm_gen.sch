v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode reference} -200 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IBV}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VCM}
T {VCM is the Vgs of an NMOS diode carrying the servo-scaled 20 uA of IB4, so it stays put as VDD moves and climbs with temperature as the cores' window does} -200 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPV1
l=4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBV}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IBV}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode for the 20 uA sink} 30 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPV2
l=4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=IBV}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {4 um long, so its current moves little with VDD} 330 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPV
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=IBV}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {holds Vsg against supply ripple} 640 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNV
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 400 0 1 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 430 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {diode 2/2 um: at this density Vgs is about 1.24 V at tt in the filter and rises about 1.3 mV/K, which centres f0's drift after trim with IN at VCM (design/vcm_scan.py); the servo's current holds it over the RC corners} 40 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CD
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 430 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {decoupling, 2 pF, filters the resistor noise above 1.2 MHz and settles in under 1 us} 340 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {wire load estimate} 640 440 0 0 0.18 0.18 {}
