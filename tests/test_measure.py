"""Measurement tests"""

import math

import numpy as np
import pytest

from wimtrimfilter.measure import (
    MeasurementError, f0_error_pct, half_power_q, input_noise_nv, peak,
    settling_time, spectrum_lines, two_tone, value_at)


def bandpass(freq, f0_hz=70e6, q=5.0, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0_hz
    return -gain * (w0 / q) * s / (s * s + s * w0 / q + w0 * w0)


SWEEP = np.logspace(np.log10(20e6), np.log10(300e6), 241)


# Peak and Q

@pytest.mark.parametrize("f0_hz", [56.3e6, 70e6, 88.1e6])
def test_peak_finds_centre_and_gain(f0_hz):
    found = peak(SWEEP, bandpass(SWEEP, f0_hz, gain=0.9))
    assert found.freq_hz == pytest.approx(f0_hz, rel=2e-4)
    assert found.gain_db == pytest.approx(20 * math.log10(0.9), abs=0.01)


def test_peak_reads_magnitude_not_real_part():
    # the real part of an inverting bandpass is negative at its peak
    found = peak(SWEEP, bandpass(SWEEP))
    assert found.magnitude == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("q", [2.0, 5.0, 10.0])
def test_half_power_q(q):
    freq = np.linspace(40e6, 110e6, 1401)
    assert half_power_q(freq, bandpass(freq, q=q)) == pytest.approx(q, rel=2e-3)


def test_q_needs_both_edges():
    freq = np.linspace(66e6, 110e6, 200)
    with pytest.raises(MeasurementError, match="3 dB"):
        half_power_q(freq, bandpass(freq))


def test_peak_at_sweep_edge_raises():
    freq = np.linspace(80e6, 120e6, 50)
    with pytest.raises(MeasurementError, match="edge"):
        peak(freq, bandpass(freq))


@pytest.mark.parametrize("freq, values", [
    (None, [1, 2, 1]),
    ([1, 2, 3], None),
    ([1, 2, 3], [1, 2]),
    ([1, 3, 2], [1, 2, 1]),
    ([1, 2, 3], [1, float("nan"), 1]),
    ([1, 2, 3], ["a", "b", "c"]),
    ([1, 2, 3], [1, 0, 1]),
    ([1, 2], [1, 2]),
])
def test_garbled_sweep_raises(freq, values):
    with pytest.raises(MeasurementError):
        peak(freq, values)


def test_value_at_interpolates_inside_only():
    assert value_at(SWEEP, bandpass(SWEEP), 70e6) == pytest.approx(1.0, abs=2e-3)
    with pytest.raises(MeasurementError):
        value_at(SWEEP, bandpass(SWEEP), 400e6)


# f0 error and noise

@pytest.mark.parametrize("f0_hz, expected", [
    (70e6, 0.0), (73.5e6, 5.0), (63e6, 10.0), (35e6, 50.0), (66.15e6, 5.5)])
def test_f0_error_is_absolute(f0_hz, expected):
    assert f0_error_pct(f0_hz) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("f0_hz", [None, float("nan"), -70e6, 0, "fast"])
def test_f0_error_garbled_raises(f0_hz):
    with pytest.raises(MeasurementError):
        f0_error_pct(f0_hz)


def test_noise_is_referred_by_gain():
    assert input_noise_nv(25e-9, 0.5) == pytest.approx(50.0)
    assert input_noise_nv(25e-9, -0.5 + 0j) == pytest.approx(50.0)


@pytest.mark.parametrize("onoise, gain", [(None, 1), (1e-9, 0), (-1e-9, 1), (1e-9, "x")])
def test_noise_garbled_raises(onoise, gain):
    with pytest.raises(MeasurementError):
        input_noise_nv(onoise, gain)


# Spectrum and two-tone IM3

WINDOW = 2e-6
TIME = np.arange(0, 2.5e-6 + 5e-12, 0.1e-9)


def tones(lines):
    signal = np.full_like(TIME, 1.65)
    for freq, amplitude in lines:
        signal += amplitude * np.cos(2 * np.pi * freq * TIME + 0.3 * freq / 1e6)
    return signal


def test_spectrum_reads_amplitudes_on_bins():
    signal = tones([(69.5e6, 0.05), (71.5e6, 0.02)])
    low, high = spectrum_lines(TIME, signal, (69.5e6, 71.5e6), 0.5e-6, WINDOW)
    assert low == pytest.approx(0.05, rel=1e-3)
    assert high == pytest.approx(0.02, rel=1e-3)


def test_spectrum_refuses_a_line_off_its_bin():
    with pytest.raises(MeasurementError, match="bin"):
        spectrum_lines(TIME, tones([(70e6, 0.05)]), (70.1e6,), 0.5e-6, WINDOW)


def test_spectrum_refuses_a_window_past_the_trace():
    with pytest.raises(MeasurementError, match="outside"):
        spectrum_lines(TIME, tones([(70e6, 0.05)]), (70e6,), 1e-6, WINDOW)


@pytest.mark.parametrize("low_product, high_product", [(5e-4, 5e-5), (5e-5, 5e-4)])
def test_im3_takes_the_worse_product_either_side(low_product, high_product):
    signal = tones([(69e6, 0.05), (71e6, 0.05), (67e6, low_product), (73e6, high_product)])
    result = two_tone(TIME, signal, 69e6, 71e6, 0.5e-6, WINDOW)
    assert result.im3_dbc == pytest.approx(-40.0, abs=0.01)
    assert min(result.im3_low_dbc, result.im3_high_dbc) == pytest.approx(-60.0, abs=0.05)


def test_im3_is_relative_to_the_neighbouring_tone():
    signal = tones([(69e6, 0.1), (71e6, 0.05), (67e6, 1e-3), (73e6, 1e-3)])
    result = two_tone(TIME, signal, 69e6, 71e6, 0.5e-6, WINDOW)
    assert result.im3_low_dbc == pytest.approx(-40.0, abs=0.01)
    assert result.im3_high_dbc == pytest.approx(-33.98, abs=0.01)
    assert result.im3_dbc == pytest.approx(-33.98, abs=0.01)


def test_im3_ignores_second_order_products():
    signal = tones([(69e6, 0.05), (71e6, 0.05), (2e6, 0.01), (140e6, 0.01), (67e6, 5e-5)])
    result = two_tone(TIME, signal, 69e6, 71e6, 0.5e-6, WINDOW)
    assert result.im3_low_dbc == pytest.approx(-60.0, abs=0.05)


def test_im3_missing_tone_raises():
    with pytest.raises(MeasurementError, match="missing"):
        two_tone(TIME, tones([(69e6, 0.05)]), 69e6, 71e6, 0.5e-6, WINDOW)


@pytest.mark.parametrize("f_low, f_high", [(71e6, 69e6), (-1e6, 1e6), (1e6, 3e6)])
def test_im3_bad_tones_raise(f_low, f_high):
    with pytest.raises(MeasurementError):
        two_tone(TIME, tones([(69e6, 0.05), (71e6, 0.05)]), f_low, f_high, 0.5e-6, WINDOW)


def test_im3_garbled_trace_raises():
    signal = tones([(69e6, 0.05), (71e6, 0.05)])
    signal[100] = np.nan
    with pytest.raises(MeasurementError):
        two_tone(TIME, signal, 69e6, 71e6, 0.5e-6, WINDOW)


# Settling

SETTLE_TIME = np.linspace(0, 4e-6, 4001)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential_from_either_side(sign):
    # 50 mV decaying with 0.2 us reaches 1 mV at 0.2 us * ln(50) = 0.782 us
    trace = 0.7 + sign * 0.05 * np.exp(-SETTLE_TIME / 0.2e-6)
    assert settling_time(SETTLE_TIME, trace, 1e-3) == pytest.approx(0.7824e-6, rel=2e-3)


def test_settling_takes_the_last_exit_not_the_first_entry():
    # inside from 1 ns, out again from 1.2 to 1.5 us
    trace = np.where((SETTLE_TIME > 1.2e-6) & (SETTLE_TIME < 1.5e-6), 5e-3, 0.0)
    trace[0] = 0.1
    assert settling_time(SETTLE_TIME, trace, 1e-3) == pytest.approx(1.5e-6, abs=2e-9)


def test_already_settled_returns_start():
    assert settling_time(SETTLE_TIME, np.full_like(SETTLE_TIME, 0.3), 1e-3) == 0.0


def test_unsettled_trace_raises():
    trace = 0.05 * np.exp(-SETTLE_TIME / 2e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(SETTLE_TIME, trace, 1e-3)


@pytest.mark.parametrize("time, values, tolerance", [
    (None, [1, 2, 3], 1e-3),
    ([0, 1, 2], [1, 2], 1e-3),
    ([0, 2, 1], [1, 2, 3], 1e-3),
    ([0, 1, 2], [1, "x", 3], 1e-3),
    ([0, 1, 2], [1, 2, 3], 0),
    ([0, 1, 2], [1, 2, 3], None),
])
def test_garbled_settling_input_raises(time, values, tolerance):
    with pytest.raises(MeasurementError):
        settling_time(time, values, tolerance)
