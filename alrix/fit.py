# =============================================================================
# fit.py                   Model bench: loop parameters from the cells
# =============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import logic, loop, measure, model, pump, vco
from .spice import ROOT, SimulationError, element, figures, run, spice_number, subcircuit, subcircuits, waves

# filter .ac
FILTER_START      = 1e4       # Hz
FILTER_STOP       = 50e6      # Hz
FILTER_POINTS     = 20        # a decade
FILTER_LIMIT      = 0.02      # worst magnitude error of the fitted filter
BIAS_RESISTOR     = 1e9       # ohm, DC path from the lock voltage to cp_out

# control-input load in the running oscillator
LOAD_SOURCE       = 200.0     # ohm, source resistance into vctrl
LOAD_STEP         = 0.03      # V, either side of the lock voltage
LOAD_SWITCH       = 20e-9     # the tank has settled from its start by then
LOAD_HOLD         = 9e-9      # eight time constants of the source resistance and the load
LOAD_READ         = 2.5e-9

# lock window, searched on the grid of a bisection between the ends of its own rows
WINDOW_LOW        = 25e-12
WINDOW_HIGH       = 85e-12
WINDOW_STEPS      = 4

# Last errors inside the window that the bisection found at each corner, used only as the search's first trials
FIRST_WINDOW = {"tt": {"lead": 58.75e-12, "lag": 51.25e-12},
                "ss": {"lead": 66.25e-12, "lag": 58.75e-12},
                "ff": {"lead": 51.25e-12, "lag": 43.75e-12}}

