# CFOA and offset loop

The filter uses two instances of one current-feedback op-amp, `cfoa_core` in `spice/cfoa_core.spice`. It joins the amplifier `cfoa` (`xschem/cfoa.sch`) with its offset compensation `offset_comp` (`xschem/offset_comp.sch`). The core follows the CCII+ law: X follows Y, the current that flows into X flows into Z, and O follows Z.

## Amplifier

### X stage

Y drives the PMOS level shifter MLS, which sits in its own well and carries 100 uA from MCP. Its source, node A, drives the NMOS follower M1, whose source is X. M1 carries 400 uA. Its drain current is folded at node F by the PMOS cascode MC into node D, and D drives the NMOS shunt M3 at X. This local loop holds the current of M1 constant, so X follows A, and every change of the X current is taken by M3. M3Z shares the gate D and copies the shunt current into Z, so the copy adds no mirror pole. MIB (150 uA) and MIZ (550 uA) supply the standing currents at X and Z, and M3C and M3ZC hold M3 and M3Z at the same drain voltage. The stage is class A with 0.55 mA in M3, which covers the 0.45 mA peak at X1 without a second, competing loop.

The kit has no isolated HV NMOS, so M1 has body effect and X follows Y with a gain of about 0.84 (table below), which moves by less than 2% over the corners. The output follower M1O has the same body effect. You must count both gains in the filter's w0 and Q.

### Output buffer

Z drives the same folded follower (MLSO, M1O, MCO, M3O), loaded by O. M3O carries 0.6 mA standing current for the 0.5 mA peak that U1 drives into Rq, Rb and 2 pF.

### Compensation

Each local loop is closed with a Miller capacitor across its shunt: CCX (0.3 pF, D to X) and CCO (0.6 pF, DO to O). The local loops are then stable with the real loads, but the followers add a lag of several degrees at 70 MHz. The phase lead that cancels it is not in the core. The filter's top puts an rppd in series with each integrator capacitor, so that each integrator gets its own lead of w Rc C (filter notes). An earlier revision had one lead resistor (RSZ, 220 ohm) inside the core between the Z mirror node and the Z pin, and the tables below were measured with it. Note that any such lead follows the rppd and cap_cmim corners, while the lag follows the MOS corner and temperature.

### Bias

IB is the gate and drain of the PMOS diode MPD, which takes the 20 uA that the bias block sinks. MPN and MND make the NMOS reference VBN. MPH and MNH make a high-overdrive PMOS reference VBH for the fold sources and the standing sources, which keeps their capacitance and noise low. MBC1 to MBC3 set the fold cascode gate about 2 V below VDD, and MBN1, MBN2, RBN, RBP, MBP1 and MBP2 set the cascode gates.

## Offset loop

The replica MR is half of M1, with the same 5 um fingers, driven from A and with its drain on the fold node F, so its drain voltage matches that of M1. Its source VNR carries the X level without the X current.

`offset_comp` averages VP (= Y) and VNR through 50 kohm and 0.5 pF (6 MHz), and compares them in a common-centroid PMOS quad (MEA1A, MEA2A, MEA2B, MEA1B) with a 40 uA tail. The quad's mirror output integrates on the loop capacitor VINT. The loop capacitor is split into CL1 (2 pF to VSS) and CL2 (2 pF to VDD), so VINT starts near mid-supply when the supply ramps from zero with both discharged. The subtractor pair MQ1 and MQ2 compares VINT with the averaged VP. The current of MQ2 sets VCN through MDN, and the current of MQ1, turned by MK1 and MK2, sets VCP through MDP. In the amplifier, MSP and MSN copy them onto node A. Icp and Icn move in opposite directions, so the level-shifter current moves by up to 40 uA either way around 100 uA while their sum stays constant.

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

The first two tables of this section were measured with RSZ in the core, before the phase lead moved to the top. The present core, without RSZ, was run again with `design/run_cfoa.sh CORNER` on 2026-12-23:

