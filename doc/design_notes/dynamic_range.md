# Dynamic range

The filter runs in topology A at an internal gain G of 3 with R1 = 700 Ω, U1's X stage idling at 0.35 mA and U2's at 0.5 mA. U2's Z node sees a transimpedance Q·(Rb + Rn2)/G of 1.0 kΩ to the pin, which puts Rb near 470 Ω. That is the point of lowest two-tone IM3 among those that meet the noise row at 85 C, the 20 mW power and a Q that does not rest on the cores' lag. No point of either topology meets noise and IM3 together when each core's products are carried to the output by the loop, so noise is met first and IM3 is taken to its best point there.

| Chosen point | Value |
|---|---|
| topology | A (Y1 = O2, damping at X1) |
| R1, G, U2's Z transimpedance | 700 Ω, 3, 1.0 kΩ (Rb about 470 Ω) |
| X idle current, U1 / U2 | 0.35 / 0.5 mA |
| input noise at f0, 85 C | 29.2 nV/√Hz (U1's Z 18.9, U2's Z 16.2, en and eo 9.2, resistors 7.0, rest of the macro 10) |
| X peak over the least idle current (ss_cold), U1 / U2 | 1.04 / 1.15 |
| two-tone IM3 at OUT | −37.9 dBc as the loop carries it, −46.4 dBc with each core at its own IM3 of Iz |
| two-tone peak at Y1 (O2), at the Z nodes with 0.1 V to spare | 0.36 V, 0.54 V |
| power at 3.3 V, 27 C | 19.1 mW |
| summed lag at 70 MHz, Q with every lag removed | 24.0°, 4.6 |

The cell must therefore widen its Y window from VCM − 0.15/+0.21 V to about ±0.36 V, and its output stage must take ±0.44 V at Z, both at ss, 3.0 V and −20 C. The runner-up is topology B at R1 = 1.0 kΩ, G = 3 and k = 1.4 with both cores at 0.35 mA: 28.1 nV/√Hz, −33.8 dBc (−43.9 with each core at its own IM3 of Iz), 18.7 mW with its VCM buffer, and ±0.30 V at Y2 but ±0.60 V at Z2.

## Both cores at 0.35 mA

The filter is built with both cores at 0.35 mA, the row just above the chosen one in this run:

```
python3 design/dynamic_range.py --fit build/sim/model_base/spec/model/tt --topology A --r1 700 --gain 3 \
    --z2 1000 1400 --idle 0.35 0.5
```

| Iq1 / Iq2 (mA) | Noise at 85 C (nV/√Hz) | IM3 budget / loop (dBc) | Power in the study (mW) |
|---|---|---|---|
| 0.35 / 0.35 | 28.1 | −43.7 / −33.4 | 17.6 |
| 0.35 / 0.5 | 29.2 | −46.4 / −37.9 | 19.1 |

The study costs a core's extra idle current at the stripped CCII's stage supply. Both cores are one cell, so U2 can only run at 0.5 mA with 1.41 times the bias current at its IB, and every current of the cell follows IB: the level shifters and their steering, the output stage and the offset loop. The third revision's cell takes 17.75 mW with both cores at 0.35 mA (power bench on the schematic, tt, 2026-12-24, doc/design_notes/cfoa.md), so U2 at 0.5 mA through its IB would add roughly 1 mA of supply, about 21 mW against the 20 mW row. The lower noise also keeps more margin on the row that is met first. IM3 is about 4.5 dB worse on the loop figure.

## How the trade is computed

`design/dynamic_range.py` solves the system model (`wimtrimfilter/model.py`, both topologies) at every point of a grid and prints one row a point. Both cores start from today's cell as the model bench fits it at 70 MHz (extracted core, tt). Rn, iz, en and the Iz/Ix phase are then replaced by the stripped CCII's figures of the tool notes, interpolated at each core's X idle current, with iz and en at the top of their ranges for 85 C. Every other port parameter (ax and its lag, ln, hz, kz, gn, cn, rz, cz, ao and its lag, Ro, cy, eo) stays at today's value. For each point the script solves the damping resistor (Rq or Rz), C1 and C2, and in B also R2, for f0 = 70 MHz at the peak of V(OUT)/V(EMF), a half-power Q of 5, and a pin peak of 0 dB with out_buf's divider at 1/G through its own lag. Rb follows from U2's Z transimpedance. The banks carry no parasitic capacitance and the lead is left out.

