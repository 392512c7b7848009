# CFOA and offset loop

The filter uses two instances of one current-feedback op-amp, `cfoa_core` in `spice/cfoa_core.spice`. It joins the amplifier `cfoa` (`xschem/cfoa.sch`) with its offset compensation `offset_comp` (`xschem/offset_comp.sch`). The core follows the CCII+ law: X follows Y, the current that flows into X flows into Z, and O follows Z.

## Amplifier

The amplifier is a class-AB translinear CCII followed by a class-AB follower. Every stage is a follower or a mirror, so no stage holds a local feedback loop. No bench needs a nodeset, and a supply ramp reaches the normal operating point at every corner (see Figures of the third revision under Offset loop). Device names below are those of `xschem/cfoa.sch`, and this section describes the cell of the third revision.

### Input buffer

Y drives two level shifters. MLSP is a PMOS in its own well whose source AP is fed by Icp (MCSP, 160 uA, plus the steering source MSP). MLSN is an NMOS whose source AN is pulled down by Icn (MCSN, 80 uA, plus the steering sink MSN). AP drives the gate of the NMOS follower MXN and AN the gate of the PMOS follower MXP, and the followers' sources form X. The loop MLSP, MLSN, MXN, MXP sets the followers' idle current at 0.35 mA (tt, 27 C, 3.3 V), and X follows Y with Rn near 1/(gm_n + gm_p), 177 ohm at tt.

The level shifters' drains go to the rails (MLSP to VSS, MLSN to VDD), so the Z mirrors carry the followers' drain currents and nothing else. The followers, the replica and the level shifters are 0.6 um long, because at 0.45 um the kit's 3 nm length mismatch outweighs the area term in every follower and replica device (see Offset budget). The shifters keep the followers' length so that the translinear loop holds its current over the corners.

### X idle current

The X idle current is set by the follower fingers against the level shifters, with the shifter currents fixed. Each finger pair (8 um of MXN and 6.67 um of MXP at 0.6 um) adds about 24.5 uA at tt. `xschem/cfoa.sch` is written by `design/cfoa_schematic.py`, and `python3 design/cfoa_schematic.py --fingers N` moves the X idle current, with the replica at half the followers, so that the dummies MPIR and MNIR stay at the replica's density. Run `make netlists build/cfoa_core.spice` after it. The steering stays centred, since the X - Y offset of the translinear loop does not depend on the follower width (16 fingers gave the same steering currents at tt, fs_cold and sf_cold as 14).

| Follower fingers (MXN, MXP) | Replica fingers | X idle current at tt (uA) | One cfoa_core at tt (mA) |
|---|---|---|---|
| 12 | 6 | 305 | 2.35 |
| 14 (committed) | 7 | 354 | 2.47 |
| 16 | 8 | 403 | 2.59 |
| 20 | 10 | 498 | 2.82 |

These are operating points of one core with Y at 1.28 V, 750 ohm from X to Y and Z held (scratch deck, 2026-12-24). The filter draws 17.75 mW at 0.35 mA, so 0.5 mA (two cores at +0.35 mA) would reach about 20.1 mW and needs power taken elsewhere, for example from the replica.

### Z mirrors

The drain of MXN feeds the PMOS mirror MPI, MPO and the drain of MXP the NMOS mirror MNI, MNO, both with k_z = 1 and cascoded on the Z side (MPC, MNC). The gate of each mirror input sits 0.35 V beyond its drain, held by 10 uA through a 35 kohm rppd (RSP, RSN) that a 1 pF cap_cmim (CSP, CSN) bypasses at signal frequencies, so the follower drains sit 0.35 V closer to the rails than a diode would leave them.

The same 10 uA then flows through a second rppd (RGP, 77 kohm, and RGN, 87 kohm) into the shift sources MIST and MISB, and the far ends of those resistors (GPC, GNC) are the cascode gates. Each cascode gate therefore rides a fixed drop from its own mirror's gate. MPC has the density of MPI, so PZ tracks DN over the class-AB current swing, and NZ tracks DP in the same way. A 0.5 pF cap_cmim across each drop (CGP, CGN) makes the cascode gate follow the mirror gate at 70 MHz. With X held at Y and no X current, Z needs -1.3 to +3.5 uA of DC current at the four corners of Characterisation (headroom bench, Y at VCM and plus or minus 0.25 V). The small-signal ratio of the Z current to the X current at DC is 0.949 to 0.973 over plus or minus 130 uA of X current (scratch DC sweep of U2's load, tt, 2026-12-24), and PZ sits 0.10 V above DN.

