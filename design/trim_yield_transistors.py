"""Trim yield of the transistor filter against the model"""

import argparse
import contextlib
import shlex
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import trim_yield as model_yield  # noqa: E402
from benches.bench import BenchError, local_run, sweep, trim  # noqa: E402
from trim_yield import (CONDITIONS, EXTRACTED, MAX_JOBS, OUTPUT, TRIM_CONDITION, YieldError,  # noqa: E402
                        check_probes, header_text, make_run, read_probes, read_samples,
                        sample_status, spice_options, summarize, worst_error, write_header, write_samples)
from wimtrimfilter.measure import f0_error_pct, peak  # noqa: E402

BENCH = "trim_yield_transistors"


def say(message):
    print(f"{BENCH}: {message}", flush=True)


def transistor_sample(seed, directory, options, limit_pct):
    """One sample trimmed and measured as the trim bench does it, on the sample's own draw."""
    bench = f"seed {seed}"
    temp, vdd = TRIM_CONDITION
    local_run(directory, vdd=vdd, temp=temp, extracted=EXTRACTED)
    header = write_header(directory, "header", header_text(seed, temp, vdd, options))
    run = make_run(directory, header, temp, vdd, f"stat seed {seed}")

    # trim at code 8, 27 C and 3.3 V
    result = trim(run, bench)
    probes = read_probes((directory / "trim_mid_code.log").read_text(errors="replace"), "trim_mid_code.log")
    record = {"seed": seed, "mid_f0_mhz": result.measured_hz / 1e6, "code": result.code,
              "residual_pct": result.residual_pct, "reason": ""}

    # one sweep at the chosen code for each condition
    for tag, (held_temp, held_vdd) in CONDITIONS.items():
        header = write_header(directory, f"header_{tag}", header_text(seed, held_temp, held_vdd, options))
        run = make_run(directory, header, held_temp, held_vdd, bench)
        freq, to_emf, to_pin = sweep(run, f"trimmed_{tag}", result.code)
        check_probes(probes, read_probes((directory / f"trimmed_{tag}.log").read_text(errors="replace"),
                                         f"trimmed_{tag}.log"))
        f0 = peak(freq, to_emf, "Vout/Vemf").freq_hz
        gain = peak(freq, to_pin, "Vout/Vin").gain_db
        record[f"f0_mhz_{tag}"] = f0 / 1e6
        record[f"f0_err_pct_{tag}"] = f0_error_pct(f0)
        record[f"gain_db_{tag}"] = gain
        print(f"{bench}: {tag} f0 {f0 / 1e6:.3f} MHz, error {f0_error_pct(f0):.2f} %, gain {gain:+.2f} dB",
              flush=True)
    errors = [record[f"f0_err_pct_{tag}"] for tag in CONDITIONS]
    record["worst_err_pct"] = worst_error(errors)
    record["status"] = sample_status(errors, limit_pct)
    record.update({f"stat_{name}": value for name, value in probes.items()})
    return record


def run_sample(seed, options, limit_pct, folder):
    """One sample in its own folder, its output kept in the sample's log, never raising."""
    directory = Path(folder) / f"seed{seed:04d}"
    directory.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with (directory / "sample.log").open("w") as log, contextlib.redirect_stdout(log):
        try:
            record = transistor_sample(seed, directory, options, limit_pct)
        except Exception as error:
            text = str(error).strip()
            record = model_yield.failed_record(seed, text.splitlines()[0] if text else type(error).__name__)
            traceback.print_exc(file=log)
    record["attempts"] = 1
    record["folder"] = str(directory.relative_to(ROOT)) if directory.is_relative_to(ROOT) else str(directory)
    record["seconds"] = time.monotonic() - started
    return record


# comparison with the model

def same_draw(model, transistors):
    """'yes' when both runs printed the same drawn parameters, 'no' when not, '-' when one failed."""
    names = [name for name in model_yield.FIELDS if name.startswith("stat_")]
    if model["status"] == "failed" or transistors["status"] == "failed":
        return "-"
    return "yes" if all(model[name] == transistors[name] for name in names) else "no"


def difference_pct(model_value, transistor_value):
    """Model against transistors in %, None when either is missing."""
    if model_value is None or transistor_value is None:
        return None
    return (model_value / transistor_value - 1.0) * 100.0


def pair(models, transistors):
    """The model record of every transistor sample, by seed; a seed missing from the model table raises."""
    by_seed = {record["seed"]: record for record in models}
    pairs = []
    for record in sorted(transistors, key=lambda item: item["seed"]):
        if record["seed"] not in by_seed:
            raise YieldError(f"seed {record['seed']} is not in the model's sample table; run make yield")
        pairs.append((by_seed[record["seed"]], record))
    return pairs


def show(value, form):
    return "failed" if value is None else format(value, form)


