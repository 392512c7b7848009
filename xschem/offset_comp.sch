v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CFOA offset compensation} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VP}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=VNR}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VCP}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=VCN}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=VINT}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=VCTL}
T {Averaging} -300 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RAP
w=0.5u
l=96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VPF}
T {50 kohm, light load on the replica} 30 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RAN
w=0.5u
l=96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=VNRF}
T {matched to RAP} 330 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CAP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {0.5 pF, 6 MHz average} 630 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CAN
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=VNRF}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to CAP} 930 40 0 0 0.18 0.18 {}
T {Error amplifier} -300 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MEA1A
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=np}
C {lab_pin.sym} -20 260 0 1 {name=l10 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=nt}
C {lab_pin.sym} 20 260 0 0 {name=l12 sig_type=std_logic lab=nt}
T {common-centroid quad, A half} 30 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MEA2A
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 290 0 0 {name=l13 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 280 260 0 1 {name=l14 sig_type=std_logic lab=VNRF}
C {lab_pin.sym} 320 230 0 0 {name=l15 sig_type=std_logic lab=nt}
C {lab_pin.sym} 320 260 0 0 {name=l16 sig_type=std_logic lab=nt}
T {common-centroid quad, A half} 330 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MEA2B
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 290 0 0 {name=l17 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 580 260 0 1 {name=l18 sig_type=std_logic lab=VNRF}
C {lab_pin.sym} 620 230 0 0 {name=l19 sig_type=std_logic lab=nt}
C {lab_pin.sym} 620 260 0 0 {name=l20 sig_type=std_logic lab=nt}
T {common-centroid quad, B half} 630 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MEA1B
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 290 0 0 {name=l21 sig_type=std_logic lab=np}
C {lab_pin.sym} 880 260 0 1 {name=l22 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 920 230 0 0 {name=l23 sig_type=std_logic lab=nt}
C {lab_pin.sym} 920 260 0 0 {name=l24 sig_type=std_logic lab=nt}
T {common-centroid quad, B half} 930 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MET
l=1u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 290 0 0 {name=l25 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 260 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {40 uA tail sets the loop gain and the slew} 1230 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MML1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 0 {name=l29 sig_type=std_logic lab=np}
C {lab_pin.sym} 1480 260 0 1 {name=l30 sig_type=std_logic lab=np}
C {lab_pin.sym} 1520 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {mirror load, large area for low mismatch at the overdrive that VINT allows} 1530 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=MML2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 0 {name=l33 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1780 260 0 1 {name=l34 sig_type=std_logic lab=np}
C {lab_pin.sym} 1820 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {mirror load, matched to MML1} 1830 300 0 0 0.18 0.18 {}
T {Loop capacitor} -300 500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CL1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {2 pF to VSS} 30 560 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=CL2
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 490 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 550 0 0 {name=l40 sig_type=std_logic lab=VINT}
T {2 pF to VDD, so VINT starts at mid-supply} 330 560 0 0 0.18 0.18 {}
T {Subtractors} -300 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MQT
l=1u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l41 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 780 0 1 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 750 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {40 uA steering range} 30 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 780 0 0 {name=MQ1
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 810 0 0 {name=l45 sig_type=std_logic lab=nk}
C {lab_pin.sym} 280 780 0 1 {name=l46 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 320 750 0 0 {name=l47 sig_type=std_logic lab=nq}
C {lab_pin.sym} 320 780 0 0 {name=l48 sig_type=std_logic lab=nq}
T {reference side} 330 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MQ2
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 810 0 0 {name=l49 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 780 0 1 {name=l50 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 620 750 0 0 {name=l51 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 780 0 0 {name=l52 sig_type=std_logic lab=nq}
T {loop side, driven from VINT} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=MDN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 0 {name=l53 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 880 780 0 1 {name=l54 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 920 810 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 780 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches MSN in the CFOA} 930 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MK1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 750 0 0 {name=l57 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1180 780 0 1 {name=l58 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1220 810 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 780 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {turns the reference current} 1230 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MK2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 750 0 0 {name=l61 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1480 780 0 1 {name=l62 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1520 810 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {into the PMOS diode} 1530 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=MDP
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 810 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1780 780 0 1 {name=l66 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 750 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 780 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matches MSP in the CFOA} 1830 820 0 0 0.18 0.18 {}
