"""Input-referred noise at f0"""

import math

import numpy as np

from benches.bench import (
    SWEEP, BenchError, ac_body, figure, main, read_wrdata, response, say,
    simulate, trim, vector, write_deck)
from wimtrimfilter.measure import input_noise_nv, peak

BENCH = "noise"


def log_interpolate(freq, values, at_hz):
    return float(np.interp(math.log10(at_hz), np.log10(freq), values))


def input_noise(run, code):
    """noise_nv of one code at the run's own conditions."""

    # sweep gain and output noise on one grid
    say(BENCH, f"noise of code {code} at {run.temp:g} C and {run.vdd:g} V")
    body = ac_body(code, "noise_ac", [
        f"noise v(out) vemf {SWEEP}",
        "setplot noise1",
        "wrdata noise_out.txt onoise_spectrum",
    ])
    simulate(run, write_deck(run, "noise", body))
    freq, to_emf, to_pin = response(read_wrdata(run.directory / "noise_ac.txt"), "noise_ac.txt")
    spectrum = read_wrdata(run.directory / "noise_out.txt")
    noise_freq = vector(spectrum, "frequency", "noise_out.txt")
    onoise = vector(spectrum, "onoise_spectrum", "noise_out.txt")
    if np.iscomplexobj(onoise) or np.any(onoise <= 0):
        raise BenchError("the output noise spectrum is not positive and real")

    # refer the output noise to the pin at f0
    f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
    gain = log_interpolate(freq, np.abs(to_pin), f0)
    density = log_interpolate(noise_freq, onoise, f0)
    say(BENCH, f"f0 {f0 / 1e6:.3f} MHz, output noise {density * 1e9:.2f} nV/rtHz, "
               f"|Vout/Vin| {gain:.4f}")
    return input_noise_nv(density, gain)


def run_bench(run):
    figure("noise_nv", input_noise(run, trim(run, BENCH).code))


if __name__ == "__main__":
    main(BENCH, run_bench)
