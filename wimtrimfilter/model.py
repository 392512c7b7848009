"""System model of the filter"""

import math
import numbers
from dataclasses import dataclass, field, fields
from typing import NamedTuple

import numpy as np

from wimtrimfilter.measure import MeasurementError, peak

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15

# f0 sweep around the lag-free w0
SWEEP_SPAN = (0.5, 2.0)
SWEEP_POINTS = 4001

# parameter rules
ANY = "any finite value"
NON_NEGATIVE = "finite and not negative"
POSITIVE = "finite and positive"
NON_ZERO_OR_INFINITE = "non-zero (infinite allowed)"
POSITIVE_OR_INFINITE = "positive (infinite allowed)"
ABOVE_ZERO_KELVIN = "finite and above -273.15 C"


class ModelError(ValueError):
    """Raised for a parameter set that the model cannot use."""


def _param(rule, default=None):
    # A field left at None is reported as missing when the object is built
    return field(default=default, metadata={"rule": rule})


def _number(value, name, rule):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, str)):
        raise ModelError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except ValueError:
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if math.isnan(number):
        raise ModelError(f"{name} is NaN")
    if rule == NON_ZERO_OR_INFINITE:
        valid = number != 0
    elif rule == POSITIVE_OR_INFINITE:
        valid = number > 0
    elif not math.isfinite(number):
        valid = False
    elif rule == NON_NEGATIVE:
        valid = number >= 0
    elif rule == POSITIVE:
        valid = number > 0
    elif rule == ABOVE_ZERO_KELVIN:
        valid = number > -ZERO_CELSIUS_K
    else:
        valid = True
    if not valid:
        raise ModelError(f"{name} must be {rule}, got {value!r}")
    return number


def _check_fields(instance):
    kind = type(instance).__name__
    for item in fields(instance):
        value = _number(getattr(instance, item.name), f"{kind}.{item.name}",
                        item.metadata["rule"])
        object.__setattr__(instance, item.name, value)


def _from_dict(cls, values):
    if not isinstance(values, dict):
        raise ModelError(f"{cls.__name__} values must be a dict, got {type(values).__name__}")
    names = [item.name for item in fields(cls)]
    unknown = sorted(set(values) - set(names), key=str)
    if unknown:
        raise ModelError(f"{cls.__name__} has no parameter {unknown[0]!r}")
    for name in names:
        if name not in values:
            raise ModelError(f"{cls.__name__}.{name} is missing")
    return cls(**values)


@dataclass(frozen=True, kw_only=True)
class Cfoa:
    """Port model of one CFOA core, SI units, currents out of X, Z and O.

    The defaults are an ideal core.
    """

    # X port: Vx = ax/(1 + s tx) Vy - (rn + s ln) Ix + hz/(1 + s th) Vz
    ax: float = _param(POSITIVE, 1.0)
    tx: float = _param(ANY, 0.0)
    rn: float = _param(NON_NEGATIVE, 0.0)
    ln: float = _param(ANY, 0.0)

    # reverse gain from Z to X, with either sign
    hz: float = _param(ANY, 0.0)
    th: float = _param(ANY, 0.0)

    # Z port: Iz = kz/(1 + s tz) Ix + (gn + s cn) Vx into rz, cz and the load
    kz: float = _param(POSITIVE, 1.0)
    tz: float = _param(ANY, 0.0)
    gn: float = _param(ANY, 0.0)
    cn: float = _param(ANY, 0.0)
    # rz is fitted from the real part of the Z admittance at f0, which a
    # feed-forward path through the mirrors can make slightly negative
    rz: float = _param(NON_ZERO_OR_INFINITE, math.inf)
    cz: float = _param(NON_NEGATIVE, 0.0)

    # O port: Vo = ao/(1 + s to) Vz - ro Io
    ao: float = _param(POSITIVE, 1.0)
    to: float = _param(ANY, 0.0)
    ro: float = _param(NON_NEGATIVE, 0.0)

    # Y input capacitance
    cy: float = _param(NON_NEGATIVE, 0.0)

    # noise (en and eo in V/rtHz, iz in A/rtHz) and X - Y offset at DC
    en: float = _param(NON_NEGATIVE, 0.0)
    eo: float = _param(NON_NEGATIVE, 0.0)
    iz: float = _param(NON_NEGATIVE, 0.0)
    vos: float = _param(ANY, 0.0)

    def __post_init__(self):
        _check_fields(self)


