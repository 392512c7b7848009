"""Block benches at the corner crossings"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.bench import FAILURE, OSDI_FILES, tail  # noqa: E402

OUTPUT = ROOT / "build" / "crossings"
MAX_JOBS = 2


class CrossingError(RuntimeError):
    """Raised when a run fails or a figure is missing or garbled."""


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    rc: str
    vdd: float
    temp: float

    def describe(self):
        return f"{self.mos}, RC {self.rc}, {self.vdd:g} V, {self.temp:g} C"


# The tt row is the reference that the crossings are read against.
CROSSINGS = (
    Crossing("tt", "mos_tt", "typ", 3.3, 27),
    Crossing("ff_hot_3v0", "mos_ff", "bcs", 3.0, 85),
    Crossing("ss_cold_3v6", "mos_ss", "wcs", 3.6, -20),
    Crossing("sf", "mos_sf", "typ", 3.3, 27),
    Crossing("sf_cold", "mos_sf", "typ", 3.3, -20),
    Crossing("sf_hot", "mos_sf", "typ", 3.3, 85),
    Crossing("fs", "mos_fs", "typ", 3.3, 27),
    Crossing("fs_cold", "mos_fs", "typ", 3.3, -20),
    Crossing("fs_hot", "mos_fs", "typ", 3.3, 85),
    Crossing("ss_rcbcs_cold", "mos_ss", "bcs", 3.0, -20),
    Crossing("ff_rcwcs_hot", "mos_ff", "wcs", 3.6, 85),
)


@dataclass(frozen=True)
class Bench:
    """One deck, the view it simulates and the figures it must print.

    figures maps each name to the number of times the deck prints it.
    """
    block: str
    name: str
    deck: str
    view: str
    figures: dict
    shown: tuple = ()


# Design decks that no row of the filter's configuration judges. Every bench
# with a row runs at the crossings through signoff/crossings.toml instead.
# Longest first, so that the two job slots finish together.
BENCHES = (
    Bench("cfoa", "cfoa_headroom", "design/cfoa_headroom.sp", "schematic", {},
          shown=("idle_margin_v", "idle_weakest", "below_zero", "x_minus_y_mv")),
    Bench("cfoa", "cfoa_ac", "design/cfoa_ac.sp", "schematic",
          {"iq_x1_ua": 1, "lag_sum_deg": 1, "rn_re": 1, "ro_re": 1, "rn_rppd": 1, "ro_rppd": 1,
           "u1_izix_deg": 1, "u2_izix_deg": 1}),
    Bench("bias", "bias_servo", "design/bias_servo.sp", "schematic",
          {"rn_over_rg": 1, "ib_ua": 1, "dc_ppm_per_v": 1}),
    Bench("out_buf", "out_buf", "design/out_buf.sp", "schematic",
          {"idd_ua": 1, "shift_mv": 1, "gain_db": 1, "phase_deg": 1, "vdd_to_out_db": 1}),
    Bench("vcm_gen", "vcm_gen", "design/vcm_gen.sp", "schematic",
          {"vcm_v": 1, "supply_ua": 1, "vcm_shift_mv": 1, "settle_us": 1}),
    Bench("offset loop", "core_offset", "benches/core_offset.sp", "extracted", {"vos_mv": 1}),
)

OTHER_CELLS = ("bias", "vcm_gen", "trim_series", "trim_shunt", "out_buf")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)
MARGIN_LINE = re.compile(r"^margin\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
CASE_LINE = re.compile(r"^case\s+(dy=\S+\s+ix=\S+)\s*$", re.MULTILINE)


def say(message):
    print(f"crossings: {message}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{what} is garbled: {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"{what} is not finite: {text!r}")
    return value


def parse_figures(log, expected):
    """Values printed as 'name = number', for every expected name.

    Each name must appear exactly the expected number of times, and every value
    must be a finite number.
    """
    found = {}
    for match in FIGURE_LINE.finditer(log):
        name = match.group(1)
        if name in expected:
            found.setdefault(name, []).append(number(match.group(2), name))
    for name, count in expected.items():
        values = found.get(name, [])
        if len(values) != count:
            raise CrossingError(f"{name} printed {len(values)} times, expected {count}")
    return found


def parse_margins(log, devices):
    """Vds - Vdsat of every device in every headroom case, and X - Y of each case."""
    cases = [(match.start(), match.group(1)) for match in CASE_LINE.finditer(log)]
    if not cases:
        raise CrossingError("the headroom run printed no case")
    margins = {}
    offsets = []
    for index, (start, case) in enumerate(cases):
        end = cases[index + 1][0] if index + 1 < len(cases) else len(log)
        seen = {}
        for match in MARGIN_LINE.finditer(log, start, end):
            seen[match.group(1)] = number(match.group(2), f"margin {match.group(1)} at {case}")
        missing = [device for device in devices if device not in seen]
        if missing:
            raise CrossingError(f"no margin for {', '.join(missing)} at {case}")
        if "x_minus_y_mv" not in seen:
            raise CrossingError(f"no x_minus_y_mv at {case}")
        offsets.append(seen["x_minus_y_mv"])
        for device in devices:
            margins[(case, device)] = seen[device]
    return margins, offsets


def headroom_figures(margins, offsets, idle="dy=0 ix=0"):
    """Weakest device at the idle case, and every device below zero in any case.

    The offset loop follows a DC shift of Y, so at the shifted cases its
    steering devices can reach their ends without the signal path clipping.
    """
    at_idle = {device: value for (case, device), value in margins.items() if case == idle}
    if not at_idle:
        raise CrossingError(f"the headroom run has no case {idle}")
    device, lowest = min(at_idle.items(), key=lambda item: item[1])
    below = sorted({name for (_, name), value in margins.items() if value < 0})
    return {
        "idle_margin_v": [lowest],
        "idle_weakest": [device],
        "below_zero": [", ".join(below) if below else "none"],
        "x_minus_y_mv": [f"{min(offsets):.1f} to {max(offsets):.1f}"],
    }


@dataclass
class Result:
    bench: Bench
    crossing: Crossing
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0
    notes: list = field(default_factory=list)


def header_text(crossing, options):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* crossing {crossing.name}: {crossing.describe()}",
        f".lib {models / 'cornerMOSlv.lib'} {crossing.mos}",
        f".lib {models / 'cornerMOShv.lib'} {crossing.mos}",
        f".lib {models / 'cornerRES.lib'} res_{crossing.rc}",
        f".lib {models / 'cornerCAP.lib'} cap_{crossing.rc}",
        f".option {options}",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
        "",
    ])


def cells_text(view):
    """Includes for one view of the core, with the schematic of every other cell."""
    xschem = ROOT / "build" / "xschem"
    if view == "extracted":
        core = [ROOT / "build" / "extracted" / "cfoa_core.spice"]
    elif view == "schematic":
        core = [xschem / "cfoa.spice", xschem / "offset_comp.spice", ROOT / "spice" / "cfoa_core.spice"]
    else:
        raise CrossingError(f"unknown view {view!r}")
    paths = core + [xschem / f"{cell}.spice" for cell in OTHER_CELLS]
    for path in paths:
        if not path.is_file():
            raise CrossingError(f"{path.relative_to(ROOT)} is missing; run make crossings")
    return "".join(f".include {path}\n" for path in paths)


def margin_lines():
    """Vds - Vdsat of every MOS in the headroom deck's core, named as the design script names them."""
    lines = []
    devices = []
    for cell, instance in (("cfoa", "xamp"), ("offset_comp", "xcomp")):
        netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
        for line in netlist.read_text().splitlines():
            words = line.split()
            model = next((word for word in words if word.startswith("sg13_hv_")), None)
            if not words or not words[0].upper().startswith("X") or model is None:
                continue
            device = words[0].lower()
            handle = f"@n.xu.{instance}.{device}.n{model}"
            label = f"{cell}.{words[0]}"
            variable = f"m_{cell}_{device}"
            lines.append(f"let {variable} = abs({handle}[vds]) - {handle}[vdss]")
            lines.append(f"echo margin {label} $&{variable}")
            devices.append(label)
    return "\n".join(lines), devices


