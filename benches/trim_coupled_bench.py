"""Trimmed f0 and gain with the source coupled through a capacitor

The source sits at 0 V DC behind 200 ohm and a 10 nF series capacitor, so IN
rests at the macro's own level. The part is trimmed in this set-up at 27 C and
3.3 V and measured at the run's own conditions.
"""

from benches.bench import main
from benches.trim_bench import trimmed_figures

BENCH = "trim_coupled"


def run_bench(run):
    trimmed_figures(run, BENCH, coupled=True)


if __name__ == "__main__":
    main(BENCH, run_bench)
