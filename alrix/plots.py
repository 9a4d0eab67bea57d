# =============================================================================
# plots.py                 Datasheet plots from bench logs
# =============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BAND = re.compile(r"^band +(\d+): ([\d.]+) to ([\d.]+) GHz$", re.M)


def band_table(log):
    found = [(int(code), float(low), float(high)) for code, low, high in BAND.findall(Path(log).read_text())]
    if len(found) != 32:
        raise SystemExit(f"{log}: {len(found)} band lines, not 32")
    return found


def tuning(out, logs):
    """Band coverage over the control window, one panel per corner."""
    figure, axes = plt.subplots(1, len(logs), figsize=(3.2 * len(logs), 3.2), sharey=True)
    for axis, (corner, log) in zip(axes, logs.items()):
        for code, low, high in band_table(log):
            axis.plot([code, code], [low, high], color="tab:blue", linewidth=3)
        axis.axhspan(3.12, 3.28, color="tab:orange", alpha=0.25)
        axis.set_title(corner)
        axis.set_xlabel("band code")
    axes[0].set_ylabel("band span (GHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    # python3 -m alrix.plots OUT.png CORNER=LOG ...
    tuning(sys.argv[1], dict(argument.split("=", 1) for argument in sys.argv[2:]))
