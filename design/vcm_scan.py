"""f0 after trim against the common-mode level, at one corner

Trims the filter at 27 C and 3.3 V in the chosen input set-up with the shipped
ratio table, then measures f0 at the four ends of supply and temperature. The
input is coupled through 10 nF (IN at the macro's own level) or driven at a DC
level, and VCM comes from vcm_gen or from an ideal source in its place, so that
the level that the cores want can be settled before vcm_gen is designed for it.
"""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bench  # noqa: E402
from benches.bench import ROOT, TRIM_TEMP, TRIM_VDD, local_run, read_wrdata, response, simulate  # noqa: E402
from wimtrimfilter.measure import peak  # noqa: E402
from wimtrimfilter.trim import TARGET_HZ  # noqa: E402
from wimtrimfilter.trim import MID_CODE, choose_code, load_ratio_table  # noqa: E402

HOLD = ((-20.0, 3.0), (-20.0, 3.6), (85.0, 3.0), (85.0, 3.6))


def top_netlist(directory, vcm):
    """The shipped top, or a copy whose VCM is an ideal source of vcm volts."""
    top = ROOT / "spice" / "wimtrimfilter.spice"
    if vcm is None:
        return top
    text = top.read_text()
    line = "xvcm VDD VSS ib4 vcm vcm_gen"
    if line not in text:
        raise SystemExit(f"vcm_scan: {top} has no line '{line}'")
    text = text.replace(line, f"xvcm VDD VSS ib4 vcm_unused vcm_gen\nvideal vcm VSS dc {vcm:g}")
    path = directory / "top.spice"
    path.write_text(text)
    return path


def sweep(run, top, name, code, in_dc, at_trim=False):
    """AC sweep at one code; returns f0 in Hz and the operating levels of VCM and IN."""
    coupled = in_dc is None
    body = bench.fixture(code, coupled=coupled)
    if not coupled:
        body = body.replace(f"dc {bench.INPUT_DC:g} ac 1", f"dc {in_dc:g} ac 1")
    lines = [f"* vcm_scan {name}", f".include {run.header}", f".include {run.netlist}", f".include {top}"]
    if at_trim:
        lines += [f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD:g}"]
    lines += [body, ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "print v(xdut.vcm) v(in)", f"ac {bench.SWEEP}",
              f"wrdata {name}.txt v(out) v(in) v(emf)", ".endc", ".end", ""]
    deck = run.directory / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = simulate(run, deck)
    levels = dict((key, float(value)) for key, value in
                  re.findall(r"^v\((xdut\.vcm|in)\)\s*=\s*(\S+)", log, re.MULTILINE))
    freq, to_emf, _ = response(read_wrdata(run.directory / f"{name}.txt"), f"{name}.txt")
    return peak(freq, to_emf, "Vout/Vemf").freq_hz, levels.get("xdut.vcm"), levels.get("in")


def one_condition(job):
    corner, vcm, in_dc, extracted, code, tag, temp, vdd = job
    directory = ROOT / "build" / "vcm_scan" / tag / f"{temp:g}C_{vdd:g}V"
    run = local_run(directory, corner, vdd, temp, extracted=extracted)
    top = top_netlist(run.directory, vcm)
    return sweep(run, top, "held", code, in_dc)


def grid_point(job):
    corner, vcm, in_dc, extracted, code, temp, vdd = job
    source = "coupled" if in_dc is None else f"dc{in_dc:g}"
    directory = ROOT / "build" / "vcm_scan" / f"grid_{corner}_{source}_vcm{vcm:g}" / f"{temp:g}C_{vdd:g}V"
    run = local_run(directory, corner, vdd, temp, extracted=extracted)
    top = top_netlist(run.directory, vcm)
    return sweep(run, top, "grid", code, in_dc)[0]


def grid(args, levels):
    """f0 at one code for each ideal VCM level and each condition, trim point first."""
    conditions = ((TRIM_TEMP, TRIM_VDD),) + HOLD
    jobs = [(args.corner, vcm, args.in_dc, args.extracted, args.code, temp, vdd)
            for vcm in levels for temp, vdd in conditions]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(grid_point, jobs))
    print(f"vcm_scan grid: {args.corner}, code {args.code}, source "
          f"{'coupled' if args.in_dc is None else f'at {args.in_dc:g} V'}, f0 in MHz at "
          + ", ".join(f"{temp:g} C {vdd:g} V" for temp, vdd in conditions))
    for index, vcm in enumerate(levels):
        row = results[index * len(conditions):(index + 1) * len(conditions)]
        print(f"vcm_scan grid: VCM {vcm:.3f} V  " + "  ".join(f"{f0 / 1e6:7.3f}" for f0 in row), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", help="ideal VCM levels in volts, with commas, each at --code and every condition")
    parser.add_argument("--code", type=int, default=MID_CODE, help="code of the grid")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold or ff_hot")
    parser.add_argument("--vcm", type=float, help="ideal VCM in volts in place of vcm_gen's output")
    parser.add_argument("--in-dc", type=float, help="source DC level in volts; without it IN is coupled through 10 nF")
    parser.add_argument("--extracted", help="extracted netlist of the drawn cfoa_core")
    parser.add_argument("--jobs", type=int, default=4, help="conditions run at once, one ngspice thread each")
    args = parser.parse_args()
    if args.grid:
        grid(args, [float(level) for level in args.grid.split(",")])
        return
    source = "coupled" if args.in_dc is None else f"dc{args.in_dc:g}"
    tag = f"{args.corner}_{source}_{'gen' if args.vcm is None else f'vcm{args.vcm:g}'}"

    # trim in the same set-up at 27 C and 3.3 V
    run = local_run(ROOT / "build" / "vcm_scan" / tag / "trim", args.corner, TRIM_VDD, TRIM_TEMP,
                    extracted=args.extracted)
    top = top_netlist(run.directory, args.vcm)
    f0_mid, vcm_trim, in_trim = sweep(run, top, "mid", MID_CODE, args.in_dc, at_trim=True)
    code = choose_code(f0_mid, load_ratio_table()).code
    print(f"vcm_scan: {args.corner}, source {source}, VCM {'from vcm_gen' if args.vcm is None else f'{args.vcm:g} V ideal'}, "
          f"{'extracted' if args.extracted else 'schematic'} core", flush=True)
    print(f"vcm_scan: trim at 27 C 3.3 V: mid-code f0 {f0_mid / 1e6:.3f} MHz, code {code}, "
          f"VCM {vcm_trim:.3f} V, IN {in_trim:.3f} V", flush=True)

    # hold at the four ends, side by side
    jobs = [(args.corner, args.vcm, args.in_dc, args.extracted, code, tag, temp, vdd) for temp, vdd in HOLD]
    with ProcessPoolExecutor(min(args.jobs, len(jobs))) as pool:
        results = list(pool.map(one_condition, jobs))
    worst = 0.0
    for (temp, vdd), (f0_hz, vcm, pin) in zip(HOLD, results):
        error = (f0_hz / TARGET_HZ - 1) * 100
        worst = max(worst, abs(error))
        print(f"vcm_scan: {temp:5.0f} C {vdd:.1f} V  f0 {f0_hz / 1e6:7.3f} MHz  error {error:+6.2f} %  "
              f"VCM {vcm:.3f} V  IN {pin:.3f} V", flush=True)
    print(f"vcm_scan: worst error {worst:.2f} %")


if __name__ == "__main__":
    main()
