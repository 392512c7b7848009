"""Startup post script tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def post(directory):
    return subprocess.run([sys.executable, "-m", "benches.startup_post"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(directory), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_trace(directory, vos1, vos2, time):
    rows = np.column_stack([time, vos1, vos2])
    np.savetxt(directory / "startup.txt", rows, header="time vos1 vos2", comments=" ")


def test_prints_each_cfoa_in_order(tmp_path):
    # 80 mV and -30 mV decaying with 0.25 us reach 1 mV at 1.096 and 0.850 us
    time = np.linspace(0, 4e-6, 4001)
    write_trace(tmp_path, 2e-3 + 80e-3 * np.exp(-time / 0.25e-6),
                -0.5e-3 - 30e-3 * np.exp(-time / 0.25e-6), time)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.startswith("settle_us =")]
    assert values == pytest.approx([1.0955, 0.8503], abs=2e-3)


def test_missing_trace_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_unsettled_trace_fails(tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    write_trace(tmp_path, 50e-3 * np.exp(-time / 2e-6), np.zeros_like(time), time)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr
