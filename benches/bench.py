"""Command bench support"""

import os
import re
import subprocess
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wimtrimfilter.measure import peak
from wimtrimfilter.trim import MID_CODE, choose_code, code_bits, load_ratio_table

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27.0
TRIM_VDD = 3.3

# AC sweep for f0 and gain, 400 points a decade
SWEEP = "dec 400 20meg 300meg"

# Log lines that void a run. A singular matrix during the first operating-point
# iterations is not among them, because ngspice then falls back to a transient
# operating point, and a failure of that one is reported as an error.
FAILURE = re.compile(
    r"^\s*error|\berror:|simulation\(s\) aborted|timestep too small|"
    r"no such vector|can't find|cannot open|not found|transient op failed",
    re.IGNORECASE | re.MULTILINE)

# source DC level of the benches; CIN on chip blocks it, so it sets no node of the filter
INPUT_DC = 1.28

# series capacitor of a source coupled through a capacitor: 0.2 ohm at 70 MHz,
# so IN sits at the macro's own level and the source's DC is 0 V
COUPLING_CAP = "10n"

LEAF_CELLS = ("cfoa", "offset_comp", "trim_shunt", "trim_series", "bias", "vcm_gen", "out_buf")

CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs"),
}

# supply and temperature of each CI corner
CORNER_CONDITIONS = {"tt": (3.3, 27.0), "ss_cold": (3.0, -20.0), "ff_hot": (3.6, 85.0)}

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    """Raised when a simulation fails or its results cannot be read."""


@dataclass(frozen=True)
class Run:
    """Where one bench run works and what it simulates."""
    directory: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    corner: str


def say(bench, message):
    print(f"{bench}: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def from_environment():
    """Run conditions that signoff passes to a command bench."""
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(key, "").strip()
        if not value:
            raise BenchError(f"{key} is not set; run this bench through signoff")
        values[key] = value
    try:
        vdd = float(values["SIGNOFF_VDD"])
        temp = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key} names a missing file: {values[key]}")
    directory = Path(values["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    return Run(directory, Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]),
               vdd, temp, os.environ.get("SIGNOFF_CORNER", "unknown"))


def local_run(directory, corner="tt", vdd=3.3, temp=27.0, extracted=None):
    """Conditions for a run outside signoff, on the netlists under build/xschem.

    With extracted, the drawn cfoa_core's extracted netlist stands ahead of the
    leaf cells in place of cfoa and offset_comp, as in signoff's netlist.
    """
    if corner not in CORNER_LIBS:
        raise BenchError(f"unknown corner {corner!r}")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk_root / "libs.tech" / "ngspice" / "models"
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    # header with the kit corner
    mos, res, cap = CORNER_LIBS[corner]
    header = directory / "header.spice"
    header.write_text(
        f"* {corner} temp={temp:g} vdd={vdd:g}\n"
        f".lib {models / 'cornerMOShv.lib'} {mos}\n"
        f".lib {models / 'cornerRES.lib'} {res}\n"
        f".lib {models / 'cornerCAP.lib'} {cap}\n"
        ".option reltol=1e-4 method=gear rshunt=1e10\n"
        f".temp {temp:g}\n"
        f".param vdd={vdd:g}\n")

    # leaf netlists
    parts = []
    cells = LEAF_CELLS
    if extracted is not None:
        extracted = Path(extracted).resolve()
        if not extracted.is_file():
            raise BenchError(f"{extracted} is missing; run signoff extract signoff/cfoa_core.toml cfoa_core")
        parts.append(extracted.read_text())
        cells = tuple(cell for cell in LEAF_CELLS if cell not in ("cfoa", "offset_comp"))
    for cell in cells:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    if extracted is None:
        parts.append((ROOT / "spice" / "cfoa_core.spice").read_text())
    netlist = directory / "cells.spice"
    netlist.write_text("\n".join(parts))

    # start-up file with the kit's compiled models, read through SPICE_USERINIT_DIR
    osdi = pdk_root / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI_FILES]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(directory)
    return Run(directory, header, netlist, float(vdd), float(temp), corner)