### Gate current return

The followers' gate currents no longer reach Z through the level-shifter drains. CGR, 270 fF from the replica source VNR into the NMOS cascode source NZ, returns an equal current to Z through MNC. VNR follows Y without the X current, so the return works where Y is driven (U1) and adds nothing where X is driven through Rb (U2). It brings U1's Iz/Ix at 70 MHz from -7.0 to -1.8 deg at tt. The same capacitor taken from X adds 1.8 deg of lag to U2, and taken into the mirror inputs DN or DP it adds lag to both (see Design failures).

### Output stage

Z drives the same translinear pair. MLSPO (320 uA) and MLSNO (200 uA) set the gates of MON and MOP, whose sources form O. MCSNO and the other NMOS sinks use the 8/1 um reference MND, which lowers their Vdsat to widen the Y window. The pair idles at about 0.21 mA, and Ro is 190 ohm at tt. The followers' drains go to the rails. This stage keeps its size of the second revision, but its sources MCSPO and MCSNO take their gates from references of their own (RFPO, CFPO from IB and RFNO, CFNO from VBN). Through the Cgd of the shared sources, APO and ANO otherwise moved VBP and VBNF, and with them the input stage and the mirror shift sources. The separate references took 0.7 deg off the summed lag at tt and raised Rz at 70 MHz from 151 to 253 kohm (scratch runs of `design/cfoa_ac.sp`, tt, 2026-12-24).

### Replica

MRN and MRP are half of MXN and MXP, with the same finger widths and length, driven from AP and AN. Their joined sources are VNR, which is X without the X current. Their drains land on dummies of the shifted-gate mirror inputs at the replica's density (MPIR with RSPR and MISTR, MNIR with RSNR and MISBR), tied to the rails. The replica then sits at the followers' drain voltages (DNR within 9 mV of DN and DPR within 5 mV of DP at tt) while its current stays out of Z.

### Bias

IB is the PMOS diode MPD, which takes the 20 uA that the bias block sinks, and MPN and MND make the NMOS reference VBN. Every current of the cell is a mirror of IB, so it scales with the gm servo. The gates of the signal-path sources are taken through 100 kohm and 1 pF (VBP from IB, VBNF from VBN), and the steering gates through 50 kohm and 0.2 pF (RCP, CCP and RCN, CCN). The diode-biased cascode references of the second revision are gone.

## Interface

The figures of this section are from `design/run_cfoa.sh` at each corner on 2026-12-24 on the schematic view, with IB from an ideal 20 uA source and the offset loop settled.

| Item | Device | Size (W/L, ng) | Current (tt, ss_cold, ff_hot) |
|---|---|---|---|
| Icp steering | MSP, gate VCP through 50 kohm and 0.2 pF | 80u/1u, ng 10 (ten copies of the 8u/1u diode MDP) | 0 to 400 uA |
| Icn steering | MSN, gate VCN through 50 kohm and 0.2 pF | 80u/1u, ng 10 (ten copies of the 8u/1u diode MDN) | 0 to 400 uA |
| Icp base | MCSP from VBP | 64u/1u, ng 8 | 160 uA |
| Icn base | MCSN from VBNF | 32u/1u, ng 8 | 80 uA |
| Level shifters | MLSP (own well), MLSN | 72u/0.6u, ng 12; 21.32u/0.6u, ng 4 | Icp and Icn |
| X followers | MXN, MXP (own well) | 112u/0.6u, ng 14; 93.38u/0.6u, ng 14 | 354, 302, 407 uA |
| Replica | MRN, MRP (own well) | 56u/0.6u, ng 7; 46.69u/0.6u, ng 7 | half of the followers |
| Z mirrors | MPI, MPO, MPC; MNI, MNO; MNC | 24u/0.45u, ng 4; 24u/0.9u, ng 4; 12u/0.45u, ng 2 | X current plus 10 uA |
| Output followers | MON, MOP (own well) | 80u/0.45u, ng 10; 96u/0.45u, ng 16 | about 0.21 mA |

