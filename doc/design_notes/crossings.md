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

You run `make crossings` after a clean checkout. It netlists the leaf cells, draws and extracts the core, and then runs two things.

1. `signoff run signoff/crossings.toml --only spec`. That configuration includes the filter's and adds each crossing above as a `[[corner]]`, so signoff runs every bench of the filter at the crossings as it does at tt, ss_cold and ff_hot, and judges every row there itself. Its report is in `build/signoff/crossings/`. The Makefile leaves this configuration out of `make test`, because a run over thirteen corners takes far longer than CI's half hour.
2. `design/crossings.py`, which runs the design decks that no row of the filter's configuration judges and prints their figures into `build/crossings/table.md`. It judges nothing.

The script writes one folder for each crossing and deck under `build/crossings/`. The header holds the kit's corner sections (cornerMOShv.lib and cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib), the `[spice]` options of the filter's sign-off configuration, the temperature and `vdd`.

| Block | Deck | View | Figures |
|---|---|---|---|
| bias | `design/bias_servo.sp` | schematic | `rn_over_rg`, `ib_ua`, `dc_ppm_per_v` |
| cfoa | `design/cfoa_ac.sp` | schematic, 20 uA ideal IB | follower current, loop lag sum, Rn, Ro and their ratio to rppd, Iz/Ix phase of U1 and U2 |
| cfoa | `design/cfoa_headroom.sp` | schematic, 20 uA ideal IB | weakest Vds - Vdsat at Y = VCM with no X current, every device below zero in the nine cases, X - Y |
| offset loop | `benches/core_offset.sp` | extracted | `vos_mv` without mismatch |
| vcm_gen | `design/vcm_gen.sp` | schematic | VCM/VDD, divider current, settling from a 0.2 us ramp |
| out_buf | `design/out_buf.sp` | schematic, 20 uA ideal IB | supply current, DC shift, gain and phase at 70 MHz, VDD to OUT |

## The shipped top at the crossings

`make crossings` has not been run as a whole on the shipped top (the third-revision core with CIN, the diode VCM and the 71.2 MHz aim), so `signoff/pending` keeps the row `crossings_run`. Three of its benches have been run one crossing at a time, on 2026-12-25, with the core extracted and the other cells as schematics: `signoff sim signoff/crossings.toml trim --corner C -j 8` and `signoff sim signoff/crossings.toml offset_mean --corner C -j 8` at each of the ten crossings, and `signoff sim signoff/crossings.toml startup --corner fs_cold -j 8`.

The trim bench trims at 27 C and 3.3 V on the crossing's MOS and RC corners and then holds the code over supply and temperature, so the three sf crossings share one code and four cases, as do the three fs crossings; ff_hot_3v0 has ff_hot's models and ss_cold_3v6 ss_cold's, so they repeat those corners' cases. The table gives f0 after trim as the error from 70 MHz and the peak gain after trim, with 2 pF on OUT, at the four ends. VCM is from the same trimmed deck with `op` in place of the AC sweep (scratch copies, 2026-12-25).

| MOS, RC (crossings) | Code | f0 error at -20 C, 3.0 / 3.6 V | f0 error at 85 C, 3.0 / 3.6 V | Peak gain at -20 C, 3.0 / 3.6 V | Peak gain at 85 C, 3.0 / 3.6 V | VCM at 3.0 V, -20 / 85 C |
|---|---|---|---|---|---|---|
| ff, bcs (ff_hot_3v0) | 1 | +0.49 / +1.66 % | -4.40 / -1.53 % | +1.45 / +1.25 dB | -1.81 / -1.45 dB | 1.16 / 1.30 V |
| ss, wcs (ss_cold_3v6) | 14 | -2.30 / +0.13 % | -3.17 / +2.12 % | +4.15 / +4.11 dB | +1.58 / +1.72 dB | 1.21 / 1.33 V |
| sf, typ (sf, sf_cold, sf_hot) | 7 | -1.27 / +0.99 % | -4.85 / +0.58 % | +2.72 / +1.42 dB | +1.04 / +0.77 dB | 1.21 / 1.34 V |
| fs, typ (fs, fs_cold, fs_hot) | 9 | -1.81 / -0.61 % | -2.46 / +0.23 % | +10.89 / +12.39 dB | +1.20 / +1.49 dB | 1.16 / 1.29 V |
| ss, bcs (ss_rcbcs_cold) | 2 | +0.24 / +2.46 % | **-13.67** / +0.21 % | +3.18 / +2.96 dB | -0.94 / +0.35 dB | 1.30 / 1.44 V |
| ff, wcs (ff_rcwcs_hot) | 13 | -0.81 / +0.79 % | -0.99 / +0.98 % | +2.15 / +2.08 dB | -0.12 / -0.45 dB | 1.08 / 1.19 V |

