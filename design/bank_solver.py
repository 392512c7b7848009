"""Filter top and trim bank solver"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benches.bench import CORNER_CONDITIONS, INPUT_DC, local_run, read_wrdata, response  # noqa: E402
from wimtrimfilter.measure import half_power_q, peak  # noqa: E402
from wimtrimfilter.trim import AIM_HZ  # noqa: E402

import banks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
SOLUTION = DESIGN / "bank_solution.json"

# the mid code is solved onto the trim aim, so that the range centres on it
F0_HZ = AIM_HZ
Q_TARGET = 5.0
CODES = 16
MID = 8

# impedance level of the dynamic-range study at G = 3: Rq is one series bank and
# R1 three in parallel (700 ohm), and Rb with Rn2 gives U2's Z node 1.0 kohm at Q 5
SERIES_MID_OHM = 2100.0
SHUNT_MID_OHM = 425.0
R1_BANKS = 3

# designed range with margin for the corners
LOW_TARGET_PCT = -20.3
NEWTON_STEPS = 12
LEAD_STEPS = 6
CALIBRATIONS = 4
TRANSISTOR_RF_OHM = 50.0
BISECTIONS = 9
SHUNT_STEPS = np.linspace(0.034, 0.038, 3)

# input coupling capacitor: six plates of the kit's largest cap_cmim (75 um
# square, 8.45 pF each), 51 pF in all, 45 ohm at 70 MHz against the 900 ohm of
# the source and R1, and a high-pass corner near 3.5 MHz
COUPLING_PLATES = 6
COUPLING_SIDE_UM = 75.0

# core figures printed by the CFOA design benches, and the model parameter each sets
CORE_FIGURES = {
    "rn_re": ("core_rn", 1.0),
    "kxy": ("core_ax", 1.0),
    "alpha_mag": ("core_az", 1.0),
    "rz_kohm": ("core_rz", 1e3),
    "cz_ff": ("core_cz", 1e-15),
    "cn_ff": ("core_cn", 1e-15),
    "ro_re": ("core_ro", 1.0),
}
# a lag in degrees at 70 MHz becomes a time constant
CORE_LAGS = {"alpha_deg": "core_tz", "kxy_deg": "core_tx"}

MODEL_DEFAULTS = {
    "core_ax": 0.9, "core_tx": 0.0, "core_rn": 150.0, "core_cn": 0.2e-12, "core_az": 1.0,
    "core_tz": 120e-12, "core_cz": 0.2e-12, "core_rz": 300e3, "core_ao": 0.9,
    "core_to": 30e-12, "core_ro": 150.0,
}


def say(message):
    print(f"bank_solver: {message}", flush=True)


def core_from_logs(paths):
    """Model parameters from the key = value lines of the CFOA design benches."""
    params = dict(MODEL_DEFAULTS)
    found = set()
    for path in paths:
        for line in Path(path).read_text(errors="replace").splitlines():
            match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if not match:
                continue
            key, value = match.group(1), float(match.group(2))
            if key in CORE_FIGURES:
                name, scale = CORE_FIGURES[key]
                params[name] = value * scale
                found.add(key)
            elif key in CORE_LAGS:
                params[CORE_LAGS[key]] = max(0.0, -value) * math.pi / 180 / (2 * math.pi * F0_HZ)
                found.add(key)
    missing = sorted((set(CORE_FIGURES) | set(CORE_LAGS)) - found)
    if missing:
        say(f"kept model defaults for {', '.join(missing)}")
    return params


def law(design, code):
    """Series bank resistance and shunt bank conductance at one code."""
    series = design["series_mid"] * (1 - design["series_step"] * (code - MID))
    shunt = (1 + design["shunt_step"] * (code - MID)) / design["shunt_mid"]
    return series, shunt


# extracted netlist of the drawn core, used in place of its schematic when given
EXTRACTED = None


def deck(run, core, design, codes, real=False, kit=False):
    """Filter on the CCII model, one AC sweep a code.

    The capacitors are ideal. The banks are ideal resistors on the law, or with
    real=True the netlisted bank schematics driven from the trim pins. With
    kit=True the top is the product's, with cap_cmim and rppd at the run's corner.
    """
    real = real or kit
    lines = ["* bank solver filter", f".include {run.header}"]
    if core is None:
        if EXTRACTED:
            cells = ("bias", "vcm_gen", "out_buf")
            lines += [f".include {ROOT / 'build' / 'xschem' / (cell + '.spice')}" for cell in cells]
            lines.append(f".include {EXTRACTED}")
        else:
            cells = ("cfoa", "offset_comp", "bias", "vcm_gen", "out_buf")
            lines += [f".include {ROOT / 'build' / 'xschem' / (cell + '.spice')}" for cell in cells]
            lines.append(f".include {ROOT / 'spice' / 'cfoa_core.spice'}")
    else:
        params = " ".join(f"{key}={value:.6g}" for key, value in core.items())
        lines += [f".include {DESIGN / 'cfoa_model.spice'}", f".param {params}",
                  f".include {DESIGN / 'bias_standin.spice'}",
                  f".include {ROOT / 'build' / 'xschem' / 'vcm_gen.spice'}",
                  f".include {ROOT / 'build' / 'xschem' / 'out_buf.spice'}"]
    if real:
        lines += [f".include {ROOT / 'build' / 'xschem' / 'trim_series.spice'}",
                  f".include {ROOT / 'build' / 'xschem' / 'trim_shunt.spice'}"]
    else:
        lines += [".param rser=700 gsh=2m",
                  ".subckt trim_series VDD VSS A B T0 T1 T2 T3", "r A B {rser}", ".ends",
                  ".subckt trim_shunt VDD VSS A B T0 T1 T2 T3", "r A B {1/gsh}", ".ends"]
    lines += [
        top_text(design, ideal=not kit),
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 20u",
        f"vemf emf 0 dc {INPUT_DC:g} ac 1",
        "rsource emf in 200",
        "cload out 0 2p",
        "xdut vdd 0 iref in out t0 t1 t2 t3 wimtrimfilter",
        *[f"vt{bit} d{bit} 0 0\nrt{bit} d{bit} t{bit} 1k" for bit in range(4)],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in codes:
        series, shunt = law(design, code)
        if real:
            lines += [f"alter vt{bit} dc = {run.vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        else:
            lines += [f"alterparam rser={series:.6g}", f"alterparam gsh={shunt:.6g}", "reset"]
        lines += [
                  "ac dec 400 20meg 300meg", f"wrdata code{code}.txt v(out) v(in) v(emf)"]
        if not real:
            lines.append(f"wrdata loop{code}.txt v(xdut.o1) v(xdut.o2) v(xdut.x1) v(in)")
    lines += [".endc", ".end", ""]
    path = run.directory / "solver.sp"
    path.write_text("\n".join(lines))
    return path


def excess_phase_deg(path, f0, design, code):
    """Sum of both integrators' phase errors at f0, a lead positive.

    U2 gives O2 = -O1 / (s Rb C2) and U1 gives O1 = -Ix1 / (s C1), so each
    ideal integrator turns its input by +90 deg. Ix1 comes from the node
    voltages and the ideal banks of the solver deck.
    """
    vectors = read_wrdata(path)
    index = int(np.argmin(np.abs(vectors["frequency"] - f0)))
    o1, o2, x1, pin = (vectors[name][index] for name in ("v(xdut.o1)", "v(xdut.o2)", "v(xdut.x1)", "v(in)"))
    series, _ = law(design, code)
    current = (pin - x1) / (series / int(design.get("r1_banks", R1_BANKS))) + (o1 - x1) / (series + design["rf"])
    error2 = math.degrees(np.angle(o2 / o1)) - 90
    error1 = math.degrees(np.angle(o1 / current)) - 90
    return error1 + error2


def evaluate(run, core, design, codes, real=False, kit=False):
    """f0, pin peak gain, Q and loop phase at each code."""
    real = real or kit
    path = deck(run, core, design, codes, real, kit)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run.directory, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name}:\n{result.stdout[-2000:]}")
    figures = {}
    for code in codes:
        freq, to_emf, to_pin = response(read_wrdata(run.directory / f"code{code}.txt"), f"code{code}")
        f0 = peak(freq, to_emf).freq_hz
        phase = math.nan if real else excess_phase_deg(run.directory / f"loop{code}.txt", f0, design, code)
        figures[code] = (f0, peak(freq, to_pin).gain_db, half_power_q(freq, to_emf), phase)
    return figures


def solve_mid(run, core, design, real=False, names=("c1", "c2", "rf")):
    """C1, C2 and the Rq fixed part (or the phase lead) for f0, Q and 0 dB at the pin at the mid code."""

    def error(values):
        trial = dict(design, **dict(zip(names, np.exp(values))))
        f0, gain, quality, _ = evaluate(run, core, trial, [MID], real)[MID]
        return np.array([math.log(f0 / F0_HZ), gain * math.log(10) / 20, math.log(quality / Q_TARGET)])

    # damped Newton on the logarithms
    values = np.log(np.array([design[name] for name in names]))
    for step in range(NEWTON_STEPS):
        current = error(values)
        say(f"mid code step {step}: f0 {F0_HZ * math.exp(current[0]) / 1e6:.3f} MHz, "
            f"gain {current[1] * 20 / math.log(10):+.3f} dB, Q {Q_TARGET * math.exp(current[2]):.3f}, "
            + ", ".join(f"{n} {v:.4g}" for n, v in zip(names, np.exp(values))))
        if np.max(np.abs(current)) < 1e-3:
            design.update(zip(names, np.exp(values)))
            return design
        jacobian = np.zeros((3, 3))
        for column in range(3):
            probe = values.copy()
            probe[column] += 0.05
            jacobian[:, column] = (error(probe) - current) / 0.05
        values = values + np.clip(-np.linalg.solve(jacobian, current), -0.4, 0.4)
        if names[2] == "rf":
            values[2] = max(values[2], math.log(20.0))
    design.update(zip(names, np.exp(values)))
    say("the mid code did not converge in this round")
    return design


def solve_lead(run, core, design, rn):
    """Lead across Rb that brings the loop's excess phase at f0 to zero, then the mid code again.

    A loop that already leads gets no capacitor, since a cap_cmim across Rb can only add lead.
    """
    omega = 2 * math.pi * F0_HZ
    rb = design["shunt_mid"]
    for step in range(LEAD_STEPS):
        f0, gain, quality, phase = evaluate(run, core, design, [MID])[MID]
        say(f"lead step {step}: Cc {design['cc'] * 1e15:.0f} fF, loop phase at f0 {phase:+.3f} deg, "
            f"f0 {f0 / 1e6:.3f} MHz, gain {gain:+.3f} dB, Q {quality:.3f}")
        settled = abs(f0 / F0_HZ - 1) < 1e-3 and abs(gain) < 0.01 and abs(quality / Q_TARGET - 1) < 2e-3
        if settled and (abs(phase) < 0.05 or (phase > 0 and design["cc"] == 0)):
            return design
        lead = math.atan(omega * rb * design["cc"] * rb / (rb + rn))
        wanted = lead - math.radians(phase)
        design["cc"] = max(0.0, math.tan(wanted) * (rb + rn) / (omega * rb ** 2))
        design = solve_mid(run, core, design)
    raise RuntimeError("the mid code and its lead did not settle")


def steps_pct(f0):
    return [100 * (f0[code] / f0[code - 1] - 1) for code in range(1, CODES)]


def solve_law(run, core, design):
    """Series and shunt steps: low end on target, then the smallest largest step."""
    best = None
    for shunt_step in SHUNT_STEPS:
        low, high = 0.0, 0.1
        for _ in range(BISECTIONS):
            trial = dict(design, series_step=(low + high) / 2, shunt_step=shunt_step)
            figures = evaluate(run, core, trial, [0, MID])
            low_pct = 100 * (figures[0][0] / figures[MID][0] - 1)
            if low_pct > LOW_TARGET_PCT:
                low = trial["series_step"]
            else:
                high = trial["series_step"]
        trial["series_step"] = high
        figures = evaluate(run, core, trial, range(CODES))
        f0 = [figures[code][0] for code in range(CODES)]
        largest = max(steps_pct(f0))
        high_pct = 100 * (f0[-1] / f0[MID] - 1)
        say(f"shunt step {shunt_step:.4f}, series step {high:.4f}: largest step {largest:.3f} %, "
            f"high end {high_pct:+.2f} %")
        if high > 0.099 or high_pct < -LOW_TARGET_PCT:
            continue
        if best is None or largest < best[0]:
            best = (largest, trial, figures)
    if best is None:
        raise RuntimeError("no law reached the designed range")
    return best[1], best[2]


# law search on the system model: shunt steps tried, model refits at each f0
MODEL_SHUNT_STEPS = np.arange(0.020, 0.0401, 0.0025)
MODEL_REFITS = 3
HIGH_MARGIN_PCT = 0.5
SECANT_STEPS = 4


def model_f0(raw, fitted, design, code):
    """f0 of the system model at one code, its banks moved from the fitted mid code by the law."""
    from benches import blocks
    from wimtrimfilter import model

    series, shunt = law(design, code)
    scale_series = series / design["series_mid"]
    scale_shunt = 1 / (shunt * design["shunt_mid"])
    lead_banks = int(design.get("lead_banks", 0))
    lead = design["series_mid"] / lead_banks * scale_series if lead_banks else fitted["rs1"]
    passives = model.Passives(
        rs=200.0, r1=fitted["r1"] * scale_series, r1_in_cap=fitted["in_cap"], r1_x_cap=fitted["x1_cap"],
        rq=(fitted["rq"] - design["rf"]) * scale_series + design["rf"], rq_o_cap=fitted["o1_cap"],
        rb=fitted["rb"] * scale_shunt, rb_x_cap=fitted["x2_cap"], c1=fitted["c1"], rs1=lead, c2=fitted["c2"],
        buffer_gain=fitted["buffer_gain"], buffer_tau=fitted["buffer_tau"], buffer_in_cap=fitted["buffer_cap"])
    freq = F0_HZ
    for _ in range(MODEL_REFITS):
        core = model.cfoa_from_dict(blocks.core_parameters(raw, freq))
        freq = model.f0(core, core, passives)
    return freq


def model_law(raw, fitted, design, low_pct):
    """Shunt step and the series step for the low end with the smallest largest step on the model."""
    best = None
    for shunt_step in MODEL_SHUNT_STEPS:
        low, high = 0.0, 0.12
        for _ in range(BISECTIONS + 3):
            trial = dict(design, series_step=(low + high) / 2, shunt_step=float(shunt_step))
            ratio = model_f0(raw, fitted, trial, 0) / model_f0(raw, fitted, trial, MID)
            if 100 * (ratio - 1) > low_pct:
                low = trial["series_step"]
            else:
                high = trial["series_step"]
        trial["series_step"] = high
        try:
            banks.series_values(trial["series_mid"], high)
        except ValueError as error:
            say(f"model: shunt step {shunt_step:.4f} needs {error}")
            continue
        f0 = [model_f0(raw, fitted, trial, code) for code in range(CODES)]
        largest = max(steps_pct(f0))
        high_pct = 100 * (f0[-1] / f0[MID] - 1)
        say(f"model: shunt step {shunt_step:.4f}, series step {high:.4f}: largest step {largest:.3f} %, "
            f"high end {high_pct:+.2f} %, steps " + " ".join(f"{value:.2f}" for value in steps_pct(f0)))
        if high_pct < -low_pct + HIGH_MARGIN_PCT:
            continue
        if best is None or largest < best[0]:
            best = (largest, trial)
    if best is None:
        raise RuntimeError("no law on the model reached the designed range")
    return best[1]


def write_banks(design, weights):
    """Both bank schematics for a law, netlisted."""
    series = banks.write_series(ROOT / "xschem" / "trim_series.sch", design["series_mid"],
                                design["series_step"], weights)
    shunt = banks.write_shunt(ROOT / "xschem" / "trim_shunt.sch", design["shunt_mid"], design["shunt_step"])
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)
    return series, shunt


def real_law(run, design, weights, shunt_steps, low_pct):
    """Shunt step with the smallest largest step on the netlisted banks, each with its series step by secant."""
    best = None
    for shunt_step in shunt_steps:
        trial = dict(design, shunt_step=float(shunt_step))
        points = []
        for _ in range(SECANT_STEPS):
            if len(points) < 2:
                trial["series_step"] = design["series_step"] * (1.0 + 0.03 * len(points))
            else:
                (s0, l0), (s1, l1) = points[-2:]
                trial["series_step"] = s1 + (low_pct - l1) * (s1 - s0) / (l1 - l0)
            write_banks(trial, weights)
            figures = evaluate(run, None, trial, [0, MID], real=True)
            low = 100 * (figures[0][0] / figures[MID][0] - 1)
            points.append((trial["series_step"], low))
            if abs(low - low_pct) < 0.03:
                break
        figures = evaluate(run, None, trial, range(CODES), real=True)
        f0 = [figures[code][0] for code in range(CODES)]
        largest = max(steps_pct(f0))
        say(f"netlisted banks: shunt step {shunt_step:.4f}, series step {trial['series_step']:.4f}: "
            f"low {100 * (f0[0] / f0[MID] - 1):+.2f} %, high {100 * (f0[-1] / f0[MID] - 1):+.2f} %, "
            f"largest step {largest:.3f} %, steps " + " ".join(f"{value:.2f}" for value in steps_pct(f0)))
        if best is None or largest < best[0]:
            best = (largest, dict(trial))
    return best[1]


def law_on_model(args):
    """The cancelling law solved on the system model, then the banks calibrated on the transistor filter.

    The model is fitted from a model bench run at tt. The lead moves onto the
    code when --lead-banks is given. C1, C2 and the lead are kept.
    """
    from benches import blocks
    global SHUNT_STEPS, LOW_TARGET_PCT

    solution = json.loads(SOLUTION.read_text())
    design = solution["design"]
    design.update(args.set)
    raw = blocks.read_block_run(args.model_law)
    fitted = blocks.passive_parameters(raw, F0_HZ)
    if args.lead_banks:
        design["lead_banks"] = args.lead_banks
        design["rs1"] = 0.0
    low_pct = LOW_TARGET_PCT if args.low_target is None else args.low_target
    if not args.keep_law:
        say(f"solving the law on the model for a low end of {low_pct:+.2f} %")
        design = model_law(raw, fitted, design, low_pct)
    say(f"law: series step {design['series_step']:.4f}, shunt step {design['shunt_step']:.4f}")

    # the same law with ideal banks on the transistor filter, and the shunt steps
    # asked for around it, each with its series step for the low end
    run = corner_run("model_law_tt", "tt")
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)
    if args.shunt_steps:
        SHUNT_STEPS, LOW_TARGET_PCT = np.array(args.shunt_steps), low_pct
        design, _ = solve_law(run, None, design)
        say(f"law on the transistor filter: series step {design['series_step']:.4f}, "
            f"shunt step {design['shunt_step']:.4f}")
    ideal = report_codes(evaluate(run, None, design, range(CODES)), "ideal banks")
    ideal_steps = steps_pct(ideal)

    # bit weights of the series bank against the ideal banks' steps, from the last bank's
    weights = list(solution["series_bank"]["bit_weights"])
    for calibration in range(args.calibrate + 1):
        series, shunt = write_banks(design, weights)
        write_tops(design)
        if calibration == args.calibrate:
            break
        say(f"calibration {calibration}: bit weights " + " ".join(f"{w:.4f}" for w in weights))
        figures = evaluate(run, None, design, range(CODES), real=True)
        steps = steps_pct(report_codes(figures))
        acting = acting_weights(steps, ideal_steps)
        weights = [w / value for w, value in zip(weights, acting)]

    # the law once more on the netlisted banks, whose steps tilt from the ideal banks'
    if args.real_shunt_steps:
        design = real_law(run, design, weights, args.real_shunt_steps, low_pct)
        series, shunt = write_banks(design, weights)
        write_tops(design)
        report_codes(evaluate(run, None, design, range(CODES), real=True))
    SOLUTION.write_text(json.dumps({"core": "transistor", "design": design, "series_bank": series,
                                    "shunt_bank": shunt}, indent=1) + "\n")
    say(f"wrote {SOLUTION.relative_to(ROOT)}, both tops and both bank schematics")


def top_text(design, ideal=False, probe=False):
    """The filter top, with ideal parts for the solver or kit parts for the product.

    With probe=True it is the comp_loop bench's copy, named wimtrimfilter_loop,
    with a Tian probe in each offset loop between VINT and VCTL.
    """
    from schematic import cmim_farad, cmim_side_um, rppd_length_um

    def capacitor(name, plus, farad, note):
        series = design.get(f"rs{name}", 0.0)
        banks_on_code = int(design.get("lead_banks", 0)) if name == "1" else 0
        foot = f"c{name}r" if series > 0 or banks_on_code else "VSS"

        # lead on the trimmed code: trim_series copies in parallel, switch end at VSS
        lead_banks = []
        if banks_on_code:
            lead_banks = [f"* lead in series with C1, {banks_on_code} trim_series in parallel: "
                          "on the trimmed code, so the lead is fixed after trim"]
            lead_banks += [f"xrs1{chr(97 + bank)} VDD VSS VSS {foot} TRIM0 TRIM1 TRIM2 TRIM3 trim_series"
                           for bank in range(banks_on_code)]
        if ideal:
            lines = [f"c{name} {plus} {foot} {farad:.6g}"]
            return lines + ([f"rs{name} {foot} VSS {series:.6g}"] if series > 0 else []) + lead_banks
        plates = max(1, math.ceil(farad / 2.2e-12))
        side = cmim_side_um(farad / plates)
        lines = [f"* {note}"] + [f"xc{name}{chr(97 + plate)} {plus} {foot} cap_cmim w={side:.4g}e-6 l={side:.4g}e-6"
                                 for plate in range(plates)]
        if series > 0:
            width, length = banks.rppd_fit(series)
            lines += [f"* lead in series with C{name}, {series:.0f} ohm: tracks the cores' lag over the code",
                      f"xrs{name} {foot} VSS VSS rppd w={width}e-6 l={length:.4g}e-6 b=0"]
        return lines + lead_banks

    lead_side = cmim_side_um(design["cc"]) if design["cc"] > 5e-15 else None
    lines = [
        "* wimtrimfilter top with offset-loop probes" if probe else "* wimtrimfilter top",
        "",
        f".subckt wimtrimfilter{'_loop' if probe else ''} VDD VSS IREF IN OUT TRIM0 TRIM1 TRIM2 TRIM3",
        "",
        "* bias and common-mode reference",
        "xbias VDD VSS IREF ib1 ib2 ib3 ib4 bias",
        "xvcm VDD VSS ib4 vcm vcm_gen",
        "",
        "* lossy summing integrator",
        f"xu1 VDD VSS ib1 o2 x1 z1 o1 vint1 {'vctl1' if probe else 'vint1'} cfoa_core",
        "* inverting integrator",
        f"xu2 VDD VSS ib2 vcm x2 z2 o2 vint2 {'vctl2' if probe else 'vint2'} cfoa_core",
        "",
        "* input coupling capacitor, bottom plates at the pin: INC rests at X1's level,",
        "* and so at VCM, whatever the source's DC level",
        *([f"ccin INC IN {COUPLING_PLATES * cmim_farad(COUPLING_SIDE_UM):.6g}"] if ideal else
          [f"xcin{chr(97 + plate)} INC IN cap_cmim w={COUPLING_SIDE_UM:g}e-6 l={COUPLING_SIDE_UM:g}e-6"
           for plate in range(COUPLING_PLATES)]),
        f"* input resistor, {int(design.get('r1_banks', R1_BANKS))} banks in parallel with their switches at INC",
        *[f"xr1{chr(97 + bank)} VDD VSS INC x1 TRIM0 TRIM1 TRIM2 TRIM3 trim_series"
          for bank in range(int(design.get("r1_banks", R1_BANKS)))],
        "* damping resistor, one bank matched to them with its switches at o1, and a fixed part at x1",
        "xrq VDD VSS o1 rqf TRIM0 TRIM1 TRIM2 TRIM3 trim_series",
    ]
    if ideal:
        lines.append(f"rf rqf x1 {design['rf']:.6g}")
    else:
        width = 10 if design["rf"] < 60 else 4
        lines.append(f"* fixed part, {design['rf']:.0f} ohm: G for 0 dB at the pin with the core's gains and Ro1")
        lines.append(f"xrf rqf x1 VSS rppd w={width}e-6 l={rppd_length_um(design['rf'], width):.4g}e-6 b=0")
    lines += [
        "",
        "* feedback resistor, switches at x2",
        "xrb VDD VSS o1 x2 TRIM0 TRIM1 TRIM2 TRIM3 trim_shunt",
    ]
    if ideal:
        lines.append(f"ccc o1 x2 {max(design['cc'], 1e-18):.6g}")
    elif lead_side:
        lines.append(f"* phase lead across Rb, {design['cc'] * 1e15:.0f} fF: Rb Cc is fixed after trim")
        lines.append(f"xcc o1 x2 cap_cmim w={lead_side:.4g}e-6 l={lead_side:.4g}e-6")
    lines.append("")
    lines += capacitor("1", "z1", design["c1"], f"C1, {design['c1'] * 1e12:.2f} pF: Q of 5 with Rq at code 8")
    lines += capacitor("2", "z2", design["c2"], f"C2, {design['c2'] * 1e12:.2f} pF: f0 at the trim aim ({F0_HZ / 1e6:g} MHz) at code 8")
    if probe:
        lines += ["", "* loop breaks: voltage and current injection"]
        for unit in (1, 2):
            lines += [f"vprobe{unit} vint{unit} vctl{unit} dc 0 ac 0", f"iprobe{unit} VSS vctl{unit} dc 0 ac 0"]
    lines += [
        "",
        "* pin driver outside the loop",
        "xob VDD VSS ib3 o1 OUT out_buf",
        "",
        f".ends wimtrimfilter{'_loop' if probe else ''}",
        "",
    ]
    return "\n".join(lines)


def corner_run(name, corner):
    """Run folder and conditions of one CI corner."""
    supply, temp = CORNER_CONDITIONS[corner]
    return local_run(ROOT / "build" / "bank_solver" / name, corner, supply, temp)


def report_codes(figures, label="bank schematics"):
    """Print f0, pin peak and Q at every code, then the range and the largest step."""
    f0 = [figures[code][0] for code in range(CODES)]
    for code in range(CODES):
        say(f"{label}, code {code:2d}: f0 {f0[code] / 1e6:7.3f} MHz, "
            f"pin peak {figures[code][1]:+.2f} dB, Q {figures[code][2]:.2f}")
    say(f"{label}: low {100 * (f0[0] / f0[MID] - 1):+.2f} %, high {100 * (f0[-1] / f0[MID] - 1):+.2f} %, "
        f"largest step {max(steps_pct(f0)):.3f} %")
    return f0


def acting_weights(steps, reference):
    """Each bit's acting weight from the steps at which it turns on, against reference steps."""
    ratios = [[] for _ in range(banks.BITS)]
    for code in range(1, CODES):
        trailing = (code ^ (code - 1)).bit_length() - 1
        ratios[trailing].append(steps[code - 1] / reference[code - 1])
    acting = []
    for bit in range(banks.BITS):
        acting.append(float(np.mean(ratios[bit])) + sum(acting))
    return [value / 2 ** bit for bit, value in enumerate(acting)]


