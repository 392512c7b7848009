# CFOA and offset loop

The filter uses two instances of one current-feedback op-amp, `cfoa_core` in `spice/cfoa_core.spice`. It joins the amplifier `cfoa` (`xschem/cfoa.sch`) with its offset compensation `offset_comp` (`xschem/offset_comp.sch`). The core follows the CCII+ law: X follows Y, the current that flows into X flows into Z, and O follows Z.

## Amplifier

The amplifier is a class-AB translinear CCII followed by a class-AB follower. Every stage is a follower or a mirror, so no stage holds a local feedback loop. No bench needs a nodeset, and a supply ramp reaches the normal operating point at every corner (see the start-up bench under Characterisation). Device names below are those of `xschem/cfoa.sch`.

### Input buffer

Y drives two level shifters. MLSP is a PMOS in its own well whose source AP is fed by Icp (MCSP, 80 uA, plus the steering source MSP). MLSN is an NMOS whose source AN is pulled down by Icn (MCSN, 40 uA, plus the steering sink MSN). AP drives the gate of the NMOS follower MXN and AN the gate of the PMOS follower MXP, and the followers' sources form X. The loop MLSP, MLSN, MXN, MXP sets the followers' idle current at about 0.18 mA (tt), and X follows Y with Rn near 1/(gm_n + gm_p). MLSP is sized so that its Vsg is close to the body-affected Vgs of MXN, and MLSN so that its Vgs is close to the Vsg of MXP, which leaves X within the steering range at every corner.

The drain of MLSP goes to the NMOS mirror input DP and the drain of MLSN to the PMOS mirror input DN, not to the rails. The current that X pushes through the followers' gate capacitances into AP and AN then leaves the level shifters at their drains, and the mirrors return it to Z with the right sign. At tt this took the Iz/Ix lag of U1 from 5.1 to 1.8 deg. The level-shifter currents, steering included, then flow through the mirrors as well, so the steering would move the DC current of Z by Isp - Isn. MSPZ and MSNZ are copies of MSP and MSN that inject the same steering currents at Z with the opposite sign, and MPZB (35 uA) cancels the difference of the base currents. Each reaches Z through its own small cascode (MSPC, MSNC), so their drain capacitance stays off Z. The DC current that Z then needs with X held at Y is -8 to +10 uA over the corners, against 45 to 86 uA without the copies.

### Z mirrors

The drain of MXN feeds the PMOS mirror MPI, MPO and the drain of MXP the NMOS mirror MNI, MNO, both with k_z = 1. Each output is cascoded on the Z side (MPC, MNC). MNI and MNO are 24/0.9 um, because the NMOS mirror was the largest term of the offset at 0.45 um (see Offset budget). Neither mirror input is a plain diode. The gate of each input device sits 0.35 V beyond its drain, held by 10 uA through a 35 kohm rppd (RSP, RSN) that a 1 pF cap_cmim (CSP, CSN) bypasses at signal frequencies, so the follower drains sit about 0.35 V closer to the rails than a diode would leave them (F9). MIST and MISB set the two shift currents, and each flows through its mirror input and out of its mirror output, so the two cancel at Z. The cascode gates come from diodes of the cascodes' density on rppd drops (RBP, RBN) that put PZ and NZ at the drain voltages of MPI and MNI. Both cascode gate nodes carry 0.5 pF (CBP, CBN). Without them the gates followed Z through the cascodes' Cgd at 70 MHz, which cost 3 deg of Iz/Ix and 35 fF of Cz.

### Output stage

Z drives the same translinear pair. MLSPO (320 uA) and MLSNO (200 uA) set the gates of MON and MOP, whose sources form O. On the drawn core the wiring on APO and ANO (110 to 180 fF) against 1/gm of the level shifters was the pole of O/Z, so both shifters and their sources (MCSPO, MCSNO) run at twice the current in twice the width. MLSPO is 96/0.45 um and MLSNO 16/0.45 um, which keeps each at the current density of the cut before and so leaves the pair's idle current where it was. MOP is 96/0.45 um so that the pair idles near the current that its Ro needs. None of this current passes through the Z mirrors, so iz does not change. The pair idles at about 0.19 mA and Ro is 183 to 199 ohm. The followers' drains go to the rails. The PMOS level shifters of both stages run at more current than the NMOS ones because they are the slow nodes of their stages.

### Replica

MRN and MRP are half of MXN and MXP, with the same finger widths, driven from AP and AN, with their drains on DN and DP, so each replica device sees the drain voltage of its main device. Their joined sources are VNR, which is X without the X current. The replica current flows through both mirrors and cancels at Z.

### Bias

IB is the PMOS diode MPD, which takes the 20 uA that the bias block sinks, and MPN and MND make the NMOS reference VBN. Every current of the cell is a mirror of IB, so it scales with the gm servo. The gates of the signal-path sources are taken through 100 kohm and 1 pF (VBP from IB, VBNF from VBN), because the reference diodes' noise otherwise reaches X through every source (2.4 nV/rtHz from MPD alone at tt). The steering gates are filtered inside the cell as well (RCP, CCP and RCN, CCN, 50 kohm and 0.2 pF, 16 MHz), because the subtractors of `offset_comp` put about 4 nV/rtHz on X through one copy of each steering device.

## Interface

