"""Dynamic-range trade of both topologies"""

import argparse
import itertools
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from wimtrimfilter import model  # noqa: E402
from wimtrimfilter.measure import MeasurementError, half_power_q, peak  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIT_RUN = ROOT / "build" / "sim" / "model" / "spec" / "model" / "tt"

F0_HZ = 70e6
Q_TARGET = 5.0
SOURCE_OHM = 200.0

# two tones of 100 mVpp each at the pin, 2 MHz apart
TONE_PEAK_V = 0.05
TONE_SPACING_HZ = 2e6


# stripped CCII (tool notes): Rn, iz at tt and at the ff end, en at tt and at the
# ff end, Iz/Ix phase and stage supply, each at 0.2, 0.35 and 0.5 mA of X idle current
IDLE_MA = (0.2, 0.35, 0.5)
RN_OHM = (327.0, 190.0, 133.0)
IZ_TT = (8.8e-12, 11.0e-12, 12.8e-12)
IZ_HOT = (9.6e-12, 12.0e-12, 14.0e-12)
EN_TT = (5.0e-9, 3.9e-9, 3.35e-9)
EN_HOT = (5.5e-9, 4.3e-9, 3.7e-9)
IZ_PHASE_DEG = (-7.2, -6.2, -5.7)
STAGE_SUPPLY_MA = (0.63, 1.075, 1.535)

# IM3 of Iz against the two-tone peak over the idle current, mid of each range
IM3_RATIO = (0.9, 1.286, 1.8, 2.25, 2.571, 4.5)
IM3_DBC = (-62.5, -56.0, -48.5, -46.5, -43.5, -40.0)

# the gm servo takes about 22 % off the current at -20 C
COLD_CURRENT = 0.78
F12_RATIO = 1.7

# everything outside the cores and banks, in power
OTHER_NOISE = 10e-9
NOISE_LIMIT = 30e-9
OUT_BUF_IM3_DBC = -52.0

# a point whose Q comes mostly from the cores' lag moves with every degree of it
Q_LAG_FREE_MIN = 4.0
IM3_LIMIT_DBC = -40.0

# today's supply and stage window at ss, 3.0 V, -20 C
TODAY_SUPPLY_MA = 4.24
TODAY_IDLE_MA = 0.165
VCM_BUFFER_MA = 0.34
SUPPLY_V = 3.3
POWER_LIMIT_MW = 20.0
WINDOW_LOW_V = 0.15
WINDOW_HIGH_V = 0.21
Z_SPARE_V = 0.1

# U2's Z node transimpedance to the pin, Q (Rb + Rn2) / G, which sets Rb
GRID_R1 = (500.0, 700.0, 1000.0, 1400.0, 2000.0)
GRID_G = (1.5, 2.0, 3.0)
GRID_Z2 = (1000.0, 1400.0, 1800.0)
GRID_K = (0.7, 1.0, 1.4)
GRID_IDLE = (0.2, 0.35, 0.5)

NEWTON_STEPS = 20
SWEEP_POINTS = 1601


def say(message):
    print(f"dynamic_range: {message}", flush=True)


def interpolate(idle_ma, values):
    return float(np.interp(idle_ma, IDLE_MA, values))


def supply_ma(idle_ma):
    # extrapolate the stage supply linearly below 0.2 mA
    slope = (STAGE_SUPPLY_MA[1] - STAGE_SUPPLY_MA[0]) / (IDLE_MA[1] - IDLE_MA[0])
    if idle_ma < IDLE_MA[0]:
        return STAGE_SUPPLY_MA[0] + slope * (idle_ma - IDLE_MA[0])
    return interpolate(idle_ma, STAGE_SUPPLY_MA)


def im3_of_iz(ratio):
    """IM3 of Iz in dBc at a two-tone X peak of ratio times the idle current."""
    logs = np.log10(IM3_RATIO)
    x = math.log10(max(ratio, 1e-6))

    # extend with the weak-nonlinearity slope of 40 dB a decade below the table
    if x < logs[0]:
        return IM3_DBC[0] + 40.0 * (x - logs[0])
    if x > logs[-1]:
        return IM3_DBC[-1] + 10.0 * (x - logs[-1])
    return float(np.interp(x, logs, IM3_DBC))


