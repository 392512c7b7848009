"""Supply rejection from VDD to OUT at f0"""

import argparse
import math
import sys
from pathlib import Path

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.bench import CORNER_CONDITIONS, ROOT, fixture, local_run, read_wrdata, say, simulate, write_deck  # noqa: E402
from wimtrimfilter.measure import peak  # noqa: E402

NAME = "supply_rejection"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--extracted", help="extracted netlist of the drawn cfoa_core")
    args = parser.parse_args()
    supply, temp = CORNER_CONDITIONS[args.corner]
    run = local_run(ROOT / "build" / NAME / args.corner, args.corner, supply, temp, extracted=args.extracted)

    # signal sweep, then the same sweep with the ripple on VDD alone
    body = fixture(args.code).replace("vsupply vdd 0 {vdd}", "vsupply vdd 0 dc {vdd} ac 0")
    body = "\n".join([
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 400 20meg 300meg",
        "wrdata signal.txt v(out) v(emf) v(in) v(xdut.vcm)",
        "alter vemf acmag = 0",
        "alter vsupply acmag = 1",
        "ac dec 400 20meg 300meg",
        "wrdata ripple.txt v(out) v(xdut.vcm) v(xdut.o1)",
        ".endc",
    ])
    say(NAME, f"code {args.code} at {args.corner}")
    simulate(run, write_deck(run, NAME, body))
    signal = read_wrdata(run.directory / "signal.txt")
    ripple = read_wrdata(run.directory / "ripple.txt")
    freq = signal["frequency"]
    f0 = peak(freq, signal["v(out)"] / signal["v(emf)"]).freq_hz
    index = min(range(len(freq)), key=lambda i: abs(freq[i] - f0))

    def decibel(value):
        return 20 * math.log10(abs(value))

    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"pin_gain_at_f0_db = {decibel(signal['v(out)'][index] / signal['v(in)'][index]):.2f}")
    print(f"vdd_to_out_db = {decibel(ripple['v(out)'][index]):.2f}")
    print(f"vdd_to_vcm_db = {decibel(ripple['v(xdut.vcm)'][index]):.2f}")
    print(f"vdd_to_o1_db = {decibel(ripple['v(xdut.o1)'][index]):.2f}")


if __name__ == "__main__":
    main()
