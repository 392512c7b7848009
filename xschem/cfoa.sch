v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CFOA, class-AB translinear buffer, push-pull Z mirrors, class-AB output} -200 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=X}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=Z}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=O}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VNR}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VCP}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VCN}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VBN}
T {Bias} -300 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPD
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode, 20 uA} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RFP
w=0.5e-6
l=190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -30 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 460 30 0 0 {name=l6 sig_type=std_logic lab=VBP}
T {100 kohm, keeps reference noise off the sources} 500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CFP
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1 pF, 1.6 MHz with RFP} 760 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MPN
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 0 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1000 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {20 uA into the NMOS reference} 1020 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MND
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 0 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 -30 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS reference, 8/1 so that its sinks keep a low Vdsat} 1280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RFN
w=0.5e-6
l=190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1500 30 0 0 {name=l18 sig_type=std_logic lab=VBNF}
T {100 kohm} 1540 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CFN
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l19 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 1760 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 pF, 1.6 MHz with RFN} 1800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=RFPO
w=0.5e-6
l=190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=VBPO}
T {100 kohm, own reference of MCSPO, keeps APO off VBP} 2060 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CFPO
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l23 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 200 230 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {1 pF} 240 240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=RFNO
w=0.5e-6
l=190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 170 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 460 230 0 0 {name=l26 sig_type=std_logic lab=VBNO}
T {100 kohm, own reference of MCSNO, keeps ANO off VBNF} 500 240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CFNO
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l27 sig_type=std_logic lab=VBNO}
C {lab_pin.sym} 720 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 pF} 760 240 0 0 0.18 0.18 {}
T {Steering} -300 340 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RCP
w=0.5e-6
l=94e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 370 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 200 430 0 0 {name=l30 sig_type=std_logic lab=VCPF}
T {50 kohm} 240 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=CCP
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l31 sig_type=std_logic lab=VCPF}
C {lab_pin.sym} 460 430 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {0.2 pF, 16 MHz, filters the offset loop noise} 500 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MSP
l=1u
w=80u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 1 {name=l33 sig_type=std_logic lab=VCPF}
C {lab_pin.sym} 740 370 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 430 0 0 {name=l35 sig_type=std_logic lab=AP}
C {lab_pin.sym} 740 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Icp steering, 10 copies of the VCP diode, 0 to 400 uA, covers the fs and sf skew} 760 440 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=RCN
w=0.5e-6
l=94e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 370 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 980 430 0 0 {name=l38 sig_type=std_logic lab=VCNF}
T {50 kohm} 1020 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 400 0 0 {name=CCN
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 370 0 0 {name=l39 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1240 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {0.2 pF} 1280 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MSN
l=1u
w=80u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 400 0 1 {name=l41 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1520 370 0 0 {name=l42 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1520 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Icn steering, 10 copies of the VCN diode, 0 to 400 uA} 1540 440 0 0 0.18 0.18 {}
T {Input buffer} -300 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MCSP
l=1u
w=64u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 570 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 630 0 0 {name=l47 sig_type=std_logic lab=AP}
C {lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {Icp base, 160 uA} 240 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 600 0 0 {name=MLSP
l=0.6u
w=72u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 600 0 1 {name=l49 sig_type=std_logic lab=Y}
C {lab_pin.sym} 480 570 0 0 {name=l50 sig_type=std_logic lab=AP}
C {lab_pin.sym} 480 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l52 sig_type=std_logic lab=AP}
T {own well, Vsg near Vgs of MXN, its fingers centre the steering at tt, drain to VSS} 500 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MCSN
l=1u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 1 {name=l53 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 740 570 0 0 {name=l54 sig_type=std_logic lab=AN}
C {lab_pin.sym} 740 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Icn base, 80 uA} 760 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 600 0 0 {name=MLSN
l=0.6u
w=21.32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 600 0 1 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1000 570 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 630 0 0 {name=l59 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1000 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Vgs near Vsg of MXP, drain to VDD} 1020 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 600 0 0 {name=MXN
l=0.6u
w=112u
ng=14
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 600 0 1 {name=l61 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1260 570 0 0 {name=l62 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1260 630 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {X follower, its fingers set the idle current, 0.6 um for its match to MRN} 1280 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MXP
l=0.6u
w=93.38u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 600 0 1 {name=l65 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1520 570 0 0 {name=l66 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 630 0 0 {name=l67 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1520 600 0 0 {name=l68 sig_type=std_logic lab=X}
T {X follower, own well, 0.6 um as MXN} 1540 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 600 0 0 {name=MRN
l=0.6u
w=56u
ng=7
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 600 0 1 {name=l69 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1780 570 0 0 {name=l70 sig_type=std_logic lab=DNR}
C {lab_pin.sym} 1780 630 0 0 {name=l71 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1780 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {replica, half of MXN at its density, drain on its dummy mirror input} 1800 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 600 0 0 {name=MRP
l=0.6u
w=46.69u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2000 600 0 1 {name=l73 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2040 570 0 0 {name=l74 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 2040 630 0 0 {name=l75 sig_type=std_logic lab=DPR}
C {lab_pin.sym} 2040 600 0 0 {name=l76 sig_type=std_logic lab=VNR}
T {replica, half of MXP, drain on its dummy mirror input} 2060 640 0 0 0.18 0.18 {}
T {Gate current return} -300 740 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CGR
model=cap_cmim
w=13.36e-6
l=13.36e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l77 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 200 830 0 0 {name=l78 sig_type=std_logic lab=NZ}
T {270 fF from VNR into NZ, returns the followers' gate current to Z (U1 Iz/Ix)} 240 840 0 0 0.18 0.18 {}
T {Z mirrors} -300 940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPI
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1000 0 1 {name=l79 sig_type=std_logic lab=GP}
C {lab_pin.sym} 220 970 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 1000 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {PMOS mirror input, high density for speed} 240 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 1000 0 0 {name=RSP
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 970 0 0 {name=l83 sig_type=std_logic lab=DN}
C {lab_pin.sym} 460 1030 0 0 {name=l84 sig_type=std_logic lab=GP}
T {35 kohm shift, DN sits 0.35 V above the diode} 500 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 1000 0 0 {name=CSP
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l85 sig_type=std_logic lab=DN}
C {lab_pin.sym} 720 1030 0 0 {name=l86 sig_type=std_logic lab=GP}
T {1 pF, holds the shift at signal frequencies} 760 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 980 1000 0 0 {name=RGP
w=0.5e-6
l=151.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 970 0 0 {name=l87 sig_type=std_logic lab=GP}
C {lab_pin.sym} 980 1030 0 0 {name=l88 sig_type=std_logic lab=GPC}
T {cascode gate drop, PZ at the drain voltage of MPI over the class-AB swing} 1020 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1000 0 0 {name=CGP
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 970 0 0 {name=l89 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1240 1030 0 0 {name=l90 sig_type=std_logic lab=GPC}
T {0.5 pF, the cascode gate follows GP at 70 MHz} 1280 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MIST
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1000 0 1 {name=l91 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 1520 970 0 0 {name=l92 sig_type=std_logic lab=GPC}
C {lab_pin.sym} 1520 1030 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {10 uA through RSP and the cascode gate drop} 1540 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1000 0 0 {name=MPO
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1000 0 1 {name=l95 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1780 970 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1030 0 0 {name=l97 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 1780 1000 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {PMOS mirror output, k_z = 1} 1800 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1000 0 0 {name=MPC
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2000 1000 0 1 {name=l99 sig_type=std_logic lab=GPC}
C {lab_pin.sym} 2040 970 0 0 {name=l100 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 2040 1030 0 0 {name=l101 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2040 1000 0 0 {name=l102 sig_type=std_logic lab=PZ}
T {Z-side cascode, density of MPI so PZ tracks DN} 2060 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MNI
l=0.9u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 1 {name=l103 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 1170 0 0 {name=l104 sig_type=std_logic lab=DP}
C {lab_pin.sym} 220 1230 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {NMOS mirror input, 0.9 um for its match (offset)} 240 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 1200 0 0 {name=RSN
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1170 0 0 {name=l107 sig_type=std_logic lab=GN}
C {lab_pin.sym} 460 1230 0 0 {name=l108 sig_type=std_logic lab=DP}
T {35 kohm shift, DP sits 0.35 V below the diode} 500 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CSN
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l109 sig_type=std_logic lab=GN}
C {lab_pin.sym} 720 1230 0 0 {name=l110 sig_type=std_logic lab=DP}
T {1 pF} 760 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=RGN
w=0.5e-6
l=171.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 1170 0 0 {name=l111 sig_type=std_logic lab=GNC}
C {lab_pin.sym} 980 1230 0 0 {name=l112 sig_type=std_logic lab=GN}
T {cascode gate drop, NZ at the drain voltage of MNI over the class-AB swing} 1020 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1200 0 0 {name=CGN
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 0 {name=l113 sig_type=std_logic lab=GNC}
C {lab_pin.sym} 1240 1230 0 0 {name=l114 sig_type=std_logic lab=GN}
T {0.5 pF} 1280 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MISB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1200 0 1 {name=l115 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 1170 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1230 0 0 {name=l117 sig_type=std_logic lab=GNC}
C {lab_pin.sym} 1520 1200 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {10 uA through RSN and the cascode gate drop} 1540 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1200 0 0 {name=MNO
l=0.9u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1200 0 1 {name=l119 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1780 1170 0 0 {name=l120 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1780 1230 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {NMOS mirror output, k_z = 1, 0.9 um as MNI} 1800 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1200 0 0 {name=MNC
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 1200 0 1 {name=l123 sig_type=std_logic lab=GNC}
C {lab_pin.sym} 2040 1170 0 0 {name=l124 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2040 1230 0 0 {name=l125 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 2040 1200 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {Z-side cascode} 2060 1240 0 0 0.18 0.18 {}
T {Replica mirror dummies} -300 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MPIR
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1400 0 1 {name=l127 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 220 1370 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1430 0 0 {name=l129 sig_type=std_logic lab=DNR}
C {lab_pin.sym} 220 1400 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {MPI at the replica's density, DNR at DN with the replica current off Z} 240 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 460 1400 0 0 {name=RSPR
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1370 0 0 {name=l131 sig_type=std_logic lab=DNR}
C {lab_pin.sym} 460 1430 0 0 {name=l132 sig_type=std_logic lab=GPR}
T {as RSP} 500 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MISTR
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1400 0 1 {name=l133 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 740 1370 0 0 {name=l134 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 740 1430 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1400 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {as MIST} 760 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1400 0 0 {name=MNIR
l=0.9u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 1400 0 1 {name=l137 sig_type=std_logic lab=GNR}
C {lab_pin.sym} 1000 1370 0 0 {name=l138 sig_type=std_logic lab=DPR}
C {lab_pin.sym} 1000 1430 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1400 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {MNI at the replica's density, DPR at DP with the replica current off Z} 1020 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 1400 0 0 {name=RSNR
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1370 0 0 {name=l141 sig_type=std_logic lab=GNR}
C {lab_pin.sym} 1240 1430 0 0 {name=l142 sig_type=std_logic lab=DPR}
T {as RSN} 1280 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MISBR
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1400 0 1 {name=l143 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 1370 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1430 0 0 {name=l145 sig_type=std_logic lab=GNR}
C {lab_pin.sym} 1520 1400 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {as MISB} 1540 1440 0 0 0.18 0.18 {}
T {Output stage} -300 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MCSPO
l=1u
w=128u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1600 0 1 {name=l147 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 220 1570 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1630 0 0 {name=l149 sig_type=std_logic lab=APO}
C {lab_pin.sym} 220 1600 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {320 uA, 1/gm of MLSPO against the wiring on APO} 240 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1600 0 0 {name=MLSPO
l=0.45u
w=96u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1600 0 1 {name=l151 sig_type=std_logic lab=Z}
C {lab_pin.sym} 480 1570 0 0 {name=l152 sig_type=std_logic lab=APO}
C {lab_pin.sym} 480 1630 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1600 0 0 {name=l154 sig_type=std_logic lab=APO}
T {own well, wide for gm (eo)} 500 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1600 0 0 {name=MCSNO
l=1u
w=80u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1600 0 1 {name=l155 sig_type=std_logic lab=VBNO}
C {lab_pin.sym} 740 1570 0 0 {name=l156 sig_type=std_logic lab=ANO}
C {lab_pin.sym} 740 1630 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1600 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {200 uA, 1/gm of MLSNO against the wiring on ANO} 760 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1600 0 0 {name=MLSNO
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 1600 0 1 {name=l159 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1000 1570 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1630 0 0 {name=l161 sig_type=std_logic lab=ANO}
C {lab_pin.sym} 1000 1600 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {Vgs near Vsg of MOP at 200 uA} 1020 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1600 0 0 {name=MON
l=0.45u
w=80u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1600 0 1 {name=l163 sig_type=std_logic lab=APO}
C {lab_pin.sym} 1260 1570 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1630 0 0 {name=l165 sig_type=std_logic lab=O}
C {lab_pin.sym} 1260 1600 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {output follower} 1280 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=MOP
l=0.45u
w=96u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1600 0 1 {name=l167 sig_type=std_logic lab=ANO}
C {lab_pin.sym} 1520 1570 0 0 {name=l168 sig_type=std_logic lab=O}
C {lab_pin.sym} 1520 1630 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l170 sig_type=std_logic lab=O}
T {output follower, own well} 1540 1640 0 0 0.18 0.18 {}
