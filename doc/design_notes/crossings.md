# Corner crossings

CI runs every row at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings between them, and each block's shortest bench is run once at each of these before the corners count as closed. `make crossings` does this outside CI.

| Crossing | MOS | RC | Supply | Temperature |
|---|---|---|---|---|
| tt (reference) | mos_tt | typ | 3.3 V | 27 C |
| ff_hot_3v0 | mos_ff | bcs | 3.0 V | 85 C |
| ss_cold_3v6 | mos_ss | wcs | 3.6 V | -20 C |
| sf, sf_cold, sf_hot | mos_sf | typ | 3.3 V | 27, -20, 85 C |
| fs, fs_cold, fs_hot | mos_fs | typ | 3.3 V | 27, -20, 85 C |
| ss_rcbcs_cold | mos_ss | bcs | 3.0 V | -20 C |
| ff_rcwcs_hot | mos_ff | wcs | 3.6 V | 85 C |

## Running the crossings

You run `make crossings` after a clean checkout. It netlists the leaf cells, draws and extracts the core (`signoff extract signoff/cfoa_core.toml cfoa_core`) and then runs `design/crossings.py`. The script writes one folder for each crossing and bench under `build/crossings/`, with the deck, its header, its cell includes and the ngspice log, and it collects the figures into `build/crossings/table.md` and `table.csv`. Each run uses one ngspice thread, and two runs go at once. With `--crossing NAME` and `--bench NAME` (both repeatable) you rerun a part, for example the CFOA and filter benches after a change to the core.

The header holds the kit's corner sections (cornerMOShv.lib and cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib), the `[spice]` options of the filter's sign-off configuration, the temperature and `vdd`. Decks written for signoff get it after their title line, as signoff places its own. The design decks that include `corner.inc` and `cells.inc` find both in their run folder.

| Block | Bench | View | Figures |
|---|---|---|---|
| bias | `benches/gm_servo.sp` | schematic | `pm_deg`, `start_us` for each output, `ugf_mhz`, `ib_ua` |
| bias | `design/bias_servo.sp` | schematic | `rn_over_rg`, `ib_ua`, `dc_ppm_per_v` |
| cfoa | `design/cfoa_ac.sp` | schematic, 20 uA ideal IB | follower current, loop lag sum, Rn, Ro and their ratio to rppd, Iz/Ix phase of U1 and U2 |
| cfoa | `design/cfoa_headroom.sp` | schematic, 20 uA ideal IB | weakest Vds - Vdsat at Y = VCM with no X current, every device below zero in the nine cases, X - Y |
| offset loop | `benches/comp_loop.sp` | schematic inside the deck's probe core | `pm_deg`, `ugf_mhz` of U1 and U2 |
| offset loop | `benches/core_offset.sp` | extracted | `vos_mv` without mismatch |
| vcm_gen | `design/vcm_gen.sp` | schematic | VCM/VDD, divider current, settling from a 0.2 us ramp |
| out_buf | `design/out_buf.sp` | schematic, 20 uA ideal IB | supply current, DC shift, gain and phase at 70 MHz, VDD to OUT |
| filter | `benches/trim_range.sp` | extracted | `low_pct`, `high_pct`, `step_pct`, pin peak gain at codes 0, 8 and 15, f0 at code 8 |
| filter | `benches/startup.sp` with `wimtrimfilter/startup_post.py` | extracted | `settle_us` of U1 and U2 |

The trim banks have no bench of their own, and trim_range covers them in the filter.

A figure is judged against every row of `signoff/wimtrimfilter.limits.toml` and `signoff/wimtrimfilter.toml` that names it, and every value printed under that name is judged. Stretch rows, rows on a mismatch statistic and rows limited to named corners are not applied, because one run without mismatch cannot give them. A run whose ngspice exits non-zero, whose log reports an error, or whose post script fails is marked FAILED, as is a run that prints a figure the wrong number of times or as something other than a finite number. The script then exits non-zero after writing the table. A missed row is a result and does not stop the script.

## Findings

The table at the end was written by `make crossings` on 2026-12-23 on the design as merged at the start of that day (drawn core after the compaction). The whole target took 30.9 min on two job slots. Rows that were missed, and runs that gave no figure, are explained below.

### Filter start-up on the extracted core

