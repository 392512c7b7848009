# Bias and common-mode reference

## Bias mirrors and gm servo

The bias cell sinks one current for each CFOA core (IB1, IB2) and one for out_buf (IB3). All three are servo-scaled copies of one current, so the follower conductances of every stage track the rppd resistors of the filter. IB3 is servo-scaled as well, because the output resistance of out_buf sits in series with its rppd divider. At tt each output is 20 uA.

The servo is a constant-gm loop in the manner of a beta multiplier, built from a replica of the CFOA's X follower pair. Each of its two branches holds an NMOS diode (MRN1, MRN2) under a PMOS diode in its own well (MRP1, MRP2), so the stack voltage is Vgs + Vsg of the pair and neither device has body effect. The second branch is `branch_ratio` times wider and carries the rppd RG in series. The amplifier MA, MB, MLA and MLB drives the common gate of the PMOS sources MP1 and MP2 until both stacks reach the same voltage at equal currents. The small-signal resistance of the pair, 1/(gm_n + gm_p), is then a fixed fraction of RG at every corner and temperature. MP3 copies the branch current into the cascoded NMOS output mirrors (MCS, MOS, MC1 to MC3, MO1 to MO3).

The replica is a scaled copy of the CFOA's X followers at the same length and current density. One parameter line in the schematic sets both ratios:

| Parameter | Value | Meaning |
|---|---|---|
| `replica_ratio` | 7.5 | CFOA X follower width over replica width, so 0.15 mA in the followers matches 20 uA in the replica |
| `branch_ratio` | 8 | width of the second branch over the first |

The replica sizes are placeholders for an NMOS follower of 20/0.45 um and a PMOS follower of 40/0.45 um. When the follower sizes change, change the widths in the note beside MRN1 and MRP1 only if the follower length changes too. Otherwise a new `replica_ratio` is enough. A `branch_ratio` of 8 was chosen over 4 because it flattens the tracking over temperature (table below).

The 20 uA reference that the bench sources into IREF still feeds the cell. It sets the amplifier tail (MT, 10 uA) through the diodes MCI and MI. The output currents follow the servo, not IREF.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | |
| IREF | input | 20 uA sourced by the bench, pin at two gate-source voltages above VSS |
| IB1, IB2 | output | one core each, 20 uA at tt, servo-scaled |
| IB3 | output | out_buf, 20 uA at tt, servo-scaled |

### Loop and start-up

The loop's dominant pole is CC (about 0.6 pF from the servo gate to VDD), which also holds the Vsg of MP1 to MP3 at radio frequencies. RZ (about 2.6 kohm) sits between the amplifier output and that gate. It adds a zero and gives the testbench a place to break the loop: a series voltage across a resistor is the same as a current across it, so `benches/gm_servo.sp` injects currents at both ends of RZ (Tian's method) and scales them with a copy of RZ at the same corner.

A loop of this kind also has a zero-current state. MSP (a weak, long PMOS) pulls the gate of MSU high, and MSU pulls the servo gate down, until the replica conducts and MSN takes the gate of MSU back to VSS. With the circuit running, the start-up branch draws well under 1 uA.

`benches/gm_servo.sp` prints `pm_deg` once and `start_us` once for each output, where `start_us` is the time from the start of a 0.2 us supply ramp, with every capacitor discharged, until the output stays within 1% of its final value. It also prints `ugf_mhz` and `ib_ua`. The limit for `pm_deg` is the 45 deg that the specification sets for each loop.

### Design runs

You run both decks of one corner with `design/run_bias.sh CORNER` after `make netlists`, where CORNER is `tt`, `ss_cold`, `ff_hot`, `tt_cold` and `tt_hot` (tt models at 3.3 V and -20 or 85 C), `ff_hot_3v0`, `sf_rcbcs` (sf models, RC bcs, 3.3 V, 27 C) or `fs_rcwcs`. The script writes to `build/design/bias_CORNER`. `design/bias_servo.sp` prints the replica's 1/(gm_n + gm_p), RG, their ratio, the output current and its sensitivity to VDD. The figures below were printed by that script on 2026-12-23, on the schematic. Rn is the replica figure divided by `replica_ratio`, so it is the follower pair's 1/(gm_n + gm_p) at 0.15 mA without body effect.

