# wimtrimfilter

wimtrimfilter is a 70 MHz second-order bandpass hard macro for the IF strip of a superheterodyne receiver, on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors. It runs from 3.0 to 3.6 V over −20 to 85 °C. Two instances of one current-feedback op-amp (CFOA) cell form a two-integrator loop with Q = 5 and 0 dB peak gain. Each CFOA nulls its own Vp − Vn offset with an on-die loop, and a static 4-bit pin code trims the centre frequency after production test.

```
                 R1 (trim_series)
 EMF ─200 Ω─ IN ───/\/\/\────┐
                             │     Rq (trim_series + fixed rppd)
                             ├─────/\/\/\──────┐
                             X1                │
                     ┌───────┴───────┐         │
            ┌───────►Y1     U1     O1├─────────┴─────────┬────► OUT (2 pF)
            │        └───────┬───────┘                   │
            │                Z1 ── C1 ── VSS             Rb (trim_shunt)
            │                                            │
            │        ┌───────────────┐                   │
            └────────┤O2     U2    X2├───────────────────┘
                     │             Y2├◄── VCM (vcm_gen)
                     └───────┬───────┘
                             Z2 ── C2 ── VSS
```

U1 is a lossy summing integrator and U2 an inverting integrator. With the CFOA law (X follows Y, the current into X flows into Z, O follows Z) and the 200 Ω source inside the resonator, the response is

H(s) = −(s / R1C1) / (s² + s / RqC1 + (1/(R1 + 200 Ω) + 1/Rq) / (C1C2Rb))

so the peak gain from the IN pin is Rq/R1 and the trim code moves w0 through Rb, R1 and Rq together. Each CFOA's Rn, Cn, Rz, Cz, output resistance and follower gains enter these terms; doc/design_notes holds their values.


## Results

Every figure below is from `signoff run signoff/wimtrimfilter.toml` on 2026-12-23, on the schematic view of every cell (no layout is drawn yet), with the worst value over the corners tt (3.3 V, 27 °C), ss_cold (ss, 3.0 V, −20 °C, RC wcs) and ff_hot (ff, 3.6 V, 85 °C, RC bcs) and over the temperatures and supplies that each row names. The main function meets its row at the typical corner, and most of the other rows are not met yet. Every unmet row stands in `signoff/pending` with its figure and reason, so the last line of that run is SIGNOFF OPEN, not SIGNOFF PASS: the macro is not signed off.

| Row | Limit | Figure | Where | View | Status |
|---|---|---|---|---|---|
| f0_typical | at most 5 % | 0.35 % | tt | schematic | met |
| f0_corners | at most 5 % | 0.60 % | ss_cold | schematic | met |
| f0_after_trim | at most 5 % | 9.87 % | ss_cold, 85 °C, 3.0 V | schematic | not met |
| peak_gain | −1.5 to +1.5 dB | −4.7 to +33.0 dB | ff_hot, 85 °C, 3.0 V | schematic | not met |
| noise | at most 30 nV/√Hz | 208 nV/√Hz | ff_hot, 85 °C | schematic | not met |
| im3 | at most −40 dBc | −20.6 dBc, and no value at 85 °C | ss_cold, −20 °C | schematic | not met |
| offset_u1, offset_u2 | sigma at most 3 mV | 7.80 mV, 7.10 mV | tt, 30 samples | schematic | not met |
| offset_settle | at most 2 µs | 0.83 µs, and no value at ff_hot | ss_cold | schematic | not met |
| power | at most 20 mW | 19.15 mW | tt | schematic | met |
| offset_loop_margin | at least 45° | 57.3° | tt | schematic | met |
| trim_low | at most −20 % | −20.5 % | ff_hot | schematic | met |
| trim_high | at least 20 % | 19.3 % | ff_hot | schematic | not met |
| trim_step | at most 3 % | 3.87 % | ss_cold | schematic | not met |
| local_loop_margin (project row) | at least 45° | 39.3° | ss_cold | schematic | not met |
| model_f0 | at most 3 % | no model yet | | model | not built |