@dataclass(frozen=True, kw_only=True)
class Passives:
    """Filter elements at one trim code, SI units.

    Each bank is a series resistance with a shunt capacitance to ground at
    either end. cin is the input coupling capacitor between the pin and the R1
    bank (infinite for none). The buffer gain and tau take O1 to OUT with the
    pin load.
    """

    rs: float = _param(POSITIVE, 200.0)
    cin: float = _param(POSITIVE_OR_INFINITE, math.inf)
    r1: float = _param(POSITIVE)
    r1_in_cap: float = _param(NON_NEGATIVE, 0.0)
    r1_x_cap: float = _param(NON_NEGATIVE, 0.0)
    rq: float = _param(POSITIVE)
    rq_o_cap: float = _param(NON_NEGATIVE, 0.0)
    rq_x_cap: float = _param(NON_NEGATIVE, 0.0)
    rb: float = _param(POSITIVE)
    rb_o_cap: float = _param(NON_NEGATIVE, 0.0)
    rb_x_cap: float = _param(NON_NEGATIVE, 0.0)
    c1: float = _param(POSITIVE)
    rs1: float = _param(NON_NEGATIVE, 0.0)
    c2: float = _param(POSITIVE)
    buffer_gain: float = _param(POSITIVE, 1.0)
    buffer_tau: float = _param(ANY, 0.0)
    buffer_in_cap: float = _param(NON_NEGATIVE, 0.0)
    temperature_c: float = _param(ABOVE_ZERO_KELVIN, 27.0)

    def __post_init__(self):
        _check_fields(self)


@dataclass(frozen=True, kw_only=True)
class PassivesB:
    """Filter elements of topology B at one trim code, SI units.

    Y1 sits at VCM and X1 is a virtual ground fed by R1 from IN and by R2
    from O2. Rz damps Z1, O1 drives Y2, and Rb returns X2 to VCM. Each bank
    is a series resistance with a shunt capacitance to ground at its ends.
    """

    rs: float = _param(POSITIVE, 200.0)
    cin: float = _param(POSITIVE_OR_INFINITE, math.inf)
    r1: float = _param(POSITIVE)
    r1_in_cap: float = _param(NON_NEGATIVE, 0.0)
    r1_x_cap: float = _param(NON_NEGATIVE, 0.0)
    r2: float = _param(POSITIVE)
    r2_o_cap: float = _param(NON_NEGATIVE, 0.0)
    r2_x_cap: float = _param(NON_NEGATIVE, 0.0)
    rz: float = _param(POSITIVE)
    rz_cap: float = _param(NON_NEGATIVE, 0.0)
    rb: float = _param(POSITIVE)
    rb_x_cap: float = _param(NON_NEGATIVE, 0.0)
    c1: float = _param(POSITIVE)
    rs1: float = _param(NON_NEGATIVE, 0.0)
    c2: float = _param(POSITIVE)
    rs2: float = _param(NON_NEGATIVE, 0.0)
    buffer_gain: float = _param(POSITIVE, 1.0)
    buffer_tau: float = _param(ANY, 0.0)
    buffer_in_cap: float = _param(NON_NEGATIVE, 0.0)
    temperature_c: float = _param(ABOVE_ZERO_KELVIN, 27.0)

    def __post_init__(self):
        _check_fields(self)


def cfoa_from_dict(values):
    """Cfoa from a dict that holds every field, numbers or numeric strings."""
    return _from_dict(Cfoa, values)


