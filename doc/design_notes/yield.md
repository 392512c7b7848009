# Trim yield

The trim yield run puts the production trim through the kit's process spread. Each sample is one global statistical draw of the kit. Its f0 at code 8 is taken at 27 °C and 3.3 V, the production procedure (`choose_code` with the designed ratio table) picks the code, and the trimmed part is then held at −20 and 85 °C, each at 3.0 and 3.6 V. A sample is within when its f0 stays within 5 % of 70 MHz at all four conditions, which is the limit of the row f0_after_trim applied to one part. The share of such samples is a planning figure and not a sign-off judgement, because signoff judges the row itself at its corners.

The 500 samples run on the system model (see the note "System model"). The first 20 samples are then run on the transistor filter with the same seeds and compared with the model sample by sample.

## Commands

| Command | What it does |
|---|---|
| `make yield` | seeds 1 to 500 on the model, four ngspice runs at a time, with seeds 1 and 2 run once more the plain way as a check. It writes `build/yield/samples.csv`, `check.csv` and `summary.md` (about 140 minutes). |
| `make yield-transistors` | seeds 1 to 20 on the transistor filter with the extracted core, compared with the model's table. It writes `build/yield/transistors.csv` and `transistors.md` (a few minutes), and runs `make yield` first only when `build/yield/samples.csv` is missing. |
| `python3 design/trim_yield.py --refit` | fits the model again on the stored block vectors after a change to the block fits, and simulates again only the samples that failed or whose code moves |
| `python3 design/trim_yield.py --report-only` | writes `summary.md` again from the tables |

Both scripts (`design/trim_yield.py`, `design/trim_yield_transistors.py`) take `--samples N`, `--first-seed N` and `--jobs N` (at most 4), and `--help` lists the rest. You can give the targets your own counts, for example `make yield YIELD_FLAGS="--samples 40 --jobs 2"`. Each sample runs in its own folder (`build/yield/model/seed0001` and on, `build/yield/check/…`, `build/yield/transistors/…`), which holds its decks, the ngspice logs and `sample.log`, so no two workers share a folder. Both targets run outside CI, since they take longer than a CI run allows.

## A sample

Every deck of a sample includes the same kit header. It loads the kit's global statistical sections (`mos_tt_stat` of cornerMOShv.lib, `res_typ_stat` of cornerRES.lib and `cap_typ_stat` of cornerCAP.lib) and carries `.option seed=N`, where N is the sample's seed. ngspice draws the `gauss()` values of those sections while it reads the deck, so the seed must be a deck option. A `set rndseed=N` in .spiceinit does not reach that draw, and the values then change from run to run. The header also prints four drawn parameters (`sg13g2_hv_nmos_mueo`, `sg13g2_hv_pmos_dphibo`, `rsh_rppd` and `cap_carea`) before any analysis, and a sample whose decks print different values fails.

On the model a sample takes three steps:

1. The blocks (`benches/blocks.py`) run at code 8 at 27 °C and 3.3 V, with their noise runs left out (`run_blocks(..., noise=False)`). The model is fitted and its f0 refitted at its own f0, as the model bench does.
2. `choose_code(f0, load_ratio_table())` gives the code and the predicted residual.
3. The blocks run at the chosen code at the four conditions, and the model gives f0 and the peak gain at each.

On the transistor filter a sample is trimmed as the trim bench trims it. An AC sweep at code 8 at 27 °C and 3.3 V gives the mid-code f0, `choose_code` gives the code, and one AC sweep at that code follows at each condition, each in its own deck with the options of signoff's `[spice]` section.

A sample is recorded as within, outside or failed. Failed means that a simulation, a fit or the trim procedure raised an error, and such a sample stays in the table with its reason and counts against the share. A model sample whose simulation failed is run once more without nodesets and KLU before it is recorded as failed. A transistor sample is not retried.

| Column of samples.csv | Meaning |
|---|---|
| seed, status, reason, attempts | the sample, within, outside or failed, the error that failed it, the runs it took |
| mid_f0_mhz, code, residual_pct | f0 at code 8 at 27 °C and 3.3 V, the chosen code, and the predicted residual from 70 MHz |
| f0_mhz_*, f0_err_pct_*, gain_db_* | f0, its error from 70 MHz (`f0_error_pct`) and the peak gain from the IN pin at cold_3v0, cold_3v6, hot_3v0 and hot_3v6 (−20 or 85 °C, 3.0 or 3.6 V) |
| worst_err_pct | the largest of the four errors |
| stat_* | the four drawn parameters that the decks printed |
| folder | the sample's run folder |