The steering devices are ten copies of the diodes of `offset_comp`. The X - Y offset of the translinear loop moves in one direction at fs and in the other at sf, because the NMOS follower and the PMOS shifter do not track. MLSP has 12 fingers, so that at tt with the loop settled Icp and Icn steer 225 and 165 uA of their 400 uA. Over the corners and crossings the steering stays between 49 and 368 uA (Figures of the third revision under Offset loop).

## Offset loop

The replica pair MRN and MRP (see Replica above) gives VNR, which is X without the X current. The loop nulls VP - VNR, so the residual Vp - Vn is whatever makes X differ from VNR, together with the offset of the loop's own amplifier.

`offset_comp` averages VP (= Y) and VNR through RAP and RAN (8 kohm each) into CAP and CAN (0.1 pF each) and the gates of the error amplifier, about 0.6 pF on each side, which puts the averaging pole near 28 MHz. The error amplifier is a common-centroid PMOS quad (MEA1A, MEA2A, MEA2B, MEA1B, 32/3 um each) on a 40 uA tail. Its NMOS mirror load (MML1, MML2, 8/8 um) is degenerated by RML1 and RML2 (about 10 kohm, 2 um wide), which lowers the load's weight at the input to a quarter. The mirror output integrates on the loop capacitor VINT. VPF, VNRF, VINT, VCP and VCN carry estimated wire loads of 5 to 10 fF. The loop capacitor is split into CL1 (1.7 pF to VSS) and CL2 (1.7 pF to VDD), so VINT starts near mid-supply when the supply ramps from zero with both discharged. Both reach VINT through RLZ (10 kohm), whose zero near 4.7 MHz gives U1 its phase margin once the ten steering copies raise the loop gain. The subtractor pair MQ1 and MQ2 compares VINT with the averaged VP. The current of MQ2 sets VCN through MDN (8/1 um, the density of the NMOS sinks), and the current of MQ1, turned by MK1 and MK2, sets VCP through MDP. In the amplifier, MSP and MSN copy each of them ten times, into AP and out of AN. Icp and Icn move in opposite directions, and both moves shift X the same way. The tails MET and MQT mirror IB, so the loop gain and the slew follow the bias.

The loop output VINT and the subtractor input VCTL are separate ports of `offset_comp`, tied together in `cfoa_core`. `benches/comp_loop.sp` defines its own core with a Tian probe between them. A break at VNR would not work for U1, because the filter's own DC loop moves Y1 and closes the offset loop through VP.

### Figures of the third revision

The rows below are from `signoff sim` with `--schematic` on 2026-12-24, with the cell as committed with this note and the project's top level as it stands. The crossings ran through a scratch configuration that includes `signoff/wimtrimfilter.toml` and adds them as `[[corner]]` entries, for example `signoff sim build/crossings_scratch.toml offset_mean --corner fs_cold --schematic`. The steering currents are from a scratch copy of `benches/offset.sp` that prints them (U1, of 400 uA each). The second revision's residual is that of its drawn core, `signoff sim signoff/wimtrimfilter.toml offset_mean --corner CORNER` on the extracted netlist of that cell.

