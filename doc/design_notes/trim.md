# Trim banks

R1 (three trim_series in parallel), Rq (one trim_series) and Rb (trim_shunt) move together with the code. The series bank falls linearly in resistance and the shunt bank rises linearly in conductance, so their ratios agree only near code 8. `design/bank_solver.py` solves the law, writes both bank schematics, solves C1, C2, the Rq fixed part and the phase lead at code 8, and calibrates the bit weights of the series bank on the netlisted banks. Run it in one command:

```
python3 design/bank_solver.py --transistor --start --core build/design/tt/cfoa_ac.log --write
```

On the drawn core the full solve takes hours. To keep the law and the lead arrangement and only calibrate the series bit weights against equal steps, then solve C1, C2 and the lead once, run:

```
python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --calibrate 1 --lead rs1
```

Without `--transistor` it solves on the CCII model in `design/cfoa_model.spice` with the bias stand-in `design/bias_standin.spice`, taking Rn, Ro, Rz, Cz and Cn from the CFOA design bench logs.

| Bank | Structure |
|---|---|
| trim_series | bit k is 2^k rppd segments bypassed by 2^k rppd units behind 8/2^k transmission gates (NMOS 20 um, PMOS 5 um), a fixed part at B, gates fed through 50 kohm |
| trim_shunt | fixed rppd from A to B and 15 equal branches (rppd with a transmission gate at B, NMOS 6 um, PMOS 1.5 um), gates fed through 50 kohm |

## Cancelling law

### On the third-revision core

With Rn near 177 ohm and Ro near 190 ohm, the untrimmed parts are smaller against the banks than on the second-revision core, but not small: R1 carries the 200 ohm source and Rn1 (0.54 of its 700 ohm), and Rb carries Rn2 and Ro1 (about 0.86 of its 425 ohm). The ideal script puts the floor of the linear pair at those shares at 1.045 to 1.055 times the geometric step for -20 % (`python3 design/ideal_banks.py --fixed 0.4 0.55 0.85`, 2026-12-24). The designed low end at tt has to sit below -20 % by the corners' spread, so the geometric step it is held against is 2.94 % for -20.7 %, not 2.83 %.

The law was solved on the system model, then on the transistor filter with ideal banks and with the netlisted banks, with the top of doc/design_notes/filter.md (Third-revision top) and these commands on 2026-12-24, schematic core:

```
signoff sim signoff/wimtrimfilter.toml model --corner tt --schematic -j 1 --out build/sim/model_base
python3 design/bank_solver.py --transistor --model-law build/sim/model_base/spec/model/tt --calibrate 2 \
    --low-target -20.7 --real-shunt-steps 0.033 0.0345 0.036
python3 design/bank_solver.py --transistor --calibrate 1 --lead rs1
```

| Step | Law (series, shunt) | Low end at tt | Largest step at tt |
|---|---|---|---|
| model, fixed lead | 0.0553, 0.0375 | -20.7 % | 3.135 % (3.190 % at a shunt step of 0.035) |
| transistor filter, ideal banks | 0.0553, 0.0375 | -20.26 % | 3.060 % |
| netlisted banks, shunt step 0.033 | 0.0651, 0.033 | -20.68 % | 3.213 % |
| netlisted banks, shunt step 0.0345 (kept) | 0.0623, 0.0345 | -20.70 % | 3.163 % |
| netlisted banks, shunt step 0.036 | 0.0594, 0.036 | -20.70 % | 3.199 % |
| kept law, one more calibration | 0.0623, 0.0345 | -20.74 % | 3.145 % |

The series bank now spans 3147 to 1184 ohm over the code (2.7 to 1, against 4 to 1 on the second-revision core), with segments of 201 ohm, a bypass ratio of 0.54 and calibrated bit weights of 1.239, 1.072, 0.984 and 0.929. The shunt bank has a fixed part of 587 ohm and branches of 11.8 kohm. The steps on the netlisted banks still follow a shallow U (3.16 % at the low end, 2.81 to 2.86 % near the mid code, 3.08 % at the high end), with a small ripple between the bits on top of it.

`signoff sim signoff/wimtrimfilter.toml trim_range --corner CORNER --schematic -j 1`, 2026-12-24, schematic core, the kept law:

| Corner | low_pct | high_pct | step_pct | gain at codes 0 / 8 / 15 |
|---|---|---|---|---|
| tt | -20.76 | +22.89 | 3.143 | -2.57 / -0.04 / +22.8 dB |
| ss_cold | -20.22 | +22.60 | 3.051 | -3.68 / -1.95 / +9.4 dB |
| ff_hot | -20.67 | +22.25 | 3.168 | -1.95 / +1.77 / +17.8 dB |

The low and high rows are met at every corner, ss_cold being the weakest at -20.22 %. The step row is missed at every corner, by 0.05 to 0.17 %. The largest step is 1.07 times the geometric step for the low end at tt (2.94 %), the same as on the second-revision core (3.156 % at -20.75 %), and 1.11 times the 2.83 % of -20 % in 8 steps. The smaller Rn did not bring the law closer to the ideal script's 1.04, because R1 stayed at 700 ohm with the 200 ohm source inside it and Rb fell to 425 ohm, so the untrimmed shares did not shrink. What is left is the linear pair's floor at these shares (about 1.05) and the 0.5 to 0.7 % by which the tt low end has to exceed -20 % for ss_cold. Moving the tt low end to about -20.5 % would leave ss_cold at about -20.0 % and take roughly 0.03 % off the step, not enough for the row, so it was not done. The row stays out of reach with binary linear banks.

### On the second-revision core


The series bank falls linearly in resistance, so its f0 steps grow towards the high codes, and the shunt bank rises linearly in conductance, so its steps shrink. The law sets the two steps so that these trends cancel, with the low end just past -20 % at the weakest corner. A range of -20 % in the 8 steps below code 8 needs 2.83 % a step even when every step is equal, so the law's largest step is judged against that geometric step.

With ideal segments, and Rn and Ro at 30 to 40 % of their banks, the cancellation reaches a largest step of 1.036 to 1.040 times the geometric step at -20.0/+21.6 % (`python3 design/ideal_banks.py`, 2026-12-24). Either bank alone gives 2.37 (series) or 1.35 (shunt) times the geometric step.

On today's extracted core the untrimmed share is far larger, because R1 carries the 200 ohm source inside the resonator and each core's Rn is about 345 ohm and Ro about 190 ohm. The series bank must then move by 8.7 % of its mid value a code (about 4 to 1 over the code), and the cores' lag raises Q from 3.9 at code 0 to 7 at code 15. The law is solved in three passes:

1. On the system model fitted from a model bench run at tt and refitted at each code's f0 (`--model-law`). It finds the shunt step that cancels the trends for a given lead arrangement, in seconds.
2. On the transistor filter with ideal banks, a few shunt steps around the model's answer, each with the series step that puts code 0 at the low end (`--shunt-steps`).
3. On the netlisted banks with the calibrated bit weights, the same search once more (`--real-shunt-steps`), because the real banks tilt the steps a little further towards the low codes than the ideal ones.

```
signoff sim signoff/wimtrimfilter.toml model --corner tt -j 1 --out build/sim/model_base
python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice \
    --model-law build/sim/model_base/spec/model/tt --keep-law --calibrate 0 \
    --low-target -20.75 --real-shunt-steps 0.0375 0.0360
```

The last command started from the law of the earlier passes (series step 0.0808, shunt step 0.0375, calibrated weights) and kept a shunt step of 0.036 with a series step of 0.0872. The bank now has a fixed part of 90 ohm after the calibrated weights (1.306, 1.119, 1.022, 0.954), and bypass units of 26 ohm (bit 0, 10 um wide) down to 14 ohm (bit 3), the short ones drawn 20 um wide.

| Step | Law (series, shunt) | Low end at tt | Largest step at tt |
|---|---|---|---|
| model, fixed lead | 0.0857, 0.035 | -20.4 % | 3.00 % |
| transistor filter, ideal banks | 0.0830, 0.0375 | -20.42 % | 3.049 % |
| netlisted banks | 0.0808, 0.0375 | -20.40 % | 3.158 % |
| netlisted banks, corners' range kept | 0.0872, 0.036 | -20.75 % | 3.156 % |

