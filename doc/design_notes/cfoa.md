# CFOA and offset loop

The filter uses two instances of one current-feedback op-amp, `cfoa_core` in `spice/cfoa_core.spice`. It joins the amplifier `cfoa` (`xschem/cfoa.sch`) with its offset compensation `offset_comp` (`xschem/offset_comp.sch`). The core follows the CCII+ law: X follows Y, the current that flows into X flows into Z, and O follows Z.

## Amplifier

The amplifier is a class-AB translinear CCII followed by a class-AB follower. Every stage is a follower or a mirror, so no stage holds a local feedback loop. No bench needs a nodeset, and a supply ramp reaches the normal operating point at every corner (see the start-up bench under Characterisation). Device names below are those of `xschem/cfoa.sch`.

### Input buffer

Y drives two level shifters. MLSP is a PMOS in its own well whose source AP is fed by Icp (MCSP, 80 uA, plus the steering source MSP). MLSN is an NMOS whose source AN is pulled down by Icn (MCSN, 40 uA, plus the steering sink MSN). AP drives the gate of the NMOS follower MXN and AN the gate of the PMOS follower MXP, and the followers' sources form X. The loop MLSP, MLSN, MXN, MXP sets the followers' idle current at about 0.18 mA (tt), and X follows Y with Rn near 1/(gm_n + gm_p). MLSP is sized so that its Vsg is close to the body-affected Vgs of MXN, and MLSN so that its Vgs is close to the Vsg of MXP, which leaves X within the steering range at every corner.

The drain of MLSP goes to the NMOS mirror input DP and the drain of MLSN to the PMOS mirror input DN, not to the rails. The current that X pushes through the followers' gate capacitances into AP and AN then leaves the level shifters at their drains, and the mirrors return it to Z with the right sign. At tt this took the Iz/Ix lag of U1 from 5.1 to 1.8 deg. The level-shifter currents, steering included, then flow through the mirrors as well, so the steering would move the DC current of Z by Isp - Isn. MSPZ and MSNZ are copies of MSP and MSN that inject the same steering currents at Z with the opposite sign, and MPZB (35 uA) cancels the difference of the base currents. Each reaches Z through its own small cascode (MSPC, MSNC), so their drain capacitance stays off Z. The DC current that Z then needs with X held at Y is -8 to +10 uA over the corners, against 45 to 86 uA without the copies.

### Z mirrors

The drain of MXN feeds the PMOS mirror MPI, MPO and the drain of MXP the NMOS mirror MNI, MNO, both with k_z = 1. Each output is cascoded on the Z side (MPC, MNC). Neither mirror input is a plain diode. The gate of each input device sits 0.35 V beyond its drain, held by 10 uA through a 35 kohm rppd (RSP, RSN) that a 1 pF cap_cmim (CSP, CSN) bypasses at signal frequencies, so the follower drains sit about 0.35 V closer to the rails than a diode would leave them (F9). MIST and MISB set the two shift currents, and each flows through its mirror input and out of its mirror output, so the two cancel at Z. The cascode gates come from diodes of the cascodes' density on rppd drops (RBP, RBN) that put PZ and NZ at the drain voltages of MPI and MNI. Both cascode gate nodes carry 0.5 pF (CBP, CBN). Without them the gates followed Z through the cascodes' Cgd at 70 MHz, which cost 3 deg of Iz/Ix and 35 fF of Cz.

### Output stage

Z drives the same translinear pair. MLSPO (160 uA) and MLSNO (100 uA) set the gates of MON and MOP, whose sources form O. The pair idles at about 0.33 mA and Ro is 178 to 189 ohm. The followers' drains go to the rails. The PMOS level shifters of both stages run at more current than the NMOS ones because they are the slow nodes of their stages.

### Replica

MRN and MRP are half of MXN and MXP, with the same finger widths, driven from AP and AN, with their drains on DN and DP, so each replica device sees the drain voltage of its main device. Their joined sources are VNR, which is X without the X current. The replica current flows through both mirrors and cancels at Z.

### Bias

IB is the PMOS diode MPD, which takes the 20 uA that the bias block sinks, and MPN and MND make the NMOS reference VBN. Every current of the cell is a mirror of IB, so it scales with the gm servo. The gates of the signal-path sources are taken through 100 kohm and 1 pF (VBP from IB, VBNF from VBN), because the reference diodes' noise otherwise reaches X through every source (2.4 nV/rtHz from MPD alone at tt). The steering gates are filtered inside the cell as well (RCP, CCP and RCN, CCN, 50 kohm and 0.2 pF, 16 MHz), because the subtractors of `offset_comp` put about 4 nV/rtHz on X through one copy of each steering device.