| Corner | offset_mean U1, U2 (mV) | Second revision, drawn (mV) | Icp, Icn steering (uA) | comp_loop U1 | comp_loop U2 | startup, both cores (us) |
|---|---|---|---|---|---|---|
| tt | 0.41, 0.45 | 1.74, 1.45 | 225, 165 | 72.7 deg at 2.53 MHz | 82.7 deg at 1.45 MHz | 1.15 to 1.16 |
| ss_cold | 0.40, 0.53 |  | 206, 99 | 76.5 deg at 2.14 MHz | 85.2 deg at 1.14 MHz | 1.27 to 1.31 |
| ff_hot | -0.47, -0.62 | 2.73, 4.56 | 246, 261 | 68.8 deg at 2.90 MHz | 79.8 deg at 1.57 MHz | 1.01 to 1.04 |
| fs (fs, RC typ, 3.3 V, 27 C) | 0.50, 0.55 |  | 117, 259 | 71.8 deg at 2.46 MHz | 81.8 deg at 1.44 MHz | 1.18 to 1.19 |
| fs_cold (fs, RC typ, 3.3 V, -20 C) | 0.32, 0.36 |  | 90, 242 | 71.4 deg at 2.51 MHz | 81.6 deg at 1.50 MHz | 1.15 to 1.16 |
| sf (sf, RC typ, 3.3 V, 27 C) | 0.25, 0.29 |  | 335, 65 | 77.8 deg at 2.01 MHz | 84.0 deg at 1.18 MHz | 1.17 to 1.18 |
| sf_cold (sf, RC typ, 3.3 V, -20 C) | 0.18, 0.20 |  | 311, 49 | 78.3 deg at 1.99 MHz | 84.0 deg at 1.19 MHz | 1.09 to 1.14 |
| ff_hot_3v0 (ff, RC bcs, 3.0 V, 85 C) | 0.38, 0.25 |  | 265, 234 | 69.7 deg at 2.81 MHz | 79.9 deg at 1.53 MHz | 1.04 to 1.08 |
| ss_rcbcs_cold (ss, RC bcs, 3.0 V, -20 C) | 0.23, -0.03 |  | 173, 210 | 69.3 deg at 3.10 MHz | 79.8 deg at 1.60 MHz | 1.04 to 1.10 |

The residual without mismatch stays within plus or minus 0.62 mV, and the steering keeps at least 49 uA of each end of its range. At the other crossings of `make crossings` (tt_hot, fs_hot, sf_hot, ss_cold_3v6 and ff_rcwcs_hot) the same deck gives 0.05 to 0.66 mV (scratch runs on the schematic, 2026-12-24), and at sf_hot Icp steers 368 of its 400 uA, the nearest that any corner comes to an end of the range. The loop keeps 68.8 deg or more, with unity gain at 1.14 MHz or above (ss_cold, U2). The offset settles within 1.31 us of the start of the supply ramp, which includes the VCM settling.

With 30 fixed-seed samples at tt (`signoff sim signoff/wimtrimfilter.toml offset --corner tt --schematic --samples 30`), the sigma is 1.76 mV for U1 and 1.90 mV for U2, and with 300 samples 1.91 and 1.82 mV. The same runs before the output stage's references were separated gave 1.80 and 1.71 mV (30) and 1.91 and 1.79 mV (300): every added device shifts the fixed seeds' draws.

### Offset budget of the third revision

Each line of this table had mismatch on in its group alone, with the same 30 seeds, in scratch runs of `benches/offset.sp` at tt on the schematic (2026-12-24, population sigma). The first two lines are the cell before the followers, shifters and replica moved to 0.6 um.

| Group | Devices | Sigma U1, U2 (mV) |
|---|---|---|
| X followers at 0.45 um | MXN, MXP | 1.92, 2.45 |
| Replica at 0.45 um | MRN, MRP | 1.98, 2.56 |
| X followers at 0.6 um | MXN, MXP | 0.67, 0.94 |
| Replica at 0.6 um | MRN, MRP | 0.77, 1.05 |
| PMOS Z mirror | MPI, MPO, MPC | 0.64, 0.76 |
| NMOS Z mirror | MNI, MNO, MNC | 0.46, 0.64 |
| offset_comp | all | 0.61, 0.64 |
| Shift and cascode drops | MIST, MISB, RSP, RSN, RGP, RGN | 0.34, 0.42 |
| Replica dummies | MPIR, MNIR, MISTR, MISBR, RSPR, RSNR | 0.16, 0.20 |
| References | MPD, MPN, MND | 0.14, 0.15 |
| Level shifters, their sources, steering, output stage, the rest of the filter | | 0.06 or less |
| Every device, the cell before the output stage's own references | | 1.77, 1.68 |

The kit gives every device a length sigma of 3 nm whatever its width, and at 0.45 um that term moves the threshold of the followers and of the replica more than their area term does. At 0.6 um it falls to about a third. The Z mirrors reach the offset through Rn, because at DC their imbalance current must leave Z through X.

### Second revision

The sections from here to Ports record the offset loop of the second revision's cell, before the changes above.

#### Loop figures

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

#### Offset budget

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

#### Sizes for the cfoa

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

#### Attempts at the offset rows

