v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CFOA, class-AB translinear buffer, push-pull Z mirrors, class-AB output} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=X}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=Z}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=O}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=VNR}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=VCP}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=VCN}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=VBN}
T {Bias} -300 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode, 20 uA} 30 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RFP
w=0.5u
l=190u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=VBP}
T {100 kohm, keeps reference noise off the sources} 330 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CFP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1 pF, 1.6 MHz with RFP} 630 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPN
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {20 uA into the NMOS reference} 930 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MND
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS reference, length of its sinks} 1230 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RFN
w=0.5u
l=190u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1500 30 0 0 {name=l18 sig_type=std_logic lab=VBNF}
T {100 kohm} 1530 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CFN
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 pF, 1.6 MHz with RFN} 1830 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RBP
w=0.5u
l=84u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 30 0 0 {name=l22 sig_type=std_logic lab=nbp}
T {45 kohm, PZ near the drain voltage of MPI} 2130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MBP2
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 30 0 0 {name=l23 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2380 0 0 1 {name=l24 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 2420 0 0 0 {name=l26 sig_type=std_logic lab=nbp}
T {density of MPC} 2430 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MBP3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 0 0 {name=l27 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2680 0 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2720 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {20 uA through the PMOS cascode bias} 2730 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CBP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3000 -30 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3000 30 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {0.5 pF, holds the cascode gates at 70 MHz} 3030 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MBN1
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3320 30 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3280 0 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3320 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {20 uA into the NMOS cascode bias} 3330 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MBN2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3580 0 0 1 {name=l38 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3620 30 0 0 {name=l39 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 3620 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {density of MNC} 3630 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3900 0 0 0 {name=RBN
w=0.5u
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3900 -30 0 0 {name=l41 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 3900 30 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {37 kohm, NZ near the drain voltage of MNI} 3930 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=CBN
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 4200 -30 0 0 {name=l43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 4200 30 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {0.5 pF, holds the cascode gates at 70 MHz} 4230 40 0 0 0.18 0.18 {}
T {Steering} -300 240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RCP
w=0.5u
l=94u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 230 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 0 290 0 0 {name=l46 sig_type=std_logic lab=VCPF}
T {50 kohm} 30 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=CCP
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 230 0 0 {name=l47 sig_type=std_logic lab=VCPF}
C {lab_pin.sym} 300 290 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {0.2 pF, 16 MHz, filters the offset loop noise} 330 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MSP
l=1u
w=24u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 290 0 0 {name=l49 sig_type=std_logic lab=AP}
C {lab_pin.sym} 580 260 0 1 {name=l50 sig_type=std_logic lab=VCPF}
C {lab_pin.sym} 620 230 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {Icp steering, three copies of the VCP diode, 0 to 120 uA} 630 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=RCN
w=0.5u
l=94u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 230 0 0 {name=l53 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 900 290 0 0 {name=l54 sig_type=std_logic lab=VCNF}
T {50 kohm} 930 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CCN
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 230 0 0 {name=l55 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1200 290 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {0.2 pF} 1230 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MSN
l=1u
w=12u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 0 {name=l57 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1480 260 0 1 {name=l58 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1520 290 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Icn steering, three copies of the VCN diode, 0 to 120 uA} 1530 300 0 0 0.18 0.18 {}
T {Input buffer} -300 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MCSP
l=1u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l61 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 520 0 1 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 490 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {Icp base, 80 uA} 30 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MLSP
l=0.45u
w=22.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 550 0 0 {name=l65 sig_type=std_logic lab=DP}
C {lab_pin.sym} 280 520 0 1 {name=l66 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 490 0 0 {name=l67 sig_type=std_logic lab=AP}
C {lab_pin.sym} 320 520 0 0 {name=l68 sig_type=std_logic lab=AP}
T {own well, Vsg near Vgs of MXN, drain returns the gate current of MXN to Z} 330 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MCSN
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 490 0 0 {name=l69 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 520 0 1 {name=l70 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 620 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {Icn base, 40 uA} 630 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MLSN
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 490 0 0 {name=l73 sig_type=std_logic lab=DN}
C {lab_pin.sym} 880 520 0 1 {name=l74 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 550 0 0 {name=l75 sig_type=std_logic lab=AN}
C {lab_pin.sym} 920 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {Vgs near Vsg of MXP, drain returns the gate current of MXP to Z} 930 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MXN
l=0.45u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 0 {name=l77 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 520 0 1 {name=l78 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1220 550 0 0 {name=l79 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 520 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {X follower, about 0.18 mA idle} 1230 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=MXP
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 550 0 0 {name=l81 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1480 520 0 1 {name=l82 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1520 490 0 0 {name=l83 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 520 0 0 {name=l84 sig_type=std_logic lab=X}
T {X follower, own well} 1530 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=MRN
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 490 0 0 {name=l85 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1780 520 0 1 {name=l86 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1820 550 0 0 {name=l87 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1820 520 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {replica, half of MXN, drain on DN} 1830 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MRP
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 550 0 0 {name=l89 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2080 520 0 1 {name=l90 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2120 490 0 0 {name=l91 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 2120 520 0 0 {name=l92 sig_type=std_logic lab=VNR}
T {replica, half of MXP, drain on DP} 2130 560 0 0 0.18 0.18 {}
T {Z mirrors} -300 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPI
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l93 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 780 0 1 {name=l94 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 750 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {PMOS mirror input, high density for speed} 30 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=RSP
w=0.5u
l=65u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 750 0 0 {name=l97 sig_type=std_logic lab=DN}
C {lab_pin.sym} 300 810 0 0 {name=l98 sig_type=std_logic lab=GP}
T {35 kohm shift, DN sits 0.35 V above the diode} 330 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=CSP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 750 0 0 {name=l99 sig_type=std_logic lab=DN}
C {lab_pin.sym} 600 810 0 0 {name=l100 sig_type=std_logic lab=GP}
T {1 pF, holds the shift at signal frequencies} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=MIST
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 0 {name=l101 sig_type=std_logic lab=GP}
C {lab_pin.sym} 880 780 0 1 {name=l102 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 920 810 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 780 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {10 uA shift current} 930 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MPO
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 810 0 0 {name=l105 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 1180 780 0 1 {name=l106 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 750 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 780 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {PMOS mirror output, k_z = 1} 1230 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 780 0 0 {name=MPC
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 810 0 0 {name=l109 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1480 780 0 1 {name=l110 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 750 0 0 {name=l111 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 1520 780 0 0 {name=l112 sig_type=std_logic lab=PZ}
T {Z-side cascode} 1530 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=MNI
l=0.9u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 750 0 0 {name=l113 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1780 780 0 1 {name=l114 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1820 810 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 780 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {NMOS mirror input, 0.9 um for its match (offset)} 1830 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=RSN
w=0.5u
l=65u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 750 0 0 {name=l117 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2100 810 0 0 {name=l118 sig_type=std_logic lab=DP}
T {35 kohm shift, DP sits 0.35 V below the diode} 2130 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2400 780 0 0 {name=CSN
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 750 0 0 {name=l119 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2400 810 0 0 {name=l120 sig_type=std_logic lab=DP}
T {1 pF} 2430 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 780 0 0 {name=MISB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 810 0 0 {name=l121 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2680 780 0 1 {name=l122 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2720 750 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 780 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {10 uA shift current} 2730 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 780 0 0 {name=MNO
l=0.9u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 750 0 0 {name=l125 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 2980 780 0 1 {name=l126 sig_type=std_logic lab=GN}
C {lab_pin.sym} 3020 810 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 780 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {NMOS mirror output, k_z = 1, 0.9 um as MNI} 3030 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 780 0 0 {name=MNC
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 750 0 0 {name=l129 sig_type=std_logic lab=Z}
C {lab_pin.sym} 3280 780 0 1 {name=l130 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3320 810 0 0 {name=l131 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 3320 780 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {Z-side cascode} 3330 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 780 0 0 {name=MSPZ
l=1u
w=24u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 810 0 0 {name=l133 sig_type=std_logic lab=SPZ}
C {lab_pin.sym} 3580 780 0 1 {name=l134 sig_type=std_logic lab=VCPF}
C {lab_pin.sym} 3620 750 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 780 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {copy of MSP, cancels the Icp steering at Z} 3630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 780 0 0 {name=MPZB
l=1u
w=14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3920 810 0 0 {name=l137 sig_type=std_logic lab=SPZ}
C {lab_pin.sym} 3880 780 0 1 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3920 750 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 780 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {35 uA, cancels the base Icp - Icn at Z} 3930 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 780 0 0 {name=MSPC
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 810 0 0 {name=l141 sig_type=std_logic lab=Z}
C {lab_pin.sym} 4180 780 0 1 {name=l142 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4220 750 0 0 {name=l143 sig_type=std_logic lab=SPZ}
C {lab_pin.sym} 4220 780 0 0 {name=l144 sig_type=std_logic lab=SPZ}
T {cascode, keeps the copies' capacitance off Z} 4230 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 780 0 0 {name=MSNZ
l=1u
w=12u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4520 750 0 0 {name=l145 sig_type=std_logic lab=SNZ}
C {lab_pin.sym} 4480 780 0 1 {name=l146 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 4520 810 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 780 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {copy of MSN, cancels the Icn steering at Z} 4530 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 780 0 0 {name=MSNC
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 750 0 0 {name=l149 sig_type=std_logic lab=Z}
C {lab_pin.sym} 4780 780 0 1 {name=l150 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 4820 810 0 0 {name=l151 sig_type=std_logic lab=SNZ}
C {lab_pin.sym} 4820 780 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {cascode, keeps the copy's capacitance off Z} 4830 820 0 0 0.18 0.18 {}
T {Output stage} -300 1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MCSPO
l=1u
w=128u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l153 sig_type=std_logic lab=APO}
C {lab_pin.sym} -20 1040 0 1 {name=l154 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1010 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {320 uA, 1/gm of MLSPO against the wiring on APO} 30 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MLSPO
l=0.45u
w=96u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1070 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1040 0 1 {name=l158 sig_type=std_logic lab=Z}
C {lab_pin.sym} 320 1010 0 0 {name=l159 sig_type=std_logic lab=APO}
C {lab_pin.sym} 320 1040 0 0 {name=l160 sig_type=std_logic lab=APO}
T {own well, wide for gm (eo), density of the first cut} 330 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MCSNO
l=1u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1010 0 0 {name=l161 sig_type=std_logic lab=ANO}
C {lab_pin.sym} 580 1040 0 1 {name=l162 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 620 1070 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1040 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {200 uA, 1/gm of MLSNO against the wiring on ANO} 630 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=MLSNO
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1010 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1040 0 1 {name=l166 sig_type=std_logic lab=Z}
C {lab_pin.sym} 920 1070 0 0 {name=l167 sig_type=std_logic lab=ANO}
C {lab_pin.sym} 920 1040 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {Vgs near Vsg of MOP at 200 uA} 930 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MON
l=0.45u
w=80u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1010 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1040 0 1 {name=l170 sig_type=std_logic lab=APO}
C {lab_pin.sym} 1220 1070 0 0 {name=l171 sig_type=std_logic lab=O}
C {lab_pin.sym} 1220 1040 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {output follower, about 0.33 mA idle} 1230 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=MOP
l=0.45u
w=96u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1070 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1040 0 1 {name=l174 sig_type=std_logic lab=ANO}
C {lab_pin.sym} 1520 1010 0 0 {name=l175 sig_type=std_logic lab=O}
C {lab_pin.sym} 1520 1040 0 0 {name=l176 sig_type=std_logic lab=O}
T {output follower, own well, wide to hold the pair current with MLSPO} 1530 1080 0 0 0.18 0.18 {}
