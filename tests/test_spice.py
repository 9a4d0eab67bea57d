# =============================================================================
# test_spice.py            Netlist reader, printed figures and waves
# =============================================================================

import numpy as np
import pytest

from alrix import spice, vco
from alrix.measure import MeasureError
from alrix.spice import SimulationError

NETLIST = """* leaf netlists
.subckt Loop_Filter vdd vss cp_out vctrl
+ preset preset_low preset_high w=1
XR1 cp_out nz vss rppd w=0.5e-6 l=20e-6 ; series
+ m=1 b=0
* a comment line
C1 nz vss 1f
.ends
.subckt cp vdd vss out
XM1 out g vss vss sg13_lv_nmos w=2u l=0.5u
.ends
"""


# -----------------------------------------------------------------------------
# Netlist reader
# -----------------------------------------------------------------------------

def test_subcircuits_join_continuations_and_drop_comments():
    cells = spice.subcircuits(NETLIST)
    assert sorted(cells) == ["cp", "loop_filter"]
    assert cells["loop_filter"].ports == ["vdd", "vss", "cp_out", "vctrl", "preset", "preset_low", "preset_high"]
    assert cells["loop_filter"].lines == ["xr1 cp_out nz vss rppd w=0.5e-6 l=20e-6 m=1 b=0", "c1 nz vss 1f"]
    assert spice.subcircuit(NETLIST, "CP").lines == ["xm1 out g vss vss sg13_lv_nmos w=2u l=0.5u"]


def test_subcircuits_over_several_texts():
    cells = spice.subcircuits(".subckt a x\nR1 x 0 1k\n.ends\n", ".subckt b y\nxa y a\n.ends\n")
    assert cells["b"].lines == ["xa y a"]
    assert cells["a"].ports == ["x"]


def test_missing_or_nameless_subcircuit_fails():
    with pytest.raises(SimulationError):
        spice.subcircuit(NETLIST, "pfd")
    with pytest.raises(MeasureError):
        spice.subcircuits(".subckt\n.ends\n")


def test_element_nodes_model_and_parameters():
    device = spice.element("xm1 d g s b sg13_lv_nmos w=2u l=0.5u ng=1")
    assert (device.name, device.nodes, device.model) == ("xm1", ["d", "g", "s", "b"], "sg13_lv_nmos")
    assert device.parameters == {"w": "2u", "l": "0.5u", "ng": "1"}
    assert device.text() == "sg13_lv_nmos w=2u l=0.5u ng=1"
    load = spice.element("cw out 0 1f m=1")
    assert (load.nodes, load.model, load.text()) == (["out", "0"], "1f", "1f m=1")
    assert spice.element("xbuf y a vdd 0 sg13g2_buf_1").nodes == ["y", "a", "vdd", "0"]


@pytest.mark.parametrize("line", ["xb", "xb sub", "q1 a b 0 npn", "r1 a b", "xm1 d g s b nmos w=1u stray"])
def test_element_refuses_what_it_cannot_read(line):
    with pytest.raises(MeasureError):
        spice.element(line)


def test_spice_numbers():
    assert spice.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert spice.spice_number("5.44p") == pytest.approx(5.44e-12)
    assert spice.spice_number("1meg") == pytest.approx(1e6)
    assert spice.spice_number("2m") == pytest.approx(2e-3)
    assert spice.spice_number("3e-6") == pytest.approx(3e-6)
    assert spice.spice_number("10kohm") == pytest.approx(1e4)
    for text in ("", "u", "1..2", "abc"):
        with pytest.raises(MeasureError):
            spice.spice_number(text)


# -----------------------------------------------------------------------------
# Printed figures and waves
# -----------------------------------------------------------------------------

def test_figures_read_name_number_lines_only():
    text = "band 15: 3.1 GHz\nicp_ua = 98.5\nvlock_v = -.25\nratio = 1e-3\nnote = high\n  indented = 2\n"
    assert spice.figures(text) == {"icp_ua": 98.5, "vlock_v": -0.25, "ratio": 1e-3}


def test_waves_drop_a_repeated_breakpoint(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(a)\n0 0\n1e-9 1\n1e-9 1\n2e-9 0\n")
    table = spice.waves(tmp_path)
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["v(a)"] == pytest.approx([0, 1, 0])
    (tmp_path / "back.txt").write_text("time v(a)\n0 0\n2e-9 1\n1e-9 1\n")
    with pytest.raises(SimulationError):
        spice.waves(tmp_path, "back.txt")
    with pytest.raises(SimulationError):
        spice.waves(tmp_path, "missing.txt")


# -----------------------------------------------------------------------------
# Oscillator deck
# -----------------------------------------------------------------------------

def test_lock_root_takes_the_root_nearest_the_middle():
    # frequency = 3.2 GHz at 0.45 V and 0.95 V
    polynomial = np.polymul([1e9], np.polymul([1, -0.45], [1, -0.95])) + np.array([0, 0, 3.2e9])
    assert vco.lock_root(polynomial, 1.2) == pytest.approx(0.45)
    assert vco.lock_root(polynomial, 1.6) == pytest.approx(0.95)
    assert vco.lock_root(np.array([0, 0, 150e6, 2.0e9]), 1.2) is None
