# Trim banks

## Law

The 4-bit code trims f0 through two kinds of bank. R1 and Rq are two matched instances of trim_series, whose resistance falls linearly with the code. Rb is trim_shunt, whose conductance rises linearly with the code. With R(c) proportional to (a + 15 - c) and G(c) proportional to (b + c), f0 follows sqrt((b + c)/(a + 15 - c)), and Q, which goes as sqrt((a + 15 - c)(b + c)), stays nearly constant. The 200 ohm source in series with R1, the fixed rppd in series with Rq, Rn1, Rn2 and Ro1 do not scale with the code, so they compress the law. a and b were therefore solved with all of them in the loop.

The window is narrow. Eight steps below code 8 must reach -20% while no step may exceed 3%, so the steps below code 8 must average at least 2.83%. The steps of this law are largest at both ends and smallest in the middle. Bits 2 and 3 of both banks are made 0.25% and 0.44% heavier than binary, which raises the mid-range steps (3 to 4, 7 to 8, 11 to 12) without touching the end steps. The LSB is made 1.2% heavier to cancel the step pattern that the switch capacitance of the series banks leaves (LSB steps small, the others large).

| Parameter | Value |
|---|---|
| a (series fixed share, in LSB steps) | 21.0 |
| b (shunt fixed share, in LSB steps) | 26.0 |
| R1 = Rq bank at code 8 | 1037 ohm |
| Series LSB step | 37.0 ohm |
| Rb at code 8 | 286 ohm |
| Shunt LSB branch, with its switch | 9.7 kohm |
| Extra rppd in series with R1 | 400 ohm |
| C1, C2 (cap_cmim, without Cz) | 8.43 pF, 1.98 pF |
| Integrator leads Rc1, Rc2 (rppd between each Z pin and its capacitor) | 117 ohm, 225 ohm |

The integrator leads give each integrator its own phase lead of w Rc C at 70 MHz against the lag of the CFOA followers. The core has no Z lead resistor of its own. The extra rppd, the capacitors and the leads were last set on the transistor core, as described in the filter notes.

## trim_shunt

A fixed rppd (374 ohm) runs from A (OUT) to B (X2). Bit k adds 2^k identical branches, each a 9.2 kohm rppd (w = 1 um) from A and a transmission gate (NMOS 6 um, PMOS 1.5 um, L = 0.45 um) to B. Repeating one branch keeps the binary law over corners, since each switch stays the same fraction (about 5%) of its branch. The gates sit at the X2 end because X2 is held at VCM by U2. Their capacitance there carries almost no signal current, and their on-resistance sees no signal swing.

## trim_series

Bit k is a segment of 2^k rppd units (81.5 ohm each, w = 4 um) in series, bypassed by 2^k rppd units of 79 ohm in series with 8/2^k parallel copies of one transmission gate (NMOS 20 um, PMOS 5 um). A logic 1 closes the bypass, so the segment drops from S to S in parallel with its bypass, and the resistance falls with the code. The bypass is 1.2 times the segment, so the switch need not be a few ohm. The LSB switch is 18 ohm, and a 10% change of its on-resistance moves the series share of every step by 1%. The PMOS of each gate is a quarter of the NMOS, because at VCM it adds little conductance and only capacitance.

The bits are placed from the A end (bit 0 at A, then 1, 2 and 3), and a fixed part of 111 ohm ends the chain at B. In the top, A goes to IN (R1) or OUT (Rq) and B goes to X1. This orientation matters. Any capacitance on X1 is driven by U1's X terminal and copied into Z1, where it acts as extra damping of Cx1/(Rb C2), about 1.5 mS per pF against 1/Rq of about 0.8 mS. With the switches at the X1 end the filter lost 7 dB of gain (see the failures below).

The extra rppd sits between the R1 bank and X1. With the macromodel it sat in series with Rq, because Ro1 and the X1 loading cost gain. On the transistor core the follower gains and the leads raise the pin gain instead, so it moved to R1. It does not scale with the code, so it compresses the law and makes the pin gain depend on the code.

## Bit inverters

Each bank holds its own four inverters (PMOS 2 um, NMOS 1 um). TRIM3 is the MSB and logic 1 is VDD. The pins only drive gates, so the 1 kohm of the bench costs nothing at DC.

## Results

