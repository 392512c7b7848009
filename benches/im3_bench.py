"""Two-tone IM3 at f0"""

from benches.bench import (
    BenchError, figure, fixture, main, read_wrdata, say, simulate, sweep, trim,
    vector, write_deck)
from wimtrimfilter.measure import peak, two_tone, value_at

BENCH = "im3"
SPACING_HZ = 1e6
TONE_VPP = 0.1
WINDOW_S = 2e-6
SETTLE_S = 0.4e-6
STEP_S = 0.2e-9

# A tone further than this from 100 mVpp at OUT resizes the source, at most once
LEVEL_TOLERANCE = 0.05
RESIZES = 1


def tone_plan(f0_hz):
    """Tones at f0 +/- 1 MHz, with the centre moved onto a bin of the window.

    Bins of a 2 us window are 0.5 MHz apart, so the centre moves by at most
    0.25 MHz, which is under 2 % of the filter's bandwidth.
    """
    bin_hz = 1.0 / WINDOW_S
    centre = round(f0_hz / bin_hz) * bin_hz
    return centre - SPACING_HZ, centre + SPACING_HZ


def run_bench(run):
    result = trim(run, BENCH)

    # size each tone for 100 mVpp at the output
    say(BENCH, f"sizing tones for code {result.code} at {run.temp:g} C and {run.vdd:g} V")
    freq, to_emf, _ = sweep(run, "im3_ac", result.code)
    f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
    f_low, f_high = tone_plan(f0)
    tones = [(tone, TONE_VPP / 2 / value_at(freq, to_emf, tone, "Vout/Vemf"))
             for tone in (f_low, f_high)]
    say(BENCH, f"f0 {f0 / 1e6:.3f} MHz, tones {f_low / 1e6:.1f} and {f_high / 1e6:.1f} MHz, "
               f"source {tones[0][1] * 2e3:.1f} and {tones[1][1] * 2e3:.1f} mVpp")

    # transient from the settled operating point; resize once if the tones miss 100 mVpp
    for attempt in range(1 + RESIZES):
        lines = two_tone_run(run, result.code, tones, f_low, f_high)
        reached = (lines.tone_low * 2, lines.tone_high * 2)
        say(BENCH, f"output tones {reached[0] * 1e3:.1f} and {reached[1] * 1e3:.1f} mVpp, "
                   f"products {lines.im3_low_dbc:.1f} and {lines.im3_high_dbc:.1f} dBc")
        if all(abs(level / TONE_VPP - 1) <= LEVEL_TOLERANCE for level in reached):
            break
        if attempt == RESIZES:
            raise BenchError("the output tones stay outside 100 mVpp "
                             f"+/- {LEVEL_TOLERANCE * 100:g} %")
        tones = [(tone, amplitude * TONE_VPP / level)
                 for (tone, amplitude), level in zip(tones, reached)]
        say(BENCH, "resizing the source tones from the levels reached")
    figure("im3_dbc", lines.im3_dbc)


def two_tone_run(run, code, tones, f_low, f_high):
    """Two-tone transient, resampled onto a uniform grid, and its lines."""
    stop = SETTLE_S + WINDOW_S
    body = "\n".join([
        fixture(code, tones),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        "linearize v(out)",
        "wrdata im3_tran.txt v(out)",
        ".endc",
    ])
    say(BENCH, f"transient to {stop * 1e6:g} us with a {STEP_S * 1e9:g} ns step")
    simulate(run, write_deck(run, "im3", body))
    trace = read_wrdata(run.directory / "im3_tran.txt")
    time = vector(trace, "time", "im3_tran.txt")
    out = vector(trace, "v(out)", "im3_tran.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {time[-1]:.4g} s")
    return two_tone(time, out, f_low, f_high, SETTLE_S, WINDOW_S)


if __name__ == "__main__":
    main(BENCH, run_bench)
