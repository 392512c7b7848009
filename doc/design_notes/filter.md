# Filter top level

The top level, `spice/wimtrimfilter.spice`, is written by `design/bank_solver.py`. It joins two `cfoa_core` instances, the input coupling capacitor CIN (six cap_cmim, 51 pF, see Input coupling and common mode), the R1, Rq and Rb banks, C1 with its series lead resistor Rs1, C2, `out_buf`, `bias` (with IB3 for out_buf and IB4 for vcm_gen) and `vcm_gen`. The resonator runs in topology A at an internal gain G of 3, the point of the dynamic-range study (doc/design_notes/dynamic_range.md), with both cores at 0.35 mA. `out_buf` drives OUT from O1 outside the loop, so the 2 pF pin load never sits on a loop node.

| Element | Value at code 8 | Reason |
|---|---|---|
| R1 | three trim_series banks in parallel, 700 ohm | switches at the pin's side (INC behind CIN), away from X1 |
| Rq | one trim_series bank, 2100 ohm, and a fixed rppd of 50 ohm at X1 | matched to R1, so G = 3 holds over the code |
| Rb | trim_shunt, 425 ohm | with Rn2 (177 ohm) U2's Z node sees Q (Rb + Rn2)/G = 1.0 kohm |
| C1 | cap_cmim, 3.44 pF in two plates | Q of 5 at code 8 on the schematic core |
| Rs1 | rppd of 107 ohm between C1 and VSS | phase lead, 9.5 deg at 71.8 MHz |
| C2 | cap_cmim, 1.04 pF | f0 at the trim aim (71.8 MHz) at code 8 |
| out_buf divider | 296 ohm over 300 ohm | with the follower's gain, -9.55 dB and -37 deg at 70 MHz into 2 pF (`design/out_buf.sp`, tt, 2026-12-25), 0.05 dB above 1/G of O1, which puts ff_hot's peak gain after trim mid-way in the row over supply and temperature (row peak_gain_ff_hot) |

The exact values are in `design/bank_solution.json`. There is no capacitor across Rb. No drawn core of the third-revision cell exists yet, so the top is solved on the schematic core and every figure below is from the schematic view.

## Third-revision top

The top was solved in four commands on 2026-12-24. The first writes the banks for the new impedance level and solves C1, C2 and Rs1 at code 8, the second fits the system model to that top, the third solves the cancelling law on the model and calibrates the series bit weights on the transistor filter (doc/design_notes/trim.md), and the last calibrates once more and solves the mid code again. After the trim aim moved to 71.8 MHz, the mid code was solved once more and the ratio table generated again.

```
python3 design/bank_solver.py --transistor --calibrate 0 --lead rs1 --set series_mid=2100 --set shunt_mid=425 \
    --set r1_banks=3 --set c1=2.8e-12 --set c2=1.0e-12 --set rs1=130 --set series_step=0.06 --set shunt_step=0.036
signoff sim signoff/wimtrimfilter.toml model --corner tt --schematic -j 1 --out build/sim/model_base
python3 design/bank_solver.py --transistor --model-law build/sim/model_base/spec/model/tt --calibrate 2 \
    --low-target -20.7 --real-shunt-steps 0.033 0.0345 0.036
python3 design/bank_solver.py --transistor --calibrate 1 --lead rs1
python3 design/bank_solver.py --transistor --mid-only --lead rs1 --write
python3 design/ratio_table.py
```

Every run below is `signoff sim signoff/wimtrimfilter.toml BENCH --corner CORNER --schematic -j 1` on 2026-12-24, with the top of the table above. The noise row at 27 C adds `--at temp=27`.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim, code | 8 | 14 | 2 |
| trim, f0_err_pct at the corner's own conditions | 2.58 (27 C, 3.3 V) | 0.16 (-20 C, 3.0 V) | 1.97 (85 C, 3.6 V) |
| trim, f0_err_pct at -20 C 3.0 V, -20 C 3.6 V, 85 C 3.0 V, 85 C 3.6 V | 1.57, 3.91, 3.64, 0.12 | 0.16, 3.52, 4.30, 2.08 | 4.55, 6.24, 4.17, 1.97 |
| trim, gain_db at the corner's own conditions | -0.04 | +5.30 | -0.70 |
| trim, gain_db at -20 C 3.0 V, -20 C 3.6 V, 85 C 3.0 V, 85 C 3.6 V | +0.25, -0.12, -0.62, -0.58 | +5.30, +4.11, +3.98, +3.67 | +1.63, +1.18, -0.62, -0.70 |
| trim_range, low, high, step | -20.76 %, +22.89 %, 3.143 % | -20.22 %, +22.60 %, 3.051 % | -20.67 %, +22.25 %, 3.168 % |
| noise_nv at -20 and 85 C | 19.6, 23.4 | 17.7, 20.9 | 22.5, 26.1 |
| noise_nv at 27 C | 21.5 | not run | not run |
| power_mw | 18.11 | not run | not run |
| offset_mean, vos1_mv and vos2_mv | +0.40, +0.45 | +0.39, +0.54 | -0.55, -0.75 |
| comp_loop, pm_deg of U1 and U2 (unity gain) | 72.4 (2.57 MHz), 82.6 (1.47 MHz) | 76.1 (2.18 MHz), 85.1 (1.15 MHz) | 68.6 (2.94 MHz), 79.8 (1.57 MHz) |
| startup, settle_us (both cores) | 1.14 to 1.15 | 1.25 to 1.31 | 1.00 to 1.03 |
| model, f0_err_pct | 0.61 (model 71.37 MHz, transistors 71.81 MHz) | not run | not run |
| im3 at -20 and 85 C | no value: the tones compress at 74/66 and 79/71 mVpp from 190 mVpp of source, with products of -13.0/-15.4 and -14.3/-16.3 dBc there | not run | not run |

Noise at 85 C lands below the dynamic-range study's 28.1 nV/rtHz for this point (23.4 at tt, 26.1 at ff_hot). Power is 18.11 mW against 17.75 mW with the previous top on the same cell (doc/design_notes/cfoa.md), a difference that was not isolated.

