"""Trimmed f0 and gain"""

from benches.bench import figure, main, say, sweep, trim
from wimtrimfilter.measure import f0_error_pct, peak

BENCH = "trim"


def trimmed_figures(run, bench, coupled=False):
    """Trim at 27 C and 3.3 V, then measure at the run's own conditions."""
    result = trim(run, bench, coupled)
    say(bench, f"measuring code {result.code} at {run.temp:g} C and {run.vdd:g} V")
    freq, to_emf, to_pin = sweep(run, "trimmed", result.code, coupled=coupled)
    f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
    gain = peak(freq, to_pin, "Vout/Vin").gain_db

    figure("code", result.code)
    figure("f0_mhz", f0 / 1e6)
    figure("f0_err_pct", f0_error_pct(f0))
    figure("gain_db", gain)


def run_bench(run):
    trimmed_figures(run, BENCH)


if __name__ == "__main__":
    main(BENCH, run_bench)
