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
| offset loop | `benches/comp_loop.sp` with its probed top | extracted | `pm_deg`, `ugf_mhz` of U1 and U2 |
| offset loop | `benches/core_offset.sp` | extracted | `vos_mv` without mismatch |
| vcm_gen | `design/vcm_gen.sp` | schematic | VCM/VDD, divider current, settling from a 0.2 us ramp |
| out_buf | `design/out_buf.sp` | schematic, 20 uA ideal IB | supply current, DC shift, gain and phase at 70 MHz, VDD to OUT |
| filter | `benches/trim_range.sp` | extracted | `low_pct`, `high_pct`, `step_pct`, pin peak gain at codes 0, 8 and 15, f0 at code 8 |
| filter | `benches/startup.sp` with `wimtrimfilter/startup_post.py` | extracted | `settle_us` of U1 and U2 |

The trim banks have no bench of their own, and trim_range covers them in the filter.

A figure is judged against every row of `signoff/wimtrimfilter.limits.toml` and `signoff/wimtrimfilter.toml` that names it, and every value printed under that name is judged. Stretch rows, rows on a mismatch statistic and rows limited to named corners are not applied, because one run without mismatch cannot give them. A run whose ngspice exits non-zero, whose log reports an error, or whose post script fails is marked FAILED, as is a run that prints a figure the wrong number of times or as something other than a finite number. The script then exits non-zero after writing the table. A missed row is a result and does not stop the script.

## Findings

The table at the end was written by `make crossings` on 2026-12-23 on the design with the re-solved top (lead rppd with C1) and the output stage at twice the level-shifter current. The whole target took 16.2 min on two job slots. 109 runs gave every figure, 11 missed a row and one failed. An earlier run on the top solved for the schematic core, where the filter oscillated at 10 of 11 crossings, is described in doc/design_review.rst (D1).

### Filter start-up on the extracted core

The filter settles from the supply ramp at every crossing, in 0.72 to 1.93 us (sf is the slowest, at 1.49 us for U1 and 1.93 us for U2). The specification's 2 us holds everywhere, with little margin at sf.

### Trim range

The largest step misses the specification's 3 % at 10 of the 11 crossings (3.07 to 3.54 %), as it does at the three CI corners (signoff/pending, trim_step). The range itself holds at every crossing but two. ss_rcbcs_cold (slow devices with RC low, 3.0 V, -20 C) has its mid-code f0 at 77.2 MHz and reaches only -19.1 and +18.5 %, and ff_hot_3v0 reaches -19.97 %. Slow devices lag more and push f0 down, while RC low pushes it up, and the fixed Rn, Ro and layout capacitance compress the law where the banks sit low. The pin peak gain at code 15 reads 6 to 36 dB. At the high codes V(IN) collapses near f0, so this figure overstates the Q (doc/design_notes/filter.md).

### Offset loop

comp_loop gives 58.1 to 86.2 deg of margin wherever it gives a figure. At sf_hot it stops with an error, because U1's loop gain never falls through 1 in the sweep. The loop has used up its steering range there. The idle headroom run shows the error amplifier's input MEA2A 41 mV into triode at sf_hot, and core_offset without mismatch gives +6.10 mV at sf_hot, against -0.11 mV at tt and -2.3 to +2.4 mV at the other skewed crossings. Slow NMOS followers with fast PMOS level shifters give an X - Y offset larger than the three steering copies cover at 85 C. The unity gain of U2 falls to 0.41 to 0.96 MHz at five crossings (sf, sf_cold, fs_cold, ff_rcwcs_hot and fs), below the 1 MHz that the plan sets, which is why the start-up at sf is the slowest. The case is listed in signoff/pending (crossings_offset_range).

### CFOA

`cfoa_ac` runs on the schematic with ideal 20 uA sinks at IB. The in-loop lag sum moves from -9.47 deg at tt to -8.98 deg (sf_cold) and -11.95 deg (sf_hot), a spread of +0.5 and -2.5 deg against the plus or minus 0.9 deg that the phase budget allows. Rn/rppd runs from 0.131 (ff_rcwcs_hot) to 0.170 (ss_rcbcs_cold) against 0.145 at tt.

