# =============================================================================
# test_layout.py           Known-answer cases for the layout scripts
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from alrix import fingers
from alrix.measure import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Two fingers of one pair, the second extracted with drain and source swapped, and one of another device.
PAIR = """\
.subckt pair d1 d2 g1 g2 s vss
X0 d1 g1 s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
X1 s g1 d1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 d2 g2 s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 d1 vss cap_cmim l=3.4u w=3.4u
C0 d1 vss 1.5f
.ends
"""


def merged(tmp_path, text):
    source = tmp_path / "fingers.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    fingers.main(str(source), str(target))
    return target.read_text().splitlines()


# -----------------------------------------------------------------------------
# Finger merge
# -----------------------------------------------------------------------------

def test_fingers_merge_with_areas_on_their_own_terminals(tmp_path):
    lines = merged(tmp_path, PAIR)
    devices = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(devices) == 2
    first = next(line for line in devices if " g1 " in line)
    words = dict(word.split("=") for word in first.split()[6:])
    assert first.split()[1:5] == ["d1", "g1", "s", "vss"]
    assert words["w"] == "4u" and words["ng"] == "2"
    assert words["ad"] == "1.06p" and words["as"] == "0.76p"
    assert words["pd"] == "7.06u" and words["ps"] == "4.76u"


def test_fingers_keep_other_devices_and_capacitors(tmp_path):
    lines = merged(tmp_path, PAIR)
    assert "X3 d1 vss cap_cmim l=3.4u w=3.4u" in lines
    assert "C0 d1 vss 1.5f" in lines
    assert lines[-1] == ".ends"


def test_capacitors_in_one_order_whatever_the_extraction_order():
    head = [".subckt div2 a b c", "X0 a c rppd l=1u w=1u"]
    first = head + ["C0 b a 2f", "C1 c a 0 $ **FLOATING", "C2 a b 1f"] + [".ends"]
    second = head + ["C0 a b 1f", "C1 a c 0 $ **FLOATING", "C2 a b 2f"] + [".ends"]
    expected = head + ["C0 a b 1f", "C1 a b 2f", "C2 a c 0 $ **FLOATING", ".ends"]
    assert fingers.ordered_capacitors(first) == expected
    assert fingers.ordered_capacitors(second) == expected


def test_capacitors_refuse_a_garbled_line():
    with pytest.raises(ValueError):
        fingers.ordered_capacitors(["C0 a b"])


def test_fingers_refuse_a_multiplier(tmp_path):
    with pytest.raises(ValueError):
        merged(tmp_path, PAIR.replace("l=0.13u\nX1", "l=0.13u M=2\nX1"))


def test_fingers_refuse_garbled_values(tmp_path):
    with pytest.raises(MeasureError):
        merged(tmp_path, PAIR.replace("ad=0.68p", "ad=p0.68"))


def test_fingers_refuse_a_netlist_without_transistors(tmp_path):
    with pytest.raises(SystemExit):
        merged(tmp_path, ".subckt empty a b\nC0 a b 1f\n.ends\n")


# -----------------------------------------------------------------------------
# Junctions of merged devices
# -----------------------------------------------------------------------------

def merge_run(source, target):
    return subprocess.run([sys.executable, "-m", "alrix.fingers", str(source), str(target)],
                          capture_output=True, text=True, cwd=ROOT)


def test_fingers_merge_end_dummies(tmp_path):
    target = tmp_path / "merged.spice"
    run = merge_run(CASES / "fingers_dummies.spice", target)
    assert run.returncode == 0, run.stderr
    assert ("XM0 track vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u"
            in target.read_text().splitlines())


def test_fingers_refuse_a_zero_junction(tmp_path):
    target = tmp_path / "merged.spice"
    run = merge_run(CASES / "fingers_zero_junction.spice", target)
    assert run.returncode != 0
    assert "track vss vss of 2 fingers has zero as and ps" in run.stderr
    assert not target.exists()


def test_fingers_refuse_a_zero_perimeter_alone(tmp_path):
    text = (CASES / "fingers_dummies.spice").read_text()
    source = tmp_path / "fingers.spice"
    source.write_text(text.replace("ps=4.68u", "ps=0").replace("pd=4.68u", "pd=0"))
    run = merge_run(source, tmp_path / "merged.spice")
    assert run.returncode != 0
    assert "has zero ps" in run.stderr and "as and" not in run.stderr


# -----------------------------------------------------------------------------
# EXTBlock marker
# -----------------------------------------------------------------------------

MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
if sys.argv[2] == "rppd":
    resistor = layout.create_cell("rppd_TEST")
    resistor.shapes(layout.layer(14, 0)).insert(db.Box(0, 0, 900, 10000))
    resistor.shapes(layout.layer(28, 0)).insert(db.Box(-100, 500, 1000, 9500))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
else:
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
layout.write(sys.argv[1])
"""

COUNT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).merged()
print(region.bbox())
"""


def klayout_python(*arguments):
    return subprocess.run([PYTHON_EXE, *arguments], capture_output=True, text=True, cwd=ROOT)


def test_extblock_covers_psd_and_salblock(tmp_path):
    gds = tmp_path / "marked.gds"
    assert klayout_python("-c", MAKE_GDS, str(gds), "rppd").returncode == 0
    run = klayout_python("layout/extblock.py", str(gds))
    assert run.returncode == 0, run.stderr
    assert klayout_python("-c", COUNT, str(gds)).stdout.strip() == "(-100,0;1000,10000)"


def test_extblock_fails_without_a_resistor(tmp_path):
    gds = tmp_path / "plain.gds"
    assert klayout_python("-c", MAKE_GDS, str(gds), "none").returncode == 0
    run = klayout_python("layout/extblock.py", str(gds))
    assert run.returncode != 0
    assert "no rppd cell" in run.stderr
