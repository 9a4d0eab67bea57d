# =============================================================================
# budget.py                Jitter budget from device noise and the loop
# =============================================================================

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import fit, measure, model, pn, pump, vco
from . import loop as loopdecks
from .spice import ROOT, SimulationError, element, run, subcircuits, waves
from .sweep import commit, read_sweep

OFFSET_LOW      = 10e3        # Hz, integration band of the jitter row
OFFSET_HIGH     = 50e6
PER_DECADE      = 40
BOLTZMANN       = 1.380649e-23

# Reference crystal oscillator, an assumption of the datasheet
CRYSTAL_10K     = -150.0      # dBc/Hz at 10 kHz, falling at 20 dB a decade
CRYSTAL_FLOOR   = -160.0      # dBc/Hz

NOISE_SWEEP     = "dec 10 1k 1e12"
ADMITTANCE_AT   = 1e9         # Hz, where a node's capacitance is read
OVERLAP_STOP    = 18e-9
OVERLAP_WINDOW  = (7e-9, 17e-9)   # one whole reference cycle, its edge at 12 ns
# The reference runs at a fixed phase to fb here. At tt its edge at 12.2 ns came 78 ps after the detector left the
# reset of the fb edge at 11.2 ns, too soon for the up flip-flop, so the up edges that the search reads are those
# of the next ref edge at 22.2 ns and must end inside the record.
EDGE_STOP       = 24e-9       # a reference cycle after EDGE_RECORD, and the 1 ns that the edge search leaves
EDGE_RECORD     = 10e-9       # the tank and the dividers have settled by then
EDGE_STEP       = 4e-12

SOURCES = {"reference":  "Reference (crystal, assumed)",
           "pfd_pump":   "PFD and pump",
           "filter":     "Loop filter resistors",
           "oscillator": "Oscillator",
           "dividers":   "Dividers and buffers"}


@dataclass
class Budget:
    total: float                                  # ps rms, 10 kHz to 50 MHz, root sum square
    by_source: dict                               # ps rms
    offsets: np.ndarray                           # Hz
    psd: dict                                     # dBc/Hz at the 3.2 GHz output, by source and total
    parts: dict = field(default_factory=dict)     # ps rms of the parts of each source
    figures: dict = field(default_factory=dict)   # measured inputs of the budget


@dataclass
class Noise:
    """Input spectra at the budget's offsets, all one-sided."""
    pump: np.ndarray              # A^2/Hz, pump current into the filter, averaged over the reference cycle
    detector: np.ndarray          # s^2/Hz, PFD edges that set the pump's switching
    feedback: np.ndarray          # s^2/Hz, reference buffer and feedback divider edges
    output: np.ndarray            # s^2/Hz, output buffer edges, outside the loop
    oscillator: np.ndarray        # rad^2/Hz, free-running oscillator
    temperature: float            # degrees C


# =============================================================================
# Arithmetic
# =============================================================================

def offsets():
    decades = np.log10(OFFSET_HIGH / OFFSET_LOW)
    return np.logspace(np.log10(OFFSET_LOW), np.log10(OFFSET_HIGH), int(np.ceil(decades * PER_DECADE)) + 1)


def _spectrum(frequencies, values, name):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size < 2:
        raise measure.MeasureError(f"{name}: frequencies and values differ in shape or are too few")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise measure.MeasureError(f"{name}: a value is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise measure.MeasureError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise measure.MeasureError(f"{name}: a spectral density is negative")
    return frequencies, values


def jitter_rms(frequencies, single_sideband, carrier):
    """Jitter (s rms) of a carrier from L(f) (linear, 1/Hz) over the offsets given.

    sigma_t = sqrt(2 * integral of L(f) df) / (2 pi f0)"""
    frequencies, single_sideband = _spectrum(frequencies, single_sideband, "phase noise")
    if not (np.isfinite(carrier) and carrier > 0):
        raise measure.MeasureError(f"carrier must be finite and positive, not {carrier!r}")
    return float(np.sqrt(2 * np.trapezoid(single_sideband, frequencies)) / (2 * np.pi * carrier))


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise measure.MeasureError(f"no root sum square of {values!r}")
    return float(np.sqrt(np.sum(values ** 2)))


def crystal(frequencies):
    """L(f) of the assumed reference, linear: -150 dBc/Hz at 10 kHz onto a -160 dBc/Hz floor."""
    floor = 10 ** (CRYSTAL_FLOOR / 10)
    return (10 ** (CRYSTAL_10K / 10) - floor) * (10e3 / np.asarray(frequencies, dtype=float)) ** 2 + floor


def transfers(loop, frequencies):
    """Closed-loop T = G/(1+G) and error 1/(1+G) of the model, complex, at each frequency."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    closed_num, closed_den = model.closed_loop(loop)
    error_num, error_den = model.error_transfer(loop)
    return np.polyval(closed_num, s) / np.polyval(closed_den, s), np.polyval(error_num, s) / np.polyval(error_den, s)


def resistor_transfers(loop, frequencies):
    """vctrl over the noise voltage in series with R1 and with R3, pump and oscillator input open.

    R1's voltage in its branch is a current of v / (R1 + 1/sC1) into cp_out beside that branch, which the filter's
    transimpedance carries to vctrl. R3's voltage drives the loop of C1 and C2, R3 and C3."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    _, z_vctrl = model.filter_impedances(loop, frequencies)
    branch = loop.r1 + 1 / (s * loop.c1)
    through_r1 = z_vctrl / branch
    z_cp = 1 / (1 / branch + s * loop.c2)
    z_c3 = 1 / (s * loop.c3)
    through_r3 = z_c3 / (z_cp + loop.r3 + z_c3)
    return through_r1, through_r3


def window_weights(frequencies, window, restore=np.inf):
    """|H(f)|^2 of h(t) = exp(-(window - t) / restore) on 0 <= t <= window, the weight that a noise current at t
    has on the charge (or the voltage) at the end of the window. restore is the node's own time constant."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.isfinite(restore):
        return window ** 2 * np.sinc(frequencies * window) ** 2
    omega = 2 * np.pi * frequencies
    decay = np.exp(-window / restore)
    return (1 + decay ** 2 - 2 * decay * np.cos(omega * window)) / (restore ** -2 + omega ** 2)


def window_energy(window, restore=np.inf):
    if not np.isfinite(restore):
        return window
    return restore * (1 - np.exp(-2 * window / restore)) / 2


def folded(at, frequencies, density, window, rate, restore=np.inf):
    """Sum over m of |H(f + m rate)|^2 S(|f + m rate|) at each offset f in `at`, for noise S (one-sided, on a rising
    grid of frequencies) weighted by the window of window_weights and sampled once a period 1/rate.

    The sum stops at ten over the window, or at the top of the grid if lower, and the rest is taken as white at the
    density there: a window shorter than the period folds white noise to period * energy, which fixes the remainder
    exactly. Stopping early keeps out the gate noise that the device models raise above 100 GHz, where the window
    has no weight left."""
    frequencies, density = _spectrum(frequencies, density, "noise density")
    at = np.asarray(at, dtype=float)
    period = 1.0 / rate
    if not (0 < window < period):
        raise measure.MeasureError(f"a window of {window:.4g} s does not fit a period of {period:.4g} s")
    if at.min() < frequencies[0]:
        raise measure.MeasureError(f"the noise starts at {frequencies[0]:.4g} Hz, above {at.min():.4g} Hz")
    top = min(frequencies[-1], 10 / window)
    count = int(np.ceil(top / rate)) + 1
    aliases = np.abs(at[:, None] + rate * np.arange(-count, count + 1)[None, :])
    inside = aliases <= top
    weights = np.where(inside, window_weights(aliases, window, restore), 0.0)
    level = np.exp(np.interp(np.log(np.clip(aliases, frequencies[0], top)), np.log(frequencies),
                             np.log(np.maximum(density, 1e-300))))
    tail = np.interp(np.log(top), np.log(frequencies), np.log(np.maximum(density, 1e-300)))
    coloured = np.sum(weights * level, axis=1)
    white = period * window_energy(window, restore) - np.sum(weights, axis=1)
    return coloured + np.exp(tail) * np.maximum(white, 0.0)


def output_spectra(loop, frequencies, noise):
    """L(f) (linear) at the output of each source and of the parts that make it up."""
    carrier = loop.fref * loop.divide
    closed, error = transfers(loop, frequencies)
    through_r1, through_r3 = resistor_transfers(loop, frequencies)
    low = np.abs(closed) ** 2
    high = np.abs(error) ** 2
    kelvin = noise.temperature + 273.15
    gain = loop.kvco / np.asarray(frequencies, dtype=float)     # rad/s per V over 2 pi f

    parts = {
        "reference": loop.divide ** 2 * low * crystal(frequencies),
        "pump_current": (2 * np.pi * loop.divide / loop.icp) ** 2 * low * noise.pump / 2,
        "detector_edges": (2 * np.pi * carrier) ** 2 * low * noise.detector / 2,
        "r1": gain ** 2 * high * np.abs(through_r1) ** 2 * 4 * BOLTZMANN * kelvin * loop.r1 / 2,
        "r3": gain ** 2 * high * np.abs(through_r3) ** 2 * 4 * BOLTZMANN * kelvin * loop.r3 / 2,
        "oscillator": high * noise.oscillator / 2,
        "feedback_edges": (2 * np.pi * carrier) ** 2 * low * noise.feedback / 2,
        "output_buffer": (2 * np.pi * carrier) ** 2 * noise.output / 2,
    }
    groups = {"reference": ("reference",), "pfd_pump": ("pump_current", "detector_edges"), "filter": ("r1", "r3"),
              "oscillator": ("oscillator",), "dividers": ("feedback_edges", "output_buffer")}
    sources = {name: sum(parts[part] for part in members) for name, members in groups.items()}
    return sources, parts


def summarize(loop, frequencies, noise, figures=None):
    for name in ("pump", "detector", "feedback", "output", "oscillator"):
        _spectrum(frequencies, getattr(noise, name), name)
    carrier = loop.fref * loop.divide
    sources, parts = output_spectra(loop, frequencies, noise)
    by_source = {name: 1e12 * jitter_rms(frequencies, value, carrier) for name, value in sources.items()}
    total = sum(sources.values())
    with np.errstate(divide="ignore"):
        psd = {name: 10 * np.log10(value) for name, value in sources.items()}
        psd["total"] = 10 * np.log10(total)
    return Budget(total=root_sum_square(by_source.values()), by_source=by_source,
                  offsets=np.asarray(frequencies, dtype=float), psd=psd,
                  parts={name: 1e12 * jitter_rms(frequencies, value, carrier) for name, value in parts.items()},
                  figures=dict(figures or {}))


# =============================================================================
# Waveform figures
# =============================================================================

def overlap_duty(t, upb, dn, vdd, start, stop):
    """Share of [start, stop] in which both pump switches conduct: upb below vdd/2 and dn above it."""
    t, upb = measure._trace(t, upb)
    _, dn = measure._trace(t, dn)
    if not (t[0] <= start < stop <= t[-1]):
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the trace")
    grid = np.linspace(start, stop, int(np.ceil((stop - start) / 0.5e-12)) + 1)
    both = (np.interp(grid, t, upb) < vdd / 2) & (np.interp(grid, t, dn) > vdd / 2)
    duty = float(np.mean(both))
    if duty <= 0:
        raise measure.MeasureError("the up and dn switches never conduct together")
    return duty


@dataclass
class Edge:
    time: float                   # s, crossing of the node's middle level
    slew: float                   # V/s, signed
    swing: float                  # V, whole swing of the node


def edge(t, v, direction, before):
    """The last crossing of v's middle level in `direction` before `before`, with its slew and the node's swing.
    The middle level lies halfway between the trace's extremes."""
    t, v = measure._trace(t, v)
    low, high = float(v.min()), float(v.max())
    if high - low <= 0:
        raise measure.MeasureError("the node does not move")
    middle = 0.5 * (low + high)
    directions = ("rise", "fall") if direction == "either" else (direction,)
    found = []
    for way in directions:
        times = measure.crossings(t, v, middle, way)
        times = times[times < before]
        if times.size:
            found.append(float(times[-1]))
    if not found:
        raise measure.MeasureError(f"no {direction} crossing before {before:.4g} s")
    time = max(found)
    index = int(np.searchsorted(t, time))
    slew = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    return Edge(time, float(slew), high - low)


# =============================================================================
# Netlist flattening
# =============================================================================

def flatten(library, cell, path, connections):
    """The devices of one instance with hierarchical node names, as (name, nodes, model and parameters). Ports take
    the nets they connect to; inner nodes are named path.node as ngspice names them, and ground stays 0."""
    if cell not in library:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    ports, body = library[cell].ports, library[cell].lines
    if len(ports) != len(connections):
        raise measure.MeasureError(f"{path}: {len(connections)} nets for the {len(ports)} ports of {cell}")
    nets = dict(zip(ports, connections))

    def net(node):
        return "0" if node == "0" else nets.get(node, f"{path}.{node}")

    devices = []
    for line in body:
        part = element(line)
        name, nodes = f"{path}.{part.name}", [net(node) for node in part.nodes]
        if part.name[0] == "x" and part.model in library:
            devices += flatten(library, part.model, name, nodes)
        else:
            devices.append((name, nodes, part.text()))
    return devices


def flat_name(node):
    return node.replace(".", "_")


def flat_lines(devices):
    lines = []
    for name, nodes, rest in devices:
        kind = name.rsplit(".", 1)[-1][0]
        lines.append(f"{kind}{flat_name(name)} {' '.join(flat_name(node) for node in nodes)} {rest}")
    return lines


# =============================================================================
# Pump and detector
# =============================================================================

def read_noise(folder, file):
    """Frequencies and one-sided density (unit^2/Hz) of an onoise_spectrum written by wrdata."""
    table = measure.read_wrdata(Path(folder) / file)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise SimulationError(f"{file}: no frequency and onoise_spectrum columns")
    return _spectrum(table["frequency"], table["onoise_spectrum"] ** 2, file)


def pump_noise_deck(vdd, code, level, conducting):
    """The pump's output current noise with both switches on or both off, its output held at `level`. The current
    is read as a voltage through a 1 ohm transresistance."""
    on, off = (vdd, 0) if conducting else (0, vdd)
    name = "pump_on" if conducting else "pump_off"
    return f"""
{pump._pump(vdd, code)}
Vout pump_out 0 dc {level:.6g} ac 1
Hsense sense 0 Vout 1
Vup  up   0 {on:g}
Vupb upb  0 {off:g}
Vdn  dn   0 {on:g}
Vdnb dnb  0 {off:g}

.control
op
let pump_dc = i(Vout)
print pump_dc
noise v(sense) Vout {NOISE_SWEEP}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}.txt onoise_spectrum
.endc
"""


def overlap_deck(vdd, code, level, load):
    """The detector and pump in lock, fb on the reference at the source, into the filter at `level`.

    Every filter node starts at the lock voltage, where the locked loop holds it."""
    return f"""
{pump._pump(vdd, code)}
{pump._detector(vdd, loopdecks.FIRST_EDGE)}
{pump._filter(level, load)}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 5p {OVERLAP_STOP:g} 0 5p
wrdata overlap.txt v(upb) v(dn)
.endc
"""


def pump_noise(corner, code, level, load, frequencies):
    """The pump's current noise into the filter, averaged over the reference cycle, and the overlap's duty.

    The switches steer the unit currents into the output only while up and dn overlap after the reset, so the
    on-state noise is weighted by that window and the off-state noise by the rest of the cycle. A white density
    then scales by the duty, noise slower than the reference by its square."""
    start = pump.cpu_seconds()
    name = "budget_overlap"
    _, folder = run(corner, name, overlap_deck(corner.vdd, code, level, load))
    table = waves(folder, "overlap.txt")
    duty = overlap_duty(table["time"], table["v(upb)"], table["v(dn)"], corner.vdd, *OVERLAP_WINDOW)
    pump._timed(name, start)

    period = loopdecks.PERIOD
    spectra = {}
    for conducting in (True, False):
        state = "pump_on" if conducting else "pump_off"
        start = pump.cpu_seconds()
        _, folder = run(corner, f"budget_{state}", pump_noise_deck(corner.vdd, code, level, conducting))
        spectra[state] = read_noise(folder, f"{state}.txt")
        pump._timed(f"budget_{state}", start)
    rate = 1 / period
    window = duty * period
    on = folded(frequencies, *spectra["pump_on"], window, rate) * rate ** 2
    off = folded(frequencies, *spectra["pump_off"], period - window, rate) * rate ** 2
    figures = {"overlap_ps": 1e12 * window, "overlap_duty": duty,
               "pump_on_pa": 1e12 * np.sqrt(np.interp(1e6, *spectra["pump_on"])),
               "pump_off_pa": 1e12 * np.sqrt(np.interp(1e6, *spectra["pump_off"]))}
    return on + off, figures


# =============================================================================
# Edges of the detector, dividers and buffers
# =============================================================================

# Each path lists the edges that one transition passes through, in order, as (instance that drives the node, node
# or differential pair, direction). The jitter of each edge comes from the noise current of the devices on its
# node at the middle of the edge, integrated over the edge and divided by the node's charging current. For a pair
# the slew is that of the difference. The detector's reset path up to reset_n is common to up and dn, so its
# jitter moves both pulses alike and is left out.
PATHS = {
    "ref_buf": ("feedback", [
        ("xref", ("xref.x1.net1",), "fall"), ("xref", ("xref.mid",), "rise"),
        ("xref", ("xref.x3.net1",), "fall"), ("xref", ("ref_det",), "rise")]),
    "div2": ("feedback", [
        ("xdiv2", ("xdiv2.ckp", "xdiv2.ckn"), "either"), ("xdiv2", ("d2p", "d2n"), "either")]),
    "c2c_1g6": ("feedback", [
        ("xc2c1", ("xc2c1.ga",), "fall"), ("xc2c1", ("xc2c1.s1a",), "rise"), ("xc2c1", ("xc2c1.s2a",), "fall"),
        ("xc2c1", ("xc2c1.s3a",), "rise"), ("xc2c1", ("xc2c1.s4a",), "fall"), ("xc2c1", ("out_1g6",), "rise")]),
    "tspc_div16": ("feedback", [
        ("xtspc", ("xtspc.y1",), "fall"), ("xtspc", ("xtspc.q1",), "rise"),
        ("xtspc", ("xtspc.y2",), "fall"), ("xtspc", ("xtspc.q2",), "rise"),
        ("xtspc", ("xtspc.y3",), "fall"), ("xtspc", ("xtspc.q3",), "rise"),
        ("xtspc", ("xtspc.y4",), "fall"), ("xtspc", ("xtspc.q4",), "rise"),
        ("xtspc", ("xtspc.outb",), "fall"), ("xtspc", ("fb",), "rise")]),
    "pfd_up_on": ("detector", [
        ("xpfd", ("xpfd.xup.clkneg",), "fall"), ("xpfd", ("xpfd.xup.clkpos",), "rise"),
        ("xpfd", ("xpfd.xup.net5",), "rise"), ("xpfd", ("xpfd.xup.net1",), "fall"),
        ("xpfd", ("xpfd.q_up",), "rise"), ("xpfd", ("xpfd.a_up",), "fall"), ("xpfd", ("xpfd.up_int",), "rise"),
        ("xpfd", ("upb",), "fall")]),
    "pfd_dn_on": ("detector", [
        ("xpfd", ("xpfd.xdn.clkneg",), "fall"), ("xpfd", ("xpfd.xdn.clkpos",), "rise"),
        ("xpfd", ("xpfd.xdn.net5",), "rise"), ("xpfd", ("xpfd.xdn.net1",), "fall"),
        ("xpfd", ("xpfd.q_dn",), "rise"), ("xpfd", ("xpfd.a_dn",), "fall"), ("xpfd", ("xpfd.dn_pass",), "fall"),
        ("xpfd", ("dn",), "rise")]),
    "pfd_up_off": ("detector", [
        ("xpfd", ("xpfd.xup.net6",), "rise"), ("xpfd", ("xpfd.xup.net4",), "fall"),
        ("xpfd", ("xpfd.xup.net5",), "fall"), ("xpfd", ("xpfd.xup.net1",), "rise"),
        ("xpfd", ("xpfd.q_up",), "fall"), ("xpfd", ("xpfd.a_up",), "rise"), ("xpfd", ("xpfd.up_int",), "fall"),
        ("xpfd", ("upb",), "rise")]),
    "pfd_dn_off": ("detector", [
        ("xpfd", ("xpfd.xdn.net6",), "rise"), ("xpfd", ("xpfd.xdn.net4",), "fall"),
        ("xpfd", ("xpfd.xdn.net5",), "fall"), ("xpfd", ("xpfd.xdn.net1",), "rise"),
        ("xpfd", ("xpfd.q_dn",), "fall"), ("xpfd", ("xpfd.a_dn",), "rise"), ("xpfd", ("xpfd.dn_pass",), "rise"),
        ("xpfd", ("dn",), "fall")]),
    "c2c_3g2": ("output", [
        ("xc2c3", ("xc2c3.ga",), "fall"), ("xc2c3", ("xc2c3.s1a",), "rise"), ("xc2c3", ("xc2c3.s2a",), "fall"),
        ("xc2c3", ("xc2c3.s3a",), "rise"), ("xc2c3", ("xc2c3.s4a",), "fall"), ("xc2c3", ("out_3g2",), "rise")]),
}

# Instances of the chain deck as (cell, nets of its ports). A node's forced deck holds every instance that touches
# it, so the loads of the next stage count in its capacitance.
INSTANCES = {
    "xref":      ("ref_buf",     ["vdd", "0", "ref_in", "ref", "ref_det"]),
    "xdiv2":     ("div2",        ["vdd", "0", "outp", "outn", "d2p", "d2n", "ib_cml"]),
    "xc2c3":     ("c2c",         ["vdd", "0", "outp", "outn", "out_3g2"]),
    "xc2c1":     ("c2c",         ["vdd", "0", "d2p", "d2n", "out_1g6"]),
    "xtspc":     ("tspc_div16",  ["vdd", "0", "out_1g6", "fb", "tap400", "tap800"]),
    "xpfd":      ("pfd",         ["vdd", "0", "ref_det", "fb", "up", "upb", "dn", "dnb", "en_cp", "win_up", "win_dn"]),
    "xwin":      ("lock_window", ["vdd", "0", "win_up", "win_dn", "ref_det", "late"]),
    "xcp":       ("cp",          ["vdd", "0", "up", "upb", "dn", "dnb", "ib_cp", "p2", "p1", "p0", "pre_cp",
                                  "cp_out"]),
    "xvco.xamp": ("amp_det",     ["vdd", "0", "outp", "outn", "ib_cmp", "ref", "cmp"]),
}
LOADS = {"cl3": ("cl3", ["out_3g2", "0"], "100f"), "cl1": ("cl1", ["out_1g6", "0"], "100f")}


def chain_deck(corner, tuning, code, load, nodes):
    """The oscillator at the lock voltage with every divider, buffer and the detector on its real loads. The pump
    drives its own copy of the filter, and the reference runs at its own phase, so every detector edge occurs
    each cycle without closing the loop.

    The tank starts from a small differential kick, and the filter copy at the lock voltage, where the locked
    loop holds it."""
    vdd = corner.vdd
    circuit, start = vco.oscillator(corner, tuning.band, tuning.amp, tuning.vlock, clock=loopdecks.reference(vdd),
                                    pump=True)
    saved = " ".join(f"v({node})" for node in nodes)
    return f"""{circuit}
* taps into one logic input each
xt4    tap400_load tap400 vdd 0 sg13g2_buf_1
xt8    tap800_load tap800 vdd 0 sg13g2_buf_1

* detector, lock window and pump
xpfd   vdd 0 ref_det fb up upb dn dnb en_cp win_up win_dn pfd
xwin   vdd 0 win_up win_dn ref_det late lock_window
xlate  late_load late vdd 0 sg13g2_buf_1
xcp    vdd 0 up upb dn dnb ib_cp p2 p1 p0 pre_cp cp_out cp
{loopdecks._codes("p", code, vdd, 3)}
Ven    en_cp  0 {vdd:g}
Vpreb  pre_cp 0 0
Vpre   pre    0 0
xlf    vdd 0 cp_out vlf pre 0 0 loop_filter
Cvar   vlf 0 {load:g}

{start} v(cp_out)={tuning.vlock:.6g} v(vlf)={tuning.vlock:.6g} v(xlf.nz)={tuning.vlock:.6g}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {EDGE_STEP:g} {EDGE_STOP:g} {EDGE_RECORD:g} {EDGE_STEP:g}
wrdata edges.txt {saved}
.endc
"""


def forced_deck(devices, values, target):
    """The devices around a node with every node held at its value in the middle of an edge, so each device sits
    at that bias. The noise current of the target node's devices flows into its source, read through a 1 ohm
    transresistance, and an AC volt there gives the node's admittance."""
    lines = flat_lines(devices)
    for index, (node, value) in enumerate(sorted(values.items())):
        source = "Vx" if node == target else f"V{index}"
        extra = " ac 1" if node == target else ""
        lines.append(f"{source} {flat_name(node)} 0 dc {value:.6g}{extra}")
    return "\n".join(lines) + f"""
Hsense sense 0 Vx 1

.control
op
let edge_current = -i(Vx)
print edge_current
ac lin 1 {ADMITTANCE_AT:g} {ADMITTANCE_AT:g}
let admittance_real = -real(i(Vx))
let admittance_imag = -imag(i(Vx))
print admittance_real admittance_imag
noise v(sense) Vx {NOISE_SWEEP}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata node_noise.txt onoise_spectrum
.endc
"""


def instance_nodes(devices):
    return sorted({node for _, nodes, _ in devices for node in nodes if node != "0"})


def edge_noise(corner, tuning, code, load, frequencies):
    """Timing noise (s^2/Hz) of the detector's edges, the feedback path's and the output buffer's, with the
    jitter of each path as a figure."""
    # every instance flattened, its nodes recorded in one run
    library = subcircuits(Path(corner.netlist).read_text())
    flat = {name: flatten(library, cell, name, nets) for name, (cell, nets) in INSTANCES.items()}
    flat.update({name: [device] for name, device in LOADS.items()})
    touching = {name: set(instance_nodes(devices)) for name, devices in flat.items()}
    everything = sorted({node for devices in flat.values() for node in instance_nodes(devices)})

    start = pump.cpu_seconds()
    name = "budget_edges"
    _, folder = run(corner, name, chain_deck(corner, tuning, code, load, everything))
    table = waves(folder, "edges.txt")
    pump._timed(name, start)
    time = table["time"]
    trace = {node: table[f"v({node})"] for node in everything}

    def signal(pair):
        return trace[pair[0]] if len(pair) == 1 else trace[pair[0]] - trace[pair[1]]

    rates = {"feedback": 1 / loopdecks.PERIOD, "detector": 1 / loopdecks.PERIOD,
             "output": loopdecks.DIVIDE / loopdecks.PERIOD}
    totals = {group: np.zeros_like(frequencies) for group in rates}
    figures = {}
    count = 0
    for path, (group, steps) in PATHS.items():
        rate = rates[group]

        # edges of one transition, last first
        before = time[-1] - 1e-9
        found = []
        for instance, pair, direction in reversed(steps):
            try:
                crossing = edge(time, signal(pair), direction, before)
            except measure.MeasureError as error:
                raise SimulationError(f"{path}: {'-'.join(pair)}: {error}") from None
            found.append((instance, pair, crossing))
            before = crossing.time
        # noise of each edge at its middle
        spread = np.logspace(np.log10(OFFSET_LOW), np.log10(rate / 2), 200)
        variance = np.zeros_like(spread)
        for instance, pair, crossing in reversed(found):
            members = [instance] + [name for name in flat if name != instance and touching[name] & set(pair)]
            devices = [device for name in members for device in flat[name]]
            values = {node: float(np.interp(crossing.time, time, trace[node])) for node in instance_nodes(devices)}
            window = 0.5 * crossing.swing / abs(crossing.slew)
            for node in pair:
                count += 1
                density, capacitance, restore, held = node_noise(corner, f"budget_node{count}", devices, values,
                                                                 node)
                current = capacitance * crossing.slew
                totals[group] += folded(frequencies, *density, window, rate, restore) / current ** 2
                own = folded(spread, *density, window, rate, restore) / current ** 2
                variance += own
                print(f"{path}: {node} at {1e9 * crossing.time:.4f} ns, {1e15 * capacitance:.2f} fF, "
                      f"{crossing.slew / 1e9:+.2f} V/ns over {1e12 * window:.1f} ps, own time constant "
                      f"{1e12 * restore:.0f} ps, {1e6 * held:+.0f} uA held against {1e6 * current:+.0f} uA, "
                      f"{1e12 * np.sqrt(np.interp(1e6, *density)):.2f} pA/rtHz at 1 MHz, "
                      f"{1e15 * np.sqrt(np.trapezoid(own, spread)):.1f} fs rms")
        figures[f"edge_{path}_fs"] = 1e15 * np.sqrt(np.trapezoid(variance, spread))
    figures["edge_runs"] = count
    return totals, figures


def node_noise(corner, name, devices, values, target):
    """Noise current density at one node in the middle of its edge, its capacitance and its own time constant."""
    figures, folder = run(corner, name, forced_deck(devices, values, target))
    current, real, imag = (figures.get(key) for key in ("edge_current", "admittance_real", "admittance_imag"))
    if imag is None or real is None or current is None:
        raise SimulationError(f"{name}: no admittance or current printed for {target}")
    capacitance = imag / (2 * np.pi * ADMITTANCE_AT)
    if not capacitance > 0:
        raise SimulationError(f"{name}: {target} has no positive capacitance ({capacitance:.4g} F)")
    restore = capacitance / real if real > 0 else np.inf
    return read_noise(folder, "node_noise.txt"), capacitance, restore, current


# =============================================================================
# Oscillator
# =============================================================================

def oscillator_noise(corner, tuning, frequencies):
    """Free-running S_phi (rad^2/Hz) of the oscillator at the lock point, from the phase-noise bench's estimate, and
    its L(f) at 1 MHz (dBc/Hz)."""
    if not hasattr(pn, "oscillator_noise"):
        raise SimulationError("alrix.pn gives no oscillator_noise, so the budget has no oscillator share")
    start = pump.cpu_seconds()
    estimate = pn.oscillator_noise(corner, tuning.band, tuning.amp, tuning.vlock, name="budget_pn")
    pump._timed("budget_pn", start)
    try:
        _, density = _spectrum(frequencies, estimate.psd(frequencies), "oscillator")
        at_1mhz = float(estimate.psd(np.array([1e6]))[0])
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None
    return density, 10 * np.log10(at_1mhz / 2)


# =============================================================================
# Budget at one corner
# =============================================================================

def jitter(corner, loop, pump_code, tuning, load):
    """The jitter budget at this corner for a measured loop, the pump code in use, the oscillator's tuning and the
    control-input load (F) that the filter copies drive."""
    frequencies = offsets()
    start = pump.cpu_seconds()
    pump_density, figures = pump_noise(corner, pump_code, tuning.vlock, load, frequencies)
    timing, edge_figures = edge_noise(corner, tuning, pump_code, load, frequencies)
    figures.update(edge_figures)
    partial = Noise(pump=pump_density, detector=timing["detector"], feedback=timing["feedback"],
                    output=timing["output"], oscillator=np.zeros_like(frequencies), temperature=corner.temp)
    sources, _ = output_spectra(loop, frequencies, partial)
    print("budget before the oscillator: " + ", ".join(
        f"{name} {1e12 * jitter_rms(frequencies, value, loop.fref * loop.divide):.3f} ps"
        for name, value in sources.items() if name != "oscillator"))
    oscillator, figures["oscillator_1mhz_dbc"] = oscillator_noise(corner, tuning, frequencies)
    noise = Noise(pump=pump_density, detector=timing["detector"], feedback=timing["feedback"],
                  output=timing["output"], oscillator=oscillator, temperature=corner.temp)
    figures["budget_cpu_s"] = pump.cpu_seconds() - start
    return summarize(loop, frequencies, noise, figures)


# =============================================================================
# Command bench, result file and table
# =============================================================================

def report(**values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def relative(path):
    """A run folder as the project names it, from its root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def write_result(path, corner, loop, budget, about):
    lines = ["# Generated by alrix/budget.py: an estimate from the loop model and device noise. Do not edit."]
    lines += [f"# {key} = {value}" for key, value in about.items()]
    lines += [f"# corner = {corner}", f"# total_ps = {budget.total:.6g}"]
    lines += [f"# {name}_ps = {value:.6g}" for name, value in budget.by_source.items()]
    lines += [f"# part_{name}_ps = {value:.6g}" for name, value in budget.parts.items()]
    lines += [f"# {name} = {value:.6g}" for name, value in budget.figures.items()]
    lines += [f"# icp_ua = {1e6 * loop.icp:.6g}", f"# kvco_mhz_v = {loop.kvco / 1e6:.6g}"]
    columns = ["offset_hz", *budget.psd]
    lines.append(",".join(columns))
    for index, offset in enumerate(budget.offsets):
        lines.append(",".join([f"{offset:.6e}"] + [f"{budget.psd[name][index]:.4f}" for name in budget.psd]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_result(path):
    """The key = value lines and the dBc/Hz columns of a budget file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no budget file {path}")
    try:
        about, columns = read_sweep(path)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None
    if next(iter(columns)) != "offset_hz":
        raise measure.MeasureError(f"{path}: the first column is not offset_hz")
    missing = [name for name in ("corner", "total_ps", *(f"{source}_ps" for source in SOURCES)) if name not in about]
    if missing or any(source not in columns for source in SOURCES):
        raise measure.MeasureError(f"{path}: {', '.join(missing) or 'a source column'} missing")
    return about, columns


def result_file(run):
    """The budget file under a signoff sim folder (RUN/spec/budget/CORNER) or the file itself."""
    run = Path(run)
    if run.is_file():
        return run
    found = sorted(run.glob("spec/budget/*/budget.csv")) or sorted(run.glob("budget.csv"))
    if len(found) != 1:
        raise measure.MeasureError(f"{run}: {len(found)} budget files, not one")
    return found[0]


def table(runs):
    """The budget by source and corner, with each source's share of the total power."""
    loaded = [read_result(result_file(run))[0] for run in runs]
    corners = [about["corner"] for about in loaded]
    lines = [f"{'Source':32s}" + "".join(f"{corner:>18s}" for corner in corners)]
    for source, label in SOURCES.items():
        cells = []
        for about in loaded:
            value, total = float(about[f"{source}_ps"]), float(about["total_ps"])
            cells.append(f"{value:8.3f} ps {100 * (value / total) ** 2:4.0f} %")
        lines.append(f"{label:32s}" + "".join(f"{cell:>18s}" for cell in cells))
    lines.append(f"{'Total (root sum square)':32s}" + "".join(f"{float(about['total_ps']):11.3f} ps    "
                                                             for about in loaded))
    lines.append("Estimates from the loop model and .noise device densities, since ngspice's devices are silent in "
                 "transient; the reference is an assumed crystal.")
    return "\n".join(lines)


def bench_budget(corner):
    """The loop and every noise source measured on this corner's cells, at the pump code that the loop-gain setting
    leaves."""
    tuning = vco.prepare(corner)
    level, offset = fit.chain_lock(tuning, corner.vdd)
    code = model.pump_code(tuning.secant, model.LOOP_GAIN)
    loop, load, fitted = fit.measured_loop(corner, tuning, code, level)
    bandwidth, peaking = model.bandwidth_peaking(loop)
    print("budget: loop measured on the cells")
    report(band_code=tuning.band, tail_code=tuning.amp, pump_code=code, vlock_v=level, vlock_bench_v=tuning.vlock,
           chain_offset_mhz=offset / 1e6, icp_ua=1e6 * loop.icp, kvco_mhz_v=loop.kvco / 1e6,
           control_load_pf=1e12 * load.capacitance, r1_ohm=fitted.r1, c1_pf=1e12 * fitted.c1,
           c2_pf=1e12 * fitted.c2, r3_ohm=fitted.r3, c3_pf=1e12 * fitted.c3, bandwidth_mhz=bandwidth / 1e6,
           peaking_db=peaking)

    budget = jitter(corner, loop, code, tuning, load.capacitance)
    print("The jitter figures are estimates from the loop model and .noise device densities, since ngspice's "
          "devices are silent in transient. The reference is an assumed crystal of -150 dBc/Hz at 10 kHz on a "
          "-160 dBc/Hz floor.")
    write_result(corner.folder / "budget.csv", corner.name, loop, budget,
                 {"run": relative(corner.folder), "commit": commit(), "pump_code": code, "band": tuning.band,
                  "tail_code": tuning.amp, "vlock_v": f"{tuning.vlock:.5f}"})
    report(jitter_ps=budget.total, **{f"jitter_{name}_ps": value for name, value in budget.by_source.items()},
           **{f"part_{name}_ps": value for name, value in budget.parts.items()}, **budget.figures)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m alrix.budget RUN...", file=sys.stderr)
        return 2
    try:
        print(table(argv[1:]))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # python3 -m alrix.budget RUN...     the table by source of finished budget runs
    sys.exit(main(sys.argv))
