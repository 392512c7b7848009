"""Kit devices make noise in .noise"""

import math
import os
from pathlib import Path

import pytest

from benches.bench import Run, read_wrdata, simulate

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    directory = tmp_path_factory.mktemp("kit_noise")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    text = (CASES / "kit_noise.sp").read_text()
    text = text.replace("@MODELS@", str(kit / "models")).replace("@OSDI@", str(kit / "osdi"))
    deck = directory / "kit_noise.sp"
    deck.write_text(text)
    simulate(Run(directory, None, None, 3.3, 27.0, "tt"), deck)
    return directory


def test_rppd_gives_thermal_noise(noise_run):
    resistance = float(read_wrdata(noise_run / "kit_noise_op.txt")["resistance"][0])
    assert 500 < resistance < 2000
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    density = read_wrdata(noise_run / "kit_noise_res.txt")["onoise_spectrum"]
    assert density == pytest.approx(expected, rel=0.03)


def test_hv_nmos_gives_channel_noise(noise_run):
    density = read_wrdata(noise_run / "kit_noise_mos.txt")["onoise_spectrum"]
    assert all(2e-9 < value < 100e-9 for value in density)