## Interface

The figures of this section are from `design/run_cfoa.sh` and a DC operating point of one `cfoa_core` with Y at VCM, both on 2026-12-23 on the schematic view, with IB from an ideal 20 uA source and the offset loop settled.

| Item | Device | Size (W/L, ng) | Current (tt, ss_cold, ff_hot, tt at 85 C) |
|---|---|---|---|
| Icp steering | MSP, sg13_hv_pmos, source VDD, gate VCP through 50 kohm and 0.2 pF to VDD | 24u/1u, ng 3 (three copies of the 8u/1u diode MDP) | 0 to 120 uA; 65, 40, 92, 82 uA |
| Icn steering | MSN, sg13_hv_nmos, source VSS, gate VCN through 50 kohm and 0.2 pF to VSS | 12u/1u, ng 3 (three copies of the 4u/1u diode MDN) | 0 to 120 uA; 57, 75, 34, 41 uA |
| Steering copies at Z | MSPZ (as MSP), MSNZ (as MSN), gates on the filtered VCP and VCN | as MSP and MSN | as MSP and MSN |
| Icp | MCSP and MSP into AP | MCSP 32u/1u, ng 4, from VBP | 80 uA plus the steering, 140 uA at mid-range (plus or minus 43%) |
| Icn | MCSN and MSN out of AN | MCSN 8u/1u, ng 2, from VBNF | 40 uA plus the steering, 100 uA at mid-range (plus or minus 60%) |
| X followers | MXN, sg13_hv_nmos, body VSS | 48u/0.45u, ng 8 | 183, 149, 211, 196 uA |
| | MXP, sg13_hv_pmos, own well | 40u/0.45u, ng 8 | same as MXN |
| Replica | MRN, sg13_hv_nmos | 24u/0.45u, ng 4 | 92, 74, 106, 99 uA |
| | MRP, sg13_hv_pmos, own well | 20u/0.45u, ng 4 | same as MRN |
| Output followers | MON, sg13_hv_nmos | 80u/0.45u, ng 10 | 326, 307, 343, 333 uA |
| | MOP, sg13_hv_pmos, own well | 64u/0.45u, ng 8 | same as MON |
| IB | MPD, PMOS diode to VDD | 8u/1u | 20 uA sunk by the bias block |
| VBN | MND, NMOS diode | 4u/1u | 20 uA |

The steering devices are three copies of the diodes of `offset_comp`. One copy moved X by about 25 mV over its 40 uA, while the X - Y offset of the translinear loop spreads about 35 mV over the corners, because the NMOS follower's body effect and the PMOS level shifter do not track. Three copies cover the spread with the steering at 34 to 92 uA of its 120 uA, and they put the offset loop's unity gain at 0.8 to 1.3 MHz (Sign-off benches below). The steering currents move in opposite directions, and a higher Icp and a lower Icn both raise X. The steering range is therefore wider than the plus or minus 20% that was planned.

VNR is the source node of MRN and MRP. It is X at zero X current, and the loop drives it to VP (= Y). It is loaded by 20 fF of wiring and by the 50 kohm averaging resistor of `offset_comp`. With the loop settled, X - Y is -0.2 to -2.0 mV at the four corners, set by the finite gain of the loop.

A gm servo replica in the bias block can copy MXN and MXP at any fraction with their finger widths (6 um for MXN, 5 um for MXP) and current density. At tt the pair's small-signal conductance is 1/Rn = 3.2 mS at 183 uA, and Rn moves with the follower current as the Characterisation table shows.

## Offset loop

A replica of the X followers, driven from the same gates as the main followers but carrying no X current, gives VNR. In the present core the replica MR is half of M1, with the same 5 um fingers and its drain on the fold node F. The loop nulls VP - VNR, so the residual Vp - Vn is whatever makes X differ from VNR, together with the offset of the loop's own amplifier.

