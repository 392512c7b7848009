"""Input-referred noise density around f0"""

import math
from pathlib import Path

import numpy as np

from benches.bench import response, say
from benches.noise_bench import log_interpolate
from plots.figure import arguments, finish, new_figure
from plots.runs import (
    PlotError, conditions, generator, one_folder, printed_once, read_table, run_script)
from wimtrimfilter.measure import MeasurementError, input_noise_nv, peak

NAME = "noise_density"
BAND_HZ = (40e6, 120e6)


def read_noise(ac_path, noise_path):
    """Frequency, input-referred density (V/rtHz), f0 and the density at f0.

    The density is onoise / |Vout/Vin|, with the gain interpolated on log f onto
    the noise grid, and the figure at f0 is taken as the noise bench takes it.
    """
    ac_freq, out, pin, emf = read_table(ac_path, ("frequency", "v(out)", "v(in)", "v(emf)"))
    noise_freq, onoise = read_table(noise_path, ("frequency", "onoise_spectrum"))
    try:
        freq, to_emf, to_pin = response(
            {"frequency": ac_freq, "v(out)": out, "v(in)": pin, "v(emf)": emf}, Path(ac_path).name)
        f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
    except Exception as error:
        raise PlotError(f"{ac_path}: {error}") from None
    if np.iscomplexobj(onoise) or np.any(onoise <= 0):
        raise PlotError(f"{noise_path}: the output noise spectrum is not positive and real")
    if noise_freq[0] < freq[0] or noise_freq[-1] > freq[-1]:
        raise PlotError(f"{noise_path} reaches outside the AC sweep of {ac_path}")

    # refer the output noise to the input pin
    gain = np.interp(np.log10(noise_freq), np.log10(freq), np.abs(to_pin))
    density = onoise / gain
    try:
        at_f0 = input_noise_nv(log_interpolate(noise_freq, onoise, f0),
                               log_interpolate(freq, np.abs(to_pin), f0)) * 1e-9
    except MeasurementError as error:
        raise PlotError(f"{noise_path}: {error}") from None
    return noise_freq, density, f0, at_f0


def plot(freq, density, f0, noise_nv, caption, path, software):
    figure, axes = new_figure()
    inside = (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1])
    axes.plot(freq[inside] / 1e6, density[inside] * 1e9, color="tab:blue",
              label="onoise / |V(OUT)/V(IN)|")

    # mark f0 and the bench's figure
    axes.axvline(f0 / 1e6, color="black", linestyle=":", linewidth=0.8)
    axes.plot([f0 / 1e6], [noise_nv], "o", color="tab:red", markersize=5,
              label=f"noise_nv {noise_nv:.1f} nV/\u221aHz at f0 {f0 / 1e6:.2f} MHz")
    axes.text(f0 / 1e6, 0.02, " f0", transform=axes.get_xaxis_transform(), fontsize=7)
    axes.set_xlim(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6)
    axes.set_ylim(0, 1.1 * float(np.max(density[inside])) * 1e9)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise at IN (nV/\u221aHz)")
    finish(figure, axes, path, software, caption)


def main():
    args = arguments(__doc__, "noise", "noise_density.png")

    def work():
        folder = one_folder(args.run, "noise")
        say(NAME, f"reading {folder}")
        run = conditions(folder)
        noise_nv = printed_once(folder / "command.log", "noise_nv")
        freq, density, f0, at_f0 = read_noise(folder / "noise_ac.txt", folder / "noise_out.txt")

        # check the curve against the bench's figure at f0
        if not math.isclose(at_f0 * 1e9, noise_nv, rel_tol=1e-4):
            raise PlotError(f"the spectra give {at_f0 * 1e9:.4g} nV/rtHz at f0, "
                            f"the bench printed {noise_nv:.6g}")
        say(NAME, f"f0 {f0 / 1e6:.3f} MHz, noise_nv {noise_nv:.4g} nV/rtHz, "
                  f"{run.describe()}")

        caption = (f"make plots: signoff sim noise at {run.describe()}\n"
                   f"input-referred noise at f0 {f0 / 1e6:.2f} MHz: noise_nv = {noise_nv:.1f} nV/\u221aHz")
        plot(freq, density, f0, noise_nv, caption, args.png, generator(NAME))
        say(NAME, f"wrote {args.png}")

    run_script(NAME, work)


if __name__ == "__main__":
    main()
