# Filter top level

The top level, `spice/wimtrimfilter.spice`, joins two `cfoa_core` instances, the three trim banks, two fixed capacitors, two lead resistors, `bias` and `vcm_gen`. Its values were set on the transistor core at tt, 27 C and 3.3 V, for f0 of 70 MHz, Q of 5 and 0 dB at the pin at the mid code 8.

| Element | Value | Reason |
|---|---|---|
| R1, Rq (trim_series) | 1037 ohm at code 8 | matched, falling with the code |
| R1 extra (rppd, R1 bank to X1) | 400 ohm | 0 dB at the pin with the follower gains and leads of the core |
| Rb (trim_shunt) | 286 ohm at code 8 | conductance rising with the code |
| C1, C2 (cap_cmim) | 8.43 pF, 1.98 pF | f0 of 70 MHz at code 8 with the core's follower gains of about 0.84 |
| Rc1, Rc2 (rppd leads, Z pin to capacitor) | 117 ohm, 225 ohm | Q of 5 at tt: each lead w Rc C cancels most of its integrator's lag |

Each integrator's lead is a resistor in series with its capacitor, so the output follower, which senses the Z pin, sees Vc + Rc Iz. One resistor could not serve both integrators, because C1 is four times C2.

## Operating point

Every bench includes `benches/nodeset.inc`, which starts the DC solver near the normal state (the filter nodes at 0.45 VDD and the shunt gates of both CFOAs near 0.95 V). Without it the operating point of some decks lands in a second, latched DC state. In that state U1's X stage runs out of source current (X1 at 1.91 V against Y1 at 2.08 V, U1's shunt gate at 0.08 V), and the filter loop holds O2 and Z2 high. The AC response then reads f0 near 290 MHz at -15 dB. The start-up bench ramps the supply from zero with every capacitor discharged and has reached the normal state at every corner where it was run, but the latched state exists, so it stays an open design item of the core.

## Results at the mid code

These figures are AC runs of the filter at code 8 with the tuning values above, made in a scratch folder with the kit corner libraries, temperatures and supplies of the three corners (2026-12-23). They are not a project bench.

| Corner | f0 at code 8 | Pin gain | Q |
|---|---|---|---|
| tt, 27 C, 3.3 V | 70.23 MHz | +0.31 dB | 4.94 |
| ss_cold, -20 C, 3.0 V | 56.67 MHz | -5.15 dB | 2.82 |
| ff_hot, 85 C, 3.6 V | 83.25 MHz | +3.52 dB | 13.3 |

The trim brings f0 back at every corner, but not Q. The phase lead follows the rppd and cap_cmim corners (less lead at RC bcs), and the lag follows the MOS corner and temperature (more lag when hot), so their sum spreads by more than 10 deg over the corners where the gain row allows about 2 deg.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With the core's 220 ohm Z lead, the filter read Q 0.4 and -5.7 dB at tt (`make run` of 2026-12-23). | One lead resistor gave U1, with C1 = 4 C2, four times the phase lead of U2. | The phase lead left the core, and each integrator got its own rppd lead in the top. |
| The operating point of some decks landed in a latched state, with f0 reading 196 to 290 MHz. | The filter has a second DC state in which U1's X stage is out of source current. | Every bench starts from `benches/nodeset.inc`. The latched state itself is open. |
| A tuning step that raised the Rq extra lowered the pin gain. | On the transistor core the pin gain is above 0 dB for a Q of 5, so Rq must sit below R1, not above it. | The extra rppd moved to the R1 side. |
| A capacitor across Rb in place of the series leads gave f0 of 29.6 MHz at code 0 and 69.0 MHz at code 15 at tt (scratch run). | The phase lead w Rb Cb falls with the code, as Rb does, and it distorted the trim law. | Dropped. |

## Open items

- The peak gain after trim misses the 1.5 dB limit over temperature and supply at every corner, and f0 drifts past 5% at tt, 85 C and 3.0 V, because Q moves with the lag of the core.
- The trim step reaches 3.6% above code 8 at tt. The banks have not been re-solved since the top was tuned on the transistor core.
- The latched DC state of the core.
