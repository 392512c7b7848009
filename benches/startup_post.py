"""Offset settling after the supply ramp"""

import os
import sys
from pathlib import Path

from benches.bench import read_wrdata, vector
from wimtrimfilter.measure import settling_time

TOLERANCE_V = 1e-3


def main():
    try:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
        trace = read_wrdata(path)
        time = vector(trace, "time", path.name)
        for name in ("vos1", "vos2"):
            vos = vector(trace, name, path.name)
            settled = settling_time(time, vos, TOLERANCE_V)
            print(f"startup: {name} settles to {vos[-1] * 1e3:.3f} mV", flush=True)
            print(f"settle_us = {settled * 1e6:.6g}", flush=True)
    except Exception as error:
        print(f"startup: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