| Column | What it is |
|---|---|
| noise | model `input_noise` at f0 and 85 C with 10 nV/√Hz added in power for the offset loops, bias, vcm_gen, out_buf, lead and switches |
| r1, r2 | each core's two-tone X peak (100 mVpp a tone at the pin) over 0.78 times its idle current, the gm servo's least current at −20 C; the F12 line is 1.7 |
| Iz1, Iz2 | IM3 of Iz from the stripped CCII at that ratio, interpolated on log(ratio) |
| budget | Iz1, Iz2 and out_buf's −52 dBc summed by amplitude |
| loop | each core's Iz products injected at its Z node and carried to OUT by the model, against the tone at OUT, summed with out_buf by amplitude |
| Y, Z | two-tone peak at the Y node that swings (O2 in A, O1 at Y2 in B), and at the larger Z node with 0.1 V to spare |
| power | 14.0 mW plus, for each core, the stripped CCII's stage supply at its idle current less that at 0.165 mA, plus 0.34 mA in B for the VCM buffer |
| lag | excess phase of the in-loop elements at 70 MHz from their port lags |
| Q0 | Q of the same passives with every core lag removed |

The grid is R1 of 500, 700, 1000, 1400 and 2000 Ω, G of 1.5, 2 and 3, k of 0.7, 1.0 and 1.4 (B only), U2's Z transimpedance of 1.0, 1.4 and 1.8 kΩ, and each core's idle current at 0.2, 0.35 and 0.5 mA. A second run refined it near the best points with k up to 2.2 and transimpedances down to 0.8 kΩ, and found the same two points. Points where no passives give f0, Q and gain are named in the log and left out.

```
signoff sim signoff/wimtrimfilter.toml model --corner tt -j 1 --out build/sim/model_base
python3 design/dynamic_range.py --fit build/sim/model_base/spec/model/tt --json build/trade/grid.json
python3 design/dynamic_range.py --fit build/sim/model_base/spec/model/tt --json build/trade/refine.json \
    --r1 500 700 1000 1400 --gain 2.5 3 --follow 1.4 1.8 2.2 --z2 800 1000 --idle 0.35 0.5
```

## Results

Selected rows (runs above, 2026-12-24). Noise is at 85 C, IM3 in dBc at OUT, windows in volts of two-tone peak, power in mW.

| Top | R1 (Ω) | G | k | Z2 (kΩ) | Iq1 / Iq2 (mA) | Noise (nV/√Hz) | iz1 / iz2 / en, eo / R | r1 / r2 | IM3 budget | IM3 loop | Y / Z | Power | Lag (°) | Q0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 700 | 2 | 1.87 | 1.8 | 0.35 / 0.35 | 31.1 | 10.7 / 23.5 / 11.8 / 8.0 | 2.12 / 0.98 | −42.1 | −31.2 | 0.36 / 0.53 | 17.6 | 24.2 | 1.6 |
| A | 700 | 3 | 1.35 | 1.0 | 0.35 / 0.5 | 29.2 | 18.9 / 16.2 / 9.2 / 7.0 | 1.04 / 1.15 | −46.4 | −37.9 | 0.36 / 0.54 | 19.1 | 24.0 | 4.6 |
| A | 700 | 3 | 1.36 | 1.4 | 0.35 / 0.5 | 33.6 | 18.9 / 22.8 / 9.5 / 7.9 | 1.04 / 0.82 | −47.7 | −40.3 | 0.36 / 0.54 | 19.1 | 23.6 | 4.7 |
| A | 500 | 3 | 1.31 | 1.4 | 0.5 / 0.5 | 34.6 | 18.6 / 24.2 / 9.8 / 8.0 | 0.87 / 0.77 | −48.5 | −41.8 | 0.33 / 0.50 | 20.7 | 23.1 | 4.8 |
| B | 1000 | 2 | 1.00 | 1.0 | 0.35 / 0.35 | 34.0 | 20.2 / 14.9 / 17.4 / 11.0 | 1.24 / 1.50 | −44.0 | −33.3 | 0.20 / 0.42 | 18.7 | 26.7 | 1.5 |
| B | 1000 | 3 | 1.40 | 1.0 | 0.35 / 0.35 | 28.1 | 16.8 / 14.7 / 11.1 / 8.2 | 1.27 / 1.50 | −43.9 | −33.8 | 0.30 / 0.70 | 18.7 | 25.7 | 4.2 |
| B | 1000 | 3 | 1.00 | 1.0 | 0.35 / 0.35 | 30.4 | 18.9 / 14.7 / 12.6 / 9.6 | 1.31 / 1.50 | −43.7 | −33.0 | 0.30 / 0.55 | 18.7 | 25.8 | 1.6 |
| B | 1000 | 3 | 1.40 | 1.4 | 0.5 / 0.5 | 34.1 | 18.2 / 23.4 / 9.9 / 9.2 | 0.97 / 0.75 | −48.2 | −41.1 | 0.30 / 0.71 | 21.8 | 24.4 | 4.7 |
| B | 1000 | 1.5 | 1.00 | 1.0 | 0.5 / 0.5 | 37.5 | 21.6 / 17.3 / 19.9 / 12.1 | 0.94 / 1.05 | −47.2 | −38.6 | 0.15 / 0.36 | 21.8 | 26.9 | 1.5 |