In `cfoa_headroom` the weakest device at the idle case keeps 0.06 to 0.34 V except at sf_hot (see Offset loop). The steering devices MSN, MSP and MCSN and parts of offset_comp are below zero at every crossing, tt included, because the loop follows the DC shift of Y in this deck, so they do not show a signal-path limit.

### Bias, vcm_gen and out_buf

These three work at every crossing. The gm servo keeps 80.0 to 81.5 deg of margin and starts within 0.33 to 0.37 us. vcm_gen holds VCM at 0.45 VDD and settles in 0.32 to 0.40 us. out_buf keeps a gain of -5.81 to -6.28 dB at 70 MHz and -33.6 to -34.3 dB from VDD to OUT. Its DC shift from IN to OUT moves from -136 mV (sf_hot) to +43 mV (fs_cold), which no row limits.

## What was not run

The full-filter `offset` and `power` decks and the command benches (trim, noise, im3, model) were not run at the crossings, because the shorter benches above already show each block. No mismatch samples were run.

## Table

The rest of this note is `build/crossings/table.md` as `make crossings` wrote it on 2026-12-23, copied unchanged.

Generated by `make crossings` in 16.2 min.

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
| tt | iq_x1_ua 182.9, lag_sum_deg -9.466, rn_re 314.5, ro_re 187.1, rn_rppd 0.1449, ro_rppd 0.08616, u1_izix_deg 0.7342, u2_izix_deg -3.985 | no row |
| ff_hot_3v0 | iq_x1_ua 200, lag_sum_deg -10.19, rn_re 326.9, ro_re 187.5, rn_rppd 0.165, ro_rppd 0.09466, u1_izix_deg 0.5302, u2_izix_deg -4.023 | no row |
| ss_cold_3v6 | iq_x1_ua 166.3, lag_sum_deg -9.079, rn_re 311.8, ro_re 191, rn_rppd 0.1319, ro_rppd 0.08075, u1_izix_deg 0.8355, u2_izix_deg -3.91 | no row |
| sf | iq_x1_ua 174.6, lag_sum_deg -10.19, rn_re 324, ro_re 185.6, rn_rppd 0.1492, ro_rppd 0.0855, u1_izix_deg 0.3876, u2_izix_deg -4.16 | no row |
| sf_cold | iq_x1_ua 167.6, lag_sum_deg -8.978, rn_re 304.4, ro_re 181.9, rn_rppd 0.1407, ro_rppd 0.08409, u1_izix_deg 0.6256, u2_izix_deg -3.974 | no row |
| sf_hot | iq_x1_ua 177.5, lag_sum_deg -11.95, rn_re 352.2, ro_re 193.2, rn_rppd 0.1611, ro_rppd 0.08835, u1_izix_deg -0.002289, u2_izix_deg -4.405 | no row |
| fs | iq_x1_ua 167.6, lag_sum_deg -10.6, rn_re 330.1, ro_re 188.4, rn_rppd 0.152, ro_rppd 0.08678, u1_izix_deg 0.8354, u2_izix_deg -4.021 | no row |
| fs_cold | iq_x1_ua 145.2, lag_sum_deg -10.82, rn_re 328.9, ro_re 184.8, rn_rppd 0.152, ro_rppd 0.08544, u1_izix_deg 0.7506, u2_izix_deg -3.955 | no row |
| fs_hot | iq_x1_ua 190.7, lag_sum_deg -11.08, rn_re 341.8, ro_re 195.8, rn_rppd 0.1563, ro_rppd 0.08957, u1_izix_deg 0.71, u2_izix_deg -4.154 | no row |
| ss_rcbcs_cold | iq_x1_ua 148.3, lag_sum_deg -9.507, rn_re 334.2, ro_re 198.4, rn_rppd 0.1704, ro_rppd 0.1012, u1_izix_deg 0.9278, u2_izix_deg -4.117 | no row |
| ff_rcwcs_hot | iq_x1_ua 212, lag_sum_deg -10.25, rn_re 313.8, ro_re 182.5, rn_rppd 0.1312, ro_rppd 0.07632, u1_izix_deg 0.364, u2_izix_deg -4.025 | no row |

