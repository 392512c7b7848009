"""Trim yield of the model over process spread"""

import argparse
import contextlib
import csv
import math
import os
import re
import shlex
import statistics
import sys
import time
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from benches.bench import BenchError, Run, local_run, read_wrdata, simulate, vector  # noqa: E402
from benches.model_bench import model_f0  # noqa: E402
from wimtrimfilter import model  # noqa: E402
from wimtrimfilter.measure import f0_error_pct  # noqa: E402
from wimtrimfilter.trim import MID_CODE, choose_code, code_bits, load_ratio_table  # noqa: E402

OUTPUT = ROOT / "build" / "yield"
SAMPLES_CSV = OUTPUT / "samples.csv"
EXTRACTED = ROOT / "build" / "extracted" / "cfoa_core.spice"

# the specification's window after trim, applied to each sample as a planning
# figure; signoff judges the rows on the transistor filter
F0_LIMIT_PCT = 5.0
GAIN_WINDOW_DB = (-1.5, 1.5)
CONFIG = ROOT / "signoff" / "wimtrimfilter.toml"
MAX_JOBS = 4

TRIM_CONDITION = (27.0, 3.3)

# conditions after trim, with the names that the table uses
CONDITIONS = {
    "cold_3v0": (-20.0, 3.0),
    "cold_3v6": (-20.0, 3.6),
    "hot_3v0": (85.0, 3.0),
    "hot_3v6": (85.0, 3.6),
}

# global statistical sections of the kit, in the order that fixes the draw
STAT_LIBS = (
    ("cornerMOShv.lib", "mos_tt_stat"),
    ("cornerRES.lib", "res_typ_stat"),
    ("cornerCAP.lib", "cap_typ_stat"),
)
NOMINAL_LIBS = (
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
)

# drawn kit parameters that every deck prints, to show which sample it simulated
STAT_PROBES = {
    "nmos_mueo": "sg13g2_hv_nmos_mueo",
    "pmos_dphibo": "sg13g2_hv_pmos_dphibo",
    "rsh_rppd": "rsh_rppd",
    "cap_carea": "cap_carea",
}
PROBE_LINE = re.compile(r"^@vstat_(\w+)\[dc\]\s*=\s*(\S+)", re.MULTILINE)

# The model runs solve with KLU and start each operating point from nodesets
# on the nominal blocks, because the direct solution fails on these decks and
# dynamic gmin stepping then takes about 600 iterations. Every nodeset slows
# each forced iteration, so only the named nets of the cores, bias and buffers
# are set (about 250): the passive copies and the extracted core's geometric
# nets (net_*) need none.
FAST_OPTIONS = "klu"
NODESET_DEPTH = 2
NODESET_SKIP = re.compile(r"^(xnet_|stat_)|\.net_")

# Nodesets of the trim run, and of the run over the conditions. Those taken at
# 27 C and 3.3 V sent -20 C and 3.0 V back to gmin stepping, and those at 27 C
# and 3.0 V converge directly at all four conditions.
REFERENCES = {"trim": (27.0, 3.3), "conditions": (27.0, 3.0)}

# a sample whose simulation failed is run once more the plain way, without nodesets or KLU
RETRIES = 1

STATUSES = ("within", "outside", "failed")

FIELDS = (
    ["seed", "status", "reason", "attempts", "mid_f0_mhz", "code", "residual_pct"]
    + [f"f0_mhz_{name}" for name in CONDITIONS]
    + [f"f0_err_pct_{name}" for name in CONDITIONS]
    + [f"gain_db_{name}" for name in CONDITIONS]
    + ["worst_err_pct"]
    + [f"stat_{name}" for name in STAT_PROBES]
    + ["folder"]
)
NUMERIC_FIELDS = tuple(name for name in FIELDS if name not in ("seed", "status", "reason", "folder", "code", "attempts"))


class YieldError(RuntimeError):
    """Raised for a sample table or a limit that cannot be used."""


def say(message):
    print(f"trim_yield: {message}", flush=True)


# per-sample decision and summary

def worst_error(errors_pct):
    """Largest f0 error over the conditions, NaN when one is missing or not a number."""
    values = list(errors_pct)
    if len(values) != len(CONDITIONS):
        raise YieldError(f"{len(values)} f0 errors for {len(CONDITIONS)} conditions")
    numbers = []
    for value in values:
        try:
            number = float(value)
        except (TypeError, ValueError):
            return math.nan
        if not math.isfinite(number):
            return math.nan
        numbers.append(number)
    return max(numbers)