The figures of this section are from `design/run_cfoa.sh` and a DC operating point of one `cfoa_core` with Y at VCM, both on 2026-12-23 on the schematic view, with IB from an ideal 20 uA source and the offset loop settled. VCM was then 0.45 VDD.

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
| Output followers | MON, sg13_hv_nmos | 80u/0.45u, ng 10 | 185, 171, 196, 186 uA |
| | MOP, sg13_hv_pmos, own well | 96u/0.45u, ng 16 | same as MON |
| IB | MPD, PMOS diode to VDD | 8u/1u | 20 uA sunk by the bias block |
| VBN | MND, NMOS diode | 4u/1u | 20 uA |

The steering devices are three copies of the diodes of `offset_comp`. One copy moved X by about 25 mV over its 40 uA, while the X - Y offset of the translinear loop spreads about 35 mV over the corners, because the NMOS follower's body effect and the PMOS level shifter do not track. Three copies cover the spread with the steering at 34 to 92 uA of its 120 uA, and they put the offset loop's unity gain at 0.8 to 1.3 MHz (Sign-off benches below). The steering currents move in opposite directions, and a higher Icp and a lower Icn both raise X. The steering range is therefore wider than the plus or minus 20% that was planned.

VNR is the source node of MRN and MRP. It is X at zero X current, and the loop drives it to VP (= Y). It is loaded by 20 fF of wiring and by the 50 kohm averaging resistor of `offset_comp`. With the loop settled, X - Y is -0.2 to -2.0 mV at the four corners, set by the finite gain of the loop.

A gm servo replica in the bias block can copy MXN and MXP at any fraction with their finger widths (6 um for MXN, 5 um for MXP) and current density. At tt the pair's small-signal conductance is 1/Rn = 3.2 mS at 183 uA, and Rn moves with the follower current as the Characterisation table shows.

## Offset loop

The replica pair MRN and MRP (see Replica above) gives VNR, which is X without the X current. The loop nulls VP - VNR, so the residual Vp - Vn is whatever makes X differ from VNR, together with the offset of the loop's own amplifier.

`offset_comp` averages VP (= Y) and VNR through RAP and RAN (8 kohm each) into CAP and CAN (0.1 pF each) and the gates of the error amplifier, about 0.6 pF on each side, which puts the averaging pole near 28 MHz. The error amplifier is a common-centroid PMOS quad (MEA1A, MEA2A, MEA2B, MEA1B, 32/3 um each) on a 40 uA tail. Its NMOS mirror load (MML1, MML2, 8/8 um) is degenerated by RML1 and RML2 (about 10 kohm, 2 um wide), which lowers the load's weight at the input to a quarter. The mirror output integrates on the loop capacitor VINT. VPF, VNRF, VINT, VCP and VCN carry estimated wire loads of 5 to 10 fF. The loop capacitor is split into CL1 (1.7 pF to VSS) and CL2 (1.7 pF to VDD), so VINT starts near mid-supply when the supply ramps from zero with both discharged. The subtractor pair MQ1 and MQ2 compares VINT with the averaged VP. The current of MQ2 sets VCN through MDN, and the current of MQ1, turned by MK1 and MK2, sets VCP through MDP. In the amplifier, MSP and MSN copy each of them three times, into AP and out of AN. Icp and Icn move in opposite directions, and both moves shift X the same way. The tails MET and MQT mirror IB, so the loop gain and the slew follow the bias.

The loop output VINT and the subtractor input VCTL are separate ports of `offset_comp`, tied together in `cfoa_core`. `benches/comp_loop.sp` defines its own core with a Tian probe between them. A break at VNR would not work for U1, because the filter's own DC loop moves Y1 and closes the offset loop through VP.

### Loop figures

These are from the project's decks run with ngspice on 2026-12-23 at each corner's models, supply and temperature, with `rshunt=1e10` as in the sign-off configuration and without node sets, on the schematic. The filter decks used a copy of the top level with the bias's new IB3 output added, because the top level at this revision still instantiates the bias with five ports.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp_loop U1, margin and unity gain | 63.4 deg, 1.83 MHz | 61.8 deg, 1.73 MHz | 65.3 deg, 1.90 MHz |
| comp_loop U2, margin and unity gain | 75.2 deg, 1.17 MHz | 74.6 deg, 1.09 MHz | 76.2 deg, 1.22 MHz |
| startup settle_us, U1 and U2 | 1.08, 1.15 | 1.24, 1.31 | 0.96, 1.03 |
| offset vos1_mv, vos2_mv (no mismatch) | -0.52, -0.54 | 0.92, 0.96 | -2.26, -2.33 |
| core_offset vos_mv (no mismatch) | -0.52 | 0.94 | -2.24 |

The benches `offset`, `comp_loop` and `startup` found the operating point without node sets at all three corners. The error amplifier's tail of 36 to 46 uA slews the 3.4 pF loop capacitor at 10 to 14 V/us, so VINT crosses its 0.6 V steering range in under 0.1 us (hand estimate).

At the crossings, with the top level of the filter as it stands after out_buf was added (scratch runs, 2026-12-23, schematic):