| Corner | Rn (ohm) | RG (kohm) | Rn x 7.5 / RG | IB (uA) | pm_deg | UGF (MHz) | start_us | DC (%/V) | 70 MHz, source (%/V) | 70 MHz, core copy (%/V) | 70 MHz, copy with 1 pF (%/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 455 | 18.02 | 0.1895 | 20.06 | 80.8 | 7.33 | 0.364 | 0.18 | 1.34 | 56 | 14 |
| ss_cold | 497 | 19.67 | 0.1896 | 14.46 | 80.7 | 7.28 | 0.433 | 0.26 | 1.32 | 83 | 18 |
| ff_hot | 416 | 16.40 | 0.1901 | 28.81 | 81.2 | 7.14 | 0.320 | 0.16 | 1.29 | 36 | 10 |
| tt, -20 C | 457 | 17.89 | 0.1914 | 16.19 | 80.4 | 7.83 | 0.364 | 0.14 | 1.55 | 69 | 16 |
| tt, 85 C | 458 | 18.21 | 0.1885 | 25.10 | 81.4 | 6.62 | 0.370 | 0.32 | 1.11 | 45 | 11 |
| ff, 85 C, 3.0 V | 416 | 16.40 | 0.1902 | 28.65 | 81.3 | 7.06 | 0.342 | 1.09 | 1.59 | 36 | 10 |
| sf, RC bcs | 416 | 16.23 | 0.1923 | 23.70 | 81.2 | 7.58 | 0.336 | 0.28 | 1.56 | 44 | 12 |
| fs, RC wcs | 494 | 19.80 | 0.1871 | 17.32 | 80.5 | 7.09 | 0.397 | 0.13 | 1.16 | 69 | 15 |

The ratio of the replica's resistance to RG stays within -1.3% and +1.5% of its tt value over every case, and within 1.5% from -20 to 85 C at tt. The same replica at a fixed 20 uA moves from -16% (ss_cold) to +23% (ff_hot) against the rppd, in a scratch run on the same corners. The output current moves from 14.5 uA (ss_cold) to 28.8 uA (ff_hot), so every stage that the bias feeds must work over that range. Over 30 fixed-seed mismatch samples at tt (seeds 1 to 30, scratch runs of the same decks), the ratio has a sigma of 2.4% and the current 4.7%, `pm_deg` stays between 77.5 and 83.2 deg and `start_us` between 0.35 and 0.37 us. That spread is common to both cores, so the f0 trim takes it out.

### Supply sensitivity

The DC sensitivity is the change of IB1 for 0.1 V either side of the corner's supply, relative to IB1. It stays below 0.32%/V except at ff, 85 C and 3.0 V, where the PMOS sources approach triode at 29 uA and it reaches 1.1%/V. The servo holds its own branch current against VDD, and MP3 has its drain referred to VSS like MP1 and MP2, so its Vds moves with VDD exactly as theirs does.

At 70 MHz the output as a current source (IB2 held at a fixed voltage against VSS) moves by 1.1 to 1.6% of its value per volt of supply. CC holds the PMOS gates to VDD, and CB (1 pF) and CBC (0.5 pF) hold the output mirror gates to VSS. The column "core copy" is the current in a PMOS copy of an 8/1 um diode load at IB1, as a core mirrors its bias: 36 to 83%/V. That path is the capacitance of the IB node to VSS (the output cascode's drain and the wire), which moves the load diode's gate with VDD. It is not in the bias cell, and a 1 pF capacitor from the diode's gate to VDD lowers it to 10 to 18%/V. Each block that takes a current from IB1 to IB3 should therefore decouple its diode to VDD, or filter the gate line of its mirrors.

### Design failures

| Failure | Cause | Fix |
|---|---|---|
| In the first servo at tt and -20 C, the two stacks settled 25 mV apart and the current read 28 uA against 30 uA at 27 C. | The start-up pull-down was still half on (its gate at 0.75 V), because MSN was too weak against the pull-up MSP. | MSP became 0.5/40 um and MSN 4/1 um, and the start-up gate now sits below 30 mV at every corner. |
| With a `branch_ratio` of 4, the replica's resistance moved -4.7% against RG from -20 to 85 C at tt. | The follower pair runs away from square law at this density, and the beta-multiplier condition holds 1/gm only in square law. | A `branch_ratio` of 8 with RG rescaled for 20 uA, which leaves 1.5%. Ratios of 6 and 12 gave 2.6% and 0.8% over temperature, 12 with a wider second branch. |
| The output, held at a fixed voltage, moved by 10%/V of supply at 70 MHz. | The output mirror gate had 0.15 pF to VSS, and the cascode gate none, against the drain capacitance of MP3 to VDD. | CB is 1 pF and CBC 0.5 pF, which gives 1.1 to 1.6%/V. |

## Common-mode reference

vcm_gen divides the supply with 20 equal rppd units (w = 1 um, about 1.8 kohm each), 11 above VCM and 9 below, so VCM is 0.45 VDD by ratio alone and tracks the supply. A cap_cmim of about 3 pF decouples VCM to VSS. The Thevenin resistance is 8.9 kohm, which sets a time constant near 27 ns.

| Figure | tt, 27 C, 3.3 V | ss_cold, -20 C, 3.0 V | ff_hot, 85 C, 3.6 V |
|---|---|---|---|
| VCM / VDD | 0.45000 | 0.45000 | 0.45000 |
| Divider current | 92 uA | 76 uA | 110 uA |
| Within 1 mV of final, from the start of a 0.2 us supply ramp | 0.34 us | 0.37 us | 0.32 us |

These come from a scratch ngspice deck (2026-12-23) that holds vcm_gen alone, with an operating point at each corner and a transient of a supply ramped from 0 to VDD in 0.2 us (1 ns steps, 1 us long).

VCM feeds only the Y2 gate of the second CFOA, so it carries no signal current.
