"""Reading signoff sim run folders"""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from benches.bench import BenchError, read_wrdata, vector

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "wimtrimfilter.toml"


class PlotError(RuntimeError):
    """Raised when a run left a file or value that a plot needs missing or garbled."""


@dataclass(frozen=True)
class Conditions:
    """What one run simulated, and when."""
    process: str
    temp: float
    vdd: float
    view: str
    date: str

    def describe(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, {self.view}, run {self.date}"


def bench_folders(out, bench):
    """Run folders that signoff sim left for one bench under its --out folder."""
    parent = Path(out) / "spec" / bench
    if not parent.is_dir():
        raise PlotError(f"{parent} is missing; run signoff sim for {bench} first")
    folders = sorted(path for path in parent.iterdir() if path.is_dir())
    if not folders:
        raise PlotError(f"{parent} holds no run folder")
    return folders


def one_folder(out, bench):
    """The single run folder of a bench run at one corner and one condition."""
    folders = bench_folders(out, bench)
    if len(folders) != 1:
        names = ", ".join(folder.name for folder in folders)
        raise PlotError(f"expected one {bench} run, found {len(folders)} ({names}); "
                        "run signoff sim with --corner tt --at temp=27")
    return folders[0]


def read_table(path, names):
    """Named vectors of an ngspice wrdata file."""
    try:
        vectors = read_wrdata(path)
        return [vector(vectors, name, Path(path).name) for name in names]
    except BenchError as error:
        raise PlotError(f"{path}: {error}") from None


def printed(path, name):
    """Every value printed as 'name = number' in a log, in order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    for line in path.read_text(errors="replace").splitlines():
        found = pattern.match(line)
        if not found:
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number: {found.group(1)!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is not finite: {found.group(1)!r}")
        values.append(value)
    return values


def printed_once(path, name):
    values = printed(path, name)
    if len(values) != 1:
        raise PlotError(f"{path}: expected one {name}, found {len(values)}")
    return values[0]


def conditions(folder):
    """Process, temperature, supply and core view of a run, from its own deck and cells."""
    folder = Path(folder)
    header = folder / "header.spice"
    if not header.is_file():
        header = folder / "run.sp"
    if not header.is_file():
        raise PlotError(f"{folder} holds neither header.spice nor run.sp")
    text = header.read_text(errors="replace")

    # the last .temp and .param of a name win, as in ngspice
    process = re.findall(r"^\.lib\s+\S*cornerMOShv\.lib\s+mos_([a-z]+)", text, re.MULTILINE)
    temp = re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not process or not temp or not vdd:
        raise PlotError(f"{header} names no MOS corner, .temp or vdd")
    try:
        temp, vdd = float(temp[-1]), float(vdd[-1])
    except ValueError:
        raise PlotError(f"{header}: .temp or vdd is not a number") from None

    # tell the extracted core from its schematic
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} is missing")
    cells_text = cells.read_text(errors="replace")
    if re.search(r"^\*\s*cfoa_core, extracted", cells_text, re.MULTILINE):
        view = "extracted core"
    elif re.search(r"^\.subckt\s+cfoa_core\b", cells_text, re.MULTILINE | re.IGNORECASE):
        view = "schematic core"
    else:
        raise PlotError(f"{cells} holds no cfoa_core")

    stamp = datetime.fromtimestamp(header.stat().st_mtime, timezone.utc)
    return Conditions(process[-1], temp, vdd, view, stamp.strftime("%Y-%m-%d"))


def row_samples(figure, config=CONFIG):
    """Mismatch samples of the rows that judge a figure, through the configuration's includes."""
    found = set()
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"{path}: {error}") from None
        includes = data.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        found |= {row["samples"] for row in data.get("spec", [])
                  if row.get("figure") == figure and "samples" in row}
    if len(found) != 1:
        raise PlotError(f"expected one sample count for {figure}, found {sorted(found)}")
    return found.pop()


def generator(script):
    return f"generated by make plots (plots/{script}.py)"


def run_script(name, work):
    """Run a plot script and turn every failure into a non-zero exit."""
    try:
        work()
    except Exception as error:
        print(f"{name}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

