"""CFOA, passive and buffer block runs for the system model"""

import math
import re
from pathlib import Path

import numpy as np

from benches.bench import ROOT, BenchError, read_wrdata, simulate, vector
from wimtrimfilter.trim import code_bits

# characterisation band around f0 at every corner and code
BAND = "lin 33 40meg 120meg"
FIT_HZ = 70e6

# ports of the passive network, in the order of its admittance matrix
PORTS = ("IN", "x1", "o1", "x2", "z1", "z2")

# cells of the top that are not passive
ACTIVE_CELLS = ("cfoa_core", "bias", "vcm_gen", "out_buf")

# light loads of the terminals that a test leaves free
LIGHT_LOAD_F = 0.1e-12
LIGHT_LOAD = f"{LIGHT_LOAD_F:g}"
X_LOAD_OHM = 750
Z_SENSE_OHM = 100

# passes of the joint solve of the X, Z and reverse terms
REFITS = 4

# sources that hold each test core's Z, and the passes that set their DC level
HOLDS = {"rn": "vzh_rn", "ax": "vz_ax", "rz": "vz_rz", "ro": "vz_ro"}
HOLD_PASSES = 3
FOLLOWER_GUESS = 0.83


def passive_network(top=ROOT / "spice" / "wimtrimfilter.spice"):
    """The top's banks, capacitors and lead as a subcircuit with the loop nodes as ports."""
    text = Path(top).read_text()
    match = re.search(r"^\.subckt\s+wimtrimfilter\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{top} holds no wimtrimfilter subcircuit")
    kept = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        cell = next((word for word in reversed(words) if "=" not in word), "")
        if cell in ACTIVE_CELLS:
            continue
        kept.append(line)
    if not kept:
        raise BenchError(f"{top} holds no passive element")
    ports = " ".join(PORTS)
    return "\n".join([f".subckt model_passives VDD VSS {ports} TRIM0 TRIM1 TRIM2 TRIM3", *kept, ".ends model_passives"])


def core(name, bias, y, x, z, o):
    return f"x{name} vdd 0 {bias} {y} {x} {z} {o} vint_{name} vint_{name} cfoa_core"


