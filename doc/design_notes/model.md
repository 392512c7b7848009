# System model

`wimtrimfilter/model.py` describes the filter as a small linear network: the 200 ohm source, the R1, Rq and Rb banks at the chosen code (each a series resistance with its shunt capacitance at both ends), C1 with its lead Rs1, C2, out_buf's gate and gain, and two CFOA port models. `response` solves the nodal equations of that network at each frequency, `f0` and `peak_gain_db` take the peaks of |V(OUT)/V(EMF)| and |V(OUT)/V(IN)| as the benches do, and `input_noise` and `output_offset` add the cores' noise and offset. `a0`, `w0` and `q` are the closed forms of the same network without lags and parasitic capacitances, for planning by hand. With ideal cores they reduce to the textbook H(s) of the README.

## Topology B

`PassivesB` describes the alternative loop of the dynamic-range trade: Y1 at VCM with X1 a virtual ground fed by R1 from IN and R2 from O2, Rz damping Z1, O1 driving Y2, and Rb returning X2 to VCM. Passing it in place of `Passives` makes `response`, `f0`, `peak_gain_db`, `input_noise` and `output_offset` solve that network with the same port models. With ideal cores it gives −(s/R1C1)/(s² + s/(RzC1) + 1/(R2RbC1C2)). The closed forms `a0`, `w0` and `q` cover topology A only. `nodes_per_pin` returns every node and port current per volt at the pin, and `current_to_out` the transfer from a current at Z1 or Z2 to OUT, which `design/dynamic_range.py` uses for the swings and the IM3 of each core.

## CFOA port model

Currents are counted out of X, Z and O. Every parameter is fitted at the model's own f0 from one ngspice run of the blocks.

| Port | Equation |
|---|---|
| X | Vx = ax/(1 + s·tx)·Vy − (rn + s·ln)·Ix + hz/(1 + s·th)·Vz |
| Z | Iz = kz/(1 + s·tz)·Ix + (gn + s·cn)·Vx − (1/rz + s·cz)·Vz |
| O | Vo = ao/(1 + s·to)·Vz − ro·Io |
| Y | input capacitance cy |
| noise | en in series with Y, iz into Z, eo in series with O |

The block run (`benches/blocks.py`) holds four cfoa_core instances, each biased from a bias cell with vcm_gen as in the top, and one out_buf with the pin's 2 pF:

| Test | Condition | Gives |
|---|---|---|
| rn | current into X, Y held, Z sensed into 100 ohm | rn, ln, kz, tz, iz |
| ax | Y driven, X open, Z held | ax, tx, gn, cn, cy, en, vos |
| rz | Z driven, Y held, X into 750 ohm | rz, cz, hz, th, ao, to |
| ro | current into O, Z held | ro, eo |
| out_buf | IN driven, OUT into 2 pF | buffer gain and lag, input capacitance |

The X, Z and reverse terms are solved together, because each test sees a little of the others. Each held Z sits where its O meets the reference, as the filter's loop puts O1 and O2 near VCM, so Z sits 50 to 70 mV above VCM in the tests as in the filter. The reference is VCM low-passed, so that vcm_gen's noise does not reach the held nodes. The passives come from the top netlist itself: every element of `spice/wimtrimfilter.spice` other than the cores, bias, vcm_gen and out_buf is copied into a subcircuit, and its admittance matrix between IN, X1, O1, X2, Z1 and Z2 is simulated at the code.

## Agreement with the transistor filter

The model bench (`benches/model_bench.py`, row model_f0) runs the blocks and the transistor filter at code 8 at each corner. `signoff sim signoff/wimtrimfilter.toml model`, 2026-12-24, extracted core:

| Corner | Model f0 | Transistor f0 | f0_err_pct | Model gain | Transistor gain | Model noise |
|---|---|---|---|---|---|---|
| tt | 71.017 MHz | 70.995 MHz | 0.03 % | −1.85 dB | −0.02 dB | 36.6 nV/√Hz |
| ss_cold | 57.073 MHz | 57.518 MHz | 0.77 % | −4.24 dB | −2.20 dB | 37.6 nV/√Hz |
| ff_hot | 84.764 MHz | 84.247 MHz | 0.61 % | +1.07 dB | +1.89 dB | 35.5 nV/√Hz |