def prepare_deck(source, margins=""):
    """The deck with the run's header and cells, and its own paths made absolute.

    A deck that includes corner.inc gets it from the run folder. Any other deck
    gets corner.inc and cells.inc after its title line, as signoff puts its
    header there.
    """
    lines = source.read_text().splitlines()
    if not lines:
        raise CrossingError(f"{source} is empty")
    includes = [re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE) for line in lines]
    targets = [match.group(1) for match in includes if match]
    output = [lines[0]]
    if "corner.inc" not in targets:
        output += [".include corner.inc", ".include cells.inc"]
    for line, match in zip(lines[1:], includes[1:]):
        if match:
            target = match.group(1)
            if target == "spice/cfoa_core.spice":
                continue
            if not Path(target).is_absolute() and (ROOT / target).is_file():
                line = f".include {ROOT / target}"
        output.append(line)
        if line.lower().startswith("* device margins"):
            output.append(margins)
    return "\n".join(output) + "\n"


def spiceinit_text():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


def check_log(log, deck_name):
    found = FAILURE.search(log)
    if found:
        start = log.rfind("\n", 0, found.start()) + 1
        end = log.find("\n", found.end())
        line = log[start:end if end >= 0 else len(log)].strip()
        raise CrossingError(f"ngspice reported a failure on {deck_name}: {line}")


