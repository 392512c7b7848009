"""Crossing script tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# load the script from design/, which is not a package
spec = importlib.util.spec_from_file_location("crossings", ROOT / "design" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

COMP_LOOP_LOG = """\
ugf1                =  1.827000e+06
pm_deg = 6.393000e+01
ugf_mhz = 1.827000e+00
pm_deg = 7.532000e+01
ugf_mhz = 1.177000e+00
"""


def margin_log(values):
    """Headroom log with one case per entry of values, each a dict of device margins."""
    lines = []
    for case, margins in values.items():
        lines.append(f"case {case}")
        for device, value in margins.items():
            lines.append(f"margin {device} {value}")
    return "\n".join(lines) + "\n"


def test_figures_in_printed_order():
    found = crossings.parse_figures(COMP_LOOP_LOG, {"pm_deg": 2, "ugf_mhz": 2})
    assert found["pm_deg"] == pytest.approx([63.93, 75.32])
    assert found["ugf_mhz"] == pytest.approx([1.827, 1.177])


def test_measure_format_is_read():
    found = crossings.parse_figures("gain_db             =  -5.995000e+00\n", {"gain_db": 1})
    assert found["gain_db"] == pytest.approx([-5.995])


def test_missing_figure_raises():
    with pytest.raises(crossings.CrossingError, match="settle_us printed 0 times"):
        crossings.parse_figures(COMP_LOOP_LOG, {"pm_deg": 2, "settle_us": 2})


def test_short_count_raises():
    with pytest.raises(crossings.CrossingError, match="pm_deg printed 2 times, expected 3"):
        crossings.parse_figures(COMP_LOOP_LOG, {"pm_deg": 3})


@pytest.mark.parametrize("text", ["pm_deg = 6.3e+0.1", "pm_deg = nan", "pm_deg = inf", "pm_deg = --"])
def test_garbled_figure_raises(text):
    with pytest.raises(crossings.CrossingError, match="pm_deg"):
        crossings.parse_figures(text + "\n", {"pm_deg": 1})


def test_headroom_picks_the_weakest_in_both_orders():
    devices = ["cfoa.XMXN", "cfoa.XMXP"]
    for first, second in ((0.30, 0.12), (0.12, 0.30)):
        log = margin_log({
            "dy=-0.4 ix=0": {"x_minus_y_mv": -3.0, devices[0]: first, devices[1]: -0.05},
            "dy=0 ix=0": {"x_minus_y_mv": 1.5, devices[0]: first, devices[1]: second},
        })
        figures = crossings.headroom_figures(*crossings.parse_margins(log, devices))
        assert figures["idle_margin_v"] == [0.12]
        assert figures["idle_weakest"] == [devices[0] if first < second else devices[1]]
        assert figures["below_zero"] == ["cfoa.XMXP"]
        assert figures["x_minus_y_mv"] == ["-3.0 to 1.5"]


def test_headroom_missing_device_raises():
    log = margin_log({"dy=0 ix=0": {"x_minus_y_mv": 0.1, "cfoa.XMXN": 0.3}})
    with pytest.raises(crossings.CrossingError, match="no margin for cfoa.XMXP"):
        crossings.parse_margins(log, ["cfoa.XMXN", "cfoa.XMXP"])


def test_headroom_garbled_margin_raises():
    log = margin_log({"dy=0 ix=0": {"x_minus_y_mv": 0.1, "cfoa.XMXN": "0.3.1"}})
    with pytest.raises(crossings.CrossingError, match="garbled"):
        crossings.parse_margins(log, ["cfoa.XMXN"])


def test_headroom_without_idle_case_raises():
    log = margin_log({"dy=0.4 ix=0": {"x_minus_y_mv": 0.1, "cfoa.XMXN": 0.3}})
    with pytest.raises(crossings.CrossingError, match="no case dy=0 ix=0"):
        crossings.headroom_figures(*crossings.parse_margins(log, ["cfoa.XMXN"]))


def test_deck_gets_header_and_absolute_includes(tmp_path):
    deck = tmp_path / "demo.sp"
    deck.write_text("demo title\n.include spice/cfoa_core.spice\n.include spice/wimtrimfilter.spice\nr1 a 0 1k\n")
    lines = crossings.prepare_deck(deck).splitlines()
    assert lines[:3] == ["demo title", ".include corner.inc", ".include cells.inc"]
    assert f".include {ROOT / 'spice' / 'wimtrimfilter.spice'}" in lines
    assert not any("cfoa_core" in line for line in lines)


def test_deck_with_its_own_header_is_left_alone(tmp_path):
    deck = tmp_path / "demo.sp"
    deck.write_text("demo title\n.include corner.inc\n.include cells.inc\n* device margins, in volts\n.end\n")
    text = crossings.prepare_deck(deck, "echo margin here")
    assert text.count(".include corner.inc") == 1
    assert "* device margins, in volts\necho margin here\n" in text