`offset_comp` averages VP (= Y) and VNR through RAP and RAN (25 kohm each) into CAP and CAN (0.1 pF each) and the gates of the error amplifier, about 0.6 pF on each side, which puts the averaging pole near 9 MHz. The error amplifier is a common-centroid PMOS quad (MEA1A, MEA2A, MEA2B, MEA1B, 32/3 um each) on a 40 uA tail. Its NMOS mirror load (MML1, MML2, 8/8 um) is degenerated by RML1 and RML2 (about 10 kohm, 2 um wide), which lowers the load's weight at the input to a quarter. The mirror output integrates on the loop capacitor VINT. The loop capacitor is split into CL1 (2 pF to VSS) and CL2 (2 pF to VDD), so VINT starts near mid-supply when the supply ramps from zero with both discharged. The subtractor pair MQ1 and MQ2 compares VINT with the averaged VP. The current of MQ2 sets VCN through MDN, and the current of MQ1, turned by MK1 and MK2, sets VCP through MDP. In the amplifier, MSP and MSN copy them onto node A. Icp and Icn move in opposite directions, so the level-shifter current moves by up to 40 uA either way around 100 uA while their sum stays constant. The tails MET and MQT mirror IB, so the loop gain and the slew follow the servo-scaled bias.

The loop output VINT and the subtractor input VCTL are separate ports of `offset_comp`, tied together in `cfoa_core`. `benches/comp_loop.sp` defines its own core with a Tian probe between them. A break at VNR would not work for U1, because the filter's own DC loop moves Y1 and closes the offset loop through VP.

### Offset budget

Every pair below is sized from Pelgrom's law with the kit's HV MOS mismatch parameters, which give each device a threshold sigma of 7 mV um (NMOS) or 4.5 mV um (PMOS) over the square root of its gate area, and a current-factor sigma of 0.5 or 0.4% um. A pair's difference therefore has the square root of two times the device figure. The weight is the change of Vp - Vn for 1 mV of threshold shift in one device. It was found by shifting each device's threshold in turn in `benches/core_offset.sp` at tt (scratch runs, 2026-12-23, schematic). The expected sigma is the threshold term alone, summed over the devices of the group.

| Group | Devices | W/L each (um) | Weight | Device sigma (mV) | Expected sigma (mV) |
|---|---|---|---|---|---|
| Error amplifier quad | MEA1A, MEA1B against MEA2A, MEA2B | 32/3 | 0.51 | 0.46 | 0.47 |
| Error amplifier load | MML1, MML2, degenerated by RML1, RML2 | 8/8 | 0.25 | 0.88 | 0.31 |
| Subtractor pair | MQ1, MQ2 | 8/1 | 0.003 | 1.59 | under 0.01 |
| Steering mirrors | MDP with MSP, MDN with MSN | 8/1, 4/1 | 0.002, 0.005 | 1.59, 3.50 | under 0.03 |
| offset_comp in all | | | | | 0.56 |
| X follower against replica | M1, MR | 40/0.45, 20/0.45 | 0.86 | 1.65, 2.33 | 2.45 |
| VBH reference | MNH, MPH | 16/1, 8/1 | 1.34, 0.50 | 1.75, 1.59 | 2.47 |
| Replica sink | MIR | 40/1 | 1.07 | 1.11 | 1.19 |
| Fold reference | MIS | 40/1 | 0.37 | 1.11 | 0.40 |
| cfoa in all | | | | | 3.72 |

The subtractors and the steering mirrors sit after the loop's integrator, so their mismatch only moves the level at which VINT settles. They can be sized for range and speed, and their mismatch must only stay inside the steering range.

The figures of 30 fixed-seed mismatch samples (seeds 1 to 30, tt, scratch runs of the project's decks on 2026-12-23, schematic) are:

| Run | Sigma (mV) | Mean (mV) |
|---|---|---|
| `benches/core_offset.sp`, offset_comp alone (mismatch off in cfoa and bias) | 0.73 | -1.64 |
| the same with the first-cut offset_comp | 2.00 | -0.59 |
| `benches/core_offset.sp`, every device | 5.42 | -1.51 |
| `benches/offset.sp`, U1 and U2 | 6.81, 6.11 | -0.79, -4.21 |

The sum of the threshold terms (3.8 mV) is below the sampled 5.4 mV because the scan leaves out the current-factor, width and length mismatch of the models and the resistors. The filter runs used a copy of the top level with the bias's new IB3 output added, because the top level at this revision still instantiates the bias with five ports. Every figure is above the 3 mV of the offset rows because of the present cfoa's replica and references, not the loop.

### Replica and steering for the class-AB core

For the class-AB X stage, the replica pair is an NMOS and a PMOS follower whose sources join at VNR, driven from the same level-shifter gates as the main pair. The level shifters and their currents are common to both pairs, so their mismatch has no weight. A scratch stage at tt, ss_cold and ff_hot with NMOS 20/0.45 um and PMOS 40/0.45 um followers at 0.12 to 0.15 mA gave weights of 0.54 (NMOS) and 0.37 (PMOS) for each follower of either pair.

| Replica against the main followers | Replica W/L (um) | Replica current | Expected sigma (mV) |
|---|---|---|---|
| twice the width | NMOS 40/0.45, PMOS 80/0.45 | 0.30 mA | 1.62 |
| equal (recommended) | NMOS 20/0.45, PMOS 40/0.45 | 0.15 mA | 1.87 |
| half the width | NMOS 10/0.45, PMOS 20/0.45 | 0.075 mA | 2.29 |

The main NMOS follower alone contributes 1.26 mV, so no replica brings this group below that at 0.45 um length. With an equal replica and the present offset_comp, the threshold terms give about 2.0 mV against the 2 mV budget. The replica must carry exactly the main pair's density (the same reference and mirror ratio as the main followers' quiescent current), and its drains must sit at the main followers' drain voltages. In the present core the replica sink MIR and the fold sources MI0 take different references, and the systematic Y - X at ff_hot grows from -5.3 mV with a fixed 20 uA bias to -14 mV with the servo's 29 uA.