The stretch rows (noise at most 20 nV/√Hz, IM3 at most −50 dBc) are printed and gate nothing; both are missed. The planted fault (one trim bit of the shunt bank inverted) is caught by f0_typical. `make run` at tt, 27 °C and 3.3 V (2026-12-23) trims to code 8 and reads f0 70.24 MHz (0.35 % from 70 MHz), a pin gain of +0.29 dB, Q 4.81, 154 nV/√Hz of input noise and 19.15 mW. It also draws the response of every code below.

![Response at every trim code, tt](doc/response_codes.png)

## Blocks

| Cell | View | Contents |
|---|---|---|
| wimtrimfilter | SPICE top (`spice/wimtrimfilter.spice`) | U1, U2, R1 and Rq banks, Rb bank, C1, C2, integrator leads, bias, vcm_gen |
| cfoa_core | SPICE (`spice/cfoa_core.spice`), the future drawn core | cfoa and offset_comp |
| cfoa | xschem leaf | level-shifted super source follower at X with its Miller-compensated local loop, Z copy cascoded on the Z side, folded follower output, Vnr replica |
| offset_comp | xschem leaf | averaging RC, common-centroid error quad, loop capacitor split to VDD and VSS, subtractors setting VCP and VCN |
| trim_series | xschem leaf | R1 or Rq: binary rppd segments, each bypassed by an rppd and a transmission gate |
| trim_shunt | xschem leaf | Rb: binary rppd branches, each switched by a transmission gate at the X2 end |
| bias | xschem leaf | IREF diode and cascoded NMOS mirrors, 20 µA to each core |
| vcm_gen | xschem leaf | rppd divider at 0.45 VDD with cap_cmim decoupling |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IREF | input | 20 µA reference current, sunk by the macro |
| IN | input | signal at 0.45 VDD, driven from 200 Ω |
| OUT | output | bandpass output, up to 2 pF |
| TRIM0 to TRIM3 | input | static trim code at VDD levels, TRIM3 the MSB, code 8 the mid code, f0 rising with the code |

f0 is the peak of |V(OUT)/V(EMF)|, where EMF is the source voltage behind the 200 Ω, because the source is part of the resonator. Gain and noise are taken at the IN pin.

## Trim

Measure f0 at code 8 at 27 °C and 3.3 V, then call the procedure:

```python
from wimtrimfilter.trim import choose_code, load_ratio_table
result = choose_code(67.9e6, load_ratio_table())
result.code, result.residual_pct
```

It returns the code whose designed ratio brings f0 nearest to 70 MHz, with the predicted residual, and raises `TrimError` for a missing, non-numeric, non-finite, non-positive or out-of-reach measurement. The ratio table is generated by `python3 design/ratio_table.py` from a tt run of the transistor filter.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf cell into `build/xschem` |
| `make run` | trims the filter at tt, 27 °C and 3.3 V, prints the code, f0, f0_err_pct, gain, Q, noise and power, and writes `doc/response_codes.png` (the response at all 16 codes) |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `python3 design/ratio_table.py` | regenerates `wimtrimfilter/ratio_table.py` from a tt run of the transistor filter |
| `design/run_cfoa.sh CORNER` | runs the CFOA design benches (Rn, Ro, Rz, Cz, en, in, integrator phases, local loops, headroom) at one corner |

CI runs `.ci/run`, which installs what it uses and then calls `make` and `make test`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `PDK_ROOT` | devices and models (`PDK=ihp-sg13g2`) |
| xschem | leaf cell schematics and their netlists |
| ngspice | every simulation, one thread a run |
| signoff | the project's sign-off: it runs every bench at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| Python 3 with numpy, matplotlib and pytest | trim procedure, measurements, command benches, plots and tests |
| make, patch, rsync | build, planted faults, copying the locked limits |

No package was replaced by another.

## Documents

- `doc/design_review.rst` holds the findings of the two design reviews, with the run that covers each and its status.
- `doc/design_notes/` holds one note for each block (cfoa, trim, bias, filter, benches), with the figures of the design runs and every design failure met, its cause and its fix.
- The offset loop and the two-CFOA bandpass with digital tuning descend from the thesis "Offset-voltage compensation of the CFOA and applications to programmable-frequency bandpass filters" (M. Djebbi, École Polytechnique de Montréal, 2004), sections 4.2.2 and 4.2.3, translated from French. None of its figures is used as a limit here.