| Attempt | Run | offset_u1, offset_u2 (mV) |
|---|---|---|
| First-cut cfoa and offset_comp | signoff run, tt, 30 samples | 7.80, 7.10 |
| offset_comp sized as above, first-cut cfoa | `benches/offset.sp`, scratch, tt, seeds 1 to 30 | 6.81, 6.11 |
| offset_comp sized as above, class-AB cfoa | the same | 4.56, 5.55 |
| the same with the top level that holds out_buf | the same | 4.56, 5.55 |

Both rows stay unmet until the cfoa groups above are resized. The scratch copy with the changes of the last line of the sizes table gives 2.44 mV on `benches/core_offset.sp`.

#### Attempts at the offset sizes in the filter loads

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

The third revision changed these device names against the second, which the floorplan rows of the drawn core name.

| Change | cfoa | offset_comp |
|---|---|---|
| removed | MSPZ, MPZB, MSPC, MSNZ, MSNC (steering copies at Z), MBP2, MBP3, RBP, CBP, MBN1, MBN2, RBN, CBN (cascode references and their nets VBPC, VBNC) | |
| added | RGP, CGP, RGN, CGN (cascode gate drops, nets GPC, GNC), CGR (gate current return), MPIR, RSPR, MISTR, MNIR, RSNR, MISBR (replica dummies, nets DNR, GPR, DPR, GNR), RFPO, CFPO, RFNO, CFNO (references of the output stage's sources, nets VBPO, VBNO) | RLZ (loop zero, net vlc between VINT and CL1, CL2) |
| resized or reconnected | MND, MSP, MSN, MCSP, MCSN, MLSP, MLSN, MXN, MXP, MRN, MRP, MIST, MCSNO; MLSP and MLSN drains on the rails, MRN and MRP drains on DNR and DPR, MCSPO and MCSNO gates on VBPO and VBNO | MDN (8/1 um) |

## Characterisation

You run the design benches of one corner with `design/run_cfoa.sh CORNER [VIEW]` from the project root, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_hot` (tt models at 3.3 V and 85 C) or `ff_hot_3v0`, and VIEW is `schematic` (the default) or `extracted`. The script netlists nothing, so run `make netlists` first, and for the extracted view `make layout` and `signoff extract signoff/cfoa_core.toml cfoa_core`, which write the flat netlist `build/extracted/cfoa_core.spice`. `TEMP_OVERRIDE` and `VDD_OVERRIDE` move the temperature and supply of a corner, for example `TEMP_OVERRIDE=85 VDD_OVERRIDE=3.0 design/run_cfoa.sh tt`. The decks and logs go to `build/design/CORNER` or `build/design/CORNER-extracted`, with `_tTEMP_vVDD` added for an override. The decks name devices as in the schematic, and `design/core_view.py` maps each device onto its extracted fingers (by model, length, gate, body and the pair of drain and source nets), so that a current is the sum over the fingers and a headroom margin the least over them.

### Third revision against the second

The table was made on 2026-12-24 on the schematic view with `design/run_cfoa.sh tt`, `ss_cold`, `ff_hot` and `TEMP_OVERRIDE=85 VDD_OVERRIDE=3.0 design/run_cfoa.sh tt`, once with the cell of the second revision (before, the same decks on a scratch copy of the tree that held that cell's netlists) and once with the cell as committed with this note (after), with IB from an ideal 20 uA source and VCM at 1.28 V.

| Figure at 70 MHz | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after | tt 85 C 3.0 V, before | tt 85 C 3.0 V, after |
|---|---|---|---|---|---|---|---|---|
| X follower current (uA) | 170 | 354 | 142 | 302 | 200 | 407 | 186 | 373 |
| Supply of one cfoa_core (mA) | 1.89 | 2.46 | 1.75 | 2.26 | 2.05 | 2.66 | 1.96 | 2.53 |
| Rn (ohm) | 327 | 177 | 341 | 184 | 325 | 178 | 349 | 193 |
| iz at 70 MHz (pA/rtHz) | 10.99 | 9.45 | 10.21 | 8.57 | 11.49 | 10.18 | 11.34 | 9.85 |
| en (nV/rtHz) | 5.18 | 3.61 | 4.73 | 3.24 | 5.74 | 4.04 | 5.73 | 4.02 |
| eo (nV/rtHz) | 2.47 | 2.50 | 2.22 | 2.25 | 2.75 | 2.81 | 2.74 | 2.80 |
| U1 Iz/Ix | 0.992, 0.80 deg | 0.950, -1.70 deg | 1.056, 0.87 deg | 0.965, -1.22 deg | 0.921, 0.58 deg | 0.924, -2.43 deg | 0.957, 0.61 deg | 0.930, -2.27 deg |
| U2 Iz/Ix | 0.912, -4.05 deg | 0.922, -6.84 deg | 0.934, -4.10 deg | 0.935, -7.03 deg | 0.864, -4.02 deg | 0.899, -6.83 deg | 0.883, -4.18 deg | 0.901, -7.30 deg |
| Sum of the six phases (deg) | -10.03 | -15.03 | -10.24 | -14.87 | -10.22 | -15.86 | -10.98 | -16.88 |
| Rz (kohm) | 439 | 253 | 912 | 334 | 162 | 151 | 158 | 133 |
| Cz (fF) | 50 | 74 | 50 | 73 | 51 | 77 | 54 | 85 |
| IM3 of Iz, 0.71 mA peak (dBc) | -30.4 | -46.4 | -32.4 | -46.0 | -28.2 | -46.8 | -28.5 | -44.6 |
| IM3 of Iz, 0.45 mA peak (dBc) | -37.9 | -54.3 | -39.8 | -53.3 | -35.7 | -55.3 | -35.7 | -52.8 |
| Start-up settling of X1 (us) | 1.05 | 0.86 | 1.19 | 0.95 | 0.94 | 0.79 | 1.10 | 0.93 |

`design/cfoa_im3.sp` drives X of a core with two tones at 69 and 71 MHz, 0.71 mA peak together (0.355 mA each) and 0.45 mA in a second core, with Y at VCM and Z held at VCM through a source. It takes the Z current over one 1 us period after 0.6 us of settling and prints the larger of the 67 and 73 MHz products against the mean of the tones. The stripped CCII of the tool notes loaded X with 700 ohm and swung Y, so its figures compare with these only roughly. The third revision gains 14 to 17 dB over the second at both levels.

The summed lag grows by 4.6 to 5.9 deg. U1's Iz/Ix stays at -1.2 to -2.4 deg through CGR, but U2's Iz/Ix goes from -4.1 to -7.3 deg. The mirrors carry about the current they carried before (the second revision's mirrors also carried the level-shifter and replica currents), so the loss is not the mirror density. It was not isolated further. The stripped CCII of the tool notes gave -6.2 deg at 0.35 mA, where the cascode gates also follow the mirror gates. Rz at 70 MHz is 133 to 334 kohm, below the second revision's at every corner, and the loss was not isolated either. The top level's lead and capacitors must be solved again for this lag.

The second revision's table on both views follows.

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

`design/cfoa_headroom.sp` sets Y and Z to VCM - 0.25 V, VCM and VCM + 0.25 V with -0.71, 0 and +0.71 mA out of X and out of O (the two-tone peaks), and prints Vds - Vdsat of every device of the core with the offset loop settled at each point, VCM at 1.28 V. The table lists every device below zero in the runs of the table above. A negative X current pushes current into X.

| Run | Y = VCM - 0.25 V | Y = VCM | Y = VCM + 0.25 V |
|---|---|---|---|
| ss_cold, before | MSN -0.22 V, MCSN -0.15 V, MRP -0.16 V (-0.71 mA), MCSNO -0.11 V, MNC -0.07 V, MSNC -0.04 V; offset_comp MML2 -0.44 V | MSN -0.03 V, MPO -0.07 V (+0.71 mA) | MPO -0.06 V (+0.71 mA) |
| ss_cold, after | MNC -0.19 V (-0.71 mA), MSN -0.17 V, MCSN -0.13 V, MCSNO -0.07 V, MXP -0.03 V (-0.71 mA) | none | MSP -0.02 V |
| tt, 85 C, 3.0 V, before | MSN -0.23 V, MRP -0.28 V, MPO -0.17 V, MCSN -0.15 V, MCSNO -0.11 V, MXP -0.10 V, MNO -0.10 V, MNC -0.10 V, MSNC -0.09 V; offset_comp MML2 -0.47 V | MPO -0.21 V (+0.71 mA), MRP -0.15 V, MNO -0.13 V (-0.71 mA) | MPO -0.18 V, MNO -0.15 V, MRN -0.05 V |
| tt, 85 C, 3.0 V, after | MNC -0.26 V (-0.71 mA), MSN -0.16 V, MXP -0.15 V (-0.71 mA), MCSN -0.14 V, MCSNO -0.06 V | MNC -0.04 V (-0.71 mA) | MXN -0.04 V, MSP -0.03 V, MPC -0.01 V (+0.71 mA) |

With Y at VCM and no X current, the sinks MCSN, MSN and MCSNO keep 0.06, 0.08 and 0.13 V at 85 C and 3.0 V (before 0.06, 0.06 and 0.08 V) and 0.03, 0.03 and 0.12 V at ss_cold. The 8/1 um NMOS reference took about 0.05 V off the sinks' Vdsat, and the replica on its own dummies no longer leaves saturation. The low side of the window is still short by about 0.15 V at ss_cold, as in the second revision: the sinks need AN = Y - Vgs(MLSN) about 0.3 V above VSS. MNC leaves saturation when Z is low and the NMOS mirror carries the peak, since DP and NZ rise with the mirror current. In the filter the X current and the Z voltage of an integrator peak in quadrature, so this corner of the bench is harsher than the filter.

An NMOS reference of 16/1 um with every NMOS sink and MDN twice as wide again was tried (scratch, 2026-12-24). It gave MCSN, MSN and MCSNO 0.10, 0.12 and 0.17 V at 85 C and 3.0 V and took 0.03 to 0.04 V off the sinks' shortfall at ss_cold, but the summed lag at tt grew from -15.7 to -16.6 deg, mostly in U1's O/Z, and a larger CFN won back only 0.3 deg of it. It was not kept.

#### Headroom of the second revision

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

### Filter on the schematic with the third revision's cell

These figures are from `signoff sim signoff/wimtrimfilter.toml BENCH --corner tt --schematic` on 2026-12-24 (`--at temp=27,85` for noise and `--at temp=27` for im3), with the cell as committed with this note and the project's top level unchanged. That top level (banks, C1, C2 and the lead) was solved for the second revision's drawn core, so these rows show where the new cell leaves it, not what it can reach.

| Bench | Figure |
|---|---|
| trim | f0 at code 8 90.18 MHz, so the trim picks code 0: 67.02 MHz (4.26 %) and -7.62 dB at the pin; the peak of V(OUT)/V(EMF) at code 8 is -9.9 dB at 90.0 MHz |
| noise | 42.2 nV/rtHz at 27 C and 45.6 nV/rtHz at 85 C (code 0, through a pin gain of about 0.40) |
| im3 | -15.4 dBc with 96.5 mVpp in each tone at OUT (code 0, tones at 66 and 68 MHz) |
| power | 17.75 mW |
| offset (30 samples) | sigma 1.76 mV (U1) and 1.90 mV (U2) |

Rn fell from 327 to 177 ohm and the summed lag grew by about 6 deg, while R1, Rq and Rb were solved with the old Rn as part of them and the lead with the old lag. f0 at code 8 then sits 29 % above the trim aim of 70 MHz, beyond the trim range, and Q and the gain are off their design. The split between these causes was not measured. The pin gain of 0.40 multiplies the noise and the source level of the im3 bench by 2.5, so neither row can be read against its limit until the top is solved again.

### Second revision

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
| With the level-shifter drains on 4 to 8 kohm rppds to the rails and 2 pF from each drain into the opposite mirror input, U2's Iz/Ix fell to 0.82 at 70 MHz (third revision, tt). | The capacitor hangs the rppd on the mirror input, which at 70 MHz takes its share of the mirror current. | The shifter drains go straight to the rails, and the gate current returns through CGR. |
| A capacitor from X into DP or DN took U1's Iz/Ix from -7.0 to -7.4 deg. | DN and DP move the same way when the X current changes, so either capacitor lowers the Z current where X follows Y. | The capacitor feeds a cascode source (NZ), whose current reaches Z through MNC. |
| A 150 to 250 fF capacitor from X to Z led U1 by up to 2.5 deg but brought U2's Iz/Ix to 0.76 to 0.83 and Rz to 51 to 74 kohm. | Z's own voltage drives current back into X through it, and X loads Z with Rn. | As the row above. |
| From X into NZ, 150 fF brought U1's Iz/Ix to -1.7 deg and U2's to -7.7 deg (from -5.9 deg). | In U2 X carries Rn times the X current, so the capacitor's current lags there. | CGR is taken from VNR, which follows Y without the X current (U2 unchanged at -7.0 deg). |
| The first cascode gate drops left PZ 0.2 V above DN and NZ 0.4 V below DP, and the mirrors' DC ratio was 0.89. | A larger drop lowers a PMOS cascode's source, and the NMOS cascode carries body effect that its input does not. | RGP 77 kohm and RGN 87 kohm, ratio 0.95 to 0.97. |
| With the level shifters and followers at twice the second revision's current, the offset loop ran out of steering at fs (-12.7 mV) and fs_cold (-30.9 mV), and at tt Icp sat at 78 of 240 uA. | The X - Y offset of the translinear loop follows the fast NMOS against the slow PMOS, and the shifters were centred on another density. | Ten steering copies (0 to 400 uA) and MLSP in more fingers, which centres tt at 225 and 165 uA. |
| With ten steering copies, U1's comp_loop margin fell to 50 to 54 deg at 1.9 to 2.5 MHz. | The loop gain rose with the copies, and the averaging and steering-gate poles sit near 16 to 28 MHz. | RLZ, 10 kohm in series with the loop capacitor, puts a zero near 4.7 MHz (68.7 to 85 deg). |
| With the output stage's sources on the shared VBP and VBNF, U1's O/Z lagged 3.3 deg at tt (2.7 deg in the second revision) and Rz was 151 kohm. | APO and ANO moved the shared references through the sources' Cgd, once MCSNO was twice as wide for the 8/1 um reference. | MCSPO and MCSNO have references of their own (2.4 deg, 253 kohm). |
| The first 0.35 mA cell gave 3.68 and 3.75 mV of offset sigma (30 samples, schematic). | The followers and the replica at 0.45 um gave about 2 to 2.5 mV each through the kit's length mismatch. | Followers, replica and shifters at 0.6 um (1.77 and 1.68 mV). |

## Open items

The following targets are not met by the third revision's cell. Each figure is from the runs above, on the schematic view.

- The six loop elements lag 14.9 to 16.9 deg in sum at 70 MHz on the schematic, against 10.0 to 11.0 deg for the second revision's cell, mostly U2's Iz/Ix (-6.8 to -7.3 deg). The spread over the four runs is 2.0 deg, against 1.0 deg before. The top level must be solved again for it, and the layout will add to it.
- Rz at 70 MHz is 133 to 334 kohm, below the 300 kohm of the architecture except at ss_cold.
- The Y window at ss_cold is short by about 0.15 V on the low side at VCM 1.28 V, and MNC leaves saturation when Z is 0.25 V below VCM with the peak current into X (see Headroom). The sinks keep 0.06 to 0.13 V at 85 C and 3.0 V, short of 0.1 V for MCSN and MSN.
- iz is 8.6 to 10.2 pA/rtHz and en 3.3 to 4.1 nV/rtHz, at the stripped bench's level for 0.35 mA.
- One cfoa_core draws 2.26 to 2.66 mA (2.46 mA at tt), and the filter draws 17.75 mW at tt. At 0.5 mA of X idle current it would reach about 20.1 mW.
- `make layout` stops on this schematic (`xamp_XMRN has 7 fingers, which can't be drawn in units of 2`, and the floorplan rows still name the removed devices), so `make` and CI fail until the core is drawn again.
- The drawn core is still the second revision's cell, so every row on the extracted netlist, offset_mean among them, measures that cell until the core is drawn again. The device names that changed are listed under Ports.

The second revision's open items stand for its drawn core: a lag of 18.9 to 21.1 deg in sum on the extracted view, offset sigma of 2.70 mV for core_offset and 3.50 and 2.52 mV for the filter rows, Rn of 331 to 356 ohm, iz of 9.9 to 11.1 pA/rtHz and a window of VCM - 0.05 V to VCM + 0.20 V at ss_cold.
