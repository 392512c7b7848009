# Trim banks

R1 (two trim_series in parallel), Rq (one trim_series) and Rb (trim_shunt) move together with the code. The series bank falls linearly in resistance and the shunt bank rises linearly in conductance, so their ratios agree only near code 8. `design/bank_solver.py` solves the law, writes both bank schematics, solves C1, C2, the Rq fixed part and the phase lead at code 8, and calibrates the bit weights of the series bank on the netlisted banks. Run it in one command:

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

`wimtrimfilter.trim.choose_code` takes f0 measured at code 8 at 27 C and 3.3 V and returns the code whose ratio brings it nearest to the aim, 71.0 MHz, with the predicted residual from 70 MHz. The aim sits 1.4 % above 70 MHz because f0 drifts one way after trim. It falls by up to about 5 % at 85 C and 3.0 V and rises by about 1 % at most elsewhere (doc/design_notes/filter.md, Attempts at the f0 drift after trim). `design/bank_solver.py` solves the mid code onto the same aim, so the range stays centred on it. You can pass another aim to `choose_code` for a part whose drift is known to differ.

| Corner | Mid-code f0 | Code | Predicted f0 at 27 C and 3.3 V |
|---|---|---|---|
| tt | 70.995 MHz | 8 | 71.0 MHz (+1.42 %) |
| ss_cold | 59.468 MHz | 14 | 70.6 MHz (+0.86 %) |
| ff_hot | 85.088 MHz | 2 | 71.6 MHz (+2.28 %) |

These are from `signoff run signoff/wimtrimfilter.toml` (2026-12-23, extracted core).

The ratio table in `wimtrimfilter/ratio_table.py` is generated by `python3 design/ratio_table.py --extracted build/extracted/cfoa_core.spice` from a tt run of the filter on the extracted core.

With the lead in series with C1 the law is no longer compressed by the lead, and the range at tt grew from -17.0/+17.5 % to -21.3/+22.5 %. The calibrated bit weights even out the steps between the bits, but the steps still follow the U of the two linear laws, from 3.27 % at the low end through 2.9 % at the mid code. The largest step is 3.28 % at tt (`signoff sim signoff/wimtrimfilter.toml trim_range --corner tt`, 2026-12-23), against the specification's 3 %. The range leaves room to narrow it, but a narrower series step alone lowers the low end faster than the largest step, so the shunt step must be re-solved with it (the law solve above).

### Attempts at the step row

| Law | Run | Largest step, range |
|---|---|---|
| Law solved on the schematic core, lead across Rb | `signoff run signoff/wimtrimfilter.toml`, 2026-12-23, extracted core | 2.60 to 2.90 %, but the range only -16.1/+16.3 % |
| Same law, lead rppd with C1, series bit weights recalibrated | `signoff run signoff/wimtrimfilter.toml`, 2026-12-23, extracted core | 3.19 to 3.28 %, range -20.8/+21.4 % at the worst corners |
| Full law solve on the extracted core, shunt steps 0.030 to 0.046, low end at -20.8 % | `python3 design/bank_solver.py --transistor --extracted build/extracted/cfoa_core.spice --start --lead rs1 --shunt-steps 0.030 0.034 0.038 0.042 0.046 --low-target -20.8`, 2026-12-23 | 3.40, 3.20, 3.13, 3.27 and 3.42 % on the ideal law, best at a shunt step of 0.038, the law already built; the bank calibration that follows started again from unit bit weights and stopped at a fixed segment of 21 ohm, too short for an rppd, so the built banks were kept |
| Cancelling law solved on the model, the ideal banks and the netlisted banks, low end at -20.75 % at tt (Cancelling law, above) | `signoff sim signoff/wimtrimfilter.toml trim_range` at each corner, 2026-12-24, extracted core | 3.156 % at tt, 3.070 and 3.080 % at ss_cold and ff_hot, range -20.16/+20.81 % at the worst corners |

A binary bank is linear in its code, so the series bank gives steps that grow towards the high codes and the shunt bank steps that grow towards the low ones. Their sum keeps a U whose largest step is about 1.14 times the mean, and a range of -20 to +20 % over 15 steps already needs a mean of 2.74 %. The row stays listed with 3.28 %. Meeting it needs a range cut to the corners' bare minimum together with a bank whose segments are not binary, which the specification's binary-weighted bank does not allow.