The start-up run gives no `settle_us` at 10 of the 11 crossings, tt included, because the filter does not settle. Y - X of U1 is still swinging 380 to 610 mV peak to peak in the last microsecond, at 57 to 67 MHz (49 mV at ss_cold_3v6), and U2 swings with it at about a quarter of that. The loop oscillates near f0. These figures come from the saved traces (`build/crossings/*/startup/startup.txt`), read with a scratch FFT of the last microsecond. The operating point itself is unstable. In a scratch copy of `benches/power.sp` at tt, the filter sat still from its operating point, but a 10 mV pulse of 2 ns on the source grew into the same 467 mV limit cycle as a 300 mV pulse did. The schematic settled in 1.12 to 1.58 us at the three CI corners, so the lag that the drawn core adds around the resonator loop is the likely cause. The signoff pending list gives the same result at tt on the extracted core. Note that `benches/power.sp` starts from the operating point without a disturbance, so at tt it reports 13.4 mW for a filter that would oscillate. ff_rcwcs_hot is the only crossing that settles, at 2.27 us (U1) and 2.19 us (U2), which misses the specification's 2 us. There the offset loops are slow (unity gain 1.28 and 0.86 MHz).

This belongs to the CFOA redesign, and the start-up rows are rerun with the same target once the new core is drawn.

### Trim range

The range misses at 9 of the 11 crossings and the step at 3. The mid-code f0 spans 58.9 MHz (ff_rcwcs_hot) to 72.7 MHz (ss_rcbcs_cold), against 66.1 MHz at tt. Where it is high (RC bcs), the fixed Rn, Ro and layout capacitance of the core, which are not in the banks, compress the law, and ss_rcbcs_cold reaches only -16.9 and +15.9 %. Where it is low (RC wcs), the range reaches -20.0 to -20.4 % and +20.4 to +21.1 %, but the largest step grows to 3.03 and 3.13 %. sf_cold misses the step as well (3.07 %). The pin peak gain at code 0 reaches 32 dB at fs_cold and 10.5 to 19.9 dB at seven others, tt included. Because the operating point is unstable at code 8 (see above), these AC figures describe the linearised circuit and not a working filter.

### Offset loop

`comp_loop` gives at least 61.6 deg of margin wherever it gives a figure. At sf_hot it stops with an error, because U2's loop gain never falls through 1 in the sweep, and U1 crosses at only 0.42 MHz. A scratch operating point of the same deck shows why. The loop capacitor VINT of both cores sits at 2.06 to 2.09 V at sf_hot, against 1.50 V at tt, so the loop has used its 0.6 V of steering range and its gain has collapsed. At sf it sits at 1.91 to 1.93 V, and at fs at 1.12 to 1.14 V. The translinear loop's X - Y offset with slow NMOS followers and fast PMOS level shifters is larger than the three steering copies cover. The idle headroom run agrees (the error amplifier input MEA2A is 43 mV into triode at sf_hot).

The unity gain also falls under the 1 MHz that the design sets at ss_cold. U2 crosses at 0.59 MHz (sf), 0.49 MHz (fs_cold), 0.83 MHz (sf_cold), 0.86 MHz (ff_rcwcs_hot) and 0.94 MHz (fs), which slows the settling that the start-up row measures.

Without mismatch, core_offset gives -3.41 mV at sf, +3.10 mV at fs and +3.03 mV at fs_cold, against -0.36 mV at tt. The row is a sigma over 30 samples and is not judged here, but this systematic part alone takes the whole of the specification's 3 mV.

Note that when the U2 measure of `benches/comp_loop.sp` fails, the deck prints U1's `pm_deg` and `ugf_mhz` a second time, because a failed measure keeps its old value. signoff voids such a run on the error line, and the script marks it FAILED, so no wrong figure reaches a table.

### CFOA

`cfoa_ac` runs with ideal 20 uA sinks at IB, so its Rn and Ro do not include the gm servo. The sum of the in-loop lags moves from -10.4 deg at tt to -9.8 deg (sf_cold) and -12.8 deg (sf_hot), a spread of +0.6 and -2.4 deg against the ±0.9 deg that the phase budget allows. Rn/rppd runs from 0.131 (ff_rcwcs_hot) to 0.170 (ss_rcbcs_cold) against 0.1445 at tt, which is -9 % and +17.5 % at a fixed bias. The bias cell moves its output from 19.9 uA at tt to 19.5 and 20.9 uA at those crossings, in the direction that corrects this, and the rerun after the CFOA redesign should repeat cfoa_ac with the bias cell in place of the ideal sinks.

In `cfoa_headroom` every device keeps a positive Vds - Vdsat at the idle case except at sf_hot (see Offset loop). Over the swing cases (Y at VCM ± 0.4 V with ±0.4 mA at X and O), the Z cascodes MNC and MPC leave saturation by up to 105 mV at ff_hot_3v0, fs_hot, sf_hot and ss_rcbcs_cold, the PMOS follower MXP by up to 67 mV at sf_hot and ff_hot_3v0, the output mirror MPO by up to 47 mV and the level-shifter source MCSP with MCSPO by up to 93 mV at ss_rcbcs_cold. The steering devices MSP, MSN and MCSN and parts of offset_comp are below zero at every crossing, tt included, because the loop follows the DC shift of Y in this deck, so they do not show a signal-path limit.

### Bias, vcm_gen and out_buf

These three work at every crossing, and no mend is proposed.

The gm servo keeps 80.0 to 81.5 deg of margin, starts within 0.33 to 0.37 us, and holds its replica within -1.7 and +2.0 % of the tt ratio to RG. Its DC supply sensitivity rises to 0.47 and 0.50 %/V at 3.0 V with RC bcs (ss_rcbcs_cold, ff_hot_3v0), against 0.06 to 0.18 %/V elsewhere. A scratch operating point shows the servo's output source MP3 still 0.23 to 0.27 V above Vdsat there, so the rise is its falling output resistance and not a loss of saturation.

vcm_gen holds VCM at 0.45000 VDD and settles within 1 mV in 0.32 to 0.40 us. out_buf keeps a gain of -5.81 to -6.28 dB and a phase of -23.8 to -26.8 deg at 70 MHz, with -33.6 to -34.3 dB from VDD to OUT. Its DC shift from IN to OUT moves from -136 mV (sf_hot) to +43 mV (fs_cold), because its NMOS and PMOS level shifters no longer match at the skewed corners. No row limits the DC level of OUT.

## What was not run

The full-filter `offset` and `power` decks and the command benches (trim, noise, im3, model) were not run at the crossings, because the shorter benches above already show each block. No mismatch samples were run. comp_loop runs on the schematic, because its probe sits inside the core, where the extracted netlist has no port.

## Table

The rest of this note is `build/crossings/table.md` as `make crossings` wrote it on 2026-12-23, copied unchanged.

Generated by `make crossings` in 30.9 min.

| Crossing | Models, RC, supply, temperature |
|---|---|
| tt | mos_tt, RC typ, 3.3 V, 27 C |
| ff_hot_3v0 | mos_ff, RC bcs, 3 V, 85 C |
| ss_cold_3v6 | mos_ss, RC wcs, 3.6 V, -20 C |
| sf | mos_sf, RC typ, 3.3 V, 27 C |
| sf_cold | mos_sf, RC typ, 3.3 V, -20 C |
| sf_hot | mos_sf, RC typ, 3.3 V, 85 C |
| fs | mos_fs, RC typ, 3.3 V, 27 C |
| fs_cold | mos_fs, RC typ, 3.3 V, -20 C |
| fs_hot | mos_fs, RC typ, 3.3 V, 85 C |
| ss_rcbcs_cold | mos_ss, RC bcs, 3 V, -20 C |
| ff_rcwcs_hot | mos_ff, RC wcs, 3.6 V, 85 C |

### bias: bias_servo (design/bias_servo.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | rn_over_rg 0.1579, ib_ua 19.92, dc_ppm_per_v 1055 | no row |
| ff_hot_3v0 | rn_over_rg 0.161, ib_ua 22.91, dc_ppm_per_v 4993 | no row |
| ss_cold_3v6 | rn_over_rg 0.1561, ib_ua 18.01, dc_ppm_per_v 552.3 | no row |
| sf | rn_over_rg 0.159, ib_ua 19.84, dc_ppm_per_v 1139 | no row |
| sf_cold | rn_over_rg 0.1575, ib_ua 18.9, dc_ppm_per_v 884.8 | no row |
| sf_hot | rn_over_rg 0.1611, ib_ua 21.23, dc_ppm_per_v 1849 | no row |
| fs | rn_over_rg 0.1569, ib_ua 20, dc_ppm_per_v 990.5 | no row |
| fs_cold | rn_over_rg 0.1553, ib_ua 19.04, dc_ppm_per_v 791 | no row |
| fs_hot | rn_over_rg 0.1592, ib_ua 21.42, dc_ppm_per_v 1468 | no row |
| ss_rcbcs_cold | rn_over_rg 0.1576, ib_ua 20.87, dc_ppm_per_v 4694 | no row |
| ff_rcwcs_hot | rn_over_rg 0.1589, ib_ua 19.51, dc_ppm_per_v 575.5 | no row |

### bias: gm_servo (benches/gm_servo.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | pm_deg 80.68, start_us 0.3522 / 0.3522 / 0.3522, ugf_mhz 7.809, ib_ua 19.92 | met |
| ff_hot_3v0 | pm_deg 81.24, start_us 0.3316 / 0.3316 / 0.3316, ugf_mhz 7.343, ib_ua 22.91 | met |
| ss_cold_3v6 | pm_deg 80.34, start_us 0.3724 / 0.3724 / 0.3724, ugf_mhz 8.04, ib_ua 18.01 | met |
| sf | pm_deg 80.76, start_us 0.353 / 0.353 / 0.353, ugf_mhz 7.763, ib_ua 19.84 | met |
| sf_cold | pm_deg 80.16, start_us 0.3474 / 0.3474 / 0.3474, ugf_mhz 8.599, ib_ua 18.9 | met |
| sf_hot | pm_deg 81.49, start_us 0.3679 / 0.3679 / 0.3679, ugf_mhz 6.805, ib_ua 21.23 | met |
| fs | pm_deg 80.61, start_us 0.3449 / 0.3449 / 0.3449, ugf_mhz 7.851, ib_ua 20 | met |
| fs_cold | pm_deg 79.98, start_us 0.3322 / 0.3322 / 0.3322, ugf_mhz 8.705, ib_ua 19.04 | met |
| fs_hot | pm_deg 81.36, start_us 0.3559 / 0.3559 / 0.3559, ugf_mhz 6.881, ib_ua 21.42 | met |
| ss_rcbcs_cold | pm_deg 80.91, start_us 0.33 / 0.33 / 0.33, ugf_mhz 8.653, ib_ua 20.87 | met |
| ff_rcwcs_hot | pm_deg 80.74, start_us 0.3694 / 0.3694 / 0.3694, ugf_mhz 6.862, ib_ua 19.51 | met |

### cfoa: cfoa_ac (design/cfoa_ac.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | iq_x1_ua 183.3, lag_sum_deg -10.4, rn_re 313.7, ro_re 179.1, rn_rppd 0.1445, ro_rppd 0.08247, u1_izix_deg 1.268, u2_izix_deg -3.146 | no row |
| ff_hot_3v0 | iq_x1_ua 201, lag_sum_deg -11.18, rn_re 324.8, ro_re 182.4, rn_rppd 0.164, ro_rppd 0.0921, u1_izix_deg 1.116, u2_izix_deg -3.071 | no row |
| ss_cold_3v6 | iq_x1_ua 166.4, lag_sum_deg -9.977, rn_re 311.4, ro_re 179.8, rn_rppd 0.1317, ro_rppd 0.07604, u1_izix_deg 1.325, u2_izix_deg -3.15 | no row |
| sf | iq_x1_ua 174.7, lag_sum_deg -11.02, rn_re 323.4, ro_re 178.4, rn_rppd 0.1489, ro_rppd 0.08216, u1_izix_deg 0.9751, u2_izix_deg -3.35 | no row |
| sf_cold | iq_x1_ua 167.7, lag_sum_deg -9.789, rn_re 303.9, ro_re 172.7, rn_rppd 0.1405, ro_rppd 0.07984, u1_izix_deg 1.153, u2_izix_deg -3.208 | no row |
| sf_hot | iq_x1_ua 177.6, lag_sum_deg -12.79, rn_re 351.1, ro_re 188, rn_rppd 0.1606, ro_rppd 0.08601, u1_izix_deg 0.6592, u2_izix_deg -3.515 | no row |
| fs | iq_x1_ua 168, lag_sum_deg -11.56, rn_re 329.2, ro_re 179.6, rn_rppd 0.1516, ro_rppd 0.08273, u1_izix_deg 1.377, u2_izix_deg -3.118 | no row |
| fs_cold | iq_x1_ua 145.6, lag_sum_deg -11.66, rn_re 328, ro_re 173.9, rn_rppd 0.1517, ro_rppd 0.08042, u1_izix_deg 1.317, u2_izix_deg -3.072 | no row |
| fs_hot | iq_x1_ua 191.1, lag_sum_deg -12.12, rn_re 340.7, ro_re 189.3, rn_rppd 0.1558, ro_rppd 0.08658, u1_izix_deg 1.292, u2_izix_deg -3.198 | no row |
| ss_rcbcs_cold | iq_x1_ua 148.8, lag_sum_deg -10.53, rn_re 333.1, ro_re 185.8, rn_rppd 0.1698, ro_rppd 0.09474, u1_izix_deg 1.358, u2_izix_deg -3.274 | no row |
| ff_rcwcs_hot | iq_x1_ua 212.2, lag_sum_deg -11.13, rn_re 313.2, ro_re 178.1, rn_rppd 0.131, ro_rppd 0.07446, u1_izix_deg 0.988, u2_izix_deg -3.145 | no row |

### cfoa: cfoa_headroom (design/cfoa_headroom.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | idle_margin_v 0.2662, idle_weakest cfoa.XMCSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -113.7 to 237.2 | no row |
| ff_hot_3v0 | idle_margin_v 0.174, idle_weakest cfoa.XMNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMCSP, cfoa.XMNC, cfoa.XMPC, cfoa.XMPO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, cfoa.XMXP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -146.7 to 261.7 | no row |
| ss_cold_3v6 | idle_margin_v 0.3416, idle_weakest cfoa.XMCSN, below_zero cfoa.XMCSN, cfoa.XMSN, x_minus_y_mv -99.9 to 228.2 | no row |
| sf | idle_margin_v 0.2344, idle_weakest offset_comp.XMEA2A, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMQT, x_minus_y_mv -173.3 to 209.0 | no row |
| sf_cold | idle_margin_v 0.2754, idle_weakest cfoa.XMCSNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMRP, cfoa.XMSN, offset_comp.XMDN, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMQT, x_minus_y_mv -152.7 to 206.3 | no row |
| sf_hot | idle_margin_v -0.04333, idle_weakest offset_comp.XMEA2A, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMPC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, cfoa.XMXP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMQT, x_minus_y_mv -202.9 to 215.5 | no row |
| fs | idle_margin_v 0.1914, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMSN, offset_comp.XMML2, x_minus_y_mv -98.2 to 290.1 | no row |
| fs_cold | idle_margin_v 0.2022, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMSN, offset_comp.XMK1, offset_comp.XMML2, x_minus_y_mv -94.4 to 301.0 | no row |
| fs_hot | idle_margin_v 0.1905, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMPC, cfoa.XMPO, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -109.3 to 279.2 | no row |
| ss_rcbcs_cold | idle_margin_v 0.06114, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMCSP, cfoa.XMCSPO, cfoa.XMNC, cfoa.XMPC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSP, offset_comp.XMDN, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -154.2 to 359.8 | no row |
| ff_rcwcs_hot | idle_margin_v 0.2787, idle_weakest cfoa.XMNO, below_zero offset_comp.XMEA2A, offset_comp.XMEA2B, x_minus_y_mv -127.3 to 178.5 | no row |

### filter: startup (benches/startup.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| ff_hot_3v0 |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| ss_cold_3v6 |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 3.915e-06 s, less than 1e-06 s before the end of the trace |
| sf |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| sf_cold |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| sf_hot |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| fs |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| fs_cold |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| fs_hot |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| ss_rcbcs_cold |  | FAILED: wimtrimfilter.startup_post failed: startup: FAILED: not settled: inside 0.001 only after 4e-06 s, less than 1e-06 s before the end of the trace |
| ff_rcwcs_hot | settle_us 2.274 / 2.193 | missed (offset_settle 2.274 > 2; offset_settle 2.193 > 2) |

