"""System model tests"""

import dataclasses
import math

import numpy as np
import pytest

from wimtrimfilter.measure import half_power_q, peak
from wimtrimfilter.model import (
    BOLTZMANN, Cfoa, ModelError, Passives, PassivesB, a0, cfoa_from_dict, f0, input_noise,
    nodes_per_pin, output_offset, passives_b_from_dict, passives_from_dict, peak_gain_db, q,
    response, w0)

RS, R1, RQ, RB, C1, C2 = 200.0, 700.0, 1450.0, 450.0, 4.05e-12, 0.60e-12
IDEAL = Cfoa()
PASSIVES = Passives(rs=RS, r1=R1, rq=RQ, rb=RB, c1=C1, c2=C2, buffer_gain=0.5)

# Resistive cores without lags, as in the lag-free closed forms
PLAIN_U1 = Cfoa(ax=0.9, rn=150, kz=0.95, rz=300e3, cz=0.15e-12, ao=0.92, ro=140)
PLAIN_U2 = Cfoa(ax=0.88, rn=170, kz=0.9, rz=250e3, cz=0.13e-12, ao=0.9, ro=160)

# Cores and passives with every lag and parasitic
LAGGED = Cfoa(ax=0.9, tx=15e-12, rn=150, ln=20e-9, kz=0.95, tz=60e-12, cn=-20e-15,
              rz=300e3, cz=0.15e-12, ao=0.92, to=25e-12, ro=140, cy=80e-15)
LAGGED_PASSIVES = dataclasses.replace(
    PASSIVES, r1_in_cap=60e-15, r1_x_cap=20e-15, rq_o_cap=40e-15, rq_x_cap=30e-15,
    rb_o_cap=30e-15, rb_x_cap=50e-15, rs1=143.0, buffer_tau=150e-12, buffer_in_cap=50e-15)


def textbook(freq, r1):
    # H(s) of ideal cores with r1 the resistance from the driving node to X1
    s = 2j * np.pi * freq
    return -(s / (r1 * C1)) / (s * s + s / (RQ * C1) + (1 / r1 + 1 / RQ) / (C1 * C2 * RB))


def sweep(u1, u2, passives, points=4001):
    centre = w0(u1, u2, passives) / (2 * math.pi)
    return np.geomspace(centre / 2, centre * 2, points)


# Response

def test_ideal_cores_give_textbook_response():
    freq = np.array([20e6, 70e6, 150e6, 204e6, 260e6, 900e6])
    result = response(freq, IDEAL, IDEAL, PASSIVES)

    # compare from the source through R1 + rs and from the pin through R1
    for measured, expected in ((result.from_emf, 0.5 * textbook(freq, R1 + RS)),
                               (result.from_pin, 0.5 * textbook(freq, R1))):
        assert np.abs(measured) == pytest.approx(np.abs(expected), rel=1e-3)
        assert np.angle(measured / expected) == pytest.approx(0.0, abs=1e-3)


def test_coupling_capacitor_sits_in_series_with_r1():
    # with ideal cores the capacitor only adds its reactance to the branch
    cin = 25e-12
    freq = np.array([1e6, 20e6, 70e6, 150e6])
    reactance = 1 / (2j * np.pi * freq * cin)
    result = response(freq, IDEAL, IDEAL, dataclasses.replace(PASSIVES, cin=cin))
    for measured, expected in ((result.from_emf, 0.5 * textbook(freq, R1 + RS + reactance)),
                               (result.from_pin, 0.5 * textbook(freq, R1 + reactance))):
        assert np.abs(measured) == pytest.approx(np.abs(expected), rel=1e-3)
        assert np.angle(measured / expected) == pytest.approx(0.0, abs=1e-3)

    # and blocks DC: far below f0 the response falls 20 dB a decade faster
    low = np.array([1e4, 1e5])
    plain = np.abs(response(low, IDEAL, IDEAL, PASSIVES).from_emf)
    coupled = np.abs(response(low, IDEAL, IDEAL, dataclasses.replace(PASSIVES, cin=cin)).from_emf)
    assert (coupled[1] / coupled[0]) / (plain[1] / plain[0]) == pytest.approx(10, rel=0.02)


