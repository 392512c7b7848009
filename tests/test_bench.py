"""Command bench support tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import bench
from benches.bench import BenchError, Run, fixture, read_wrdata, simulate, write_deck
from benches.im3_bench import TRIES, LevelSearch, tone_plan
from wimtrimfilter.measure import peak

CASES = Path(__file__).parent / "cases"


def scratch_run(directory):
    header = directory / "header.spice"
    netlist = directory / "cells.spice"
    header.write_text("* header\n.param vdd=3.0\n.temp -20\n")
    netlist.write_text("* cells\n")
    return Run(directory, header, netlist, 3.0, -20.0, "ss_cold")


# ngspice runs and wrdata files

def test_lowpass_corner_and_sign(tmp_path):
    shutil.copy(CASES / "rc_lowpass.sp", tmp_path)
    simulate(scratch_run(tmp_path), tmp_path / "rc_lowpass.sp")
    ac = read_wrdata(tmp_path / "rc_ac.txt")
    freq, out = ac["frequency"], ac["v(out)"]
    assert np.iscomplexobj(out)

    # 1 kohm and 1 nF put -3 dB at 159.15 kHz, lagging by 45 deg
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    index = int(np.argmin(np.abs(freq / corner - 1)))
    assert freq[index] == pytest.approx(corner, rel=0.03)
    assert np.angle(out[index], deg=True) == pytest.approx(-45, abs=2)
    assert np.all(np.abs(ac["v(in)"]) == pytest.approx(1.0))


def test_real_vectors_stay_real(tmp_path):
    shutil.copy(CASES / "rc_lowpass.sp", tmp_path)
    simulate(scratch_run(tmp_path), tmp_path / "rc_lowpass.sp")
    tran = read_wrdata(tmp_path / "rc_tran.txt")
    assert not np.iscomplexobj(tran["v(out)"])
    assert tran["time"][-1] == pytest.approx(5e-6)


def test_simulation_error_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nxmissing a b no_such_cell\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(BenchError):
        simulate(scratch_run(tmp_path), deck)


@pytest.mark.parametrize("text", [
    "",
    "frequency v(out) v(out)\n",
    "frequency v(out) v(out)\n1e6 0.5\n",
    "frequency v(out)\n1e6 nan\n",
    "frequency v(out)\n1e6 half\n",
])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_wrdata(path)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        read_wrdata(tmp_path / "absent.txt")


# Decks

def test_trim_deck_overrides_the_header(tmp_path):
    run = scratch_run(tmp_path)
    text = write_deck(run, "trim_case", fixture(8), at_trim=True).read_text().splitlines()
    header = text.index(f".include {run.header}")
    assert text.index(".temp 27") > header
    assert text.index(".param vdd=3.3") > header
    assert text[0].startswith("* ")


def test_run_deck_keeps_the_header_conditions(tmp_path):
    text = write_deck(scratch_run(tmp_path), "run_case", fixture(8)).read_text()
    assert ".temp" not in text
    assert ".param vdd" not in text


@pytest.mark.parametrize("code, levels", [
    (8, ["0", "0", "0", "{vdd}"]),
    (1, ["{vdd}", "0", "0", "0"]),
    (13, ["{vdd}", "0", "{vdd}", "{vdd}"]),
])
def test_fixture_drives_each_trim_pin(code, levels):
    lines = fixture(code).splitlines()
    for bit, level in enumerate(levels):
        assert f"vtrim{bit} drive{bit} 0 {level}" in lines
        assert f"rtrim{bit} drive{bit} t{bit} 1k noisy=0" in lines
    assert "rsource emf in 200 noisy=0" in lines
    assert "cload out 0 2p" in lines


def test_coupled_fixture_blocks_the_source_level():
    lines = fixture(8, coupled=True).splitlines()
    assert "vemf emf 0 dc 0 ac 1" in lines
    assert "rsource emf src 200 noisy=0" in lines
    assert "ccouple src in 10n" in lines
    assert not any(line.startswith("rsource emf in ") for line in lines)
    assert "cload out 0 2p" in lines


def test_fixture_puts_tones_in_series():
    lines = fixture(8, [(69.5e6, 0.07), (71.5e6, 0.08)]).splitlines()
    assert "vemf emf tone1 dc 1.28 sin(1.28 0.07 69500000)" in lines
    assert "vtone1 tone1 0 sin(0 0.08 71500000)" in lines


def test_environment_must_come_from_signoff(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(BenchError, match="not set"):
        bench.from_environment()


def test_environment_with_a_garbled_supply_raises(monkeypatch, tmp_path):
    run = scratch_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run.netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "three")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(BenchError, match="not a number"):
        bench.from_environment()


# Tone plan of the IM3 bench

@pytest.mark.parametrize("f0_hz, low, high", [
    (70.37e6, 69.5e6, 71.5e6), (70.1e6, 69e6, 71e6), (66.6e6, 65.5e6, 67.5e6)])
def test_tones_sit_on_bins_around_f0(f0_hz, low, high):
    assert tone_plan(f0_hz) == pytest.approx((low, high))
    for tone in tone_plan(f0_hz):
        assert tone * 2e-6 == pytest.approx(round(tone * 2e-6), abs=1e-9)


def test_response_peak_of_a_written_sweep(tmp_path):
    # a sweep written in ngspice's layout, read back and peaked
    freq = np.logspace(np.log10(20e6), np.log10(300e6), 471)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 72e6
    out = -(w0 / 5) * s / (s * s + s * w0 / 5 + w0 * w0)
    rows = np.column_stack([freq, out.real, out.imag, np.ones_like(freq), np.zeros_like(freq),
                            np.ones_like(freq), np.zeros_like(freq)])
    path = tmp_path / "sweep.txt"
    np.savetxt(path, rows, header="frequency v(out) v(out) v(in) v(in) v(emf) v(emf)",
               comments=" ")
    freq, to_emf, to_pin = bench.response(read_wrdata(path), path.name)
    assert peak(freq, to_emf).freq_hz == pytest.approx(72e6, rel=2e-4)


# im3 source level search

def search_until_done(search, output):
    """Drive a search against an output law; the tries taken, or the error."""
    for attempt in range(1, TRIES + 1):
        if search.reached(output(search.amplitude)):
            return attempt
        search.next_amplitude()
    raise AssertionError("the search ran out of tries without an error")


def test_level_search_linear_output_lands_on_the_second_try():
    search = LevelSearch(0.01)
    assert search_until_done(search, lambda amplitude: 2.0 * amplitude) == 2
    assert search.amplitude == pytest.approx(0.025, rel=1e-9)


@pytest.mark.parametrize("start", [0.02, 0.2])
def test_level_search_compressing_output_from_either_side(start):
    # 2x small-signal gain, halved at 60 mV of source
    def output(amplitude):
        return 2.0 * amplitude / (1 + amplitude / 0.06)

    search = LevelSearch(start)
    search_until_done(search, output)
    assert output(search.amplitude) == pytest.approx(0.05, rel=0.05)
    assert search.amplitude > 0.025


def test_level_search_stops_at_a_clipped_output_with_the_level_reached():
    def output(amplitude):
        return min(2.0 * amplitude, 0.0425 + 1e-4 * amplitude)

    search = LevelSearch(0.025)
    with pytest.raises(BenchError, match=r"cannot reach 100 mVpp.*85\.\d mVpp"):
        search_until_done(search, output)


def test_level_search_holds_a_tone_already_on_target():
    search = LevelSearch(0.03)
    assert search.reached(0.049)
    assert search.next_amplitude() == 0.03


@pytest.mark.parametrize("bad", [0.0, -0.01, float("nan")])
def test_level_search_refuses_a_bad_start_or_level(bad):
    with pytest.raises(BenchError):
        LevelSearch(bad)
    with pytest.raises(BenchError):
        LevelSearch(0.01).reached(bad)
