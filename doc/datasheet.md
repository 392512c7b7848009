# wimtrimfilter datasheet

wimtrimfilter is a 70 MHz second-order bandpass hard macro for the IF strip of a superheterodyne receiver, on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors. Two instances of one current-feedback op-amp core (cfoa_core) form a two-integrator loop with a Q of 5 and 0 dB of peak gain. Each core nulls its own Vp − Vn offset with an on-die loop, and a static 4-bit pin code trims the centre frequency after production test.

The macro is not signed off. This datasheet still gives the figures and curves of the second revision's drawn core. The third revision (new CFOA cell, redrawn core, top at G = 3) meets every row of its specification but three (peak_gain, im3 and trim_step), and its figures are in the README's results table from `signoff run signoff/wimtrimfilter.toml` on 2026-12-24. The tables and curves below are brought up to it in the next revision of this datasheet.

```
                 R1 (trim_series)
 EMF ─200 Ω─ IN ───/\/\/\────┐
                             │     Rq (trim_series + fixed rppd)
                             ├─────/\/\/\──────┐
                             X1                │
                     ┌───────┴───────┐         │
            ┌───────►Y1     U1     O1├─────────┴─────────┬────► out_buf ──► OUT (2 pF)
            │        └───────┬───────┘                   │
            │                Z1 ── C1 ── Rs1 ── VSS      Rb (trim_shunt)
            │                                            │
            │        ┌───────────────┐                   │
            └────────┤O2     U2    X2├───────────────────┘
                     │             Y2├◄── VCM (vcm_gen)
                     └───────┬───────┘
                             Z2 ── C2 ── VSS
```

## Specification and figures

Every transistor figure below comes from `signoff run signoff/wimtrimfilter.toml` (the filter) and `signoff run signoff/cfoa_core.toml` (the drawn core) on 2026-12-24, on the circuit as committed here. The model_f0 figure is from `signoff sim signoff/wimtrimfilter.toml model` of the same day, after the last change to the model's block fits. The view "extracted" means the drawn cfoa_core, extracted from its layout, with bias, vcm_gen, out_buf and the trim banks on their schematics. The view "schematic" means a block simulated from its schematic alone. The view "model" means the Python system model, fed by block simulations of the extracted core at the same corner.

The corners are tt (3.3 V, 27 °C), ss_cold (ss devices, RC worst case, 3.0 V, −20 °C) and ff_hot (ff devices, RC best case, 3.6 V, 85 °C). Rows marked "over supply and temperature" run at −20 and 85 °C and at 3.0 and 3.6 V at each corner, after a trim at 27 °C and 3.3 V.