def deck_body(code):
    """Block fixture: four cores, out_buf and the passive network at one code."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "iref1 vdd iref1 20u",
        "iref2 vdd iref2 20u",
        "xbias1 vdd 0 iref1 ib1 ib2 ib3 ib4 bias",
        "xbias2 vdd 0 iref2 ib5 ib6 ib7 ib8 bias",
        "xvcm vdd 0 ib4 vcm vcm_gen",
        "xvcm_spare vdd 0 ib8 vcm_spare vcm_gen",

        # the common-mode level of the macro as the tests' reference, low-passed
        # so that vcm_gen's own noise does not reach the tests' held nodes
        "rref vcm vcm_quiet 1meg noisy=0",
        "cref vcm_quiet 0 1",
        "eref ref 0 vcm_quiet 0 1",

        # Rn and kz: current into X, Z sensed into a small resistor
        "* rn and kz",
        core("rn", "ib1", "ref", "x_rn", "z_rn", "o_rn"),
        "ix_rn 0 x_rn dc 0 ac 1",
        f"rz_rn z_rn zh_rn {Z_SENSE_OHM} noisy=0",
        "vzh_rn zh_rn ref dc 0",
        f"co_rn o_rn 0 {LIGHT_LOAD}",

        # ax, cn and cy: Y driven, X open, Z held
        "* ax, cn, cy and en",
        "vy_ax y_ax ref dc 0 ac 1",
        core("ax", "ib2", "y_ax", "x_ax", "z_ax", "o_ax"),
        "vz_ax z_ax ref dc 0",
        f"co_ax o_ax 0 {LIGHT_LOAD}",

        # Rz, Cz and ao: Z driven, X loaded
        "* rz, cz and ao",
        core("rz", "ib5", "ref", "x_rz", "z_rz", "o_rz"),
        f"rx_rz x_rz ref {X_LOAD_OHM} noisy=0",
        "vz_rz z_rz ref dc 0 ac 1",
        f"co_rz o_rz 0 {LIGHT_LOAD}",

        # Ro and eo: current into O, Z held
        "* ro and eo",
        core("ro", "ib6", "ref", "x_ro", "z_ro", "o_ro"),
        f"rx_ro x_ro ref {X_LOAD_OHM} noisy=0",
        "vz_ro z_ro ref dc 0",
        "io_ro 0 o_ro dc 0 ac 1",

        # out_buf with the pin load, and a spare on the second bias cell
        "* out_buf",
        "vob ob_in ref dc 0 ac 1",
        "xob vdd 0 ib3 ob_in ob_out out_buf",
        "cob ob_out 0 2p",
        "xob_spare vdd 0 ib7 ref ob_spare out_buf",

        # passive network at the code
        "* passives",
        passive_network(),
    ]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} trim{bit} 0 {'{vdd}' if level else '0'}")

    # one copy of the network for each driven port, every other port held
    for driven in PORTS:
        nodes = []
        for port in PORTS:
            node = f"p_{driven}_{port}"
            nodes.append(node)
            stimulus = "dc 0 ac 1" if port == driven else "dc 0"
            lines.append(f"vp_{driven}_{port} {node} ref {stimulus}")
        lines.append(f"xnet_{driven} vdd 0 {' '.join(nodes)} trim0 trim1 trim2 trim3 model_passives")
    return lines


AC_VECTORS = (
    ["v(x_rn)", "v(z_rn)", "v(x_ax)", "v(x_rz)", "i(vz_ax)", "i(vy_ax)", "i(vz_rz)", "v(o_rz)", "v(o_ro)",
     "v(ob_out)", "i(vob)"]
    + [f"i(vp_{driven}_{port})" for driven in PORTS for port in PORTS])


def control(name, noise=True, band=BAND):
    """Operating point, AC and, with noise, the three noise runs, each written to a file."""
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]

    # move each held Z until its O sits at the reference, where the filter's
    # loop puts O1 and O2, since Z then sits 50 to 70 mV above VCM
    for _ in range(HOLD_PASSES):
        lines += [f"let hold_{core} = @{source}[dc] + (v(ref) - v(o_{core})) / {FOLLOWER_GUESS:g}"
                  for core, source in HOLDS.items()]
        lines += [f"alter @{source}[dc] = hold_{core}" for core, source in HOLDS.items()]
        lines.append("op")
    lines += [
        "let vos_mv = 1000 * (v(x_ax) - v(y_ax))",
        f"wrdata {name}_op.txt vos_mv",
        f"ac {band}",
        f"wrdata {name}_ac.txt {' '.join(AC_VECTORS)}",
    ]

    # each noise run leaves its spectrum plot and then an integrated one, and
    # the plots' numbers follow every analysis before them
    if noise:
        lines += [
            f"noise v(x_ax) vy_ax {band}",
            "setplot previous",
            f"wrdata {name}_en.txt onoise_spectrum",
            f"noise v(z_rn) vy_ax {band}",
            "setplot previous",
            f"wrdata {name}_iz.txt onoise_spectrum",
            f"noise v(o_ro) vy_ax {band}",
            "setplot previous",
            f"wrdata {name}_eo.txt onoise_spectrum",
        ]
    return lines + [".endc"]


def write_block_deck(run, name, code, noise=True, band=BAND):
    lines = [
        f"* wimtrimfilter {name}",
        f".include {run.header}",
        f".include {run.netlist}",
        *deck_body(code),
        *control(name, noise, band),
        ".end",
        "",
    ]
    path = run.directory / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def run_blocks(run, name, code, noise=True, band=BAND):
    """Simulate the blocks and return their raw complex vectors on the band.

    Without noise the three noise runs are left out. The raw vectors then
    hold no spectra and say so, and core_parameters gives en, eo and iz as zero.
    """
    simulate(run, write_block_deck(run, name, code, noise, band))
    ac = read_wrdata(run.directory / f"{name}_ac.txt")
    raw = {key: vector(ac, key, f"{name}_ac.txt") for key in AC_VECTORS}
    raw["frequency"] = vector(ac, "frequency", f"{name}_ac.txt")
    for spectrum in ("en", "iz", "eo") if noise else ():
        data = read_wrdata(run.directory / f"{name}_{spectrum}.txt")
        raw[f"noise_{spectrum}"] = vector(data, "onoise_spectrum", f"{name}_{spectrum}.txt")
    operating = read_wrdata(run.directory / f"{name}_op.txt")
    raw["vos_mv"] = float(np.ravel(vector(operating, "vos_mv", f"{name}_op.txt"))[0])
    raw["noise_left_out"] = not noise
    return raw


def read_block_run(directory, name="blocks"):
    """The raw vectors of a finished block run, read back from its folder."""
    directory = Path(directory)
    ac = read_wrdata(directory / f"{name}_ac.txt")
    raw = {key: vector(ac, key, f"{name}_ac.txt") for key in AC_VECTORS}
    raw["frequency"] = vector(ac, "frequency", f"{name}_ac.txt")
    spectra = [spectrum for spectrum in ("en", "iz", "eo") if (directory / f"{name}_{spectrum}.txt").is_file()]
    for spectrum in spectra:
        data = read_wrdata(directory / f"{name}_{spectrum}.txt")
        raw[f"noise_{spectrum}"] = vector(data, "onoise_spectrum", f"{name}_{spectrum}.txt")
    operating = read_wrdata(directory / f"{name}_op.txt")
    raw["vos_mv"] = float(np.ravel(vector(operating, "vos_mv", f"{name}_op.txt"))[0])
    raw["noise_left_out"] = len(spectra) < 3
    return raw


def at(raw, key, freq_hz):
    """A raw vector interpolated at one frequency inside the band."""
    freq = raw["frequency"]
    if not freq[0] <= freq_hz <= freq[-1]:
        raise BenchError(f"{freq_hz / 1e6:.2f} MHz lies outside the block band")
    if key not in raw:
        raise BenchError(f"the block run holds no vector {key}")
    values = raw[key]
    return complex(np.interp(freq_hz, freq, np.real(values)) + 1j * np.interp(freq_hz, freq, np.imag(values)))


def single_pole(gain, omega):
    """a and tau of a / (1 + s tau) through one complex gain."""
    inverse = 1 / gain
    magnitude = 1 / inverse.real
    return magnitude, inverse.imag * magnitude / omega


def core_parameters(raw, freq_hz=FIT_HZ):
    """Port model of one CFOA at one frequency from the block vectors."""
    omega = 2 * math.pi * freq_hz
    s = 1j * omega

    # X: Vx = ax Vy - Zn Ix + hz Vz, with Ix out of X
    ax, tx = single_pole(at(raw, "v(x_ax)", freq_hz), omega)

    # Z: Iz = kz Ix + (gn + s cn) Vx out of Z, less its own admittance times Vz
    cn_admittance = at(raw, "i(vz_ax)", freq_hz) / at(raw, "v(x_ax)", freq_hz)

    # solve the three tests together, since each term is small in the others
    vx_rn, vz_rn = at(raw, "v(x_rn)", freq_hz), at(raw, "v(z_rn)", freq_hz)
    vx_rz = at(raw, "v(x_rz)", freq_hz)
    zn, z_admittance, hz_gain = vx_rn, -at(raw, "i(vz_rz)", freq_hz), 0
    for _ in range(REFITS):
        zn = vx_rn - hz_gain * vz_rn
        hz_gain = vx_rz * (1 + zn / X_LOAD_OHM)
        kz_gain = -(vz_rn * (1 / Z_SENSE_OHM + z_admittance) - cn_admittance * vx_rn)
        z_admittance = -at(raw, "i(vz_rz)", freq_hz) + kz_gain * vx_rz / X_LOAD_OHM + cn_admittance * vx_rz
    kz, tz = single_pole(kz_gain, omega)
    hz, th = single_pole(hz_gain, omega)

    # O: Vo = ao Vz - ro Io, less the light load's current in the rz test
    ro = at(raw, "v(o_ro)", freq_hz).real
    ao, to = single_pole(at(raw, "v(o_rz)", freq_hz) * (1 + s * LIGHT_LOAD_F * ro), omega)

    # noise: en at Y, iz into Z, eo at O, zero only for a run made without noise
    if raw.get("noise_left_out"):
        en = eo = iz = 0.0
    else:
        en = abs(at(raw, "noise_en", freq_hz)) / abs(at(raw, "v(x_ax)", freq_hz))
        iz = abs(at(raw, "noise_iz", freq_hz)) * abs(1 / Z_SENSE_OHM + z_admittance)
        eo = abs(at(raw, "noise_eo", freq_hz))
    return {
        "ax": ax, "tx": tx, "rn": zn.real, "ln": zn.imag / omega, "hz": hz, "th": th,
        "kz": kz, "tz": tz, "gn": cn_admittance.real, "cn": cn_admittance.imag / omega,
        "rz": 1 / z_admittance.real, "cz": z_admittance.imag / omega,
        "ao": ao, "to": to, "ro": ro,
        "cy": (-at(raw, "i(vy_ax)", freq_hz) / s).real,
        "en": en, "eo": eo, "iz": iz, "vos": raw["vos_mv"] * 1e-3,
    }


def admittance(raw, freq_hz):
    """Admittance matrix of the passive network over PORTS, current into each port."""
    matrix = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    for column, driven in enumerate(PORTS):
        for row, port in enumerate(PORTS):
            matrix[row, column] = -at(raw, f"i(vp_{driven}_{port})", freq_hz)
    return matrix


def passive_parameters(raw, freq_hz=FIT_HZ):
    """Banks, capacitors and lead as the model's passives at one frequency.

    The R1 branch's resistance is r1 and its series capacitance cin (infinite
    when the branch shows no capacitive reactance).
    """
    omega = 2 * math.pi * freq_hz
    y = admittance(raw, freq_hz)
    index = {port: number for number, port in enumerate(PORTS)}

    def series(a, b):
        return (-1 / y[index[a], index[b]]).real

    def shunt(port):
        return y[index[port]].sum().imag / omega

    # R1 and the coupling capacitor in series: the branch's reactance is the capacitor's
    input_branch = -1 / y[index["IN"], index["x1"]]
    cin = -1 / (omega * input_branch.imag) if input_branch.imag < 0 else math.inf
    lead = 1 / y[index["z1"], index["z1"]]
    buffer_gain, buffer_tau = single_pole(at(raw, "v(ob_out)", freq_hz), omega)
    return {
        "r1": input_branch.real, "cin": cin, "rq": series("x1", "o1"), "rb": series("o1", "x2"),
        "in_cap": shunt("IN"), "x1_cap": shunt("x1"), "o1_cap": shunt("o1"), "x2_cap": shunt("x2"),
        "c1": -1 / (omega * lead.imag), "rs1": lead.real,
        "c2": y[index["z2"], index["z2"]].imag / omega,
        "buffer_gain": buffer_gain, "buffer_tau": buffer_tau,
        "buffer_cap": (-at(raw, "i(vob)", freq_hz) / (1j * omega)).real,
    }