The linear pair has no third parameter, so on today's core its floor is about 1.08 times the geometric step on ideal banks and about 1.11 times on the netlisted ones. The corners take 0.6 % of the low end (ss_cold) and 1.4 % of the high end (ff_hot) away from tt, so the designed range at tt must be about -20.75/+22 %, and the step row stays out of reach on today's core. The same law on a core with Rn and Ro near 30 to 40 % of the banks should come close to the ideal script's 1.04, so it is solved again on the new core.

`signoff sim signoff/wimtrimfilter.toml trim_range --corner CORNER -j 2`, 2026-12-24, extracted core, present banks:

| Corner | low_pct | high_pct | step_pct | gain at codes 0 / 8 / 15 |
|---|---|---|---|---|
| tt | -20.75 | +22.46 | 3.156 | -4.11 / -0.30 / +49.4 dB |
| ss_cold | -20.16 | +22.15 | 3.070 | -5.12 / -2.40 / +13.2 dB |
| ff_hot | -20.27 | +20.81 | 3.080 | -3.76 / +1.52 / +14.8 dB |
| tt, the previous law (0.0840, 0.038) | -20.91 | +22.06 | 3.236 | -3.67 / -0.02 / +28.4 dB |

The pin peak at code 15 is the ratio |V(OUT)/V(IN)| where the pin's own voltage dips, not a ringing loop: a 2 ns kick at codes 14 and 15 at tt decays to 0.05 of its size in 100 ns (`python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --check --kick 15 14`, half-power Q 6.7 and 7.0). The mid-code f0 moved from 70.995 to 71.235 MHz with the new fixed part, and C1 and C2 are solved again on the new core. `wimtrimfilter/ratio_table.py` was generated again from this law, and the model row gives 0.02 % at tt (`signoff sim signoff/wimtrimfilter.toml model --corner tt -j 1 --out build/sim/model`).

The trim rows were run at the three corners on the new banks and, for comparison, on the previous ones (`signoff sim signoff/wimtrimfilter.toml trim --corner CORNER -j 1`, 2026-12-24, extracted core). Every f0 row is still met. The peak gain row was missed before and is missed by a little more now, because the wider series span moves Q further over the codes and the mid code sits at -0.30 dB until C1 and C2 are solved again.

| Corner | Code | f0_after_trim, new / previous | peak_gain worst, new / previous |
|---|---|---|---|
| tt | 8 | 3.13 / 3.37 % | -2.35 / -2.10 dB |
| ss_cold | 14 | 4.53 / 4.92 % | +7.01 / +6.25 dB |
| ff_hot | 2 | 3.45 / 2.97 % | -3.62 / -3.29 dB |

### Faults met while solving the law

| Seen | Cause | Fix |
|---|---|---|
| Lead on the trimmed code on the third-revision core (21 trim_series in parallel in series with C1, 100 ohm at code 8), law solved on the model for it: Q 4.42 at code 0 to 18.1 at code 15, pin peak -3.3 to +29 dB, on ideal banks at tt with C1 3.55 pF and C2 1.04 pF; the fixed 100 ohm lead in the same pass gives Q 5.83 to 8.01 (`python3 design/bank_solver.py --transistor --model-law build/sim/model_base/spec/model/tt --lead-banks 21 --calibrate 0 --low-target -20.75`, 2026-12-24, schematic core) | the series bank still spans 2.5 to 1 over the code (0.058 a code), so the lead falls from 146 ohm at code 0 to 59 ohm at code 15 while the cores' lag grows with f0, and the loop runs from over-damped to nearly unstable | the lead stays a fixed rppd (107 ohm). A lead that follows the code would need a series bank that spans far less than the range, which the untrimmed source, Rn and Ro in R1 and Rb do not allow |
| Lead on the trimmed code (ten trim_series in parallel in series with C1, 140 ohm at code 8): Q 2.5 at code 0 to 45 at code 15, pin peak -9.2 to +18.6 dB, on ideal banks at tt | the series bank spans 9 to 1 on today's core, so the lead ωRs1C1 falls from 22° at code 0 to 4° at code 15 while the cores' lag grows with f0 | the lead stays a fixed rppd on today's core. It can follow the code once the series bank spans about the m range of 0.755 to 1.41, which needs the new core's smaller Rn and Ro |
| The model's law for that lead (series step 0.1124) could not be drawn: the bypass units came to 10.9 ohm | the whole 9 to 1 span falls on units behind 145 ohm gates | the model search skips laws whose series bank cannot be drawn |
| The bank schematic failed with a fixed part of 0.7 ohm, then -2.7 ohm | the calibrated weights of the low bits (1.30 and 1.12) are paid out of the fixed part, about 60 ohm | the shortest fixed part is 130 ohm before calibration |
| Series gates of 40 um in place of 20 um left the low bits as light as before (acting weights 0.77, 0.89, 0.97, 1.03) | the lightness is not the gates' on-resistance; its cause was not found | the 20 um gates are kept and the weights calibrated |