# area
LAYOUT_FACTOR     = 2.0       # drawn devices to layout: spacing, guard rings and wiring
COIL_SIDE         = 300e-6    # m, a 200 um coil with 50 um kept clear on every side (assumed)
LOGIC_UTILISATION = 0.7       # standard-cell area over placed area
DIFFUSION         = 0.3e-6    # m, diffusion length each side of a gate without ad and as
MOS_MODELS        = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS   = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS  = ("cap_cmim",)
LIBERTY           = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def report(**values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Loop filter: .ac of the cell and a fit to the model's topology
# -----------------------------------------------------------------------------

@dataclass
class FilterFit:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    error: float              # worst relative magnitude error, either impedance


def filter_deck(vdd, ports, level, load):
    """loop_filter alone, preset off, an AC current into cp_out and the control-input load at vctrl. A 1 Gohm path
    from the lock voltage sets the operating point and costs under 0.01 % at 10 kHz."""
    nets = {"vdd": "vdd", "vss": "0", "cp_out": "cp_out", "vctrl": "vctrl"}
    unknown = [port for port in ports if port not in nets and not port.startswith("preset")]
    if unknown:
        raise SimulationError(f"loop_filter has ports the bench does not know: {', '.join(unknown)}")
    pins = " ".join(nets.get(port, "0") for port in ports)
    return f"""
Vdd    vdd   0 {vdd:g}
Vlock  lock  0 {level:.6g}
Rlock  lock  cp_out {BIAS_RESISTOR:g}
Iac    0     cp_out dc 0 ac 1
xlf    {pins} loop_filter
Cload  vctrl 0 {load:.6g}

.control
set wr_singlescale
set wr_vecnames
ac dec {FILTER_POINTS} {FILTER_START:g} {FILTER_STOP:g}
let zin_re = real(v(cp_out))
let zin_im = imag(v(cp_out))
let zout_re = real(v(vctrl))
let zout_im = imag(v(vctrl))
wrdata filter.txt zin_re zin_im zout_re zout_im
.endc
"""


def read_filter(path):
    """Frequencies and the two impedances from the .ac run's table."""
    table = measure.read_wrdata(path)
    missing = [name for name in ("frequency", "zin_re", "zin_im", "zout_re", "zout_im") if name not in table]
    if missing:
        raise measure.MeasureError(f"{path} holds no {', '.join(missing)}")
    return (table["frequency"], table["zin_re"] + 1j * table["zin_im"],
            table["zout_re"] + 1j * table["zout_im"])


def _filter_loop(values):
    r1, c1, c2, r3, c3 = values
    return model.Loop(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3)


def fit_filter(frequencies, z_in, z_out, guess):
    """R1, C1, C2, R3 and C3 from the impedance at cp_out and the transimpedance to vctrl, by least squares on the
    log of both. The transimpedance alone fixes only four of the five values, so both are fitted.

    guess holds (r1, c1, c2, r3, c3). The worst error is taken on magnitude over every frequency given."""
    frequencies = np.asarray(frequencies, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    z_out = np.asarray(z_out, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 8 or not (z_in.shape == z_out.shape == frequencies.shape):
        raise measure.MeasureError(f"{frequencies.size} frequencies against {z_in.size} and {z_out.size} impedances")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_out))):
        raise measure.MeasureError("the filter response holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("frequencies must be positive and rising")
    if np.any(z_in == 0) or np.any(z_out == 0):
        raise measure.MeasureError("the filter response holds a zero impedance")
    guess = np.asarray(guess, dtype=float)
    if guess.shape != (5,) or not np.all(np.isfinite(guess)) or np.any(guess <= 0):
        raise measure.MeasureError(f"no fit from the guess {guess!r}")

    def residuals(logs):
        fitted_in, fitted_out = model.filter_impedances(_filter_loop(np.exp(logs)), frequencies)
        both = np.concatenate([np.log(fitted_in / z_in), np.log(fitted_out / z_out)])
        return np.concatenate([both.real, both.imag])

    # Starts with R1 and C1 a factor of three either way guard against a local minimum after a gross slip.
    best = None
    for scale in (1.0, 1 / 3, 3.0):
        start = np.log(guess * np.array([scale, 1 / scale, 1.0, 1.0, 1.0]))
        result = optimize.least_squares(residuals, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    values = np.exp(best.x)
    fitted_in, fitted_out = model.filter_impedances(_filter_loop(values), frequencies)
    error = max(float(np.max(np.abs(np.abs(fitted_in) / np.abs(z_in) - 1))),
                float(np.max(np.abs(np.abs(fitted_out) / np.abs(z_out) - 1))))
    return FilterFit(*values, error)


def filter_fit(corner, level, load, guess):
    name = "filter_ac"
    ports = subcircuit(corner.netlist.read_text(), "loop_filter").ports
    _, folder = run(corner, name, filter_deck(corner.vdd, ports, level, load))
    try:
        return fit_filter(*read_filter(folder / "filter.txt"), guess)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


# -----------------------------------------------------------------------------
# Control-input load and the whole chain's gain in the running oscillator
# -----------------------------------------------------------------------------

def step_load(t, source, node, resistance, switch, read, end):
    """Capacitance at a node driven through `resistance`, from the charge that flows between a step of the source
    at `switch` and `end`, and the node's mean level over `read` before the step and before `end`.

    The current before the step is taken as leakage and taken off, and the node must have settled by `end`."""
    t = np.asarray(t, dtype=float)
    source = np.asarray(source, dtype=float)
    node = np.asarray(node, dtype=float)
    if t.ndim != 1 or t.size < 8 or source.shape != t.shape or node.shape != t.shape:
        raise measure.MeasureError("time, source and node must be traces of one shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(source)) and np.all(np.isfinite(node))):
        raise measure.MeasureError("a trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time does not increase")
    if not (resistance > 0 and read > 0 and t[0] <= switch - read and switch + read <= end <= t[-1]):
        raise measure.MeasureError(f"no step at {switch:.4g} s with {read:.4g} s either side in the trace")

    def mean(values, inside):
        return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    current = (source - node) / resistance
    before = (t >= switch - read) & (t <= switch)
    after = (t >= end - read) & (t <= end)
    leakage = mean(current, before)
    moving = (t >= switch) & (t <= end)
    charge = float(np.trapezoid(current[moving] - leakage, t[moving]))
    first, last = mean(node, before), mean(node, after)
    if abs(last - first) <= 0:
        raise measure.MeasureError("the node did not move")
    capacitance = charge / (last - first)
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise measure.MeasureError(f"no capacitance from {charge:.4g} C over {last - first:.4g} V")
    return capacitance, first, last


def load_deck(corner, band, amp, level):
    """The oscillator deck with its real loads, vctrl driven through LOAD_SOURCE and stepped down by 2 * LOAD_STEP
    across `level`."""
    low, high = level - LOAD_STEP, level + LOAD_STEP
    stop = LOAD_SWITCH + LOAD_HOLD
    pwl = f"pwl(0 {high:.6g} {LOAD_SWITCH:.6g} {high:.6g} {LOAD_SWITCH + 100e-12:.6g} {low:.6g})"
    return vco.tank_deck(corner, band, amp, pwl, stop, LOAD_HOLD + LOAD_READ + 0.5e-9, resistance=LOAD_SOURCE,
                         probes=("v(vctrl)", "v(vsrc)"))


@dataclass
class ControlLoad:
    capacitance: float        # F
    gain: float               # Hz/V, whole chain across the step
    frequency: float          # Hz, whole chain at the mean of both levels


def control_load(corner, band, amp, level):
    """Load and gain from one step down. The step waits 20 ns for the tank to settle from its start, because at a
    fixed control voltage its frequency still moved by up to 2 MHz between 10 and 28 ns."""
    name = "control_load"
    _, folder = run(corner, name, load_deck(corner, band, amp, level))
    table = waves(folder)
    t = table["time"]
    stop = LOAD_SWITCH + LOAD_HOLD
    try:
        capacitance, high, low = step_load(t, table["v(vsrc)"], table["v(vctrl)"], LOAD_SOURCE, LOAD_SWITCH,
                                           LOAD_READ, stop)
        tones = []
        for end in (LOAD_SWITCH, stop):
            inside = (t >= end - LOAD_READ) & (t <= end)
            tones.append(measure.frequency(t[inside], table["vdiff"][inside], 0.0))
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    print(f"{name}: {1e12 * capacitance:.3f} pF, {tones[0] / 1e9:.5f} and {tones[1] / 1e9:.5f} GHz at {high:.4f} "
          f"and {low:.4f} V")
    return ControlLoad(capacitance, (tones[0] - tones[1]) / (high - low), 0.5 * (tones[0] + tones[1]))


# -----------------------------------------------------------------------------
# Band table: the tank's own law through a few measured bands
# -----------------------------------------------------------------------------

def tank_law(codes, frequencies):
    """(a, b) of 1 / f^2 = a + b * code, the tank f = 1 / (2 pi sqrt(L (C0 + code dC))), by least squares."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or np.unique(codes).size < 3:
        raise measure.MeasureError(f"a tank law needs three bands or more, not {codes.size}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise measure.MeasureError("band frequencies must be finite and positive")
    b, a = np.polyfit(codes, frequencies ** -2.0, 1)
    if not (b > 0 and a + b * codes.min() > 0):
        raise measure.MeasureError("the bands do not slow as the code rises")
    return float(a), float(b)


def tank_frequencies(law, codes):
    a, b = law
    return 1.0 / np.sqrt(a + b * np.asarray(codes, dtype=float))


def measured_bands(chosen):
    """The chosen band and its neighbours, three adjacent codes at either end of the range.

    The plant's band search decides the far bands by a wide margin, so their extrapolation by the tank law leaves
    the lock time as it is, while the neighbours set the search's last choice."""
    first = min(max(chosen - 1, 0), vco.CODES - 3)
    return [first, first + 1, first + 2]


def band_table(ends, offset):
    """Whole-chain frequencies of every band at both window ends, with the whole chain's offset added to each. The
    measured bands keep their own frequencies and the tank law gives the rest. Returns (low, high, worst error of
    the law at the measured bands)."""
    codes = sorted(ends)
    tables, worst = [], 0.0
    for side in (0, 1):
        measured = np.array([ends[code][side] for code in codes])
        law = tank_law(codes, measured)
        worst = max(worst, float(np.max(np.abs(tank_frequencies(law, codes) - measured))))
        table = tank_frequencies(law, range(vco.CODES))
        table[codes] = measured
        tables.append(table + offset)
    return tables[0], tables[1], worst


def shape(points, frequencies, low, high, degree=3):
    """Cubic of frequency against vctrl, normalised to 0 at `low` and 1 at `high`, highest power first."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.ndim != 1 or points.shape != frequencies.shape or np.unique(points).size <= degree:
        raise measure.MeasureError(f"a cubic needs {degree + 1} distinct levels, not {np.unique(points).size}")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("levels and frequencies must be finite")
    polynomial = np.polyfit(points, frequencies, degree)
    bottom, top = np.polyval(polynomial, low), np.polyval(polynomial, high)
    if not top > bottom:
        raise measure.MeasureError("the frequency does not rise across the control window")
    normalised = polynomial.copy()
    normalised[-1] -= bottom
    return normalised / (top - bottom)


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

def drawn_area(texts, top, cell_areas, coil="coil"):
    """Drawn area (m2) under `top`: cap_cmim and resistors by w * l, transistors by gate and diffusion, kit cells
    by `cell_areas` (m2 each), and the number of coils. Plain R, C and L are wire loads or the coil's model."""
    cells = subcircuits(*texts)
    cell_areas = {name.lower(): area for name, area in cell_areas.items()}
    if top.lower() not in cells:
        raise measure.MeasureError(f"no subcircuit {top}")
    totals = {"devices": 0.0, "cells": 0.0, "coils": 0}

    def walk(name, count, depth):
        if depth > 20:
            raise measure.MeasureError(f"{name} nests too deep")
        for line in cells[name].lines:
            if line[0] != "x":
                continue
            instance = element(line)
            values = instance.parameters
            many = count * spice_number(values.get("m", "1"))
            if instance.model in cell_areas:
                totals["cells"] += many * cell_areas[instance.model]
            elif instance.model == coil:
                totals["coils"] += many
            elif instance.model in cells:
                walk(instance.model, many, depth + 1)
            elif instance.model in MOS_MODELS:
                width, length = spice_number(values["w"]), spice_number(values["l"])
                if "ad" in values and "as" in values:
                    diffusion = spice_number(values["ad"]) + spice_number(values["as"])
                else:
                    diffusion = 2 * width * DIFFUSION
                totals["devices"] += many * (width * length + diffusion)
            elif instance.model in RESISTOR_MODELS or instance.model in CAPACITOR_MODELS:
                totals["devices"] += many * spice_number(values["w"]) * spice_number(values["l"])
            else:
                raise measure.MeasureError(f"no drawn area for {instance.model} in {name}")

    try:
        walk(top.lower(), 1.0, 0)
    except KeyError as error:
        raise measure.MeasureError(f"a device has no {error.args[0]}") from None
    return totals


def liberty_areas(text):
    """Area (m2) of every cell in a Liberty text."""
    areas = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        area = re.search(r"\barea\s*:\s*([\d.eE+-]+)\s*;", text[match.end(): match.end() + 2000])
        if area:
            areas[match.group(1)] = float(area.group(1)) * 1e-12
    if not areas:
        raise measure.MeasureError("the Liberty text holds no cell area")
    return areas


def logic_area(liberty, folder):
    """alrix_ctrl mapped by Yosys onto the kit's cells at typical: its cell area (m2)."""
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    stat = Path(folder) / "logic_area.txt"
    script = (f"read_slang --top alrix_ctrl {sources}; synth -top alrix_ctrl; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; tee -q -o {stat} stat -liberty {liberty}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    match = re.search(r"Chip area for module '\\?alrix_ctrl':\s*([\d.]+)", stat.read_text() if stat.is_file() else "")
    if done.returncode != 0 or not match:
        raise SimulationError(f"yosys gave no cell area for alrix_ctrl: {done.stderr.strip()[:300]}")
    return float(match.group(1)) * 1e-12


def area(corner):
    """Estimated area (mm2) of the whole PLL and its parts."""
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise SimulationError(f"{liberty} is missing")
    texts = [corner.netlist.read_text()] + [(ROOT / "spice" / name).read_text()
                                            for name in ("coil.spice", "vco.spice", "pll.spice")]
    try:
        totals = drawn_area(texts, "pll_core", liberty_areas(liberty.read_text()))
    except measure.MeasureError as error:
        raise SimulationError(f"area: {error}") from None
    logic = logic_area(liberty, corner.folder)
    parts = {"area_devices_mm2": LAYOUT_FACTOR * totals["devices"],
             "area_coil_mm2": totals["coils"] * COIL_SIDE ** 2,
             "area_cells_mm2": (totals["cells"] + logic) / LOGIC_UTILISATION}
    parts = {name: value * 1e6 for name, value in parts.items()}
    return sum(parts.values()), parts


# -----------------------------------------------------------------------------
# Lock window and pump
# -----------------------------------------------------------------------------

def window_deck(vdd, errors):
    """The detector and the lock window with fb errors[k] behind ref in reference cycle k. Each cycle's pulse widths
    and its late level, sampled at the ref falling edge, are printed with the cycle's number."""
    points = ["0 0"]
    for index, error in enumerate(errors):
        rise = 1e-9 + index * loop.PERIOD + error
        points += [f"{rise:.9g} 0", f"{rise + 100e-12:.9g} {vdd:g}", f"{rise + 5e-9:.9g} {vdd:g}",
                   f"{rise + 5.1e-9:.9g} 0"]
    lines = []
    for index in range(len(errors)):
        start = index * loop.PERIOD
        inside = f"from={(start + 0.5e-9) * 1e9:g}n to={(start + 6e-9) * 1e9:g}n"
        lines += [f"meas tran level{index} avg v(late) from={(start + 6.6e-9) * 1e9:g}n to={(start + 7e-9) * 1e9:g}n",
                  *(f"meas tran {pin}_{edge}{index} when v({pin})={vdd / 2:g} {edge}=1 {inside}"
                    for pin in ("win_up", "win_dn") for edge in ("rise", "fall")),
                  f"let late_level{index} = level{index} / {vdd:g}",
                  f"let width_ps{index} = 1e12 * ((win_up_fall{index} - win_up_rise{index})"
                  f" - (win_dn_fall{index} - win_dn_rise{index}))",
                  f"print late_level{index} width_ps{index}"]
    measures = "\n".join(lines)
    return f"""
Vdd    vdd    0 {vdd:g}
Vref   refsrc 0 pulse(0 {vdd:g} 1n 100p 100p 4.9n 10n)
Vfb    fbsrc  0 pwl({" ".join(points)})
Rref   refsrc ref_in 50
Rfb    fbsrc  fb_in  50
xbref  ref ref_in vdd 0 sg13g2_buf_1
xbfb   fb  fb_in  vdd 0 sg13g2_buf_1
xmatch fb_load fb vdd 0 sg13g2_inv_1
xpfd   vdd 0 ref fb up upb dn dnb vdd win_up win_dn pfd
xwin   vdd 0 win_up win_dn ref late lock_window
Cup    up   0 10f
Cupb   upb  0 10f
Cdn    dn   0 10f
Cdnb   dnb  0 10f
xlate  late_in late vdd 0 sg13g2_buf_1

.options method=trap
.control
tran 5p {(len(errors) - 1) * loop.PERIOD * 1e9 + 7:g}n
{measures}
.endc
"""


def bisect_window(probe, low=WINDOW_LOW, high=WINDOW_HIGH, steps=WINDOW_STEPS, sides=("lead", "lag"), first=None):
    """The width difference at which late sets on each side, on the grid that `steps` halvings of the error between
    `low` and `high` leave. The ends of the grid are never tried.

    probe(errors) takes an error magnitude for every side and gives (late, width difference) for each. A side's
    result is the mean of the width differences of its last error inside and the next grid error, outside, so both
    must have been seen. Without `first` the search bisects. With a first error for every side, each side tries it
    and its neighbour towards the edge, and widens as vco.trip_search does only when the two do not bracket it. A
    side that is done repeats its last error until the other is done."""
    count = 2 ** steps
    spacing = (high - low) / count
    clear = dict.fromkeys(sides, 0)
    tripped = dict.fromkeys(sides, count)
    widths = {side: {} for side in sides}
    step = dict.fromkeys(sides, 1)
    if first is None:
        trial = dict.fromkeys(sides, count // 2)
    else:
        trial = {side: min(max(round((first[side] - low) / spacing), 1), count - 1) for side in sides}
    errors = {}
    while True:
        active = [side for side in sides if tripped[side] - clear[side] > 1]
        if not active:
            break
        errors.update({side: low + trial[side] * spacing for side in active})
        seen = probe(dict(errors))
        for side in active:
            late, width = seen[side]
            if not np.isfinite(width):
                raise measure.MeasureError(f"no width difference at {errors[side] * 1e12:.1f} ps on the {side} side")
            widths[side][trial[side]] = abs(width)
            if late:
                tripped[side] = trial[side]
                trial[side] -= step[side]
            else:
                clear[side] = trial[side]
                trial[side] += step[side]
            if first is None or (clear[side] in widths[side] and tripped[side] in widths[side]):
                trial[side] = (clear[side] + tripped[side]) // 2
            else:
                step[side] *= 2
            trial[side] = min(max(trial[side], clear[side] + 1), tripped[side] - 1)
    missing = [side for side in sides if clear[side] not in widths[side] or tripped[side] not in widths[side]]
    if missing:
        raise measure.MeasureError(f"the lock window on the {' and '.join(missing)} side lies outside "
                                   f"{low * 1e12:.0f} to {high * 1e12:.0f} ps")
    return {side: 0.5 * (widths[side][clear[side]] + widths[side][tripped[side]]) for side in sides}


def lock_window(corner):
    """Both sides of the lock window (s), fb leading and lagging. Each run holds a lagging cycle and then a leading
    one, so both sides are searched together, from the corner's first errors where there are any."""
    runs = []

    def probe(errors):
        name = f"window{len(runs)}"
        runs.append(name)
        printed, _ = run(corner, name, window_deck(corner.vdd, [errors["lag"], -errors["lead"]]))
        missing = [key for key in ("late_level0", "width_ps0", "late_level1", "width_ps1") if key not in printed]
        if missing:
            raise SimulationError(f"{name} printed no {', '.join(missing)}")
        return {"lag": (printed["late_level0"] > 0.5, 1e-12 * printed["width_ps0"]),
                "lead": (printed["late_level1"] > 0.5, 1e-12 * printed["width_ps1"])}

    try:
        found = bisect_window(probe, first=FIRST_WINDOW.get(corner.name))
    except measure.MeasureError as error:
        raise SimulationError(f"lock window: {error}") from None
    return found["lead"], found["lag"]


def codes_deck(vdd, level):
    """pump.current_deck at every pump code in turn, in one session, with the code bits altered between codes."""
    lines = [f"alter Vout dc={level:.6g}"]
    for code in range(model.PUMP_CODES):
        lines += [f"alter Vp{bit} dc={vdd * value:g}" for bit, value in zip((2, 1, 0), vco.bits(code, 3))]
        lines += [f"alter Vup dc={vdd:g}", "alter Vupb dc=0", "alter Vdn dc=0", f"alter Vdnb dc={vdd:g}",
                  "op", f"let iup{code} = i(Vout)", f"print iup{code}",
                  "alter Vup dc=0", f"alter Vupb dc={vdd:g}", f"alter Vdn dc={vdd:g}", "alter Vdnb dc=0",
                  "op", f"let idn{code} = -i(Vout)", f"print idn{code}"]
    control = "\n".join(lines)
    return f"""
{pump._pump(vdd, 0)}
Vout pump_out 0 {vdd / 2:g}
Vup  up   0 0
Vupb upb  0 {vdd:g}
Vdn  dn   0 0
Vdnb dnb  0 {vdd:g}

.control
{control}
.endc
"""


def pump_codes(corner, level):
    """(up, dn) of every pump code into a node at `level`, from one run."""
    name = "icp_codes"
    printed, _ = run(corner, name, codes_deck(corner.vdd, level))
    names = [f"{side}{code}" for code in range(model.PUMP_CODES) for side in ("iup", "idn")]
    missing = [key for key in names if key not in printed]
    if missing:
        raise SimulationError(f"{name} printed no {', '.join(missing)}")
    return [(printed[f"iup{code}"], printed[f"idn{code}"]) for code in range(model.PUMP_CODES)]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def chain_lock(tuning, vdd):
    """Lock voltage of the whole chain: the oscillator bench's fit, moved by the offset between the whole chain and
    that fit at the vdd/2 preset."""
    offset = tuning.preset_hz - float(np.polyval(tuning.polynomial, vdd / 2))
    level = vco.lock_root(tuning.polynomial, vdd, vco.TARGET_HZ - offset)
    if level is None:
        raise SimulationError(f"the whole chain does not reach {vco.TARGET_HZ / 1e9:g} GHz in band {tuning.band}")
    return level, offset


def measured_loop(corner, tuning, code, level, current=None):
    """The phase-domain loop measured on this corner's cells at `level`: the pump current at `code`, the filter by
    .ac on loop_filter, and the control-input load and the whole chain's gain from one step in the running
    oscillator. Returns the loop, the control-load run and the filter fit.

    `current` gives (up, dn) at `code` from an earlier run, in place of a run of its own."""
    load = control_load(corner, tuning.band, tuning.amp, level)
    fitted = filter_fit(corner, level, load.capacitance, (model.R1, model.C1, model.C2, model.R3, load.capacitance))
    print(f"filter fit: worst magnitude error {100 * fitted.error:.2f} % from {FILTER_START / 1e3:g} kHz to "
          f"{FILTER_STOP / 1e6:g} MHz")
    if fitted.error > FILTER_LIMIT:
        raise SimulationError(f"the filter fit is {100 * fitted.error:.2f} % off, over {100 * FILTER_LIMIT:g} %")
    up, down = pump.pump_current(corner, code, level) if current is None else current
    measured = model.Loop(icp=0.5 * (up + down), kvco=load.gain, r1=fitted.r1, c1=fitted.c1, c2=fitted.c2,
                          r3=fitted.r3, c3=fitted.c3)
    return measured, load, fitted


def bench_model(corner):
    start_cpu = pump.cpu_seconds()
    vdd = corner.vdd
    low_end, high_end = vco.WINDOW_MARGIN, vdd - vco.WINDOW_MARGIN
    tuning = vco.prepare(corner)
    level, offset = chain_lock(tuning, vdd)
    code = model.pump_code(tuning.secant, model.LOOP_GAIN)

    # Loop on the cells
    currents = pump_codes(corner, level)
    loop_model, load, fitted = measured_loop(corner, tuning, code, level, currents[code])
    bandwidth, peaking = model.bandwidth_peaking(loop_model)
    crossover, margin = model.crossover_margin(loop_model)

    # Plant of the start-up. The static offset is pump.static_offset's, with the current from the code run in
    # place of a run of its own.
    fb_delay = pump.align(corner, code)
    charge, skew, _ = pump.level_run(corner, "pump_offset", code, fb_delay, level)
    static = -pump.offset_time(charge, loop_model.icp, skew)
    lead, lag = lock_window(corner)
    window = min(lead, lag)

    # Only the band ends' frequencies are used, so every band takes the oscillator bench's short run.
    codes = measured_bands(tuning.band)
    ends = {band: [tone.frequency for tone in vco.band_ends(corner, band, tuning.amp, vco.SHORT_SWITCH,
                                                            vco.SHORT_STOP, vco.SHORT_WINDOW)]
            for band in codes}

    # Band table and shape
    band_low, band_high, band_error = band_table(ends, offset)
    for band in codes:
        print(f"band {band:2d}: {ends[band][0] / 1e9:.5f} and {ends[band][1] / 1e9:.5f} GHz at the window ends "
              "on the oscillator bench")
    print(f"band table: the tank law through bands {', '.join(map(str, codes))}, the other bands fitted; the whole "
          f"chain's offset of {offset / 1e6:+.2f} MHz at band {tuning.band} is applied to every band")
    points = [vdd / 2 + step for step in vco.FIT_OFFSETS]
    cubic = shape([low_end, *points, high_end],
                  [ends[tuning.band][0], *np.polyval(tuning.polynomial, points), ends[tuning.band][1]],
                  low_end, high_end)
    plant_hz = band_low[tuning.band] + (band_high[tuning.band] - band_low[tuning.band]) * np.polyval(cubic, level)
    for index, (up, down) in enumerate(currents):
        print(f"pump code {index}: up {1e6 * up:.2f} uA, dn {1e6 * down:.2f} uA at {level:.4f} V")

    print("model: loop parameters measured on the cells")
    report(band_code=tuning.band, tail_code=tuning.amp, pump_code=code, vdd_v=vdd, vlock_v=level,
           vlock_bench_v=tuning.vlock, chain_offset_mhz=offset / 1e6,
           chain_error_mhz=(load.frequency - vco.TARGET_HZ) / 1e6, plant_error_mhz=(plant_hz - vco.TARGET_HZ) / 1e6,
           band_fit_error_mhz=band_error / 1e6, icp_ua=1e6 * loop_model.icp, kvco_mhz_v=load.gain / 1e6,
           kvco_bench_mhz_v=tuning.gain / 1e6, control_load_pf=1e12 * load.capacitance,
           r1_ohm=fitted.r1, c1_pf=1e12 * fitted.c1, c2_pf=1e12 * fitted.c2, r3_ohm=fitted.r3,
           c3_pf=1e12 * fitted.c3, filter_fit_error_pct=100 * fitted.error, window_lead_ps=1e12 * lead,
           window_lag_ps=1e12 * lag, window_ps=1e12 * window, offset_ps=1e12 * static)
    print("model: figures of the linear phase-domain loop")
    report(bandwidth_mhz=bandwidth / 1e6, peaking_db=peaking, crossover_mhz=crossover / 1e6,
           phase_margin_deg=margin)

    # Start-up around the model
    plant = corner.folder / "plant.txt"
    try:
        logic.write_plant(plant, vdd=vdd, fref=pump.FREF, divide=loop.DIVIDE, band_low=list(band_low),
                          band_high=list(band_high), shape=list(cubic), amp_trip=tuning.amp + 1,
                          icp=[0.5 * (up + down) for up, down in currents], r1=fitted.r1, c1=fitted.c1,
                          c2=fitted.c2, r3=fitted.r3, c3=fitted.c3, window=window, offset=static)
        result = logic.run(plant, corner.folder / "logic")
    except (SimulationError, ValueError) as error:
        raise SimulationError(f"logic bench on the plant: {error}") from None
    report(lock_time_us=result["lock_time_us"], logic_failures=result["failures"])

    # Area estimate
    total, parts = area(corner)
    print(f"area: drawn devices times {LAYOUT_FACTOR:g}, a {COIL_SIDE * 1e6:.0f} um square for the coil (assumed), "
          f"kit cells and alrix_ctrl's cells at {100 * LOGIC_UTILISATION:.0f} % utilisation")
    report(area_mm2=total, **parts)
    report(cpu_s=pump.cpu_seconds() - start_cpu)


# -----------------------------------------------------------------------------
# Model against the settling run (make model)
# -----------------------------------------------------------------------------

def figures_of(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return figures(path.read_text())


def fitted_from(printed):
    names = ("icp_ua", "kvco_mhz_v", "r1_ohm", "c1_pf", "c2_pf", "r3_ohm", "c3_pf", "vdd_v")
    missing = [name for name in names if name not in printed]
    if missing:
        raise SimulationError(f"the model run printed no {', '.join(missing)}")
    return model.Loop(icp=1e-6 * printed["icp_ua"], kvco=1e6 * printed["kvco_mhz_v"], r1=printed["r1_ohm"],
                      c1=1e-12 * printed["c1_pf"], c2=1e-12 * printed["c2_pf"], r3=printed["r3_ohm"],
                      c3=1e-12 * printed["c3_pf"])


def compare(folder, corner):
    """The fitted model's phase-step response against the phase error of the latest settling run at `corner`."""
    printed = figures_of(Path(folder) / "spec" / "model" / corner / "command.log")
    fitted = fitted_from(printed)
    runs = sorted((ROOT / "build" / "signoff").glob(f"*/spec/settle/{corner}/settle/waves.txt"),
                  key=lambda path: path.stat().st_mtime)
    if not runs:
        raise SimulationError(f"no settling run at {corner} under build/signoff to compare with: "
                              f"make settle CORNER={corner} first")
    settle = runs[-1].parent
    log = settle.parent / "command.log"
    offset = figures_of(log).get("offset_ps")
    if offset is None:
        raise SimulationError(f"{log} gives no offset_ps")
    table = waves(settle)
    vdd = printed["vdd_v"]
    settled = loop.analyse(table, vdd, loop.release_at(table, vdd))
    agreement = model.agreement(fitted, settled.times, settled.errors, 1e-12 * offset)
    print(f"model against {settle.relative_to(ROOT)}: step {1e12 * settled.step:.1f} ps, offset {offset:.2f} ps")
    report(agreement_pct=agreement)


def main(argv):
    if len(argv) != 4 or argv[1] != "compare":
        print("usage: python3 -m alrix.fit compare FOLDER CORNER", file=sys.stderr)
        return 2
    try:
        compare(argv[2], argv[3])
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
