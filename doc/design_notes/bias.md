# Bias and common-mode reference

## Bias mirrors and gm servo

The bias cell sinks one current for each CFOA core (IB1, IB2), one for out_buf (IB3) and one for vcm_gen (IB4). IB1 to IB3 are each the sum of two cascoded 10 uA copies of the gm servo's current at tt, so they move with it. IB3 is built the same way, because the output resistance of out_buf sits in series with its rppd divider. IB4 is two 10 uA copies of the servo as well, so that VCM, the Vgs of a diode in vcm_gen, holds over the RC corners and climbs with temperature as the cores' window does (Common-mode reference below).

The servo is a constant-gm loop in the manner of a beta multiplier, built from a replica of the CFOA's X follower pair. Each of its two branches holds an NMOS diode (MRN1, MRN2) under a PMOS diode in its own well (MRP1, MRP2), so the stack voltage is Vgs + Vsg of the pair and neither device has body effect. The second branch is `branch_ratio` times wider and carries the rppd RG in series. The amplifier MA, MB, MLA and MLB drives the common gate of the PMOS sources MP1 and MP2 until both stacks reach the same voltage at equal currents. The small-signal resistance of the replica pair, 1/(gm_n + gm_p), is then a fixed fraction of RG at every corner and temperature. MP3 copies 7/8 of the branch current into the output mirror (MCS, MOS), whose half-size copies MC1 to MC3, MO1 to MO3, MCR1 to MCR3 and MOR1 to MOR3 give the outputs. MCR4, MOR4, MCS4 and MOS4 copy the servo's output mirror into IB4.

The replica is one finger of each X follower of `cfoa` (MXN, 48/0.45 um in 8 fingers, and MXP, 40/0.45 um in 8 fingers), so it has their length and finger width. At tt it carries 22.9 uA, which is the density of the 183 uA that the followers carry with 20 uA at IB. One parameter line in the schematic sets both ratios:

| Parameter | Value | Meaning |
|---|---|---|
| `replica_ratio` | 8 | CFOA X follower width over replica width, with the finger count scaled alike |
| `branch_ratio` | 8 | width and finger count of the second branch over the first |

Until the f0 drift after trim was measured on the drawn core, each output took only half of the servo's correction, because the CFOA's translinear loop already moves its follower current with the process corner. At a fixed IB the followers carry 149 uA at ss_cold and 211 uA at ff_hot against 183 uA at tt, which holds the CFOA's Rn within -3% and +10% of rppd, and a full servo left Rn at +14% (ss_cold) and -8% (ff_hot) against rppd (tables below, taken with the half split). The trim takes out that process spread. What it cannot take out is the drift from 27 C, and there the half split left f0 4.9 % low at 85 C on the extracted core, mostly through the Z mirror gains at 70 MHz. The full servo raises the current at 85 C by about 17 % and holds f0 within 1.5 % over temperature at 3.6 V (doc/design_notes/filter.md, Attempts at the f0 drift after trim), so every output now follows the servo in full. The cost is more lag at ss_cold, where the servo current is lowest.

The 20 uA that the bench sources into IREF also sets the servo amplifier's tail (MT, 10 uA).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | |
| IREF | input | 20 uA sourced by the bench, pin at two gate-source voltages above VSS |
| IB1, IB2 | output | one core each, 20 uA at tt, servo-scaled |
| IB3 | output | out_buf, 20 uA at tt, servo-scaled |
| IB4 | output | vcm_gen, 20 uA at tt, servo-scaled |

### Loop and start-up

The loop's dominant pole is CC (about 0.6 pF from the servo gate to VDD), which also holds the Vsg of MP1 to MP3 at radio frequencies. RZ (about 2.6 kohm) sits between the amplifier output and that gate. It adds a zero and gives the testbench a place to break the loop: a series voltage across a resistor is the same as a current across it, so `benches/gm_servo.sp` injects currents at both ends of RZ (Tian's method) and scales them with a copy of RZ at the same corner.

A loop of this kind also has a zero-current state. MSP (a weak, long PMOS) pulls the gate of MSU high, and MSU pulls the servo gate down, until the replica conducts and MSN takes the gate of MSU back to VSS. With the circuit running, the start-up branch draws well under 1 uA.

`benches/gm_servo.sp` prints `pm_deg` once and `start_us` once for each output, where `start_us` is the time from the start of a 0.2 us supply ramp, with every capacitor discharged, until the output stays within 1% of its final value. It also prints `ugf_mhz` and `ib_ua`. `pm_deg` needs a row of the project's own at 45 deg or more, as the specification asks of the offset loop.