| Crossing | comp_loop U1 | comp_loop U2 | startup settle_us, U1 and U2 |
|---|---|---|---|
| ff, 85 C, 3.0 V | 63.4 deg, 2.00 MHz | 75.8 deg, 1.23 MHz | 0.96, 1.05 |
| sf, RC bcs, 27 C, 3.3 V | 73.9 deg, 1.39 MHz | 80.3 deg, 0.93 MHz | 0.99, 1.13 |
| fs, RC wcs, 27 C, 3.3 V | 68.1 deg, 1.29 MHz | 76.8 deg, 0.86 MHz | 1.29, 1.40 |
| ss, RC bcs, -20 C, 3.0 V | 61.4 deg, 2.24 MHz | 74.2 deg, 1.40 MHz | 0.93, 1.00 |
| ff, RC wcs, 85 C, 3.6 V | 69.6 deg, 1.28 MHz | 78.1 deg, 0.86 MHz | 1.24, 1.38 |

U2's unity gain falls to 0.86 MHz where the RC corner is wcs with fast or typical devices, below the 1 MHz that the design sets at ss_cold, and the settling stays under 1.4 us.

`benches/core_offset.sp` holds one cfoa_core with its own copy of the bias block. Y is at VCM through 200 ohm. X has 1 kohm to a source at VCM and 2 kohm (Rq) to O, and O has Rq, 600 ohm (Rb) to VCM and 300 fF. Z carries 8 pF to VSS. It prints `vos_mv`, which is Y - X in mV.

### Offset budget

Every pair is sized from Pelgrom's law with the kit's HV MOS mismatch parameters, which give each device a threshold sigma of 7 mV um (NMOS) or 4.5 mV um (PMOS) over the square root of its gate area. A pair's difference therefore has the square root of two times the device figure. The same parameters also give each device a length sigma of 3 nm and a width sigma of 3 nm that do not shrink with area. At 0.45 um length the length term moves the threshold through the short-channel effect, and it outweighs the area term in every 0.45 um pair of the present cfoa.

The weight is the change of Vp - Vn for 1 mV of threshold shift in one device, found by shifting each device's threshold in turn in `benches/core_offset.sp` at tt. The threshold sigma is the sum of the area terms of the group. The sampled sigma is from 30 fixed-seed samples (seeds 1 to 30) with mismatch left on in that group alone. Both are scratch runs of 2026-12-23 on the schematic.

| Group | Devices | W/L each (um) | Weight | Threshold sigma (mV) | Sampled sigma (mV) |
|---|---|---|---|---|---|
| Error amplifier quad | MEA1A, MEA1B against MEA2A, MEA2B | 32/3 | 0.53 | 0.48 | |
| Error amplifier load | MML1, MML2, degenerated by RML1, RML2 | 8/8 | 0.26 | 0.33 | |
| Subtractors and their diodes | MQ1, MQ2, MDP, MK1, MK2, MDN | 8/1, 4/1 | 0.003 or less | under 0.02 | |
| offset_comp in all | | | | 0.58 | 0.63 |
| X followers | MXN, MXP | 48/0.45, 40/0.45 | 0.61, 0.29 | 0.97 | 2.03 |
| Replica | MRN, MRP | 24/0.45, 20/0.45 | 0.63, 0.31 | 1.41 | 2.37 |
| NMOS Z mirror | MNI, MNO | 12/0.45 | 0.47 | 2.03 | 3.37 |
| PMOS Z mirror | MPI, MPO | 24/0.45 | 0.33 | 0.64 | 1.56 |
| References | MPD, MPN, MND, MBP2, MBP3, MBN1, MBN2 | | up to 0.19 | 0.81 | 0.90 |
| Steering and its Z copies | MSP, MSN, MSPZ, MSNZ, MSPC, MSNC, MPZB | 24/1, 12/1 | up to 0.11 | 0.33 | 0.39 |
| Level shifters and their sources | MLSP, MLSN, MCSP, MCSN | | under 0.08 | | 0.23 |
| Other groups | shift sources, output stage, resistors | | | | 0.24 or less |

The Z mirrors reach Vp - Vn because at DC their imbalance current must leave Z through X (Rz is far larger than Rq), and it then drops across Rn. The subtractors sit after the loop's integrator, so their mismatch only moves the level at which VINT settles. The steering devices matter only through their copies at Z.

| Run of 30 samples, every device | Sigma (mV) | Mean (mV) |
|---|---|---|
| `benches/core_offset.sp` | 4.74 | -1.00 |
| `benches/offset.sp`, U1 and U2 | 4.56, 5.55 | -1.83, -0.12 |
| `benches/core_offset.sp`, offset_comp alone (mismatch off in cfoa and bias) | 0.63 | -0.44 |
| the same with the first-cut offset_comp | 1.44 | 0.76 |

### Sizes for the cfoa

The loop cannot see any of the cfoa groups above, so the offset rows are met by sizing them. The following changes to `cfoa` were run in scratch copies of its netlist, with `benches/core_offset.sp` at tt and 30 samples. They were checked for offset only, not for phase, noise or headroom.

| Change | core_offset sigma (mV) |
|---|---|
| none | 4.74 |
| replica equal to the followers (MRN 48/0.45 in 8 fingers, MRP 40/0.45 in 8 fingers) | 5.13 |
| as above, and the NMOS Z mirror at 24/0.9 in 4 fingers | 3.68 |
| as above, and the followers and replica at 0.6 um (MXN and MRN 64/0.6, MXP and MRP 53.3/0.6, 8 fingers each) and the PMOS Z mirror at 48/0.9 in 8 fingers | 2.44 |

With the followers and replica alone at the lengths below (widths scaled with the length), each of the two groups gives:

| Length (um) | Followers (mV) | Replica, equal size (mV) |
|---|---|---|
| 0.45 | 1.99 | 2.14 |
| 0.6 | 0.99 | 1.02 |
| 0.9 | 0.61 | 0.62 |