def fitted_core(run_dir, freq_hz=F0_HZ):
    """Today's cell and out_buf from a model bench run folder."""
    raw = blocks.read_block_run(run_dir)
    return blocks.core_parameters(raw, freq_hz), blocks.passive_parameters(raw, freq_hz)


def core_at(today, idle_ma, hot):
    """Today's cell with the stripped CCII's Rn, iz, en and Iz/Ix phase at one idle current."""
    omega = 2 * math.pi * F0_HZ
    phase = math.radians(-interpolate(idle_ma, IZ_PHASE_DEG))
    values = dict(today, rn=interpolate(idle_ma, RN_OHM), tz=math.tan(phase) / omega,
                  iz=interpolate(idle_ma, IZ_HOT if hot else IZ_TT),
                  en=interpolate(idle_ma, EN_HOT if hot else EN_TT))
    return model.cfoa_from_dict(values)


def measure(u1, u2, passives):
    """f0 and Q of V(OUT)/V(EMF), peak gain of V(OUT)/V(IN), and |O2/O1| at f0."""
    freq = np.geomspace(0.4 * F0_HZ, 2.5 * F0_HZ, SWEEP_POINTS)
    result = model.response(freq, u1, u2, passives)
    try:
        top = peak(freq, result.from_emf)
        quality = half_power_q(freq, result.from_emf)
        gain = peak(freq, result.from_pin).magnitude
    except MeasurementError as error:
        raise model.ModelError(str(error)) from None
    nodes = model.nodes_per_pin([top.freq_hz], u1, u2, passives)
    follow = abs(nodes["o2"][0] / nodes["o1"][0])
    return top.freq_hz, quality, gain, follow


def solve(build, names, start, targets, u1, u2):
    """Damped Newton on the logarithms of the named passives."""
    values = np.log(np.array(start))

    def error(logs):
        passives = build(dict(zip(names, np.exp(logs))))
        freq, quality, gain, follow = measure(u1, u2, passives)
        figures = {"f0": freq / F0_HZ, "q": quality / Q_TARGET, "gain": gain, "follow": follow}
        return np.array([math.log(figures[key] / target) for key, target in targets])

    for _ in range(NEWTON_STEPS):
        current = error(values)
        if np.max(np.abs(current)) < 2e-4:
            return build(dict(zip(names, np.exp(values))))
        jacobian = np.zeros((len(names), len(names)))
        for column in range(len(names)):
            probe = values.copy()
            probe[column] += 0.02
            jacobian[:, column] = (error(probe) - current) / 0.02
        values = values + np.clip(-np.linalg.solve(jacobian, current), -0.3, 0.3)
        if np.any(np.exp(values) > 1e6) or np.any(np.exp(values) < 1e-15):
            break
    raise model.ModelError("no passives for f0, Q and gain at this point")


def buffer_gain(gain, buffer):
    # out_buf's divider is sized for 1/G at f0 through its own lag
    return abs(1 + 2j * math.pi * F0_HZ * buffer["buffer_tau"]) / gain


def design_a(r1, gain, z2, u1, u2, buffer):
    """Rq, C1 and C2 of topology A for f0, Q and G at the pin."""
    omega = 2 * math.pi * F0_HZ
    rb = z2 * gain / Q_TARGET - u2.rn
    rq = gain * r1
    c1 = Q_TARGET / (omega * rq)
    c2 = (1 / r1 + 1 / rq) / (omega ** 2 * c1 * rb)

    def build(values):
        return model.Passives(rs=SOURCE_OHM, r1=r1, rq=values["rq"], rb=rb, c1=values["c1"], c2=values["c2"],
                              buffer_gain=buffer_gain(gain, buffer), buffer_tau=buffer["buffer_tau"],
                              buffer_in_cap=buffer["buffer_cap"], temperature_c=85.0)

    # start C2 where the cores' lag-free w0 lands on f0
    c2 *= (model.w0(u1, u2, build({"rq": rq, "c1": c1, "c2": c2})) / omega) ** 2
    targets = [("f0", 1.0), ("q", 1.0), ("gain", 1.0)]
    return solve(build, ("rq", "c1", "c2"), (rq, c1, c2), targets, u1, u2)