@pytest.mark.parametrize("cin", [0.0, -1e-12, float("nan")])
def test_coupling_capacitor_must_be_positive(cin):
    with pytest.raises(ModelError, match="cin"):
        dataclasses.replace(PASSIVES, cin=cin)


def test_closed_forms_reduce_to_textbook():
    w0_ideal = math.sqrt((1 / (R1 + RS) + 1 / RQ) / (C1 * C2 * RB))
    assert w0(IDEAL, IDEAL, PASSIVES) == pytest.approx(w0_ideal, rel=1e-12)
    assert q(IDEAL, IDEAL, PASSIVES) == pytest.approx(w0_ideal * RQ * C1, rel=1e-12)
    assert a0(IDEAL, IDEAL, PASSIVES) == pytest.approx(1 / ((R1 + RS) * C1), rel=1e-12)


def test_closed_forms_match_nodal_solution():
    freq = sweep(PLAIN_U1, PLAIN_U2, PASSIVES)
    from_emf = response(freq, PLAIN_U1, PLAIN_U2, PASSIVES).from_emf
    omega, quality = w0(PLAIN_U1, PLAIN_U2, PASSIVES), q(PLAIN_U1, PLAIN_U2, PASSIVES)
    top = peak(freq, from_emf)
    print(f"f0 {top.freq_hz / 1e6:.3f} MHz, closed form {omega / 2e6 / math.pi:.3f} MHz")

    # check against the peak, its level and the half-power width
    assert top.freq_hz == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert f0(PLAIN_U1, PLAIN_U2, PASSIVES) == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert half_power_q(freq, from_emf) == pytest.approx(quality, rel=1e-3)
    level = 0.5 * a0(PLAIN_U1, PLAIN_U2, PASSIVES) * quality / omega
    assert top.magnitude == pytest.approx(level, rel=3e-3)


def test_every_parameter_moves_the_response():
    base = response([70e6], LAGGED, LAGGED, LAGGED_PASSIVES).from_emf[0]
    for name in ("tx", "ln", "tz", "cn", "cy", "to"):
        moved = dataclasses.replace(LAGGED, **{name: 2 * getattr(LAGGED, name)})
        assert response([70e6], moved, LAGGED, LAGGED_PASSIVES).from_emf[0] != base, name


# Topology B

W0 = 2 * math.pi * 70e6
GAIN, FOLLOW, QUALITY, R1_PLAN, RB_PLAN = 2.0, 1.0, 5.0, 1000.0, 600.0


def plan_b():
    # Rz sets the gain, C1 the Q, C2 the O2/O1 ratio and R2 the f0
    rz = GAIN * R1_PLAN
    c1 = QUALITY / (W0 * rz)
    c2 = 1 / (FOLLOW * W0 * RB_PLAN)
    r2 = FOLLOW * GAIN * R1_PLAN / QUALITY
    return PassivesB(r1=R1_PLAN, r2=r2, rz=rz, rb=RB_PLAN, c1=c1, c2=c2)


def plan_a():
    # Rq sets the gain and C1 the Q, C2 takes w0 from the pin
    rq = GAIN * R1_PLAN
    c1 = QUALITY / (W0 * rq)
    c2 = (1 / R1_PLAN + 1 / rq) / (W0 ** 2 * c1 * RB_PLAN)
    return Passives(r1=R1_PLAN, rq=rq, rb=RB_PLAN, c1=c1, c2=c2)


def test_ideal_cores_give_topology_b_response():
    passives = plan_b()
    freq = np.array([20e6, 55e6, 70e6, 85e6, 200e6, 900e6])
    s = 2j * np.pi * freq
    p = passives
    expected = -(s / (p.r1 * p.c1)) / (s * s + s / (p.rz * p.c1) + 1 / (p.r2 * p.rb * p.c1 * p.c2))
    measured = response(freq, IDEAL, IDEAL, passives).from_pin
    assert np.abs(measured) == pytest.approx(np.abs(expected), rel=1e-3)
    assert np.angle(measured / expected) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("plan, follow", [(plan_a, QUALITY / (GAIN + 1)), (plan_b, FOLLOW)])