def comparison_text(pairs, summary, limit_pct, command, started, elapsed):
    lines = [
        "# Trim yield of the transistor filter against the model",
        "",
        f"Command: `{command}`, started {started} UTC, {elapsed / 60:.1f} min.",
        "",
        "| Samples | Within | Outside | Failed | Share within |",
        "|---|---|---|---|---|",
        f"| {summary['total']} | {summary['counts']['within']} | {summary['counts']['outside']} "
        f"| {summary['counts']['failed']} | {summary['share'] * 100:.1f} % |",
        "",
        f"Within means an f0 error of at most {limit_pct:g} % at every condition.",
        "",
        "| Seed | Same draw | Code, model | Code, transistors | Condition | f0 model (MHz) | f0 transistors (MHz) "
        "| Difference (%) | Gain model (dB) | Gain transistors (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for model, transistors in pairs:
        for index, tag in enumerate(CONDITIONS):
            model_f0 = model.get(f"f0_mhz_{tag}")
            transistor_f0 = transistors.get(f"f0_mhz_{tag}")
            head = (f"| {model['seed']} | {same_draw(model, transistors)} | {show(model.get('code'), 'd')} "
                    f"| {show(transistors.get('code'), 'd')} " if index == 0 else "| | | | ")
            lines.append(
                head + f"| {tag} | {show(model_f0, '.3f')} | {show(transistor_f0, '.3f')} "
                f"| {show(difference_pct(model_f0, transistor_f0), '+.2f')} "
                f"| {show(model.get(f'gain_db_{tag}'), '+.2f')} | {show(transistors.get(f'gain_db_{tag}'), '+.2f')} |")
    differences = [difference_pct(model.get(f"f0_mhz_{tag}"), transistors.get(f"f0_mhz_{tag}"))
                   for model, transistors in pairs for tag in CONDITIONS]
    differences = [value for value in differences if value is not None]
    if differences:
        lines += ["", f"Model against transistors over {len(differences)} conditions: mean "
                  f"{sum(differences) / len(differences):+.2f} %, largest "
                  f"{max(differences, key=abs):+.2f} %."]
    model_within = sum(1 for model, _ in pairs if model["status"] == "within")
    lines += ["", f"On the same seeds the model holds {model_within} of {len(pairs)} samples within the limit."]
    codes = [(model.get("code"), transistors.get("code")) for model, transistors in pairs]
    agree = sum(1 for model_code, transistor_code in codes if model_code is not None and model_code == transistor_code)
    lines += ["", f"The model and the transistors chose the same code for {agree} of {len(codes)} samples."]
    return "\n".join(lines) + "\n"


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(
        description="The first samples of make yield on the transistor filter (extracted core). Each sample "
                    "takes the same seed and global statistical sections as the model run, is trimmed as the "
                    "trim bench trims (AC sweep at code 8 at 27 C and 3.3 V, then the production procedure), "
                    "and is swept at the chosen code at -20 and 85 C, 3.0 and 3.6 V. Every deck prints the "
                    "drawn kit parameters, and the table compares them with the model run's. Mismatch is left "
                    "out, as in the model run, so that both describe the same part. Reads build/yield/samples.csv.")
    parser.add_argument("--samples", type=int, default=20, help="number of samples (default 20)")
    parser.add_argument("--first-seed", type=int, default=1, help="seed of the first sample (default 1)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"parallel ngspice runs, one thread each (default {MAX_JOBS})")
    parser.add_argument("--output", type=Path, default=OUTPUT,
                        help="folder of the model's sample table and of these runs (default build/yield)")
    parser.add_argument("--report-only", action="store_true",
                        help="write the comparison again from the existing transistors.csv, without simulating")
    args = parser.parse_args(argv)
    if args.samples < 1 or args.first_seed < 1:
        parser.error("--samples and --first-seed must be at least 1")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    command = shlex.join(["python3", "design/trim_yield_transistors.py", *(sys.argv[1:] if argv is None else argv)])
    if not EXTRACTED.is_file():
        raise YieldError(f"{EXTRACTED.relative_to(ROOT)} is missing; run make build/extracted/cfoa_core.spice")
    output = args.output.resolve()
    models = read_samples(output / "samples.csv")
    limit_pct, gain_window = model_yield.F0_LIMIT_PCT, model_yield.GAIN_WINDOW_DB
    options = spice_options()
    seeds = list(range(args.first_seed, args.first_seed + args.samples))
    missing = sorted(set(seeds) - {record["seed"] for record in models})
    if missing:
        raise YieldError(f"seed {missing[0]} is not in {output / 'samples.csv'}; run make yield")
    if args.report_only:
        try:
            command, started, elapsed = (output / "transistors_run.txt").read_text().splitlines()[:3]
            elapsed = float(elapsed)
        except (OSError, ValueError) as error:
            raise YieldError(f"{output / 'transistors_run.txt'} does not describe the run: {error}") from None
        report(output, models, limit_pct, gain_window, command, started, elapsed)
        return
    folder = output / "transistors"
    folder.mkdir(parents=True, exist_ok=True)

    # every sample, at most --jobs at a time
    say(f"{len(seeds)} samples from seed {seeds[0]}, {args.jobs} at a time, in {folder}")
    begin = time.monotonic()
    records = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_sample, seed, options, limit_pct, folder) for seed in seeds]
        for future in as_completed(futures):
            record = future.result()
            records.append(record)
            say(f"[{len(records)}/{len(seeds)}] seed {record['seed']}: {model_yield.outcome(record)} "
                f"({record['seconds']:.0f} s)")

    # table, comparison and summary
    elapsed = time.monotonic() - begin
    write_samples(records, output / "transistors.csv")
    (output / "transistors_run.txt").write_text(f"{command}\n{started}\n{elapsed:.1f}\n")
    report(output, models, limit_pct, gain_window, command, started, elapsed)


def report(output, models, limit_pct, gain_window, command, started, elapsed):
    checked = read_samples(output / "transistors.csv")
    summary = summarize(checked, limit_pct, gain_window)
    pairs = pair(models, checked)
    text = comparison_text(pairs, summary, limit_pct, command, started, elapsed)
    (output / "transistors.md").write_text(text)
    print(text, flush=True)
    draws = [same_draw(model, transistors) for model, transistors in pairs]
    say(f"table in {output / 'transistors.csv'}, comparison in {output / 'transistors.md'}")
    if "no" in draws:
        raise YieldError(f"{draws.count('no')} samples drew other kit parameters than the model run")
    if summary["counts"]["failed"]:
        say(f"{summary['counts']['failed']} samples FAILED; each folder holds its sample.log")


if __name__ == "__main__":
    try:
        main()
    except (YieldError, BenchError) as error:
        print(f"{BENCH}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