An equal replica alone does not help at 0.45 um, because the length term is the same for any width. The replica must carry exactly the main pair's density (the same reference and mirror ratio as the followers' quiescent current), and its drains must sit at the main followers' drain voltages, as they do now on DN and DP. The steering copies at Z (MSNZ, MSPZ) should match MSN and MSP in length and layout. The steering range itself needs no matching, because the subtractors sit after the integrator.

### Attempts at the offset rows

| Attempt | Run | offset_u1, offset_u2 (mV) |
|---|---|---|
| First-cut cfoa and offset_comp | signoff run, tt, 30 samples | 7.80, 7.10 |
| offset_comp sized as above, first-cut cfoa | `benches/offset.sp`, scratch, tt, seeds 1 to 30 | 6.81, 6.11 |
| offset_comp sized as above, class-AB cfoa | the same | 4.56, 5.55 |
| the same with the top level that holds out_buf | the same | 4.56, 5.55 |

Both rows stay unmet until the cfoa groups above are resized. The scratch copy with the changes of the last line of the sizes table gives 2.44 mV on `benches/core_offset.sp`.

### Attempts at the offset sizes in the filter loads

The sizes of the last line of the table above were run with `design/cfoa_ac.sp` and `design/cfoa_noise.sp` at each corner on 2026-12-23 (scratch copy of the netlist, schematic view, IB from an ideal 20 uA source). The committed cell is listed for comparison. Neither line changes the cell as committed.

| Cell | Corner | X follower current (uA) | U2 Iz/Ix | Sum of the six phases (deg) | Rn (ohm) | Rz (kohm) | en, eo (nV/rtHz), iz (pA/rtHz) |
|---|---|---|---|---|---|---|---|
| committed | tt, ss_cold, ff_hot, tt at 85 C | 183, 149, 210, 196 | | -9.96, -10.33, -10.57, -11.23 | 314, 332, 315, 336 | 237, 282, 144, 149 | en 5.03, 4.67, 5.52, 5.63; eo 3.91, 3.63, 4.25, 4.30; iz 11.3, 10.5, 11.8, 11.7 |
| followers and replica 64/0.6 and 53.3/0.6, Z mirrors at 0.9 um | tt, ss_cold, ff_hot, tt at 85 C | 128, 116, 133, 141 | -9.1, -8.6, -10.2, -9.9 deg | -21.7, -20.5, -25.4, -24.8 | 404, 403, 429, 426 | 564, 931, 259, 239 | en 4.96, 4.54, 5.53, 5.59; eo 3.91, 3.63, 4.25, 4.30; iz 11.1, 10.5, 11.2, 11.4 |

The longer followers lose their match to the 0.45 um level shifters, so the translinear loop idles 30 to 37% lower and Rn rises above 400 ohm. The 0.9 um Z mirrors move the PMOS mirror pole down, and the summed lag spreads over 4.9 deg. The offset sizes therefore need the level shifters at the followers' length and the mirrors' poles restored before they can be used.

### Offset loop failures

| Failure | Cause | Fix |
|---|---|---|
| With the load mirror at 4/24 um for a low weight, the loop lost control at ff_hot (Y - X of -172 mV in core_offset, first-cut cfoa). | The load's gate voltage reached 2.54 V, and the PMOS quad above it left saturation. | A shorter load (8/8 um) degenerated by rppd, whose gate sits near 1.5 V. |
| With the quad at 48/4 um, U1's margin in comp_loop fell from 57 to 48 deg at tt (first-cut cfoa). | About 1.2 pF of gate capacitance on each averaging node moved the averaging pole down to about 5 MHz, and the 4/24 um load added a slow mirror pole. | The quad is 32/3 um. |
| Degeneration resistors 0.5 um wide added 0.59 mV of sigma to offset_comp alone. | The kit's rppd mismatch has an absolute width term, 2% of a 0.5 um width. | RML1 and RML2 are 2 um wide, which leaves about 0.15 mV. |
| With the class-AB cfoa, U1 had 58.0 deg and U2 0.92 MHz at ss_cold in comp_loop. | The averaging pole near 9 MHz (25 kohm) and the 4 pF loop capacitor. | RAP and RAN are 8 kohm and the loop capacitor 3.4 pF, which gives 61.8 deg and 1.09 MHz. |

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

You run the design benches of one corner with `design/run_cfoa.sh CORNER [VIEW]` from the project root, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_hot` (tt models at 3.3 V and 85 C) or `ff_hot_3v0`, and VIEW is `schematic` (the default) or `extracted`. The script netlists nothing, so run `make netlists` first, and for the extracted view `make layout` and `signoff extract signoff/cfoa_core.toml cfoa_core`, which write the flat netlist `build/extracted/cfoa_core.spice`. The decks and logs go to `build/design/CORNER` or `build/design/CORNER-extracted`. The decks name devices as in the schematic, and `design/core_view.py` maps each device onto its extracted fingers (by model, length, gate, body and the pair of drain and source nets), so that a current is the sum over the fingers and a headroom margin the least over them.

Every figure in this section is from `design/run_cfoa.sh` at the four corners in both views, run on 2026-12-23 with the cell as committed with this note, with IB from an ideal 20 uA source.

`design/cfoa_ac.sp` loads each core as in the filter. U1 has Y driven, R1 with the source (1.2 kohm) and Rq (2 kohm) on X, C1 = 5.7 pF on Z and Rq, Rb (600 ohm) and 0.3 pF of out_buf's gate on O. U2 has X driven from an ideal source through Rb, C2 = 2 pF on Z and 0.1 pF (the gate of Y1) on O. A 1 H inductor to VCM holds each Z node at DC and is open at 70 MHz. Each element of the loop is printed as a gain and a phase at 70 MHz, a negative phase being a lag. The Rb path of U2 is the X current against the ideal Vs/Rb. Rn, Ro, Rz and Cz come from separate copies with one terminal driven, Rn with Y and Z held, Ro with Z held and X loaded, Rz and Cz with X loaded as in U1. A 0.5 um by 4 um rppd is simulated beside them, so Rn/rppd shows how far Rn tracks the filter's resistors at a fixed IB.

| Figure at 70 MHz | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted | tt_hot, schematic | tt_hot, extracted |
|---|---|---|---|---|---|---|---|---|
| X follower current (uA) | 183 | 174 | 149 | 142 | 211 | 202 | 196 | 189 |
| Output follower current (uA) | 185 | 188 | 171 | 175 | 196 | 199 | 186 | 188 |
| Supply current of one cfoa_core (mA) | 1.96 | 1.94 | 1.78 | 1.77 | 2.12 | 2.09 | 2.03 | 2.01 |
| U1 Vx/Vy (gain, deg) | 0.591, -1.61 | 0.576, -4.85 | 0.572, -2.05 | 0.554, -5.30 | 0.595, -1.48 | 0.581, -4.77 | 0.575, -1.89 | 0.561, -5.31 |
| U1 Iz/Ix (gain, deg) | 0.956, 0.73 | 0.973, 1.29 | 1.015, 0.90 | 1.028, 1.26 | 0.900, 0.28 | 0.918, 0.91 | 0.934, 0.44 | 0.950, 0.74 |
| U1 O/Z (gain, deg) | 0.575, -2.68 | 0.571, -4.72 | 0.565, -2.67 | 0.560, -4.69 | 0.577, -2.79 | 0.573, -4.89 | 0.560, -2.87 | 0.556, -5.03 |
| U2 Rn2 against Rb (gain, deg) | 0.657, -0.36 | 0.644, -0.30 | 0.644, -0.34 | 0.629, -0.26 | 0.656, -0.44 | 0.646, -0.40 | 0.641, -0.47 | 0.631, -0.43 |
| U2 Iz/Ix (gain, deg) | 0.909, -3.99 | 0.879, -6.93 | 0.932, -4.02 | 0.899, -7.04 | 0.864, -4.06 | 0.839, -7.04 | 0.886, -4.19 | 0.857, -7.36 |
| U2 O/Z (gain, deg) | 0.835, -1.57 | 0.831, -3.41 | 0.827, -1.61 | 0.822, -3.46 | 0.839, -1.58 | 0.836, -3.45 | 0.830, -1.69 | 0.826, -3.68 |
| Sum of the six phases (deg) | -9.47 | -18.91 | -9.79 | -19.48 | -10.07 | -19.63 | -10.66 | -21.07 |
| Rn (ohm) | 315 | 333 | 332 | 356 | 315 | 331 | 337 | 352 |
| Ro (ohm) | 187 | 187 | 198 | 197 | 183 | 182 | 195 | 194 |
| Rn/rppd | 0.145 | 0.154 | 0.141 | 0.150 | 0.159 | 0.167 | 0.154 | 0.161 |
| Rz (kohm) | 500 | 688 | 864 | 1550 | 198 | 216 | 219 | 248 |
| Cz (fF) | 49 | 126 | 50 | 129 | 50 | 125 | 50 | 128 |
| Cn, X node seen from Z (fF) | -161 | -277 | -169 | -281 | -144 | -259 | -154 | -264 |
| en (nV/rtHz) | 5.04 | 4.83 | 4.68 | 4.48 | 5.53 | 5.31 | 5.64 | 5.42 |
| iz, Z short-circuit, X open (pA/rtHz) | 11.1 | 10.7 | 10.3 | 9.9 | 11.5 | 11.1 | 11.4 | 11.0 |
| eo, referred through O/Z (nV/rtHz) | 2.44 | 2.31 | 2.21 | 2.09 | 2.73 | 2.58 | 2.73 | 2.58 |
| Start-up X follower current (uA) | 182 | 174 | 155 | 147 | 201 | 193 | 193 | 185 |
| Start-up settling of X1 (us) | 1.03 | 1.01 | 1.16 | 1.15 | 0.98 | 0.95 | 1.11 | 1.09 |

The layout adds about 9.5 deg to the summed lag at 70 MHz (-18.9 to -21.1 deg against -9.5 to -10.7 deg), and it widens the spread over the four corners from -0.67/+0.53 deg to -1.29/+0.87 deg around the mean. The largest losses are U2's Iz/Ix (about 3 deg, the 110 to 150 fF on the mirror inputs DN and DP), U1's Vx/Vy (about 3.3 deg, 124 fF on AP and 86 fF on AN) and the two output stages (about 2 deg each, 179 fF on APO and 113 fF on ANO). U1's Iz/Ix leads by 0.7 to 1.3 deg on the extracted view, because the wiring on AP and AN adds to the gate currents that the level-shifter drains return to Z. Rn rises by 15 to 24 ohm with the layout, Cz rises from about 50 fF to about 127 fF, and Rz rises at every corner. The cell before this revision gave -24.4 to -27.1 deg extracted (spread -1.67/+1.04 deg) with the same benches on 2026-12-23.

`design/cfoa_noise.sp` gives en at an open X with Z held, iz as the short-circuit Z current with X open (the mirror noise, which k_z = 1 refers to X unchanged), and eo as the output noise with Z tied to Y and O loaded as in U1, divided by the loaded O/Z gain. Cn is negative because the level-shifter drains return the X node's gate currents to Z. Rz falls with frequency (1.6 Mohm at 1 MHz, 0.5 Mohm at 30 MHz at tt), and most of its loss at 70 MHz is in the PMOS cascode branch and the steering copies.

The gains below 1 are real gain errors. Vx/Vy and O/Z are mostly Rn and Ro against the loads of U1 (750 ohm at X, 460 ohm at O) times the body-affected follower gain of about 0.85. Iz/Ix of U2 is 0.84 to 0.94 because part of the mirror current goes into the output conductance of the devices on DN and DP and about 3% into Cz against 2 pF.

`design/cfoa_startup.sp` ramps the supply, VCM and IB from zero in 0.2 us under two cores, one loaded as U1 and one as an integrator with a 10 kohm DC path from O to X, with the loop capacitors discharged and no nodeset. At every corner and in both views both cores reach their X follower current (155 to 202 uA) and X is within 3.9 mV of Y at 3 us. X1 stays within 2 mV of its final value after 0.91 to 1.11 us.

### Headroom

`design/cfoa_headroom.sp` sets Y and Z to VCM - 0.4 V, VCM and VCM + 0.4 V with -0.4, 0 and +0.4 mA out of X and out of O, and prints Vds - Vdsat of every device of the core with the offset loop settled at each point. The figures below were taken with VCM at 0.45 VDD, as vcm_gen then gave it. The design benches now hold VCM at 1.28 V, near the level of the present vcm_gen (doc/design_notes/bias.md). The table lists every device below zero.

| Corner | Y = VCM - 0.4 V | Y = VCM + 0.4 V |
|---|---|---|
| ss_cold | MSN -0.25 V, MCSN -0.18 V, MCSNO -0.15 V, MNC -0.14 V, MSNC -0.11 V, MRP -0.08 V; offset_comp MML2 -0.45 V | MPC -0.17 V, MSP -0.12 V, MCSP -0.09 V, MSPC -0.08 V; offset_comp MQT -0.17 V, MEA2A and MEA2B -0.09 V |
| tt | MSN -0.16 V, MCSN -0.09 V, MRP -0.06 V, MCSNO -0.04 V; offset_comp MML2 -0.13 V | MSP -0.03 V; offset_comp MQT -0.06 V, MEA2A and MEA2B -0.05 V |
| ff_hot | MRP -0.02 V, MPO -0.02 V with 0.4 mA out of X | MNO -0.03 V with 0.4 mA into X; offset_comp MEA2A and MEA2B -0.09 V |
| tt, 85 C | MSN -0.18 V, MRP -0.13 V, MCSN -0.11 V, MCSNO -0.07 V, MNC -0.04 V, MSNC -0.04 V, MXP -0.02 V; offset_comp MML2 -0.09 V | MPC -0.05 V, MSP -0.04 V; offset_comp MEA2A and MEA2B -0.10 V, MQT -0.08 V |

The extracted view gives the same margins within 0.01 V, except offset_comp MML2 at ss_cold (-0.45 V).

With Y at VCM every device keeps a positive margin at every corner and X current, except MNO and MPO at ff_hot by 0.01 to 0.02 V with 0.4 mA through X. At ss_cold the window of the translinear stack is the binding limit, not the mirrors. The level-shifter sinks need AN = Y - Vgs(MLSN) about 0.3 V above VSS, the level-shifter sources need AP = Y + Vsg(MLSP) about 0.3 V below VDD, and Vgs(MLSN) + Vsg(MLSP) equals the two followers' Vgs (about 2.1 V at -20 C with body effect). A sweep of Y and Z together in steps of 50 mV at ss_cold with no X current (a scratch copy of the headroom deck, 2026-12-23) keeps every device of cfoa above zero margin from VCM - 0.05 V to VCM + 0.20 V, and X within 20 mV of Y over the same range. The steering sink MSN is the first device to leave saturation on the low side, the level-shifter sink MCSN follows at VCM - 0.2 V. Against the plus or minus 0.4 V asked, the low side misses by 0.35 V and the high side by 0.2 V, and no choice of VCM gives plus or minus 0.4 V at ss_cold.

### Attempts at the noise, offset and headroom figures

Each line changed the cell in a scratch copy of its netlist, or in the schematic for the extracted runs, and was run on 2026-12-23. "Design benches" is `design/run_cfoa.sh` at the corners named. The offset is `signoff sim signoff/cfoa_core.toml core_offset --corner tt` (30 samples, extracted). The window is the ss_cold sweep of Headroom, first with every device above zero margin and X within 20 mV of Y, then by margins alone. The noise row estimate is the Q-group of the architecture's budget at 85 C, 1.18 (Q/G) times the root sum of en, eo, the thermal noise of a 400 ohm Rb and iz (Rb + Rn), from the tt, 85 C extracted figures.

| Change from the cell before this note | Run | Figures |
|---|---|---|
| none | design benches, four corners, both views | extracted: en 4.46 to 5.37 nV/rtHz, iz 10.2 to 11.4 pA/rtHz, eo 3.51 to 4.17 nV/rtHz, noise row estimate 32.8 nV/rtHz, lag -26.3 to -29.0 deg; window -0.05 to +0.20 V; offset 4.02 mV |
| A: level shifters twice as wide (MLSP 45/0.45, MLSN 16/0.45), MXP 60/0.45 and MRP 30/0.45 | design benches, tt and ss_cold, schematic | en 4.17 and 3.80, iz 10.4 and 9.9, but the X pair fell to 92 and 85 uA and Rn rose to 425 and 439 ohm; window -0.15 to +0.15 V (+0.20 V by margins) |
| B: A with the followers at 84/0.45 (MXN, 14 fingers) and 80/0.45 (MXP, 16 fingers), replica half of each | the same | en 3.98 and 3.63, iz 10.8 and 10.4, X pair 142 and 125 uA, Rn 289 and 295 ohm, lag -13.0 and -11.8 deg; window -0.15 to +0.20 V (+0.25 V by margins) |
| C: B with MNI and MNO at 24/0.9, MLSPO 48/0.45 and MOP 96/0.45 | design benches, four corners, both views; offset | extracted: en 3.44 to 4.31, iz 9.7 to 10.7, eo 2.66 to 3.31, noise row estimate 28.6 nV/rtHz; offset 2.52 mV; lag -30.6 to -36.2 deg extracted (spread -2.95/+2.63) and -12.2 to -15.3 deg on the schematic (spread -1.43/+1.70); area 112 970 um2 |
| C with MNI and MNO at 16/0.6 | design benches, tt, extracted; offset | offset 2.96 mV, lag -30.2 deg |
| D: C with the replica at a quarter of the followers (MRN 24/0.45, MRP 20/0.45) | design benches, tt and ss_cold, schematic | iz 10.5 and 10.0, lag -13.7 and -12.4 deg |
| E: C with MPI, MPO and MPC at 16/0.45 (higher overdrive) | the same | iz 10.2 and 9.8, lag -13.0 and -11.6 deg; window -0.15 to +0.15 V (+0.30 V by margins) |
| G: C with MXP 60/0.45 and MRP 30/0.45 | design benches, four corners, schematic | X pair 104 to 129 uA, Rn 331 to 357 ohm, lag -12.4 to -15.5 deg |
| F, committed before the lag revision: MNI and MNO at 24/0.9, MLSPO 48/0.45 and MOP 96/0.45, input stage unchanged | design benches, four corners, both views; offset | extracted: en 4.47 to 5.39, iz 9.9 to 11.0, eo 2.65 to 3.31, noise row estimate 31.5 nV/rtHz, lag -26.8 to -29.7 deg (spread -1.79/+1.15); schematic lag spread -0.78/+0.58 deg; window -0.05 to +0.20 V; offset 3.41 mV; area 80 760 um2 |

The wider input stage of C meets the offset row with 0.5 mV to spare and lowers en by about 20%, but it spreads the summed lag over the corners to about plus or minus 1.5 deg on the schematic, against the plus or minus 0.9 deg of the budget, so the committed cell keeps the input stage of the first translinear cut. iz stays above 9.7 pA/rtHz in every attempt, against 6.3 pA/rtHz. The Z mirrors carry the X pair, the replica and both level-shifter currents (0.38 and 0.43 mA at tt) and make 74% of iz, and the steering copies at Z and the level-shifter sources most of the rest. Neither a smaller replica (D) nor a higher mirror overdrive (E) takes more than 0.4 pA/rtHz off, and the mirrors and cascodes have no headroom left at ss_cold for degeneration. After these attempts iz and the Y window at ss_cold are out of reach of sizing alone in this topology. iz needs the level-shifter and replica currents out of the mirrors, which undoes the return of the followers' gate currents to Z.

### Attempts at the extracted lag

Each line changed the cell from the cell before this revision and was run with `design/run_cfoa.sh tt` on both views on 2026-12-23 (scratch copies, laid out with `make all` and extracted with `signoff extract signoff/cfoa_core.toml cfoa_core`). A first run that removed the extracted wiring of one net at a time gave the share of each net in the tt sum of -24.4 deg: DN 3.6, GP 3.4, APO 2.9, DP 2.2, ANO 1.7, PZ 1.5, AP 1.4, GN 1.0 and O 0.9 deg. With all wiring removed the sum is -8.9 deg.

| Change | Extracted sum at tt (deg) | Other figures at tt, extracted |
|---|---|---|
| none | -24.42 | en 4.83, iz 10.65, eo 2.91; core_offset 3.34 mV; offset_u1, offset_u2 2.97, 3.28 mV |
| MCSPO at 320 uA, MLSPO unchanged | -23.32 | output pair 384 uA, 1.98 mA a core |
| MCSPO at 320 uA and MCSNO at 200 uA, shifters unchanged | -22.83 | output pair 505 uA, 2.23 mA a core |
| output level shifters and their sources at twice the width and current (MCSPO 128/1, MLSPO 96/0.45, MCSNO 40/1, MLSNO 16/0.45) | -22.52 | output pair 172 uA, eo 2.25 |
| MPI, MPO and MPC at 48/0.45 | -25.33 | iz 11.43 |
| MIST and MISB beside their mirrors, MOP beside MCSP, CSP first in its row | -24.09 | GP 120 fF, its trunk still beside VCNF's |
| the same with RSP, RSN, CSP and CSN in a row of their own above the PMOS mirror | -21.22 | GP 60 fF (from 106 fF) |
| both of the last two changes, the new output units merged by 4 | -20.40 | X 104 fF, DP 199 fF from the taller rows |
| the same merged by 2, MLSP in 6 fingers merged by 3 | -18.32 | en 4.89, iz 10.69 |
| the same with MLSP unchanged (committed) | -18.91 | en 4.83, iz 10.67, eo 2.31; core_offset 2.70 mV; offset_u1, offset_u2 3.61, 3.87 mV |
| committed, with MNI and MNO at 48/0.9 | -19.28 | iz 11.44; core_offset 3.08 mV; offset_u1, offset_u2 2.31, 3.47 mV |

The trunks of GP, GN, DN and DP crossed the resistor and capacitor rows, whose own trunks and metal5 pushed GP 70 um away from its stubs and beside the trunk of VCNF for about 300 um (39 fF). VCNF drives MSNZ, so that coupling also put part of GP onto Z. With the gate-shift parts beside the PMOS mirror the four trunks end at that row. The six-finger MLSP gained its 0.6 deg only as a larger lead of U1's Iz/Ix and raised en, so it was not kept. A wider PMOS mirror loaded GP more than its gm gained, and a wider NMOS mirror raised iz.

The offset figures of the table move by about 0.6 mV between cells that do not change the offset groups, because a fixed seed gives each device another draw when the devices or their fingers change, and 30 samples leave the sigma uncertain by about 13%. They show no change in the offset that can be told from that scatter.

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
| The input stage of attempt C (level shifters and followers about twice as wide) spread the summed lag to -1.43/+1.70 deg on the schematic and -2.95/+2.63 deg extracted. | Not isolated. The X pair then runs at a lower current density (142 uA in 84 um against 183 uA in 48 um) and every element of U1 moved more with temperature. A narrower MXP (attempt G) did not narrow the spread. | The committed cell keeps the input stage of the first translinear cut, and the offset row stays unmet (3.41 mV). |
| On the extracted core GP carried 106 fF and cost 3.4 deg of the summed lag, 39 fF of it to VCNF. | The gate-shift parts RSP and CSP sat in the resistor and capacitor rows, so the GP trunk crossed them and was pushed 70 um from its stubs into the one free gap, beside the VCNF trunk. | RSP, RSN, CSP and CSN sit in their own row above the PMOS mirror (GP 60 fF). |
| On the extracted core the summed lag is about 16 deg larger than on the schematic and spreads -1.79/+1.15 deg, against -0.78/+0.58 deg. | Wiring of 100 to 150 fF on the level-shifter outputs AP, AN, APO, ANO and on the mirror inputs DN, DP, each a node of 1 to 2 kohm. | None in this revision. The floorplan must shorten these nets, or the level shifters must run at more current. |
| The design-bench script stopped at the ss_cold headroom run. | ngspice's operating point gave way to its transient fallback at Y = VCM + 0.4 V, and the script read the stepping warnings as failures. | The script ignores the stepping warnings, and the headroom table leaves that point out (see Headroom). |

## Open items

The following targets are not met in this revision. Each figure is from the runs above, extracted view unless stated.

- The six loop elements lag 18.9 to 21.1 deg in sum at 70 MHz (9.5 to 10.7 deg on the schematic), against at most about 6 deg. The spread over the four corners is -1.29 to +0.87 deg around its mean, outside the plus or minus 0.9 deg asked, with tt, 85 C the outlier. On the schematic it is -0.67 to +0.53 deg.
- core_offset is 2.70 mV and offset_u1 and offset_u2 are 3.61 and 3.87 mV, against 3 mV (budget 2 mV for the core). The cell before this revision gave 3.34, 2.97 and 3.28 mV, and the difference is within the scatter of the fixed draws (see Attempts at the extracted lag). The sizes of attempt C give 2.52 mV but break the phase spread.
- Rn is 331 to 356 ohm on the extracted view, above the 100 to 250 ohm range, because the X pair idles at 0.14 to 0.20 mA.
- Rz is 216 to 1550 kohm at 70 MHz on the extracted view, below 300 kohm at ff_hot and at tt, 85 C.
- en is 4.5 to 5.4 nV/rtHz (budget 3), eo 2.1 to 2.6 nV/rtHz (budget 3, met), iz 9.9 to 11.1 pA/rtHz (budget 6.3 at 85 C). By the budget's formula the noise that enters at U2's input alone is about 31.5 nV/rtHz at 85 C, against 30 nV/rtHz for the whole filter.
- The Y window at ss_cold is VCM - 0.05 V to VCM + 0.20 V, against plus or minus 0.4 V (see Headroom).
- One cfoa_core draws 1.77 to 2.09 mA (1.94 mA at tt), against 1.45 mA for cfoa and offset_comp in the power budget. The filter draws 14.6 mW at tt (`signoff sim signoff/wimtrimfilter.toml power --corner tt`).
- Rn/rppd moves from 0.142 to 0.161 over the corners at a fixed IB (plus or minus 6%), which is what the gm servo of the bias block must take out.
- With X held at Y and no X current, Z still needs -14 to +8 uA over the corners (headroom bench at Y = VCM, -14 uA at ff_hot), against -8 to +10 uA before MNI and MNO were lengthened. In the filter this appears as up to 4.5 mV of X - Y through Rn.
- Vx/Vy and O/Z carry the followers' body effect (gain about 0.85).
