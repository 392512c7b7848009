# CFOA and offset loop

The filter uses two instances of one current-feedback op-amp, `cfoa_core` in `spice/cfoa_core.spice`. It joins the amplifier `cfoa` (`xschem/cfoa.sch`) with its offset compensation `offset_comp` (`xschem/offset_comp.sch`). The core follows the CCII+ law: X follows Y, the current that flows into X flows into Z, and O follows Z.

## Amplifier

The amplifier is a class-AB translinear CCII followed by a class-AB follower. Every stage is a follower or a mirror, so no stage holds a local feedback loop, and the cell has one DC operating point. Device names below are those of `xschem/cfoa.sch`.

### Input buffer

Y drives two level shifters. MLSP is a PMOS in its own well whose source AP is fed by Icp (MCSP, 100 uA, plus the steering source MSP). MLSN is an NMOS whose source AN is pulled down by Icn (MCSN, 60 uA, plus the steering sink MSN). AP drives the gate of the NMOS follower MXN and AN the gate of the PMOS follower MXP, and the followers' sources form X. The loop MLSP, MLSN, MXN, MXP sets the followers' idle current at about 0.18 mA (tt), and X follows Y with Rn near 1/(gm_n + gm_p). MLSP is sized so that its Vsg is close to the body-affected Vgs of MXN, and MLSN so that its Vgs is close to the Vsg of MXP, which leaves X within the steering range of Y at every corner.

The drain of MLSP goes to the NMOS mirror input DP and the drain of MLSN to the PMOS mirror input DN, not to the rails. The current that X pushes through the followers' gate capacitances into AP and AN then leaves the level shifters at their drains, and the mirrors return it to Z with the right sign. At tt this took the Iz/Ix lag of U1 from 5.1 to 1.8 deg. The cost is 0.1 mA more in each mirror and the level-shifter source noise at Z.

### Z mirrors

The drain of MXN feeds the PMOS mirror MPI, MPO and the drain of MXP the NMOS mirror MNI, MNO, both with k_z = 1. Each output is cascoded on the Z side (MPC, MNC), which gives Rz of 0.2 to 1.1 Mohm at 70 MHz. Neither mirror input is a plain diode. The gate of each input device sits 0.35 V beyond its drain, held by 10 uA through a 35 kohm rppd (RSP, RSN) that a 1 pF cap_cmim (CSP, CSN) bypasses at signal frequencies, so the follower drains sit about 0.35 V closer to the rails than a diode would leave them (F9). MIST and MISB set the two shift currents, and each shift current flows through its mirror input and out of its mirror output, so the two cancel at Z. The cascode gates come from diodes of the cascodes' density on rppd drops (RBP, RBN) that put PZ and NZ at the drain voltages of MPI and MNI.

### Output stage

Z drives the same translinear pair: MLSPO (160 uA) and MLSNO (100 uA) set the gates of MON and MOP, whose sources form O. The pair idles at about 0.33 mA and Ro is 180 to 190 ohm. The followers' drains go to the rails.

### Replica

MRN and MRP are half of MXN and MXP, with the same finger widths, driven from AP and AN, with their drains on DN and DP, so each replica device sees the drain voltage of its main device. Their joined sources are VNR, which is X without the X current. The replica current returns through the mirrors as a common part of both inputs and cancels at Z.

### Bias

IB is the PMOS diode MPD, which takes the 20 uA that the bias block sinks, and MPN and MND make the NMOS reference VBN. Every current of the cell is a mirror of IB, so it scales with the gm servo. The gates of the signal-path sources are taken through 100 kohm and 1 pF (VBP from IB, VBNF from VBN), because the reference diodes' noise otherwise reaches X through every source (2.4 nV/rtHz from MPD alone). The steering gates are filtered the same way inside the cell (50 kohm and 0.2 pF, 16 MHz), because the subtractors of `offset_comp` put about 4 nV/rtHz on X through them.

## Interface

These figures are from `design/run_cfoa.sh` on 2026-12-23 (schematic view, IB from an ideal 20 uA), with the offset loop settled.

