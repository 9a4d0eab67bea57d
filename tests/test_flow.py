# =============================================================================
# test_flow.py             Reports of the logic's OpenROAD flow
# =============================================================================

import shutil
from pathlib import Path

import pytest

from alrix import flow
from alrix.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"

# Figures of run flow-2, whose reports are kept in tests/cases/flow, cut to what the reader uses
KNOWN = {"route_violations": 0, "setup_slack_slow_ns": 0.0868, "hold_slack_slow_ns": 0.2548,
         "setup_slack_fast_ns": 0.3278, "hold_slack_fast_ns": 0.1066, "derate_pct": 5.0,
         "power_mw": 4.233805, "cell_area_um2": 36578.0, "die_area_um2": 286.395 ** 2}

PLACES = {"5_2_route.log": flow.LOGS, "6_report.log": flow.LOGS, "5_route_drc.rpt": flow.REPORTS,
          "6_final.def": flow.RESULTS, "slow.rpt": Path("timing"), "fast.rpt": Path("timing"),
          "typ.rpt": Path("timing")}

DRC = """violation type: Metal Spacing
	srcs: net:VDD net:tap400
	bbox = (1.0600, 128.2000) - (1.3600, 128.4200) on Layer Metal3
violation type: Short
	srcs: net:_0412_ net:_0413_
	bbox = (80.1600, 40.3200) - (80.3700, 40.5300) on Layer Metal2
"""


def case(name):
    return (CASES / name).read_text()


def work_home(tmp_path, **changes):
    """A WORK_HOME laid out as the flow leaves it, from the kept reports with the given texts replaced."""
    for name, folder in PLACES.items():
        target = tmp_path / folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target)
    for name, text in changes.items():
        (tmp_path / PLACES[name] / name).write_text(text)
    return tmp_path


# -----------------------------------------------------------------------------
# Whole run
# -----------------------------------------------------------------------------

def test_known_run(tmp_path):
    found = flow.figures(work_home(tmp_path))
    assert set(found) == set(KNOWN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["flow", str(work_home(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 0.0868" in lines and "power_mw = 4.23381" in lines


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, capsys, name):
    home = work_home(tmp_path)
    (home / PLACES[name] / name).unlink()
    assert flow.main(["flow", str(home)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "cannot read" in captured.err


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def test_last_pass_counts():
    log = case("5_2_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_violations(log, DRC) == 2


def test_antennas_after_last_pass_count():
    log = case("5_2_route.log")
    last = log.rindex("Found 0 net violations.")
    log = log[:last] + "Found 3 net violations." + log[last + len("Found 0 net violations."):]
    assert flow.route_violations(log, "") == 3


def test_count_against_drc_report_fails():
    with pytest.raises(FlowError, match="counted 0 violations, its DRC report lists 2"):
        flow.route_violations(case("5_2_route.log"), DRC)


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("5_2_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations(log, "")


def test_route_log_without_antenna_check_fails():
    log = case("5_2_route.log")
    with pytest.raises(FlowError, match="no antenna check"):
        flow.route_violations(log[:log.index("[INFO ANT")], "")


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_setup_and_hold_in_their_places():
    assert flow.worst_slacks(case("slow.rpt"), "slow") == (0.0868, 0.2548)
    text = case("fast.rpt").replace("max 0.3278", "max -0.0200").replace("min 0.1066", "min -0.0031")
    assert flow.worst_slacks(text, "fast") == (-0.02, -0.0031)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 0.0868\n", "", "0 worst max slacks"),
    ("worst slack min 0.2548\n", "worst slack min 0.2548\nworst slack min 0.3000\n", "2 worst min slacks"),
    ("worst slack max 0.0868", "worst slack max INF", "0 worst max slacks"),
    ("worst slack max 0.0868", "worst slack max 0.0868 ns", "0 worst max slacks"),
    ("corner slow\n", "corner fast\n", "from another corner"),
    ("liberty sg13g2_stdcell_slow_1p08V_125C\n",
     "liberty sg13g2_stdcell_slow_1p08V_125C\nliberty sg13g2_stdcell_fast_1p32V_m40C\n", "loaded"),
    ("liberty sg13g2_stdcell_slow_1p08V_125C\n", "", "no Liberty"),
    ("worst slack max", "[WARNING STA-0363] pin '*quarter_late*/D' not found.\nworst slack max", "STA-0363"),
    ("worst slack max", "Warning: There are 2 unconstrained endpoints.\nworst slack max", "unconstrained"),
])
def test_garbled_timing_report_fails(old, new, message):
    text = case("slow.rpt")
    assert old in text
    with pytest.raises(FlowError, match=message):
        flow.worst_slacks(text.replace(old, new), "slow")


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

def derates(*lines):
    return "corner slow\nliberty sg13g2_stdcell_slow_1p08V_125C\n" + "".join(f"derate {line}\n" for line in lines)


@pytest.mark.parametrize("lines, expected", [
    (("-early 0.95", "-late 1.05"), 5.0),
    (("-early 0.95", "-late 1.07"), 5.0),
    (("-early 0.93", "-late 1.05"), 5.0),
    (("-late 1.05", "-early 0.98"), 2.0),
    (("-early 0.95", "-late 1.05", "-late 1.03"), 3.0),
    (("-early 0.95", "-late 1.10", "-late -net_delay 1.04"), 4.0),
    (("-early -cell_delay 0.95", "-late 1.05"), 0.0),
    (("-early 0.95",), 0.0),
    ((), 0.0),
])
def test_least_derate(lines, expected):
    assert flow.derate_pct(derates(*lines), "slow") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("line", ["-early -rise 0.95", "-late -data 1.05", "-early 0.95 clkbuf_0_clk",
                                  "0.95", "-early -late 1.05", "-early fast"])
def test_narrowed_or_garbled_derate_fails(line):
    with pytest.raises(FlowError):
        flow.derate_pct(derates("-early 0.95", "-late 1.05", line), "slow")


# -----------------------------------------------------------------------------
# Power and area
# -----------------------------------------------------------------------------

def test_power_in_milliwatts():
    assert flow.power_mw(case("typ.rpt")) == pytest.approx(4.233805, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("Total                3.434806e-03", "Total                7.434806e-03", "does not add up"),
    ("Total ", "Sum ", "no single total"),
    ("100.0%\n", "100.0%\nTotal                1 0 0 1 100.0%\n", "no single total"),
    ("liberty sg13g2_stdcell_typ_1p20V_25C", "liberty sg13g2_stdcell_slow_1p08V_125C", "loaded"),
])
def test_garbled_power_report_fails(old, new, message):
    text = case("typ.rpt")
    assert old in text
    with pytest.raises(FlowError, match=message):
        flow.power_mw(text.replace(old, new, 1))


def test_areas():
    cells, die = flow.areas(case("6_report.log"), case("6_final.def"))
    assert cells == 36578 and die == pytest.approx(82022.096, rel=1e-6)
    cells, die = flow.areas(case("6_report.log"), case("6_final.def").replace("MICRONS 1000", "MICRONS 2000"))
    assert die == pytest.approx(82022.096 / 4, rel=1e-6)


def test_missing_area_fails():
    with pytest.raises(FlowError, match="no single design area"):
        flow.areas("", case("6_final.def"))