def passives_from_dict(values):
    """Passives from a dict that holds every field, numbers or numeric strings."""
    return _from_dict(Passives, values)


def passives_b_from_dict(values):
    """PassivesB from a dict that holds every field, numbers or numeric strings."""
    return _from_dict(PassivesB, values)


def _check_objects(u1, u2, passives):
    for name, value, kinds in (("u1", u1, (Cfoa,)), ("u2", u2, (Cfoa,)),
                               ("passives", passives, (Passives, PassivesB))):
        if not isinstance(value, kinds):
            expected = " or ".join(kind.__name__ for kind in kinds)
            raise ModelError(f"{name} must be a {expected}, got {type(value).__name__}")
        _check_fields(value)


def _check_freq(freq_hz):
    try:
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    except (TypeError, ValueError):
        raise ModelError(f"frequency is not numeric: {freq_hz!r}") from None
    if freq.ndim != 1 or freq.size == 0:
        raise ModelError("frequency must be a number or a non-empty 1-D sequence")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ModelError("frequencies must be finite and positive")
    return freq


# Unknowns of the nodal system: node voltages, then the port currents
IN, X1, Z1, O1, X2, Z2, O2, OUT, IX1, IX2, IO1, IO2 = range(12)
SIZE = 12

# Rows, one an equation
KCL_IN, KCL_X1, PORT_X1, KCL_Z1, PORT_O1, KCL_O1 = range(6)
KCL_X2, PORT_X2, KCL_Z2, PORT_O2, KCL_O2, BUFFER = range(6, 12)


def _r1_branch(s, passives):
    """Admittance from the pin to X1: the R1 bank behind the coupling capacitor."""
    if math.isinf(passives.cin):
        return np.full(s.shape, 1.0 / passives.r1, dtype=complex)
    return 1.0 / (passives.r1 + 1.0 / (s * passives.cin))


def _c1_branch(s, passives):
    # C1 to ground through the lead resistor: sC1/(1 + s Rs1 C1)
    return s * passives.c1 / (1.0 + s * passives.rs1 * passives.c1)


def _c2_branch(s, passives):
    # C2 to ground, through its own lead resistor in topology B
    lead = getattr(passives, "rs2", 0.0)
    return s * passives.c2 / (1.0 + s * lead * passives.c2)


def is_topology_b(passives):
    return isinstance(passives, PassivesB)