| Figure at 70 MHz, present core | tt | ss_cold | ff_hot | tt, 85 C |
|---|---|---|---|---|
| Rn (ohm) | -1.9 + j29.1 | -2.2 + j26.5 | -1.4 + j35.4 | -1.4 + j39.3 |
| Ro (ohm) | -0.7 + j34.1 | -0.9 + j36.1 | -0.3 + j34.8 | 0.1 + j42.5 |
| Iz/Ix | 0.996, -2.6 deg | 0.997, -2.3 deg | 0.995, -3.1 deg | 0.995, -3.1 deg |
| Rz (kohm) | 34.2 | 25.9 | 36.4 | 37.6 |
| Cz (fF) | 111 | 119 | 111 | 116 |
| Cn (fF) | 144 | 159 | 122 | 129 |
| Vx/Vy | 0.840, -5.4 deg | 0.822, -6.1 deg | 0.852, -5.0 deg | 0.841, -6.0 deg |
| U1 integrator, no lead (deg) | -25.1 | -25.9 | -26.0 | -29.6 |
| U2 integrator, no lead (deg) | -13.5 | -12.4 | -15.3 | -17.0 |
| sum (deg) | -38.6 | -38.4 | -41.2 | -46.6 |
| U1 X stage loop | 50.0 deg at 468 MHz | 50.6 deg at 487 MHz | 50.8 deg at 425 MHz | 53.3 deg at 400 MHz |
| U1 output loop | 41.8 deg at 299 MHz | 42.6 deg at 294 MHz | 42.8 deg at 292 MHz | 47.0 deg at 264 MHz |
| en (nV/rtHz), in (pA/rtHz) | 17.5, 23.2 | 16.2, 22.2 | 18.7, 23.9 | 19.1, 23.5 |

Without a lead the two integrators lag by 38 to 47 deg, which the rppd leads of the top cancel at tt only. The U1 output loop's margin here is below the 46.8 deg it had with RSZ, and close to the 39 to 42 deg that the x_loop bench measures in the filter. The headroom run at ss_cold found the same devices out of saturation as the paragraph on cfoa_headroom below reports (MCP -0.14 V, MSP -0.20 V, MCPO -0.11 V, MQT -0.12 V, MML2 -82 mV).

