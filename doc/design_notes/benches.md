# Trim procedure and benches

The centre frequency is trimmed once, at 27 C and 3.3 V. You measure f0 at the mid code 8, and the procedure in `wimtrimfilter/trim.py` multiplies it by each ratio of the designed table r(c) = f0(c)/f0(8) in `wimtrimfilter/ratio_table.py`. It returns the code whose product lies nearest to the aim (71.2 MHz, doc/design_notes/trim.md) in hertz, with the predicted f0 and its signed residual from 70 MHz. When two codes are equally near, the lower one is returned. A measurement that is missing, not a number, not finite, not positive or outside the reach of the table raises `TrimError`. The reach is the range of mid-code f0 that the end codes bring to within half an end step of the aim.

f0 is always the peak of |V(OUT)/V(EMF)|, where EMF is the source voltage behind the 200 ohm source resistor, because R1 ends at X1 and the source is part of the resonator. Gain and noise are taken at the IN pin.

## Benches

Every bench drives the macro as the receiver does: a 200 ohm source at DC 1.28 V, 2 pF on OUT, 20 uA into IREF from VDD, and each trim pin through 1 kohm from VDD or ground. CIN on chip blocks the source's DC level, so the 1.28 V sets no node of the filter. The bench trim_coupled drives the source at 0 V DC through 10 nF after its 200 ohm instead.

| Bench | Form | Conditions | Prints |
|---|---|---|---|
| trim | command `python3 -m benches.trim_bench` | trimmed at 27 C and 3.3 V, measured at the run's own | `code`, `f0_mhz`, `f0_err_pct` (absolute), `gain_db` |
| trim_coupled | command `python3 -m benches.trim_coupled_bench` | as trim, with the source at 0 V DC behind 200 ohm and 10 nF, in the trim and in the measurement | as trim; judged by the project row f0_after_trim_coupled |
| noise | command `python3 -m benches.noise_bench` | as trim, at the trimmed code and its own f0 | `noise_nv` |
| im3 | command `python3 -m benches.im3_bench` | as trim, at the trimmed code and its own f0; the source level is searched in at most 5 transients until both tones are within 5 % of 100 mVpp at OUT | `im3_dbc` there, or an error with the levels reached |
| offset | deck `benches/offset.sp` | operating point at code 8, one mismatch sample a run | `vos1_mv`, `vos2_mv` (Y minus X, signed) |
| startup | deck `benches/startup.sp` and `benches/startup_post.py` | 0.2 us supply ramp from zero, every capacitor discharged | `settle_us`, U1 first and U2 second |
| power | deck `benches/power.sp` | idle transient at code 8, average over 1 to 2 us | `power_mw` |
| model | command `python3 -m benches.model_bench` | block runs and the transistor filter at code 8, at the run's own conditions | `f0_model_mhz`, `f0_transistors_mhz`, `f0_err_pct` (absolute), and the model's `gain_model_db`, `noise_model_nv`, `offset_model_mv` beside `gain_transistors_db` |

The command benches share `benches/bench.py`. Each writes its decks into `$SIGNOFF_DIR`, includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (which holds cfoa_core, drawn or schematic) and the top, and runs `ngspice -b` on one thread. The trim deck writes `.temp 27` and `.param vdd=3.3` after the header, since ngspice keeps the last of each. A bench exits non-zero when ngspice fails, when its log reports an error, or when a result file is missing or unreadable.

### Noise

The source resistor and the trim-pin resistors are written with `noisy=0`, so the output noise holds only the macro's own devices. The bench divides onoise by |V(OUT)/V(IN)| at f0, both from sweeps on the same grid. ngspice's inoise would refer the noise to the source instead, and the pin impedance at f0 is far from 200 ohm. A unit test (`tests/test_kit_noise.py`) checks that an rppd resistor gives 4kTR and that an sg13_hv_nmos gives channel noise in `.noise`.

### IM3

The two tones sit at f0 plus and minus 1 MHz, with the centre moved onto the nearest 0.5 MHz bin of the 2 us window. Each tone's source amplitude is 50 mV divided by |V(OUT)/V(EMF)| at its frequency, for 100 mVpp at OUT. The transient starts from the operating point, so the offset loops are settled. The first 0.4 us, more than 17 time constants of the filter's envelope, are discarded, and the output is resampled onto a 0.2 ns grid over the 2 us window. On a behavioural filter with a cubic output stage, a 0.2 ns step gave the same IM3 as 0.05 ns within 0.05 dB at -61 dBc. Each third-order product is taken against its neighbouring tone (2f1 - f2 against f1), and the worse of the two is printed. The bench also reports the tone levels that it reached at OUT.

### Start-up

The supply, the source's DC level and the trim pins ramp together from zero in 0.2 us, and the transient starts with `uic`. The post script reads Y minus X of each CFOA and prints the time after which it stays within 1 mV of its final value. The final value is the last sample at 4 us, and a trace that is still outside the band in its last microsecond is an error.

## Typical run

`make run` trims the filter at tt, 27 C and 3.3 V, prints the trimmed code, f0, f0_err_pct, peak gain, Q (f0 over the -3 dB bandwidth of |V(OUT)/V(EMF)|), noise and power, and writes `doc/response_codes.png` with the response at every code. `make test` runs the unit tests and then `signoff run` on each configuration in `signoff/`, and fails when a signoff run fails.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Every AC sweep at code 0 was voided with a first cut of the filter | ngspice printed a singular-matrix warning during the first operating-point iterations, then found the operating point from a transient, and the log scan took the warning for a failure | The scan no longer treats that warning as a failure. A failed transient operating point is still an error, and a bench reports when it used one. |
| The output tones reached 11 to 49 mVpp in place of 100 mVpp, with subharmonics | The first sine was written with a zero offset, which replaces the source's DC value in a transient, so the input fell from 0.45 VDD to 0 V at the start | The first sine carries the DC level. The bench also resizes the source once when the tones miss 100 mVpp by more than 5 %, and fails when they still miss it |
| Start-up and the AC sweeps of a first-cut filter ran for 5 to 10 minutes | The filter oscillated, so the transient and the transient operating point took very small steps | None in the benches. signoff's bench time-out bounds such a run, and the circuit was mended. |
| `make run` spent 10 minutes on code 14 of its 16-code sweep | The codes were swept in one deck with alter, and ngspice started code 14 from the operating point of code 13, which failed and fell back to a slow transient operating point | Each code is swept in its own deck, which found code 14 in about 2 s, and the whole run takes under 2 minutes |

## Source level of the im3 bench

The bench sizes both tones from the small-signal response, then runs the two-tone transient and moves each tone's source level by a secant step in log level against log source, at most a factor of 3 a try. It stops after 5 transients. When a tone grows by less than 0.2 dB per dB of source while still under 100 mVpp, the output is taken as compressed, and the bench fails with the level reached. On today's core at tt (`signoff sim signoff/wimtrimfilter.toml im3 --corner tt --at temp=27 -j 1`, 2026-12-24, 6.2 min) the tones reached 76.8/69.4, 85.0/86.6 and 111.2/88.8 mVpp for sources of 175, 228 to 252 and 319 to 349 mVpp, with products of -13.5 to -17.1 dBc, and the bench stopped on the upper tone at 88.8 mVpp.