def _matrix(s, u1, u2, p):
    """Nodal matrix at each s, shape (len(s), 12, 12).

    KCL rows read: current leaving the node through passives, less the port
    current entering it, equals the current injected into the node.
    """
    if is_topology_b(p):
        return _matrix_b(s, u1, u2, p)
    a = np.zeros((s.size, SIZE, SIZE), dtype=complex)
    g1, gq, gb = _r1_branch(s, p), 1.0 / p.rq, 1.0 / p.rb

    def put(row, column, value):
        a[:, row, column] += value

    # KCL at IN: source through rs, R1 bank behind the coupling capacitor
    put(KCL_IN, IN, 1.0 / p.rs + g1 + s * p.r1_in_cap)
    put(KCL_IN, X1, -g1)

    # KCL at X1: R1 and Rq banks, fed by Ix1
    put(KCL_X1, X1, g1 + gq + s * (p.r1_x_cap + p.rq_x_cap))
    put(KCL_X1, IN, -g1)
    put(KCL_X1, O1, -gq)
    put(KCL_X1, IX1, -1.0)

    # U1 X port: Vx1 = ax1(s) Vo2 - Zn1(s) Ix1 + hz1(s) Vz1
    put(PORT_X1, X1, 1.0)
    put(PORT_X1, O2, -u1.ax / (1.0 + s * u1.tx))
    put(PORT_X1, IX1, u1.rn + s * u1.ln)
    put(PORT_X1, Z1, -u1.hz / (1.0 + s * u1.th))

    # KCL at Z1: rz1, cz1 and C1 with Rs1, fed by kz1(s) Ix1 + (gn1 + s cn1) Vx1
    put(KCL_Z1, Z1, 1.0 / u1.rz + s * u1.cz + _c1_branch(s, p))
    put(KCL_Z1, IX1, -u1.kz / (1.0 + s * u1.tz))
    put(KCL_Z1, X1, -(u1.gn + s * u1.cn))

    # U1 O port: Vo1 = ao1(s) Vz1 - ro1 Io1
    put(PORT_O1, O1, 1.0)
    put(PORT_O1, Z1, -u1.ao / (1.0 + s * u1.to))
    put(PORT_O1, IO1, u1.ro)

    # KCL at O1: Rq and Rb banks and the buffer gate, fed by Io1
    put(KCL_O1, O1, gq + gb + s * (p.rq_o_cap + p.rb_o_cap + p.buffer_in_cap))
    put(KCL_O1, X1, -gq)
    put(KCL_O1, X2, -gb)
    put(KCL_O1, IO1, -1.0)

    # KCL at X2: Rb bank, fed by Ix2
    put(KCL_X2, X2, gb + s * p.rb_x_cap)
    put(KCL_X2, O1, -gb)
    put(KCL_X2, IX2, -1.0)

    # U2 X port with Y2 at VCM: Vx2 = -Zn2(s) Ix2 + hz2(s) Vz2
    put(PORT_X2, X2, 1.0)
    put(PORT_X2, IX2, u2.rn + s * u2.ln)
    put(PORT_X2, Z2, -u2.hz / (1.0 + s * u2.th))

    # KCL at Z2: rz2, cz2 and C2, fed by kz2(s) Ix2 + (gn2 + s cn2) Vx2
    put(KCL_Z2, Z2, 1.0 / u2.rz + s * (u2.cz + p.c2))
    put(KCL_Z2, IX2, -u2.kz / (1.0 + s * u2.tz))
    put(KCL_Z2, X2, -(u2.gn + s * u2.cn))

    # U2 O port: Vo2 = ao2(s) Vz2 - ro2 Io2
    put(PORT_O2, O2, 1.0)
    put(PORT_O2, Z2, -u2.ao / (1.0 + s * u2.to))
    put(PORT_O2, IO2, u2.ro)

    # KCL at O2: U1's Y input, fed by Io2
    put(KCL_O2, O2, s * u1.cy)
    put(KCL_O2, IO2, -1.0)

    # out_buf: Vout = g/(1 + s tau) Vo1
    put(BUFFER, OUT, 1.0)
    put(BUFFER, O1, -p.buffer_gain / (1.0 + s * p.buffer_tau))
    return a