At the crossings' own supply and temperature the sf and fs cases read: sf +0.53 % and +1.63 dB, sf_cold +0.04 % and +1.92 dB, sf_hot -0.86 % and +1.06 dB, fs +0.35 % and +5.33 dB, fs_cold -1.08 % and +11.65 dB, fs_hot -0.60 % and +1.49 dB.

- **f0 after trim** holds the specification's 5 % at every crossing but one. At slow MOS with best-case passives (ss_rcbcs_cold), trimmed to code 2 (mid-code f0 83.90 MHz), f0 falls to 60.43 MHz at 3.0 V and 85 C, -13.67 %, and holds at -20 C and at 3.6 V. VCM there is 1.44 V, the highest of any crossing. It follows both corners (at the same end, 1.33 V at slow MOS with worst-case passives, 1.19 V at fast MOS with worst-case passives), as a diode fed from the gm servo's current does: that current rises as rppd falls, and the diode's Vgs rises with slow NMOS. At 85 C and 3.6 V, with VCM at 1.47 V, f0 holds, which points at headroom above VCM at the low supply; which devices leave saturation there has not been looked at. The next worst is sf at 85 C and 3.0 V, -4.85 %. Fast MOS with worst-case passives holds within 0.99 %.
- **Peak gain after trim** misses the specification's +/-1.5 dB in 12 of the 24 cases of the table: 9 of the 12 at -20 C (all but ff with bcs at both supplies and sf at 3.6 V), ss with wcs at 85 C (+1.58 and +1.72 dB, ss_cold's listed miss) and ff with bcs at 85 C and 3.0 V (-1.81 dB, ff_hot's listed miss). Of the crossings' own cases, sf, sf_cold, fs and fs_cold miss. The gain is highest at fs, where code 9 reaches +10.89 dB at -20 C and 3.0 V and +12.39 dB at 3.6 V. The start-up at fs_cold (code 8, -20 C, 3.3 V) still settles, in 1.31 and 1.44 us.
- **Offset residual without mismatch** (offset_mean, U1 and U2) stays within -0.29 and +0.94 mV at the ten crossings, against the specification's 1 mV. The nearest is ff_hot_3v0, +0.94 mV; ss_rcbcs_cold gives +0.52 and +0.50 mV, ff_rcwcs_hot -0.29 mV, and the sf and fs crossings -0.17 to +0.39 mV.

The other benches of the filter (trim_coupled, trim_range, noise, im3, model, offset with mismatch, comp_loop, power, gm_servo, and startup but at fs_cold) and the design decks of `design/crossings.py` have not been run on the shipped top at the crossings.

## Findings on the second revision

The findings in this section and the table at the end are of the second revision, before the third-revision core and top. They were written before the crossings moved into signoff, when `design/crossings.py` still ran trim_range, startup, comp_loop and gm_servo itself and compared their figures with the rows.

The table at the end was written by `make crossings` on 2026-12-23 on the design with every bias output servo-scaled, vcm_gen tied to VSS (20 uA from IREF into 67 kohm) and the trim aimed at 71.0 MHz. The whole target took 19.5 min on two job slots. 108 runs gave every figure, 11 missed a row and two failed, so the target exits with an error. The design decks of cfoa and out_buf hold VCM at 1.28 V at every crossing, while vcm_gen gives 1.17 to 1.46 V over the crossings, so their headroom figures stand for the nominal level only.

An earlier run on 2026-12-23, before the bias and VCM change, gave 109 figures, 11 misses and one failure (comp_loop at sf_hot). Its findings are summarised at the end of this section.

### Filter start-up on the extracted core

The filter settles from the supply ramp at every crossing, in 1.18 to 1.93 us (fs is the slowest, at 1.75 us for U1 and 1.93 us for U2). The specification's 2 us holds everywhere, with little margin at fs.

### Trim range

The largest step misses the specification's 3 % at 10 of the 11 crossings (3.10 to 3.57 %), as it does at the three CI corners (signoff/pending, trim_step). The range holds at every crossing but ss_rcbcs_cold (slow devices with RC low, 3.0 V, -20 C), which reaches only -18.0 and +14.3 %, against -19.1 and +18.5 % before the change. VCM there is 1.17 V, because IREF into an rppd follows the RC corner, while the headroom of the cores' level-shifter sinks follows the MOS corner, and slow devices at -20 C need a higher VCM. ff_hot_3v0, which missed the low end before, now reaches -20.1 and +20.1 %.

### Offset loop

comp_loop gives 59.2 to 78.6 deg of margin wherever it gives a figure. At fs and fs_cold it stops with an error, because U1's loop gain never falls through 1 in the sweep, and core_offset without mismatch gives -22.0 mV at fs_cold against +2.1 mV at tt. The idle headroom run puts offset_comp's MML2 0.33 V into triode at fs_cold. Fast NMOS with slow PMOS at the lower VCM give an X - Y offset larger than the steering covers. sf_hot, where the loop ran out of range before the change, now gives 67.4 deg and -2.8 mV.

### CFOA

`cfoa_ac` runs on the schematic with ideal 20 uA sinks at IB and VCM at 1.28 V. The in-loop lag sum moves from -10.03 deg at tt to -8.73 deg (sf_cold) and -12.35 deg (fs_hot), a spread of +1.3 and -2.3 deg against the plus or minus 0.9 deg that the phase budget allows. Rn/rppd runs from 0.135 (ff_rcwcs_hot) to 0.175 (ss_rcbcs_cold) against 0.151 at tt.

### Bias, vcm_gen and out_buf

These three work at every crossing. The gm servo keeps 80.0 to 81.5 deg of margin, starts within 0.35 to 0.40 us and gives 15.7 to 25.9 uA. vcm_gen gives 1.17 to 1.46 V, moves by at most 2.0 mV from 3.0 to 3.6 V and settles in 1.05 to 1.51 us. out_buf keeps a gain of -5.96 to -6.38 dB at 70 MHz and -34.0 to -34.8 dB from VDD to OUT. Its DC shift from IN to OUT moves from -101 mV (sf_hot) to +74 mV (fs_cold), which no row limits.

### The run before the bias and VCM change

With VCM at 0.45 VDD and half-servo bias outputs, comp_loop failed at sf_hot (U1's steering range used up, core_offset +6.1 mV), the trim range missed at ss_rcbcs_cold (-19.1/+18.5 %) and at ff_hot_3v0 (-19.97 %), and the start-up settled in 0.72 to 1.93 us.

### What that run left out

The full-filter `offset` and `power` decks and the command benches (trim, noise, im3, model) were not run at the crossings, because the shorter benches above already show each block. No mismatch samples were run.

## Table

The rest of this note is `build/crossings/table.md` as `make crossings` wrote it on 2026-12-23, copied unchanged.

Generated by `make crossings` in 19.5 min.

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
| tt | rn_over_rg 0.1579, ib_ua 19.73, dc_ppm_per_v 1963 | no row |
| ff_hot_3v0 | rn_over_rg 0.161, ib_ua 25.94, dc_ppm_per_v 8687 | no row |
| ss_cold_3v6 | rn_over_rg 0.1561, ib_ua 15.66, dc_ppm_per_v 1069 | no row |
| sf | rn_over_rg 0.159, ib_ua 19.57, dc_ppm_per_v 2145 | no row |
| sf_cold | rn_over_rg 0.1575, ib_ua 17.44, dc_ppm_per_v 1721 | no row |
| sf_hot | rn_over_rg 0.1611, ib_ua 22.57, dc_ppm_per_v 3347 | no row |
| fs | rn_over_rg 0.1569, ib_ua 19.9, dc_ppm_per_v 1821 | no row |
| fs_cold | rn_over_rg 0.1553, ib_ua 17.73, dc_ppm_per_v 1495 | no row |
| fs_hot | rn_over_rg 0.1592, ib_ua 22.95, dc_ppm_per_v 2603 | no row |
| ss_rcbcs_cold | rn_over_rg 0.1576, ib_ua 21.38, dc_ppm_per_v 8965 | no row |
| ff_rcwcs_hot | rn_over_rg 0.1589, ib_ua 19.13, dc_ppm_per_v 1017 | no row |

### bias: gm_servo (benches/gm_servo.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | pm_deg 80.68, start_us 0.3708 / 0.3708 / 0.3708, ugf_mhz 7.81, ib_ua 19.73 | met |
| ff_hot_3v0 | pm_deg 81.23, start_us 0.3456 / 0.3456 / 0.3456, ugf_mhz 7.343, ib_ua 25.94 | met |
| ss_cold_3v6 | pm_deg 80.34, start_us 0.3986 / 0.3986 / 0.3986, ugf_mhz 8.04, ib_ua 15.66 | met |
| sf | pm_deg 80.76, start_us 0.3758 / 0.3758 / 0.3758, ugf_mhz 7.763, ib_ua 19.57 | met |
| sf_cold | pm_deg 80.16, start_us 0.3674 / 0.3674 / 0.3674, ugf_mhz 8.599, ib_ua 17.44 | met |
| sf_hot | pm_deg 81.49, start_us 0.3864 / 0.3864 / 0.3864, ugf_mhz 6.805, ib_ua 22.57 | met |
| fs | pm_deg 80.61, start_us 0.3632 / 0.3632 / 0.3632, ugf_mhz 7.852, ib_ua 19.9 | met |
| fs_cold | pm_deg 79.97, start_us 0.3518 / 0.3518 / 0.3518, ugf_mhz 8.705, ib_ua 17.73 | met |
| fs_hot | pm_deg 81.36, start_us 0.3778 / 0.3778 / 0.3778, ugf_mhz 6.882, ib_ua 22.95 | met |
| ss_rcbcs_cold | pm_deg 80.91, start_us 0.3465 / 0.3465 / 0.3465, ugf_mhz 8.653, ib_ua 21.38 | met |
| ff_rcwcs_hot | pm_deg 80.74, start_us 0.3936 / 0.3936 / 0.3936, ugf_mhz 6.862, ib_ua 19.13 | met |

### cfoa: cfoa_ac (design/cfoa_ac.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | iq_x1_ua 170.5, lag_sum_deg -10.03, rn_re 326.8, ro_re 190.7, rn_rppd 0.1505, ro_rppd 0.08785, u1_izix_deg 0.7999, u2_izix_deg -4.047 | no row |
| ff_hot_3v0 | iq_x1_ua 196.8, lag_sum_deg -10.3, rn_re 330.1, ro_re 188.7, rn_rppd 0.1666, ro_rppd 0.09527, u1_izix_deg 0.5907, u2_izix_deg -4.03 | no row |
| ss_cold_3v6 | iq_x1_ua 141.6, lag_sum_deg -10.38, rn_re 340, ro_re 197.7, rn_rppd 0.1438, ro_rppd 0.08359, u1_izix_deg 0.8144, u2_izix_deg -4.072 | no row |
| sf | iq_x1_ua 176.7, lag_sum_deg -9.643, rn_re 321.8, ro_re 189.6, rn_rppd 0.1482, ro_rppd 0.08732, u1_izix_deg 0.5954, u2_izix_deg -4.067 | no row |
| sf_cold | iq_x1_ua 166.3, lag_sum_deg -8.728, rn_re 305.1, ro_re 185.7, rn_rppd 0.141, ro_rppd 0.08583, u1_izix_deg 0.7901, u2_izix_deg -3.929 | no row |
| sf_hot | iq_x1_ua 184.7, lag_sum_deg -11.04, rn_re 350.9, ro_re 197.5, rn_rppd 0.1605, ro_rppd 0.09035, u1_izix_deg 0.2902, u2_izix_deg -4.243 | no row |
| fs | iq_x1_ua 157.6, lag_sum_deg -11.97, rn_re 350.4, ro_re 191.8, rn_rppd 0.1614, ro_rppd 0.08836, u1_izix_deg 0.6149, u2_izix_deg -4.148 | no row |
| fs_cold | iq_x1_ua 160.1, lag_sum_deg -11.08, rn_re 337, ro_re 188.2, rn_rppd 0.1558, ro_rppd 0.087, u1_izix_deg 0.7341, u2_izix_deg -3.952 | no row |
| fs_hot | iq_x1_ua 171.7, lag_sum_deg -12.35, rn_re 362.8, ro_re 199.5, rn_rppd 0.166, ro_rppd 0.09123, u1_izix_deg 0.679, u2_izix_deg -4.304 | no row |
| ss_rcbcs_cold | iq_x1_ua 141.5, lag_sum_deg -10.03, rn_re 343, ro_re 200.4, rn_rppd 0.1749, ro_rppd 0.1022, u1_izix_deg 0.8852, u2_izix_deg -4.203 | no row |
| ff_rcwcs_hot | iq_x1_ua 202, lag_sum_deg -10.33, rn_re 322, ro_re 187, rn_rppd 0.1347, ro_rppd 0.07819, u1_izix_deg 0.5921, u2_izix_deg -3.893 | no row |

### cfoa: cfoa_headroom (design/cfoa_headroom.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | idle_margin_v 0.03694, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMML2, x_minus_y_mv -97.3 to 359.9 | no row |
| ff_hot_3v0 | idle_margin_v 0.1201, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMNO, cfoa.XMPC, cfoa.XMPO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, cfoa.XMXP, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -121.2 to 319.1 | no row |
| ss_cold_3v6 | idle_margin_v -0.02902, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMML2, x_minus_y_mv -97.7 to 409.3 | no row |
| sf | idle_margin_v 0.08182, idle_weakest cfoa.XMCSNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, x_minus_y_mv -130.0 to 325.3 | no row |
| sf_cold | idle_margin_v 0.1068, idle_weakest cfoa.XMCSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, x_minus_y_mv -112.0 to 318.7 | no row |
| sf_hot | idle_margin_v 0.0489, idle_weakest cfoa.XMCSNO, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, x_minus_y_mv -156.9 to 338.9 | no row |
| fs | idle_margin_v -0.1888, idle_weakest offset_comp.XMML2, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMML2, x_minus_y_mv -97.1 to 401.0 | no row |
| fs_cold | idle_margin_v -0.3291, idle_weakest offset_comp.XMML2, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, offset_comp.XMK1, offset_comp.XMML2, x_minus_y_mv -92.0 to 402.4 | no row |
| fs_hot | idle_margin_v -0.02534, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMPO, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMML2, x_minus_y_mv -106.9 to 402.0 | no row |
| ss_rcbcs_cold | idle_margin_v -0.01537, idle_weakest cfoa.XMSN, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMCSP, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMSP, cfoa.XMXP, offset_comp.XMDN, offset_comp.XMEA2A, offset_comp.XMEA2B, offset_comp.XMML2, offset_comp.XMQT, x_minus_y_mv -119.0 to 415.7 | no row |
| ff_rcwcs_hot | idle_margin_v 0.07107, idle_weakest cfoa.XMSNC, below_zero cfoa.XMCSN, cfoa.XMCSNO, cfoa.XMNC, cfoa.XMRP, cfoa.XMSN, cfoa.XMSNC, cfoa.XMXP, offset_comp.XMEA1A, offset_comp.XMEA1B, offset_comp.XMML2, x_minus_y_mv -99.4 to 310.8 | no row |

### filter: startup (benches/startup.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | settle_us 1.326 / 1.43 | met |
| ff_hot_3v0 | settle_us 1.182 / 1.292 | met |
| ss_cold_3v6 | settle_us 1.473 / 1.567 | met |
| sf | settle_us 1.363 / 1.494 | met |
| sf_cold | settle_us 1.338 / 1.462 | met |
| sf_hot | settle_us 1.382 / 1.524 | met |
| fs | settle_us 1.749 / 1.927 | met |
| fs_cold | settle_us 1.206 / 1.189 | met |
| fs_hot | settle_us 1.466 / 1.553 | met |
| ss_rcbcs_cold | settle_us 1.214 / 1.372 | met |
| ff_rcwcs_hot | settle_us 1.463 / 1.568 | met |

### filter: trim_range (benches/trim_range.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | low_pct -20.91, high_pct 22.05, step_pct 3.236, gain0_db -3.673, gain8_db -0.02203, gain15_db 28.38, f0_mid_mhz 71 | missed (trim_step 3.236 > 3) |
| ff_hot_3v0 | low_pct -20.1, high_pct 20.11, step_pct 3.096, gain0_db -4.543, gain8_db -0.3954, gain15_db 23.57, f0_mid_mhz 80.57 | missed (trim_step 3.096 > 3) |
| ss_cold_3v6 | low_pct -21.03, high_pct 23.19, step_pct 3.287, gain0_db -4.68, gain8_db -1.973, gain15_db 11.64, f0_mid_mhz 59.43 | missed (trim_step 3.287 > 3) |
| sf | low_pct -21.07, high_pct 22.28, step_pct 3.266, gain0_db -3.703, gain8_db -0.2505, gain15_db 23.23, f0_mid_mhz 70.91 | missed (trim_step 3.266 > 3) |
| sf_cold | low_pct -20.91, high_pct 21.74, step_pct 3.226, gain0_db -3.688, gain8_db -0.3027, gain15_db 21.16, f0_mid_mhz 70.5 | missed (trim_step 3.226 > 3) |
| sf_hot | low_pct -20.94, high_pct 22.36, step_pct 3.262, gain0_db -4.1, gain8_db -0.7335, gain15_db 18.37, f0_mid_mhz 69.62 | missed (trim_step 3.262 > 3) |
| fs | low_pct -20.44, high_pct 20.81, step_pct 3.174, gain0_db -1.717, gain8_db 3.069, gain15_db 13.63, f0_mid_mhz 69.36 | missed (trim_step 3.174 > 3) |
| fs_cold | low_pct -20.22, high_pct 20.29, step_pct 3.133, gain0_db -1.358, gain8_db 3.501, gain15_db 13.27, f0_mid_mhz 68.34 | missed (trim_step 3.133 > 3) |
| fs_hot | low_pct -20.35, high_pct 21.23, step_pct 3.152, gain0_db -3.389, gain8_db 0.7269, gain15_db 28.05, f0_mid_mhz 69.21 | missed (trim_step 3.152 > 3) |
| ss_rcbcs_cold | low_pct -18.02, high_pct 14.31, step_pct 2.755, gain0_db -1.283, gain8_db 4.611, gain15_db 23.16, f0_mid_mhz 76.1 | missed (trim_low -18.02 > -20; trim_high 14.31 < 20) |
| ff_rcwcs_hot | low_pct -22.52, high_pct 26.15, step_pct 3.57, gain0_db -5.331, gain8_db -2.903, gain15_db 8.724, f0_mid_mhz 63.38 | missed (trim_step 3.57 > 3) |

### offset loop: comp_loop (benches/comp_loop.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | pm_deg 60.18 / 71.71, ugf_mhz 1.738 / 1.083 | met |
| ff_hot_3v0 | pm_deg 59.21 / 73.23, ugf_mhz 1.988 / 1.107 | met |
| ss_cold_3v6 | pm_deg 60.4 / 72.22, ugf_mhz 1.559 / 0.9912 | met |
| sf | pm_deg 66.5 / 75.23, ugf_mhz 1.485 / 0.9242 | met |
| sf_cold | pm_deg 65.27 / 74.28, ugf_mhz 1.573 / 0.994 | met |
| sf_hot | pm_deg 67.41 / 76.32, ugf_mhz 1.41 / 0.8487 | met |
| fs |  | FAILED: ngspice reported a failure on comp_loop.sp: Error: measure  ugf1  when(WHEN) : out of interval |
| fs_cold |  | FAILED: ngspice reported a failure on comp_loop.sp: Error: measure  ugf1  when(WHEN) : out of interval |
| fs_hot | pm_deg 73.98 / 78.58, ugf_mhz 1.055 / 0.7363 | met |
| ss_rcbcs_cold | pm_deg 59.75 / 73.13, ugf_mhz 1.977 / 0.956 | met |
| ff_rcwcs_hot | pm_deg 62.75 / 73.99, ugf_mhz 1.416 / 0.8701 | met |

### offset loop: core_offset (benches/core_offset.sp, extracted)

| Crossing | Figures | Result |
|---|---|---|
| tt | vos_mv 2.121 | no row |
| ff_hot_3v0 | vos_mv -0.4616 | no row |
| ss_cold_3v6 | vos_mv 4.219 | no row |
| sf | vos_mv -1.158 | no row |
| sf_cold | vos_mv -0.4922 | no row |
| sf_hot | vos_mv -2.797 | no row |
| fs | vos_mv -0.7797 | no row |
| fs_cold | vos_mv -22.04 | no row |
| fs_hot | vos_mv 5.108 | no row |
| ss_rcbcs_cold | vos_mv 3.671 | no row |
| ff_rcwcs_hot | vos_mv 0.2027 | no row |

### out_buf: out_buf (design/out_buf.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | idd_ua 333.8, shift_mv -9.536, gain_db -6.119, phase_deg -25.13, vdd_to_out_db -34.48 | no row |
| ff_hot_3v0 | idd_ua 364.3, shift_mv -44.4, gain_db -6.226, phase_deg -26.9, vdd_to_out_db -34.03 | no row |
| ss_cold_3v6 | idd_ua 305.8, shift_mv 16.98, gain_db -6.062, phase_deg -24.08, vdd_to_out_db -34.73 | no row |
| sf | idd_ua 334.9, shift_mv -72.96, gain_db -6.158, phase_deg -25.05, vdd_to_out_db -34.71 | no row |
| sf_cold | idd_ua 318, shift_mv -53.52, gain_db -6.01, phase_deg -24.44, vdd_to_out_db -34.76 | no row |
| sf_hot | idd_ua 353.1, shift_mv -100.7, gain_db -6.379, phase_deg -25.92, vdd_to_out_db -34.63 | no row |
| fs | idd_ua 332.6, shift_mv 54.27, gain_db -6.086, phase_deg -25.22, vdd_to_out_db -34.24 | no row |
| fs_cold | idd_ua 315.2, shift_mv 74.39, gain_db -5.956, phase_deg -24.62, vdd_to_out_db -34.31 | no row |
| fs_hot | idd_ua 351.6, shift_mv 25.61, gain_db -6.283, phase_deg -26.09, vdd_to_out_db -34.15 | no row |
| ss_rcbcs_cold | idd_ua 299.8, shift_mv 2.752, gain_db -6.338, phase_deg -26.6, vdd_to_out_db -34.23 | no row |
| ff_rcwcs_hot | idd_ua 369.5, shift_mv -30.29, gain_db -5.979, phase_deg -24.47, vdd_to_out_db -34.36 | no row |

### vcm_gen: vcm_gen (design/vcm_gen.sp, schematic)

| Crossing | Figures | Result |
|---|---|---|
| tt | vcm_v 1.314, supply_ua 194.8, vcm_shift_mv 1.715, settle_us 1.267 | no row |
| ff_hot_3v0 | vcm_v 1.196, supply_ua 234.7, vcm_shift_mv 1.478, settle_us 1.064 | no row |
| ss_cold_3v6 | vcm_v 1.435, supply_ua 169, vcm_shift_mv 1.995, settle_us 1.495 | no row |
| sf | vcm_v 1.314, supply_ua 193.9, vcm_shift_mv 1.709, settle_us 1.268 | no row |
| sf_cold | vcm_v 1.305, supply_ua 180, vcm_shift_mv 1.7, settle_us 1.259 | no row |
| sf_hot | vcm_v 1.329, supply_ua 213.3, vcm_shift_mv 1.734, settle_us 1.282 | no row |
| fs | vcm_v 1.314, supply_ua 195.9, vcm_shift_mv 1.722, settle_us 1.267 | no row |
| fs_cold | vcm_v 1.305, supply_ua 181.8, vcm_shift_mv 1.713, settle_us 1.258 | no row |
| fs_hot | vcm_v 1.328, supply_ua 215.7, vcm_shift_mv 1.748, settle_us 1.281 | no row |
| ss_rcbcs_cold | vcm_v 1.174, supply_ua 204.4, vcm_shift_mv 1.456, settle_us 1.054 | no row |
| ff_rcwcs_hot | vcm_v 1.462, supply_ua 191.7, vcm_shift_mv 2.046, settle_us 1.511 | no row |