def test_ideal_plans_peak_at_70_mhz(plan, follow):
    passives = plan()
    freq = np.geomspace(35e6, 140e6, 8001)
    from_pin = response(freq, IDEAL, IDEAL, passives).from_pin
    top = peak(freq, from_pin)
    nodes = nodes_per_pin([top.freq_hz], IDEAL, IDEAL, passives)
    ratio = abs(nodes["o2"][0] / nodes["o1"][0])
    print(f"{type(passives).__name__}: f0 {top.freq_hz / 1e6:.3f} MHz, gain {top.magnitude:.4f}, "
          f"Q {half_power_q(freq, from_pin):.3f}, O2/O1 {ratio:.3f}")
    assert top.freq_hz == pytest.approx(70e6, rel=1e-3)
    assert top.magnitude == pytest.approx(GAIN, rel=1e-3)
    assert half_power_q(freq, from_pin) == pytest.approx(QUALITY, rel=2e-3)
    assert ratio == pytest.approx(follow, rel=2e-3)
    assert round(ratio, 2) == (1.67 if plan is plan_a else 1.00)


def test_topology_b_keeps_its_loss_in_rz():
    passives = plan_b()
    assert peak_gain_db(IDEAL, IDEAL, passives) == pytest.approx(20 * math.log10(GAIN), abs=0.01)

    # X1 is a virtual ground and U2's Y carries O1
    nodes = nodes_per_pin([70e6], IDEAL, IDEAL, passives)
    assert abs(nodes["x1"][0]) < 1e-9
    assert abs(nodes["x2"][0] / nodes["o1"][0]) == pytest.approx(1.0, rel=1e-9)


def test_topology_b_noise_names_its_resistors():
    noise = input_noise(IDEAL, IDEAL, dataclasses.replace(plan_b(), temperature_c=85.0))
    assert {name for name, value in noise.sources.items() if value > 0} == {"r1", "r2", "rz", "rb"}


def test_topology_b_dict_round_trip():
    passives = plan_b()
    values = {item.name: getattr(passives, item.name) for item in dataclasses.fields(PassivesB)}
    assert passives_b_from_dict(values) == passives


def test_closed_forms_refuse_topology_b():
    with pytest.raises(ModelError, match="topology A"):
        w0(IDEAL, IDEAL, plan_b())


# Direction of f0

def f0_with(core=None, **changes):
    # apply core changes to both cores, passive changes to the passives
    if core:
        u = dataclasses.replace(LAGGED, **core)
        return f0(u, u, LAGGED_PASSIVES)
    return f0(LAGGED, LAGGED, dataclasses.replace(LAGGED_PASSIVES, **changes))


@pytest.mark.parametrize("first, second", [(0.55e-12, 0.65e-12), (0.65e-12, 0.55e-12)])
def test_larger_c2_lowers_f0(first, second):
    assert (f0_with(c2=second) < f0_with(c2=first)) == (second > first)


@pytest.mark.parametrize("first, second", [(0.85, 0.95), (0.95, 0.85)])
def test_larger_kz_raises_f0(first, second):
    assert (f0_with({"kz": second}) > f0_with({"kz": first})) == (second > first)


@pytest.mark.parametrize("first, second", [(120.0, 180.0), (180.0, 120.0)])
def test_larger_rn_lowers_f0(first, second):
    assert (f0_with({"rn": second}) < f0_with({"rn": first})) == (second > first)


# Noise