### Design runs

You run both decks of one corner with `design/run_bias.sh CORNER` after `make netlists`, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_cold` and `tt_hot` (tt models at 3.3 V and -20 or 85 C), `ff_hot_3v0`, `sf_rcbcs` (sf models, RC bcs, 3.3 V, 27 C) or `fs_rcwcs`. The script writes to `build/design/bias_CORNER`. `design/bias_servo.sp` prints the replica's 1/(gm_n + gm_p), RG, their ratio, the output current and its sensitivity to VDD. The figures below were printed by that script on 2026-12-23, on the schematic, with the half split of the earlier revision. The column Rn is the replica figure divided by `replica_ratio`, which is the follower pair's 1/(gm_n + gm_p) at its density, without body effect.

| Corner | Rn (ohm) | RG (kohm) | Rn x 8 / RG | IB (uA) | pm_deg | UGF (MHz) | start_us | DC (%/V) | 70 MHz, source (%/V) | 70 MHz, core copy (%/V) | 70 MHz, copy with 1 pF (%/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 339 | 17.15 | 0.1579 | 19.92 | 80.7 | 7.81 | 0.352 | 0.10 | 0.67 | 57 | 14 |
| ss_cold | 366 | 18.73 | 0.1561 | 17.99 | 80.4 | 7.97 | 0.403 | 0.16 | 0.63 | 68 | 16 |
| ff_hot | 314 | 15.61 | 0.1609 | 22.98 | 81.1 | 7.41 | 0.314 | 0.09 | 0.70 | 45 | 12 |
| tt, -20 C | 333 | 17.04 | 0.1564 | 18.97 | 80.1 | 8.66 | 0.337 | 0.08 | 0.75 | 60 | 15 |
| tt, 85 C | 347 | 17.33 | 0.1602 | 21.33 | 81.4 | 6.84 | 0.362 | 0.16 | 0.58 | 53 | 12 |
| ff, 85 C, 3.0 V | 314 | 15.61 | 0.1610 | 22.92 | 81.2 | 7.34 | 0.331 | 0.50 | 0.82 | 46 | 12 |
| sf, RC bcs | 309 | 15.45 | 0.1599 | 21.59 | 81.0 | 8.08 | 0.323 | 0.16 | 0.81 | 49 | 13 |
| fs, RC wcs | 368 | 18.85 | 0.1561 | 18.64 | 80.4 | 7.55 | 0.375 | 0.08 | 0.57 | 65 | 14 |

The servo holds its replica within -1.2% and +2.0% of its tt ratio to RG over every case. The output current moves from 18.0 uA (ss_cold) to 23.0 uA (ff_hot). Over 30 fixed-seed mismatch samples at tt (seeds 1 to 30, scratch runs of the same decks), the replica ratio has a sigma of 2.1% and the current 2.1%, `pm_deg` stays between 78.4 and 83.0 deg and `start_us` between 0.34 and 0.36 us. That spread is common to both cores, so the f0 trim takes it out.

What counts is the CFOA's own Rn and Ro against rppd. These come from `design/cfoa_ac.sp` run in the run folder with its ideal 20 uA IB sources replaced by two bias cells (scratch runs, 2026-12-23, schematic, the cfoa as merged):

| Corner | Rn/rppd, fixed IB | Rn/rppd, bias cell | Ro/rppd, fixed IB | Ro/rppd, bias cell |
|---|---|---|---|---|
| tt | 0.1446 | 0.1449 | 0.0825 | 0.0827 |
| ss_cold | 0.1402 | 0.1498 | 0.0786 | 0.0847 |
| ff_hot | 0.1589 | 0.1453 | 0.0899 | 0.0824 |
| tt, -20 C | 0.1398 | 0.1446 | 0.0802 | 0.0832 |
| tt, 85 C | 0.1535 | 0.1474 | 0.0864 | 0.0829 |
| sf, RC bcs | 0.1649 | 0.1555 | 0.0907 | 0.0862 |
| fs, RC wcs | 0.1386 | 0.1444 | 0.0757 | 0.0794 |

With the bias cell, Rn tracks rppd within -0.2% and +1.7% from -20 to 85 C at tt and within +3.4% at the three corners, against -3.3% to +6.2% and +9.9% at a fixed IB. The sf crossing still leaves +7.3%. The half-and-half split was set from the tt, ss_cold and ff_hot rows, and a larger servo share would help ff_hot and sf but hurt ss_cold.

Because the filter is trimmed at 27 C and 3.3 V, the drift from that point matters most. At 3.3 V, with each MOS corner on its own RC corner (same scratch deck):

| MOS corner | Rn/rppd at -20, 27, 85 C, fixed IB | Rn/rppd at -20, 27, 85 C, bias cell | Ro/rppd at -20, 27, 85 C, bias cell |
|---|---|---|---|
| ss, RC wcs | 0.1351, 0.1395, 0.1479 | 0.1446, 0.1451, 0.1476 | 0.0831, 0.0825, 0.0826 |
| ff, RC bcs | 0.1459, 0.1511, 0.1608 | 0.1450, 0.1453, 0.1476 | 0.0834, 0.0831, 0.0833 |

From 27 C, Rn moves -0.3 to +1.7% with the bias cell against -3.4 to +6.4% at a fixed IB, and Ro stays within 0.8%. The larger ss_cold figure in the table above comes from the 3.0 V supply of that corner.

### Supply sensitivity

The DC sensitivity is the change of IB1 for 0.1 V either side of the corner's supply, relative to IB1. It stays at or below 0.16%/V except at ff, 85 C and 3.0 V, where the servo's PMOS sources approach triode and it reaches 0.5%/V. The servo holds its own branch current against VDD, and MP3 has its drain referred to VSS like MP1 and MP2, so its Vds moves with VDD exactly as theirs does.

At 70 MHz the output as a current source (IB2 held at a fixed voltage against VSS) moves by 0.57 to 0.82% of its value per volt of supply. CC holds the PMOS gates to VDD, and CB, CBR (1 pF each) and CBC (0.5 pF) hold the output mirror gates to VSS. The column "core copy" is the current in a PMOS copy of an 8/1 um diode load at IB1, as a core mirrors its bias: 45 to 68%/V. That path is the capacitance of the IB node to VSS (the output cascodes' drains and the wire), which moves the load diode's gate with VDD. It is not in the bias cell, and a 1 pF capacitor from the diode's gate to VDD lowers it to 12 to 16%/V. Each block that takes a current from IB1 to IB3 should therefore decouple its diode to VDD, or filter the gate line of its mirrors as `cfoa` does.

### Design failures

| Failure | Cause | Fix |
|---|---|---|
| In the first servo at tt and -20 C, the two stacks settled 25 mV apart and the current read 28 uA against 30 uA at 27 C. | The start-up pull-down was still half on (its gate at 0.75 V), because MSN was too weak against the pull-up MSP. | MSP became 0.5/40 um and MSN 4/1 um, and the start-up gate now sits below 30 mV at every corner. |
| With the placeholder replica (NMOS 2.7/0.45 um at 20 uA) and a `branch_ratio` of 4, the replica's resistance moved -4.7% against RG from -20 to 85 C at tt. | The follower pair runs away from square law at that density, and the beta-multiplier condition holds 1/gm only in square law. | A `branch_ratio` of 8, which left 1.5%. At the density of the class-AB cfoa's followers, ratios of 4 to 8 all gave +2.4 to +2.6% over temperature, and 8 was kept. |
| With the full servo on each output, the class-AB cfoa's Rn moved +14% (ss_cold) and -8% (ff_hot) against rppd, worse than at a fixed IB. | The cfoa's translinear loop already moves the follower current with the corner, so the servo's correction came twice. | Half of each output came from the servo and half from IREF. |
| With the half split, f0 on the extracted core fell 4.9 % from 27 to 85 C after trim. | The Z mirror gains and U1's Vx/Vy fall with temperature at a current that rises only half as much as the servo's. | Every output follows the servo in full, and the trim takes out the larger process spread of Rn. |
| With vcm_gen fed from IREF into 64 kohm, trim_high fell to 19.2 % at ff_hot. | VCM followed the rppd bcs corner down to 1.14 V, where the cores' level-shifter sinks leave saturation at 85 C. | 67 kohm, so VCM is 1.20 V at ff_hot. |
| With half of IB4 from the servo, ss_cold missed f0_after_trim (6.3 %) and both ends of the trim range. | The servo's current rises at 85 C, so VCM rose to 1.39 V at ss and 85 C. | IB4 is a fixed copy of IREF again. |
| The output, held at a fixed voltage, moved by 10%/V of supply at 70 MHz. | The output mirror gate had 0.15 pF to VSS, and the cascode gate none, against the drain capacitance of MP3 to VDD. | CB is 1 pF and CBC 0.5 pF, which gives 1.1 to 1.6%/V. |

## Common-mode reference

vcm_gen mirrors the 20 uA of IB4 through a PMOS pair (MPV1, MPV2, 32/4 um) into an NMOS diode (MNV, 2/2 um) to VSS, so VCM is the diode's Vgs: 1.24 V at tt, and it hardly moves with the supply. At this density the diode runs above its zero-temperature-coefficient point, so VCM climbs about 1.3 mV/K. Because IB4 follows the servo, whose current is set against an rppd, VCM does not follow the RC corner, and it sits about 28 mV higher at ss and 15 mV lower at ff than at tt at the same temperature. A 2 pF cap_cmim (CD) decouples VCM to VSS, and CPV holds the mirror's Vsg against supply ripple.

VCM sets both cores' common mode. It is U2's Y, and U1's X1 and Y1 rest at it too, because the input coupling capacitor of the top leaves IN's DC level out of the filter (doc/design_notes/filter.md). The cores' f0 depends on that level: f0 at code 8 rises with the common mode at low levels, where the level-shifter and steering sinks near triode, peaks near 1.35 to 1.40 V at 3.0 V, and falls above, where the PMOS sources lose their room at 85 C. `python3 design/vcm_scan.py --grid ...` prints f0 at code 8 against an ideal VCM at the trim point and the four ends of supply and temperature. On the extracted core, with the source coupled through 10 nF (2026-12-25, before the input coupling capacitor was added):

| Corner | f0 at 27 C, 3.3 V, VCM 1.25 / 1.35 / 1.45 V | f0 at 85 C, 3.0 V, VCM 1.25 / 1.35 / 1.45 V | f0 at -20 C, 3.6 V, VCM 1.25 / 1.35 / 1.45 V |
|---|---|---|---|
| ss_cold models | 58.26 / 59.70 / 60.24 MHz | 54.93 / 56.26 / 54.49 MHz | 59.03 / 60.17 / 60.77 MHz |
| tt | 70.79 / 72.47 / 73.16 MHz | 65.86 / 67.64 / 66.30 MHz | 72.15 / 73.44 / 74.16 MHz |
| ff_hot models | 86.57 / 88.84 / 89.84 MHz | 78.97 / 81.53 / 80.71 MHz | 89.04 / 90.72 / 91.64 MHz |

From its value at the trim point, f0 falls most at 85 C and 3.0 V. A flat VCM leaves a drift of 10.3 to 10.6 % from end to end at ff_hot (an interpolation of that grid at 1.30 and 1.35 V), more than the 10 % that the row allows with a perfect trim. A VCM that climbs with temperature keeps U1 and U2 lower on the hill at -20 C, which pulls f0 down where it runs high, and it brings them near the peak at 85 C. The same interpolation gives the narrowest drift, 6.4 % over the three corners, with a VCM near 1.25 V at 27 C that climbs 1.1 mV/K below 27 C and 1.5 mV/K above, which is the diode's own profile. The earlier vcm_gen (20 uA, half of it from the servo, into a 67 kohm rppd) climbed 2 mV/K and sat 50 mV higher at ss (1.316, 1.393 and 1.502 V at -20, 27 and 85 C): with IN at VCM the same interpolation gives ss_cold a drift of -12.9 to +1.2 %, and f0 after trim fell 11.7 % at ss_cold, 85 C and 3.0 V.

| Figure | tt, 27 C, 3.3 V | ss_cold, -20 C, 3.0 V | ff_hot, 85 C, 3.6 V | ss, 85 C, 3.0 V | tt, -20 C | tt, 85 C |
|---|---|---|---|---|---|---|
| VCM | 1.236 V | 1.214 V | 1.303 V | 1.335 V | 1.186 V | 1.318 V |
| VCM change from 3.0 to 3.6 V | 1.3 mV | 0.9 mV | 2.5 mV | 3.3 mV | 0.8 mV | 2.7 mV |
| Within 1 mV of final, from the start of a 0.2 us ramp of supply and IREF | 0.65 us | 0.78 us | 0.56 us | 0.78 us | 0.65 us | 0.66 us |

These come from `design/vcm_gen.sp` run by hand at each corner on 2026-12-25 (schematic, with the bias cell, 1 ns steps, 4 us long). The diode settles faster than the 67 kohm rppd did, since its 1/gm at 20 uA is far smaller.

VCM feeds only the Y2 gate of the second CFOA, so it carries no signal current.