### filter: trim_range (benches/trim_range.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | low_pct -19, high_pct 18.85, step_pct 2.961, gain0_db 11.58, gain8_db 1.546, gain15_db -4.78, f0_mid_mhz 66.14 | missed (trim_low -19 > -20; trim_high 18.85 < 20) |
| ff_hot_3v0 | low_pct -17.72, high_pct 17.02, step_pct 2.813, gain0_db 13.82, gain8_db 0.489, gain15_db -5.429, f0_mid_mhz 71.94 | missed (trim_low -17.72 > -20; trim_high 17.02 < 20) |
| ss_cold_3v6 | low_pct -20.03, high_pct 20.42, step_pct 3.034, gain0_db 5.253, gain8_db 6.045, gain15_db -2.964, f0_mid_mhz 59.01 | missed (trim_step 3.034 > 3) |
| sf | low_pct -18.85, high_pct 18.39, step_pct 2.95, gain0_db 15.28, gain8_db 0.7443, gain15_db -5.13, f0_mid_mhz 65.94 | missed (trim_low -18.85 > -20; trim_high 18.39 < 20) |
| sf_cold | low_pct -19.25, high_pct 18.99, step_pct 3.066, gain0_db 13.15, gain8_db 1.131, gain15_db -4.943, f0_mid_mhz 68.05 | missed (trim_low -19.25 > -20; trim_high 18.99 < 20; trim_step 3.066 > 3) |
| sf_hot | low_pct -18.29, high_pct 17.59, step_pct 2.793, gain0_db 15.54, gain8_db 0.8473, gain15_db -5.071, f0_mid_mhz 62.75 | missed (trim_low -18.29 > -20; trim_high 17.59 < 20) |
| fs | low_pct -18.64, high_pct 18.28, step_pct 2.899, gain0_db 19.92, gain8_db 0.2041, gain15_db -5.194, f0_mid_mhz 64.74 | missed (trim_low -18.64 > -20; trim_high 18.28 < 20) |
| fs_cold | low_pct -18.74, high_pct 18.26, step_pct 2.966, gain0_db 32.15, gain8_db -0.5957, gain15_db -5.42, f0_mid_mhz 65.84 | missed (trim_low -18.74 > -20; trim_high 18.26 < 20) |
| fs_hot | low_pct -18.46, high_pct 18.11, step_pct 2.787, gain0_db 10.56, gain8_db 2.048, gain15_db -4.52, f0_mid_mhz 62.03 | missed (trim_low -18.46 > -20; trim_high 18.11 < 20) |
| ss_rcbcs_cold | low_pct -16.9, high_pct 15.86, step_pct 2.767, gain0_db 10.46, gain8_db -2.945, gain15_db -6.772, f0_mid_mhz 72.69 | missed (trim_low -16.9 > -20; trim_high 15.86 < 20) |
| ff_rcwcs_hot | low_pct -20.39, high_pct 21.13, step_pct 3.127, gain0_db 3.885, gain8_db 7.497, gain15_db -2.766, f0_mid_mhz 58.9 | missed (trim_step 3.127 > 3) |

### offset loop: comp_loop (benches/comp_loop.sp, probe)

| Crossing | Figures | Result |
|---|---|---|
| tt | pm_deg 63.93 / 75.32, ugf_mhz 1.827 / 1.177 | met |
| ff_hot_3v0 | pm_deg 63.61 / 75.81, ugf_mhz 1.997 / 1.235 | met |
| ss_cold_3v6 | pm_deg 63.68 / 74.91, ugf_mhz 1.701 / 1.116 | met |
| sf | pm_deg 79.28 / 83.68, ugf_mhz 0.8606 / 0.5853 | met |
| sf_cold | pm_deg 74.41 / 80.27, ugf_mhz 1.212 / 0.8311 | met |
| sf_hot |  | FAILED: ngspice reported a failure on comp_loop.sp: Error: measure  ugf2  when(WHEN) : out of interval |
| fs | pm_deg 68.76 / 77.03, ugf_mhz 1.392 / 0.9361 | met |
| fs_cold | pm_deg 77.71 / 81.8, ugf_mhz 0.7125 / 0.4926 | met |
| fs_hot | pm_deg 66.2 / 76.62, ugf_mhz 1.568 / 1.002 | met |
| ss_rcbcs_cold | pm_deg 61.56 / 74.22, ugf_mhz 2.239 / 1.403 | met |
| ff_rcwcs_hot | pm_deg 69.71 / 78.08, ugf_mhz 1.283 / 0.8595 | met |

### offset loop: core_offset (benches/core_offset.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | vos_mv -0.3634 | no row |
| ff_hot_3v0 | vos_mv -2.125 | no row |
| ss_cold_3v6 | vos_mv 0.08479 | no row |
| sf | vos_mv -3.408 | no row |
| sf_cold | vos_mv -2.49 | no row |
| sf_hot | vos_mv 1.789 | no row |
| fs | vos_mv 3.101 | no row |
| fs_cold | vos_mv 3.028 | no row |
| fs_hot | vos_mv 2.283 | no row |
| ss_rcbcs_cold | vos_mv 0.8032 | no row |
| ff_rcwcs_hot | vos_mv -0.7306 | no row |

### out_buf: out_buf (design/out_buf.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | idd_ua 341.6, shift_mv -42.31, gain_db -5.995, phase_deg -24.96, vdd_to_out_db -34 | no row |
| ff_hot_3v0 | idd_ua 367.3, shift_mv -56.01, gain_db -6.177, phase_deg -26.83, vdd_to_out_db -33.8 | no row |
| ss_cold_3v6 | idd_ua 317.5, shift_mv -36.37, gain_db -5.875, phase_deg -23.82, vdd_to_out_db -34.08 | no row |
| sf | idd_ua 343.8, shift_mv -106.4, gain_db -6.009, phase_deg -24.86, vdd_to_out_db -34.26 | no row |
| sf_cold | idd_ua 325.6, shift_mv -86.07, gain_db -5.892, phase_deg -24.28, vdd_to_out_db -34.33 | no row |
| sf_hot | idd_ua 363.8, shift_mv -135.6, gain_db -6.186, phase_deg -25.7, vdd_to_out_db -34.17 | no row |
| fs | idd_ua 339.7, shift_mv 22.12, gain_db -5.982, phase_deg -25.07, vdd_to_out_db -33.73 | no row |
| fs_cold | idd_ua 321.5, shift_mv 43.01, gain_db -5.869, phase_deg -24.49, vdd_to_out_db -33.83 | no row |
| fs_hot | idd_ua 359.9, shift_mv -7.735, gain_db -6.15, phase_deg -25.91, vdd_to_out_db -33.62 | no row |
| ss_rcbcs_cold | idd_ua 303, shift_mv -8.988, gain_db -6.284, phase_deg -26.52, vdd_to_out_db -33.82 | no row |
| ff_rcwcs_hot | idd_ua 380.9, shift_mv -83.46, gain_db -5.809, phase_deg -24.26, vdd_to_out_db -33.76 | no row |

### vcm_gen: vcm_gen (design/vcm_gen.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | vcm_ratio 0.45, divider_ua 91.67, settle_us 0.3542 | no row |
| ff_hot_3v0 | vcm_ratio 0.45, divider_ua 91.43, settle_us 0.3202 | no row |
| ss_cold_3v6 | vcm_ratio 0.45, divider_ua 91.72, settle_us 0.3922 | no row |
| sf | vcm_ratio 0.45, divider_ua 91.67, settle_us 0.3542 | no row |
| sf_cold | vcm_ratio 0.45, divider_ua 92.14, settle_us 0.3532 | no row |
| sf_hot | vcm_ratio 0.45, divider_ua 90.88, settle_us 0.3552 | no row |
| fs | vcm_ratio 0.45, divider_ua 91.67, settle_us 0.3542 | no row |
| fs_cold | vcm_ratio 0.45, divider_ua 92.14, settle_us 0.3532 | no row |
| fs_hot | vcm_ratio 0.45, divider_ua 90.88, settle_us 0.3552 | no row |
| ss_rcbcs_cold | vcm_ratio 0.45, divider_ua 92.65, settle_us 0.3182 | no row |
| ff_rcwcs_hot | vcm_ratio 0.45, divider_ua 90.43, settle_us 0.3952 | no row |