def test_rb_thermal_noise_alone():
    kelvin = 300.15
    passives = dataclasses.replace(PASSIVES, temperature_c=kelvin - 273.15)
    noise = input_noise(IDEAL, IDEAL, passives)
    omega = w0(IDEAL, IDEAL, passives)
    quality = omega * RQ * C1
    assert noise.freq_hz == pytest.approx(omega / (2 * math.pi), rel=1e-5)

    # Rb's noise reaches O1 with gain Q at w0, and the pin reaches O1 with Rq/R1 * E/V(IN)
    x1_over_emf = -1j * RQ / ((R1 + RS) * omega * RB * C2)
    pin_over_emf = (R1 + RS * x1_over_emf) / (R1 + RS)
    pin_gain = RQ / (R1 + RS) / abs(pin_over_emf)
    expected = quality * math.sqrt(4 * BOLTZMANN * kelvin * RB) / pin_gain
    print(f"Rb alone {noise.density * 1e9:.4f} nV/rtHz, by hand {expected * 1e9:.4f}")
    assert noise.sources["rb"] == pytest.approx(expected, rel=1e-3)

    # ideal cores without Rs1 leave only the three resistors
    assert {name for name, value in noise.sources.items() if value > 0} == {"r1", "rq", "rb"}
    assert sum(noise.shares.values()) == pytest.approx(1.0, rel=1e-12)


def test_core_noise_adds_in_power():
    u2 = dataclasses.replace(LAGGED, en=2e-9, eo=3e-9, iz=8e-12)
    quiet = input_noise(LAGGED, LAGGED, LAGGED_PASSIVES)
    noisy = input_noise(LAGGED, u2, LAGGED_PASSIVES)
    added = sum(noisy.sources[name] ** 2 for name in ("en2", "eo2", "iz2"))
    assert noisy.density ** 2 == pytest.approx(quiet.density ** 2 + added, rel=1e-9)
    assert noisy.sources["iz2"] > noisy.sources["en2"] > 0


# Offset

def test_offset_of_u2_reaches_out_with_buffer_gain():
    u2 = Cfoa(vos=2e-3)
    assert output_offset(IDEAL, u2, PASSIVES) == pytest.approx(0.5 * 2e-3, rel=1e-9)


def test_offset_of_u1_stays_inside_with_ideal_cores():
    u1 = Cfoa(vos=2e-3)
    assert output_offset(u1, IDEAL, PASSIVES) == pytest.approx(0.0, abs=1e-12)


def test_offset_with_finite_rz_departs_from_vos2():
    u2 = dataclasses.replace(LAGGED, vos=2e-3)
    offset = output_offset(LAGGED, u2, LAGGED_PASSIVES)
    assert offset != pytest.approx(0.5 * 2e-3, rel=1e-6)
    assert offset == pytest.approx(0.5 * 2e-3, rel=0.05)


# Bad parameters

def core_values(**changes):
    values = {item.name: getattr(LAGGED, item.name) for item in dataclasses.fields(Cfoa)}
    values.update(changes)
    return values


def test_dicts_round_trip():
    assert cfoa_from_dict(core_values()) == LAGGED
    values = {item.name: str(getattr(PASSIVES, item.name))
              for item in dataclasses.fields(Passives)}
    assert passives_from_dict(values) == PASSIVES


def test_missing_key_is_named():
    values = core_values()
    del values["kz"]
    with pytest.raises(ModelError, match="kz is missing"):
        cfoa_from_dict(values)


def test_unknown_key_is_named():
    with pytest.raises(ModelError, match="'rnn'"):
        cfoa_from_dict(core_values(rnn=150.0))


@pytest.mark.parametrize("key, value, message", [
    ("rn", "150 ohm", "rn is not a number"),
    ("ax", float("nan"), "ax is NaN"),
    ("ao", "nan", "ao is NaN"),
    ("cz", -1e-15, "cz must be"),
    ("kz", 0.0, "kz must be"),
    ("ro", math.inf, "ro must be"),
    ("en", None, "en is missing"),
])
def test_bad_core_value_raises(key, value, message):
    with pytest.raises(ModelError, match=message):
        cfoa_from_dict(core_values(**{key: value}))


def test_negative_capacitance_raises():
    with pytest.raises(ModelError, match="c2 must be"):
        Passives(r1=R1, rq=RQ, rb=RB, c1=C1, c2=-C2)


def test_bad_object_raises():
    broken = Cfoa()
    object.__setattr__(broken, "rn", -5.0)
    with pytest.raises(ModelError, match="rn must be"):
        f0(broken, IDEAL, PASSIVES)
    with pytest.raises(ModelError, match="u2 must be a Cfoa"):
        response([70e6], IDEAL, {"rn": 150.0}, PASSIVES)
