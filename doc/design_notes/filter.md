# Filter top level

The top level, `spice/wimtrimfilter.spice`, is written by `design/bank_solver.py`. It joins two `cfoa_core` instances, the R1, Rq and Rb banks, C1, C2, the lead capacitor Cc across Rb, `out_buf`, `bias` (with IB3 for out_buf) and `vcm_gen`. The resonator runs at an internal gain of about 2. `out_buf` drives OUT from O1 outside the loop, so the 2 pF pin load never sits on a loop node.

| Element | Value at code 8 | Reason |
|---|---|---|
| R1 | two trim_series banks in parallel, 700 ohm | switches at IN, away from X1 |
| Rq | one trim_series bank, 1400 ohm, and a fixed rppd of 50 ohm at X1 | matched to R1, so G holds over the code |
| Rb | trim_shunt, 450 ohm | switches at X2 |
| Cc | cap_cmim across Rb, about 1 pF | lead whose time constant Rb Cc is fixed after trim |
| C1, C2 | about 3.5 pF and 0.8 pF | Q of 5 and f0 of 70 MHz at code 8 on the transistor core |

The exact values are in `design/bank_solution.json`. The rppd leads in series with C1 and C2 and the 400 ohm R1 extra are gone.

## out_buf

`out_buf` is a class-AB source follower (PMOS and NMOS level shifters, NMOS and PMOS output devices) followed by a 150 ohm and 560 ohm rppd divider whose foot is the follower output low-passed by 10 pF. It draws 0.34 mA. The figures below are from `design/out_buf.sp` (scratch runs on 2026-12-23, schematic, 20 uA ideal bias sink, 2 pF load).

| Corner | Gain at 70 MHz | Phase | VDD to OUT at 70 MHz |
|---|---|---|---|
| tt | -6.0 dB | -25 deg | -34 dB |

## Supply rejection

`python3 design/supply_rejection.py --corner CORNER` (2026-12-23, schematic, code 8) gives the ripple from VDD to OUT at f0 against a pin gain at f0 of about -1.4 dB.

| Corner | VDD to OUT | VDD to VCM | VDD to O1 |
|---|---|---|---|
| tt | -30.5 dB | -27.1 dB | -23.5 dB |
| ss_cold | -30.2 dB | -26.6 dB | -20.8 dB |
| ff_hot | -29.4 dB | -27.3 dB | -31.3 dB |

A second low-pass in vcm_gen (10 kohm into 4 pF) brought VCM to -45 dB but raised OUT to -21 to -24 dB at the three corners, because the VCM ripple had partly cancelled the ripple that the cores inject at O1. The change was dropped. The dominant path is the cores' own supply sensitivity.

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
| f0 at code 8 spreads from 53.4 MHz (ss_cold) to 88.2 MHz (ff_hot) | rppd and cap_cmim corners alone move RC by +20 and -18 %, and the core adds about 7 % | open: ss_cold cannot be trimmed to within 5 % |