The steering mirrors need range, not matching. The subtractor tail carries 40 uA at 20 uA of IB, and each side carries 20 uA at balance. To move a level shifter of current I_ls by the architecture's 20%, make each steering device (0.2 I_ls / 20 uA) times MDP (8/1 um, PMOS) or MDN (4/1 um, NMOS), for example 12/1 and 6/1 um at I_ls = 0.15 mA.

### Loop figures

These are from the project's decks run with ngspice on 2026-12-23 at each corner's models, supply and temperature, with `rshunt=1e10` as in the sign-off configuration and without node sets, on the schematic. The filter decks used the top-level copy described above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp_loop U1, margin and unity gain | 65.5 deg, 2.22 MHz | 66.6 deg, 1.95 MHz | 64.8 deg, 2.47 MHz |
| comp_loop U2, margin and unity gain | 75.6 deg, 1.35 MHz | 76.7 deg, 1.16 MHz | 74.4 deg, 1.57 MHz |
| startup settle_us, U1 and U2 | 0.78, 0.82 | 0.95, 1.00 | 0.65, 0.68 |
| offset vos1_mv, vos2_mv (no mismatch) | -1.75, -1.80 | 3.04, 3.05 | -13.9, -14.1 |
| core_offset vos_mv (no mismatch) | -1.80 | 3.05 | -14.1 |

The benches `offset`, `comp_loop` and `startup` found the operating point without node sets at all three corners. The tail of 29 to 58 uA (IB of 14.5 to 29 uA) slews the 4 pF loop capacitor at 7 to 14 V/us, so VINT crosses its 0.6 V steering range in under 0.1 us (hand estimate).

`benches/core_offset.sp` holds one cfoa_core with its own copy of the bias block. Y is at VCM through 200 ohm. X has 1 kohm to a source at VCM and 2 kohm (Rq) to O, and O has Rq, 600 ohm (Rb) to VCM and 300 fF. Z carries 8 pF to VSS. It prints `vos_mv`, which is Y - X in mV.

### Offset loop failures

| Failure | Cause | Fix |
|---|---|---|
| With the load mirror at 4/24 um for a low weight, the loop lost control at ff_hot (Y - X of -172 mV in core_offset). | The load's gate voltage reached 2.54 V, and the PMOS quad above it left saturation. | A shorter load (8/8 um) degenerated by rppd, whose gate sits near 1.5 V. |
| With the quad at 48/4 um, U1's margin in comp_loop fell from 57 to 48 deg at tt. | About 1.2 pF of gate capacitance on each averaging node moved the averaging pole down to about 5 MHz, and the 4/24 um load added a slow mirror pole. | The quad is 32/3 um, RAP and RAN are 25 kohm, and CAP and CAN 0.1 pF. The margin is now 65 deg. |
| Degeneration resistors 0.5 um wide added 0.59 mV of sigma to offset_comp alone. | The kit's rppd mismatch has an absolute width term, 2% of a 0.5 um width. | RML1 and RML2 are 2 um wide, which leaves about 0.15 mV. |

## Ports