def write_tops(design):
    """The product top and the comp_loop bench's probed copy, both from one design."""
    note = "* written by design/bank_solver.py from design/bank_solution.json"
    for path, probe in ((ROOT / "spice" / "wimtrimfilter.spice", False),
                        (ROOT / "benches" / "comp_loop_top.spice", True)):
        title, rest = top_text(design, probe=probe).split("\n", 1)
        path.write_text(f"{title}\n{note}\n{rest}")


def mid_only(args):
    """C1, C2 and the phase lead on the netlisted banks, the law kept.

    The drawn core lags enough that the loop is unstable without a large lead,
    and an AC sweep of an unstable loop still shows a finite peak, so start
    from a lead on the stable side (--lead-ff).
    """
    run = corner_run(f"mid_{args.lead}_{args.corner}", args.corner)
    solution = json.loads(SOLUTION.read_text())
    design = solution["design"]
    if args.lead_ff is not None:
        design["cc"] = args.lead_ff * 1e-15
    design.update(args.set)
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)
    say(f"solving C1, C2 and {args.lead} at the mid code on the netlisted banks")
    design = solve_mid(run, None, design, real=True, names=("c1", "c2", args.lead))
    report_codes(evaluate(run, None, design, range(CODES), real=True))
    if args.write:
        solution["design"] = design
        SOLUTION.write_text(json.dumps(solution, indent=1) + "\n")
        write_tops(design)
        say(f"wrote {SOLUTION.relative_to(ROOT)}, spice/wimtrimfilter.spice and benches/comp_loop_top.spice")