| Item | Device | Size (W/L, ng) | Current |
|---|---|---|---|
| Icp steering | MSP, sg13_hv_pmos, gate VCP through 50 kohm and 0.2 pF | 16u/1u, ng 2 (two copies of an 8u/1u diode) | 0 to 80 uA; 45 (tt), 20 (ss_cold), 71 (ff_hot), 61 (tt, 85 C) |
| Icn steering | MSN, sg13_hv_nmos, gate VCN through 50 kohm and 0.2 pF | 8u/1u, ng 2 (two copies of a 4u/1u diode) | 0 to 80 uA; 37 (tt), 56 (ss_cold), 13 (ff_hot), 21 (tt, 85 C) |
| Icp | MCSP and MSP into AP | 40u/1u, ng 5, from VBP | 100 uA plus the steering, 140 uA at mid-range (plus or minus 29%) |
| Icn | MCSN and MSN out of AN | 12u/1u, ng 3, from VBNF | 60 uA plus the steering, 100 uA at mid-range (plus or minus 40%) |
| X followers | MXN, sg13_hv_nmos, body VSS | 48u/0.45u, ng 8 | 181 uA (tt), 148 (ss_cold), 208 (ff_hot), 195 (tt, 85 C) |
| | MXP, sg13_hv_pmos, own well | 40u/0.45u, ng 8 | same as MXN |
| Replica | MRN, sg13_hv_nmos | 24u/0.45u, ng 4 | half of the X followers |
| | MRP, sg13_hv_pmos, own well | 20u/0.45u, ng 4 | half of the X followers |
| Output followers | MON, sg13_hv_nmos | 80u/0.45u, ng 10 | 331 uA (tt) |
| | MOP, sg13_hv_pmos, own well | 64u/0.45u, ng 8 | same as MON |
| IB | MPD, PMOS diode to VDD | 8u/1u | 20 uA sunk by the bias block |
| VBN | MND, NMOS diode | 4u/1u | 20 uA |

The steering devices are twice the diodes of `offset_comp` (MDP 8u/1u, MDN 4u/1u), because the 40 uA subtractor range of one copy shifted X by about 25 mV, and the X - Y spread of the translinear loop over the corners needs about 35 mV. The steering currents move in opposite directions, and a higher Icp and a lower Icn both raise X. VNR is the source node of MRN and MRP. It is X at zero X current, and the loop drives it to VP (= Y). It is loaded by 20 fF of wiring and by the 50 kohm averaging resistor of `offset_comp`.

A gm servo replica in the bias block can copy MXN and MXP at any fraction with the same finger widths (6 um for MXN, 5 um for MXP) and their current density. At tt the pair's small-signal conductance is 1/Rn = 3.2 mS at 181 uA.

## Offset loop

The replica pair MRN and MRP (see Replica above) gives VNR.

`offset_comp` averages VP (= Y) and VNR through 50 kohm and 0.5 pF (6 MHz), and compares them in a common-centroid PMOS quad (MEA1A, MEA2A, MEA2B, MEA1B) with a 40 uA tail. The quad's mirror output integrates on the loop capacitor VINT. The loop capacitor is split into CL1 (2 pF to VSS) and CL2 (2 pF to VDD), so VINT starts near mid-supply when the supply ramps from zero with both discharged. The subtractor pair MQ1 and MQ2 compares VINT with the averaged VP. The current of MQ2 sets VCN through MDN, and the current of MQ1, turned by MK1 and MK2, sets VCP through MDP. In the amplifier, MSP and MSN copy each of them twice, into AP and out of AN. Icp and Icn move in opposite directions, and both moves shift X the same way.

The loop output VINT and the subtractor input VCTL are separate ports of `offset_comp`, tied together in `cfoa_core`. `benches/comp_loop.sp` defines its own core with a Tian probe between them. A break at VNR would not work for U1, because the filter's own DC loop moves Y1 and closes the offset loop through VP.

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

