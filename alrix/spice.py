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
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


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