| Row | Limit | Figure (worst) | Where | View | Status |
|---|---|---|---|---|---|
| f0 after trim, typical (f0_typical) | at most 5 % from 70 MHz | 1.42 % | tt | extracted | met |
| f0 after trim, each corner (f0_corners) | at most 5 % | 2.75 % | ss_cold | extracted | met |
| f0 after trim over supply and temperature (f0_after_trim) | at most 5 % | 4.92 % | ss_cold, 85 °C, 3.0 V | extracted | met |
| peak gain after trim over supply and temperature (peak_gain) | −1.5 to +1.5 dB | −3.29 to +6.25 dB | ff_hot at 85 °C and 3.0 V; ss_cold at −20 °C and 3.6 V | extracted | not met |
| input-referred noise at f0 (noise) | at most 30 nV/√Hz | 43.4 nV/√Hz (19.6 at best) | ff_hot, 85 °C | extracted | not met |
| two-tone IM3, 100 mVpp per tone at OUT (im3) | at most −40 dBc | no figure: the tones reach 85 to 87 mVpp at −14.4 dBc at tt and never settle inside 100 mVpp ± 5 % | every corner | extracted | not met |
| offset sigma of U1, 30 samples (offset_u1) | at most 3 mV | 3.50 mV (mean +2.53 mV) | tt | extracted | not met |
| offset sigma of U2, 30 samples (offset_u2) | at most 3 mV | 2.52 mV (mean +2.19 mV) | tt | extracted | met |
| offset settled within 1 mV, from the supply ramp (offset_settle) | at most 2 µs | 1.60 µs | ss_cold | extracted | met |
| power at 3.3 V, 27 °C (power) | at most 20 mW | 14.00 mW | tt | extracted | met |
| offset loop phase margin (offset_loop_margin) | at least 45° | 60.2° | tt | extracted | met |
| trim range, code 0 against code 8 (trim_low) | at most −20 % | −20.31 % | ss_cold | extracted | met |
| trim range, code 15 against code 8 (trim_high) | at least +20 % | +20.56 % | ff_hot | extracted | met |
| largest step between adjacent codes (trim_step) | at most 3 % | 3.24 % | tt | extracted | not met |
| model f0 against the transistors at code 8 (model_f0) | at most 3 % | 0.77 % | ss_cold | model against extracted | met |
| gm servo phase margin (gm_servo_margin, a project row) | at least 45° | 80.4° | ss_cold | schematic | met |
| gm servo start-up (gm_servo_start, a project row) | at most 1 µs | 0.43 µs | ss_cold | schematic | met |
| offset sigma of one drawn core alone, 30 samples (core_offset) | at most 3 mV | 2.70 mV | tt | extracted | met |

The stretch rows are printed and gate nothing: noise at most 20 nV/√Hz (43.4 at worst, not met) and IM3 at most −50 dBc (no figure). The drawn core is DRC-clean and its LVS matches (`signoff run signoff/cfoa_core.toml`, last line SIGNOFF PASS). The best figures of the unmet rows in other attempts, and why each row is out of reach of today's cell, are in `signoff/pending` and the design notes. The lowest IM3 of the recorded attempts is −23.3 dBc on the extracted core, with a gain of 1 in the resonator, and −30.5 dBc on the schematic core with a faster X buffer as well (filter note, "Attempts at the two-tone row").

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V |
| Junction temperature | −20 to 85 °C |
| Reference current into IREF | 20 µA, sunk by the macro |
| Source | 200 Ω, at about 1.3 V DC (VCM) or coupled through a capacitor |
| Load on OUT | up to 2 pF |

f0 is the peak of |V(OUT)/V(EMF)|, where EMF is the source voltage behind the 200 Ω, because the source is part of the resonator. A source of another impedance moves f0. Gain and noise are taken at the IN pin.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IREF | input | 20 µA reference current |
| IN | input | signal input |
| OUT | output | bandpass output |
| TRIM0 to TRIM3 | input | static trim code at VDD levels, TRIM3 the MSB, code 8 the mid code |

## Trim

f0 rises with the code. R1 and Rq (matched series banks) and Rb (a shunt bank) move together, so Q and the gain hold roughly over the code. The designed ratio f0(code)/f0(8), taken from an AC sweep of the transistor filter at tt, 27 °C and 3.3 V on the extracted core (`python3 design/ratio_table.py`, in `wimtrimfilter/ratio_table.py`), runs from 0.791 at code 0 to 1.221 at code 15 in steps of 2.81 to 3.24 %.

To trim a part, you measure f0 at code 8 at 27 °C and 3.3 V and call the procedure:

```python
from wimtrimfilter.trim import choose_code, load_ratio_table
result = choose_code(67.9e6, load_ratio_table())
result.code, result.residual_pct
```

It returns the code whose designed ratio brings f0 nearest to the aim of 71.0 MHz, with the predicted residual from 70 MHz, and raises `TrimError` for a missing, non-numeric, non-finite, non-positive or out-of-reach measurement. The aim sits 1.4 % above 70 MHz because f0 falls by up to about 5 % towards 85 °C and 3.0 V and rises by about 1 % at most elsewhere. A part trimmed for an IF of 70 MHz therefore sits near 71 MHz at 27 °C.

