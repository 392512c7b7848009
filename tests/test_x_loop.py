"""Local loop margin"""

import pytest

from wimtrimfilter.x_loop_bench import phase_margin, probed_netlist
from wimtrimfilter.bench import BenchError

CELL = """.subckt cfoa VDD VSS X D DO O
XM1 F A X VSS sg13_hv_nmos w=40u l=0.45u
XM3 nx D VSS VSS sg13_hv_nmos w=40u l=0.45u
XM3Z nz D VSS VSS sg13_hv_nmos w=40u l=0.45u
XM3O O DO VSS VSS sg13_hv_nmos w=40u l=0.45u
.ends
"""


# check the margin against known lags, either side of a whole turn
@pytest.mark.parametrize("phase, margin", [
    (-111.0, 69.0), (249.0, 69.0), (-471.0, 69.0), (-200.0, -20.0), (160.0, -20.0)])
def test_margin_of_known_phase(phase, margin):
    assert phase_margin(phase) == pytest.approx(margin)


# check that a lag of half the margin is not read as twice it
def test_margin_tracks_the_lag():
    assert phase_margin(-135.0) == pytest.approx(45.0)
    assert phase_margin(-90.0) == pytest.approx(90.0)


# check that only the shunt gates move to the probes
def test_probe_moves_the_shunt_gates_only():
    text = probed_netlist(CELL)
    assert "XM3 nx dg VSS VSS" in text
    assert "XM3O O dog VSS VSS" in text
    assert "XM3Z nz D VSS VSS" in text
    assert text.index("vprobex D dg") < text.index(".ends")


# check that a missing device or break node fails
@pytest.mark.parametrize("text", [
    CELL.replace("XM3 nx", "XM9 nx"),
    CELL.replace("XM3O O DO", "XM3O O D2"),
    CELL.replace(".subckt cfoa", ".subckt other"),
    CELL.replace(".ends", ""),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        probed_netlist(text)
