"""f0 and peak gain against the driver's impedance"""

import argparse
import sys
from pathlib import Path

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.bench import CORNER_CONDITIONS, ROOT, fixture, local_run, read_wrdata, say, simulate, write_deck  # noqa: E402
from wimtrimfilter.measure import peak  # noqa: E402

NAME = "driver_impedance"
SOURCES_OHM = (50, 100, 200, 500, 1000)
NOMINAL_OHM = 200


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNER_CONDITIONS))
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--extracted", help="extracted netlist of the drawn cfoa_core")
    args = parser.parse_args()
    supply, temp = CORNER_CONDITIONS[args.corner]
    run = local_run(ROOT / "build" / NAME / args.corner, args.corner, supply, temp, extracted=args.extracted)

    # one sweep for each driver resistance
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for ohms in SOURCES_OHM:
        control += [f"alter rsource = {ohms}", "ac dec 400 20meg 300meg",
                    f"wrdata source_{ohms}.txt v(out) v(in) v(emf)"]
    body = "\n".join([fixture(args.code)] + control + [".endc"])
    say(NAME, f"code {args.code} at {args.corner}, sources {', '.join(map(str, SOURCES_OHM))} ohm")
    simulate(run, write_deck(run, NAME, body))

    # f0 at OUT from the EMF, and the peak gain from the pin
    results = {}
    for ohms in SOURCES_OHM:
        trace = read_wrdata(run.directory / f"source_{ohms}.txt")
        freq = trace["frequency"]
        to_emf = peak(freq, trace["v(out)"] / trace["v(emf)"], "Vout/Vemf")
        from_pin = peak(freq, trace["v(out)"] / trace["v(in)"], "Vout/Vin")
        results[ohms] = (to_emf.freq_hz, from_pin.gain_db)
    f0_nominal = results[NOMINAL_OHM][0]
    for ohms, (f0, gain_db) in results.items():
        print(f"source {ohms} ohm: f0_mhz = {f0 / 1e6:.3f}, shift_pct = {100 * (f0 / f0_nominal - 1):+.2f}, "
              f"pin_peak_db = {gain_db:+.2f}")


if __name__ == "__main__":
    main()
