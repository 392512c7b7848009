"""Trim bank schematics from a solved law"""

from schematic import Leaf, rppd_length_um

BITS = 4
CODES = 16
MID = 8

# transmission gates, on-resistance at VCM and tt (kit runs)
SERIES_NMOS = ("20u", 4)
SERIES_PMOS = "5u"
SERIES_GATE_OHM = 145.0
SHUNT_NMOS = "6u"
SHUNT_PMOS = "1.5u"
SHUNT_GATE_OHM = 486.0

# gate feed of the series switches, high against the gate capacitance at 70 MHz
GATE_FEED_OHM = 50e3

# Bit weights against binary start here and are calibrated by the solver on the
# netlisted banks, where the switches make the low bits act light.
BIT_WEIGHTS = (1.0, 1.0, 1.0, 1.0)

# largest bypass against its segment, and the shortest fixed part; the fixed
# part also pays for the calibrated bit weights, about 60 ohm on today's core
BYPASS_RATIO = 1.2
FIXED_MIN_OHM = 130.0


def rppd_fit(ohm, widths=(4, 8, 10, 20)):
    """Narrowest width of the list whose length is at least 0.6 um."""
    for width in widths:
        try:
            length = rppd_length_um(ohm, width)
        except ValueError:
            continue
        if length >= 0.6:
            return width, length
    raise ValueError(f"{ohm:.1f} ohm is too short for an rppd")


def inverters(leaf):
    for bit in range(BITS):
        leaf.mos(f"MIP{bit}", "pmos", f"TB{bit}", f"T{bit}", "VDD", "VDD", "2u", "0.45u",
                 note="bit inverter, small: static gate load only" if bit == 0 else "")
        leaf.mos(f"MIN{bit}", "nmos", f"TB{bit}", f"T{bit}", "VSS", "VSS", "1u", "0.45u")


def series_values(mid_ohm, step):
    """Segment unit, bypass unit and fixed part of a bank falling by step x mid per code."""
    drop = step * mid_ohm
    top = mid_ohm * (1 + MID * step)
    ratio = min(BYPASS_RATIO, (top - FIXED_MIN_OHM) / (15 * drop) - 1)
    segment = drop * (1 + ratio)
    bypass = segment * ratio - SERIES_GATE_OHM / 8
    fixed = top - 15 * segment
    if bypass <= 0 or fixed < FIXED_MIN_OHM - 1e-6:
        raise ValueError(f"no series bank for {mid_ohm:.0f} ohm and step {step:.4f}")
    return segment, bypass, fixed, ratio