def _matrix_b(s, u1, u2, p):
    """Nodal matrix of topology B, with the rows and unknowns of topology A."""
    a = np.zeros((s.size, SIZE, SIZE), dtype=complex)
    g1, g2, gz, gb = _r1_branch(s, p), 1.0 / p.r2, 1.0 / p.rz, 1.0 / p.rb

    def put(row, column, value):
        a[:, row, column] += value

    # KCL at IN: source through rs, R1 bank behind the coupling capacitor
    put(KCL_IN, IN, 1.0 / p.rs + g1 + s * p.r1_in_cap)
    put(KCL_IN, X1, -g1)

    # KCL at X1: R1 and R2 banks, fed by Ix1
    put(KCL_X1, X1, g1 + g2 + s * (p.r1_x_cap + p.r2_x_cap))
    put(KCL_X1, IN, -g1)
    put(KCL_X1, O2, -g2)
    put(KCL_X1, IX1, -1.0)

    # U1 X port with Y1 at VCM: Vx1 = -Zn1(s) Ix1 + hz1(s) Vz1
    put(PORT_X1, X1, 1.0)
    put(PORT_X1, IX1, u1.rn + s * u1.ln)
    put(PORT_X1, Z1, -u1.hz / (1.0 + s * u1.th))

    # KCL at Z1: rz1, cz1, the Rz bank and C1 with Rs1
    put(KCL_Z1, Z1, 1.0 / u1.rz + s * u1.cz + gz + s * p.rz_cap + _c1_branch(s, p))
    put(KCL_Z1, IX1, -u1.kz / (1.0 + s * u1.tz))
    put(KCL_Z1, X1, -(u1.gn + s * u1.cn))

    # U1 O port
    put(PORT_O1, O1, 1.0)
    put(PORT_O1, Z1, -u1.ao / (1.0 + s * u1.to))
    put(PORT_O1, IO1, u1.ro)

    # KCL at O1: U2's Y input and the buffer gate, fed by Io1
    put(KCL_O1, O1, s * (u2.cy + p.buffer_in_cap))
    put(KCL_O1, IO1, -1.0)

    # KCL at X2: Rb bank to VCM, fed by Ix2
    put(KCL_X2, X2, gb + s * p.rb_x_cap)
    put(KCL_X2, IX2, -1.0)

    # U2 X port with Y2 on O1: Vx2 = ax2(s) Vo1 - Zn2(s) Ix2 + hz2(s) Vz2
    put(PORT_X2, X2, 1.0)
    put(PORT_X2, O1, -u2.ax / (1.0 + s * u2.tx))
    put(PORT_X2, IX2, u2.rn + s * u2.ln)
    put(PORT_X2, Z2, -u2.hz / (1.0 + s * u2.th))

    # KCL at Z2: rz2, cz2 and C2 with Rs2
    put(KCL_Z2, Z2, 1.0 / u2.rz + s * u2.cz + _c2_branch(s, p))
    put(KCL_Z2, IX2, -u2.kz / (1.0 + s * u2.tz))
    put(KCL_Z2, X2, -(u2.gn + s * u2.cn))

    # U2 O port
    put(PORT_O2, O2, 1.0)
    put(PORT_O2, Z2, -u2.ao / (1.0 + s * u2.to))
    put(PORT_O2, IO2, u2.ro)

    # KCL at O2: the R2 bank, fed by Io2
    put(KCL_O2, O2, g2 + s * p.r2_o_cap)
    put(KCL_O2, X1, -g2)
    put(KCL_O2, IO2, -1.0)

    # out_buf
    put(BUFFER, OUT, 1.0)
    put(BUFFER, O1, -p.buffer_gain / (1.0 + s * p.buffer_tau))
    return a


def _solve(s, u1, u2, passives, rhs):
    try:
        return np.linalg.solve(_matrix(s, u1, u2, passives), rhs)
    except np.linalg.LinAlgError:
        raise ModelError("the nodal system is singular for these parameters") from None


class Response(NamedTuple):
    from_emf: np.ndarray
    from_pin: np.ndarray


def response(freq_hz, u1, u2, passives):
    """Complex V(OUT)/V(EMF) and V(OUT)/V(IN) at each frequency."""
    _check_objects(u1, u2, passives)
    freq = _check_freq(freq_hz)
    s = 2j * np.pi * freq

    # drive EMF = 1 V, its Norton current 1/rs into IN
    rhs = np.zeros((s.size, SIZE, 1), dtype=complex)
    rhs[:, KCL_IN, 0] = 1.0 / passives.rs
    nodes = _solve(s, u1, u2, passives, rhs)[:, :, 0]
    return Response(nodes[:, OUT], nodes[:, OUT] / nodes[:, IN])


NODE_NAMES = ("in", "x1", "z1", "o1", "x2", "z2", "o2", "out", "ix1", "ix2", "io1", "io2")


def nodes_per_pin(freq_hz, u1, u2, passives):
    """Every node voltage and port current per volt at IN, one dict of arrays by name."""
    _check_objects(u1, u2, passives)
    freq = _check_freq(freq_hz)
    s = 2j * np.pi * freq
    rhs = np.zeros((s.size, SIZE, 1), dtype=complex)
    rhs[:, KCL_IN, 0] = 1.0 / passives.rs
    nodes = _solve(s, u1, u2, passives, rhs)[:, :, 0]
    return {name: nodes[:, index] / nodes[:, IN] for index, name in enumerate(NODE_NAMES)}


