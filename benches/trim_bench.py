"""Trimmed f0 and gain"""

from benches.bench import figure, main, say, sweep, trim
from wimtrimfilter.measure import f0_error_pct, peak

BENCH = "trim"


def run_bench(run):
    result = trim(run, BENCH)

    # measure the trimmed filter at the run's own conditions
    say(BENCH, f"measuring code {result.code} at {run.temp:g} C and {run.vdd:g} V")
    freq, to_emf, to_pin = sweep(run, "trimmed", result.code)
    f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
    gain = peak(freq, to_pin, "Vout/Vin").gain_db

    figure("code", result.code)
    figure("f0_mhz", f0 / 1e6)
    figure("f0_err_pct", f0_error_pct(f0))
    figure("gain_db", gain)


if __name__ == "__main__":
    main(BENCH, run_bench)