def sample_status(errors_pct, limit_pct):
    """'within' when the f0 error stays at or under the limit at every condition.

    A missing or non-numeric error makes the sample 'failed', never 'within'.
    """
    worst = worst_error(errors_pct)
    if math.isnan(worst):
        return "failed"
    return "within" if worst <= limit_pct else "outside"


def outcome(record):
    """One line of progress for a finished sample."""
    if record["status"] == "failed":
        return f"FAILED: {record['reason']}"
    text = f"code {record['code']}, worst error {record['worst_err_pct']:.2f} %, {record['status']}"
    return text + (f" ({record['reason']})" if record["reason"] else "")


def spread(values):
    values = list(values)
    if not values:
        return None
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return {"min": min(values), "max": max(values), "mean": statistics.fmean(values), "sigma": sigma}


def percentile(values, share):
    ordered = sorted(values)
    index = min(len(ordered) - 1, max(0, math.ceil(share * len(ordered)) - 1))
    return ordered[index]


def summarize(records, limit_pct, gain_window):
    """Counts, yield share, worst-error distribution, code histogram and gain spread.

    Every record counts in the share's denominator, so a failed sample is a
    failure. The status is decided here again from the errors, and a record
    whose stored status disagrees raises YieldError.
    """
    if not records:
        raise YieldError("no sample to summarize")
    counts = dict.fromkeys(STATUSES, 0)
    worst, codes, gains = [], {}, []
    for record in records:
        status = record["status"]
        if status not in STATUSES:
            raise YieldError(f"seed {record['seed']}: unknown status {status!r}")
        if status != "failed":
            decided = sample_status([record[f"f0_err_pct_{name}"] for name in CONDITIONS], limit_pct)
            if decided != status:
                raise YieldError(f"seed {record['seed']}: stored as {status}, its errors give {decided}")
            worst.append(worst_error([record[f"f0_err_pct_{name}"] for name in CONDITIONS]))
            codes[record["code"]] = codes.get(record["code"], 0) + 1
            gains += [record[f"gain_db_{name}"] for name in CONDITIONS]
        counts[status] += 1

    total = len(records)
    low, high = gain_window
    distribution = None
    if worst:
        distribution = {
            "median": statistics.median(worst),
            "p90": percentile(worst, 0.90),
            "p99": percentile(worst, 0.99),
            "max": max(worst),
            "bins": worst_bins(worst, limit_pct),
        }
    gain_outside = sum(1 for record in records if record["status"] != "failed" and any(
        not low <= record[f"gain_db_{name}"] <= high for name in CONDITIONS))
    return {
        "total": total,
        "counts": counts,
        "share": counts["within"] / total,
        "worst": distribution,
        "codes": dict(sorted(codes.items())),
        "gain": spread(gains),
        "gain_outside": gain_outside,
    }


def worst_bins(worst, limit_pct):
    """Number of samples in each 1 % band of worst error, the last band open above the limit."""
    edges = list(range(0, math.ceil(limit_pct) + 1))
    bins = []
    for low, high in zip(edges, edges[1:]):
        bins.append((f"{low} to {high} %", sum(1 for value in worst if low <= value < high
                                              or (high == edges[-1] and value == high))))
    bins.append((f"above {edges[-1]} %", sum(1 for value in worst if value > edges[-1])))
    return bins


# sample table

def format_value(name, value):
    if value is None or value == "":
        return ""
    if name in ("seed", "code", "attempts"):
        return str(int(value))
    if isinstance(value, float):
        return f"{value:.7g}" if name.startswith("stat_") else f"{value:.6f}"
    return str(value)