def current_to_out(freq_hz, u1, u2, passives, node):
    """V(OUT) per ampere injected into Z1 or Z2 ("z1", "z2"), an array over frequency."""
    _check_objects(u1, u2, passives)
    freq = _check_freq(freq_hz)
    rows = {"z1": KCL_Z1, "z2": KCL_Z2}
    if node not in rows:
        raise ModelError(f"no current injection at {node!r}")
    s = 2j * np.pi * freq
    rhs = np.zeros((s.size, SIZE, 1), dtype=complex)
    rhs[:, rows[node], 0] = 1.0
    return _solve(s, u1, u2, passives, rhs)[:, OUT, 0]


@dataclass(frozen=True)
class LagFree:
    """H(s) = V(O1)/V(EMF) of the lag-free network as n(s)/d(s), coefficients high first."""

    numerator: tuple
    denominator: tuple


def lag_free(u1, u2, passives):
    """Exact biquad of the network without lags, ln, hz, gn, cn, cy, bank caps, buffer cap, Rs1 and cin.

    Rs1 is set to zero because with cz1 it would add a third pole. With
    Ga = 1/(R1 + rs), Gq = 1/Rq, Gb = 1/(Rb + rn2), P = sC1' + 1/rz1,
    Q2 = sC2' + 1/rz2 and C1' = C1 + cz1, C2' = C2 + cz2:
      U2 (rn2 in series with Rb): Vo2 = -K2/Q2 Vo1, K2 = ao2 kz2 Gb
      U1 X port: D1 Ix1 = (Ga + Gq) ax1 Vo2 - Ga E - Gq Vo1, D1 = 1 + rn1 (Ga + Gq)
      U1 Z and O ports then give
      Vo1/E = Ga Q2 (P ro1 rn1 Gq - ao1 kz1)
              / (P M Q2 + P ro1 Gq ax1 K2 + ao1 kz1 ax1 (Ga + Gq) K2 + ao1 kz1 Gq Q2)
      with M = D1 (1 + ro1 Gb) + ro1 Gq (1 + rn1 Ga).
    """
    _check_objects(u1, u2, passives)
    if is_topology_b(passives):
        raise ModelError("the lag-free closed forms cover topology A only")
    p = passives
    ga, gq, gb = 1.0 / (p.r1 + p.rs), 1.0 / p.rq, 1.0 / (p.rb + u2.rn)
    gz1, gz2 = 1.0 / u1.rz, 1.0 / u2.rz
    c1, c2 = p.c1 + u1.cz, p.c2 + u2.cz
    k2 = u2.ao * u2.kz * gb
    loop1 = u1.ao * u1.kz
    d1 = 1.0 + u1.rn * (ga + gq)
    m = d1 * (1.0 + u1.ro * gb) + u1.ro * gq * (1.0 + u1.rn * ga)

    # collect powers of s
    feedthrough = u1.ro * u1.rn * gq
    numerator = (ga * feedthrough * c1 * c2,
                 ga * (feedthrough * (c1 * gz2 + c2 * gz1) - loop1 * c2),
                 ga * gz2 * (feedthrough * gz1 - loop1))
    denominator = (m * c1 * c2,
                   m * (c1 * gz2 + c2 * gz1) + u1.ro * gq * u1.ax * k2 * c1 + loop1 * gq * c2,
                   (m * gz1 * gz2 + u1.ro * gq * u1.ax * k2 * gz1 + loop1 * gq * gz2
                    + loop1 * u1.ax * (ga + gq) * k2))
    return LagFree(tuple(float(value) for value in numerator),
                   tuple(float(value) for value in denominator))