| Corner | Mid-code f0 | Code | f0 error after trim over supply and temperature |
|---|---|---|---|
| tt | 70.995 MHz | 8 | 1.11 to 3.37 % |
| ss_cold | 59.47 MHz | 14 | 1.41 to 4.92 % |
| ff_hot | 85.09 MHz | 2 | 1.19 to 2.97 % |

These are from the trim bench of the same `signoff run`.

Over the kit's global process spread, 490 of 500 fixed-seed samples of the system model (98.0 %) hold f0 within 5 % of 70 MHz at −20 and 85 °C and 3.0 and 3.6 V after this trim, with a worst error of 5.77 % (`make yield`, 2026-12-24, view model). The ten that miss were trimmed up to 1.5 % away from the 71.0 MHz aim by the code step and then drifted by up to 6 % at 85 °C. The first 20 samples on the transistor filter (`make yield-transistors`, 2026-12-24, view extracted) are all within, with the same codes as the model, and the model reads their f0 0.6 % high on average and 2.6 % at most, so 98.0 % is an upper estimate. Mismatch is not in these figures. doc/design_notes/yield.md holds the tables.

![Response at every code](response_codes.png)

## Offset loop

Each core compares Vp with a replica of its X followers through an averaging circuit drawn in common centroid, and its subtractors steer the level-shifter currents until Vp equals Vn. The loops cross unity gain at 0.93 to 1.90 MHz with 60 to 77° of phase margin (comp_loop bench of the same run). After the supply ramp both offsets settle within 1 mV of their final value in 1.16 to 1.60 µs.

![Offset histogram of the 30 samples](offset_histogram.png)

![Start-up settling](startup_settling.png)

The histogram and the settling are from `make plots` at tt, 27 °C and 3.3 V, 2026-12-24. The offsets of the 30 fixed-seed samples have a mean of +2.53 mV (U1) and +2.19 mV (U2), so part of each is systematic and not mismatch.

## Noise and linearity

![Input-referred noise density](noise_density.png)

![Two-tone output spectrum](im3_spectrum.png)

Both are from `make plots` at tt, 27 °C and 3.3 V, 2026-12-24: 32.5 nV/√Hz at f0, and a two-tone run that reaches 85.0 and 86.6 mVpp at OUT with IM3 products of −14.4 and −15.9 dBc.

## Power and area

The macro draws 14.00 mW at 3.3 V and 27 °C (tt). One drawn cfoa_core measures 87 272 µm² (`signoff run signoff/cfoa_core.toml`). The top level is not drawn.

![Drawn cfoa_core](cfoa_core_layout.png)

## System model

`wimtrimfilter.model` evaluates the filter's response, f0, peak gain, input-referred noise and output offset from each core's port model (Rn, Cn, Rz, Cz, Ro, the follower gains and lags, the Z-mirror gain) and the passives at the chosen code. The model bench fits those parameters from block simulations at each corner and compares model f0 with the transistor filter at code 8 (`signoff sim signoff/wimtrimfilter.toml model`, 2026-12-24):

| Corner | Model f0 | Transistor f0 | Difference | Model gain | Transistor gain | Model noise |
|---|---|---|---|---|---|---|
| tt | 71.02 MHz | 71.00 MHz | 0.03 % | −1.85 dB | −0.02 dB | 36.6 nV/√Hz |
| ss_cold | 57.07 MHz | 57.52 MHz | 0.77 % | −4.24 dB | −2.20 dB | 37.6 nV/√Hz |
| ff_hot | 84.76 MHz | 84.25 MHz | 0.61 % | +1.07 dB | +1.89 dB | 35.5 nV/√Hz |

The gain and noise of the model are planning figures, and the model's gain runs 0.8 to 2.0 dB under the transistors'. doc/design_notes/model.md describes the model and its fit.