`transistors.csv` and `check.csv` have the same columns.

## Results on the model

`make yield` (`python3 design/trim_yield.py --samples 500 --first-seed 1 --jobs 4 --check 2`), started 2026-12-24 04:07 UTC, 137.5 minutes on four processes. The model was then fitted again on the stored block vectors by `python3 design/trim_yield.py --refit` at 06:26 UTC, after the rz test's light load was taken out of the fit of ao. 15 samples changed code in that refit and were simulated again, and the other 485 and both checks were refitted. No sample failed or needed a second attempt.

| Samples | Within | Outside | Failed | Share within |
|---|---|---|---|---|
| 500 | 490 | 10 | 0 | 98.0 % |

| Worst f0 error of a sample | % |
|---|---|
| median | 3.45 |
| 90th percentile | 4.54 |
| 99th percentile | 5.22 |
| maximum | 5.77 |

| Worst f0 error | Samples |
|---|---|
| 2 to 3 % | 97 |
| 3 to 4 % | 274 |
| 4 to 5 % | 119 |
| above 5 % | 10 |

The mid-code f0 spreads from 61.8 to 79.9 MHz, and the trim uses codes 4 to 13:

| Code | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|
| Samples | 4 | 5 | 43 | 92 | 153 | 130 | 53 | 15 | 4 | 1 |

The worst condition is 85 °C and 3.0 V for 332 samples and 85 °C and 3.6 V for 123. The ten samples outside fall into two groups. Six were trimmed to within 0.5 % of 70 MHz rather than to the 71.0 MHz aim, because their mid-code f0 fell between two codes, and then dropped by more than 5 % at 85 °C and 3.0 V (65.96 to 66.49 MHz). Four landed 1.8 to 2.9 % above 70 MHz for the same reason and rose to 73.5 to 73.7 MHz at 85 °C and 3.6 V. A step of about 3 % leaves up to 1.5 % of residual on either side of the aim. From the predicted f0, f0 then moves by −2.8 to −6.1 % at 85 °C and 3.0 V (−4.6 % on average) and by −0.7 to +3.2 % at 85 °C and 3.6 V, spans that include the error of the ratio table's prediction for the sample. The residual and the drift together just overfill the ±5 % window.

| Peak gain over 500 samples and four conditions | dB |
|---|---|
| minimum | −4.36 |
| maximum | +7.43 |
| mean | −0.80 |
| sigma | 1.75 |

490 of the 500 samples leave the peak_gain window of ±1.5 dB at one condition or more. The model's gain is a planning figure, and on the 20 transistor samples it reads 3.1 dB lower to 1.9 dB higher than the transistors (1.2 dB lower on average), so the spread above says more than its centre.

## Model against transistors

`make yield-transistors` (`python3 design/trim_yield_transistors.py --samples 20 --first-seed 1 --jobs 4`), started 2026-12-24 06:32 UTC, 2.3 minutes, against the refitted model table. Every sample's filter decks printed the same drawn parameters as its block decks, and the model and the transistors chose the same code for all 20 samples. All 20 are within on the transistors, as on the model, with a largest worst error of 4.84 % against the model's 4.64 %.

Each condition gives f0 of the model and of the transistors in MHz, with the model's difference:

| Seed | Code, model / transistors | −20 °C, 3.0 V | −20 °C, 3.6 V | 85 °C, 3.0 V | 85 °C, 3.6 V | Worst error, model / transistors |
|---|---|---|---|---|---|---|
| 1 | 10 / 10 | 68.39 / 68.16 (+0.34 %) | 69.78 / 69.60 (+0.25 %) | 67.20 / 66.81 (+0.58 %) | 70.64 / 70.33 (+0.44 %) | 4.00 / 4.55 % |
| 2 | 9 / 9 | 69.18 / 68.97 (+0.31 %) | 71.28 / 71.02 (+0.37 %) | 67.37 / 67.45 (−0.12 %) | 71.46 / 71.15 (+0.44 %) | 3.76 / 3.65 % |
| 3 | 8 / 8 | 70.06 / 69.98 (+0.11 %) | 71.92 / 71.82 (+0.14 %) | 68.14 / 68.26 (−0.17 %) | 71.85 / 71.77 (+0.11 %) | 2.74 / 2.59 % |
| 4 | 8 / 8 | 69.71 / 69.62 (+0.14 %) | 71.77 / 71.66 (+0.15 %) | 67.67 / 67.79 (−0.18 %) | 71.55 / 71.43 (+0.17 %) | 3.33 / 3.15 % |
| 5 | 6 / 6 | 69.70 / 69.27 (+0.61 %) | 71.08 / 70.63 (+0.65 %) | 68.39 / 68.02 (+0.53 %) | 71.91 / 71.41 (+0.70 %) | 2.73 / 2.82 % |
| 6 | 7 / 7 | 70.57 / 69.46 (+1.60 %) | 71.78 / 70.84 (+1.32 %) | 68.38 / 66.67 (+2.56 %) | 71.41 / 70.16 (+1.78 %) | 2.54 / 4.75 % |
| 7 | 7 / 7 | 70.10 / 69.40 (+1.00 %) | 71.82 / 71.03 (+1.11 %) | 68.59 / 68.26 (+0.49 %) | 72.22 / 71.48 (+1.03 %) | 3.17 / 2.48 % |
| 8 | 7 / 7 | 69.59 / 68.88 (+1.03 %) | 71.16 / 70.40 (+1.08 %) | 68.68 / 67.43 (+1.85 %) | 71.86 / 70.85 (+1.42 %) | 2.65 / 3.67 % |
| 9 | 7 / 7 | 70.63 / 69.58 (+1.52 %) | 71.86 / 70.99 (+1.24 %) | 68.25 / 66.65 (+2.39 %) | 71.43 / 70.26 (+1.66 %) | 2.66 / 4.78 % |
| 10 | 6 / 6 | 69.38 / 69.00 (+0.56 %) | 71.07 / 70.66 (+0.58 %) | 67.28 / 67.08 (+0.30 %) | 70.83 / 70.46 (+0.53 %) | 3.88 / 4.17 % |
| 11 | 10 / 10 | 68.77 / 68.67 (+0.15 %) | 70.59 / 70.24 (+0.50 %) | 67.60 / 67.89 (−0.43 %) | 71.61 / 71.37 (+0.33 %) | 3.43 / 3.01 % |
| 12 | 7 / 7 | 69.79 / 69.07 (+1.04 %) | 71.32 / 70.65 (+0.95 %) | 67.85 / 67.13 (+1.07 %) | 71.28 / 70.56 (+1.02 %) | 3.06 / 4.09 % |
| 13 | 9 / 9 | 70.35 / 70.07 (+0.40 %) | 72.16 / 71.92 (+0.34 %) | 68.65 / 68.54 (+0.16 %) | 72.30 / 72.08 (+0.32 %) | 3.29 / 2.97 % |
| 14 | 9 / 9 | 69.99 / 69.68 (+0.45 %) | 71.82 / 71.56 (+0.36 %) | 67.65 / 67.45 (+0.31 %) | 71.34 / 71.10 (+0.33 %) | 3.35 / 3.65 % |
| 15 | 7 / 7 | 70.27 / 69.56 (+1.02 %) | 71.90 / 71.23 (+0.94 %) | 68.12 / 67.56 (+0.83 %) | 71.64 / 70.98 (+0.92 %) | 2.71 / 3.49 % |
| 16 | 9 / 9 | 69.20 / 68.84 (+0.52 %) | 71.52 / 71.21 (+0.44 %) | 66.75 / 66.61 (+0.21 %) | 71.04 / 70.66 (+0.54 %) | 4.64 / 4.84 % |
| 17 | 10 / 10 | 68.95 / 68.85 (+0.14 %) | 70.77 / 70.54 (+0.33 %) | 67.66 / 67.87 (−0.31 %) | 71.67 / 71.49 (+0.26 %) | 3.34 / 3.05 % |
| 18 | 9 / 9 | 69.82 / 69.55 (+0.40 %) | 71.49 / 71.07 (+0.59 %) | 68.41 / 68.45 (−0.06 %) | 72.33 / 71.98 (+0.48 %) | 3.33 / 2.83 % |
| 19 | 9 / 9 | 69.53 / 69.24 (+0.42 %) | 71.08 / 70.83 (+0.36 %) | 68.06 / 67.82 (+0.36 %) | 71.64 / 71.34 (+0.42 %) | 2.76 / 3.12 % |
| 20 | 9 / 9 | 69.57 / 69.37 (+0.29 %) | 71.70 / 71.31 (+0.55 %) | 67.95 / 68.14 (−0.27 %) | 72.14 / 71.74 (+0.56 %) | 3.06 / 2.66 % |

