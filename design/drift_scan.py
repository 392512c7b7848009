"""f0 drift over supply and temperature at one code"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.bench import local_run, sweep  # noqa: E402
from wimtrimfilter.measure import peak  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONDITIONS = ((27.0, 3.3), (-20.0, 3.0), (-20.0, 3.6), (85.0, 3.0), (85.0, 3.6))


def one_condition(job):
    corner, code, extracted, (temp, vdd) = job
    directory = ROOT / "build" / "drift_scan" / f"{corner}_code{code}_{temp:g}C_{vdd:g}V"
    run = local_run(directory, corner, vdd, temp, extracted=extracted)
    freq, to_emf, to_pin = sweep(run, "drift", code)
    top = peak(freq, to_emf, "Vout/Vemf")
    at_peak = to_pin[int(np.argmax(np.abs(to_emf)))]
    return temp, vdd, top.freq_hz, 20 * np.log10(abs(at_peak))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss_cold or ff_hot")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--extracted", help="extracted netlist of the drawn cfoa_core")
    parser.add_argument("--jobs", type=int, default=3, help="conditions run at once, one ngspice thread each")
    args = parser.parse_args()

    # run the conditions side by side, one ngspice thread each
    print(f"drift_scan: code {args.code} at {args.corner}, "
          f"{'extracted' if args.extracted else 'schematic'} core", flush=True)
    jobs = [(args.corner, args.code, args.extracted, condition) for condition in CONDITIONS]
    with ProcessPoolExecutor(min(args.jobs, len(jobs))) as pool:
        results = list(pool.map(one_condition, jobs))

    # report against the trim point
    reference = results[0][2]
    for temp, vdd, f0_hz, gain_db in results:
        print(f"drift_scan: {temp:5.0f} C {vdd:.1f} V  f0 {f0_hz / 1e6:7.3f} MHz  "
              f"{(f0_hz / reference - 1) * 100:+6.2f} % from 27 C and 3.3 V  "
              f"Vout/Vin at the peak {gain_db:+.2f} dB")


if __name__ == "__main__":
    main()
