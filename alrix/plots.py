# =============================================================================
# plots.py                 Datasheet plots of tuning and loop settling
# =============================================================================

import io
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from . import bench, budget, loop, model, vco
from .spice import waves
from .sweep import figures, read_sweep, run_corner

DPI = 90
CAPTION = dict(fontsize=7, color="0.3", ha="left", va="bottom")


# -----------------------------------------------------------------------------
# Tuning
# -----------------------------------------------------------------------------

def save(figure, out):
    """Written with a 128-colour palette, which keeps the tuning plot near a third of its full-colour size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(out, optimize=True)


def gain_points(vctrl, frequency):
    """Secant gain between neighbouring sweep points, placed midway."""
    return 0.5 * (vctrl[1:] + vctrl[:-1]), np.diff(frequency) / np.diff(vctrl)


def tuning(out, sweeps):
    """Frequency against vctrl of every band, one column per corner, over the gain in the band chosen for lock."""
    loaded = [read_sweep(Path(folder) / "tuning.csv") for folder in sweeps]
    figure, axes = plt.subplots(2, len(loaded), figsize=(3.4 * len(loaded), 6.4), sharey="row",
                                gridspec_kw={"height_ratios": [2, 1]}, squeeze=False)
    colours = plt.get_cmap("viridis")

    for column, (about, table) in enumerate(loaded):
        top, bottom = axes[0, column], axes[1, column]
        vdd = float(about["vdd"])
        chosen = int(about["band"])
        vlock = float(about["vlock_v"])
        gain = float(about["gain_hz_v"])
        polynomial = np.array([float(word) for word in about["fit"].split()])

        # bands
        for code in range(vco.CODES):
            inside = table["band"] == code
            top.plot(table["vctrl_v"][inside], table["frequency_hz"][inside] / 1e9, marker=".", markersize=3,
                     linewidth=0.8, color=colours(code / (vco.CODES - 1)))
        inside = table["band"] == chosen
        top.plot(table["vctrl_v"][inside], table["frequency_hz"][inside] / 1e9, marker="o", markersize=3,
                 linewidth=1.6, color="black", label=f"band {chosen}")
        for code in (0, vco.CODES - 1):
            last = np.flatnonzero(table["band"] == code)[-1]
            top.annotate(f"{code}", (table["vctrl_v"][last], table["frequency_hz"][last] / 1e9),
                         xytext=(3, 0), textcoords="offset points", fontsize=7, va="center")

        # window and lock point
        for axis in (top, bottom):
            axis.axvspan(0, vco.WINDOW_MARGIN, color="0.85", linewidth=0)
            axis.axvspan(vdd - vco.WINDOW_MARGIN, vdd, color="0.85", linewidth=0)
            axis.set_xlim(0.2, vdd - 0.2)
        top.axhline(vco.TARGET_HZ / 1e9, color="tab:red", linewidth=0.8, linestyle="--",
                    label=f"target {vco.TARGET_HZ / 1e9:g} GHz")
        top.plot([vlock], [vco.TARGET_HZ / 1e9], marker="x", color="tab:red", markersize=9, markeredgewidth=2,
                 label=f"lock {vlock:.3f} V")
        top.set_title(f"{about['corner']}, vdd {vdd:g} V, tail code {about['tail_code']}", fontsize=9)
        top.legend(loc="upper left", fontsize=7)
        top.grid(alpha=0.3)

        # gain in the chosen band
        middle, secants = gain_points(table["vctrl_v"][inside], table["frequency_hz"][inside])
        bottom.plot(middle, secants / 1e6, marker="o", linestyle="none", color="black", markersize=4,
                    label="sweep, secant")
        span = np.linspace(vdd / 2 + min(vco.FIT_OFFSETS), vdd / 2 + max(vco.FIT_OFFSETS), 50)
        bottom.plot(span, np.polyval(np.polyder(polynomial), span) / 1e6, color="tab:blue", label="tuning fit")
        bottom.plot([vlock], [gain / 1e6], marker="x", color="tab:red", markersize=9, markeredgewidth=2,
                    label=f"{gain / 1e6:.1f} MHz/V at lock")
        bottom.set_xlabel("vctrl (V)")
        bottom.set_title(f"gain, band {chosen}", fontsize=9)
        bottom.legend(loc="best", fontsize=7)
        bottom.grid(alpha=0.3)

    axes[0, 0].set_ylabel("frequency (GHz)")
    axes[1, 0].set_ylabel("gain (MHz/V)")
    lines = ["Schematic simulation, tone runs of 12 ns at fixed vctrl, band codes 0 to 31, shaded outside "
             "the control window."]
    lines += [f"{about['corner']}: sweep {about['sweep']} from vco run {about['run']}, commit {about['commit']}"
              for about, _ in loaded]
    figure.tight_layout(rect=(0, 0.025 * len(lines), 1, 1))
    figure.text(0.01, 0.005, "\n".join(lines), **CAPTION)
    save(figure, out)


# -----------------------------------------------------------------------------
# Loop settling
# -----------------------------------------------------------------------------

BENCHES = {"loop": ("en_cp", "every analog block on transistors, the logic co-simulated"),
           "settle": ("v(en_cp)", "detector, pump, filter and logic on transistors, oscillator and dividers "
                                  "behavioural")}


def settling(run, corner="tt"):
    """The two series that agreement_pct compares: the phase error less the pump's static offset, and the model's
    response to the first error, both from release. The whole-loop run is taken where there is one."""
    for name, (column, about) in BENCHES.items():
        folders = [path for path in (Path(run) / "spec" / name).glob(corner) if (path / name / "waves.txt").is_file()]
        if folders:
            break
    else:
        raise SystemExit(f"{run}: no loop or settle waves at {corner}")
    folder = folders[0]
    printed = figures(folder)
    setting = run_corner(folder)
    table = waves(folder / name)
    release = loop.release_at(table, setting.vdd, column)
    settled = loop.analyse(table, setting.vdd, release)
    offset = 1e-12 * printed["offset_ps"]
    if "r1_ohm" in printed:
        fitted = bench.printed_model(printed)
    else:
        fitted = bench.fitted_loop(setting, 1e6 * printed["kvco_mhz_v"], vco.CONTROL_LOAD[setting.cap],
                                   1e-6 * printed["icp_ua"])
    times = settled.times - settled.times[0]
    measured = settled.errors - offset
    modelled = model.phase_step(fitted, measured[0], times)
    agreement = loop.agreement(fitted, settled, offset)
    return {"bench": name, "about": about, "folder": folder, "corner": setting.name, "times": times,
            "measured": measured, "modelled": modelled, "agreement": agreement, "printed": printed,
            "fitted": fitted}


def lock(out, run, corner="tt", commit="not recorded in the run folder"):
    found = settling(run, corner)
    printed = found["printed"]
    figure, axis = plt.subplots(figsize=(7.2, 4.0))
    axis.plot(1e6 * found["times"], 1e12 * found["measured"], marker=".", markersize=3, linewidth=0.8,
              color="black", label=f"{found['bench']} bench, less {printed['offset_ps']:.2f} ps static offset")
    axis.plot(1e6 * found["times"], 1e12 * found["modelled"], color="tab:blue", linewidth=1.4,
              label=f"model, {found['fitted'].kvco / 1e6:.1f} MHz/V, {1e6 * found['fitted'].icp:.1f} uA")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("time from release (us)")
    axis.set_ylabel("phase error, fb after ref (ps)")
    axis.set_title(f"Phase-step response at {found['corner']}: largest difference {found['agreement']:.1f} % of "
                   f"the first error, {printed['agreement_pct']:.1f} % as the bench printed it", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    lines = [f"Schematic simulation, {found['about']}.",
             f"Run {found['folder'].as_posix()}, corner {found['corner']}, commit {commit}."]
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.text(0.01, 0.005, "\n".join(lines), **CAPTION)
    save(figure, out)
    print(f"{found['bench']} at {found['corner']}: agreement {found['agreement']:.3f} %, "
          f"bench printed {printed['agreement_pct']:.3f} %")


# -----------------------------------------------------------------------------
# Phase noise and jitter budget
# -----------------------------------------------------------------------------

BUDGET_COLOURS = {"reference": "tab:gray", "pfd_pump": "tab:blue", "filter": "tab:green",
                  "oscillator": "tab:red", "dividers": "tab:purple"}


def phase_noise(out, runs):
    """Output phase noise by source at the first run's corner, with the jitter by source at every corner."""
    loaded = [budget.read_result(budget.result_file(run)) for run in runs]
    about, columns = loaded[0]
    figure, (axis, side) = plt.subplots(1, 2, figsize=(9.6, 4.6), gridspec_kw={"width_ratios": [2.4, 1]})

    offsets = columns["offset_hz"]
    for source, label in budget.SOURCES.items():
        axis.semilogx(offsets, columns[source], color=BUDGET_COLOURS[source], linewidth=1.3,
                      label=f"{label}, {float(about[f'{source}_ps']):.3f} ps")
    axis.semilogx(offsets, columns["total"], color="black", linewidth=2.0,
                  label=f"Total, {float(about['total_ps']):.3f} ps rms")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_ylim(max(-180, np.floor(min(columns[name].min() for name in budget.SOURCES) / 10) * 10),
                  np.ceil(columns["total"].max() / 10) * 10 + 5)
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at the 3.2 GHz output by source, {about['corner']}", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both")

    # jitter by source and corner
    corners = [entry["corner"] for entry, _ in loaded]
    short = {"reference": "Reference", "pfd_pump": "PFD and pump", "filter": "Filter R1, R3",
             "oscillator": "Oscillator", "dividers": "Dividers, buffers"}
    rows = [[short[source]] + [f"{float(entry[f'{source}_ps']):.3f}" for entry, _ in loaded]
            for source in budget.SOURCES]
    rows.append(["Total (rss)"] + [f"{float(entry['total_ps']):.3f}" for entry, _ in loaded])
    side.axis("off")
    width = 0.55 / len(corners)
    table = side.table(cellText=rows, colLabels=["ps rms"] + corners, loc="center", cellLoc="right",
                       colLoc="right", colWidths=[0.45] + [width] * len(corners))
    table.auto_set_font_size(False)
    table.set_fontsize(7.5)
    table.scale(1.0, 1.5)
    side.set_title("Jitter, 10 kHz to 50 MHz (limit 1.5 ps)", fontsize=9)

    lines = textwrap.wrap("Estimate from the loop model and device noise, since ngspice has no periodic noise "
                          "analysis: .noise of the pump at lock weighted by the reset overlap, device noise over "
                          "each detector, divider and buffer edge, 4kTR of R1 and R3, and the oscillator's estimate "
                          "from its impulse sensitivity. The reference is an assumed crystal, -150 dBc/Hz at 10 kHz "
                          "on a -160 dBc/Hz floor.", 165)
    lines += [f"{entry['corner']}: run {budget.relative(entry['run'])}, commit {entry['commit']}, schematic"
              for entry, _ in loaded]
    figure.tight_layout(rect=(0, 0.028 * len(lines), 1, 1))
    figure.text(0.01, 0.005, "\n".join(lines), **CAPTION)
    save(figure, out)


if __name__ == "__main__":
    # python3 -m alrix.plots tuning OUT.png SWEEP...
    # python3 -m alrix.plots lock OUT.png RUN [CORNER]
    # python3 -m alrix.plots phase_noise OUT.png BUDGET_RUN...
    if len(sys.argv) >= 4 and sys.argv[1] == "tuning":
        tuning(sys.argv[2], sys.argv[3:])
    elif len(sys.argv) in (4, 5) and sys.argv[1] == "lock":
        lock(*sys.argv[2:])
    elif len(sys.argv) >= 4 and sys.argv[1] == "phase_noise":
        phase_noise(sys.argv[2], sys.argv[3:])
    else:
        raise SystemExit("usage: python3 -m alrix.plots tuning OUT.png SWEEP... | lock OUT.png RUN [CORNER] | "
                         "phase_noise OUT.png BUDGET_RUN...")
