v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CFOA, folded super source follower} -400 -520 0 0 0.6 0.6 {}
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
T {reference diode, 20 uA at 0.3 V overdrive} 30 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPN
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {20 uA into the NMOS reference} 330 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MND
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS reference, same length as the sinks} 630 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MBC1
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=nbc1}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=nbc1}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {diode pair keeps the fold node 1 V below VDD} 930 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MBC2
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=nbc1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=nbc1}
T {second diode of the fold bias} 1230 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MBC3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {20 uA through the fold bias} 1530 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MBN1
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {20 uA into the NMOS cascode bias} 1830 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MBN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cascode density, so the shunt sits 0.6 V above VSS} 2130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RBN
w=0.5u
l=60u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 -30 0 0 {name=l33 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 2400 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {32 kohm, 0.6 V drain voltage for the shunt mirrors} 2430 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=RBP
w=0.5u
l=75u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 30 0 0 {name=l36 sig_type=std_logic lab=nbp}
T {39 kohm, 0.8 V across the PMOS sources} 2730 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MBP1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 30 0 0 {name=l37 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2980 0 0 1 {name=l38 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3020 -30 0 0 {name=l39 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 3020 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {cascode density for the PMOS cascodes} 3030 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MBP2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -30 0 0 {name=l41 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3280 0 0 1 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3320 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {20 uA through the PMOS cascode bias} 3330 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MPH
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 30 0 0 {name=l45 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 3580 0 0 1 {name=l46 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 3620 -30 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {high-overdrive reference at 80 uA, wide for low mismatch of the fold source} 3630 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 0 0 0 {name=MNH
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3920 -30 0 0 {name=l49 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 3880 0 0 1 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3920 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {80 uA, its mismatch sets the follower current} 3930 40 0 0 0.18 0.18 {}
T {Input level shifter} -300 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MCP
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l53 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 260 0 1 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {100 uA, wide for headroom at the top of Y} 30 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MSP
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 290 0 0 {name=l57 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 260 0 1 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 320 230 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 260 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {steering source, 0 to 40 uA} 330 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MSN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l61 sig_type=std_logic lab=A}
C {lab_pin.sym} 580 260 0 1 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 290 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {steering sink, 0 to 40 uA} 630 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MLS
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 290 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 260 0 1 {name=l66 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 230 0 0 {name=l67 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 260 0 0 {name=l68 sig_type=std_logic lab=A}
T {own well, its overdrive matches M1 at 100 uA} 930 300 0 0 0.18 0.18 {}
T {X follower} -300 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M1
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l69 sig_type=std_logic lab=F}
C {lab_pin.sym} -20 520 0 1 {name=l70 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 550 0 0 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {400 uA follower, 5 um fingers like the replica} 30 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MI0
l=1u
w=75u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 550 0 0 {name=l73 sig_type=std_logic lab=F}
C {lab_pin.sym} 280 520 0 1 {name=l74 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 320 490 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 520 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {800 uA at high overdrive, small fold capacitance} 330 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=MC
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 550 0 0 {name=l77 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 520 0 1 {name=l78 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 620 490 0 0 {name=l79 sig_type=std_logic lab=F}
C {lab_pin.sym} 620 520 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {fold cascode, 200 uA, well on VDD to unload F} 630 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MIS
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 490 0 0 {name=l81 sig_type=std_logic lab=D}
C {lab_pin.sym} 880 520 0 1 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 550 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 520 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {200 uA fold sink} 930 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M3
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 0 {name=l85 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1180 520 0 1 {name=l86 sig_type=std_logic lab=D}
C {lab_pin.sym} 1220 550 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {shunt, 0.55 mA standing current} 1230 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=M3C
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 490 0 0 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 520 0 1 {name=l90 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 550 0 0 {name=l91 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1520 520 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {X-side cascode matches M3 to M3Z} 1530 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=MIB
l=1u
w=15u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 550 0 0 {name=l93 sig_type=std_logic lab=px}
C {lab_pin.sym} 1780 520 0 1 {name=l94 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 1820 490 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 520 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {150 uA into X, high overdrive for low noise} 1830 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MIBC
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 550 0 0 {name=l97 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 520 0 1 {name=l98 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2120 490 0 0 {name=l99 sig_type=std_logic lab=px}
C {lab_pin.sym} 2120 520 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {small cascode, keeps the source conductance and capacitance off X} 2130 560 0 0 0.18 0.18 {}
T {Replica} -300 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MR
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 0 {name=l101 sig_type=std_logic lab=F}
C {lab_pin.sym} -20 780 0 1 {name=l102 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 810 0 0 {name=l103 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 20 780 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {half of M1, drain on the fold node like M1} 30 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MIR
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 750 0 0 {name=l105 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 280 780 0 1 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 810 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {200 uA, half of the follower current} 330 820 0 0 0.18 0.18 {}
T {Z mirrors} -300 1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M3Z
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 0 {name=l109 sig_type=std_logic lab=nz}
C {lab_pin.sym} -20 1040 0 1 {name=l110 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1070 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {copy of M3, unity current gain} 30 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=M3ZC
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1010 0 0 {name=l113 sig_type=std_logic lab=Z}
C {lab_pin.sym} 280 1040 0 1 {name=l114 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 1070 0 0 {name=l115 sig_type=std_logic lab=nz}
C {lab_pin.sym} 320 1040 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {Z-side cascode for Rz} 330 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=MIZ
l=1u
w=55u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1070 0 0 {name=l117 sig_type=std_logic lab=pz}
C {lab_pin.sym} 580 1040 0 1 {name=l118 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 620 1010 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1040 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {550 uA, balances the standing current of M3Z} 630 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MIZC
l=0.45u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1070 0 0 {name=l121 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 1040 0 1 {name=l122 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1010 0 0 {name=l123 sig_type=std_logic lab=pz}
C {lab_pin.sym} 920 1040 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {Z-side cascode for Rz} 930 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1040 0 0 {name=CCX
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 1010 0 0 {name=l127 sig_type=std_logic lab=D}
C {lab_pin.sym} 1500 1070 0 0 {name=l128 sig_type=std_logic lab=X}
T {0.3 pF Miller cap, local margin with R1, Rq and 0.2 pF at X} 1530 1080 0 0 0.18 0.18 {}
T {Output buffer} -300 1280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MCPO
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 0 {name=l129 sig_type=std_logic lab=AO}
C {lab_pin.sym} -20 1300 0 1 {name=l130 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1270 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {100 uA level shifter current} 30 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=MLSO
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1330 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1300 0 1 {name=l134 sig_type=std_logic lab=Z}
C {lab_pin.sym} 320 1270 0 0 {name=l135 sig_type=std_logic lab=AO}
C {lab_pin.sym} 320 1300 0 0 {name=l136 sig_type=std_logic lab=AO}
T {own well, matches M1O} 330 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=M1O
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1270 0 0 {name=l137 sig_type=std_logic lab=FO}
C {lab_pin.sym} 580 1300 0 1 {name=l138 sig_type=std_logic lab=AO}
C {lab_pin.sym} 620 1330 0 0 {name=l139 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {400 uA follower} 630 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MI0O
l=1u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1330 0 0 {name=l141 sig_type=std_logic lab=FO}
C {lab_pin.sym} 880 1300 0 1 {name=l142 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 920 1270 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1300 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {600 uA at high overdrive} 930 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=MCO
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1330 0 0 {name=l145 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1180 1300 0 1 {name=l146 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1220 1270 0 0 {name=l147 sig_type=std_logic lab=FO}
C {lab_pin.sym} 1220 1300 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {fold cascode, 200 uA} 1230 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MISO
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1270 0 0 {name=l149 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1480 1300 0 1 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 1330 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1300 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {200 uA fold sink} 1530 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=M3O
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1270 0 0 {name=l153 sig_type=std_logic lab=O}
C {lab_pin.sym} 1780 1300 0 1 {name=l154 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1820 1330 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1300 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {shunt, 0.6 mA standing, 0.5 mA peak load} 1830 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=MIBO
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1330 0 0 {name=l157 sig_type=std_logic lab=O}
C {lab_pin.sym} 2080 1300 0 1 {name=l158 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 2120 1270 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1300 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {200 uA into O} 2130 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1300 0 0 {name=CCO
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 1270 0 0 {name=l161 sig_type=std_logic lab=DO}
C {lab_pin.sym} 2400 1330 0 0 {name=l162 sig_type=std_logic lab=O}
T {0.6 pF Miller cap, local margin into Rb and 2 pF} 2430 1340 0 0 0.18 0.18 {}
T {Wire loads} -300 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CWX model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l163 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 1590 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {estimated X wiring} 30 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 300 1560 0 0 {name=CWZ model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 1530 0 0 {name=l165 sig_type=std_logic lab=Z}
C {lab_pin.sym} 300 1590 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {estimated Z wiring to the integrating cap} 330 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 600 1560 0 0 {name=CWI model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 1530 0 0 {name=l167 sig_type=std_logic lab=Z}
C {lab_pin.sym} 600 1590 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {estimated wiring of the mirror node} 630 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 900 1560 0 0 {name=CWO model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l169 sig_type=std_logic lab=O}
C {lab_pin.sym} 900 1590 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {estimated O wiring} 930 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1560 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 0 {name=l171 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1200 1590 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {estimated VNR wiring} 1230 1600 0 0 0.18 0.18 {}
