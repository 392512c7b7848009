"""Local loop margins of both CFOAs"""

import dataclasses
import math
import re

from wimtrimfilter.bench import BenchError, figure, fixture, main, say, simulate, write_deck

BENCH = "x_loop"

# break points: the shunt device of the X stage and of the output stage, each
# cut at its gate; the Z copy stays on the driving side, so the filter loop
# stays closed and only the local loop is opened
LOOPS = (("x", "XM3", "D", "dg"), ("o", "XM3O", "DO", "dog"))
CFOAS = ("xu1", "xu2")
CODES = (0, 15)


def probed_netlist(text):
    """Leaf netlist with a Tian probe at the gate of each local loop's shunt device."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\.subckt\s+cfoa\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError("the netlist holds no cfoa subcircuit")
    end = next((index for index in range(start, len(lines))
                if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError("the cfoa subcircuit has no .ends")

    # move each shunt gate onto its probe node
    for _, device, node, probe in LOOPS:
        found = False
        for index in range(start + 1, end):
            tokens = lines[index].split()
            if tokens and tokens[0].upper() == device:
                if len(tokens) < 6 or tokens[2] != node:
                    raise BenchError(f"cfoa's {device} has no gate on {node}")
                tokens[2] = probe
                lines[index] = " ".join(tokens)
                found = True
        if not found:
            raise BenchError(f"cfoa has no device {device}")

    # insert the probes before .ends
    probes = []
    for name, _, node, probe in LOOPS:
        probes.append(f"vprobe{name} {node} {probe} dc 0 ac 0")
        probes.append(f"iprobe{name} 0 {probe} dc 0 ac 0")
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


def control(code):
    """Two AC injections for every loop, then the margin of each."""
    lines = [".control", "alter vemf acmag=0"]
    for cfoa in CFOAS:
        for name, _, _, _ in LOOPS:
            source = f"xdut.{cfoa}.xamp"
            lines += [
                f"alter v.{source}.vprobe{name} acmag=1",
                "ac dec 40 1meg 20g",
                f"alter v.{source}.vprobe{name} acmag=0",
                f"alter i.{source}.iprobe{name} acmag=1",
                "ac dec 40 1meg 20g",
                f"alter i.{source}.iprobe{name} acmag=0",
            ]

    # combine the injections (Tian): T = (Tv Ti - 1) / (Tv + Ti + 2)
    plot = 0
    for cfoa in CFOAS:
        for name, _, node, probe in LOOPS:
            source = f"xdut.{cfoa}.xamp"
            voltage, current = f"ac{plot + 1}", f"ac{plot + 2}"
            plot += 2
            tag = f"{cfoa}_{name}"
            lines += [
                f"let tv = -{voltage}.{source}.{node.lower()} / {voltage}.{source}.{probe}",
                f"let ti = -{current}.v.{source}.vprobe{name}#branch"
                f" / ({current}.v.{source}.vprobe{name}#branch + 1)",
                f"let t_{tag} = (tv * ti - 1) / (tv + ti + 2)",
                f"let g_{tag} = mag(t_{tag})",
                f"let p_{tag} = 180 / pi * cph(t_{tag})",
                f"meas ac f_{tag} when g_{tag} = 1 fall = last",
                f"meas ac q_{tag} find p_{tag} when g_{tag} = 1 fall = last",
                f"echo loop {tag} code {code} unity $&f_{tag} phase $&q_{tag}",
            ]
    lines.append(".endc")
    return "\n".join(lines)


def phase_margin(phase_deg):
    """Margin of a return ratio from its phase at the last unity crossing.

    The filter loop holds the break node at low frequency, so the return
    ratio starts far below unity and its low-frequency phase is no reference.
    The phase is taken into (-360, 0] degrees, the lag of a loop with no
    right-half-plane pole.
    """
    lag = phase_deg - 360.0 * math.ceil(phase_deg / 360.0)
    return 180.0 + lag


def run_bench(run):
    netlist = run.directory / "cells_probed.spice"
    netlist.write_text(probed_netlist(run.netlist.read_text()))
    probed = dataclasses.replace(run, netlist=netlist)
    for code in CODES:
        say(BENCH, f"local loops of U1 and U2 at code {code}, {run.temp:g} C, {run.vdd:g} V")
        log = simulate(probed, write_deck(probed, f"x_loop_code{code}",
                                          fixture(code) + "\n" + control(code)))
        loops = re.findall(r"^loop (\S+) code \d+ unity (\S+) phase (\S+)$", log, re.MULTILINE)
        if len(loops) != len(CFOAS) * len(LOOPS):
            raise BenchError(f"code {code}: {len(loops)} loops read, "
                             f"{len(CFOAS) * len(LOOPS)} expected")
        for tag, unity, phase in loops:
            try:
                unity, phase = float(unity), float(phase)
            except ValueError:
                raise BenchError(f"code {code}: loop {tag} has no unity crossing") from None
            say(BENCH, f"{tag} loop at code {code}: unity gain at {unity / 1e6:.1f} MHz")
            figure("pm_deg", phase_margin(phase))
            figure("ugf_mhz", unity / 1e6)


if __name__ == "__main__":
    main(BENCH, run_bench)