Of 986 points in the first run, 49 in A and 34 in B meet 30 nV/√Hz and 20 mW, and none of them reaches −40 dBc as the loop carries the products. In the budget's own mapping 31 points in A and 19 in B meet both rows within 20 mW. IM3 of −40 dBc as the loop carries it first comes at 33.6 nV/√Hz in A (19.1 mW) and 34.1 nV/√Hz in B (21.8 mW). With the Y node at 0.21 V or less, the points that meet the noise row are all in B at G = 2 with k = 1.4, and their Q comes mostly from the lag (Q0 near 1.5). With Q0 of 4 or more, the least noise there is 35.4 nV/√Hz.

Noise falls with G, because U2's and the resistors' terms are divided by it, and with U2's Z transimpedance, which also raises U2's X current. U1's Z term grows with R1 over U1's follow factor, since the mirrors' noise current reaches the pin through R1·(R_X + Rn1)/R_X. So the lowest noise comes at a low R1 and a high G, where U1's X current is largest and the swing inside the loop is largest.

## Why the loop figure and not the budget's

A current injected at U1's Z node reaches the output through the same transimpedance as the input current, but each core's X current is the resonance's circulating current, Q times the input current at f0. The products of Iz, taken relative to Iz, therefore reach OUT about 20·log(Q) higher relative to the tones. Over the grid the model puts that factor at 11 to 14 dB for U1 and 13 to 14.5 dB for U2. The budget's U1 line (Ix1,pk ≤ 1.7·Iq for −48.5 dBc) reads the stripped CCII's IM3 of Iz as the core's share at OUT and leaves that factor out. The figures measured before this study agree with the loop figure. With today's cell, U1's products were about −15 to −20 dBc at four to five times its idle current, against −30 dBc of Iz on the stripped bench with diode-biased cascodes at 4.5 times. The single run of B with today's core gave −25 dBc at 1.4 times U1's idle current, where the loop figure is near −40 and the budget's near −54. Both figures are printed, and the choice is made on the loop figure. The budget's IM3 line needs to be re-derived with this factor, which puts each core near an IM3 of Iz of −62 dBc, an X peak of about 0.9 times its least idle current.

## Topology B's VCM buffer

In B, Rz and Rb return U1's Z current and U2's X current to VCM, about 0.4 kΩ at 70 MHz and the cores' DC currents. Today's vcm_gen (20 µA into an rppd) moves with that current, and the filter latches at power-up (the single run of B in the tool notes). B needs a class-AB buffer that sources and sinks on VCM, counted here as 0.34 mA, the cost of out_buf. A keeps VCM on Y2's gate alone.

## What the study leaves out

- The swing figures are the model's at tt. They are set by G, k and Q and change little over the corners, but the windows that they are held against are those of ss, 3.0 V and −20 C, and the new cell has to be measured there.
- Compression at the windows is not in the IM3 figures. A point whose nodes exceed their window will be worse than its row.
- The port parameters other than Rn, iz, en and the Iz/Ix phase are today's cell's. The Iz/Ix phase of the stripped CCII (−7.2 to −5.7°) has no return of the PMOS followers' gate current, so the lag column is pessimistic by up to about 3° a core once that return is built.
- Bank and wiring capacitance and the lead are not in the solve, so the passives of a row are a starting point for the bank solver and not a design.
- No transistor run was made at the chosen point.