def w0(u1, u2, passives):
    """Lag-free w0 in rad/s.

    w0^2 = (ao1 kz1 ax1 (Ga + Gq) K2 + ro1 Gq ax1 K2 gz1 + ao1 kz1 Gq gz2
            + M gz1 gz2) / (M C1' C2'), which with ideal cores is
    (1/(R1 + rs) + 1/Rq) / (C1 C2 Rb).
    """
    d2, _, d0 = lag_free(u1, u2, passives).denominator
    return math.sqrt(d0 / d2)


def q(u1, u2, passives):
    """Lag-free Q.

    w0/Q = (ao1 kz1 Gq C2' + ro1 Gq ax1 K2 C1' + M (C1' gz2 + C2' gz1))
           / (M C1' C2'), which with ideal cores is 1/(Rq C1).
    """
    d2, d1, d0 = lag_free(u1, u2, passives).denominator
    return math.sqrt(d0 * d2) / d1


def a0(u1, u2, passives):
    """Lag-free a0 of V(O1)/V(EMF) = -a0 s/(s^2 + s w0/Q + w0^2), in 1/s.

    a0 = Ga (ao1 kz1 C2' - ro1 rn1 Gq (C1' gz2 + C2' gz1)) / (M C1' C2'),
    which with ideal cores is 1/((R1 + rs) C1), the pin's 1/(R1 C1) times the
    divider R1/(R1 + rs). The numerator's s^2 (ro1 rn1) and s^0 (rz) terms
    are left out, and OUT is buffer_gain times V(O1) at low frequency.
    """
    biquad = lag_free(u1, u2, passives)
    return -biquad.numerator[1] / biquad.denominator[0]


def rough_w0(u1, u2, passives):
    """Rough w0 of topology B, with the cores' gains and series resistances, to centre the sweep."""
    _check_objects(u1, u2, passives)
    p = passives
    gains = u1.kz * u1.ao * u2.ax * u2.kz * u2.ao
    r2 = p.r2 + u2.ro + u1.rn * (1.0 + p.r2 / p.r1)
    return math.sqrt(gains / (r2 * (p.rb + u2.rn) * (p.c1 + u1.cz) * (p.c2 + u2.cz)))


def _sweep(u1, u2, passives):
    omega = rough_w0(u1, u2, passives) if is_topology_b(passives) else w0(u1, u2, passives)
    centre = omega / (2.0 * math.pi)
    return np.geomspace(SWEEP_SPAN[0] * centre, SWEEP_SPAN[1] * centre, SWEEP_POINTS)


def _peak(freq, values, name):
    try:
        return peak(freq, values, name)
    except MeasurementError as error:
        raise ModelError(f"{error} in a sweep of {SWEEP_SPAN[0]} to {SWEEP_SPAN[1]} "
                         "times the lag-free f0") from None


def f0(u1, u2, passives):
    """Peak frequency of |V(OUT)/V(EMF)| in Hz."""
    freq = _sweep(u1, u2, passives)
    return _peak(freq, response(freq, u1, u2, passives).from_emf, "V(OUT)/V(EMF)").freq_hz


def peak_gain_db(u1, u2, passives):
    """Peak of |V(OUT)/V(IN)| in dB."""
    freq = _sweep(u1, u2, passives)
    return _peak(freq, response(freq, u1, u2, passives).from_pin, "V(OUT)/V(IN)").gain_db


@dataclass(frozen=True)
class Noise:
    """Input-referred noise at f0, V/rtHz, in total and by source."""

    freq_hz: float
    density: float
    sources: dict

    @property
    def shares(self):
        """Fraction of the noise power from each source."""
        if self.density == 0:
            return {name: 0.0 for name in self.sources}
        return {name: (value / self.density) ** 2 for name, value in self.sources.items()}


