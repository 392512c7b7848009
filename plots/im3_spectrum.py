"""Two-tone output spectrum at f0"""

import math
import re
from pathlib import Path

import numpy as np

from benches.bench import response, say
from benches.im3_bench import SETTLE_S, TONE_VPP, WINDOW_S, tone_plan
from plots.figure import arguments, finish, new_figure
from plots.runs import PlotError, conditions, generator, one_folder, printed, read_table, run_script
from wimtrimfilter.measure import MeasurementError, peak, two_tone

NAME = "im3_spectrum"
SPAN_HZ = 11e6
FLOOR_DB = 100.0


def read_tones(ac_path):
    """Tone frequencies that the im3 bench placed around the f0 of its AC sweep."""
    freq, out, pin, emf = read_table(ac_path, ("frequency", "v(out)", "v(in)", "v(emf)"))
    try:
        freq, to_emf, _ = response(
            {"frequency": freq, "v(out)": out, "v(in)": pin, "v(emf)": emf}, Path(ac_path).name)
        f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
    except Exception as error:
        raise PlotError(f"{ac_path}: {error}") from None
    return f0, tone_plan(f0)


def read_trace(path):
    """Time and V(OUT) of the two-tone transient."""
    time, out = read_table(path, ("time", "v(out)"))
    if np.iscomplexobj(out):
        raise PlotError(f"{path}: v(out) is complex")
    return time, out


def spectrum(time, values, start, length):
    """Peak amplitude of every bin of a rectangular window, on the grid that spectrum_lines uses."""
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise PlotError(f"window {start:.4g} to {start + length:.4g} s is outside the trace "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = np.count_nonzero((time >= start) & (time < start + length))
    points = max(inside, 1024)
    grid = start + np.arange(points) * (length / points)
    lines = np.fft.rfft(np.interp(grid, time, values)) / points
    amplitude = 2.0 * np.abs(lines)
    amplitude[0] /= 2.0
    return np.arange(amplitude.size) / length, amplitude


def measure(time, out, f_low, f_high):
    """Spectrum of the bench's window and its two-tone lines, which must agree."""
    freq, amplitude = spectrum(time, out, SETTLE_S, WINDOW_S)
    try:
        lines = two_tone(time, out, f_low, f_high, SETTLE_S, WINDOW_S)
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    for at_hz, level in ((f_low, lines.tone_low), (f_high, lines.tone_high)):
        here = amplitude[int(round(at_hz * WINDOW_S))]
        if not math.isclose(here, level, rel_tol=1e-6):
            raise PlotError(f"the spectrum gives {here:.6g} V at {at_hz / 1e6:g} MHz, "
                            f"the two-tone analysis {level:.6g} V")
    return freq, amplitude, lines


def failure(log):
    """The reason that a command bench gave for stopping, if it did."""
    found = re.findall(r"^\S+: FAILED: (.*)$", Path(log).read_text(errors="replace"), re.MULTILINE)
    return found[-1] if found else None


def plot(freq, amplitude, f_low, f_high, lines, caption, path, software):
    figure, axes = new_figure()
    centre = (f_low + f_high) / 2
    inside = np.abs(freq - centre) <= SPAN_HZ
    level = 20 * np.log10(np.maximum(amplitude, 1e-15))
    top = float(level[inside].max())
    bottom = top - FLOOR_DB
    axes.vlines(freq[inside] / 1e6, bottom, level[inside], color="0.55", linewidth=1.0,
                label=f"V(OUT), {1 / WINDOW_S / 1e6:g} MHz bins")

    # mark the tones and third-order products
    products = (2 * f_low - f_high, 2 * f_high - f_low)
    marks = (
        ((f_low, f_high), (lines.tone_low, lines.tone_high), "tab:blue", "tone"),
        (products, (lines.product_low, lines.product_high), "tab:red", "IM3 product"),
    )
    for where, values, colour, label in marks:
        decibels = [20 * math.log10(value) for value in values]
        axes.vlines([hz / 1e6 for hz in where], bottom, decibels, color=colour, linewidth=2.0)
        axes.plot([hz / 1e6 for hz in where], decibels, "o", color=colour, markersize=4, label=label)
        for hz, decibel in zip(where, decibels):
            axes.annotate(f"{hz / 1e6:g} MHz\n{decibel:.1f} dBV", (hz / 1e6, decibel),
                          textcoords="offset points", xytext=(0, 4), ha="center", fontsize=6)
    axes.set_xlim((centre - SPAN_HZ) / 1e6, (centre + SPAN_HZ) / 1e6)
    axes.set_ylim(bottom, top + 12)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude at OUT (dBV, peak)")
    finish(figure, axes, path, software, caption)


def main():
    args = arguments(__doc__, "im3", "im3_spectrum.png")

    def work():
        folder = one_folder(args.run, "im3")
        say(NAME, f"reading {folder}")
        run = conditions(folder)
        f0, (f_low, f_high) = read_tones(folder / "im3_ac.txt")
        time, out = read_trace(folder / "im3_tran.txt")
        freq, amplitude, lines = measure(time, out, f_low, f_high)
        reached = (2e3 * lines.tone_low, 2e3 * lines.tone_high)
        say(NAME, f"f0 {f0 / 1e6:.3f} MHz, tones {reached[0]:.1f} and {reached[1]:.1f} mVpp, "
                  f"products {lines.im3_low_dbc:.1f} and {lines.im3_high_dbc:.1f} dBc")

        # the bench prints im3_dbc only when both tones reach 100 mVpp
        log = folder / "command.log"
        im3_dbc = printed(log, "im3_dbc")
        if len(im3_dbc) > 1:
            raise PlotError(f"{log}: expected at most one im3_dbc, found {len(im3_dbc)}")
        if im3_dbc:
            verdict = f"im3_dbc = {im3_dbc[0]:.1f} dBc"
        else:
            reason = failure(log)
            if reason is None:
                raise PlotError(f"{log} holds neither im3_dbc nor the bench's reason for stopping")
            verdict = f"no im3_dbc printed: {reason}"
            say(NAME, f"the bench printed no im3_dbc: {reason}")

        resizes = len(re.findall(r"^im3: resizing", log.read_text(errors="replace"), re.MULTILINE))
        source = f", after {resizes} resize of the source" if resizes == 1 else (
            f", after {resizes} resizes of the source" if resizes else "")
        caption = (f"make plots: signoff sim im3 at {run.describe()}\n"
                   f"tones at OUT reached {reached[0]:.1f} and {reached[1]:.1f} mVpp of the "
                   f"{TONE_VPP * 1e3:g} mVpp aim{source}\n"
                   f"IM3 {lines.im3_low_dbc:.1f} dBc at {(2 * f_low - f_high) / 1e6:g} MHz and "
                   f"{lines.im3_high_dbc:.1f} dBc at {(2 * f_high - f_low) / 1e6:g} MHz\n{verdict}")
        plot(freq, amplitude, f_low, f_high, lines, caption, args.png, generator(NAME))
        say(NAME, f"wrote {args.png}")

    run_script(NAME, work)


if __name__ == "__main__":
    main()
