# =============================================================================
# spice.py                 ngspice runs for the Alrix command benches
# =============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                   r"unable to open|no such command|could not find|undefined parameter|is not a valid", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)
FIGURE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$", re.M)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    res: str = "typ"
    cap: str = "typ"
    seed: str = ""

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_RES", "typ"),
                     os.environ.get("SIGNOFF_CAP", "typ"), os.environ.get("SIGNOFF_SEED", ""))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner


def run(corner, name, body, cosim=False):
    """Run a deck body with the corner's models and cells; returns the printed figures and the run folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name} at {corner.name}",
                               f'.include "{corner.header}"',
                               f'.include "{corner.netlist}"',
                               body.strip(), ".end", ""]))
    log = folder / f"{name}.log"
    environment = dict(os.environ)
    if cosim:
        library = ROOT / "build" / "cosim"
        if not (library / "alrix_ctrl_cosim.so").is_file():
            raise SimulationError("build/cosim/alrix_ctrl_cosim.so is missing: run make cosim")
        environment["LD_LIBRARY_PATH"] = f"{library}:{environment.get('LD_LIBRARY_PATH', '')}"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}); see {log}")
    return {key.lower(): float(value) for key, value in VALUE.findall(text)}, folder


def run_cost(folder, name):
    """CPU seconds and accepted time points of a run whose deck ends with rusage all."""
    text = (Path(folder) / f"{name}.log").read_text()
    seconds = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
    points = re.findall(r"Accepted timepoints = (\d+)", text)
    if not seconds or not points:
        raise SimulationError(f"{name}: the log holds no run cost")
    return float(seconds[-1]), int(points[-1])


def waves(folder, file="waves.txt"):
    """The columns of a wrdata file. ngspice can write a time point twice at a breakpoint; the repeat is dropped."""
    try:
        table = read_wrdata(Path(folder) / file)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    step = np.diff(table["time"])
    if np.any(step < 0):
        raise SimulationError(f"{file}: time runs backwards")
    keep = np.concatenate([[True], step > 0])
    return {name: column[keep] for name, column in table.items()}


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def figures(text):
    """The `name = number` lines of a bench's output."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


# -----------------------------------------------------------------------------
# Netlist reader
# -----------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str                # subcircuit or device model; the value of a plain R, C or L
    parameters: dict          # key = value words in their order

    def text(self):
        """The model and parameters as a netlist line carries them."""
        return " ".join([self.model] + [f"{key}={value}" for key, value in self.parameters.items()])


@dataclass
class Subcircuit:
    ports: list
    lines: list               # element lines, continuations joined, comments dropped


def subcircuits(*texts):
    """Every .subckt of the SPICE texts by name, in lower case as ngspice names them."""
    found, body = {}, None
    for text in texts:
        lines = []
        for raw in text.lower().split("\n"):
            line = raw.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"a .subckt line without a name: {line!r}")
                body = Subcircuit([word for word in words[2:] if "=" not in word], [])
                found[words[1]] = body
            elif words[0] == ".ends":
                body = None
            elif body is not None:
                body.lines.append(line)
    return found


def subcircuit(text, name):
    cells = subcircuits(text)
    if name.lower() not in cells:
        raise SimulationError(f"the netlist defines no {name}")
    return cells[name.lower()]


def element(line):
    """One instance or device line. An X line ends its nodes at the word before its first parameter; R, C and L
    have two nodes and then their value."""
    words = line.split()
    kind = words[0][0]
    if kind == "x":
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise MeasureError(f"{words[0]} names no nodes and model")
        nodes, model, rest = words[1:first - 1], words[first - 1], words[first:]
    elif kind in "rcl":
        if len(words) < 4:
            raise MeasureError(f"{words[0]} names no two nodes and a value")
        nodes, model, rest = words[1:3], words[3], words[4:]
    else:
        raise MeasureError(f"element {words[0]} is not one the reader knows")
    parameters = {}
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals:
            raise MeasureError(f"{words[0]}: {word!r} after the parameters began")
        parameters[key] = value
    return Element(words[0], nodes, model, parameters)


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
