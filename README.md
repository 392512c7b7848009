# wimtrimfilter

wimtrimfilter is a 70 MHz second-order bandpass hard macro for the IF strip of a superheterodyne receiver, on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors. It runs from 3.0 to 3.6 V over −20 to 85 °C. Two instances of one current-feedback op-amp (CFOA) cell form a two-integrator loop with Q = 5 and 0 dB peak gain. Each CFOA nulls its own Vp − Vn offset with an on-die loop, and a static 4-bit pin code trims the centre frequency after production test.

```
                CIN R1 (trim_series)
 EMF ─200 Ω─ IN ─┤├─/\/\/\───┐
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

CIN (51 pF on chip) blocks the source's DC level, so U1, like U2, rests at VCM whatever that level is. At 70 MHz it adds 45 Ω of reactance to the 900 Ω of the source and R1, which H(s) leaves out and the solved C1, C2 and the trim take in.


## Results

Every figure below is from the runs named under the table, and `doc/datasheet.md` refers to this table for its figures. The filter rows simulate the drawn and extracted cfoa_core (view "extracted") with every other cell on its schematic. The drawn core on its own is signed off (the last line of its run is SIGNOFF PASS). The macro is not: the last line of the filter run is SIGNOFF OPEN, and every unmet row stands in `signoff/pending` with its figure and reason.

| Row | Limit | Figure | Where | View | Status |
|---|---|---|---|---|---|
| f0_typical | at most 5 % | 1.72 % | tt (trim aim 71.2 MHz) | extracted | met |
| f0_corners | at most 5 % | 2.30 % | ss_cold | extracted | met |
| f0_after_trim | at most 5 % | 4.40 % | ff_hot, 85 °C, 3.0 V | extracted | met |
| f0_after_trim_coupled (project row: the source at 0 V DC behind 10 nF) | at most 5 % | 4.40 % | ff_hot, 85 °C, 3.0 V | extracted | met |
| peak_gain | −1.5 to +1.5 dB | −1.81 to +4.15 dB | ss_cold, −20 °C, 3.0 V | extracted | not met |
| peak_gain_ff_hot (project row: ff_hot's own 85 °C and 3.6 V, 2 pF on OUT) | −1.5 to +1.5 dB | −1.45 dB | ff_hot, 85 °C, 3.6 V | extracted | met |
| noise | at most 30 nV/√Hz | 26.1 nV/√Hz | ff_hot, 85 °C | extracted | met |
| im3 | at most −40 dBc | no value at five of six runs (in each, one tone stalls below 100 mVpp at the output, 61.4 to 90.8 mVpp on the last try, with products of −11.7 to −19.1 dBc); −16.6 dBc at ff_hot, 85 °C | | extracted | not met |
| offset_u1, offset_u2 | sigma at most 3 mV | 1.40 mV, 1.41 mV | tt, 30 samples | extracted | met |
| offset_settle | at most 2 µs | 1.60 µs | ss_cold | extracted | met |
| power | at most 20 mW | 17.83 mW | tt | extracted | met |
| offset_loop_margin | at least 45° | 65.3° | ff_hot | extracted | met |
| trim_low | at most −20 % | −20.26 % | ss_cold | extracted | met |
| trim_high | at least 20 % | +22.02 % | ss_cold | extracted | met |
| trim_step | at most 3 % | 3.22 % | ff_hot | extracted | not met |
| offset_mean_u1, offset_mean_u2 (project rows) | −1 to +1 mV | 0.21 mV, 0.20 mV | tt | extracted | met |
| gm_servo_margin (project row) | at least 45° | 80.2° | ss_cold | schematic | met |
| gm_servo_start (project row) | at most 1 µs | 0.43 µs | ss_cold | schematic | met |
| model_f0 | at most 3 % | 1.67 % | ff_hot, code 8 | model against extracted | met |
| core_offset (cfoa_core) | sigma at most 3 mV | 1.36 mV | tt, 30 samples | extracted | met |

The filter figures are from `signoff run signoff/wimtrimfilter.toml -j 8` on 2026-12-25 (SIGNOFF OPEN, faults 2 of 2 caught), and core_offset from `signoff run signoff/cfoa_core.toml -j 2` on 2026-12-24 (SIGNOFF PASS), since which the core has not changed. The core is the third revision's cell (doc/design_notes/cfoa.md), drawn DRC- and LVS-clean in 121 576 µm² (doc/design_notes/layout.md). Its wiring adds 6.5° to the loop's summed lag at 70 MHz (−21.6° extracted against −15.0° on the schematic). The top runs at G = 3 with R1 = 700 Ω, chosen with the model (doc/design_notes/dynamic_range.md).

![Drawn cfoa_core](doc/cfoa_core_layout.png)

## Blocks

| Cell | View | Contents |
|---|---|---|
| wimtrimfilter | SPICE top (`spice/wimtrimfilter.spice`, written by `design/bank_solver.py`) | U1, U2, the input coupling capacitor CIN (six cap_cmim, 51 pF), R1 (three trim_series in parallel), Rq (trim_series and a fixed rppd), Rb (trim_shunt), C1 with its lead rppd, C2, out_buf, bias, vcm_gen |
| cfoa_core | SPICE (`spice/cfoa_core.spice`), drawn by `layout/cfoa_core.tcl` | cfoa and offset_comp; the offset loop closes outside it (VINT to VCTL) so that comp_loop can break it on the extracted netlist |
| cfoa | xschem leaf (written by `design/cfoa_schematic.py`) | class-AB translinear CCII: complementary level shifters and X followers, push-pull Z mirrors that carry only the followers' currents, cascoded on the Z side with gates that track the mirror gates, class-AB follower output, Vnr replica on dummy mirror inputs, steering of Icp and Icn |
| offset_comp | xschem leaf | averaging RC, common-centroid error quad, split loop capacitor behind a zero resistor, subtractors setting VCP and VCN |
| trim_series | xschem leaf | binary rppd segments in series, each bypassed by an rppd and a transmission gate |
| trim_shunt | xschem leaf | binary rppd branches in parallel, each switched by a transmission gate at the X2 end |
| out_buf | xschem leaf | class-AB follower from O1 and an rppd divider (296 over 300 Ω, 0.05 dB above 1/G) driving OUT outside the loop |
| bias | xschem leaf | IREF diode and cascoded mirrors, with a gm servo that holds a replica of the X followers to an rppd; the core, out_buf and vcm_gen currents follow the servo |
| vcm_gen | xschem leaf | NMOS diode carrying the servo-scaled 20 µA, so VCM (about 1.24 V at tt in the filter) does not move with VDD and climbs about 1.3 mV/K as the cores' common-mode window does, with cap_cmim decoupling |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IREF | input | 20 µA reference current, sunk by the macro |
| IN | input | signal from 200 Ω, at any DC level from VSS to VDD, DC-coupled or through a capacitor: CIN on chip blocks the level |
| OUT | output | bandpass output, up to 2 pF |
| TRIM0 to TRIM3 | input | static trim code at VDD levels, TRIM3 the MSB, code 8 the mid code, f0 rising with the code |

f0 is the peak of |V(OUT)/V(EMF)|, where EMF is the source voltage behind the 200 Ω, because the source is part of the resonator. Gain and noise are taken at the IN pin.

IN may sit at any DC level from VSS to VDD and may be coupled through a capacitor, because CIN keeps its level out of the filter. The rows hold in both set-ups: f0_after_trim, with the source at 1.28 V DC, gives 4.40 %, and f0_after_trim_coupled, with the source at 0 V DC behind 10 nF, gives 4.40 % (results table). At ss_cold, trimmed at 27 °C and 3.3 V in each set-up, f0 at the four ends of supply and temperature agrees to 1 kHz with the source at 0 V and at 3.3 V DC, worst 3.17 % from 70 MHz (`python3 design/vcm_scan.py --corner ss_cold --in-dc 0` and `--in-dc 3.3`, extracted core, 2026-12-25).

## Trim

Measure f0 at code 8 at 27 °C and 3.3 V, then call the procedure:

```python
from wimtrimfilter.trim import choose_code, load_ratio_table
result = choose_code(67.9e6, load_ratio_table())
result.code, result.residual_pct
```

It returns the code whose designed ratio brings f0 nearest to the aim of 71.2 MHz, with the predicted residual from 70 MHz, and raises `TrimError` for a missing, non-numeric, non-finite, non-positive or out-of-reach measurement. The ratio table is generated by `python3 design/ratio_table.py` from a tt run of the transistor filter. The aim sits 1.7 % above 70 MHz, at the centre of f0's drift after trim over supply and temperature, so a part trimmed for an IF of 70 MHz sits near 71.2 MHz at 27 °C and 3.3 V. The datasheet's Trim section gives the drift and the run that measured it.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf cell into `build/xschem` and draws the core into `build/layout/cfoa_core.gds` |
| `make layout-plot` | draws `doc/cfoa_core_layout.png` from the GDS |
| `make run` | trims the filter on the extracted core at tt, 27 °C and 3.3 V, prints the code, f0, f0_err_pct, gain, Q, noise and power, and writes `doc/response_codes.png` (the response at all 16 codes) |
| `make test` | builds what `make` builds, runs the unit tests, then `signoff run` on every configuration in `signoff/` but the crossings, then prints `signoff/pending` |
| `python3 design/ratio_table.py` | regenerates `wimtrimfilter/ratio_table.py` from a tt run of the transistor filter |
| `design/run_cfoa.sh CORNER [schematic\|extracted]` | runs the CFOA design benches (Rn, Ro, Rz, Cz, en, eo, iz, in-loop phases, two-tone IM3 of the Z current, headroom) at one corner on either view; `TEMP_OVERRIDE` and `VDD_OVERRIDE` move its temperature and supply |
| `python3 design/cfoa_schematic.py [--fingers N]` | writes `xschem/cfoa.sch`; the follower fingers set the X idle current (14 for 0.35 mA at tt) |
| `python3 design/drift_scan.py --corner C --code N --extracted build/extracted/cfoa_core.spice` | f0 at one code over the trim bench's temperatures and supplies, beside 27 °C and 3.3 V |
| `python3 design/bank_solver.py ...` | solves C1, C2, the phase lead and the trim law on the transistor filter and writes the top, the comp_loop bench's probed top and the bank schematics (`--help`) |
| `make crossings` | runs `signoff run signoff/crossings.toml --only spec`, which judges every filter row at the corner crossings as added corners, then prints the design decks' figures at the crossings into `build/crossings/table.md`; outside CI |
| `make plots` | draws the noise density, IM3 spectrum, offset histogram and start-up settling into `doc/` from typical-corner runs of the benches (about 6 minutes) |
| `make yield` | runs the system model over 500 fixed-seed statistical samples of the kit, trims each and reports the share that holds f0 within 5 % of 70 MHz over supply and temperature, outside CI (doc/design_notes/yield.md) |
| `make yield-transistors` | the first 20 of those samples on the transistor filter, against the model, outside CI |

CI runs `.ci/run`, which installs what it uses and then runs the two commands a newcomer would: `make run` in a fresh copy of the checkout, and `make test`. Each builds what it needs from a clean tree.

The trim procedure, the measurements and the system model are the package `wimtrimfilter`, which a user imports. Every bench lives in `benches/`: the plain decks and the command benches (trim, noise, im3, model and their driver `benches/bench.py`), and the datasheet's plot scripts in `plots/`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `PDK_ROOT` | devices and models (`PDK=ihp-sg13g2`) |
| xschem | leaf cell schematics and their netlists |
| ngspice | every simulation, one thread a run |
| Magic, netgen, KLayout (Python module) | drawing the core, its extraction and LVS, the GDS post-step and the layout picture |
| signoff | the project's sign-off: it runs every bench at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| Python 3 with numpy, matplotlib and pytest | trim procedure, measurements, system model, command benches, plots and tests |
| make, patch, rsync | build, planted faults, copying the locked limits |

No package was replaced by another.

## Documents

- `doc/datasheet.md` is the macro's datasheet: every row with its limit, the operating conditions, the pins, the trim, the offset loop, the area and the system model. Its figures are the results table above.
- `doc/design_review.rst` holds the findings of the two design reviews, with the run that covers each and its status.
- `doc/design_notes/` holds one note for each block (cfoa, trim, bias, filter, benches, layout), the system model, the trim yield and the crossing runs, with the figures of the design runs, the attempts at every unmet row, and every design failure met, its cause and its fix.
- The offset loop and the two-CFOA bandpass with digital tuning descend from the thesis "Offset-voltage compensation of the CFOA and applications to programmable-frequency bandpass filters" (M. Djebbi, École Polytechnique de Montréal, 2004), sections 4.2.2 and 4.2.3, translated from French. None of its figures is used as a limit here.