def _noise_sources(s, u1, u2, passives):
    """Map each source name to its density and its unit right-hand side (len(s), 12)."""
    p = passives
    four_kt = 4.0 * BOLTZMANN * (p.temperature_c + ZERO_CELSIUS_K)
    sources = {}

    def add(name, density, entries):
        rhs = np.zeros((s.size, SIZE), dtype=complex)
        for row, value in entries:
            rhs[:, row] += value
        sources[name] = (density, rhs)

    # core sources: en behind the X follower, eo at O, iz into Z
    add("en1", u1.en, [(PORT_X1, u1.ax / (1.0 + s * u1.tx))])
    add("eo1", u1.eo, [(PORT_O1, 1.0)])
    add("iz1", u1.iz, [(KCL_Z1, 1.0)])
    add("en2", u2.en, [(PORT_X2, u2.ax / (1.0 + s * u2.tx))])
    add("eo2", u2.eo, [(PORT_O2, 1.0)])
    add("iz2", u2.iz, [(KCL_Z2, 1.0)])

    # thermal current noise across each bank resistor; R1's voltage noise sits
    # in series with the coupling capacitor, its Norton current g1 v
    g1 = _r1_branch(s, p)
    if is_topology_b(p):
        add("r1", math.sqrt(four_kt * p.r1), [(KCL_IN, g1), (KCL_X1, -g1)])
        add("r2", math.sqrt(four_kt / p.r2), [(KCL_O2, 1.0), (KCL_X1, -1.0)])
        add("rz", math.sqrt(four_kt / p.rz), [(KCL_Z1, 1.0)])
        add("rb", math.sqrt(four_kt / p.rb), [(KCL_X2, 1.0)])
        add("rs1", math.sqrt(four_kt * p.rs1), [(KCL_Z1, _c1_branch(s, p))])
        add("rs2", math.sqrt(four_kt * p.rs2), [(KCL_Z2, _c2_branch(s, p))])
        return sources
    add("r1", math.sqrt(four_kt * p.r1), [(KCL_IN, g1), (KCL_X1, -g1)])
    add("rq", math.sqrt(four_kt / p.rq), [(KCL_O1, 1.0), (KCL_X1, -1.0)])
    add("rb", math.sqrt(four_kt / p.rb), [(KCL_O1, 1.0), (KCL_X2, -1.0)])

    # Rs1 as a voltage in series with C1, its Norton current Yc1 v into Z1
    add("rs1", math.sqrt(four_kt * p.rs1), [(KCL_Z1, _c1_branch(s, p))])
    return sources


def input_noise(u1, u2, passives):
    """Noise at OUT summed in power over every source, over |V(OUT)/V(IN)| at f0.

    The 200 ohm source is noiseless. Each source's transfer to OUT comes from
    the nodal system with that source alone injected.
    """
    freq_hz = f0(u1, u2, passives)
    s = np.array([2j * np.pi * freq_hz])
    gain = abs(response(freq_hz, u1, u2, passives).from_pin[0])

    # solve for every source at once
    sources = _noise_sources(s, u1, u2, passives)
    rhs = np.stack([entries for _, entries in sources.values()], axis=-1)
    transfer = np.abs(_solve(s, u1, u2, passives, rhs)[0, OUT, :])
    referred = {name: float(density * transfer[index] / gain)
                for index, (name, (density, _)) in enumerate(sources.items())}
    total = math.sqrt(sum(value * value for value in referred.values()))
    return Noise(freq_hz, total, referred)


def output_offset(u1, u2, passives):
    """DC offset of OUT from VCM in volts, from vos1 and vos2.

    Each vos is an additive term at its X port (Vx - Vy at Ix = 0). At DC the
    capacitors are open and the nodal system is solved at s = 0 with finite
    or infinite rz. With rz infinite Ix2 = 0, so X2 and O1 both sit at vos2
    and OUT at buffer_gain vos2, while vos1 only moves O2.
    """
    _check_objects(u1, u2, passives)
    rhs = np.zeros((1, SIZE, 1), dtype=complex)
    rhs[0, PORT_X1, 0] = u1.vos
    rhs[0, PORT_X2, 0] = u2.vos
    nodes = _solve(np.zeros(1, dtype=complex), u1, u2, passives, rhs)
    return float(nodes[0, OUT, 0].real)