Every row of the table below comes from benches/trim_range.sp, run in a scratch folder with the kit corner libraries, options, temperature and supply that `signoff sim` uses at each corner (2026-12-23). Switch junctions (computed by the kit's MOS models) and the estimated wire loads are in place. The CFOA in these runs is a CCII macromodel (Rn 15 ohm, Ro 20 ohm, Cz 0.2 pF, Rz 300 kohm), not the transistor core, so the figures describe the banks and the law, not the finished filter.

| Corner | low_pct | high_pct | step_pct | f0 at code 8 | Pin gain at codes 0 / 8 / 15 |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | -20.26 | +21.57 | 2.949 | 70.01 MHz | -0.66 / -0.64 / +0.66 dB |
| ss_cold, -20 C, 3.0 V | -20.31 | +21.67 | 2.960 | 59.37 MHz | -0.64 / -0.59 / +0.59 dB |
| ff_hot, 85 C, 3.6 V | -20.06 | +21.21 | 2.928 | 83.62 MHz | -0.67 / -0.67 / +0.75 dB |
| tt, -20 C, 3.3 V | -20.55 | +22.01 | 3.000 | 70.25 MHz | |
| tt, 85 C, 3.3 V | -19.89 | +21.01 | 2.892 | 69.58 MHz | |

The margins are small at every corner, about 0.04% on the largest step and 0.06% on the low end at ff_hot. The law moves with temperature because the switch resistance does. The rows are run at the three corners, where the cold corner also has the low supply and the hot corner the high one, so the two effects partly cancel. The last two rows show each end of the temperature range at the typical supply. They are not rows of the specification.

### Crossings

The crossings outside the three corners were run once with the same macromodel (scratch runs of trim_range, 2026-12-23). The low end is the weak side wherever the rppd is low (RC bcs) and the switches are slow (3.0 V), because the fixed parts of the law then weigh more.

| Crossing | low_pct | high_pct | step_pct |
|---|---|---|---|
| ff, RC bcs, 85 C, 3.0 V | -19.66 (misses -20) | +20.59 | 2.865 |
| ss, RC bcs, -20 C, 3.0 V | -19.97 (misses -20) | +21.00 | 2.909 |
| ff, RC wcs, 85 C, 3.6 V | -20.39 | +21.88 | 2.972 |

These misses are listed, not mended. More range at the low end costs step margin at tt and ss_cold, where the largest step already sits within 0.05% of the limit. With a code 8 mid point and 3% steps the law has about 6% of a step to spend on its own curvature, corners and temperature.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| First filter run: steps alternating between 0.4% and 6.7%, peak gain -7 to -13 dB | The series banks had their switches at the X1 end, so about 0.5 pF of gate and junction capacitance sat on X1 and damped the resonator | Switches moved to the IN and OUT end, the fixed part to the X1 end |
| Gain from -1.0 to +0.3 dB over the codes with a switch base of NMOS 20 um and PMOS 10 um | Up to 160 fF of effective load on X1 and 1.2 pF on OUT from the series switches | PMOS cut to a quarter of the NMOS (the NMOS was halved at first and later restored, see below) |
| low_pct -19.89% at ff_hot after the Rq extra was raised to 238 ohm | The extra rppd does not scale with the code and compresses the law | a and b lowered, bits 2 and 3 made slightly heavier than binary |
| f0 at code 15 moved 2.9% between -20 and 85 C at tt with a 10 um switch base | The series switches were half of their bypass, so their temperature coefficient reached the law | Switch base doubled to 20 um with a longer bypass rppd, which halves the drift (1.8%), and the LSB made 1.2% heavier for the larger switch capacitance |
| With the first transistor cores the operating point failed at some codes (gmin and source stepping both failed, then the transient operating point hung) | The core's DC loops are hard to solve from scratch, and alterparam with reset threw away the last solution at every code | trim_range sets the pins with alter, so each code starts from the previous operating point |

## With the transistor core

The table above was solved against the macromodel. The first transistor cores do not yet behave as a CCII at 70 MHz, so the law has not been re-solved on them. In the filter at tt and code 8 (core schematics of 05:31, scratch AC run of 2026-12-23), X1 follows Y1 with a gain of 0.82 at -7.5 deg, OUT follows Z1 with 1.11 at +26 deg, and U2's integrator is 0.88 of -1/(s Rb C2) at -2.2 deg. |V(OUT)/V(EMF)| peaks at only 0.40. With these cores trim_range at tt gave steps of 2.9 to 4.9% that grow with the code and a pin gain from -7 to -0.2 dB, and a 30% change of Rb moved f0 at code 8 from 80 to 57 MHz. The banks and the top must be re-solved (a, b, Rb at code 8 and the Rq extra) once the core's follower gains and phases settle. Until then the rows trim_low, trim_high and trim_step are not met on transistors.

| Run | low_pct | high_pct | step_pct |
|---|---|---|---|
| `signoff sim signoff/wimtrimfilter.toml trim_range --corner tt`, core schematics of 05:36, banks of the previous revision (10 um switch base) | -28.62 | +57.86 | 10.33 (missed) |
| scratch run of trim_range at tt, core schematics of 05:41, present banks (operating point failed at code 15) | -28.2 (code 0 against 8) | not reached | 8.6 up to code 14 (missed) |
| `signoff sim signoff/wimtrimfilter.toml trim_range --corner tt`, core schematics of 05:53, present banks | -29.52 | +79.85 | 16.07 (missed) |

With the integrator leads in the top (120 and 230 ohm) and the core's Z lead resistor shorted in a scratch copy of the core schematics of 06:00, trim_range at tt gave f0 from 48.9 to 75.6 MHz over codes 0 to 13, steps of 3.06 to 3.88%, and a pin gain of -1.9 dB at code 0, +1.3 dB at code 8 and +7.2 dB at code 13. The operating point failed at code 14 and the run was stopped. Q rises with the code because the inductive parts of Rn1 and Ro1 meet loads (R1, Rq and Rb) that fall with the code. With the macromodel, an output impedance of 4.8 + j39 ohm alone (89 nH) raises the pin gain from 6.6 dB at code 0 to 37 dB at code 10, and an X impedance of 3 + j28 ohm alone (64 nH) from 4.8 to 36 dB. A fixed lead can centre one code, but not this trend, so the reactive parts of Rn1 and Ro1 at 70 MHz must come down to a few ohm before the banks can be re-solved.

The ratio table in `wimtrimfilter/ratio_table.py` is generated by `python3 design/ratio_table.py` from a tt run of the transistor filter.

### Present state

The core's Z lead resistor was removed, and the top now carries the leads, the 400 ohm extra in series with R1 and capacitors scaled for 70 MHz at code 8 (filter notes). The banks themselves were not re-solved. `signoff sim signoff/wimtrimfilter.toml trim_range --corner tt` on 2026-12-23 with this state gave low_pct -22.93, high_pct +26.05 and step_pct 3.585 (missed). The ratio table was generated again from the same state (f0 at code 8 70.23 MHz, ratios 0.7707 to 1.2605). The steps grow from 3.1% at the low codes to 3.6% above code 8, because Q and the phase lead both move with the code. Larger a and b would shrink every step and the range together, and there is range to spare at tt, so that is the next re-solve.