## Earlier results

`signoff sim` of trim_range with a scratch configuration that adds out_buf, 2026-12-23, schematic, transistor core. The last row is the present banks, the others the previous revision without gate feeds in the shunt bank.

| Corner | low_pct | high_pct | step_pct | gain at codes 0 / 8 / 15 |
|---|---|---|---|---|
| tt | -20.59 | +22.17 | 3.144 | -4.86 / -0.03 / +23.3 dB |
| ss_cold | -19.00 | +19.19 | 2.895 | -5.14 / -1.09 / +10.8 dB |
| ff_hot | -21.44 | +23.90 | 3.289 | -5.40 / -0.21 / +33.2 dB |
| tt, present banks | -20.54 | +22.24 | 3.136 | -4.32 / -0.03 / +18.4 dB |

The steps follow a U over the code, largest at the ends, because both laws are linear. A range of -20 % with 8 steps below code 8 needs an average step of 2.83 %, so the step row and the low row leave almost no room. A range of -22 % would need 3.16 % steps and cannot meet 2.8 %.

## Trim procedure

`wimtrimfilter.trim.choose_code` takes f0 measured at code 8 at 27 C and 3.3 V and returns the code whose ratio brings it nearest to the aim, 71.2 MHz, with the predicted residual from 70 MHz. The aim sits 1.7 % above 70 MHz, at the centre of the drift after trim measured on the extracted core with CIN and the diode VCM (doc/design_notes/filter.md, Input coupling and common mode). The mid code is solved for the aim. You can pass another aim to `choose_code`.

The drift was measured with `python3 design/drift_scan.py --corner CORNER --code N --extracted build/extracted/cfoa_core.spice` (2026-12-25), from f0 at 27 C and 3.3 V, at the codes that the three corners trim to:

| Corner, code | -20 C 3.0 V | -20 C 3.6 V | 85 C 3.0 V | 85 C 3.6 V |
|---|---|---|---|---|
| tt, 8 | -1.54 % | +0.18 % | -4.19 % | -0.38 % |
| ss_cold, 14 | -3.07 % | -0.67 % | -3.94 % | +1.31 % |
| ff_hot, 1 | -0.01 % | +1.16 % | -4.88 % | -2.02 % |

The drift spans -4.88 to +1.31 %, whose centre, -1.79 %, puts the aim at 70 MHz / 0.982 = 71.28 MHz. The aim of 71.2 MHz was set from the drift of a copy of the top with CIN before C1 and C2 were solved again (centre -1.73 %, doc/design_notes/filter.md, Input coupling and common mode) and lies 0.1 % from that centre. The ratio table in `wimtrimfilter/ratio_table.py` is generated by `python3 design/ratio_table.py --extracted build/extracted/cfoa_core.spice` (mid-code f0 71.20 MHz at tt, 2026-12-25).

### Earlier drift on the schematic core

The drift was measured on the third-revision top with `python3 design/drift_scan.py --corner CORNER --code N` (2026-12-24, schematic core, mid code solved for 71.0 MHz). It is given from f0 at 27 C and 3.3 V.

| Corner, code | -20 C 3.0 V | -20 C 3.6 V | 85 C 3.0 V | 85 C 3.6 V |
|---|---|---|---|---|
| tt, 8 | -0.99 % | +1.29 % | -6.04 % | -2.61 % |
| ss_cold, 8 | -2.01 % | +0.90 % | -6.04 % | -0.82 % |
| ss_cold, 14 | -2.61 % | +0.98 % | -6.63 % | -0.41 % |
| ss_cold, 15 | -2.76 % | +1.05 % | -6.76 % | -0.30 % |
| ff_hot, 8 | +0.55 % | +2.42 % | -7.83 % | -5.34 % |
| ff_hot, 2 | +0.84 % | +2.46 % | -7.53 % | -5.40 % |

