"""Datasheet plot reader tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from plots.im3_spectrum import failure, measure, read_tones, read_trace
from plots.noise_density import read_noise
from plots.offset_histogram import read_sample, read_samples, statistics
from plots.runs import PlotError, conditions, one_folder, printed, printed_once, row_samples
from plots.startup_settling import read_startup

CASES = Path(__file__).parent / "cases"


def garble(source, target, old, new):
    text = (CASES / source).read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target


def drop_column(source, target, name):
    """Copy of a wrdata case without the columns of one vector."""
    lines = (CASES / source).read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, each in enumerate(names) if each != name]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    target.write_text("\n".join(rows) + "\n")
    return target


# Printed figures

def test_printed_reads_every_value_in_order():
    assert printed(CASES / "plots_startup_post_log.txt", "settle_us") == [1.3261, 1.43023]
    assert printed_once(CASES / "plots_noise_command_log.txt", "noise_nv") == 60.0


def test_printed_refuses_garbled_and_missing(tmp_path):
    log = garble("plots_noise_command_log.txt", tmp_path / "command.log", "= 60", "= 6O")
    with pytest.raises(PlotError, match="not a number"):
        printed(log, "noise_nv")
    with pytest.raises(PlotError, match="expected one"):
        printed_once(CASES / "plots_im3_command_log.txt", "im3_dbc")
    with pytest.raises(PlotError, match="missing"):
        printed(tmp_path / "absent.log", "noise_nv")


# Run conditions

def run_folder(tmp_path, header="plots_header.spice", cells="plots_cells.spice"):
    folder = tmp_path / "tt_temp_27.0"
    folder.mkdir()
    shutil.copy(CASES / header, folder / "header.spice")
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def test_conditions_of_a_run(tmp_path):
    run = conditions(run_folder(tmp_path))
    assert (run.process, run.temp, run.vdd, run.view) == ("tt", 27.0, 3.3, "extracted core")
    assert len(run.date) == 10


def test_conditions_refuse_missing_temperature_and_core(tmp_path):
    folder = run_folder(tmp_path)
    garble("plots_header.spice", folder / "header.spice", ".temp 27.0", "* no temperature")
    with pytest.raises(PlotError, match="no MOS corner"):
        conditions(folder)
    shutil.copy(CASES / "plots_header.spice", folder / "header.spice")
    (folder / "cells.spice").write_text("* cells\n.subckt bias VDD VSS\n.ends\n")
    with pytest.raises(PlotError, match="no cfoa_core"):
        conditions(folder)


def test_one_folder_refuses_none_and_several(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        one_folder(tmp_path, "noise")
    (tmp_path / "spec" / "noise" / "tt_temp_-20").mkdir(parents=True)
    assert one_folder(tmp_path, "noise").name == "tt_temp_-20"
    (tmp_path / "spec" / "noise" / "tt_temp_85").mkdir()
    with pytest.raises(PlotError, match="expected one noise run, found 2"):
        one_folder(tmp_path, "noise")


def test_row_samples_follow_the_include(tmp_path):
    limits = tmp_path / "rows.toml"
    limits.write_text('[[spec]]\nname = "offset_u1"\nfigure = "offset.vos1_mv"\nsamples = 30\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    assert row_samples("offset.vos1_mv", config) == 30
    with pytest.raises(PlotError, match="one sample count"):
        row_samples("offset.vos2_mv", config)


# Noise density

def test_noise_density_of_a_known_spectrum():
    # |Vout/Vin| is 0.5 at every point, and Vout/Vemf peaks at 70 MHz
    freq, density, f0, at_f0 = read_noise(CASES / "plots_noise_ac.txt", CASES / "plots_noise_out.txt")
    assert freq[2] == pytest.approx(70e6)
    assert density * 1e9 == pytest.approx([20, 40, 60, 40, 20], rel=1e-6)
    assert f0 == pytest.approx(70e6, rel=1e-6)
    assert at_f0 * 1e9 == pytest.approx(60, rel=1e-3)


def test_noise_density_refuses_bad_files(tmp_path):
    ac, noise = CASES / "plots_noise_ac.txt", CASES / "plots_noise_out.txt"
    with pytest.raises(PlotError, match="not written"):
        read_noise(tmp_path / "noise_ac.txt", noise)
    with pytest.raises(PlotError, match="no vector v\\(in\\)"):
        read_noise(drop_column("plots_noise_ac.txt", tmp_path / "noise_ac.txt", "v(in)"), noise)
    with pytest.raises(PlotError, match="garbled"):
        read_noise(ac, garble("plots_noise_out.txt", tmp_path / "noise_out.txt",
                              "3.0000000000e-08", "3.00000O0000e-08"))
    with pytest.raises(PlotError, match="not positive"):
        read_noise(ac, garble("plots_noise_out.txt", tmp_path / "noise_out.txt",
                              " 3.0000000000e-08", "-3.0000000000e-08"))


# Two-tone spectrum

def test_im3_lines_of_a_known_signal():
    # tones of 50 and 40 mV with products of 1 and 0.5 mV, on bins of the bench's window
    time = np.arange(0, 2.4e-6 + 1e-13, 0.2e-9)
    signal = 1.3 + sum(amplitude * np.cos(2 * np.pi * hz * time + phase) for hz, amplitude, phase in (
        (70e6, 0.05, 0.3), (72e6, 0.04, 1.1), (68e6, 1e-3, 2.0), (74e6, 0.5e-3, -0.7)))
    freq, amplitude, lines = measure(time, signal, 70e6, 72e6)
    assert (lines.tone_low, lines.tone_high) == pytest.approx((0.05, 0.04), rel=1e-3)
    assert lines.im3_low_dbc == pytest.approx(20 * math.log10(1e-3 / 0.05), abs=0.05)
    assert lines.im3_high_dbc == pytest.approx(20 * math.log10(0.5e-3 / 0.04), abs=0.05)
    assert amplitude[np.argmin(np.abs(freq - 68e6))] == pytest.approx(1e-3, rel=1e-3)
    assert amplitude[0] == pytest.approx(1.3, rel=1e-6)


def test_im3_tones_from_the_ac_sweep():
    f0, tones = read_tones(CASES / "plots_noise_ac.txt")
    assert f0 == pytest.approx(70e6, rel=1e-6)
    assert tones == pytest.approx((69e6, 71e6))


def test_im3_trace_and_log(tmp_path):
    time, out = read_trace(CASES / "plots_im3_tran.txt")
    assert time.size == out.size == 4
    assert out[0] == pytest.approx(1.2944503422)
    assert failure(CASES / "plots_im3_command_log.txt") == "the output tones stay outside 100 mVpp +/- 5 %"
    assert printed(CASES / "plots_im3_command_log.txt", "im3_dbc") == []
    with pytest.raises(PlotError, match="no vector v\\(out\\)"):
        read_trace(drop_column("plots_im3_tran.txt", tmp_path / "im3_tran.txt", "v(out)"))
    with pytest.raises(PlotError, match="garbled"):
        read_trace(garble("plots_im3_tran.txt", tmp_path / "im3_tran.txt",
                          "1.2944509145e+00", "1.29445O9145e+00"))
    with pytest.raises(PlotError, match="not written"):
        read_trace(tmp_path / "absent.txt")


def test_im3_window_outside_the_trace():
    time, out = read_trace(CASES / "plots_im3_tran.txt")
    with pytest.raises(PlotError, match="outside the trace"):
        measure(time, out, 70e6, 72e6)


# Offset samples

def sample_folders(tmp_path, offsets):
    for number, (vos1, vos2) in enumerate(offsets, start=1):
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        text = (CASES / "plots_offset_run_log.txt").read_text()
        text = text.replace("-6.796695585e-01", f"{vos1:.10e}").replace("8.3120686128e-01", f"{vos2:.10e}")
        (folder / "run.log").write_text(text)


def test_offset_sample_log():
    assert read_sample(CASES / "plots_offset_run_log.txt") == {
        "vos1_mv": pytest.approx(-0.6796695585), "vos2_mv": pytest.approx(0.83120686128)}


def test_offset_samples_in_order_with_known_statistics(tmp_path):
    # sample standard deviation of 1, 2, 3, 4 is sqrt(5/3), not the population's 1.118
    sample_folders(tmp_path, [(1, -2), (2, 0), (3, 2), (4, 4)])
    offsets, folders = read_samples(tmp_path, 4)
    assert [folder.name for folder in folders][:2] == ["tt_sample_1", "tt_sample_2"]
    assert list(offsets["vos1_mv"]) == [1, 2, 3, 4]
    assert statistics(offsets["vos1_mv"]) == pytest.approx((2.5, math.sqrt(5 / 3)))
    assert statistics(offsets["vos2_mv"]) == pytest.approx((1.0, math.sqrt(20 / 3)))


def test_offset_samples_refuse_bad_logs(tmp_path):
    sample_folders(tmp_path, [(1, 2)] * 3)
    with pytest.raises(PlotError, match="expected 30 samples, found 3"):
        read_samples(tmp_path, 30)
    log = tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("vos2_mv = ", "vos2_mv = nan"))
    with pytest.raises(PlotError, match="vos2_mv is not"):
        read_samples(tmp_path, 3)
    log.write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(PlotError, match="expected one vos1_mv, found 0"):
        read_samples(tmp_path, 3)
    log.unlink()
    with pytest.raises(PlotError, match="missing"):
        read_samples(tmp_path, 3)
    with pytest.raises(PlotError, match="two samples"):
        statistics([1.0])


# Startup settling

def test_startup_trace_and_settle_times():
    time, offsets, settle_us = read_startup(CASES / "plots_startup.txt", CASES / "plots_startup_post_log.txt")
    assert time[-1] == pytest.approx(4e-6)
    assert offsets["vos1"][-1] == pytest.approx(1.7436065718e-3)
    assert offsets["vos2"][-1] == pytest.approx(1.4522787476e-3)
    assert settle_us == {"vos1": 1.3261, "vos2": 1.43023}


def test_startup_refuses_bad_files(tmp_path):
    trace, post = CASES / "plots_startup.txt", CASES / "plots_startup_post_log.txt"
    with pytest.raises(PlotError, match="no vector vos2"):
        read_startup(drop_column("plots_startup.txt", tmp_path / "startup.txt", "vos2"), post)
    with pytest.raises(PlotError, match="garbled"):
        read_startup(garble("plots_startup.txt", tmp_path / "startup.txt",
                            "1.7167095609e-03", "1.71670956O9e-03"), post)
    one = garble("plots_startup_post_log.txt", tmp_path / "post.log", "settle_us = 1.43023", "settled late")
    with pytest.raises(PlotError, match="expected 2 settle_us, found 1"):
        read_startup(trace, one)
    with pytest.raises(PlotError, match="missing"):
        read_startup(trace, tmp_path / "absent.log")
    with pytest.raises(PlotError, match="not written"):
        read_startup(tmp_path / "absent.txt", post)
