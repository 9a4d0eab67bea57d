# =============================================================================
# flow.py                  Figures of the routed logic's reports
# =============================================================================

import math
import re
import sys
from pathlib import Path

RESULTS = Path("results/ihp-sg13g2/alrix_ctrl/base")
REPORTS = Path("reports/ihp-sg13g2/alrix_ctrl/base")
LOGS = Path("logs/ihp-sg13g2/alrix_ctrl/base")

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C",
           "typ": "sg13g2_stdcell_typ_1p20V_25C"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not a finite number")
    return value


# -----------------------------------------------------------------------------
# Detailed routing
# -----------------------------------------------------------------------------

def route_violations(log, drc):
    """Violations left by the router's last pass, which its DRC report must list one by one, and the nets that
    break the antenna rule at the check after it."""
    passes = list(re.finditer(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log))
    if not passes:
        raise FlowError("the routing log holds no violation count")
    last = int(passes[-1].group(1))
    listed = len(re.findall(r"(?m)^\s*violation type:", drc))
    if listed != last:
        raise FlowError(f"the router's last pass counted {last} violations, its DRC report lists {listed}")
    antennas = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.$", log[passes[-1].end():])
    if not antennas:
        raise FlowError("the routing log holds no antenna check after the last pass")
    return last + int(antennas[-1])


# -----------------------------------------------------------------------------
# Timing and power sessions
# -----------------------------------------------------------------------------

def session(text, corner):
    """The lines of one timing session, which must have loaded this corner's Liberty alone and warned of nothing."""
    lines = text.splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"the {corner} report is from another corner")
    loaded = [line.split(None, 1)[1] for line in lines if line.startswith("liberty ")]
    if loaded != [LIBERTY[corner]]:
        raise FlowError(f"the {corner} session loaded {', '.join(loaded) or 'no Liberty'}")
    for line in lines:
        if re.match(r"\[?(warning|error)", line, re.IGNORECASE):
            raise FlowError(f"the {corner} session: {line.strip()}")
    return lines


def worst_slacks(text, corner):
    """Worst setup and hold slack in ns, recovery and removal included."""
    session(text, corner)
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {side} ({NUMBER})$", text)
        if len(found) != 1:
            raise FlowError(f"the {corner} report holds {len(found)} worst {side} slacks, not one")
        slacks[side] = number(found[0], f"{corner} worst {side} slack")
    return slacks["max"], slacks["min"]


def derate_pct(text, corner):
    """The least of the early and late derates, in %, over cell and net delays. A derate narrowed to edges, clock
    or data, or objects is not read."""
    session(text, corner)
    factors = {}
    for line in text.splitlines():
        if not line.startswith("derate "):
            continue
        *flags, value = line.split()[1:]
        sides = [flag for flag in flags if flag in ("-early", "-late")]
        kinds = [flag for flag in flags if flag in ("-cell_delay", "-net_delay")]
        if len(sides) != 1 or len(set(flags)) != len(flags) or len(flags) != 1 + len(kinds):
            raise FlowError(f"the {corner} session: '{line}' is not a plain early or late derate")
        for kind in kinds or ("-cell_delay", "-net_delay"):
            factors[sides[0], kind] = number(value, f"{corner} derate")
    margins = [(1 - factors.get(("-early", kind), 1.0)) * 100 for kind in ("-cell_delay", "-net_delay")]
    margins += [(factors.get(("-late", kind), 1.0) - 1) * 100 for kind in ("-cell_delay", "-net_delay")]
    return round(min(margins), 6)


def power_mw(text):
    session(text, "typ")
    found = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$", text)
    if len(found) != 1:
        raise FlowError("the typical report holds no single total power")
    internal, switching, leakage, total = (number(value, "power") for value in found[0])
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3) or total <= 0:
        raise FlowError("the typical report's power does not add up")
    return total * 1e3


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

def areas(log, definition):
    """Cell area and die area in um2."""
    cells = re.findall(rf"(?m)^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", log)
    die = re.findall(r"(?m)^DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;$", definition)
    units = re.findall(r"(?m)^UNITS DISTANCE MICRONS (\d+) ;$", definition)
    if len(cells) != 1 or len(die) != 1 or len(units) != 1:
        raise FlowError("the final report or DEF holds no single design area, die area and unit")
    scale = int(units[0])
    return number(cells[0][0], "design area"), int(die[0][0]) * int(die[0][1]) / scale ** 2


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    timing = work / "timing"
    result = {"route_violations": route_violations(read(work / LOGS / "5_2_route.log"),
                                                   read(work / REPORTS / "5_route_drc.rpt"))}
    derates = []
    for corner in ("slow", "fast"):
        text = read(timing / f"{corner}.rpt")
        setup, hold = worst_slacks(text, corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate_pct(text, corner))
    result["derate_pct"] = min(derates)
    result["power_mw"] = power_mw(read(timing / "typ.rpt"))
    result["cell_area_um2"], result["die_area_um2"] = areas(read(work / LOGS / "6_report.log"),
                                                            read(work / RESULTS / "6_final.def"))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m alrix.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