def run_one(bench, crossing, options):
    result = Result(bench, crossing)
    started = time.monotonic()
    directory = OUTPUT / crossing.name / bench.name
    try:
        directory.mkdir(parents=True, exist_ok=True)

        # write the run folder
        (directory / ".spiceinit").write_text(spiceinit_text())
        (directory / "corner.inc").write_text(header_text(crossing, options))
        (directory / "cells.inc").write_text(cells_text(bench.view))
        margins, devices = margin_lines() if bench.name == "cfoa_headroom" else ("", [])
        deck = directory / f"{bench.name}.sp"
        deck.write_text(prepare_deck(ROOT / bench.deck, margins))

        # simulate
        # Keep stderr apart, because its notes would otherwise land inside printed lines.
        log_path = directory / f"{bench.name}.log"
        errors_path = directory / f"{bench.name}.err"
        with log_path.open("w") as output, errors_path.open("w") as errors:
            process = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdin=subprocess.DEVNULL,
                                     stdout=output, stderr=errors)
        log = log_path.read_text(errors="replace")
        messages = errors_path.read_text(errors="replace")
        if process.returncode != 0:
            raise CrossingError(f"ngspice exited with {process.returncode}\n{tail(log + messages)}")
        check_log(log + messages, deck.name)
        if "Transient op started" in log + messages:
            result.notes.append("operating point from a transient")

        # read the figures
        result.figures = parse_figures(log, bench.figures)
        if bench.name == "cfoa_headroom":
            result.figures.update(headroom_figures(*parse_margins(log, devices)))
    except (CrossingError, OSError) as error:
        result.error = str(error)
    result.seconds = time.monotonic() - started
    return result


def show(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def figure_text(result):
    names = list(result.bench.figures) + list(result.bench.shown)
    parts = []
    for name in names:
        if name in result.figures:
            parts.append(f"{name} {' / '.join(show(value) for value in result.figures[name])}")
    return ", ".join(parts)


def result_text(result):
    if result.error:
        return "FAILED: " + result.error.splitlines()[0]
    return ", ".join(["ran"] + result.notes)


def write_table(results, command, elapsed):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    order = {bench.name: index for index, bench in enumerate(sorted(BENCHES, key=lambda b: (b.block, b.name)))}
    crossing_order = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    results = sorted(results, key=lambda r: (order[r.bench.name], crossing_order[r.crossing.name]))

    # write the markdown table, one section per bench
    lines = [f"Generated by `{command}` in {elapsed / 60:.1f} min.", ""]
    lines += ["| Crossing | Models, RC, supply, temperature |", "|---|---|"]
    lines += [f"| {crossing.name} | {crossing.describe()} |" for crossing in CROSSINGS]
    current = None
    for result in results:
        if result.bench.name != current:
            current = result.bench.name
            bench = result.bench
            lines += ["", f"### {bench.block}: {bench.name} ({bench.deck}, {bench.view})", "",
                      "| Crossing | Figures | Result |", "|---|---|---|"]
        lines.append(f"| {result.crossing.name} | {figure_text(result)} | {result_text(result)} |")
    (OUTPUT / "table.md").write_text("\n".join(lines) + "\n")

    # write the same as CSV
    with (OUTPUT / "table.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "bench", "view", "crossing", "figures", "result", "seconds"])
        for result in results:
            writer.writerow([result.bench.block, result.bench.name, result.bench.view, result.crossing.name,
                             figure_text(result), result_text(result), f"{result.seconds:.1f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS],
                        help="run this crossing only (repeatable)")
    parser.add_argument("--bench", action="append", choices=[b.name for b in BENCHES],
                        help="run this bench only (repeatable)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args()

    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    benches = [b for b in BENCHES if not args.bench or b.name in args.bench]
    config = tomllib.loads((ROOT / "signoff" / "wimtrimfilter.toml").read_text())
    options = config["spice"]["options"]
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    command = "python3 design/crossings.py " + " ".join(sys.argv[1:]) if sys.argv[1:] else "make crossings"

    # run every bench at every crossing, two at a time
    say(f"{len(jobs)} runs, {args.jobs} at a time, in {OUTPUT.relative_to(ROOT)}")
    started = time.monotonic()
    results = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, bench, crossing, options) for bench, crossing in jobs]
        for future in as_completed(futures):
            result = future.result()
            results.append(result)
            say(f"[{len(results)}/{len(jobs)}] {result.bench.name} at {result.crossing.name}: "
                f"{result_text(result)} ({result.seconds:.0f} s)")
            if result.error:
                print(f"crossings: {result.bench.name} at {result.crossing.name} FAILED\n{result.error}",
                      file=sys.stderr, flush=True)
    elapsed = time.monotonic() - started
    write_table(results, command, elapsed)

    # summary
    failed = [r for r in results if r.error]
    say(f"table in {(OUTPUT / 'table.md').relative_to(ROOT)}, {elapsed / 60:.1f} min")
    say(f"{len(results) - len(failed)} runs gave every figure, {len(failed)} FAILED")
    for result in failed:
        print(f"crossings: FAILED {result.bench.name} at {result.crossing.name}: {result.error.splitlines()[0]}",
              file=sys.stderr, flush=True)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
