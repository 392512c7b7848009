"""Typical-corner run of the trimmed filter"""

import argparse
import sys
from pathlib import Path

from benches.bench import (
    ROOT, figure, fixture, local_run, read_wrdata, say, simulate,
    sweep_codes, trim, vector, write_deck)
from wimtrimfilter.measure import f0_error_pct, half_power_q, peak
from benches.noise_bench import input_noise
from plots.response_codes import plot_codes

NAME = "run"
PLOT = ROOT / "doc" / "response_codes.png"


def supply_power_mw(run, code):
    """Average supply power over the second microsecond of an idle transient."""
    body = "\n".join([
        fixture(code),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1n 2u",
        "let supply_power = -v(vdd) * i(vsupply)",
        "meas tran power_average avg supply_power from=1u to=2u",
        "let power_mw = 1000 * power_average",
        "wrdata run_power.txt power_mw",
        ".endc",
    ])
    simulate(run, write_deck(run, "run_power", body))
    return float(vector(read_wrdata(run.directory / "run_power.txt"), "power_mw")[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path,
                        help="extracted netlist of the drawn cfoa_core, simulated in place of its schematic")
    args = parser.parse_args()
    view = "extracted core" if args.extracted else "schematic core"
    try:
        run = local_run(ROOT / "build" / "run", "tt", 3.3, 27.0, extracted=args.extracted)
        result = trim(run, NAME)

        # sweep every code, for the plot and the trimmed figures
        say(NAME, "sweeping all 16 codes")
        responses = sweep_codes(run, "codes", list(range(16)))
        freq, to_emf, to_pin = responses[result.code]
        f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
        gain = peak(freq, to_pin, "Vout/Vin").gain_db
        quality = half_power_q(freq, to_emf, "Vout/Vemf")

        noise = input_noise(run, result.code)
        say(NAME, "supply power from a transient")
        power = supply_power_mw(run, result.code)

        # write the plot
        caption = f"make run at tt, 27 C, 3.3 V, {view}: every code, trimmed code {result.code} bold"
        plot_codes(responses, result.code, PLOT, caption)
        say(NAME, f"wrote {PLOT.relative_to(ROOT)}")
    except Exception as error:
        print(f"{NAME}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    for name, value in (("code", result.code), ("f0_mhz", f0 / 1e6),
                        ("f0_err_pct", f0_error_pct(f0)), ("gain_db", gain), ("q", quality),
                        ("noise_nv", noise), ("power_mw", power)):
        figure(name, value)


if __name__ == "__main__":
    main()
