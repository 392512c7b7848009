"""Project bench on the CCII model of the core"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.bench import CORNER_CONDITIONS, local_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
LEAVES = ("vcm_gen", "out_buf", "trim_series", "trim_shunt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a deck under benches/, for example benches/trim_range.sp")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    # conditions of the corner
    supply, temp = CORNER_CONDITIONS[args.corner]
    name = Path(args.deck).stem
    run = local_run(ROOT / "build" / "macromodel_run" / f"{name}_{args.corner}", args.corner, supply, temp)

    # deck: the bench with the model core, stand-in bias and the leaf netlists
    core = json.loads((DESIGN / "bank_solution.json").read_text())["core"]
    if not isinstance(core, dict):
        core = {}
    params = " ".join(f"{key}={value:.6g}" for key, value in core.items()) or "core_rn=150"
    text = (ROOT / args.deck).read_text().splitlines()
    body = [line for line in text[1:] if not line.startswith(".include")]
    lines = [text[0], f".include {run.header}", f".include {DESIGN / 'cfoa_model.spice'}", f".param {params}",
             f".include {DESIGN / 'bias_standin.spice'}"]
    lines += [f".include {ROOT / 'build' / 'xschem' / (leaf + '.spice')}" for leaf in LEAVES]
    lines += [f".include {ROOT / 'spice' / 'wimtrimfilter.spice'}"] + body
    deck = run.directory / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"macromodel_run: {args.deck} at {args.corner} in {run.directory}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run.directory, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (run.directory / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if " = " in line or line.startswith("code "):
            print(line.strip())
    if result.returncode != 0 or "rror" in result.stdout:
        print(f"macromodel_run: ngspice failed, see {run.directory / (name + '.log')}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