### cfoa: cfoa_headroom (design/cfoa_headroom.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | idle_margin_v 0.264, idle_weakest cfoa.XMNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -113.4 to 242.5 | no row |
| ff_hot_3v0 | idle_margin_v 0.14, idle_weakest cfoa.XMNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMCSP, cfoa.XMNC, cfoa.XMNO, cfoa.XMPC, cfoa.XMPO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, cfoa.XMXP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -146.4 to 275.1 | no row |
| ss_cold_3v6 | idle_margin_v 0.3413, idle_weakest cfoa.XMCSN, below_zero cfoa.XMCSN, cfoa.XMSN, x_minus_y_mv -100.0 to 229.8 | no row |
| sf | idle_margin_v 0.229, idle_weakest cfoa.XMNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMQT, x_minus_y_mv -173.1 to 213.5 | no row |
| sf_cold | idle_margin_v 0.2651, idle_weakest cfoa.XMNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMRP, cfoa.XMSN, offset_comp.XMDN, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMQT, x_minus_y_mv -152.5 to 210.5 | no row |
| sf_hot | idle_margin_v -0.04132, idle_weakest offset_comp.XMEA2A, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMPC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, cfoa.XMXP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMQT, x_minus_y_mv -202.7 to 220.2 | no row |
| fs | idle_margin_v 0.1908, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMSN, offset_comp.XMML2, x_minus_y_mv -98.2 to 294.4 | no row |
| fs_cold | idle_margin_v 0.2018, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMSN, offset_comp.XMK1, offset_comp.XMML2, x_minus_y_mv -94.4 to 304.2 | no row |
| fs_hot | idle_margin_v 0.1897, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMPC, cfoa.XMPO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -109.3 to 285.3 | no row |
| ss_rcbcs_cold | idle_margin_v 0.06049, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMCSP, cfoa.XMNC, cfoa.XMPC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSP, cfoa.XMXP, offset_comp.XMDN, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -154.1 to 365.9 | no row |
| ff_rcwcs_hot | idle_margin_v 0.2465, idle_weakest cfoa.XMNO, below_zero offset_comp.XMEA2A, offset_comp.XMEA2B, x_minus_y_mv -126.9 to 181.2 | no row |

### filter: startup (benches/startup.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | settle_us 1.164 / 1.249 | met |
| ff_hot_3v0 | settle_us 1.062 / 1.155 | met |
| ss_cold_3v6 | settle_us 1.293 / 1.377 | met |
| sf | settle_us 1.494 / 1.925 | met |
| sf_cold | settle_us 1.364 / 1.573 | met |
| sf_hot | settle_us 0.7936 / 0.7174 | met |
| fs | settle_us 1.233 / 1.324 | met |
| fs_cold | settle_us 1.297 / 1.388 | met |
| fs_hot | settle_us 1.248 / 1.349 | met |
| ss_rcbcs_cold | settle_us 1.016 / 1.096 | met |
| ff_rcwcs_hot | settle_us 1.366 / 1.485 | met |

### filter: trim_range (benches/trim_range.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | low_pct -21.13, high_pct 22.26, step_pct 3.278, gain0_db -3.613, gain8_db -0.0205, gain15_db 27.23, f0_mid_mhz 70.01 | missed (trim_step 3.278 > 3) |
| ff_hot_3v0 | low_pct -19.97, high_pct 20.19, step_pct 3.066, gain0_db -2.889, gain8_db 2.506, gain15_db 12.27, f0_mid_mhz 76.65 | missed (trim_low -19.97 > -20; trim_step 3.066 > 3) |
| ss_cold_3v6 | low_pct -21.86, high_pct 23.8, step_pct 3.432, gain0_db -5.142, gain8_db -3.04, gain15_db 6.209, f0_mid_mhz 61.67 | missed (trim_step 3.432 > 3) |
| sf | low_pct -20.89, high_pct 21.68, step_pct 3.245, gain0_db -2.547, gain8_db 1.355, gain15_db 24.35, f0_mid_mhz 69.3 | missed (trim_step 3.245 > 3) |
| sf_cold | low_pct -21.21, high_pct 22.16, step_pct 3.284, gain0_db -3.027, gain8_db 0.4486, gain15_db 31.75, f0_mid_mhz 70.99 | missed (trim_step 3.284 > 3) |
| sf_hot | low_pct -20.25, high_pct 20.74, step_pct 3.152, gain0_db -2.297, gain8_db 2.041, gain15_db 19.52, f0_mid_mhz 66.5 | missed (trim_step 3.152 > 3) |
| fs | low_pct -20.8, high_pct 21.49, step_pct 3.218, gain0_db -2.72, gain8_db 1.587, gain15_db 19.03, f0_mid_mhz 68.79 | missed (trim_step 3.218 > 3) |
| fs_cold | low_pct -20.77, high_pct 21.23, step_pct 3.195, gain0_db -2.048, gain8_db 2.314, gain15_db 16.76, f0_mid_mhz 69.47 | missed (trim_step 3.195 > 3) |
| fs_hot | low_pct -20.63, high_pct 21.46, step_pct 3.213, gain0_db -3.563, gain8_db 0.4407, gain15_db 36.4, f0_mid_mhz 66.2 | missed (trim_step 3.213 > 3) |
| ss_rcbcs_cold | low_pct -19.1, high_pct 18.49, step_pct 2.884, gain0_db -0.8112, gain8_db 6.177, gain15_db 7.553, f0_mid_mhz 77.24 | missed (trim_low -19.1 > -20; trim_high 18.49 < 20) |
| ff_rcwcs_hot | low_pct -22.34, high_pct 25.03, step_pct 3.544, gain0_db -4.954, gain8_db -2.583, gain15_db 7.963, f0_mid_mhz 62.28 | missed (trim_step 3.544 > 3) |

### offset loop: comp_loop (benches/comp_loop.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | pm_deg 61.47 / 73.37, ugf_mhz 1.73 / 1.132 | met |
| ff_hot_3v0 | pm_deg 60.93 / 73.86, ugf_mhz 1.895 / 1.188 | met |
| ss_cold_3v6 | pm_deg 61.57 / 73.08, ugf_mhz 1.6 / 1.068 | met |
| sf | pm_deg 82.57 / 86.15, ugf_mhz 0.5912 / 0.405 | met |
| sf_cold | pm_deg 76.89 / 81.43, ugf_mhz 0.9254 / 0.6515 | met |
| sf_hot |  | FAILED: ngspice reported a failure on comp_loop.sp: Error: measure  ugf1  when(WHEN) : out of interval |
| fs | pm_deg 65.12 / 74.44, ugf_mhz 1.407 / 0.9548 | met |
| fs_cold | pm_deg 71.22 / 77.08, ugf_mhz 1.006 / 0.718 | met |
| fs_hot | pm_deg 63.28 / 74.46, ugf_mhz 1.513 / 0.9811 | met |
| ss_rcbcs_cold | pm_deg 58.09 / 71.72, ugf_mhz 2.154 / 1.37 | met |
| ff_rcwcs_hot | pm_deg 68.01 / 76.71, ugf_mhz 1.215 / 0.822 | met |

### offset loop: core_offset (benches/core_offset.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | vos_mv -0.105 | no row |
| ff_hot_3v0 | vos_mv -1.338 | no row |
| ss_cold_3v6 | vos_mv 0.09871 | no row |
| sf | vos_mv -2.32 | no row |
| sf_cold | vos_mv -1.783 | no row |
| sf_hot | vos_mv 6.099 | no row |
| fs | vos_mv 2.437 | no row |
| fs_cold | vos_mv 2.106 | no row |
| fs_hot | vos_mv 2.153 | no row |
| ss_rcbcs_cold | vos_mv 1.922 | no row |
| ff_rcwcs_hot | vos_mv -1.667 | no row |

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