You run the design benches of one corner with `design/run_cfoa.sh CORNER` from the project root, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_hot` (tt models at 3.3 V and 85 C) or `ff_hot_3v0`. The script netlists nothing, so run `make netlists` first. It writes its decks and logs to `build/design/CORNER`. The figures below are from runs made on 2026-12-23 with the cells as committed with this note.

`design/cfoa_ac.sp` loads one core as in the filter: X1 with 570 ohm and 0.2 pF, O with 276 ohm and 2 pF, the U2 integrator with Rb = 336 ohm and 2.4 pF, and the U1 integrator driven at Y with R1, Rq, 9.9 pF, Rb and 2 pF. Integrator phase errors are taken against +90 deg (U2) and -90 deg (U1), so a positive value is a lead. The Rb path is the phase that U1's output impedance adds to U2's input current.

| Figure at 70 MHz | tt | ss_cold | ff_hot | tt, 85 C |
|---|---|---|---|---|
| Rn (ohm) | 0.5 + j30.2 | 1.4 + j27.9 | 0.5 + j36.3 | 0.9 + j40.3 |
| Ro (ohm) | 0.9 + j38.7 | 0.6 + j41.1 | 1.7 + j39.3 | 2.6 + j48.5 |
| Iz/Ix | 0.994, -2.9 deg | 0.994, -2.7 deg | 0.993, -3.4 deg | 0.993, -3.5 deg |
| Rz (kohm) | 34.1 | 25.6 | 36.3 | 37.2 |
| Cz (fF) | 112 | 119 | 112 | 116 |
| Cn, X node seen from Z (fF) | 143 | 158 | 121 | 127 |
| Vx/Vy | 0.840, -5.4 deg | 0.822, -6.1 deg | 0.852, -5.0 deg | 0.841, -6.0 deg |
| U1 integrator (deg) | +17.8 | +19.5 | +14.1 | +13.0 |
| U2 integrator (deg) | -0.9 | +1.2 | -3.8 | -4.4 |
| sum (deg) | +16.9 | +20.7 | +10.2 | +8.6 |
| Rb path (deg) | -6.6 | -7.0 | -6.6 | -8.2 |
| en (nV/rtHz) | 17.5 | 16.2 | 18.7 | 19.1 |
| in, Z short-circuit (pA/rtHz) | 23.2 | 22.2 | 23.9 | 23.4 |

Cz is the admittance at the Z pin, so it holds the 30 fF wire load at the pin and, through RSZ, the mirror node.

`design/cfoa_loops.sp` breaks each local loop at the shunt gate with a Tian probe (two AC runs) and prints its margin. U1 has R1 with the source, Rq and 0.2 pF on X and Rb with 2 pF on O. U2 has Rb and 0.2 pF on X and 50 fF on O.

| Local loop | tt | ss_cold | ff_hot | tt, 85 C |
|---|---|---|---|---|
| U1 X stage | 48.4 deg at 500 MHz | 49.4 deg at 524 MHz | 49.1 deg at 455 MHz | 52.0 deg at 430 MHz |
| U1 output | 46.3 deg at 287 MHz | 46.5 deg at 281 MHz | 47.8 deg at 282 MHz | 51.8 deg at 253 MHz |
| U2 X stage | 65.9 deg at 396 MHz | 66.2 deg at 423 MHz | 66.2 deg at 347 MHz | 68.2 deg at 327 MHz |
| U2 output | 109 deg at 1.52 GHz | 109 deg at 1.55 GHz | 110 deg at 1.36 GHz | 109 deg at 1.33 GHz |

At the ff crossing with 3.0 V (`ff_hot_3v0`) the four margins are 50.3, 49.4, 66.7 and 109 deg.

`design/cfoa_headroom.sp` sets Y and Z to VCM - 0.3 V, VCM and VCM + 0.3 V with -0.45, 0 and +0.45 mA at X, and prints Vds - Vdsat of every device. At ss_cold (3.0 V, -20 C) every device of the signal path keeps at least 20 mV except at Y = VCM + 0.3 V, where the level-shifter sources MCP (-0.14 V), MSP (-0.20 V), MCPO (down to -0.16 V) and the subtractor tail MQT (-0.12 V) leave saturation. At Y = VCM - 0.3 V the error-amplifier load MML2 sits 80 mV inside triode. X - Y stays within -1.3 to +8.3 mV over the nine cases, because the offset loop moves node A. At tt only MCPO reaches -31 mV at the worst case, at ff_hot the smallest margin is 19 mV (M3Z), and at ff_hot_3v0 MCPO, MSP and MCP reach -0.10, -0.07 and -0.04 V at Y = VCM + 0.3 V.

## Sign-off benches

These figures are from `signoff sim signoff/wimtrimfilter.toml BENCH --corner CORNER` on 2026-12-23, on the schematic, with the project's top level.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp_loop, U1 | 57.3 deg at 1.83 MHz | 57.5 deg at 1.62 MHz | 60.3 deg at 1.91 MHz |
| comp_loop, U2 | 72.4 deg at 1.19 MHz | 72.0 deg at 1.07 MHz | 74.2 deg at 1.22 MHz |
| startup, U1 and U2 (us) | 0.66, 0.73 | 0.73, 0.84 | 0.57, 0.63 |
| power (mW) | 19.15 | not run | not run |
| offset sigma of 30 samples, U1 and U2 (mV) | 7.8, 5.5 | not run | not run |

The offset loop meets the 45 deg row with margin, but U1 misses the 60 deg design target by about 3 deg at tt and ss_cold. Power holds both cores, the bias block and vcm_gen, and leaves 0.85 mW below the 20 mW row.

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

## Open items

The following targets are not met in this revision.

- Rn is 28 to 40 ohm and Ro is 39 to 49 ohm at 70 MHz, mostly inductive, against 15 and 20 ohm. The local loops can't be faster with these devices at this current, because their second poles sit at a few hundred MHz.
- The sum of the integrator phase errors is +8.6 to +20.7 deg against +/-0.6 deg. A passive lead tracks the passives, the lag tracks the MOS corner and temperature, so the spread across corners stays near 12 deg.
- en is 16 to 19 nV/rtHz and the Z current noise 22 to 24 pA/rtHz, against 2.5 nV/rtHz and 7 pA/rtHz in the noise budget. By hand estimate, the level shifter, whose overdrive must match that of M1, and the 100 uA source MCP dominate en.
- The offset sigma is 7.8 mV (U1) and 5.5 mV (U2) against 3 mV. A threshold sensitivity scan of one core at tt, run outside the project on 2026-12-23 (1 mV in series with each gate, with Avt of 6.9 mV um for NMOS and 5.5 mV um for PMOS from the kit's mismatch models) gives 4.0 mV, led by MNH (2.3 mV), the replica pair MR and M1 (1.9 and 1.4 mV) and MIR (1.1 mV). The scan leaves out the other mismatch parameters of the models and the resistors.
- At ss_cold with Y at VCM + 0.3 V the level-shifter sources leave saturation, as listed above.
- Vx/Vy is about 0.84 because of body effect, and the output follower M1O has the same body effect.
- The input buffer and the output are class A, not the class-AB translinear buffer and class-AB follower of the specification. Class A was taken so that each local loop has one high-impedance node and the Z copy shares its gate.