The model bench parses the new top (three R1 banks, two C1 plates) and stays within 0.6 % of f0. Its peak gain is -3.0 dB against -0.04 dB on the transistors, which no row judges.

The im3 bench searched three source levels at each temperature and stopped, because the output rose by -0.45 dB (-20 C) and -0.09 dB (85 C) per dB of source below 100 mVpp. At G = 3 the swing inside the loop is larger than at G = 2 (O2 about Q G/(a (G + 1)) times the pin), and the study's windows (Y1 at about +/-0.36 V, Z at +/-0.44 V at ss_cold) are not yet those of the cell, so the tones compress before they reach the row's level. The study itself found no point that meets noise and IM3 together (doc/design_notes/dynamic_range.md).

Rows met: noise at every corner (30 nV/rtHz; the 20 nV/rtHz stretch only at -20 C at tt and ss_cold), power, offset_mean, comp_loop and startup at every corner run, model, trim_low and trim_high at the three corners, f0 after trim at tt and ss_cold, and the peak gain at tt. Rows missed: the step row at every corner (see doc/design_notes/trim.md), f0 after trim at ff_hot (6.24 % at -20 C and 3.6 V), the peak gain at ss_cold (+3.67 to +5.30 dB) and ff_hot (+1.63 dB at -20 C and 3.0 V), and im3.

### Peak gain after trim

The peak gain follows Q, and Q follows the summed lag of the six loop elements (-15.0 deg on the schematic at tt). Three terms set where it lands, read from the trim rows above and the trim_range rows' pin peaks at each code:

| Term | tt (code 8) | ss_cold (code 14) | ff_hot (code 2) |
|---|---|---|---|
| code: pin peak at the trimmed code against code 8, at the corner's own conditions | 0 dB | +7.25 dB (+5.30 against -1.95) | -2.47 dB (-0.70 against +1.77) |
| temperature and supply at the trimmed code (spread of the five trim conditions) | 0.87 dB (-0.62 to +0.25) | 1.63 dB (+3.67 to +5.30) | 2.33 dB (-0.70 to +1.63) |
| mid code at the corner's own conditions against tt at 27 C and 3.3 V (MOS, RC and the lead's RC together) | 0 dB | -1.95 dB | +1.77 dB |

