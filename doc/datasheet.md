# wimtrimfilter datasheet

wimtrimfilter is a 70 MHz second-order bandpass hard macro for the IF strip of a superheterodyne receiver, on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors. Two instances of one current-feedback op-amp core (cfoa_core) form a two-integrator loop with a Q of 5 and 0 dB of peak gain. Each core nulls its own Vp − Vn offset with an on-die loop, and a static 4-bit pin code trims the centre frequency after production test.

The macro is not signed off. The figures of the shipped circuit against each row are in the README's results table, with the runs that made them. This datasheet gives the rows and their limits, the operating conditions, the pins, the trim and the offset loop, and refers to that table for the figure of each row.

```
                CIN R1 (trim_series)
 EMF ─200 Ω─ IN ─┤├─/\/\/\───┐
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

## Specification

The corners are tt (3.3 V, 27 °C), ss_cold (ss devices, RC worst case, 3.0 V, −20 °C) and ff_hot (ff devices, RC best case, 3.6 V, 85 °C). Rows marked "over supply and temperature" run at −20 and 85 °C and at 3.0 and 3.6 V at each corner, after a trim at 27 °C and 3.3 V. The filter rows simulate the drawn and extracted cfoa_core with every other cell on its schematic.

The crossings between these corners (sf and fs devices, ss and ff devices each with the other RC corner, and the ends of supply swapped) are corners of `signoff/crossings.toml`, which CI does not run (`make crossings`), and the shipped circuit misses there: f0 after trim with ss devices, RC best case, at 85 °C and 3.0 V, and the peak gain after trim at most crossings at −20 °C. The row crossings_run in `signoff/pending` gives the figures, and doc/design_notes/crossings.md the table and its runs.

| Row | Limit |
|---|---|
| f0 after trim, typical (f0_typical) | at most 5 % from 70 MHz |
| f0 after trim, each corner (f0_corners) | at most 5 % |
| f0 after trim over supply and temperature (f0_after_trim) | at most 5 % |
| the same with the source at 0 V DC behind 10 nF (f0_after_trim_coupled, a project row) | at most 5 % |
| peak gain after trim over supply and temperature (peak_gain) | −1.5 to +1.5 dB |
| the same at ff_hot's own 85 °C and 3.6 V (peak_gain_ff_hot, a project row) | −1.5 to +1.5 dB |
| input-referred noise at f0 (noise) | at most 30 nV/√Hz |
| two-tone IM3, 100 mVpp per tone at OUT (im3) | at most −40 dBc |
| offset sigma of U1 and of U2, 30 samples (offset_u1, offset_u2) | at most 3 mV |
| offset mean of U1 and of U2, 30 samples (offset_mean_u1, offset_mean_u2, project rows) | −1 to +1 mV |
| offset settled within 1 mV, from the supply ramp (offset_settle) | at most 2 µs |
| power at 3.3 V, 27 °C (power) | at most 20 mW |
| offset loop phase margin (offset_loop_margin) | at least 45° |
| trim range, code 0 against code 8 (trim_low) | at most −20 % |
| trim range, code 15 against code 8 (trim_high) | at least +20 % |
| largest step between adjacent codes (trim_step) | at most 3 % |
| model f0 against the transistors at code 8 (model_f0) | at most 3 % |
| gm servo phase margin (gm_servo_margin, a project row) | at least 45° |
| gm servo start-up (gm_servo_start, a project row) | at most 1 µs |
| offset sigma of one drawn core alone, 30 samples (core_offset) | at most 3 mV |

The stretch rows, noise at most 20 nV/√Hz and IM3 at most −50 dBc, are printed and gate nothing. `signoff run signoff/wimtrimfilter.toml` judges the filter rows and `signoff run signoff/cfoa_core.toml` the drawn core. Every row that the shipped circuit misses stands in `signoff/pending` with its best figure and the reason.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V |
| Junction temperature | −20 to 85 °C |
| Reference current into IREF | 20 µA, sunk by the macro |
| Source | 200 Ω, at any DC level from VSS to VDD, DC-coupled or through a capacitor: CIN on chip (51 pF) blocks the level |
| Load on OUT | up to 2 pF |

f0 is the peak of |V(OUT)/V(EMF)|, where EMF is the source voltage behind the 200 Ω, because the source is part of the resonator. A source of another impedance moves f0. Gain and noise are taken at the IN pin.

IN may sit at any DC level from VSS to VDD and may be coupled through a capacitor, because CIN keeps its level out of the filter. The rows hold in both set-ups: f0_after_trim, with the source at 1.28 V DC, gives 4.40 %, and f0_after_trim_coupled, with the source at 0 V DC behind 10 nF, gives 4.40 % (the README's results table). At ss_cold, trimmed at 27 °C and 3.3 V in each set-up, f0 at the four ends of supply and temperature agrees to 1 kHz with the source at 0 V and at 3.3 V DC, worst 3.17 % from 70 MHz (`python3 design/vcm_scan.py --corner ss_cold --in-dc 0` and `--in-dc 3.3`, extracted core, 2026-12-25).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IREF | input | 20 µA reference current |
| IN | input | signal input, behind CIN on chip |
| OUT | output | bandpass output |
| TRIM0 to TRIM3 | input | static trim code at VDD levels, TRIM3 the MSB, code 8 the mid code |

## Trim

f0 rises with the code. R1 and Rq (matched series banks) and Rb (a shunt bank) move together, so Q and the gain hold roughly over the code. The designed ratio f0(code)/f0(8), taken from an AC sweep of the transistor filter at tt, 27 °C and 3.3 V on the extracted core (`python3 design/ratio_table.py`, in `wimtrimfilter/ratio_table.py`), runs from 0.791 at code 0 to 1.227 at code 15 in steps of 2.84 to 3.21 %.

To trim a part, you measure f0 at code 8 at 27 °C and 3.3 V and call the procedure:

```python
from wimtrimfilter.trim import choose_code, load_ratio_table
result = choose_code(67.9e6, load_ratio_table())
result.code, result.residual_pct
```

It returns the code whose designed ratio brings f0 nearest to the aim of 71.2 MHz, with the predicted residual from 70 MHz, and raises `TrimError` for a missing, non-numeric, non-finite, non-positive or out-of-reach measurement. The aim sits 1.7 % above 70 MHz, at the centre of the drift after trim. From its value at 27 °C and 3.3 V, f0 falls by 3.9 to 4.9 % towards 85 °C and 3.0 V and rises by at most 1.3 % (towards 85 °C and 3.6 V at ss_cold, −20 °C and 3.6 V at ff_hot) at the codes that tt, ss_cold and ff_hot trim to: 8, 14 and 1 (`python3 design/drift_scan.py` on the extracted core, 2026-12-25). A part trimmed for an IF of 70 MHz therefore sits near 71.2 MHz at 27 °C and 3.3 V. `make run` trims the filter at tt and draws the response at every code.

## Offset loop

Each core compares Vp with a replica of its X followers through an averaging circuit drawn in common centroid, and its subtractors steer the level-shifter currents until Vp equals Vn. The rows offset_loop_margin and offset_settle give the loop's phase margin and its settling from the supply ramp, and offset_u1, offset_u2 and their mean rows the residual over 30 mismatch samples.

## Area

One drawn cfoa_core measures 121 576 µm² (`signoff run signoff/cfoa_core.toml`, 2026-12-24). The top level is not drawn.

![Drawn cfoa_core](cfoa_core_layout.png)

## System model

`wimtrimfilter.model` evaluates the filter's response, f0, peak gain, input-referred noise and output offset from each core's port model (Rn, Cn, Rz, Cz, Ro, the follower gains and lags, the Z-mirror gain) and the passives at the chosen code. The model bench fits those parameters from block simulations at each corner and compares model f0 with the transistor filter at code 8 (row model_f0). The model's gain and noise are planning figures. doc/design_notes/model.md describes the model and its fit.
