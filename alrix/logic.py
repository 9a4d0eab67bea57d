# =============================================================================
# logic.py                 Logic bench around the behavioural plant
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from .spice import FIGURE, ROOT, SimulationError

BANDS = 32
PUMP_CODES = 8
WINDOW_END = 0.30             # V, control window margin from either rail

# Quantities of a plant file and their counts of numbers
FIELDS = {"vdd": 1, "fref": 1, "divide": 1, "band_low": BANDS, "band_high": BANDS, "shape": 4, "amp_trip": 1,
          "icp": PUMP_CODES, "r1": 1, "c1": 1, "c2": 1, "r3": 1, "c3": 1, "window": 1, "offset": 1}
WHOLE = {"divide", "amp_trip"}

BINARY = ROOT / "build" / "logic" / "alrix_logic_tb"
NOMINAL = ROOT / "tests" / "cases" / "plant_nominal.txt"
FIGURES = ("failures", "scenarios", "checks", "cal_fail_flag", "lock_time_us")

SCENARIO = re.compile(r"^scenario \w+: (met|missed)(, .*)?$")
MISS = re.compile(r"^miss \w+: .+$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")


# -----------------------------------------------------------------------------
# Plant file
# -----------------------------------------------------------------------------

def write_plant(path, *, vdd, fref, divide, band_low, band_high, shape, amp_trip, icp, r1, c1, c2, r3, c3, window,
                offset):
    values = dict(vdd=vdd, fref=fref, divide=divide, band_low=band_low, band_high=band_high, shape=shape,
                  amp_trip=amp_trip, icp=icp, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, window=window, offset=offset)
    lines = []
    for name, count in FIELDS.items():
        numbers = values[name] if count > 1 else [values[name]]
        numbers = [float(number) for number in numbers]
        if len(numbers) != count:
            raise ValueError(f"{name} needs {count} numbers, not {len(numbers)}")
        if name in WHOLE:
            lines.append(f"{name:<10} {int(round(numbers[0]))}")
        else:
            lines.append(f"{name:<10} " + " ".join(f"{number:.10g}" for number in numbers))
    text = "\n".join(lines) + "\n"
    check(parse(text, str(path)), str(path))
    Path(path).write_text(text)


def read_plant(path):
    """The plant file as a dict: lists for the tables, floats, and ints for divide and amp_trip."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    values = parse(text, str(path))
    check(values, str(path))
    return values


def parse(text, where):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        name, numbers = tokens[0], tokens[1:]
        if name not in FIELDS:
            raise ValueError(f"{where} line {number}: unknown name '{name}'")
        if name in values:
            raise ValueError(f"{where} line {number}: '{name}' given twice")
        if len(numbers) != FIELDS[name]:
            raise ValueError(f"{where} line {number}: '{name}' needs {FIELDS[name]} numbers, not {len(numbers)}")
        try:
            parsed = [float(token) for token in numbers]
        except ValueError:
            raise ValueError(f"{where} line {number}: '{' '.join(numbers)}' holds a non-number") from None
        if not all(math.isfinite(value) for value in parsed):
            raise ValueError(f"{where} line {number}: '{name}' must be finite")
        if name in WHOLE:
            if parsed[0] != int(parsed[0]):
                raise ValueError(f"{where} line {number}: '{name}' must be a whole number")
            values[name] = int(parsed[0])
        else:
            values[name] = parsed if FIELDS[name] > 1 else parsed[0]
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ValueError(f"{where}: {', '.join(missing)} missing")
    return values


def shape_at(shape, vctrl):
    return ((shape[0] * vctrl + shape[1]) * vctrl + shape[2]) * vctrl + shape[3]


def check(values, where):
    """Values that no circuit could have, as the bench itself rejects them."""
    problems = []
    if values["vdd"] <= 2 * WINDOW_END or values["fref"] <= 0:
        problems.append("vdd and fref must be positive, vdd above 0.6 V")
    if values["divide"] != 32:
        problems.append("divide must be 32: the chain is a divide-by-2 and four TSPC stages")
    if not 0 <= values["amp_trip"] <= 32:
        problems.append("amp_trip must be a code from 0 to 32")
    if min(values[name] for name in ("r1", "c1", "c2", "r3", "c3", "window")) <= 0:
        problems.append("filter values and window must be positive")
    if values["fref"] > 0 and abs(values["offset"]) >= 0.5 / values["fref"]:
        problems.append("offset must lie within half a reference period")
    if min(values["icp"]) <= 0:
        problems.append("pump currents must be positive")
    for band, (low, high) in enumerate(zip(values["band_low"], values["band_high"])):
        if low <= 0 or high <= low:
            problems.append(f"band {band} must rise from band_low to band_high")
            break
    start = shape_at(values["shape"], WINDOW_END)
    finish = shape_at(values["shape"], values["vdd"] - WINDOW_END)
    if abs(start) > 1e-6 or abs(finish - 1) > 1e-6:
        problems.append("shape must be 0 at 0.30 V and 1 at vdd - 0.30 V")
    if problems:
        raise ValueError(f"{where}: {'; '.join(problems)}")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def parse_output(text):
    """Figures of the bench's output. Every line must be a figure, a scenario, a miss or the closing line."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or SCENARIO.match(line) or MISS.match(line) or FINISH.match(line):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise SimulationError(f"logic bench: unparsed line '{line}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def run(plant_path, folder, scenario="all"):
    """Runs the Verilator bench on a plant file; returns its figures. The output is kept in folder/logic.log."""
    if not BINARY.is_file():
        raise SimulationError(f"{BINARY} is missing: run make logic-bench")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(BINARY), f"+plant={Path(plant_path).resolve()}", f"+scenario={scenario}",
                           "+verilator+quiet"], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise SimulationError(f"logic bench exit {done.returncode}: {lines[-1] if lines else 'no output'}")
    figures = parse_output(done.stdout)
    needed = [name for name in FIGURES
              if name != "lock_time_us" or scenario in ("all", "cold_start")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SimulationError(f"logic bench printed no {', '.join(missing)}")
    return figures


def bench_logic(_corner=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    figures = run(NOMINAL, folder)
    for line in (folder / "logic.log").read_text().splitlines():
        if SCENARIO.match(line) or MISS.match(line):
            print(line)
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:g}")
