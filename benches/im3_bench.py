"""Two-tone IM3 at f0"""

import math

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

# Both tones must land within 5 % of 100 mVpp at OUT. The source level is
# searched by count, not by time, and a level that grows this little for a
# larger source is taken as the output's compression limit.
LEVEL_TOLERANCE = 0.05
TRIES = 5
MAX_STEP = 3.0
LEAST_SLOPE = 0.2


class LevelSearch:
    """Source amplitude of one tone, searched for a target output level."""

    def __init__(self, amplitude, target=TONE_VPP / 2):
        if not amplitude > 0:
            raise BenchError(f"a source amplitude of {amplitude!r} V cannot start the search")
        self.target = target
        self.amplitude = amplitude
        self.tried = []

    def reached(self, level):
        """Record the output level of the present amplitude; True when it is on target."""
        if not level > 0:
            raise BenchError(f"an output tone of {level!r} V cannot be searched from")
        self.tried.append((self.amplitude, level))
        return abs(level / self.target - 1) <= LEVEL_TOLERANCE

    def next_amplitude(self):
        """Secant step in log amplitude against log level, limited to MAX_STEP."""
        amplitude, level = self.tried[-1]
        if abs(level / self.target - 1) <= LEVEL_TOLERANCE:
            return self.amplitude
        slope = 1.0
        if len(self.tried) > 1:
            (old_amplitude, old_level) = self.tried[-2]
            if amplitude != old_amplitude:
                slope = math.log(level / old_level) / math.log(amplitude / old_amplitude)
        if slope < LEAST_SLOPE and level < self.target:
            raise BenchError(f"the output cannot reach {self.target * 2e3:.0f} mVpp: "
                             f"it rises by {slope:.2f} dB per dB of source at "
                             f"{level * 2e3:.1f} mVpp")
        step = (self.target / level) ** (1.0 / max(slope, LEAST_SLOPE))
        self.amplitude = amplitude * min(max(step, 1.0 / MAX_STEP), MAX_STEP)
        return self.amplitude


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

    # transient from the settled operating point, searching the source level
    searches = [LevelSearch(amplitude) for _, amplitude in tones]
    for attempt in range(1, TRIES + 1):
        tones = [(tone, search.amplitude) for (tone, _), search in zip(tones, searches)]
        lines = two_tone_run(run, result.code, tones, f_low, f_high)
        reached = (lines.tone_low, lines.tone_high)
        say(BENCH, f"try {attempt} of {TRIES}: source {tones[0][1] * 2e3:.1f} and "
                   f"{tones[1][1] * 2e3:.1f} mVpp, output {reached[0] * 2e3:.1f} and "
                   f"{reached[1] * 2e3:.1f} mVpp, products {lines.im3_low_dbc:.1f} and "
                   f"{lines.im3_high_dbc:.1f} dBc")
        on_target = [search.reached(level) for search, level in zip(searches, reached)]
        if all(on_target):
            break
        if attempt == TRIES:
            raise BenchError(f"after {TRIES} tries the output tones are {reached[0] * 2e3:.1f} "
                             f"and {reached[1] * 2e3:.1f} mVpp, outside 100 mVpp "
                             f"+/- {LEVEL_TOLERANCE * 100:g} %")
        for search in searches:
            search.next_amplitude()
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
