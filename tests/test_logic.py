# =============================================================================
# test_logic.py            Plant files and the logic bench's output
# =============================================================================

import stat

import pytest

from alrix import logic
from alrix.spice import SimulationError

PLANT = dict(vdd=1.2, fref=100e6, divide=32,
             band_low=[3.4e9 - 20e6 * code for code in range(32)],
             band_high=[3.5e9 - 20e6 * code for code in range(32)],
             shape=[0.0, 0.0, 1 / 0.6, -0.5], amp_trip=16,
             icp=[25e-6 * (code + 1) for code in range(8)],
             r1=9.39e3, c1=199.8e-12, c2=3.0e-12, r3=3.0e3, c3=5.62e-12, window=55.2e-12, offset=7.8e-12)

OUTPUT = """scenario cold_start: met, band 15, pump 3, tail 15, lock 17.09 us
miss band_midway: lock 21.30 us after rst_n release, at most 20.0
scenario band_midway: missed, band 15, pump 3, lock 21.30 us
failures = 1
scenarios = 2
checks = 40
cal_fail_flag = 0
lock_time_us = 17.085
- /work/main/tb/logic/alrix_logic_tb.sv:946: Verilog $finish
"""


def plant_text(tmp_path, **changes):
    path = tmp_path / "plant.txt"
    logic.write_plant(path, **PLANT)
    text = path.read_text()
    for old, new in changes.items():
        text = text.replace(old, new)
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Plant files
# -----------------------------------------------------------------------------

def test_plant_round_trip(tmp_path):
    path = tmp_path / "plant.txt"
    logic.write_plant(path, **PLANT)
    values = logic.read_plant(path)
    assert values["divide"] == 32 and isinstance(values["divide"], int)
    assert values["amp_trip"] == 16 and isinstance(values["amp_trip"], int)
    assert values["band_low"][31] == pytest.approx(2.78e9, rel=1e-12)
    assert values["band_high"][0] == pytest.approx(3.5e9, rel=1e-12)
    assert values["icp"][3] == pytest.approx(100e-6, rel=1e-9)
    assert values["window"] == pytest.approx(55.2e-12, rel=1e-9)
    assert values["offset"] == pytest.approx(7.8e-12, rel=1e-9)


def test_nominal_plant_reads():
    values = logic.read_plant(logic.NOMINAL)
    assert values["vdd"] == 1.2 and values["divide"] == 32 and values["amp_trip"] == 16
    assert values["band_high"][0] == pytest.approx(3.596e9)
    assert values["band_low"][31] == pytest.approx(2.882e9)
    middle = [(low + high) / 2 for low, high in zip(values["band_low"], values["band_high"])]
    assert min(range(32), key=lambda code: abs(middle[code] - 3.2e9)) == 15


def test_comments_and_blank_lines(tmp_path):
    path = plant_text(tmp_path, **{"vdd ": "# supply\n\nvdd "})
    path.write_text(path.read_text() + "   # trailing note\n")
    assert logic.read_plant(path)["vdd"] == 1.2


@pytest.mark.parametrize("old, new, message", [
    ("window ", "windows ", "unknown name"),
    ("offset ", "# offset ", "offset missing"),
    ("shape      0 0", "shape      0", "needs 4 numbers"),
    ("fref       100000000", "fref       1OOe6", "non-number"),
    ("amp_trip   16", "amp_trip   16.5", "whole number"),
    ("divide     32", "divide     16", "divide must be 32"),
    ("shape      0 0 1.666666667 -0.5", "shape      0 0 1.666666667 -0.4", "shape must be 0"),
    ("c2         3e-12", "c2         -3e-12", "must be positive"),
    ("vdd        1.2", "vdd        1.2\nvdd        1.2", "given twice"),
    ("offset     7.8e-12", "offset     nan", "finite"),
])
def test_garbled_plant_fails(tmp_path, old, new, message):
    path = plant_text(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        logic.read_plant(path)


def test_missing_plant_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        logic.read_plant(tmp_path / "absent.txt")


def test_write_plant_rejects_short_table(tmp_path):
    with pytest.raises(ValueError, match="band_low needs 32"):
        logic.write_plant(tmp_path / "plant.txt", **{**PLANT, "band_low": PLANT["band_low"][:31]})


def test_write_plant_rejects_falling_band(tmp_path):
    falling = list(PLANT["band_high"])
    falling[7] = PLANT["band_low"][7] - 1e6
    with pytest.raises(ValueError, match="band 7 must rise"):
        logic.write_plant(tmp_path / "plant.txt", **{**PLANT, "band_high": falling})


# -----------------------------------------------------------------------------
# Bench output
# -----------------------------------------------------------------------------

def test_output_figures():
    figures = logic.parse_output(OUTPUT)
    assert figures == {"failures": 1, "scenarios": 2, "checks": 40, "cal_fail_flag": 0, "lock_time_us": 17.085}


@pytest.mark.parametrize("line", ["failures: 1", "lock_time_us = fast", "warning: something", "speed = 3"])
def test_unparsed_output_fails(line):
    with pytest.raises(SimulationError, match="unparsed line"):
        logic.parse_output(OUTPUT + line + "\n")


def fake_bench(tmp_path, monkeypatch, text, code=0):
    binary = tmp_path / "alrix_logic_tb"
    binary.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {code}\n")
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(logic, "BINARY", binary)


def test_run_returns_figures(tmp_path, monkeypatch):
    fake_bench(tmp_path, monkeypatch, OUTPUT)
    figures = logic.run(logic.NOMINAL, tmp_path / "run")
    assert figures["lock_time_us"] == 17.085 and figures["failures"] == 1
    assert (tmp_path / "run" / "logic.log").read_text().startswith("scenario cold_start")


def test_run_without_lock_time_fails(tmp_path, monkeypatch):
    fake_bench(tmp_path, monkeypatch, OUTPUT.replace("lock_time_us = 17.085\n", ""))
    with pytest.raises(SimulationError, match="lock_time_us"):
        logic.run(logic.NOMINAL, tmp_path / "run")
    assert logic.run(logic.NOMINAL, tmp_path / "run", scenario="band_midway")["scenarios"] == 2


def test_run_exit_code_fails(tmp_path, monkeypatch):
    fake_bench(tmp_path, monkeypatch, "%Fatal: plant file: broken\n", code=1)
    with pytest.raises(SimulationError, match="exit 1"):
        logic.run(logic.NOMINAL, tmp_path / "run")


def test_run_without_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BINARY", tmp_path / "absent")
    with pytest.raises(SimulationError, match="missing"):
        logic.run(logic.NOMINAL, tmp_path / "run")


# -----------------------------------------------------------------------------
# The bench's own reader
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("r3 ", "r4 "),
    ("shape      0 0", "shape      0"),
    ("c1         1.998e-10", "c1         1.998e-10x"),
])
def test_bench_rejects_garbled_plant(tmp_path, old, new):
    path = tmp_path / "plant.txt"
    path.write_text(logic.NOMINAL.read_text().replace(old, new, 1))
    with pytest.raises(SimulationError, match="exit"):
        logic.run(path, tmp_path / "run", scenario="cmp_never_trips")


def test_bench_reads_nominal_plant(tmp_path):
    figures = logic.run(logic.NOMINAL, tmp_path / "run", scenario="cmp_never_trips")
    assert set(figures) == {"failures", "scenarios", "checks", "cal_fail_flag"}
    assert (figures["failures"], figures["scenarios"], figures["cal_fail_flag"]) == (0, 1, 1)
    assert figures["checks"] > 0