def fixture(code, tones=(), coupled=False):
    """Filter with the pin drive and load of every bench.

    With tones, a list of (frequency, amplitude) pairs, the source carries
    those sines in place of its AC stimulus. With coupled, the source sits at
    0 V DC and reaches IN through a series capacitor after its 200 ohm.
    """
    lines = ["vsupply vdd 0 {vdd}", "iref vdd iref 20u"]
    level = 0.0 if coupled else INPUT_DC

    # source behind 200 ohm, with one series generator for each further tone;
    # the first sine carries the DC level, since a sine's offset replaces the
    # source's DC value in a transient
    if not tones:
        lines.append(f"vemf emf 0 dc {level:g} ac 1")
    else:
        nodes = ["emf"] + [f"tone{index}" for index in range(1, len(tones))] + ["0"]
        lines.append(f"vemf emf {nodes[1]} dc {level:g} "
                     f"sin({level:g} {tones[0][1]:.6g} {tones[0][0]:.9g})")
        for index, (freq, amplitude) in enumerate(tones[1:], start=1):
            lines.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                         f"sin(0 {amplitude:.6g} {freq:.9g})")
    if coupled:
        lines += ["rsource emf src 200 noisy=0", f"ccouple src in {COUPLING_CAP}"]
    else:
        lines.append("rsource emf in 200 noisy=0")
    lines += [
        "cload out 0 2p",
        "xdut vdd 0 iref in out t0 t1 t2 t3 wimtrimfilter",
    ]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} drive{bit} 0 {'{vdd}' if level else '0'}")
        lines.append(f"rtrim{bit} drive{bit} t{bit} 1k noisy=0")
    return "\n".join(lines)


def write_deck(run, name, body, at_trim=False):
    """Deck that includes the run's header, its cells and the filter above them."""
    lines = [
        f"* wimtrimfilter {name}",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {ROOT / 'spice' / 'wimtrimfilter.spice'}",
    ]

    # trim conditions override the header, since the last .temp and .param win
    if at_trim:
        lines += [f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD:g}"]
    lines += [body, ".end", ""]
    path = run.directory / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def simulate(run, deck):
    """Run ngspice in batch on one thread and fail on any error in its log."""
    log = deck.with_suffix(".log")
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log), str(deck)], cwd=run.directory,
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}\n{tail(text)}")
    found = FAILURE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"ngspice reported a failure on {deck.name}: {line.strip()}\n{tail(text)}")
    if "Transient op started" in text:
        print(f"ngspice: {deck.name} took its operating point from a transient", flush=True)
    return text


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector comes as two columns under the same name and is
    returned as one complex array. The scale is returned under its own name.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path.name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path.name} is garbled: {error}") from None
    if not names or data.shape[0] == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path.name} has {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds NaN or infinite values")

    # pair the real and imaginary columns
    vectors = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def vector(vectors, name, source="results"):
    if name not in vectors:
        raise BenchError(f"{source} hold no vector {name}")
    return vectors[name]


def sweep_codes(run, name, codes):
    """AC sweeps at several codes, one deck each.

    Each code gets its own operating point from scratch, because a chain of
    alter commands once left ngspice for minutes in a transient operating
    point that a fresh start finds in seconds.
    """
    return {code: sweep(run, f"{name}_code{code}", code) for code in codes}


def ac_body(code, name, more=(), coupled=False):
    """Filter at one code with an AC sweep written to NAME.txt, and more commands after it."""
    return "\n".join([
        fixture(code, coupled=coupled),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {SWEEP}",
        f"wrdata {name}.txt v(out) v(in) v(emf)",
        *more,
        ".endc",
    ])


def sweep(run, name, code, at_trim=False, coupled=False):
    """AC sweep of the filter at one code, as frequency, Vout/Vemf and Vout/Vin."""
    simulate(run, write_deck(run, name, ac_body(code, name, coupled=coupled), at_trim))
    return response(read_wrdata(run.directory / f"{name}.txt"), f"{name}.txt")


def response(vectors, source):
    freq = vector(vectors, "frequency", source)
    out = vector(vectors, "v(out)", source)
    pin = vector(vectors, "v(in)", source)
    emf = vector(vectors, "v(emf)", source)
    if np.any(np.abs(pin) == 0) or np.any(np.abs(emf) == 0):
        raise BenchError(f"{source} has a zero input")
    return freq, out / emf, out / pin


def trim(run, bench, coupled=False):
    """Mid-code f0 at 27 C and 3.3 V, and the code that the procedure gives for it."""
    say(bench, f"trimming at {TRIM_TEMP:g} C and {TRIM_VDD:g} V (corner {run.corner})")
    freq, to_emf, _ = sweep(run, "trim_mid_code", MID_CODE, at_trim=True, coupled=coupled)
    measured = peak(freq, to_emf, "Vout/Vemf at the mid code")
    result = choose_code(measured.freq_hz, load_ratio_table())
    say(bench, f"mid-code f0 {measured.freq_hz / 1e6:.3f} MHz, code {result.code}, "
               f"predicted residual {result.residual_pct:+.2f} %")
    return result


def main(bench, work):
    """Run a bench function under signoff and turn every failure into a non-zero exit."""
    try:
        work(from_environment())
    except Exception as error:
        print(f"{bench}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
