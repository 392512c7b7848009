"""Offset histogram of each CFOA over the mismatch samples"""

import math
import re

import numpy as np

from benches.bench import say
from plots.figure import arguments, finish, new_figure
from plots.runs import (
    PlotError, bench_folders, conditions, generator, printed_once, row_samples, run_script)

NAME = "offset_histogram"
FIGURES = ("vos1_mv", "vos2_mv")
LABELS = {"vos1_mv": "U1", "vos2_mv": "U2"}
COLOURS = {"vos1_mv": "tab:blue", "vos2_mv": "tab:orange"}


def read_sample(log):
    """vos1_mv and vos2_mv printed in one sample's ngspice log."""
    return {name: printed_once(log, name) for name in FIGURES}


def read_samples(out, count):
    """Every sample's offsets in sample order, with the folders they came from."""
    numbered = []
    for folder in bench_folders(out, "offset"):
        found = re.search(r"_sample_(\d+)$", folder.name)
        if not found:
            raise PlotError(f"{folder} is not a mismatch sample; run signoff sim without --samples 0")
        numbered.append((int(found.group(1)), folder))
    numbered.sort()
    if len(numbered) != count:
        raise PlotError(f"expected {count} samples, found {len(numbered)}")
    folders = [folder for _, folder in numbered]
    samples = [read_sample(folder / "run.log") for folder in folders]
    return {name: np.array([sample[name] for sample in samples]) for name in FIGURES}, folders


def statistics(values):
    """Mean and sample standard deviation (n - 1) of a list of offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise PlotError("mean and sigma need two samples or more")
    if not np.all(np.isfinite(values)):
        raise PlotError("an offset is not finite")
    return float(values.mean()), float(values.std(ddof=1))


def plot(offsets, caption, path, software):
    figure, axes = new_figure()
    everything = np.concatenate([offsets[name] for name in FIGURES])
    edges = np.arange(math.floor(everything.min()), math.ceil(everything.max()) + 1.0, 1.0)
    if edges.size < 2:
        edges = np.array([edges[0], edges[0] + 1.0])

    # draw the two CFOAs side by side, each mean dashed
    labels = []
    for name in FIGURES:
        mean, sigma = statistics(offsets[name])
        labels.append(f"{LABELS[name]} ({name}): mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
        axes.axvline(mean, color=COLOURS[name], linestyle="--", linewidth=1.0)
    axes.hist([offsets[name] for name in FIGURES], bins=edges, rwidth=0.85,
              color=[COLOURS[name] for name in FIGURES], label=labels)
    axes.set_xlabel("Vp \u2212 Vn (mV)")
    axes.set_ylabel("samples per 1 mV bin")
    axes.yaxis.get_major_locator().set_params(integer=True)
    finish(figure, axes, path, software, caption)


def main():
    args = arguments(__doc__, "offset", "offset_histogram.png")

    def work():
        count = row_samples("offset.vos1_mv")
        say(NAME, f"reading {count} samples under {args.run}")
        offsets, folders = read_samples(args.run, count)

        # check that every sample ran at the same conditions
        runs = {folder.name: conditions(folder) for folder in folders}
        kinds = {(run.process, run.temp, run.vdd, run.view) for run in runs.values()}
        if len(kinds) != 1:
            raise PlotError(f"the samples ran at different conditions: {sorted(kinds)}")
        run = runs[folders[0].name]
        for name in FIGURES:
            mean, sigma = statistics(offsets[name])
            say(NAME, f"{name}: mean {mean:+.3f} mV, sigma {sigma:.3f} mV, "
                      f"{offsets[name].min():+.3f} to {offsets[name].max():+.3f} mV")

        caption = (f"make plots: signoff sim offset at {run.describe()}\n"
                   f"Vp \u2212 Vn of each CFOA with its offset loop, {count} fixed-seed mismatch samples "
                   "(sigma with n \u2212 1)")
        plot(offsets, caption, args.png, generator(NAME))
        say(NAME, f"wrote {args.png}")

    run_script(NAME, work)


if __name__ == "__main__":
    main()