| Cell | Port | Description |
|---|---|---|
| cfoa | VDD, VSS | supply |
| cfoa | IB | bias input, 20 uA sunk by the bias block |
| cfoa | Y, X, Z, O | CCII+ terminals and output |
| cfoa | VNR | replica of the X level |
| cfoa | VCP, VCN | steering gates from the subtractors |
| cfoa | VBN | NMOS bias reference, shared with the offset loop |
| offset_comp | VP, VNR | compared inputs (VP is tied to Y) |
| offset_comp | VCP, VCN | subtractor outputs |
| offset_comp | VINT, VCTL | loop capacitor and subtractor input, tied in the core |

## Characterisation

You run the design benches of one corner with `design/run_cfoa.sh CORNER` from the project root, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_hot` (tt models at 3.3 V and 85 C) or `ff_hot_3v0`. The script netlists nothing, so run `make netlists` first. It writes its decks and logs to `build/design/CORNER`. Every figure in this section is from runs made on 2026-12-23 on the schematic view of the cell as committed with this note, with IB from an ideal 20 uA source.

`design/cfoa_ac.sp` loads each core as in the filter. U1 has Y driven, R1 with the source (1.2 kohm) and Rq (2 kohm) on X, C1 = 5.7 pF on Z and Rq, Rb (600 ohm) and 0.3 pF of out_buf's gate on O. U2 has X driven from an ideal source through Rb, C2 = 2 pF on Z and 0.1 pF (the gate of Y1) on O. A 1 H inductor to VCM holds each Z node at DC and is open at 70 MHz. Each element of the loop is printed as a gain and a phase at 70 MHz, a negative phase being a lag. The Rb path of U2 is the X current against the ideal Vs/Rb. Rn, Ro, Rz and Cz come from separate copies with one terminal driven, Rn with Y and Z held, Ro with Z held and X loaded, Rz and Cz with X loaded as in U1. A 0.5 um by 4 um rppd is simulated beside them, so Rn/rppd shows how far Rn tracks the filter's resistors at a fixed IB.

| Figure at 70 MHz | tt | ss_cold | ff_hot | tt, 85 C |
|---|---|---|---|---|
| X follower current (uA) | 182 | 149 | 210 | 196 |
| Output follower current (uA) | 331 | 317 | 341 | 333 |
| Supply current of one cfoa_core (mA) | 1.77 | 1.60 | 1.92 | 1.84 |
| U1 Vx/Vy | 0.585, -2.71 deg | 0.566, -2.92 deg | 0.589, -2.69 deg | 0.570, -2.92 deg |
| U1 Iz/Ix | 0.952, -0.51 deg | 1.004, -0.33 deg | 0.902, -0.91 deg | 0.928, -0.76 deg |
| U1 O/Z | 0.608, -4.17 deg | 0.603, -4.13 deg | 0.604, -4.35 deg | 0.590, -4.49 deg |
| U2 Rn2 against Rb | 0.656, -0.41 deg | 0.644, -0.37 deg | 0.656, -0.48 deg | 0.641, -0.49 deg |
| U2 Iz/Ix | 0.898, -3.32 deg | 0.920, -3.40 deg | 0.855, -3.32 deg | 0.875, -3.47 deg |
| U2 O/Z | 0.837, -2.46 deg | 0.828, -2.49 deg | 0.842, -2.50 deg | 0.833, -2.67 deg |
| Sum of the six phases (deg) | -13.57 | -13.65 | -14.25 | -14.79 |
| Rn (ohm) | 314 + j9.6 | 332 + j9.4 | 315 + j10.7 | 336 + j11.0 |
| Ro (ohm) | 179 + j6.2 | 186 + j5.7 | 178 + j7.1 | 189 + j7.2 |
| Rn/rppd, Ro/rppd | 0.145, 0.083 | 0.140, 0.079 | 0.159, 0.090 | 0.153, 0.086 |
| Rz (kohm) | 243 | 292 | 146 | 152 |
| Cz (fF) | 59 | 64 | 56 | 60 |
| Cn, X node seen from Z (fF) | -98 | -106 | -83 | -93 |
| en (nV/rtHz) | 5.02 | 4.66 | 5.52 | 5.62 |
| iz, Z short-circuit, X open (pA/rtHz) | 11.3 | 10.5 | 11.7 | 11.6 |
| eo, referred through O/Z (nV/rtHz) | 3.91 | 3.63 | 4.25 | 4.30 |

`design/cfoa_noise.sp` gives en at an open X with Z held, iz as the short-circuit Z current with X open (the mirror noise, which k_z = 1 refers to X unchanged), and eo as the output noise with Z tied to Y and O loaded as in U1, divided by the loaded O/Z gain. Cn is negative because the level-shifter drains return the X node's gate currents to Z. Rz falls with frequency (1.6 Mohm at 1 MHz, 0.5 Mohm at 30 MHz at tt), and most of its loss at 70 MHz is in the PMOS cascode branch and the steering copies.

The gains below 1 are real gain errors. Vx/Vy and O/Z are mostly Rn and Ro against the loads of U1 (750 ohm at X, 460 ohm at O) times the body-affected follower gain of about 0.85. Iz/Ix of U2 is 0.86 to 0.92 because part of the mirror current goes into the output conductance of the devices on DN and DP and about 3% into Cz against 2 pF.

`design/cfoa_startup.sp` ramps the supply, VCM and IB from zero in 0.2 us under two cores, one loaded as U1 and one as an integrator with a 10 kohm DC path from O to X, with the loop capacitors discharged and no nodeset. At every corner both cores reach their X follower current (155 to 201 uA) and X is within 3.1 mV of Y at 3 us. X1 stays within 2 mV of its final value after 0.98 to 1.11 us.

### Headroom

`design/cfoa_headroom.sp` sets Y and Z to VCM - 0.4 V, VCM and VCM + 0.4 V with -0.4, 0 and +0.4 mA out of X and out of O, and prints Vds - Vdsat of every device of the core with the offset loop settled at each point. VCM is 0.45 VDD. The table lists every device below zero.

| Corner | Y = VCM - 0.4 V | Y = VCM + 0.4 V |
|---|---|---|
| ss_cold | MSN -0.25 V, MCSN -0.18 V, MCSNO -0.15 V, MNC -0.14 V, MSNC -0.11 V, MRP -0.04 V; offset_comp MML2 -0.21 V | MPC -0.17 V, MSP -0.12 V, MCSP -0.09 V, MCSPO -0.09 V, MSPC -0.08 V; offset_comp MQT -0.17 V, MEA2A and MEA2B -0.09 V |
| tt | MSN -0.16 V, MCSN -0.09 V, MCSNO -0.04 V | MSP -0.03 V; offset_comp MQT -0.06 V, MEA2A and MEA2B -0.03 V |
| ff_hot | MPO -0.02 V with 0.4 mA out of X | offset_comp MEA2A and MEA2B -0.09 V |
| tt, 85 C | MSN -0.17 V, MCSN -0.11 V, MRP -0.08 V, MCSNO -0.07 V | MPC -0.05 V, MSP -0.04 V; offset_comp MEA2A and MEA2B -0.10 V, MQT -0.08 V |

With Y at VCM every device keeps a positive margin at every corner and X current. At ss_cold the window of the translinear stack is the binding limit, not the mirrors. The level-shifter sinks need AN = Y - Vgs(MLSN) about 0.3 V above VSS, the level-shifter sources need AP = Y + Vsg(MLSP) about 0.3 V below VDD, and Vgs(MLSN) + Vsg(MLSP) equals the two followers' Vgs (about 2.1 V at -20 C with body effect). The window at 3.0 V is then about 0.4 V, from VCM - 0.15 V to VCM + 0.23 V, against the 0.8 V asked. The low side misses by about 0.25 V and the high side by about 0.17 V, so VCM at about 0.465 VDD would centre the window, but no choice of VCM gives plus or minus 0.4 V at ss_cold.

At ss_cold with Y = VCM + 0.4 V and no X current, ngspice's operating point failed and its transient fallback returned a point with the gate of MNI at VDD, which 35 kohm to a node at 56 mV and a 10 uA source cannot hold, so that row is left out of the table. A supply ramp at the same point settles in the normal state (gate of MNI at 1.09 V, X 26 mV below Y with the offset loop at its end).

### Attempts on the loop phase

Each line below changed one thing from the line above and was run with `design/cfoa_ac.sp` at tt on 2026-12-23.

| Change | U1 Iz/Ix | U2 Iz/Ix | U1 O/Z | Sum |
|---|---|---|---|---|
| First cut: 80 uA shifters, 0.15 mA X pair, 0.27 mA output pair, plain diode mirrors | -4.4 deg | -5.4 deg | -6.2 deg | -23.9 deg |
| X pair 0.17 mA, output pair 0.33 mA, 100 uA shifters, shifted diodes on both mirrors | -4.7 deg | -5.2 deg | -5.3 deg | -22.8 deg |
| Level-shifter drains returned to the mirror inputs, cascode bias matched | -1.8 deg | -4.6 deg | -5.3 deg | -19.2 deg |
| PMOS shifters at 140 and 160 uA | -1.8 deg | -4.8 deg | -4.5 deg | -16.3 deg |
| Steering copies at Z, cascoded | -1.8 deg | -4.5 deg | -4.0 deg | -16.2 deg |
| 0.5 pF on each cascode gate | -0.5 deg | -3.2 deg | -4.0 deg | -13.3 deg |

Other tries gained nothing. Doubling the NMOS shifters as well gave -16.3 deg for 0.07 mA. Longer PMOS cascodes (0.7 and 1 um) gave -15.1 and -18.1 deg before the gate capacitors. The remaining lag is in three places. The PMOS shifter of the output stage drives the gate of MON through about 2 kohm (gm of MLSPO near 0.5 mS), which costs about 2 deg of O/Z, and Ro against the 0.33 pF on O about 1 deg. The PMOS mirror pole on DN (gm of MPI 0.9 mS at high overdrive) costs about 3 deg of Iz/Ix where X is driven by a current (U2), and in U1 the returned gate currents cancel most of it. The PMOS shifter of the input stage costs about 2.5 deg of Vx/Vy.

## Sign-off benches

These figures are from `signoff sim signoff/wimtrimfilter.toml BENCH --corner CORNER` on 2026-12-23, on the schematic, with the cell as committed with this note and the project's top level as it stands (its resistors and capacitors are still those of the first cut).

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp_loop, U1 | 55.1 deg at 1.33 MHz | 51.5 deg at 1.27 MHz | 62.3 deg at 1.24 MHz |
| comp_loop, U2 | 70.8 deg at 0.88 MHz | 68.8 deg at 0.84 MHz | 75.0 deg at 0.82 MHz |
| startup, U1 and U2 (us) | 1.09, 1.12 | 1.23, 1.32 | 0.97, 0.99 |

The offset loop meets the 45 deg row at all three corners, but U1 is below the 60 deg design target by 5 to 9 deg at tt and ss_cold. The other benches of the filter were not run with this cell, because the top level has not been re-solved for it.

## Design failures

The first rows come from the class-A core of the first cut, which this cell replaces.

| Failure | Cause | Fix |
|---|---|---|
| The stand-in filter oscillated at about 1 GHz after the first cut. | Both local loops had no phase margin. The fold node F carried the drain capacitance of a 200 um source at 100 uA fold current, and O carries 2 pF. | The fold source runs at high overdrive (MPH reference), MC has its well on VDD, the fold current is 200 uA, and CCX and CCO split the poles. |
| With stable local loops the filter oscillated near 30 MHz. | The followers add about 35 deg of lag at 70 MHz, more than the 11 deg that a Q of 5 tolerates. | RSZ gives each integrator a lead through the Z node. |
| comp_loop measured no loop gain in U1 when broken at VNR. | The filter's DC loop moves Y1 and closes U1's offset loop through VP, around the break. | VINT and VCTL became separate ports and the bench breaks between them. |
| Y - X sat near -20 mV. | The replica had 5 um fingers against 10 um in M1, and its drain sat on a separate diode. | M1 uses 5 um fingers and the replica drain sits on F. |
| The fold node rose to 0.46 V below VDD at ff_hot. | The fold cascode gate was too high for a narrow MC. | MC is twice as wide and the fold bias diodes are narrower. |
| The integrator benches gave changing phases. | A 1 Mohm DC path from O to X could not carry the X current of an offset, so Z clipped. | A 1 H inductor to VCM holds the Z node at DC in the design benches. |
| Longer NMOS and PMOS reference diodes moved the fold current by 33%. | A reference of another length than its mirrors changes the ratio. | The references keep the length of their mirrors. |
| With RSZ at 160 ohm the startup bench oscillated near 30 MHz at ff_hot. | At 85 C the followers lag more, while the rppd and cap_cmim of the bcs corner give less lead. | RSZ is 220 ohm, which lowers Q at tt and ss_cold. |
| A triode NMOS in parallel with RSZ, gated from AO, moved f0 of the stand-in filter from 51 to 147 MHz over the corners. | Its overdrive is the small difference between the level-shifter Vsg and the body-affected Vth. | Dropped, RSZ stays a plain rppd. |
| With RSZ in the core, the filter at tt read Q 0.4 and -5.7 dB at the pin. | One lead resistor works on C1 = 4 C2, so U1 got four times the phase lead of U2 (+18.5 deg against -0.7 deg). | RSZ removed, and each integrator got its own rppd lead in the top. |
| Capacitors on IB (2 pF), VBN (1 pF), VBH (2 pF), VCP and VCN (0.5 pF) lowered en from 17 to 13 nV/rtHz, but the filter with the project's top level then held a 31 MHz limit cycle after the startup ramp at ff_hot. | The likely cause is that the decoupled references removed a coupling path that had damped Z (Rz rose from 34 kohm to 1.8 Mohm at 70 MHz), and the class-A stages clip once the swing grows. | Reverted. The noise figures above are without these capacitors. |
| The first translinear cut lagged 24 deg summed over the six loop elements at tt. | The PMOS level shifters drive the follower gates through 1 to 2 kohm, the PMOS mirror pole sits near 1.5 GHz, and the followers' gate currents were lost to the rails. | Level-shifter drains moved to the opposite mirror inputs, PMOS shifters at higher current, cascode gates decoupled. The sum is now 13.6 to 14.8 deg (open). |
| With one copy of each subtractor current, the offset loop ran out of range at ff_hot (VNR 28 mV below Y) and at tt, 85 C. | The X - Y offset of the translinear loop spreads about 35 mV over the corners, and one copy moved X by about 25 mV. | Three copies of each subtractor diode, with MLSP narrowed to centre the range. |
| With the level-shifter drains on the mirror inputs, Iz/Ix fell to 0.86 (U1) and 0.81 (U2) at 70 MHz, and Rz to 102 kohm. | The mirror standing current rose, so PZ and NZ no longer matched DN and DP (0.25 V apart). | RBP, RBN and the cascode bias diodes were sized for the new density. |
| With the level-shifter drains on the mirror inputs, Z needed 45 to 86 uA of DC current with X held at Y. | The steering currents pass through the level shifters into the mirrors, so Z carried Icp - Icn, which the offset loop moves. | MSPZ and MSNZ inject the steering at Z with the opposite sign, MPZB cancels the base difference. The residue is -8 to +10 uA. |
| With the steering copies on PZ and NZ, Rz fell to 140 kohm and the summed lag grew by 1 deg. | The copies' drain capacitance sat on the cascode sources. | Each copy reaches Z through its own small cascode. |
| With four copies of each subtractor diode, comp_loop gave U1 28 deg of margin at 1.5 MHz (tt) and 24 deg (ss_cold). | Once the copies took the steering out of Z, the full steering gain reached X, and the 5 MHz filter on the steering gates added lag at the crossing. | Three copies and a 16 MHz filter, 52 to 62 deg at 1.2 to 1.3 MHz. |
| The design-bench script stopped at the ss_cold headroom run. | ngspice's operating point gave way to its transient fallback at Y = VCM + 0.4 V, and the script read the stepping warnings as failures. | The script ignores the stepping warnings, and the headroom table leaves that point out (see Headroom). |

## Open items

The following targets are not met in this revision. Each figure is from the runs above.

- The six loop elements lag 13.6 to 14.8 deg in sum at 70 MHz, against at most about 6 deg. The spread over the corners and 85 C is -0.7 to +0.5 deg around its mean, inside the plus or minus 0.9 deg asked, so the lead of a trimmed cap_cmim must supply about 8 deg more than planned.
- Rn is 314 to 336 ohm, above the 100 to 250 ohm range, because the X pair idles at 0.15 to 0.21 mA. Reaching 250 ohm needs about 0.25 mA, which raises iz further.
- Rz is 146 to 292 kohm at 70 MHz, below 300 kohm at every corner.
- en is 4.7 to 5.6 nV/rtHz (budget 3), eo 3.6 to 4.3 nV/rtHz (budget 3), iz 10.5 to 11.7 pA/rtHz (budget 6.3 at 85 C). The mirrors carry the X pair, the replica, the level-shifter currents and the shift current (about 0.4 mA each), which is what the gate-current return costs in iz.
- The headroom window at ss_cold is about 0.4 V, against plus or minus 0.4 V (see Headroom).
- One cfoa_core draws 1.60 to 1.92 mA (1.77 mA at tt), against 1.45 mA for cfoa and offset_comp in the power budget, mostly in the faster PMOS shifters and in the steering copies.
- Rn/rppd moves from 0.140 to 0.159 over the corners at a fixed IB (plus or minus 6%), which is what the gm servo of the bias block must take out.
- With X held at Y, Z still needs -8 to +10 uA over the corners, which in the filter appears as up to 3 mV of X - Y through Rn.
- Vx/Vy and O/Z carry the followers' body effect (gain about 0.85).