def design_b(r1, gain, follow, z2, u1, u2, buffer):
    """Rz, C1, C2 and R2 of topology B for f0, Q, G and O2/O1 = k."""
    omega = 2 * math.pi * F0_HZ
    rb = z2 * gain / Q_TARGET - u2.rn
    rz = gain * r1
    c1 = Q_TARGET / (omega * rz)
    c2 = 1 / (follow * omega * rb)
    r2 = follow * gain * r1 / Q_TARGET

    def build(values):
        return model.PassivesB(rs=SOURCE_OHM, r1=r1, r2=values["r2"], rz=values["rz"], rb=rb,
                               c1=values["c1"], c2=values["c2"], buffer_gain=buffer_gain(gain, buffer),
                               buffer_tau=buffer["buffer_tau"], buffer_in_cap=buffer["buffer_cap"],
                               temperature_c=85.0)

    # start R2 where the cores' gains put w0 on f0
    r2 *= (model.rough_w0(u1, u2, build({"rz": rz, "c1": c1, "c2": c2, "r2": r2})) / omega) ** 2
    targets = [("f0", 1.0), ("q", 1.0), ("gain", 1.0), ("follow", follow)]
    return solve(build, ("rz", "c1", "c2", "r2"), (rz, c1, c2, r2), targets, u1, u2)


def loop_lag_deg(u1, u2, passives):
    """Summed excess phase of the in-loop elements at f0, a lag positive."""
    omega = 2 * math.pi * F0_HZ
    terms = [math.atan(omega * u1.tz), math.atan(omega * u1.to), math.atan(omega * u2.tz),
             math.atan(omega * u2.to), math.atan2(omega * u2.ln, passives.rb + u2.rn)]
    if model.is_topology_b(passives):
        # U1's X sees R1 and R2 in parallel, U2's X follower carries O1
        parallel = passives.r1 * passives.r2 / (passives.r1 + passives.r2)
        terms += [math.atan2(omega * u1.ln, parallel + u1.rn), math.atan(omega * u2.tx)]
    else:
        terms.append(math.atan(omega * u1.tx))
    return math.degrees(sum(terms))


def lag_free_q(u1, u2, passives):
    """Q of the same passives with every core lag taken out, to show how far Q leans on the lag."""
    lags = {"tx": 0.0, "tz": 0.0, "to": 0.0, "th": 0.0, "ln": 0.0}
    try:
        return measure(replace(u1, **lags), replace(u2, **lags), passives)[1]
    except model.ModelError:
        return math.nan


