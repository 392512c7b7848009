"""Block-run fits of the system model"""

import math

import numpy as np
import pytest

from benches import blocks
from benches.bench import BenchError

FREQ = np.linspace(40e6, 120e6, 33)
S = 2j * np.pi * FREQ

# a port model with every term away from its ideal value, time constants of both signs
CORE = {"ax": 0.82, "tx": 190e-12, "rn": 345.0, "ln": 30e-9, "hz": -0.008, "th": 290e-12,
        "kz": 0.96, "tz": 158e-12, "gn": 80e-6, "cn": 277e-15, "rz": 400e3, "cz": 127e-15,
        "ao": 0.83, "to": -40e-12, "ro": 190.0, "cy": 200e-15}
PASSIVES = {"r1": 718.0, "cin": 25.3e-12, "rq": 1487.0, "rb": 449.5, "in_cap": 466e-15, "x1_cap": 499e-15,
            "o1_cap": 350e-15, "x2_cap": 152e-15, "c1": 4.05e-12, "rs1": 143.0, "c2": 0.597e-12}
BUFFER = {"buffer_gain": 0.547, "buffer_tau": 1.07e-9, "buffer_cap": 6.4e-15}


def lag(gain, tau):
    return gain / (1 + S * tau)


def core_vectors(c):
    """What the four core tests would print for a core that follows the port model exactly."""
    zn = c["rn"] + S * c["ln"]
    reverse = lag(c["hz"], c["th"])
    mirror = lag(c["kz"], c["tz"])
    transfer = c["gn"] + S * c["cn"]
    z_admittance = 1 / c["rz"] + S * c["cz"]
    raw = {}

    # rn test: 1 A into X, so Ix = -1, Z into the sense resistor
    x_rn = np.empty_like(S)
    z_rn = np.empty_like(S)
    for index, (zn_k, h_k, k_k, t_k, y_k) in enumerate(zip(zn, reverse, mirror, transfer, z_admittance)):
        matrix = np.array([[1, -h_k], [-t_k, 1 / blocks.Z_SENSE_OHM + y_k]])
        x_rn[index], z_rn[index] = np.linalg.solve(matrix, np.array([zn_k, -k_k]))
    raw["v(x_rn)"], raw["v(z_rn)"] = x_rn, z_rn

    # ax test: Y at 1 V, X open, Z held
    raw["v(x_ax)"] = lag(c["ax"], c["tx"])
    raw["i(vz_ax)"] = transfer * raw["v(x_ax)"]
    raw["i(vy_ax)"] = -S * c["cy"]

    # rz test: Z at 1 V, X into its load, O lightly loaded
    x_rz = reverse / (1 + zn / blocks.X_LOAD_OHM)
    raw["v(x_rz)"] = x_rz
    raw["i(vz_rz)"] = mirror * x_rz / blocks.X_LOAD_OHM + transfer * x_rz - z_admittance
    raw["v(o_rz)"] = lag(c["ao"], c["to"]) / (1 + S * blocks.LIGHT_LOAD_F * c["ro"])

    # ro test: 1 A into O with Z held
    raw["v(o_ro)"] = np.full_like(S, c["ro"])
    return raw


def passive_vectors(p):
    """Port currents of the passive network as the six driven copies print them."""
    index = {port: number for number, port in enumerate(blocks.PORTS)}
    y = np.zeros((S.size, 6, 6), dtype=complex)

    def branch(a, b, impedance):
        g = 1 / impedance
        y[:, index[a], index[a]] += g
        y[:, index[b], index[b]] += g
        y[:, index[a], index[b]] -= g
        y[:, index[b], index[a]] -= g

    reactance = 1 / (S * p["cin"]) if math.isfinite(p["cin"]) else 0
    branch("IN", "x1", p["r1"] + reactance)
    branch("x1", "o1", p["rq"])
    branch("o1", "x2", p["rb"])
    for port, key in (("IN", "in_cap"), ("x1", "x1_cap"), ("o1", "o1_cap"), ("x2", "x2_cap")):
        y[:, index[port], index[port]] += S * p[key]
    y[:, index["z1"], index["z1"]] += S * p["c1"] / (1 + S * p["rs1"] * p["c1"])
    y[:, index["z2"], index["z2"]] += S * p["c2"]
    return {f"i(vp_{driven}_{port})": -y[:, index[port], index[driven]]
            for driven in blocks.PORTS for port in blocks.PORTS}


