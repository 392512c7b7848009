v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CFOA offset compensation} -400 -600 0 0 0.6 0.6 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=VP}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=VNR}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=VCP}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=VCN}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=VINT}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=VCTL}
T {Averaging} -300 240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RAP
w=0.5u
l=16u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=VP}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=VPF}
T {light load on Y} 30 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RAN
w=0.5u
l=16u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 270 0 0 {name=l3 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 300 330 0 0 {name=l4 sig_type=std_logic lab=VNRF}
T {matched to RAP} 330 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CAP
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 270 0 0 {name=l5 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 600 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {with the pair's gates, a pole near 28 MHz} 630 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CAN
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 270 0 0 {name=l7 sig_type=std_logic lab=VNRF}
C {lab_pin.sym} 900 330 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to CAP} 930 340 0 0 0.18 0.18 {}
T {Error amplifier} -300 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MEA1A
l=3u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l9 sig_type=std_logic lab=nt}
C {lab_pin.sym} -20 600 0 1 {name=l10 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 20 630 0 0 {name=l11 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 600 0 0 {name=l12 sig_type=std_logic lab=nt}
T {common-centroid quad, A half} 30 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MEA2A
l=3u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l13 sig_type=std_logic lab=nt}
C {lab_pin.sym} 280 600 0 1 {name=l14 sig_type=std_logic lab=VNRF}
C {lab_pin.sym} 320 630 0 0 {name=l15 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 320 600 0 0 {name=l16 sig_type=std_logic lab=nt}
T {common-centroid quad, A half} 330 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MEA2B
l=3u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l17 sig_type=std_logic lab=nt}
C {lab_pin.sym} 580 600 0 1 {name=l18 sig_type=std_logic lab=VNRF}
C {lab_pin.sym} 620 630 0 0 {name=l19 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 620 600 0 0 {name=l20 sig_type=std_logic lab=nt}
T {common-centroid quad, B half} 630 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MEA1B
l=3u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l21 sig_type=std_logic lab=nt}
C {lab_pin.sym} 880 600 0 1 {name=l22 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 920 630 0 0 {name=l23 sig_type=std_logic lab=np}
C {lab_pin.sym} 920 600 0 0 {name=l24 sig_type=std_logic lab=nt}
T {common-centroid quad, B half} 930 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MET
l=1u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 630 0 0 {name=l27 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1220 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {40 uA tail sets the loop gain and the slew} 1230 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MML1
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l29 sig_type=std_logic lab=np}
C {lab_pin.sym} 1480 600 0 1 {name=l30 sig_type=std_logic lab=np}
C {lab_pin.sym} 1520 630 0 0 {name=l31 sig_type=std_logic lab=ml1}
C {lab_pin.sym} 1520 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {mirror load} 1530 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MML2
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l33 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1780 600 0 1 {name=l34 sig_type=std_logic lab=np}
C {lab_pin.sym} 1820 630 0 0 {name=l35 sig_type=std_logic lab=ml2}
C {lab_pin.sym} 1820 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to MML1} 1830 640 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RML1
w=2u
l=76u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 570 0 0 {name=l37 sig_type=std_logic lab=ml1}
C {lab_pin.sym} 2100 630 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {degeneration, wide for matching} 2130 640 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RML2
w=2u
l=76u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 570 0 0 {name=l39 sig_type=std_logic lab=ml2}
C {lab_pin.sym} 2400 630 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matched to RML1} 2430 640 0 0 0.18 0.18 {}
T {Loop capacitor} -300 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CL1
model=cap_cmim
w=33u
l=33u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1070 0 0 {name=l41 sig_type=std_logic lab=vlc}
C {lab_pin.sym} 0 1130 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1.7 pF to VSS} 30 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CL2
model=cap_cmim
w=33u
l=33u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 1070 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1130 0 0 {name=l44 sig_type=std_logic lab=vlc}
T {1.7 pF to VDD, so VINT starts at mid-supply} 330 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=RLZ
w=1u
l=38.66u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1070 0 0 {name=l101 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 600 1130 0 0 {name=l102 sig_type=std_logic lab=vlc}
T {zero of the loop near 2 MHz, phase margin of U1} 630 1140 0 0 0.18 0.18 {}
T {Subtractors} -300 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MQT
l=1u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 1 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1430 0 0 {name=l47 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 1400 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {40 uA steering range} 30 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MQ1
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1370 0 0 {name=l49 sig_type=std_logic lab=nq}
C {lab_pin.sym} 280 1400 0 1 {name=l50 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 320 1430 0 0 {name=l51 sig_type=std_logic lab=nk}
C {lab_pin.sym} 320 1400 0 0 {name=l52 sig_type=std_logic lab=nq}
T {reference side} 330 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=MQ2
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 0 {name=l53 sig_type=std_logic lab=nq}
C {lab_pin.sym} 580 1400 0 1 {name=l54 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 620 1430 0 0 {name=l55 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 1400 0 0 {name=l56 sig_type=std_logic lab=nq}
T {loop side, driven from VINT} 630 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MDN
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1370 0 0 {name=l57 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 880 1400 0 1 {name=l58 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 920 1430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit that MSN copies, the density of the NMOS sinks} 930 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MK1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l61 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1180 1400 0 1 {name=l62 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1220 1430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {turns the reference current} 1230 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MK2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1370 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1480 1400 0 1 {name=l66 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1520 1430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {into the PMOS diode} 1530 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1400 0 0 {name=MDP
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1370 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1400 0 1 {name=l70 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 1430 0 0 {name=l71 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 1400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {unit that MSP copies} 1830 1440 0 0 0.18 0.18 {}