def evaluate(topology, r1, gain, follow, z2, idle1, idle2, today, buffer):
    """One point of the trade: noise, X currents, IM3, windows, power and lag."""
    u1_hot, u2_hot = core_at(today, idle1, True), core_at(today, idle2, True)
    if topology == "A":
        passives = design_a(r1, gain, z2, u1_hot, u2_hot, buffer)
    else:
        passives = design_b(r1, gain, follow, z2, u1_hot, u2_hot, buffer)
    f0, _, _, ratio = measure(u1_hot, u2_hot, passives)

    # noise at 85 C by group, with the rest of the macro in power
    noise = model.input_noise(u1_hot, u2_hot, passives)
    sources = noise.sources
    groups = {
        "iz1": sources["iz1"], "iz2": sources["iz2"],
        "en_eo": math.sqrt(sum(sources[name] ** 2 for name in ("en1", "en2", "eo1", "eo2"))),
        "res": math.sqrt(sum(value ** 2 for name, value in sources.items()
                             if not name.startswith(("en", "eo", "iz")))),
    }
    total = math.sqrt(noise.density ** 2 + OTHER_NOISE ** 2)

    # node swings at the two-tone peak (twice one tone's peak)
    low, high = f0 - TONE_SPACING_HZ / 2, f0 + TONE_SPACING_HZ / 2
    product = 2 * low - high
    nodes = model.nodes_per_pin([low, f0], u1_hot, u2_hot, passives)
    swing = {name: 2 * TONE_PEAK_V * abs(values[1]) for name, values in nodes.items()}

    # each core's X peak against its current at the coldest corner
    cold = {"u1": COLD_CURRENT * idle1 * 1e-3, "u2": COLD_CURRENT * idle2 * 1e-3}
    x_ratio = {"u1": swing["ix1"] / cold["u1"], "u2": swing["ix2"] / cold["u2"]}
    im3_iz = {unit: im3_of_iz(value) for unit, value in x_ratio.items()}

    # products of Iz carried to OUT by the loop, against the tone at OUT
    pin_gain = abs(model.response([low], u1_hot, u2_hot, passives).from_pin[0])
    weight = {}
    for unit, node, current in (("u1", "z1", "ix1"), ("u2", "z2", "ix2")):
        carried = abs(model.current_to_out([product], u1_hot, u2_hot, passives, node)[0])
        weight[unit] = carried * abs(nodes[current][0]) / pin_gain
    im3_loop = {unit: im3_iz[unit] + 20 * math.log10(weight[unit]) for unit in weight}

    def summed(values):
        return 20 * math.log10(sum(10 ** (value / 20) for value in values) + 10 ** (OUT_BUF_IM3_DBC / 20))

    # windows: Y nodes and the output stages' Z nodes
    if topology == "A":
        y_need = swing["o2"]
    else:
        y_need = swing["o1"]
    z_need = max(swing["z1"], swing["z2"]) + Z_SPARE_V
    power = SUPPLY_V * (TODAY_SUPPLY_MA + supply_ma(idle1) + supply_ma(idle2) - 2 * supply_ma(TODAY_IDLE_MA)
                        + (VCM_BUFFER_MA if topology == "B" else 0.0))
    return {
        "topology": topology, "r1": r1, "gain": gain, "follow": ratio, "z2_ohm": z2, "idle1_ma": idle1, "idle2_ma": idle2,
        "f0_mhz": f0 / 1e6, "damping_ohm": passives.rq if topology == "A" else passives.rz,
        "rb": passives.rb, "r2": getattr(passives, "r2", math.nan), "c1_pf": passives.c1 * 1e12,
        "c2_pf": passives.c2 * 1e12,
        "noise_nv": total * 1e9, **{f"noise_{name}_nv": value * 1e9 for name, value in groups.items()},
        "ix1_ma": swing["ix1"] * 1e3, "ix2_ma": swing["ix2"] * 1e3,
        "ratio1": x_ratio["u1"], "ratio2": x_ratio["u2"],
        "im3_iz1": im3_iz["u1"], "im3_iz2": im3_iz["u2"],
        "im3_loop1": im3_loop["u1"], "im3_loop2": im3_loop["u2"],
        "im3_budget": summed(im3_iz.values()), "im3_loop": summed(im3_loop.values()),
        "y_need_v": y_need, "z_need_v": z_need, "o1_v": swing["o1"], "o2_v": swing["o2"],
        "power_mw": power, "lag_deg": loop_lag_deg(u1_hot, u2_hot, passives),
        "q_lag_free": lag_free_q(u1_hot, u2_hot, passives),
    }


HEADER = ("top  R1   G    k    Zt2  Iq1  Iq2  | noise iz1  iz2  en   res  | Ix1   r1   Ix2   r2   "
          "| Iz1  Iz2  sum  | loop1 loop2 sum  | Y    Z+.1 | mW   lag  Q0")