def raw_run(core=CORE, passives=PASSIVES, buffer=BUFFER):
    raw = {"frequency": FREQ, "vos_mv": 0.36, "noise_left_out": True}
    raw.update(core_vectors(core))
    raw.update(passive_vectors(passives))
    raw["v(ob_out)"] = lag(buffer["buffer_gain"], buffer["buffer_tau"])
    raw["i(vob)"] = -S * buffer["buffer_cap"]
    return raw


def test_single_pole_recovers_lag_and_lead():
    omega = 2 * math.pi * 70e6
    for tau in (150e-12, -150e-12):
        gain, fitted = blocks.single_pole(0.9 / (1 + 1j * omega * tau), omega)
        assert gain == pytest.approx(0.9, rel=1e-12)
        assert fitted == pytest.approx(tau, rel=1e-12)


@pytest.mark.parametrize("freq_hz", [57.5e6, 71e6, 84.2e6])
def test_core_fit_recovers_every_term(freq_hz):
    print(f"fitting a known core at {freq_hz / 1e6:.1f} MHz")
    fitted = blocks.core_parameters(raw_run(), freq_hz)
    for name, value in CORE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name
    assert fitted["vos"] == pytest.approx(0.36e-3)
    assert fitted["en"] == fitted["eo"] == fitted["iz"] == 0.0


def test_core_fit_tells_the_cores_apart():
    # unequal cores in both orders, so that no term comes from the other
    other = dict(CORE, kz=1.09, hz=0.004, gn=-20e-6)
    for first, second in ((CORE, other), (other, CORE)):
        assert blocks.core_parameters(raw_run(first), 70e6)["kz"] == pytest.approx(first["kz"], rel=2e-3)
        assert blocks.core_parameters(raw_run(second), 70e6)["hz"] == pytest.approx(second["hz"], rel=2e-3)


def test_passive_fit_recovers_the_network():
    fitted = blocks.passive_parameters(raw_run(), 70e6)
    for name, value in {**PASSIVES, **BUFFER}.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_passive_fit_without_a_coupling_capacitor():
    fitted = blocks.passive_parameters(raw_run(passives=dict(PASSIVES, cin=math.inf)), 70e6)
    assert fitted["r1"] == pytest.approx(PASSIVES["r1"], rel=1e-6)
    assert fitted["cin"] == math.inf


def test_a_missing_vector_or_frequency_fails():
    raw = raw_run()
    del raw["v(x_rz)"]
    with pytest.raises(BenchError, match="v\\(x_rz\\)"):
        blocks.core_parameters(raw, 70e6)
    with pytest.raises(BenchError, match="outside the block band"):
        blocks.core_parameters(raw_run(), 130e6)


def test_a_garbled_vector_fails():
    raw = raw_run()
    raw["v(x_ax)"] = np.full_like(S, np.nan)
    with pytest.raises(Exception):
        from wimtrimfilter import model
        model.cfoa_from_dict(blocks.core_parameters(raw, 70e6))


def test_passive_network_keeps_only_passives(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("\n".join([
        ".subckt wimtrimfilter VDD VSS IREF IN OUT TRIM0 TRIM1 TRIM2 TRIM3",
        "xbias VDD VSS IREF ib1 ib2 ib3 ib4 bias",
        "xu1 VDD VSS ib1 o2 x1 z1 o1 vint1 vint1 cfoa_core",
        "* damping",
        "xrq VDD VSS o1 rqf TRIM0 TRIM1 TRIM2 TRIM3 trim_series",
        "xrf rqf x1 VSS rppd w=10e-6 l=1.655e-6 b=0",
        "xob VDD VSS ib3 o1 OUT out_buf",
        ".ends wimtrimfilter"]))
    text = blocks.passive_network(top)
    assert "trim_series" in text and "rppd" in text
    assert "cfoa_core" not in text and "bias" not in text and "out_buf" not in text
    assert text.splitlines()[0].startswith(".subckt model_passives VDD VSS IN x1 o1 x2 z1 z2")

    top.write_text("* no top here\n")
    with pytest.raises(BenchError, match="no wimtrimfilter subcircuit"):
        blocks.passive_network(top)