Over the 80 conditions the model reads 0.60 % high on average and 2.56 % high at most. It agrees within 0.7 % at codes 6 and 8 to 10, but at code 7 it reads 0.5 to 2.6 % high, most at 85 °C and 3.0 V, so that seeds 6, 8, 9 and 12 lose 1 to 2.2 points of margin on the transistors that the model does not show. Read the model's 98.0 % as an upper estimate. Its mid-code f0 reads −0.1 to +1.1 % against the transistors.

## How the model run is kept short

The block deck holds four cores, two bias cells, two buffers and six copies of the passive network, about 17 300 equations. Its operating point fails the direct Newton solution and takes about 600 iterations of dynamic gmin stepping. The block control solves it four times (once, then after each of three passes that move the held Z sources), and the AC sweep solves it a fifth time. Run the plain way, with a deck of its own for each condition, a sample took 219 and 255 s in the check below, about eight hours for 500 samples on four processes. The run therefore takes these shortcuts:

- The three noise runs are left out, since f0 and gain do not need them.
- Every operating point is solved with KLU and starts from nodesets of the nominal blocks (mos_tt, res_typ, cap_typ) at code 8, and then converges in about 16 iterations. Only the named nets of the cores, bias cells and buffers are set (about 250). The passive copies need none, and the full set of about 2 500 nets slowed each forced iteration so much that it took longer than gmin stepping. The trim run takes its nodesets at 27 °C and 3.3 V, and the run over the conditions takes them at 27 °C and 3.0 V, because those at 3.3 V sent −20 °C and 3.0 V back to gmin stepping.
- The four conditions run in one deck. The control of `run_blocks` is repeated for each condition after `option temp`, an `alter` of the supply and of the trim pins at VDD, and a reset of every source that the control moves (the held Z sources) to its deck value, so each condition starts as a run of its own would.

A sample then took 65 s on average on one of four processes. A transistor sample took 26 s on average, because each of its five AC sweeps needs one operating point of a circuit with two cores and one passive network. On this circuit a model sample therefore costs more than a transistor sample.

## Checks behind the run

| Check | Run | Result |
|---|---|---|
| The seed repeats the draw | a small deck with the three statistical sections, printing `sg13g2_hv_nmos_mueo` and `rsh_rppd`, run several times with each way of seeding (2026-12-24, ngspice-45) | With `set rndseed=5` in .spiceinit, two runs gave mueo 1.111574 and 1.081118. With `.option seed=5` both gave 1.073211 and 256.5232 Ω, and seed 6 gave 1.133966 and 236.7309 Ω. With the option the values also survive `alterparam` and `reset`. |
| Different seeds draw differently | `make yield` | 500 different values of each of the four printed parameters |
| One deck over the conditions, nodesets and KLU against the plain way | `make yield` with `--check 2`, refitted | seeds 1 and 2 moved by at most 0.0005 % in f0 and 0.0003 dB in gain, with the same codes and the same drawn parameters |
| The block deck and the filter deck draw alike | `make yield-transistors` | the same four printed parameters for all 20 seeds |
| Fewer AC points in the block band | `python3 design/trim_yield.py --samples 4 --first-seed 1 --jobs 4 --band 'lin 17 40meg 120meg' --output build/yield/band17`, 2026-12-24 06:34 UTC | against the 33 points of `blocks.BAND`, f0 moved by at most 0.0025 % and the gain by at most 0.01 dB on seeds 1 to 4, but the samples took no less time (67 to 73 s against 59 to 63 s in the main run), since the operating points take the time. The run keeps the band of the blocks. |

## What is left out

Mismatch is left out, in both runs. The kit's mismatch sections do load together with the statistical ones, but only in one order. With the mismatch sections first, ngspice keeps their device subcircuits (it ignores the later definitions with a warning) and the statistical sections' `.param` values win, so the global draw stays as it was and every instance gets its own mismatch. Two identical sg13_hv_nmos devices (2/0.45 µm, seed 11) then gave 61.33 and 64.42 µA where the statistical sections alone gave 63.32 µA for both, with the same mueo of 1.135026 in both runs, and two identical rppd resistors behaved the same way. In the other order the mismatch sections' nominal values overwrite the draw and their subcircuits are ignored, which leaves a plain typical corner. The combination fails on the model for another reason. Mismatch is drawn for each instance, so the four test fixtures of one core in the block deck would be four different cores, and the six copies of the passive network six different networks. The fitted model would then describe no real part, and the filter's U1 and U2 would again be two other cores. The global spread is kept and the cores' mismatch is not in these figures. The offset rows hold the mismatch samples of the offset loop.

The noise runs of the blocks are left out, as above, so the model's noise is not part of the sample table. Supply and temperature are held at the four corners of the operating range only, not swept between them.