def write_samples(records, path):
    """Table of every sample by seed, written whole and then moved into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    with partial.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for record in sorted(records, key=lambda item: item["seed"]):
            writer.writerow({name: format_value(name, record.get(name)) for name in FIELDS})
    partial.replace(path)


def read_samples(path=SAMPLES_CSV):
    """Records of a sample table, every field checked.

    A missing file, a missing column, a duplicate seed, an unknown status or
    a garbled number raises YieldError. A failed sample may leave its figures
    empty, and every other sample must have them all.
    """
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing; run make yield")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in FIELDS if name not in (reader.fieldnames or [])]
        if missing:
            raise YieldError(f"{path.name} has no column {missing[0]}")
        records = []
        seeds = set()
        for line, row in enumerate(reader, start=2):
            if None in row or any(value is None for value in row.values()):
                raise YieldError(f"{path.name} line {line} has the wrong number of fields")
            records.append(parse_row(row, f"{path.name} line {line}"))
            seed = records[-1]["seed"]
            if seed in seeds:
                raise YieldError(f"{path.name} line {line} repeats seed {seed}")
            seeds.add(seed)
    if not records:
        raise YieldError(f"{path.name} holds no sample")
    return records


def parse_row(row, where):
    record = {"status": row["status"], "reason": row["reason"], "folder": row["folder"]}
    if record["status"] not in STATUSES:
        raise YieldError(f"{where}: unknown status {record['status']!r}")
    failed = record["status"] == "failed"
    for name in ("seed", "code", "attempts"):
        text = row[name].strip()
        if failed and not text and name == "code":
            record[name] = None
            continue
        try:
            record[name] = int(text)
        except ValueError:
            raise YieldError(f"{where}: {name} is garbled: {text!r}") from None
    for name in NUMERIC_FIELDS:
        text = row[name].strip()
        if failed and not text:
            record[name] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise YieldError(f"{where}: {name} is garbled: {text!r}") from None
        if not math.isfinite(value):
            raise YieldError(f"{where}: {name} is not finite: {text!r}")
        record[name] = value
    if not failed and not 0 <= record["code"] <= 15:
        raise YieldError(f"{where}: code {record['code']} is outside 0 to 15")
    return record


# kit headers and start values

def models_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def spice_options():
    try:
        return tomllib.loads(CONFIG.read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"{CONFIG} gives no [spice] options: {error}") from None


def header_text(seed, temp, vdd, options, nodeset=None, libs=STAT_LIBS):
    """Kit header of one sample: seed, libraries, options, conditions and probes.

    The seed is an option of the deck. ngspice draws the .param values of the
    statistical sections while it reads the deck, and an rndseed set in
    .spiceinit does not reach that draw.
    """
    models = models_dir()
    lines = [f"* {'statistical sample, seed ' + str(seed) if seed else 'nominal'}, {temp:g} C, {vdd:g} V"]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".lib {models / library} {section}" for library, section in libs]
    lines += [
        f".option {options}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]

    # print the drawn parameters before any analysis
    lines += [f"vstat_{name} stat_{name} 0 {{{parameter}}}" for name, parameter in STAT_PROBES.items()]
    lines += [".control", "print " + " ".join(f"@vstat_{name}[dc]" for name in STAT_PROBES), ".endc"]
    if nodeset is not None:
        lines.append(f".include {nodeset}")
    return "\n".join(lines) + "\n"


def read_probes(log, where):
    """Drawn parameters printed by a deck's header."""
    found = {}
    for match in PROBE_LINE.finditer(log):
        name = match.group(1)
        if name in STAT_PROBES:
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where} printed a garbled {name}: {match.group(2)!r}") from None
    missing = [name for name in STAT_PROBES if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {missing[0]}")
    return found


def nodeset_lines(node_values):
    """Nodesets from the lines that ngspice's wrnodev writes, the passive copies left out."""
    lines = []
    for line in node_values.splitlines():
        match = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            continue
        node = match.group(1)
        if node.count(".") >= NODESET_DEPTH or NODESET_SKIP.search(node):
            continue
        lines.append(f".nodeset v({node})={match.group(2)}")
    if not lines:
        raise BenchError("the nominal operating point gave no nodeset")
    return lines


def make_run(directory, header, temp, vdd, label):
    """A run in the folder that local_run prepared, on its own header."""
    return Run(Path(directory), Path(header), Path(directory) / "cells.spice", float(vdd), float(temp), label)


def write_header(directory, name, text):
    path = Path(directory) / f"{name}.spice"
    path.write_text(text)
    return path


def reference_nodeset(directory, options, temp, vdd):
    """Nodesets from the nominal blocks at code 8 at one temperature and supply."""
    directory = Path(directory)
    local_run(directory, vdd=vdd, temp=temp, extracted=EXTRACTED)
    header = write_header(directory, "header", header_text(0, temp, vdd, f"{options} {FAST_OPTIONS}",
                                                           libs=NOMINAL_LIBS))
    run = make_run(directory, header, temp, vdd, "nominal")
    deck = directory / "reference.sp"
    deck.write_text("\n".join([
        "* wimtrimfilter nominal blocks for the nodesets",
        f".include {run.header}",
        f".include {run.netlist}",
        *blocks.deck_body(MID_CODE),
        ".control",
        "op",
        "wrnodev reference_nodes.txt",
        ".endc",
        ".end",
        "",
    ]))
    simulate(run, deck)
    lines = nodeset_lines((directory / "reference_nodes.txt").read_text())
    nodeset = directory / "nodeset.spice"
    nodeset.write_text(f"* nodesets of the nominal blocks at code {MID_CODE}, {temp:g} C, {vdd:g} V\n"
                       + "\n".join(lines) + "\n")
    return nodeset


# block runs of one sample

def altered_sources(control_lines, body_lines):
    """DC value in the deck of every source that the block control alters."""
    names = {match.group(1).lower() for line in control_lines
             for match in [re.match(r"^alter\s+@(\w+)\[dc\]", line.strip(), re.IGNORECASE)] if match}
    values = {}
    for line in body_lines:
        words = line.split()
        if words and words[0].lower() in names:
            match = re.search(r"\bdc\s+(\S+)", line, re.IGNORECASE)
            values[words[0].lower()] = match.group(1) if match else words[3]
    missing = sorted(names - set(values))
    if missing:
        raise BenchError(f"the block deck holds no DC value for {missing[0]}")
    return values


def condition_control(name, code, band):
    """The block control of run_blocks without noise, once for every condition.

    The supply and the trim pins follow each condition by alter, and the
    temperature by option, so the deck is read, and the sample drawn, once.
    Every source that the block control moves is put back to its deck value
    first, so that each condition starts as a run of its own would.
    """
    body = blocks.deck_body(code)
    lines = [".control"]
    for tag, (temp, vdd) in CONDITIONS.items():
        steps = blocks.control(f"{name}_{tag}", noise=False, band=band)
        if steps[0] != ".control" or steps[-1] != ".endc":
            raise BenchError("the block control is not one .control section")
        lines += [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}"]
        lines += [f"alter vtrim{bit} dc={vdd:g}" for bit, level in enumerate(code_bits(code)) if level]
        lines += [f"alter {source} dc={value}" for source, value in altered_sources(steps, body).items()]
        lines += steps[1:-1]
    return lines + [".endc"]


def run_conditions(run, name, code, band):
    """Raw block vectors at every condition, as run_blocks gives them without noise."""
    deck = run.directory / f"{name}.sp"
    deck.write_text("\n".join([
        f"* wimtrimfilter {name}",
        f".include {run.header}",
        f".include {run.netlist}",
        *blocks.deck_body(code),
        *condition_control(name, code, band),
        ".end",
        "",
    ]))
    log = simulate(run, deck)
    return {tag: read_raw(run.directory, f"{name}_{tag}") for tag in CONDITIONS}, log


def read_raw(directory, prefix):
    """Block vectors of one stored run without noise, as run_blocks returns them."""
    ac = read_wrdata(Path(directory) / f"{prefix}_ac.txt")
    raw = {key: vector(ac, key, f"{prefix}_ac.txt") for key in blocks.AC_VECTORS}
    raw["frequency"] = vector(ac, "frequency", f"{prefix}_ac.txt")
    operating = read_wrdata(Path(directory) / f"{prefix}_op.txt")
    raw["vos_mv"] = float(vector(operating, "vos_mv", f"{prefix}_op.txt")[0])
    raw["noise_left_out"] = True
    return raw


def model_figures(raw, temp, bench):
    """Model f0 refitted at its own f0, and the peak gain with that fit."""
    f0, core, passives = model_f0(raw, temp, bench)
    return f0, model.peak_gain_db(core, core, passives)


@dataclass(frozen=True)
class Settings:
    options: str
    band: str
    nodesets: dict
    limit_pct: float
    fast: bool = True
    separate: bool = False


def model_sample(seed, directory, settings):
    """One sample: mid-code model f0, trim, then model f0 and gain at every condition."""
    bench = f"seed {seed}"
    temp, vdd = TRIM_CONDITION
    options = f"{settings.options} {FAST_OPTIONS}" if settings.fast else settings.options
    nodesets = settings.nodesets if settings.fast else {}
    local_run(directory, vdd=vdd, temp=temp, extracted=EXTRACTED)
    header = write_header(directory, "header", header_text(seed, temp, vdd, options, nodesets.get("trim")))
    run = make_run(directory, header, temp, vdd, f"stat seed {seed}")

    # trim on the model at code 8
    raw = blocks.run_blocks(run, "mid", MID_CODE, noise=False, band=settings.band)
    probes = read_probes((directory / "mid.log").read_text(errors="replace"), "mid.log")
    mid_f0, _ = model_figures(raw, temp, bench)
    result = choose_code(mid_f0, load_ratio_table())
    print(f"{bench}: mid-code model f0 {mid_f0 / 1e6:.3f} MHz, code {result.code}, "
          f"predicted residual {result.residual_pct:+.2f} %", flush=True)

    # hold the code over the conditions
    if settings.separate:
        raws = {}
        for tag, (held_temp, held_vdd) in CONDITIONS.items():
            header = write_header(directory, f"header_{tag}",
                                  header_text(seed, held_temp, held_vdd, options, nodesets.get("conditions")))
            raws[tag] = blocks.run_blocks(make_run(directory, header, held_temp, held_vdd, bench),
                                          f"trimmed_{tag}", result.code, noise=False, band=settings.band)
            check_probes(probes, read_probes((directory / f"trimmed_{tag}.log").read_text(errors="replace"),
                                             f"trimmed_{tag}.log"))
    else:
        header = write_header(directory, "header_conditions",
                              header_text(seed, temp, vdd, options, nodesets.get("conditions")))
        raws, log = run_conditions(make_run(directory, header, temp, vdd, bench), "trimmed", result.code,
                                   settings.band)
        check_probes(probes, read_probes(log, "trimmed.log"))
    return trimmed_record(seed, mid_f0, result, raws, probes, settings.limit_pct)


def refit_sample(seed, directory, code, limit_pct):
    """The model fitted again on a sample's stored block vectors, None when the code moves."""
    temp, _ = TRIM_CONDITION
    probes = read_probes((Path(directory) / "mid.log").read_text(errors="replace"), "mid.log")
    mid_f0, _ = model_figures(read_raw(directory, "mid"), temp, f"seed {seed}")
    result = choose_code(mid_f0, load_ratio_table())
    print(f"seed {seed}: refitted mid-code model f0 {mid_f0 / 1e6:.3f} MHz, code {result.code} "
          f"(stored {code})", flush=True)
    if result.code != code:
        return None
    raws = {tag: read_raw(directory, f"trimmed_{tag}") for tag in CONDITIONS}
    return trimmed_record(seed, mid_f0, result, raws, probes, limit_pct)


def trimmed_record(seed, mid_f0, result, raws, probes, limit_pct):
    """Model f0 and gain at every condition from the block vectors at the chosen code."""
    bench = f"seed {seed}"
    record = {"seed": seed, "mid_f0_mhz": mid_f0 / 1e6, "code": result.code,
              "residual_pct": result.residual_pct, "reason": ""}
    for tag, (cond_temp, _) in CONDITIONS.items():
        f0, gain = model_figures(raws[tag], cond_temp, bench)
        record[f"f0_mhz_{tag}"] = f0 / 1e6
        record[f"f0_err_pct_{tag}"] = f0_error_pct(f0)
        record[f"gain_db_{tag}"] = gain
        print(f"{bench}: {tag} model f0 {f0 / 1e6:.3f} MHz, error {f0_error_pct(f0):.2f} %, "
              f"gain {gain:+.2f} dB", flush=True)
    errors = [record[f"f0_err_pct_{tag}"] for tag in CONDITIONS]
    record["worst_err_pct"] = worst_error(errors)
    record["status"] = sample_status(errors, limit_pct)
    record.update({f"stat_{name}": value for name, value in probes.items()})
    return record


def check_probes(expected, found):
    """The same drawn parameters in every deck of one sample."""
    for name, value in expected.items():
        if found[name] != value:
            raise BenchError(f"the decks of one sample drew {name} as {value:g} and {found[name]:g}")


def first_line(error):
    text = str(error).strip()
    return f"{type(error).__name__}: {text.splitlines()[0]}" if text else type(error).__name__


def failed_record(seed, reason):
    return {"seed": seed, "status": "failed", "reason": reason}


def run_sample(seed, settings, folder):
    """One sample with its retry, its output kept in the sample's log, never raising."""
    directory = Path(folder) / f"seed{seed:04d}"
    directory.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    attempts = 0
    reasons = []
    record = None
    with (directory / "sample.log").open("w") as log, contextlib.redirect_stdout(log):
        for attempt in range(1 + RETRIES):
            attempts += 1
            plain = replace(settings, fast=settings.fast and attempt == 0)
            print(f"seed {seed}: attempt {attempts}, {'nodesets and KLU' if plain.fast else 'plain solver'}",
                  flush=True)
            try:
                record = model_sample(seed, directory, plain)
                break
            except Exception as error:
                reasons.append(first_line(error))
                traceback.print_exc(file=log)
                print(f"seed {seed}: attempt {attempts} failed: {reasons[-1]}", flush=True)

                # only a failed simulation is worth another attempt
                if not isinstance(error, BenchError):
                    break
        if record is None:
            record = failed_record(seed, " / ".join(reasons))
    record["attempts"] = attempts
    record["folder"] = str(directory.relative_to(ROOT)) if directory.is_relative_to(ROOT) else str(directory)
    if record["status"] != "failed" and reasons:
        record["reason"] = f"first attempt failed: {reasons[0]}"
    record["seconds"] = time.monotonic() - started
    return record


def refit_or_rerun(stored, settings, folder):
    """A stored sample fitted again, or simulated again when it failed or its code moves."""
    directory = Path(folder) / f"seed{stored['seed']:04d}"
    started = time.monotonic()
    record = None
    if stored["status"] != "failed" and directory.is_dir():
        with (directory / "refit.log").open("w") as log, contextlib.redirect_stdout(log):
            try:
                record = refit_sample(stored["seed"], directory, stored["code"], settings.limit_pct)
            except Exception as error:
                print(f"seed {stored['seed']}: refit failed: {first_line(error)}", flush=True)
                traceback.print_exc(file=log)
    if record is None:
        return run_sample(stored["seed"], settings, folder), "simulated again"
    record.update({"attempts": stored["attempts"], "folder": stored["folder"],
                   "reason": stored["reason"], "seconds": time.monotonic() - started})
    return record, "refitted"


# report

def summary_text(summary, limit_pct, gain_window, command, started, elapsed, band):
    duration = "" if elapsed is None else f", {elapsed / 60:.1f} min"
    lines = [
        "# Trim yield of the model",
        "",
        f"Command: `{command}`, started {started} UTC{duration}.",
        f"Block band `{band}`, global statistical sections {', '.join(s for _, s in STAT_LIBS)}.",
        "",
        "| Samples | Within | Outside | Failed | Share within |",
        "|---|---|---|---|---|",
        f"| {summary['total']} | {summary['counts']['within']} | {summary['counts']['outside']} "
        f"| {summary['counts']['failed']} | {summary['share'] * 100:.1f} % |",
        "",
        f"Within means an f0 error of at most {limit_pct:g} % at every condition. A failed sample counts "
        "against the share.",
    ]
    worst = summary["worst"]
    if worst:
        lines += ["", "| Worst f0 error | % |", "|---|---|"]
        lines += [f"| {label} | {worst[key]:.2f} |" for key, label in
                  (("median", "median"), ("p90", "90th percentile"), ("p99", "99th percentile"), ("max", "maximum"))]
        lines += ["", "| Worst f0 error band | Samples |", "|---|---|"]
        lines += [f"| {label} | {count} |" for label, count in worst["bins"]]
    lines += ["", "| Code | Samples |", "|---|---|"]
    lines += [f"| {code} | {count} |" for code, count in summary["codes"].items()]
    gain = summary["gain"]
    if gain:
        low, high = gain_window
        lines += ["", "| Peak gain over samples and conditions | dB |", "|---|---|",
                  f"| minimum | {gain['min']:+.2f} |", f"| maximum | {gain['max']:+.2f} |",
                  f"| mean | {gain['mean']:+.2f} |", f"| sigma | {gain['sigma']:.2f} |",
                  "", f"{summary['gain_outside']} samples leave {low:g} to {high:+g} dB at one condition or more."]
    return "\n".join(lines) + "\n"


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(
        description="Trim yield of the system model over the kit's global process spread. Each sample "
                    "seeds ngspice, runs the blocks at code 8 at 27 C and 3.3 V, trims on the model f0 "
                    "with the production procedure, and runs the blocks at the chosen code at -20 and 85 C, "
                    "3.0 and 3.6 V. Only the global statistical sections are drawn. The kit's mismatch "
                    "sections do load with them (mismatch first), but they draw every instance on its own, "
                    "so the four test fixtures of one core would be four different cores and the six copies "
                    "of the passive network six different networks, and the model would describe no real "
                    "part. Mismatch is therefore left out.")
    parser.add_argument("--samples", type=int, default=500, help="number of samples (default 500)")
    parser.add_argument("--first-seed", type=int, default=1, help="seed of the first sample (default 1)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"parallel ngspice runs, one thread each (default {MAX_JOBS})")
    parser.add_argument("--band", default=blocks.BAND, help=f"AC sweep of the block runs (default '{blocks.BAND}')")
    parser.add_argument("--plain", action="store_true",
                        help="solve without nodesets or KLU, and run each condition as its own deck")
    parser.add_argument("--output", type=Path, default=OUTPUT,
                        help="folder of the sample table and the sample runs (default build/yield)")
    parser.add_argument("--check", type=int, default=0, metavar="N",
                        help="run the first N samples once more the plain way (each condition its own "
                             "deck, no nodesets, the default solver) and report how far the figures move")
    parser.add_argument("--refit", action="store_true",
                        help="fit the model again on the stored block vectors of samples.csv and check.csv "
                             "after a change to the fits, simulating again only a sample that failed or "
                             "whose code moves")
    parser.add_argument("--report-only", action="store_true",
                        help="write the summary again from the existing samples.csv, without simulating")
    args = parser.parse_args(argv)
    if args.samples < 1 or args.first_seed < 1:
        parser.error("--samples and --first-seed must be at least 1")
    if not 0 <= args.check <= args.samples or (args.check and args.plain):
        parser.error("--check takes 0 to --samples samples, and not with --plain")
    if args.refit and args.report_only:
        parser.error("--refit already writes the report")
    return args


def check_moves(records, checks):
    """Largest change of f0 (%) and gain (dB) between each sample and its plain rerun."""
    by_seed = {record["seed"]: record for record in records}
    rows = []
    for check in sorted(checks, key=lambda item: item["seed"]):
        record = by_seed[check["seed"]]
        if "failed" in (record["status"], check["status"]):
            rows.append({"seed": check["seed"], "failed": True})
            continue
        names = ["mid_f0_mhz"] + [f"f0_mhz_{tag}" for tag in CONDITIONS]
        rows.append({
            "seed": check["seed"],
            "failed": False,
            "code": (record["code"], check["code"]),
            "f0_pct": max(abs(record[name] / check[name] - 1) * 100 for name in names),
            "gain_db": max(abs(record[f"gain_db_{tag}"] - check[f"gain_db_{tag}"]) for tag in CONDITIONS),
            "same_draw": all(record[f"stat_{name}"] == check[f"stat_{name}"] for name in STAT_PROBES),
        })
    return rows


def check_text(rows):
    lines = ["", "Each checked sample was run again with a separate deck at each condition, without nodesets "
             "and with the default solver.", "",
             "| Seed | Codes | Largest f0 move (%) | Largest gain move (dB) | Same drawn parameters |",
             "|---|---|---|---|---|"]
    for row in rows:
        if row["failed"]:
            lines.append(f"| {row['seed']} | failed | | | |")
        else:
            lines.append(f"| {row['seed']} | {row['code'][0]}, {row['code'][1]} | {row['f0_pct']:.4f} "
                         f"| {row['gain_db']:.4f} | {'yes' if row['same_draw'] else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = parse_arguments(argv)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    command = shlex.join(["python3", "design/trim_yield.py", *(sys.argv[1:] if argv is None else argv)])
    if not EXTRACTED.is_file():
        raise YieldError(f"{EXTRACTED.relative_to(ROOT)} is missing; run make build/extracted/cfoa_core.spice")
    limit_pct, gain_window = F0_LIMIT_PCT, GAIN_WINDOW_DB
    options = spice_options()
    output = args.output.resolve()
    if args.report_only or args.refit:
        try:
            command, started, elapsed, band, *refits = (output / "run.txt").read_text().splitlines()
            elapsed = float(elapsed)
        except (OSError, ValueError) as error:
            raise YieldError(f"{output / 'run.txt'} does not describe the run: {error}") from None
        if args.refit:
            refits.append(refit_all(output, options, limit_pct, band, args.jobs, command))
            (output / "run.txt").write_text("\n".join([command, started, f"{elapsed:.1f}", band, *refits]) + "\n")
        report_files(output, limit_pct, gain_window, command, started, elapsed, band, refits)
        return
    folder = output / "model"
    folder.mkdir(parents=True, exist_ok=True)
    seeds = list(range(args.first_seed, args.first_seed + args.samples))

    # nodesets from the nominal blocks
    nodesets = {}
    if not args.plain:
        for name, (temp, vdd) in REFERENCES.items():
            say(f"nominal blocks at {temp:g} C and {vdd:g} V for the nodesets of the {name} runs")
            nodesets[name] = reference_nodeset(folder / f"reference_{name}", options, temp, vdd)
    settings = Settings(options, args.band, nodesets, limit_pct, fast=not args.plain, separate=args.plain)

    # every sample, at most --jobs at a time
    say(f"{len(seeds)} samples from seed {seeds[0]}, {args.jobs} at a time, in {folder}")
    begin = time.monotonic()
    records = []
    checks = []
    check_settings = replace(settings, fast=False, separate=True)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_sample, seed, check_settings, output / "check"): "check"
                   for seed in seeds[:args.check]}
        futures.update({pool.submit(run_sample, seed, settings, folder): "sample" for seed in seeds})
        for future in as_completed(futures):
            record = future.result()
            if futures[future] == "check":
                checks.append(record)
                say(f"check of seed {record['seed']} done: {record['status']} ({record['seconds']:.0f} s)")
                continue
            records.append(record)
            done = len(records)
            left = (time.monotonic() - begin) / done * (len(seeds) - done)
            say(f"[{done}/{len(seeds)}] seed {record['seed']}: {outcome(record)} ({record['seconds']:.0f} s, "
                f"about {left / 60:.0f} min left)")
            write_samples(records, output / "samples.partial.csv")

    # table and summary
    elapsed = time.monotonic() - begin
    write_samples(records, output / "samples.csv")
    (output / "samples.partial.csv").unlink(missing_ok=True)
    (output / "run.txt").write_text(f"{command}\n{started}\n{elapsed:.1f}\n{args.band}\n")
    (output / "check.csv").unlink(missing_ok=True)
    if checks:
        write_samples(checks, output / "check.csv")
    report_files(output, limit_pct, gain_window, command, started, elapsed, args.band)


def report_files(output, limit_pct, gain_window, command, started, elapsed, band, refits=()):
    """Summary from samples.csv, with the plain reruns of check.csv when there are any."""
    checked = read_samples(output / "samples.csv")
    summary = summarize(checked, limit_pct, gain_window)
    extra = "".join(f"\n{line}\n" for line in refits)
    if (output / "check.csv").is_file():
        extra += check_text(check_moves(checked, read_samples(output / "check.csv")))
    report(summary, limit_pct, gain_window, output, command, started, elapsed, band, extra)


def refit_all(output, options, limit_pct, band, jobs, command):
    """Every stored sample and check fitted again; returns the line that the summary gives it."""
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    folder = output / "model"
    nodesets = {name: folder / f"reference_{name}" / "nodeset.spice" for name in REFERENCES}
    if not all(path.is_file() for path in nodesets.values()):
        for name, (temp, vdd) in REFERENCES.items():
            nodesets[name] = reference_nodeset(folder / f"reference_{name}", options, temp, vdd)
    settings = Settings(options, band, nodesets, limit_pct)
    check_settings = replace(settings, fast=False, separate=True)
    tables = {"samples.csv": (settings, folder)}
    if (output / "check.csv").is_file():
        tables["check.csv"] = (check_settings, output / "check")

    # fit every table again, at most --jobs at a time
    counted = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for table, (table_settings, table_folder) in tables.items():
            stored = read_samples(output / table)
            say(f"fitting the {len(stored)} samples of {table} again")
            futures = [pool.submit(refit_or_rerun, record, table_settings, table_folder) for record in stored]
            records = []
            again = 0
            for future in as_completed(futures):
                record, how = future.result()
                records.append(record)
                if how != "refitted":
                    again += 1
                    say(f"seed {record['seed']} of {table} {how}: {record['status']}")
            write_samples(records, output / table)
            counted.append(f"{table} {len(records) - again} refitted and {again} simulated again")
    say(", ".join(counted))
    refit_command = shlex.join(["python3", "design/trim_yield.py", *sys.argv[1:]])
    return (f"The model was fitted again on the stored block vectors by `{refit_command}` on {started} UTC "
            f"({', '.join(counted)}, those because they had failed or their code moved).")


def report(summary, limit_pct, gain_window, output, command, started, elapsed, band, extra=""):
    text = summary_text(summary, limit_pct, gain_window, command, started, elapsed, band) + extra
    (output / "summary.md").write_text(text)
    print(text, flush=True)
    say(f"table in {output / 'samples.csv'}, summary in {output / 'summary.md'}")
    if summary["counts"]["failed"]:
        say(f"{summary['counts']['failed']} samples FAILED; each folder holds its sample.log")


if __name__ == "__main__":
    try:
        main()
    except (YieldError, BenchError) as error:
        print(f"trim_yield: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