The code term is the largest. On the netlisted banks at tt Q runs from 4.32 at code 0 to 7.87 at code 15, and it also jumps at every carry into a higher bit: 6.15 at code 7 against 5.00 at code 8, 6.36 at code 11 against 5.96 at code 12. Q rises with the number of bits that are on, which the ideal banks do not show (5.83 to 8.01, smooth). The three R1 banks cause it. With an ideal resistor on the law in place of one kind of bank at a time (scratch copies of the solver's deck, tt, 2026-12-24), the netlisted shunt bank leaves Q smooth (6.25 to 9.11), the netlisted Rq bank alone gives 5.67 to 9.21 with a dip of 0.14 at code 8, and the netlisted R1 banks alone give 4.16 to 5.76 with the jumps (5.25 at code 7, 4.54 at code 8). The capacitance of the 45 transmission gates of the R1 banks sits on IN, which carries the 200 ohm source inside the resonator, and on the banks' inner nodes, and it damps the loop by an amount that follows the bits that are on. Feeding the series gates through 200 kohm in place of 50 kohm changed Q by less than 0.3 (code 7 6.07, code 14 6.65, scratch run of `--calibrate 1`, not kept).

| Series switches | Run | Q at codes 7 / 8 / 14 / 15, tt | Largest step at tt | trim at ss_cold | trim at ff_hot |
|---|---|---|---|---|---|
| NMOS 20 um (ng 4), PMOS 5 um (kept) | the runs above | 6.15 / 5.00 / 6.96 / 7.87 | 3.145 % | f0 0.16 to 4.30 %, gain +3.67 to +5.30 dB | f0 1.97 to 6.24 %, gain -0.70 to +1.63 dB |
| NMOS 10 um (ng 2), PMOS 2.5 um | `--calibrate 2 --lead rs1`, ratio table and trim at three corners, scratch | 5.87 / 5.00 / 6.57 / 7.17 | 3.153 % | f0 0.08 to 5.10 %, gain +2.89 to +4.32 dB | f0 1.97 to 6.23 %, gain -0.72 to +1.40 dB |
| NMOS 5 um (ng 1), PMOS 1.25 um | `--calibrate 2 --lead rs1`, scratch | 5.69 / 5.00 / 6.38 / 6.85 | 3.257 % (law not solved again) | not run | not run |

Half-size switches take about 1 dB off ss_cold and bring ff_hot's gain inside the row, but their on-resistance, now a larger part of the bypass, moves with supply and temperature, so f0 after trim at ss_cold grows from 4.30 to 5.10 % at 85 C and 3.0 V and misses. The 20 um switches were kept, because they meet f0 after trim at two corners where the smaller ones meet it at one. A louder out_buf (divider top 200 ohm in place of 300 ohm, -0.4 dB) lets the mid-code solve pick a smaller lead (Rs1 94 ohm, C1 3.95 pF) and leaves Q over the code as it was (6.88 at code 14, `--mid-only --lead rs1` without `--write`, scratch), so the divider stays at 1/G. ss_cold trims to code 14, where the two add up, and misses the row by 2.2 to 3.8 dB. The lead Rs1 is fixed, so its own RC corner adds to the mid-code term: it leads about 9.5 deg at tt and more at ss_cold, where RC is high, which pulls that corner's mid code down to -1.95 dB. A lead on the trimmed code was tried again and failed (doc/design_notes/trim.md, Faults met while solving the law).

The loop is stable at the high codes where the pin peak is large. A 2 ns kick on the source decays to 0.028 and 0.037 of its size in 100 ns at codes 14 and 15 at ss_cold (half-power Q 6.10 and 6.82, from 4.07 at code 0 and 4.57 at code 8), and to 0.020 to 0.030 at codes 13 to 15 at ff_hot (Q 7.69 and 8.79 at codes 14 and 15), from `python3 design/bank_solver.py --transistor --check --corner CORNER --kick CODES` on 2026-12-24, schematic core.

## Top on the extracted third-revision core

On the drawn core the schematic-solved top ran at Q far above 5 (pin peak +13.1 to +15.2 dB at ff_hot), because the extracted loop lags -21.6 deg against -15.0 deg. C1, C2 and Rs1 were solved again on the extracted core at tt, with the series bit weights calibrated once on it, and the ratio table was generated again from the extracted core (2026-12-24):

```
python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --calibrate 1 --lead rs1
python3 design/ratio_table.py --extracted build/extracted/cfoa_core.spice
```

| Element | Schematic solve | Extracted solve |
|---|---|---|
| C1 | 3.44 pF | 3.596 pF |
| C2 | 1.04 pF | 0.9615 pF |
| Rs1 | 107 ohm | 185 ohm |
| law (series, shunt) | 0.0623, 0.0345 | kept |

The solver's own sweep of the netlisted banks at tt gives -20.88/+23.22 % with a largest step of 3.196 %, and Q from 4.25 at code 0 to 8.47 at code 15 (5.00 at code 8).

### f0 drift after trim

`python3 design/drift_scan.py --corner C --code N --extracted build/extracted/cfoa_core.spice` on the new top (2026-12-24) gave a span of f0 over the four trim conditions of 8.6 % at tt (code 8), 8.5 % at ss_cold (code 13) and 12.1 % at ff_hot (code 3, +2.84 % at -20 C and 3.6 V, -8.25 % at 85 C and 3.0 V). A span above 10 % cannot be held within 5 % by any aim.

The drift was split with `design/cfoa_ac.sp` on the extracted core at ff (`TEMP_OVERRIDE`, `VDD_OVERRIDE` and `IB_OVERRIDE` of `design/run_cfoa.sh`, with IB set to the servo's current printed by `design/run_bias.sh ff_hot` at the same conditions: 20.3 uA at -20 C, 23.0 uA at 27 C, 26.7 uA at 85 C).

| ff, extracted | Rn/rppd | Rz (kohm) | Cz (fF) | U2 Iz/Ix | U1 Vx/Vy | Summed lag |
|---|---|---|---|---|---|---|
| 27 C, 3.3 V, servo (23.0 uA) | 0.0787 | 127 | 129 | 0.893 | 0.671 | -18.9 deg |
| -20 C, 3.6 V, servo (20.4 uA) | 0.0803 | 290 | 106 | 0.909 | 0.679 | -19.0 deg |
| 85 C, 3.6 V, servo (26.8 uA) | 0.0774 | 41 | 203 | 0.859 | 0.653 | -18.0 deg |
| 85 C, 3.6 V, fixed 23.0 uA | 0.0838 | 78 | 144 | 0.874 | 0.656 | -20.4 deg |
| 85 C, 3.0 V, fixed 20 uA | 0.0931 | 120 | 119 | 0.869 | 0.645 | -23.0 deg |

The servo keeps Rn and Ro on rppd within 2 to 4 %, so their tracking is not the drift. At 85 C the Z node of the core loses Rz (to 41 kohm) and gains Cz (to 203 fF) as the servo raises the current, and U2's Iz/Ix and U1's Vx/Vy fall by 3 to 5 %. Cz alone adds about 10 % to C2 (0.96 pF), about -4 % of f0. At a fixed current Cz and Rz hold better, but Rn rises 6 to 9 % against rppd and the lag grows. The lag falls at 85 C with the servo, so it moves Q more than f0.

The supply term (85 C, 3.6 to 3.0 V) is 2.2 % at ff_hot, 3.4 % at tt and 6.1 % at ss_cold, and it follows VCM, which vcm_gen made from a fixed 20 uA into an rppd, so VCM followed the RC corner (1.20 V at ff_hot, 1.43 V at ss_cold). The same drift scans with IB4 10 % lower or higher (scratch netlists) showed that ss_cold wants a lower VCM and ff_hot a higher one, both near the tt value. IB4 is therefore fed half from IREF and half from the servo, which holds VCM over the RC corners. The scans then gave spans of 6.7 % at tt, 7.2 % at ss_cold and 8.7 % at ff_hot, each centred 2.7 to 2.9 % below f0 at 27 C and 3.3 V, so the trim aim moved to 72.0 MHz.

| Bias change, drift scan on the extracted core | tt, 8 | ss_cold, 13 | ff_hot, 3 |
|---|---|---|---|
| none (every core output on the servo, IB4 from IREF) | 8.6 % | 8.5 % | 12.1 % |
| IB1 and IB2 half from IREF (the earlier split) | 10.6 % | 13.5 % (code 14) | 10.6 % |
| IB1 and IB2 from IREF alone | not run | not run | 12.3 % |
| IB4 10 % lower | 9.2 % | 6.8 % | 13.1 % |
| IB4 10 % higher | 9.4 % | 16.8 % | 11.2 % |
| IB4 half from the servo (kept) | 6.7 % | 7.2 % | 8.7 % |
| IB4 three quarters from the servo | 6.5 % | 8.1 % | 8.7 % (code 2) |
| IB4 one quarter from the servo | 7.9 % | 8.1 % | 10.3 % (code 2) |

### Input coupling and common mode

U1's common mode (X1 = Y1 = O2) is the DC level of the node that feeds its R1 banks, blended with VCM through R1 and Rq (about three parts to one), and the cores' f0 depends on their common mode (doc/design_notes/bias.md, Common-mode reference). Without a coupling capacitor on chip that level was the source's. A source coupled through a capacitor then left U1 at VCM, which the earlier vcm_gen raised 2 mV/K and held 50 mV high at ss, and a DC source left U1 at a fixed level while f0's best level moves with temperature. The bench `trim_coupled` (the source at 0 V DC behind 200 ohm and 10 nF, trimmed in that set-up) found f0 after trim 11.73 % low at ss_cold, 85 C and 3.0 V, against 4.66 % with the 1.28 V source (`signoff sim signoff/wimtrimfilter.toml trim_coupled --corner ss_cold --at temp=85 --at vdd=3.0`, 2026-12-25). With a DC source at ss_cold, 85 C, 3.0 V and code 14, f0 was 66.73, 66.67, 66.23, 65.34, 63.93 and 62.02 MHz at 1.28, 1.30, 1.35, 1.40, 1.45 and 1.50 V.

The top now has CIN, six 75 um cap_cmim plates (51 pF, the kit's largest plate) between the pin and the R1 banks, bottom plates at the pin. The banks' node INC rests at X1's level, so both cores sit at VCM whatever the source's DC level, and vcm_gen's VCM is the Vgs of an NMOS diode on the servo's current, which climbs about 1.3 mV/K. CIN is 45 ohm at 70 MHz in series with the 900 ohm of the source and R1; with the diode VCM it left Q at code 8 at 4.7 until C1, C2 and Rs1 were solved again, and it deepens the low end of the range at ss_cold. The system model carries it as cin in series with R1, fitted from the block run of the passive network.

Each attempt below trims at 27 C and 3.3 V and holds f0 at -20 and 85 C and 3.0 and 3.6 V on the extracted core, 2026-12-25. "vcm_scan" is `python3 design/vcm_scan.py --corner C [--in-dc V] --extracted build/extracted/cfoa_core.spice`; "signoff sim" is `signoff sim signoff/wimtrimfilter.toml trim trim_coupled trim_range model -j 8`. Each figure is the worst error from 70 MHz over the corner's four ends.

| Attempt | Run | Coupled through 10 nF | Source at a DC level | Other rows |
|---|---|---|---|---|
| before: vcm_gen 20 uA (half from the servo) into 67 kohm, aim 72.0 MHz | vcm_scan at ss_cold; signoff sim trim_coupled | 11.73 % (ss_cold, 85 C, 3.0 V) | 4.66 % at 1.28 V | |
| 1. VCM from a 2/2 um NMOS diode on the servo's current, no CIN, aim 72.0 MHz | vcm_scan, each corner | 4.34 % (ss_cold), 3.77 % (tt), 3.71 % (ff_hot) | ff_hot 6.69, 5.83, 4.89, 5.31, 5.63 % at 1.16, 1.19, 1.22, 1.25, 1.28 V; tt and ss_cold within 4.87 % from 1.19 to 1.28 V | a DC source held the rows only near 1.22 V, so this was not kept |
| 2. as 1 with CIN (51 pF) in a copy of the top | vcm_scan, 1.28 V and coupled | the same as at 1.28 V | ss_cold 5.38 % (code 15, 85 C, 3.6 V), tt 2.88 %, ff_hot 4.52 % | the drift from the trim point spans -4.9 to +1.5 % over the three corners, centred 1.7 % below it, so the aim became 71.2 MHz |
| 3. as 2, aim 71.2 MHz, C1, C2 and Rs1 solved again (`design/bank_solver.py --transistor --extracted ... --mid-only --lead rs1 --write`), ratio table generated again | signoff sim | 4.08 % (ff_hot, 85 C, 3.0 V) | 4.08 % at 1.28 V | trim_low -19.98 % at ss_cold (met before at -20.22 %) |
| 4. as 3 with CIN 25 pF and a 1.9/2 um diode (VCM about 10 mV higher), solved again | signoff sim | 5.11 % (ss_cold code 15, 85 C, 3.6 V) | 5.11 % | trim_low -19.89 % at ss_cold |
| 5. as 3, with the shunt bank's step from 0.0345 to 0.0355 of its mid-code conductance (`design/bank_solver.py --transistor --extracted ... --calibrate 0 --lead rs1 --set shunt_step=0.0355`), ratio table generated again | signoff sim | 4.40 % (ff_hot, 85 C, 3.0 V) | 4.41 % at 1.28 V | trim_low -20.26 %, trim_high 22.02 %, trim_step 3.13 to 3.22 %, peak gain -1.86 to +4.11 dB, model_f0 1.67 % |

Attempt 5 is the shipped top. Before the change, peak_gain read -1.54 to +4.97 dB and trim_step 3.11 to 3.23 % (`signoff run`, 2026-12-24); both rows stay unmet. A quick check of CIN's size on attempt 3's top at ss_cold, codes 0 and 8 (a scratch copy of the top, 2026-12-25), gave a low end of -19.78 % without CIN, -19.98 % with 51 pF and -20.07 % with 25 pF, and an ideal VCM 36 mV higher moved it by only 0.07 %, so the range came from the shunt step.

### Runs on the extracted core

`signoff sim signoff/wimtrimfilter.toml trim --corner C -j 1`, 2026-12-24, extracted core, the kept bias and aim:

| Corner | Code | f0_err_pct at 27 C / corner's own, -20 C 3.0 V, -20 C 3.6 V, 85 C 3.0 V, 85 C 3.6 V | gain_db over the same |
|---|---|---|---|
| tt | 8 | 2.68, 0.91, 3.16, 3.34, 1.47 | -0.04, +0.56, +0.28, -0.99, -0.86 |
| ss_cold | 14 | 1.27, 1.27, 1.81, 4.27, 2.85 | +4.72, +4.72, +4.06, +3.83, +3.32 |
| ff_hot | 1 | 1.44, 1.58, 3.33, 5.05, 1.44 | -0.99, +1.45, +1.00, -1.51, -0.99 |

The other benches were run the same way on 2026-12-24 (`signoff sim signoff/wimtrimfilter.toml BENCH --corner C -j 1`, extracted core). Benches not listed were not run on this top.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim_range, low, high, step | -20.90 %, +23.26 %, 3.196 % | -20.18 %, +22.37 %, 3.116 % | -21.23 %, +23.55 %, 3.231 % |
| trim_range, gain at codes 0 / 8 / 15 | -2.95 / -0.04 / +28.2 dB | -4.27 / -2.44 / +8.68 dB | -1.90 / +2.47 / +9.42 dB |
| noise_nv at -20 and 85 C | 19.2, 23.0 | 17.3, 20.5 | 22.5, 26.6 |
| model, f0_err_pct | 0.29 (model 71.67 MHz, transistors 71.88 MHz) | 0.54 (57.88 against 58.20 MHz) | 1.67 (86.27 against 84.85 MHz) |
| gm_servo, pm_deg and start_us | 80.4 deg, 0.370 us | not run | not run |
| power_mw | 18.15 | not run | not run |
| offset_mean, vos1_mv and vos2_mv | +0.42, +0.47 | +0.28, +0.30 | +0.19, +0.35 |
| comp_loop, pm_deg of U1 and U2 (unity gain) | 68.6 (2.46 MHz), 80.4 (1.44 MHz) | not run | not run |
| startup, settle_us (both cores) | 1.056 | 1.219 to 1.232 | not run |

f0_after_trim is met at tt and ss_cold and missed at ff_hot by 0.05 % at 85 C and 3.0 V. ff_hot trims to code 1, 1.1 % under the ideal point for its own drift, and code 2 would put -20 C and 3.6 V at about +6.4 %. The peak gain is met at tt, missed at ss_cold (+3.3 to +4.7 dB, code 14, where Q is about 7.3) and at ff_hot by 0.01 dB (-1.51 dB at 85 C and 3.0 V).

## Phase lead and stability

The drawn core lags about 24 deg more around the loop at 70 MHz than an ideal integrator pair, and the lag grows with frequency like a delay. A capacitor across Rb gives a phase lead whose time constant is fixed after trim, so it is the same at every code, while the lag moves by about 8 deg over the trim range. With Cc = 4.2 pF the Q at tt ran from 2.3 at code 0 to 18 at code 15. An rppd in series with C1 gives a lead of about ωRs1C1, which follows the lag over the code. Its RC corner also moves the lead in the direction of the MOS corner (RC high with slow devices), so after trim it helps rather than spreads. Rs1 sits at the VSS end of C1 to keep its body capacitance off Z1.

Note that the pin peak gain can mislead. At high Q the pin voltage V(IN) collapses near f0 (|V(IN)/V(EMF)| fell to 0.014 at code 12 with Cc = 4.2 pF), so |V(OUT)/V(IN)| reads +35 dB for a loop that is stable with a Q near 9. The ringing after a 2 ns pulse on the source decayed by 0.6 every 20 ns in that case. `python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --check --corner C --kick CODES` sweeps every code on the product's parts at a corner and measures that ringing, and the startup bench checks the mid code from the supply ramp.

### Attempts at the peak gain row

| Lead | Run | Figure |
|---|---|---|
| Cc about 1 pF across Rb, solved on the schematic core | `make crossings`, 2026-12-23, extracted core | startup does not settle at 10 of 11 crossings, the loop oscillates near f0 |
| Cc 4.2 pF across Rb | `signoff run signoff/wimtrimfilter.toml`, 2026-12-23 | peak_gain -6.2 to +21.6 dB after trim, Q 2.3 to 18 over the codes at tt |
| Rs1 167 ohm in series with C1, no Cc | `bank_solver.py --check` at tt, ss_cold, ff_hot, 2026-12-23 | Q 3.9 to 7.6 (tt), 3.4 to 4.6 (ss_cold), 4.9 to 24 (ff_hot) over the codes, ringing decays at code 15 at ss_cold and ff_hot |
| Rs2 1447 ohm in series with C2, no Cc | `bank_solver.py --mid-only --lead rs2` at tt, 2026-12-23 | Q 4.0 to 7.2 over the codes at tt, the same as Rs1, with more noise at U1's input |
| Rs1 168 ohm with C1, bit weights recalibrated, ratio table on the extracted core | `signoff sim signoff/wimtrimfilter.toml trim --corner C`, 2026-12-23 | peak_gain -0.80 to +0.96 dB (tt, code 8), -0.63 to +1.01 dB (ff_hot, code 2), +1.78 to +5.53 dB (ss_cold, code 14) |

The committed top is the last line. The Rs1 arrangement was kept over Rs2 because its noise enters at O1 (about 1.7 nV/rtHz) rather than 4.9 nV/rtHz at U1's input, for the same tracking. Q still rises with the code at every corner, because the lag grows faster than the phase lead towards the high codes, where the untrimmed Rn and Ro take a larger share of the banks. ss_cold picks code 14, so its gain misses the row by up to 4 dB at 85 C and 3.6 V.

### Runs of the second-revision top

All figures in this section and the next describe the G = 2 top on the second-revision core. They are from `signoff run signoff/wimtrimfilter.toml` on 2026-12-23, on the extracted core, with every bias output servo-scaled, vcm_gen at 20 uA into 67 kohm and the trim aim at 71.0 MHz.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, settle_us of U1 and U2 | 1.33, 1.43 | 1.53, 1.60 | 1.16, 1.27 |
| comp_loop, pm_deg of U1 and U2 | 60.2, 71.7 | 61.3, 73.5 | 60.6, 77.4 |
| trim, mid-code f0 and code | 71.00 MHz, 8 | 59.47 MHz, 14 | 85.09 MHz, 2 |
| trim, f0_err_pct over -20/85 C and 3.0/3.6 V | 1.11 to 3.37 | 1.41 to 4.92 | 1.19 to 2.97 |
| trim, gain_db over the same | -2.10 to +0.55 | +2.79 to +6.25 | -3.29 to +0.89 |
| trim_range, low, high, step | -20.91 %, +22.06 %, 3.24 % | -20.31 %, +21.72 %, 3.14 % | -20.45 %, +20.56 %, 3.17 % |
| noise_nv at -20 and 85 C | 29.8, 36.0 | 19.6, 26.0 | 35.2, 43.4 |

C1 is 4.05 pF, C2 0.60 pF and Rs1 143 ohm (`python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --mid-only --lead rs1 --write`, 2026-12-23). Power is 14.00 mW and the offset sigmas are 3.50 mV (U1) and 2.52 mV (U2).

The runs below describe the top before the bias and VCM change.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, settle_us of U1 and U2 | 1.08, 1.15 | 1.26, 1.31 | 0.94, 1.03 |
| trim, code | 8 | 14 | 2 |
| trim, f0_err_pct over -20/85 C and 3.0/3.6 V | 0.05 to 7.87 | 0.25 to 7.93 | 0.39 to 6.98 |
| trim, gain_db | -0.80 to +0.96 | +1.78 to +5.53 | -0.63 to +1.01 |
| trim_range, low, high, step | -21.27 %, +22.53 %, 3.28 % | not run | not run |
| noise_nv at 27 and 85 C | 31.5, 36.6 | not run | not run |

In those runs f0 after trim missed at 85 C and 3.0 V at every corner, because f0 moved about 4 to 6 % between 3.0 and 3.6 V (see Attempts at the f0 drift after trim).

The output stage was then given twice the level-shifter current (doc/design_notes/cfoa.md), which cut the extracted lag from -24.4 to -18.9 deg at tt. C1, C2 and Rs1 were solved again (`python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --mid-only --lead rs1 --write`, 2026-12-23): Rs1 124 ohm, C1 4.23 pF, C2 0.60 pF, with Q 4.0 to 7.2 over the codes at tt and a designed range of -21.1 to +22.3 % with a largest step of 3.28 %.

### Attempts at the f0 drift after trim

The filter is trimmed at 27 C and 3.3 V and must then hold f0 within 5 % over -20 to 85 C and 3.0 to 3.6 V. On the extracted core, with the bias outputs half servo-scaled and VCM at 0.45 VDD, f0 at tt fell 8.0 % at 85 C and 3.0 V and rose 4.5 % at -20 C and 3.6 V. The design bench `design/cfoa_ac.sp` with two bias cells in place of its ideal sources (scratch copies, 2026-12-23, extracted core) split that drift as follows. From 3.0 to 3.6 V the X follower current rose 8 % (Rn fell 4.4 %) because the steering and the level-shifter sinks moved with VCM, and the product of the six loop gains rose 8 %. From 27 to 85 C the Z mirror gains fell about 2 % each and U1's Vx/Vy 1.3 %, so the product fell 7 %, while rppd added 1 % and Cz 0.3 %.

`python3 design/drift_scan.py --corner C --code N --extracted build/extracted/cfoa_core.spice` gives f0 at one code at the five conditions of the trim bench, which is the same as the trim bench when the code is the one the trim picks. The first seven lines were run with the same sweep in scratch copies of the tree on 2026-12-23, extracted core. The drift is given from f0 at 27 C and 3.3 V, at -20 C and 3.0 V, -20 C and 3.6 V, 85 C and 3.0 V, 85 C and 3.6 V.

| Change | Corner, code | Drift (%) | Worst f0 error after trim |
|---|---|---|---|
| none (half servo, VCM 0.45 VDD) | tt, 8 | -0.71, +4.46, -8.03, -1.75 | 8.37 % (ss_cold, `signoff run`) |
| VCM held at 1.35 V by an ideal source | tt, 8 | +0.17, +2.98, -7.21, -2.67 | not run |
| every bias output follows the servo in full | tt, 8 | -3.35, +1.62, -6.08, +0.98 | not run |
| both, VCM 1.35 V | tt, 8 | -2.48, +0.22, -5.25, +0.07 | not run |
| both, VCM 1.42 V | tt, 8 | -2.71, +0.49, -6.25, +0.24 | not run |
| both, VCM 1.28 V | tt, 8; ss_cold, 14; ff_hot, 2 | -2.36, -0.03, -4.61, -0.10; -3.82, -0.79, -4.26, +0.93; -1.34, +0.58, -5.23, -0.87 | not run |
| both, with a first cut of the new vcm_gen (10 uA into 128 kohm) | tt, 8; ss_cold, 14; ff_hot, 2 | -2.26, +0.06, -4.54, -0.12; -3.83, -0.05, -5.22, +1.13; -1.00, +0.67, -5.24, -1.49 | not run |
| the same, C1 and C2 scaled for 71.5 MHz at code 8, trim aim 71.5 MHz | `signoff sim ... trim --corner C` | tt 2.88 %, ff_hot 2.91 % | 5.89 % (ss_cold, code 15, gain +11 to +22 dB) |
| vcm_gen at 20 uA from IREF into 64 kohm (VCM 1.26 V at tt), trim aim 71.0 MHz, C1, C2 and Rs1 solved again, ratio table regenerated | `signoff run`, 2026-12-23 | tt 3.03 %, ss_cold 3.80 %, ff_hot 2.80 % | 3.80 % (ss_cold, 85 C, 3.0 V), but trim_high 19.17 % at ff_hot, where VCM is 1.14 V |
| the same with an ideal 1.255 V in place of vcm_gen | `signoff sim ... trim_range --corner ff_hot`, scratch copy | trim_high 21.47 % at ff_hot | not run |
| IB4 half from IREF and half from the servo, so VCM holds over the rppd corners but rises 60 to 150 mV at 85 C, C1, C2 and Rs1 solved again, ratio table regenerated | `signoff run`, 2026-12-23 | tt 3.4 %, ff_hot 2.9 % | 6.28 % (ss_cold, 85 C, 3.6 V, VCM 1.39 V), and trim_low and trim_high missed at ss_cold |
| IB4 from IREF alone into 67 kohm, so VCM is 1.31 V at tt, 1.20 V at ff_hot and 1.43 V at ss_cold, C1, C2 and Rs1 solved again, ratio table regenerated | `signoff run`, 2026-12-23 | tt 3.37 %, ss_cold 4.92 %, ff_hot 2.97 % | 4.92 % (ss_cold, 85 C, 3.0 V) |

The committed top is the last line, which meets the row with 0.08 % to spare at ss_cold. The VCM tied to VSS takes the supply out of the cores' NMOS half and halves the drift over supply. The full servo raises the cores' current at 85 C and makes f0 nearly flat over temperature at 3.6 V. What is left is one-sided, f0 falling 4 to 5 % at 85 C and 3.0 V, where the level-shifter and steering sinks are within 20 mV of triode. A lower VCM helped that case and a higher one hurt it. The trim therefore aims at 71.0 MHz, 1.4 % above 70 MHz (doc/design_notes/trim.md). An aim of 71.5 MHz centres the drift better but sends ss_cold to code 15, where its Q runs away.

The full servo costs peak gain. The Q now moves more over temperature and supply. At 85 C and 3.0 V the pin gain falls to -2.1 dB at tt and -3.3 dB at ff_hot, against -1.0 and -1.3 dB before, and ss_cold reads up to +6.2 dB against +5.4 dB (see Runs of the committed top).

### Attempts at the noise row

| Change | Run | noise_nv at tt, -20 and 85 C |
|---|---|---|
| G = 2, Rs1 lead, first output stage | `signoff sim signoff/wimtrimfilter.toml noise --corner tt`, 2026-12-23 | 31.5 (27 C) and 36.6 |
| G = 2, output stage at twice the level-shifter current | the same, in a scratch worktree | 30.8 and 36.3 |
| G = 3: R1 as three trim_series in parallel, out_buf divider 266 and 300 ohm (-9.1 dB for the buffer), C1, C2 and Rs1 solved again | the same, in a scratch worktree | 26.8 and 31.5 |

G = 3 takes about 13 % off, because the Q-group is divided by G, but the row still misses at 85 C, and the smaller R1 compresses the trim law to -20.0/+19.5 % (trim_high would then miss). The committed top stays at G = 2. What is left is the Z current noise of the cores (10 to 11 pA/rtHz against 6.3 in the budget), which needs the level-shifter and replica currents out of the Z mirrors.
### Two-tone distortion

The im3 bench gives no value on the committed top: at tt it reaches only -15 to -18 dBc and never brings the output tones to 100 mVpp. A copy of its deck at tt, 85 C and code 8 (source tones of 174 mVpp at 66 and 68 MHz, internal nodes saved, 2026-12-23) shows why. With 164 mVpp at OUT, O2 swings 0.92 Vpp and X1 only 0.34 Vpp, so 0.60 Vpp stands between Y and X of U1. X1 is the summing node of R1 and Rq, and with Rn near 320 ohm against R1 of 700 ohm it follows Y1 with a gain of about 0.58. U1's X current then peaks near 0.9 mA against about 0.19 mA of quiescent current in each follower, so the translinear pair runs deep in class AB, where its Rn is far from constant. The row needs Rn well below R1 at this current (or a smaller internal swing), which the noise budget's low quiescent current does not allow. It is listed in signoff/pending.

### Attempts at the two-tone row

Each attempt is the im3 bench (`benches/im3_bench.py` through `local_run` and `run_bench`) at tt, 3.3 V and 85 C, trimmed at 27 C, in a scratch copy of the tree on 2026-12-23, before the bias and VCM change above. The bench stops when the tones stay outside 100 mVpp plus or minus 5 % after its one resize, so the table gives the tones reached and the lower and upper products of its last transient. The schematic attempts are compared with the committed cells on a top solved on the schematic core.

| Attempt | View | Tones (mVpp) | Products (dBc) | Cost |
|---|---|---|---|---|
| committed top | extracted | 86.9, 88.2 | -14.7, -16.6 | noise 32.7 nV/rtHz at 27 C |
| 1: G = 1 (one R1 bank, out_buf without its divider), C1, C2 and Rs1 solved again | extracted | 98.9, 98.7 | -23.3, -24.0 (im3_dbc -23.3) | noise 47.9 nV/rtHz, Q 3.6 to 10.4 over the codes, largest step 3.63 % |
| committed cells, top solved on the schematic core | schematic | 88.1, 89.3 | -14.7, -16.7 | noise 33.1 nV/rtHz, 14.75 mW |
| 2: output stage at 2.3 times the current (Ro 187 to 94 ohm, U1's O/Z 0.575 to 0.684), top solved again | schematic | 90.9, 91.7 | -15.0, -16.6 | +3.4 mW |
| 3: X buffer, replica and Z mirrors at 1.43 times the current (Rn 315 to 192 ohm), top solved again | schematic | 94.3, 94.6 | -16.8, -18.5 | +3.0 mW, iz 11.1 to 14.7 pA/rtHz, noise 36.6 nV/rtHz, largest step 4.18 % |
| 1 and 3 together, no Rs1 (the solve did not converge) | schematic | 98.0, 95.7 | -30.5, -30.9 (im3_dbc -30.5) | noise 53.8 nV/rtHz, largest step 5.37 % |

The output stage is not what limits the row. The products follow the internal swing at U1's X input, as the analysis above predicts: halving G gains 9 dB, a faster X buffer 2 dB, both together 15 dB, and each step costs noise and trim step. The best figure on the extracted core, -23.3 dBc, is 17 dB short of the specification's -40 dBc. After these three attempts the row is out of reach of this topology at the noise row's impedance level, and it stays in signoff/pending.

## out_buf

`out_buf` is a class-AB source follower (PMOS and NMOS level shifters, NMOS and PMOS output devices) followed by a 296 ohm and 300 ohm rppd divider whose foot is the follower output low-passed by 10 pF. The figures below are from `design/out_buf.sp` (run by hand on 2026-12-25, schematic, 20 uA ideal bias sink, 2 pF load, tt, 27 C, 3.3 V, with the kit's start-up file and corner libraries in the run folder).

| Corner | Supply current | Gain at 70 MHz | Phase | VDD to OUT at 70 MHz |
|---|---|---|---|---|
| tt | 334 uA | -9.55 dB | -37 deg | -37.9 dB |

## Supply rejection

`python3 design/supply_rejection.py --corner CORNER --extracted build/extracted/cfoa_core.spice` gives the ripple from VDD to OUT, VCM and O1 at f0 at code 8 on the extracted core (2026-12-23).

| Corner | Pin gain at f0 | VDD to OUT | VDD to VCM | VDD to O1 |
|---|---|---|---|---|
| tt | -1.04 dB | -19.5 dB | -27.1 dB | -16.0 dB |
| ss_cold | -2.88 dB | -20.5 dB | -27.1 dB | -16.5 dB |
| ff_hot | +0.48 dB | -17.1 dB | -26.8 dB | -13.2 dB |
| tt, top before the bias and VCM change | -1.29 dB | -24.0 dB | -24.9 dB | -22.9 dB |

The supply now reaches OUT 4.5 dB more strongly at tt than before the change, although VCM is quieter. The cores inject the ripple at O1 themselves, and the VCM ripple of the divider had partly cancelled it. The same cancellation was seen on the schematic, where a second low-pass in the old vcm_gen (10 kohm into 4 pF) brought VCM to -45 dB but raised OUT from -30 to between -21 and -24 dB. The dominant path is the cores' own supply sensitivity, and no row limits it.

## Operating point

No bench uses nodesets. On the class-AB core, trim_range, trim, power and startup found their operating points without them at the corners run below.

## Results on the transistor core

All runs on 2026-12-23, schematic view, `signoff sim` with a scratch copy of the configuration that adds out_buf to the cell lists.

| Bench | Corner | Figures |
|---|---|---|
| trim | tt | code 8, f0 70.01 MHz (0.02 %), gain -0.03 dB; over -20/85 C and 3.0/3.6 V f0 error up to 6.4 % and gain down to -3.3 dB |
| trim | ss_cold | code 15, f0 63.7 MHz (9.0 %), gain +10.8 dB |
| startup | tt, ss_cold, ff_hot | settle_us 1.32, 1.58, 1.12 (worst of U1 and U2) |
| power | tt | 13.43 mW |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Pin gain jumped by up to 15 dB between codes with the Rq bank made of two banks in series | the switches of the second bank loaded the mid node of Rq | R1 is two banks in parallel and Rq one bank |
| Pin gain rose by up to 23 dB at code 15 on the transistor core | channel capacitance of on switches at inner nodes of Rq and at X2, where Rn2 is about 310 ohm | switch gates fed through 50 kohm rppd; code 15 still reads +18 dB at tt (open) |
| f0 after trim at ff_hot 6.24 % at -20 C and 3.6 V on the G = 3 top | the third-revision cell drifts over 10 % at ff_hot (-7.5 % at 85 C and 3.0 V, -5.4 % at 85 C even at 3.6 V, +2.5 % at -20 C and 3.6 V), and code 2 sits 0.9 % above the aim | open: the aim at the centre of the drift (71.8 MHz) cannot hold a 10 % drift within 5 %; the temperature drift at ff_hot is the cell's |
| Peak gain +3.67 to +5.30 dB at ss_cold on the G = 3 top | ss_cold trims to code 14, where Q is 6.1 against 4.6 at code 8, because the lag grows with f0 faster than the fixed lead, and Q also rises with the number of bank bits that are on | open: a lead on the trimmed code failed again (doc/design_notes/trim.md); the bit-count term was not isolated |
| im3 gives no value on the G = 3 top | the tones compress at 66 to 79 mVpp with products of -13 to -16 dBc, since the swing inside the loop at G = 3 exceeds the cell's windows | open: noise is met first, as the dynamic-range study chose |
| Pin peak +13.1 to +15.2 dB and f0 after trim 6.34 % at ff_hot with the schematic-solved top on the drawn core | the extracted loop lags 6.6 deg more than the schematic, so Q rose far above 5 | C1, C2 and Rs1 solved again on the extracted core (3.596 pF, 0.9615 pF, 185 ohm) |
| f0 spanned 12.1 % over the trim conditions at ff_hot on the extracted core | VCM followed the rppd corner down to 1.20 V at ff_hot and up to 1.43 V at ss_cold, and at ff_hot the servo's higher current at 85 C cut Rz to 41 kohm and raised Cz to 203 fF | IB4 half from the servo, so VCM holds over the RC corners (span 8.7 %), and the aim at 72.0 MHz; f0 after trim still misses at ff_hot by 0.05 % (open) |
| f0 at code 8 spreads from 53.4 MHz (ss_cold) to 88.2 MHz (ff_hot) | rppd and cap_cmim corners alone move RC by +20 and -18 %, and the core adds about 7 % | open: ss_cold cannot be trimmed to within 5 % |
| f0 after trim 11.73 % at ss_cold, 85 C, 3.0 V with IN coupled through 10 nF, against 4.66 % with the source at 1.28 V DC | U1's common mode was IN's DC level, and the cores' f0 depends on their common mode; VCM climbed 2 mV/K and sat 50 mV high at ss | CIN on chip puts both cores at VCM whatever IN's level, VCM is a diode's Vgs on the servo's current, the aim is 71.2 MHz and the shunt step 0.0355: 4.40 % coupled, 4.41 % at 1.28 V (Input coupling and common mode) |
| Peak gain after trim -1.502 dB at ff_hot, 85 C, 3.6 V with 2 pF on OUT, code 1, on the top with CIN and the diode VCM (row peak_gain_ff_hot; `signoff sim signoff/wimtrimfilter.toml trim --corner ff_hot`, 2026-12-25) | ff_hot's gain at code 1 spans 2.91 dB over supply and temperature (+1.405 dB at -20 C and 3.0 V), and the middle of that span sat 0.05 dB below 0 dB, since Q falls as the temperature rises | out_buf's divider top from 300 to 296 ohm, 0.05 dB louder outside the loop: -1.45 and +1.45 dB at ff_hot's two ends. Tried first on copies of the top, trim at the three corners and at the crossings, 2026-12-25, not kept: (1) VCM 24 mV higher (diode 1.85/2 um) narrows ff's span, -1.42 dB, but tt at 85 C and 3.0 V falls to -1.53 dB; (2) the same with the divider top at 291 ohm keeps every case that held within 1.38 dB, but f0 after trim at the crossing sf, 85 C, 3.0 V moves from 4.85 to 5.34 % and at ss_rcbcs_cold from 13.67 to 16.14 %; (3) Rs1 as a 1.03/0.5 um rppd, a third of it contact resistance, whose negative temperature coefficient narrows tt's span from 2.47 to 2.00 dB, but the lead loses its RC tracking, so ss_cold rises to +4.75 dB and ff_hot reads -1.52 dB |