def write_series(path, mid_ohm, step, weights=BIT_WEIGHTS):
    segment, bypass, fixed, ratio = series_values(mid_ohm, step)
    leaf = Leaf("Series trim bank", ["VDD", "VSS", "A", "B", "T0", "T1", "T2", "T3"])
    inverters(leaf)
    fixed -= sum((weight - 1) * 2 ** bit * segment for bit, weight in enumerate(weights))
    fix_width, fix_length = rppd_fit(fixed)
    leaf.rppd("RF", "n3", "B", fix_width, fix_length, note=f"fixed part, {fixed:.0f} ohm, at the B end")
    for bit in range(BITS):
        units = 2 ** bit
        start = "A" if bit == 0 else f"n{bit - 1}"
        seg_width, seg_length = rppd_fit(segment * weights[bit])
        byp_width, byp_length = rppd_fit(segment * weights[bit] * ratio - SERIES_GATE_OHM / 8)

        # segment of 2^k units
        for unit in range(units):
            plus = start if unit == 0 else f"g{bit}_{unit - 1}"
            minus = f"n{bit}" if unit == units - 1 else f"g{bit}_{unit}"
            leaf.rppd(f"RS{bit}_{unit}", plus, minus, seg_width, seg_length,
                      note=f"bit {bit}: {units} units of {segment * weights[bit]:.1f} ohm" if unit == 0 else "")

        # bypass of 2^k units behind 8 / 2^k gates
        for unit in range(units):
            plus = f"h{bit}_{unit}"
            minus = f"n{bit}" if unit == units - 1 else f"h{bit}_{unit + 1}"
            leaf.rppd(f"RB{bit}_{unit}", plus, minus, byp_width, byp_length,
                      note=f"bypass {ratio:.2f} of the segment with its gates" if unit == 0 else "")
        for copy in range(8 // units):
            leaf.mos(f"MN{bit}_{copy}", "nmos", start, f"GN{bit}", f"h{bit}_0", "VSS", SERIES_NMOS[0], "0.45u",
                     SERIES_NMOS[1], note=f"bit {bit}: {8 // units} gate copies, on-resistance scales with the segment"
                     if copy == 0 else "")
            leaf.mos(f"MP{bit}_{copy}", "pmos", f"h{bit}_0", f"GP{bit}", start, "VDD", SERIES_PMOS, "0.45u")

        # gates fed through high resistance, so their channel charge rides on the signal
        feed = rppd_length_um(GATE_FEED_OHM, 0.5)
        leaf.rppd(f"RGN{bit}", f"T{bit}", f"GN{bit}", 0.5, feed,
                  note="gate feed, 50 kohm: an on switch no longer loads the inner nodes with its channel"
                  if bit == 0 else "")
        leaf.rppd(f"RGP{bit}", f"TB{bit}", f"GP{bit}", 0.5, feed)
        leaf.wire(f"CW{bit}", f"n{bit}", "5f", note="wire load estimates" if bit == 0 else "")
        leaf.wire(f"CWH{bit}", f"h{bit}_0", "5f")
    leaf.wire("CWA", "A", "10f")
    leaf.wire("CWB", "B", "20f")
    leaf.write(path)
    return {"segment": segment, "bypass": bypass, "fixed": fixed, "ratio": ratio, "bit_weights": list(weights)}


def shunt_values(mid_ohm, step):
    """Fixed resistor and switched branch of a bank whose conductance rises by step per code."""
    conductance = 1 / mid_ohm
    fixed = 1 / (conductance * (1 - MID * step))
    branch = 1 / (conductance * step) - SHUNT_GATE_OHM
    return fixed, branch


def write_shunt(path, mid_ohm, step):
    fixed, branch = shunt_values(mid_ohm, step)
    leaf = Leaf("Shunt trim bank", ["VDD", "VSS", "A", "B", "T0", "T1", "T2", "T3"])
    inverters(leaf)
    fix_width, fix_length = rppd_fit(fixed)
    leaf.rppd("RF", "A", "B", fix_width, fix_length, note=f"fixed part, {fixed:.0f} ohm")
    length = rppd_length_um(branch, 1)
    index = 0
    for bit in range(BITS):
        for copy in range(2 ** bit):
            node = f"s{bit}_{copy}"
            leaf.rppd(f"R{index}", "A", node, 1, length,
                      note=f"one branch, {branch / 1e3:.2f} kohm with its gate; bit k repeats it 2^k times"
                      if index == 0 else "")
            leaf.mos(f"MN{index}", "nmos", node, f"GN{bit}", "B", "VSS", SHUNT_NMOS, "0.45u",
                     note="gate at the x2 end, where U2 holds the node at VCM" if index == 0 else "")
            leaf.mos(f"MP{index}", "pmos", "B", f"GP{bit}", node, "VDD", SHUNT_PMOS, "0.45u")
            index += 1

        # gates fed through high resistance, so an on switch adds little capacitance at x2
        feed = rppd_length_um(GATE_FEED_OHM, 0.5)
        leaf.rppd(f"RGN{bit}", f"T{bit}", f"GN{bit}", 0.5, feed,
                  note="gate feed, 50 kohm: Rn2 is large, so charge at x2 turns U2's input current" if bit == 0 else "")
        leaf.rppd(f"RGP{bit}", f"TB{bit}", f"GP{bit}", 0.5, feed)
    leaf.wire("CWA", "A", "10f", note="wire load estimates")
    leaf.wire("CWB", "B", "20f")
    leaf.write(path)
    return {"fixed": fixed, "branch": branch}