def recalibrate(args):
    """Bit weights of the series bank on the netlisted banks with the law and lead kept, then the mid code.

    The weights are calibrated against equal steps, with the AC sweep alone, and
    C1, C2 and the phase lead are solved once at the end.
    """
    run = corner_run(f"law_{args.lead}_tt", "tt")
    solution = json.loads(SOLUTION.read_text())
    design = solution["design"]
    design.update(args.set)
    weights = list(solution["series_bank"]["bit_weights"])
    for calibration in range(args.calibrate + 1):
        series = banks.write_series(ROOT / "xschem" / "trim_series.sch", design["series_mid"],
                                    design["series_step"], weights)
        shunt = banks.write_shunt(ROOT / "xschem" / "trim_shunt.sch", design["shunt_mid"], design["shunt_step"])
        subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)
        if calibration == args.calibrate:
            break

        # each bit's weight from the steps at which it turns on, against the mean step
        say(f"calibration {calibration}: bit weights " + " ".join(f"{w:.4f}" for w in weights))
        figures = evaluate(run, None, design, range(CODES), real=True)
        steps = steps_pct([figures[code][0] for code in range(CODES)])
        say("steps " + " ".join(f"{value:.2f}" for value in steps))
        acting = acting_weights(steps, [float(np.mean(steps))] * len(steps))
        weights = [w / value for w, value in zip(weights, acting)]

    # mid code once more on the final banks
    design = solve_mid(run, None, design, real=True, names=("c1", "c2", args.lead))
    report_codes(evaluate(run, None, design, range(CODES), real=True))
    SOLUTION.write_text(json.dumps({"core": "transistor", "design": design, "series_bank": series,
                                    "shunt_bank": shunt}, indent=1) + "\n")
    write_tops(design)
    say(f"wrote {SOLUTION.relative_to(ROOT)}, both tops and both bank schematics")


def check(args):
    """Every code with the product's parts at one corner, and a kick at the codes asked for."""
    run = corner_run(f"check_{args.corner}", args.corner)
    design = json.loads(SOLUTION.read_text())["design"]
    design.update(args.set)
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)
    say(f"{args.corner}: " + ", ".join(f"{k} {v:.4g}" for k, v in design.items()))
    report_codes(evaluate(run, None, design, range(CODES), kit=True), args.corner)
    for code in args.kick:
        say(f"{args.corner} code {code:2d}: ringing growth {kick(run, design, code):.3g} per 100 ns")


def kick(run, design, code):
    """Ringing at O1 after a 2 ns pulse on the source, later window against earlier.

    A loop on the stable side decays by about e^-4 in 100 ns at a Q of 5, and an
    AC sweep cannot tell that side from the other, so this is the stability check.
    """
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = ["* bank solver kick", f".include {run.header}"]
    cells = ("bias", "vcm_gen", "out_buf", "trim_series", "trim_shunt")
    lines += [f".include {ROOT / 'build' / 'xschem' / (cell + '.spice')}" for cell in cells]
    lines.append(f".include {EXTRACTED}" if EXTRACTED else f".include {ROOT / 'build' / 'cfoa_core.spice'}")
    lines += [
        top_text(design),
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 20u",
        f"vemf emf 0 dc {INPUT_DC:g} pulse({INPUT_DC:g} {INPUT_DC + 0.05:g} 20n 0.5n 0.5n 2n 1)",
        "rsource emf in 200",
        "cload out 0 2p",
        "xdut vdd 0 iref in out t0 t1 t2 t3 wimtrimfilter",
        *[f"vt{bit} t{bit} 0 {run.vdd * level:g}" for bit, level in enumerate(bits)],
        ".control",
        "tran 0.1n 420n",
        "meas tran early pp v(xdut.o1) from=120n to=220n",
        "meas tran late pp v(xdut.o1) from=320n to=420n",
        "print late/early",
        ".endc", ".end", ""]
    path = run.directory / f"kick{code}.sp"
    path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run.directory, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    match = re.search(r"late/early\s*=\s*([-+0-9.eE]+)", result.stdout)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"ngspice failed on {path.name}:\n{result.stdout[-2000:]}")
    return float(match.group(1)) ** 0.5