The noise bench gives 32.5 nV/√Hz on the transistors at tt, 27 C, code 8 (`make plots`, 2026-12-24), against the model's 36.6. The model's peak gain runs 0.8 to 2.0 dB under the transistors', so the model damps the loop a little more than the cores do, and a plan that leans on Q should take that from the transistors. In the model U2's Z current noise makes 59 to 64 % of the noise power, U2's en 14 to 18 %, U1's Z current noise 10 %, and every resistor together under 6 %. The gain and the noise are planning figures and are judged by no row.

In the filter's own conditions at tt, each port equation agrees with the extracted core within 0.4 % and 0.5°, before the light load of the rz test was taken out of ao, which moved ao by 0.48° of lead and the tt figures above from 0.10 % and −0.80 dB to 0.03 % and −1.85 dB. That was checked by probing the currents of both cores in the transistor filter at the model's f0, and by driving one core's four terminals with the phasors and DC levels that the filter gives them: the core's currents then match the filter's within 1e-5.

## Faults met while building the model

| Seen | Cause | Fix |
|---|---|---|
| First cut (Z held at VCM, Cn as a capacitance alone): f0_err_pct 1.26, 1.32 and 2.52 % at tt, ss_cold and ff_hot | the three changes below | each below |
| U2's X port read 4 % low and 4° late in the filter | Z's swing reaches X with a gain of about −0.008, and Z2 swings nine times X2 | the reverse term hz, th, fitted from X in the rz test |
| rz came out negative at ss_cold and the model refused it | the rz test drives Z with X loaded, so the mirrored X current sat in Z's admittance | the joint solve of the X, Z and reverse terms; rz may still be negative as a fitted value |
| U1's Z current was 4.6 % above the model in the filter | the X-to-Z transadmittance has a real part of about 80 uS at 70 MHz, which the first cut dropped, and X1 swings 2 to 2.5 times the pin | gn beside cn |
| f0 read 0.55 % (tt) to 1.46 % (ff_hot) lower than with the holds moved | the tests held Z at VCM, while in the filter O sits at VCM and Z 50 to 70 mV above it | each held Z is moved until its O meets the reference |
| Model noise 56 nV/√Hz against 32.5 on the transistors, with iz 18.5 pA/√Hz | the tests' reference copied vcm_gen's noise onto the 100 ohm sense node | the reference is VCM through 1 Mohm into 1 F |
| The reference sat 9 % under VCM with 1 Gohm | the 10 Gohm rshunt of every node divided it | 1 Mohm |
| "no such plot named noise1" | ngspice numbers plots across analyses, so the operating-point passes moved the noise plots' names | `setplot previous` after each noise run |

The local runs behind the first three lines used the bench's own functions through `benches.bench.local_run` on the extracted core, 2026-12-24.

## Circuit fault that the model sees

The fault `z_mirror_width` (`tests/faults/z_mirror_width.patch`) draws the NMOS Z-mirror output MNO 36 um wide against its 24 um input, a gain of 1.5 on the NMOS half. The block run then reads kz of 1.09 in place of 0.96, and the model moves f0 up, while in the filter the Z nodes can only settle with the X stages off their class-AB idle point, so the transistor filter's f0 and gain fall away from the model's. On a patched copy, `signoff sim signoff/wimtrimfilter.toml model` (2026-12-24) gave f0_err_pct of 9.12 % at tt, 3.31 % at ss_cold and 28.3 % at ff_hot, so the row model_f0 catches it at every corner.

A first version of the fault drew MNO at 48 um. The row missed at tt and ss_cold, but at ff_hot the transistor filter no longer peaked inside the sweep, so that run gave no value and signoff counted the fault as not caught (`signoff run signoff/wimtrimfilter.toml`, 2026-12-24). A crash is no catch, so the width was set where every corner still gives a figure.