At the codes that the three corners trim to, f0 spans -7.53 to +2.46 %, whose centre is -2.54 %, so the aim is 70 MHz / 0.9746 = 71.8 MHz. The tt drift alone would put it at 71.7 MHz. ff_hot drifts over 10 %, more than the 5 % row allows on either side even at a perfect aim, because f0 falls 5.4 % at 85 C even at 3.6 V at that corner. With half a step of quantization on top, f0 after trim misses at ff_hot (6.24 % at -20 C and 3.6 V, doc/design_notes/filter.md, Third-revision top).

| Corner | Mid-code f0 | Code | Predicted residual from 70 MHz |
|---|---|---|---|
| tt | 71.806 MHz | 8 | +2.58 % |
| ss_cold | 59.940 MHz | 14 | +2.11 % |
| ff_hot | 86.046 MHz | 2 | +3.50 % |

These are from the trim runs of doc/design_notes/filter.md (Third-revision top).

The ratio table in `wimtrimfilter/ratio_table.py` is generated by `python3 design/ratio_table.py` from a tt run of the filter on the schematic core (mid-code f0 71.806 MHz, 2026-12-24). Once the third-revision core is drawn, it is generated again with `--extracted build/extracted/cfoa_core.spice`.

With the lead in series with C1 the law is no longer compressed by the lead, and the range at tt grew from -17.0/+17.5 % to -21.3/+22.5 %. The calibrated bit weights even out the steps between the bits, but the steps still follow the U of the two linear laws, from 3.27 % at the low end through 2.9 % at the mid code. The largest step is 3.28 % at tt (`signoff sim signoff/wimtrimfilter.toml trim_range --corner tt`, 2026-12-23), against the specification's 3 %. The range leaves room to narrow it, but a narrower series step alone lowers the low end faster than the largest step, so the shunt step must be re-solved with it (the law solve above).

### Attempts at the step row

| Law | Run | Largest step, range |
|---|---|---|
| Law solved on the schematic core, lead across Rb | `signoff run signoff/wimtrimfilter.toml`, 2026-12-23, extracted core | 2.60 to 2.90 %, but the range only -16.1/+16.3 % |
| Same law, lead rppd with C1, series bit weights recalibrated | `signoff run signoff/wimtrimfilter.toml`, 2026-12-23, extracted core | 3.19 to 3.28 %, range -20.8/+21.4 % at the worst corners |
| Full law solve on the extracted core, shunt steps 0.030 to 0.046, low end at -20.8 % | `python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --start --lead rs1 --shunt-steps 0.030 0.034 0.038 0.042 0.046 --low-target -20.8`, 2026-12-23 | 3.40, 3.20, 3.13, 3.27 and 3.42 % on the ideal law, best at a shunt step of 0.038, the law already built; the bank calibration that follows started again from unit bit weights and stopped at a fixed segment of 21 ohm, too short for an rppd, so the built banks were kept |
| Cancelling law solved on the model, the ideal banks and the netlisted banks, low end at -20.75 % at tt (Cancelling law, above) | `signoff sim signoff/wimtrimfilter.toml trim_range` at each corner, 2026-12-24, extracted core | 3.156 % at tt, 3.070 and 3.080 % at ss_cold and ff_hot, range -20.16/+20.81 % at the worst corners |
| Shunt step 0.0355 of the mid-code conductance (from 0.0345), to deepen the low end at ss_cold after CIN and the diode VCM, C1, C2 and Rs1 solved again (doc/design_notes/filter.md, Input coupling and common mode) | `signoff run signoff/wimtrimfilter.toml -j 8`, 2026-12-25, extracted core | 3.13 to 3.22 %, range -20.26/+22.02 % at ss_cold |

A binary bank is linear in its code, so the series bank gives steps that grow towards the high codes and the shunt bank steps that grow towards the low ones. Their sum keeps a U whose largest step is about 1.14 times the mean, and a range of -20 to +20 % over 15 steps already needs a mean of 2.74 %. The row stays listed with 3.28 %. Meeting it needs a range cut to the corners' bare minimum together with a bank whose segments are not binary, which the specification's binary-weighted bank does not allow.