You run the design benches of one corner with `design/run_cfoa.sh CORNER` from the project root, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_hot` (tt models at 3.3 V and 85 C) or `ff_hot_3v0`. The script netlists nothing, so run `make netlists` first. It writes its decks and logs to `build/design/CORNER`. Every figure in this section is from runs made on 2026-12-23 on the schematic view, with IB from an ideal 20 uA source.

`design/cfoa_ac.sp` loads each core as in the filter. U1 has Y driven, R1 with the source (1.2 kohm) and Rq (2 kohm) on X, C1 = 5.7 pF on Z and Rq, Rb (600 ohm) and 0.3 pF of out_buf's gate on O. U2 has X driven from an ideal source through Rb, C2 = 2 pF on Z and 0.1 pF (the gate of Y1) on O. A 1 H inductor to VCM holds each Z node at DC and is open at 70 MHz. Each element of the loop is printed as a gain and a phase at 70 MHz, a negative phase being a lag. The Rb path of U2 is the X current against the ideal Vs/Rb. Rn, Ro, Rz and Cz come from separate copies with one terminal driven, Rn with Y and Z held, Ro with Z held and X loaded, Rz and Cz with X loaded as in U1. The rppd column is a 0.5 um by 4 um rppd, so Rn/rppd shows how far Rn tracks the filter's resistors at a fixed IB.

| Figure at 70 MHz | tt | ss_cold | ff_hot | tt, 85 C |
|---|---|---|---|---|
| X follower current (uA) | 181 | 148 | 208 | 195 |
| Output follower current (uA) | 331 | 317 | 341 | 333 |
| Supply current of one core (mA) | 1.67 | 1.52 | 1.79 | 1.72 |
| U1 Vx/Vy | 0.585, -2.70 deg | 0.566, -2.91 deg | 0.589, -2.68 deg | 0.570, -2.91 deg |
| U1 Iz/Ix | 0.952, -1.76 deg | 1.009, -1.22 deg | 0.902, -2.75 deg | 0.927, -2.34 deg |
| U1 O/Z | 0.608, -4.35 deg | 0.603, -4.30 deg | 0.605, -4.55 deg | 0.591, -4.68 deg |
| U2 Rn2 against Rb | 0.656, -0.38 deg | 0.644, -0.34 deg | 0.655, -0.45 deg | 0.641, -0.47 deg |
| U2 Iz/Ix | 0.888, -4.71 deg | 0.912, -4.44 deg | 0.841, -5.33 deg | 0.861, -5.13 deg |
| U2 O/Z | 0.837, -2.46 deg | 0.828, -2.49 deg | 0.842, -2.50 deg | 0.833, -2.67 deg |
| Sum of the six phases (deg) | -16.35 | -15.69 | -18.25 | -18.19 |
| Rn (ohm) | 315 + j9.8 | 332 + j9.5 | 316 + j10.8 | 336 + j11.1 |
| Ro (ohm) | 179 + j6.2 | 186 + j5.7 | 178 + j7.1 | 189 + j7.2 |
| Rn/rppd, Ro/rppd | 0.145, 0.083 | 0.141, 0.079 | 0.159, 0.090 | 0.154, 0.086 |
| Rz (kohm) | 750 | 1146 | 301 | 215 |
| Cz (fF) | 78 | 76 | 87 | 86 |
| Cn, X node seen from Z (fF) | -95 | -104 | -80 | -90 |
| en (nV/rtHz) | 5.01 | 4.64 | 5.52 | 5.61 |
| iz, Z short-circuit, X open (pA/rtHz) | 12.3 | 10.7 | 14.6 | 13.4 |
| eo, referred through O/Z (nV/rtHz) | 3.92 | 3.63 | 4.25 | 4.31 |

`design/cfoa_noise.sp` gives en at an open X with Z held, iz as the short-circuit Z current with X open (the mirror noise, which k_z = 1 refers to X unchanged), and eo as the output noise with Z tied to Y and O loaded as in U1, divided by the loaded O/Z gain. Cn is negative because the level-shifter drains return the X node's gate currents to Z.

The gains below 1 are real gain errors. Vx/Vy and O/Z are mostly Rn and Ro against the loads of U1 (750 ohm at X, 460 ohm at O) times the body-affected follower gain of about 0.85. Iz/Ix of U2 is 0.84 to 0.91 because about 5% of the mirror current goes into the output conductance of the devices on DN and DP and about 4% into Cz against 2 pF.

### Headroom

`design/cfoa_headroom.sp` sets Y and Z to VCM - 0.4 V, VCM and VCM + 0.4 V with -0.4, 0 and +0.4 mA out of X and out of O, and prints Vds - Vdsat of every device of the core with the offset loop settled at each point. VCM is 0.45 VDD.

| Corner | Y = VCM - 0.4 V | Y = VCM + 0.4 V |
|---|---|---|
| ss_cold | MSN -0.25 V, MCSN -0.18 V, MCSNO -0.15 V, MNC -0.14 V, MRP -0.04 V; offset_comp MML2 -0.25 V, MQ2 -0.04 V | MPC -0.16 V, MSP -0.11 V, MCSP -0.09 V, MCSPO -0.09 V; offset_comp MQT -0.17 V, MEA2A and MEA2B -0.11 V |
| tt | MSN -0.16 V, MCSN -0.08 V, MCSNO -0.04 V; offset_comp MML2 -0.14 V | MSP -0.01 V; offset_comp MEA2A and MEA2B -0.10 V, MQT -0.06 V |
| ff_hot | MPO -0.02 V at +0.4 mA | offset_comp MEA2A and MEA2B -0.14 V |

Every device keeps a positive margin with Y at VCM at every corner. At ss_cold the window of the translinear stack is the binding limit, not the mirrors. The level-shifter sinks need AN = Y - Vgs(MLSN) at least 0.3 V above VSS, and the level-shifter sources need AP = Y + Vsg(MLSP) at least 0.3 V below VDD, and Vgs(MLSN) + Vsg(MLSP) equals the two followers' Vgs (about 2.1 V at -20 C with body effect). The window is then about 0.4 V (Y = VCM - 0.2 V to VCM + 0.2 V) at 3.0 V, against 0.8 V asked. The low side misses by about 0.25 V and the high side by about 0.16 V, so VCM at about 0.465 VDD would centre the window, but no choice of VCM gives plus or minus 0.4 V. X - Y is within 0.3 mV of zero at VCM without X current and moves by the X current times Rn and the class-AB curvature (up to 360 mV at 0.4 mA into X at ss_cold).

### Attempts on the loop phase

Each line below changed one thing from the line above and was run with `design/cfoa_ac.sp` at tt on 2026-12-23.

| Change | U1 Iz/Ix | U2 Iz/Ix | U1 O/Z | Sum |
|---|---|---|---|---|
| First cut: 80 uA shifters, 0.15 mA X pair, 0.27 mA output pair, plain diode mirrors | -4.4 deg | -5.4 deg | -6.2 deg | -23.9 deg |
| X pair 0.17 mA, output pair 0.33 mA, 100 uA shifters, shifted diodes on both mirrors | -4.7 deg | -5.2 deg | -5.3 deg | -22.8 deg |
| Level-shifter drains returned to the mirror inputs, cascode bias matched | -1.8 deg | -4.6 deg | -5.3 deg | -19.2 deg |
| PMOS shifters at 140 and 160 uA | -1.8 deg | -4.8 deg | -4.5 deg | -16.3 deg |

Doubling the NMOS shifters as well gained nothing (-16.3 deg) for 0.07 mA. The remaining lag is in three places. The PMOS shifter of the output stage drives the gate of MON through about 2 kohm (gm of MLSPO 0.46 mS), which costs about 2 deg of O/Z, and Ro against the 0.33 pF on O about 1 deg. The PMOS mirror pole on DN (gm of MPI 0.9 mS at high overdrive) costs about 3 deg of Iz/Ix where X is driven by a current (U2), and in U1 the returned gate currents cancel much of it. The PMOS shifter of the input stage costs about 2.5 deg of Vx/Vy.

## Design failures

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
| The first translinear cut lagged 24 deg summed over the six loop elements at tt. | The PMOS level shifters drive the follower gates through 1 to 2 kohm, the PMOS mirror pole sits near 1.5 GHz, and the followers' gate currents were lost to the rails. | Level-shifter drains moved to the opposite mirror inputs, PMOS shifters at higher current; the sum is now 15.7 to 18.3 deg (open). |
| With one copy of each subtractor current, the offset loop ran out of range at ff_hot (VNR 28 mV below Y) and at tt, 85 C. | The X - Y offset of the translinear loop spreads about 35 mV over the corners, because the NMOS follower's body effect and the PMOS shifter do not track, and one copy moved X by about 25 mV. | MSP and MSN are twice the diodes of offset_comp, and MLSP was narrowed to centre the range. |
| With the level-shifter drains on the mirror inputs, Iz/Ix fell to 0.86 (U1) and 0.81 (U2) at 70 MHz. | The mirror standing current rose, so PZ and NZ no longer matched DN and DP (0.25 V apart). | RBP, RBN and the cascode bias diodes were sized for the new density. |
| Rz was 102 kohm after the first bias change. | The same Vds mismatch of the mirror outputs. | Same fix, Rz 215 kohm to 1.1 Mohm. |

## Open items

The following targets are not met in this revision. Each figure is from the runs in Characterisation.

- The six loop elements lag 15.7 to 18.3 deg in sum at 70 MHz, against at most about 6 deg, and the sum spreads -1.4 to +1.2 deg around its mean, against plus or minus 0.9 deg. Of the spread, U1 Iz/Ix moves 1.5 deg and U2 Iz/Ix 0.9 deg.
- Rn is 315 to 336 ohm, above the 100 to 250 ohm range, because the X pair idles at 0.15 to 0.21 mA. Reaching 250 ohm needs about 0.25 mA, which raises iz further.
- Rz is 215 kohm at tt, 85 C, below 300 kohm. It is 301 kohm and more at the other corners.
- en is 4.6 to 5.6 nV/rtHz (budget 3), eo 3.6 to 4.3 nV/rtHz (budget 3), iz 10.7 to 14.6 pA/rtHz (budget 6.3 at 85 C). The mirrors carry the X pair, the replica, the level-shifter currents and the shift current (about 0.4 mA each), which is what the gate-current return costs in iz.
- The headroom window at ss_cold is about plus or minus 0.2 V, against plus or minus 0.4 V (Headroom above).
- One core draws 1.52 to 1.79 mA against the 1.3 mA budget, mostly in the faster PMOS shifters (0.3 mA) and in the level-shifter currents through the mirrors.
- Rn/rppd moves from 0.141 to 0.159 over the corners at a fixed IB (plus or minus 6%), which is what the gm servo of the bias block must take out.
- Vx/Vy and O/Z carry the followers' body effect (gain about 0.85) as before.
