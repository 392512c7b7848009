"""Offset settling of each CFOA after the supply ramp"""


import numpy as np

from benches.bench import say
from benches.startup_post import TOLERANCE_V
from plots.figure import arguments, finish, new_figure, save_png
from plots.runs import PlotError, conditions, generator, one_folder, printed, read_table, run_script

NAME = "startup_settling"
TRACES = ("vos1", "vos2")
LABELS = {"vos1": "U1", "vos2": "U2"}
COLOURS = {"vos1": "tab:blue", "vos2": "tab:orange"}
ZOOM_V = 5e-3


def read_startup(trace_path, post_log):
    """Time and offsets (V) of the startup deck, and the settle_us that its post script printed.

    The post script prints one settle_us for each CFOA, U1 first.
    """
    time, *offsets = read_table(trace_path, ("time", *TRACES))
    settle_us = printed(post_log, "settle_us")
    if len(settle_us) != len(TRACES):
        raise PlotError(f"{post_log}: expected {len(TRACES)} settle_us, found {len(settle_us)}")
    return time, dict(zip(TRACES, offsets)), dict(zip(TRACES, settle_us))


def plot(time, offsets, settle_us, caption, path, software):
    figure, (whole, zoom) = new_figure(2, sharex=True, height_ratios=(1, 1.4))
    for name in TRACES:
        label = f"{LABELS[name]} ({name})"
        final = offsets[name][-1]
        whole.plot(time * 1e6, offsets[name] * 1e3, color=COLOURS[name], linewidth=1.0, label=label)
        zoom.plot(time * 1e6, offsets[name] * 1e3, color=COLOURS[name], linewidth=1.0)

        # mark the band around the final value and the settle time
        for edge in (final - TOLERANCE_V, final + TOLERANCE_V):
            zoom.axhline(edge * 1e3, color=COLOURS[name], linestyle=":", linewidth=1.0)
        for axes in (whole, zoom):
            axes.axvline(settle_us[name], color=COLOURS[name], linestyle="--", linewidth=0.9)
        zoom.plot([], [], color=COLOURS[name], linestyle="--", linewidth=0.9,
                  label=f"{LABELS[name]} settle_us {settle_us[name]:.2f} \u00b5s, "
                        f"final {final * 1e3:+.2f} mV \u00b1 {TOLERANCE_V * 1e3:g} mV")

    # zoom on the final values
    finals = np.array([offsets[name][-1] for name in TRACES]) * 1e3
    zoom.set_ylim(finals.min() - ZOOM_V * 1e3, finals.max() + ZOOM_V * 1e3)
    whole.set_ylabel("Vp \u2212 Vn (mV)", fontsize=8)
    zoom.set_ylabel("zoom (mV)", fontsize=8)
    zoom.set_xlabel("time from the start of the supply ramp (\u00b5s)")
    zoom.set_xlim(0, time[-1] * 1e6)
    for axes in (whole, zoom):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    whole.legend(fontsize=7, loc="upper right")
    zoom.legend(fontsize=7, loc="lower right")
    whole.set_title(caption, fontsize=8)
    figure.tight_layout()

    # store as a small palette PNG
    save_png(figure, path, software, caption)


def main():
    args = arguments(__doc__, "startup", "startup_settling.png")

    def work():
        folder = one_folder(args.run, "startup")
        say(NAME, f"reading {folder}")
        run = conditions(folder)
        time, offsets, settle_us = read_startup(folder / "startup.txt", folder / "post.log")
        for name in TRACES:
            say(NAME, f"{name}: final {offsets[name][-1] * 1e3:+.3f} mV, "
                      f"settle_us {settle_us[name]:.4g}")

        caption = (f"make plots: signoff sim startup at {run.describe()}\n"
                   f"offset of each CFOA after a 0.2 \u00b5s supply ramp, "
                   f"settled within \u00b1{TOLERANCE_V * 1e3:g} mV of its final value")
        plot(time, offsets, settle_us, caption, args.png, generator(NAME))
        say(NAME, f"wrote {args.png}")

    run_script(NAME, work)


if __name__ == "__main__":
    main()