def row_text(row):
    return (f"{row['topology']}  {row['r1']:4.0f} {row['gain']:.1f}  {row['follow']:.2f} {row['z2_ohm']:4.0f} "
            f"{row['idle1_ma']:.2f} {row['idle2_ma']:.2f} | {row['noise_nv']:5.1f} "
            f"{row['noise_iz1_nv']:4.1f} {row['noise_iz2_nv']:4.1f} {row['noise_en_eo_nv']:4.1f} "
            f"{row['noise_res_nv']:4.1f} | {row['ix1_ma']:.3f} {row['ratio1']:4.2f} {row['ix2_ma']:.3f} "
            f"{row['ratio2']:4.2f} | {row['im3_iz1']:4.0f} {row['im3_iz2']:4.0f} {row['im3_budget']:5.1f} "
            f"| {row['im3_loop1']:5.1f} {row['im3_loop2']:5.1f} {row['im3_loop']:5.1f} "
            f"| {row['y_need_v']:.2f} {row['z_need_v']:.2f} | {row['power_mw']:4.1f} {row['lag_deg']:4.1f} "
            f"{row['q_lag_free']:4.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, default=FIT_RUN,
                        help="folder of a model bench run at tt whose block fit gives today's cell")
    parser.add_argument("--json", type=Path, help="write every row to this file")
    parser.add_argument("--topology", choices=("A", "B"), nargs="*", default=["A", "B"])
    parser.add_argument("--r1", type=float, nargs="*", default=GRID_R1, help="R1 in ohm")
    parser.add_argument("--gain", type=float, nargs="*", default=GRID_G, help="internal gain G")
    parser.add_argument("--follow", type=float, nargs="*", default=GRID_K, help="O2/O1 of topology B")
    parser.add_argument("--z2", type=float, nargs="*", default=GRID_Z2,
                        help="U2's Z node transimpedance Q (Rb + Rn2) / G in ohm")
    parser.add_argument("--idle", type=float, nargs="*", default=GRID_IDLE, help="X idle currents in mA")
    args = parser.parse_args()

    today, fitted = fitted_core(args.fit)
    buffer = {"buffer_tau": fitted["buffer_tau"], "buffer_cap": fitted["buffer_cap"]}
    say(f"today's cell from {args.fit}: rn {today['rn']:.0f} ohm, ro {today['ro']:.0f} ohm, "
        f"kz {today['kz']:.3f}, ao {today['ao']:.3f}")
    print(HEADER, flush=True)
    rows = []
    for topology in args.topology:
        follows = args.follow if topology == "B" else (math.nan,)
        for r1 in args.r1:
            for gain in args.gain:
                for follow, z2, idle1, idle2 in itertools.product(follows, args.z2, args.idle, args.idle):
                    try:
                        row = evaluate(topology, r1, gain, follow, z2, idle1, idle2, today, buffer)
                    except model.ModelError as error:
                        say(f"{topology} R1 {r1:.0f} G {gain} k {follow} Zt2 {z2:.0f} Iq {idle1}/{idle2}: {error}")
                        continue
                    rows.append(row)
                    print(row_text(row), flush=True)
    # noise and power first, then the lowest IM3 as the loop carries it
    for topology in args.topology:
        fitting = [row for row in rows if row["topology"] == topology
                   and row["noise_nv"] <= NOISE_LIMIT * 1e9 and row["power_mw"] <= POWER_LIMIT_MW
                   and row["q_lag_free"] >= Q_LAG_FREE_MIN]
        meeting = [row for row in fitting if row["im3_loop"] <= IM3_LIMIT_DBC]
        say(f"topology {topology}: {len(fitting)} points meet noise and power with Q off the lag, "
            f"{len(meeting)} of them IM3 too")
        if fitting:
            say("best IM3 among them:")
            print(row_text(min(fitting, key=lambda row: row["im3_loop"])), flush=True)
    if args.json:
        args.json.write_text(json.dumps(rows, indent=1) + "\n")
        say(f"wrote {len(rows)} rows to {args.json}")


if __name__ == "__main__":
    main()