def assignment(text):
    key, _, value = text.partition("=")
    try:
        return key.strip(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", nargs="*", default=[],
                        help="logs of design/run_cfoa.sh whose figures replace the model defaults")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--transistor", action="store_true",
                        help="solve on the transistor core and bias in place of the model")
    parser.add_argument("--extracted", type=Path,
                        help="with --transistor, the extracted netlist of the drawn cfoa_core in place of its schematic")
    parser.add_argument("--start", action="store_true",
                        help="start from design/bank_solution.json in place of the closed-form first cut")
    parser.add_argument("--write", action="store_true",
                        help="write spice/wimtrimfilter.spice and design/bank_solution.json")
    parser.add_argument("--mid-only", action="store_true",
                        help="keep the law and the bank schematics of design/bank_solution.json and "
                             "re-solve only C1, C2 and the phase lead on the netlisted banks")
    parser.add_argument("--lead-ff", type=float, default=None,
                        help="with --mid-only, the starting lead capacitor across Rb in fF")
    parser.add_argument("--lead", default="cc", choices=("cc", "rs1", "rs2"),
                        help="with --mid-only, the phase lead that is solved with C1 and C2: the capacitor across Rb "
                             "or the rppd in series with C1 or C2")
    parser.add_argument("--set", type=assignment, action="append", default=[],
                        help="NAME=VALUE in SI units, a design value to start from (cc, rs1, rs2, c1, c2, r1_banks)")
    parser.add_argument("--check", action="store_true",
                        help="every code of design/bank_solution.json (with --set) on the product's parts at --corner")
    parser.add_argument("--kick", type=int, nargs="*", default=[],
                        help="with --check, the codes whose ringing after a pulse is measured")
    parser.add_argument("--calibrate", type=int, default=None,
                        help="keep the law and lead, calibrate the series bit weights this many times, "
                             "solve C1, C2 and --lead, and write everything")
    parser.add_argument("--shunt-steps", type=float, nargs="*",
                        help="shunt bank steps that the law solve tries")
    parser.add_argument("--low-target", type=float, default=None,
                        help="designed low end of the range at tt in percent")
    parser.add_argument("--model-law", type=Path,
                        help="folder of a model bench run at tt: solve the law on the system model, then "
                             "calibrate the series bit weights --calibrate times on the transistor filter")
    parser.add_argument("--real-shunt-steps", type=float, nargs="*",
                        help="with --model-law, shunt steps tried last on the netlisted banks with the calibrated weights")
    parser.add_argument("--keep-law", action="store_true",
                        help="with --model-law, take the series and shunt steps from the solution and --set")
    parser.add_argument("--lead-banks", type=int, default=0,
                        help="with --model-law, trim_series copies in parallel that form the lead in series with C1")
    parser.add_argument("--tops", action="store_true",
                        help="only rewrite the filter tops from design/bank_solution.json")
    args = parser.parse_args()
    if args.tops:
        write_tops(json.loads(SOLUTION.read_text())["design"])
        say("wrote spice/wimtrimfilter.spice and benches/comp_loop_top.spice")
        return

    global EXTRACTED
    if args.extracted:
        if not args.transistor or not args.extracted.is_file():
            parser.error("--extracted needs --transistor and an existing netlist (signoff extract signoff/cfoa_core.toml cfoa_core)")
        EXTRACTED = args.extracted.resolve()
    core = core_from_logs(args.core)
    if args.model_law:
        if args.calibrate is None:
            args.calibrate = 2
        law_on_model(args)
        return
    if args.check:
        check(args)
        return
    if args.calibrate is not None:
        recalibrate(args)
        return
    if args.mid_only:
        mid_only(args)
        return
    say("core " + ", ".join(f"{k} {v:.4g}" for k, v in core.items()))
    run = corner_run(".", args.corner)

    # first cut of the mid code from the closed-form loop, or the last solution
    rq = SERIES_MID_OHM + 3 * core["core_rn"] + core["core_ro"]
    design = {
        "series_mid": SERIES_MID_OHM, "shunt_mid": SHUNT_MID_OHM, "r1_banks": R1_BANKS, "series_step": 0.035,
        "shunt_step": 0.035, "rf": 300.0,
        "c1": Q_TARGET / (2 * math.pi * F0_HZ * rq) - core["core_cz"], "c2": 2e-12, "cc": 0.0,
    }
    if args.start:
        design.update(json.loads(SOLUTION.read_text())["design"])
    rn = core["core_rn"]
    if args.transistor:
        say("solving on the transistor core and bias")
        core = None
    say("solving the mid code")
    if core is None:
        # the transistor loop lags more than its phase errors show, so the phase lead takes the pin gain
        lead = args.lead or "cc"
        design["rf"] = TRANSISTOR_RF_OHM
        if lead == "cc":
            design["cc"] = max(design["cc"], 0.3e-12)
        design = solve_mid(run, core, design, names=("c1", "c2", lead))
    else:
        design = solve_lead(run, core, design, rn)
    say("mid code: " + ", ".join(f"{k} {v:.4g}" for k, v in design.items()))
    say("solving the law")
    if args.shunt_steps:
        global SHUNT_STEPS
        SHUNT_STEPS = np.array(args.shunt_steps)
    if args.low_target is not None:
        global LOW_TARGET_PCT
        LOW_TARGET_PCT = args.low_target
    design, figures = solve_law(run, core, design)

    for code in range(CODES):
        f0, gain, quality, phase = figures[code]
        series, shunt = law(design, code)
        say(f"code {code:2d}: series bank {series:7.1f} ohm, shunt bank {1 / shunt:6.1f} ohm, "
            f"f0 {f0 / 1e6:7.3f} MHz, pin peak {gain:+.2f} dB, Q {quality:.2f}, loop phase {phase:+.2f} deg")
    f0 = [figures[code][0] for code in range(CODES)]
    say("steps " + " ".join(f"{value:.2f}" for value in steps_pct(f0)))
    say(f"low {100 * (f0[0] / f0[MID] - 1):+.2f} %, high {100 * (f0[-1] / f0[MID] - 1):+.2f} %, "
        f"largest step {max(steps_pct(f0)):.3f} %")
    if args.write:
        ideal_steps = steps_pct([figures[code][0] for code in range(CODES)])
        weights = list(banks.BIT_WEIGHTS)
        for calibration in range(CALIBRATIONS):
            series = banks.write_series(ROOT / "xschem" / "trim_series.sch", design["series_mid"],
                                        design["series_step"], weights)
            shunt = banks.write_shunt(ROOT / "xschem" / "trim_shunt.sch", design["shunt_mid"], design["shunt_step"])
            subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)

            # mid code again on the netlisted banks, with their switches and wire loads
            say(f"calibration {calibration}: bit weights " + " ".join(f"{w:.4f}" for w in weights))
            design = solve_mid(run, core, design, real=True,
                               names=("c1", "c2", args.lead or "cc") if core is None else ("c1", "c2", "rf"))
            figures = evaluate(run, core, design, range(CODES), real=True)
            f0 = [figures[code][0] for code in range(CODES)]
            steps = steps_pct(f0)
            say("steps " + " ".join(f"{value:.2f}" for value in steps))

            # each bit's weight from the steps at which it turns on, against the law
            acting = acting_weights(steps, ideal_steps)
            if max(abs(value - 1) for value in acting) < 0.01:
                break
            weights = [w / value for w, value in zip(weights, acting)]

        report_codes(figures)
        SOLUTION.write_text(json.dumps({"core": core or "transistor", "design": design, "series_bank": series,
                                        "shunt_bank": shunt}, indent=1) + "\n")
        write_tops(design)
        say(f"wrote {SOLUTION.relative_to(ROOT)}, spice/wimtrimfilter.spice, benches/comp_loop_top.spice "
            "and both bank schematics")


if __name__ == "__main__":
    main()
