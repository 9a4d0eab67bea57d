# =============================================================================
# pn.py                    Oscillator phase noise from ISF and .noise
# =============================================================================

import re
from dataclasses import dataclass, field

import numpy as np

from . import measure, vco
from .measure import MeasureError
from .spice import SimulationError, element, run, run_cost, subcircuit, waves

# kick runs: two cycles leave about 2 % of a kick's phase to the next kick, which only smooths the ISF
# At 100 steps a cycle the step control cuts steps after some kicks, and the kicked runs leave the reference
# run's time grid. 150 steps keep the grids equal at tt, ss and ff.
STEPS_PER_CYCLE = 150
KICK_PHASES     = 20          # kicks a node, spread evenly over the cycle
KICK_CYCLES     = 2           # whole cycles from one kick to the next, plus 1/KICK_PHASES
KICK_CHARGE     = 2e-15       # C, under 0.1 % of a tank node's charge swing
KICK_STEPS      = 4           # base of the triangular kick, in time steps
KICK_START      = 3e-9        # s, the amplitude is within 3 % of its final value
KICK_NODES      = {"outp": "outp", "outn": "outn", "tail": "xvco.tail"}

# tone runs for the baseband sensitivities
TONE_STEP       = 6.25e-12
TONE_STOP       = 10e-9
TONE_READ       = 3e-9        # s, the runs are compared from here on
TAIL_FEED       = 50e3        # ohm, from vdd into the mirror gate, about 2 % of ib_tail
GATE_FEED       = 2e6         # ohm, from vdd into each varactor gate of a group

# .noise
SWEEP           = "dec 3 1e3 1e10"
BASEBAND        = np.logspace(3, 9, 19)   # Hz, grid of the baseband sources

GROUPS = ("core pair", "tail DAC", "ic_bias", "varactor bias", "varactors", "band bank", "coil", "loads")


# -----------------------------------------------------------------------------
# Phase read from a kicked run
# -----------------------------------------------------------------------------

def _paired(reference, other, reach):
    """Shift of the nearest crossing of other from each reference crossing, and whether it lies within reach."""
    index = np.clip(np.searchsorted(other, reference), 1, other.size - 1)
    before, after = other[index - 1], other[index]
    shift = np.where(np.abs(before - reference) < np.abs(after - reference), before, after) - reference
    return shift, np.abs(shift) < reach


def phase_difference(t_reference, v_reference, t_kicked, v_kicked):
    """Phase of the kicked run less that of the reference, at each zero crossing of the reference.

    A kick that advances the oscillation gives a positive phase. Rising crossings are paired with rising ones and
    falling with falling, each within half a period, and only the first and last crossing may go unpaired. The
    phase may not move by more than an eighth of a cycle from one crossing to the next."""
    edges = []
    for edge in ("rise", "fall"):
        reference = measure.crossings(t_reference, v_reference, 0.0, edge)
        kicked = measure.crossings(t_kicked, v_kicked, 0.0, edge)
        if reference.size < 3 or kicked.size < 3:
            raise MeasureError(f"{reference.size} and {kicked.size} {edge} crossings are too few to pair")
        shift, paired = _paired(reference, kicked, 0.5 * float(np.median(np.diff(reference))))
        edges.append((reference, shift, paired))
    reference = np.concatenate([edge[0] for edge in edges])
    shift = np.concatenate([edge[1] for edge in edges])
    paired = np.concatenate([edge[2] for edge in edges])
    order = np.argsort(reference)
    reference, shift, paired = reference[order], shift[order], paired[order]
    if not np.all(paired[1:-1]):
        raise MeasureError(f"{np.count_nonzero(~paired[1:-1])} crossings have no partner within half a period")
    frequency = 0.5 / float(np.mean(np.diff(reference)))
    phase = -2 * np.pi * frequency * shift[paired]
    if np.any(np.abs(np.diff(phase)) > np.pi / 4):
        raise MeasureError("the phase jumps by more than an eighth of a cycle between crossings")
    return reference[paired], phase


def kick_steps(crossings, phase, kicks, spacing, width):
    """Phase step of each kick: the mean phase over the last cycle before the next kick, less the same before
    this one. The last kick is read one spacing after it."""
    crossings = np.asarray(crossings, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if crossings.size != phase.size:
        raise MeasureError("crossings and phases differ in length")
    period = 2 * float(np.median(np.diff(crossings)))
    ends = list(kicks[1:]) + [kicks[-1] + spacing]

    def before(moment):
        inside = (crossings > moment - 0.5 * width - period) & (crossings < moment - 0.5 * width)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no whole cycle of crossings before {moment * 1e9:.3f} ns")
        return float(np.mean(phase[inside]))

    return np.array([before(end) - before(kick) for kick, end in zip(kicks, ends)])


def kick_phases(t, v, kicks):
    """Phase of each kick in the reference run, from 0 at a rising zero crossing of the differential signal."""
    rises = measure.crossings(t, v, 0.0, "rise")
    phases = []
    for kick in kicks:
        index = np.searchsorted(rises, kick) - 1
        if index < 0 or index + 1 >= rises.size:
            raise MeasureError(f"the kick at {kick * 1e9:.3f} ns has no whole cycle around it")
        phases.append(2 * np.pi * (kick - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


# -----------------------------------------------------------------------------
# Averages over the cycle
# -----------------------------------------------------------------------------

def _periodic(x, y):
    x = np.asarray(x, dtype=float) % (2 * np.pi)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape[0] != y.shape[0] or x.size < 3:
        raise MeasureError("need at least three samples of the cycle, one value each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a sample is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.max(np.diff(np.concatenate([x, [x[0] + 2 * np.pi]]))) > np.pi / 2:
        raise MeasureError("the samples leave a gap of more than a quarter cycle")
    return np.concatenate([x, [x[0] + 2 * np.pi]]), np.concatenate([y, y[:1]])


def cycle_mean(x, y):
    """Mean over one cycle of samples y at phases x, linear between samples."""
    x, y = _periodic(x, y)
    return np.trapezoid(y, x, axis=0) / (2 * np.pi)


def fundamental(x, y):
    """Complex amplitude H1 of y = ... + H1 exp(jx) + conj(H1) exp(-jx) + ..., from samples at phases x."""
    x, y = _periodic(x, y)
    fine = np.linspace(x[0], x[-1], 2048, endpoint=False)
    return np.mean(np.interp(fine, x, y) * np.exp(-1j * fine))


# -----------------------------------------------------------------------------
# Phase noise from sensitivities and device noise
# -----------------------------------------------------------------------------

# Hajimiri and Lee's impulse sensitivity method, as set against the Leeson model in Design methodology for low-power
# RF analog circuits, chapter IV, section 1.c. Densities are single-sided throughout.

def white_rate(isf, white):
    """Phase-rate density, (rad/s)^2/Hz, of a cyclostationary white current density white(x) (A^2/Hz) through an
    ISF isf(x) in rad/C, both sampled at the same phases: the mean of isf^2 times white."""
    return float(cycle_mean(*_pair(isf, white, lambda h, s: h * h * s)))


def flicker_rate(isf, flicker):
    """Phase-rate density of a modulated baseband density flicker(x) through the ISF's mean: the square of the
    mean of isf times the root of flicker."""
    return float(cycle_mean(*_pair(isf, flicker, lambda h, s: h * np.sqrt(s))) ** 2)


def _pair(isf, density, product):
    x, h = isf
    x_noise, s = density
    if np.asarray(x).shape != np.asarray(x_noise).shape or np.any(np.abs(np.asarray(x) - x_noise) > 1e-9):
        raise MeasureError("the ISF and the noise density are sampled at different phases")
    if np.any(np.asarray(s) < 0):
        raise MeasureError("a noise density is negative")
    return x, product(np.asarray(h, dtype=float), np.asarray(s, dtype=float))


def phase_density(rate, offsets):
    """Single-sided phase density S_phi in rad^2/Hz from a phase-rate density at each offset."""
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    return np.asarray(rate, dtype=float) / (2 * np.pi * offsets) ** 2


def dbc(density):
    """L in dBc/Hz from a single-sided phase density, in the small-angle range."""
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a phase density is not positive and finite")
    return 10 * np.log10(density / 2)


@dataclass
class Source:
    white: float = 0.0                      # phase-rate density, (rad/s)^2/Hz, flat
    grid: np.ndarray = None                 # Hz
    baseband: np.ndarray = None             # phase-rate density on the grid

    def rate(self, offsets):
        offsets = np.asarray(offsets, dtype=float)
        value = np.full(offsets.shape, self.white)
        if self.grid is not None:
            if np.any(offsets < self.grid[0] * 0.999) or np.any(offsets > self.grid[-1] * 1.001):
                raise MeasureError(f"offsets outside {self.grid[0]:.3g} to {self.grid[-1]:.3g} Hz")
            floor = 1e-300
            value = value + np.exp(np.interp(np.log(offsets), np.log(self.grid), np.log(self.baseband + floor)))
        return value

    def add(self, other):
        if other.grid is None:
            return Source(self.white + other.white, self.grid, self.baseband)
        if self.grid is None:
            return Source(self.white + other.white, other.grid, other.baseband)
        if not np.allclose(self.grid, other.grid):
            raise MeasureError("baseband sources on different grids")
        return Source(self.white + other.white, self.grid, self.baseband + other.baseband)


@dataclass
class OscillatorNoise:
    frequency: float                        # Hz
    sources: dict                           # group -> Source
    cpu_s: float = 0.0
    details: dict = field(default_factory=dict)

    def psd(self, offsets_hz):
        """Single-sided phase density S_phi of the free-running oscillator, rad^2/Hz."""
        rate = sum(source.rate(offsets_hz) for source in self.sources.values())
        return phase_density(rate, offsets_hz)

    def by_source(self, offset_hz):
        return {name: float(dbc(phase_density(source.rate([offset_hz]), [offset_hz]))[0])
                for name, source in self.sources.items() if source.rate([offset_hz])[0] > 0}

    def total_dbc(self, offset_hz):
        return float(dbc(self.psd([offset_hz]))[0])


# -----------------------------------------------------------------------------
# Netlist look-ups
# -----------------------------------------------------------------------------

def subckt_devices(text, cell):
    """The X instances of a subcircuit in a netlist."""
    return [element(line) for line in subcircuit(text, cell).lines if line[0] == "x"]


def oscillator_devices(netlist):
    """The core pair, the tail DAC's output devices and the varactors, by their connections."""
    text = netlist.read_text()
    core = subckt_devices(text, "vco_core")
    pair = [device for device in core if device.model.endswith("nmos") and len(device.nodes) == 4
            and device.nodes[0] in ("outp", "outn") and device.nodes[2] == "tail"]
    if sorted(device.nodes[0] for device in pair) != ["outn", "outp"]:
        raise SimulationError("vco_core has no cross-coupled pair from outp and outn to tail")
    varactors = [device.name for device in core if len(device.nodes) == 4 and device.nodes[0] == device.nodes[2]]
    tail = [device for device in subckt_devices(text, "tail_dac")
            if device.model.endswith("nmos") and len(device.nodes) == 4 and device.nodes[0] == "tail"]
    if not tail:
        raise SimulationError("tail_dac has no device that drives tail")
    return pair, tail, varactors


def tank_netlist(corner, band, amp, vctrl, start=True):
    """The oscillator with its real loads, as the oscillator bench runs it, with its start from a kick or, without
    start, from the operating point."""
    circuit, kick = vco.oscillator(corner, band, amp, vctrl)
    return "\n".join([circuit, kick if start else "", ".options method=trap rshunt=1e9"])


def group_of(name, pair, varactors):
    """Source group of a flattened device name from the noise analysis."""
    parts = name.split(".")
    if "xvco" not in parts:
        return "ic_bias" if "xbias" in parts else "loads"
    below = parts[parts.index("xvco") + 1:]
    cell = below[0] if below else ""
    if cell == "xcore" and len(below) > 1:
        if below[1] in pair:
            return "core pair"
        return "varactors" if below[1] in varactors else "varactor bias"
    return {"xtail": "tail DAC", "xcoil": "coil", "xbank": "band bank"}.get(cell, "loads")


# -----------------------------------------------------------------------------
# Tone runs: pushing by the tail current and by the varactor gates
# -----------------------------------------------------------------------------

def _tone_deck(corner, band, amp, vctrl, tail, extra):
    currents = " + ".join(f"@n.xvco.xtail.{device.name}.nsg13_lv_nmos[ids]" for device in tail)
    saves = " ".join(f"@n.xvco.xtail.{device.name}.nsg13_lv_nmos[ids]" for device in tail)
    gates = ["xvco.xcore.gate_high_p", "xvco.xcore.gate_high_n", "xvco.xcore.gate_mid_p", "xvco.xcore.gate_mid_n"]
    return f"""{tank_netlist(corner, band, amp, vctrl)}
{extra}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) {" ".join(f"v({gate})" for gate in gates)} {saves}
tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}
let vdiff = v(outp) - v(outn)
let itail = {currents}
let high = (v({gates[0]}) + v({gates[1]})) / 2
let mid = (v({gates[2]}) + v({gates[3]})) / 2
rusage all
wrdata waves.txt vdiff itail high mid
.endc
"""


def frequency_shift(reference, moved, start):
    """Frequency of a run less that of the reference, from the slope of their phase difference after start."""
    crossings, phase = phase_difference(reference["time"], reference["vdiff"], moved["time"], moved["vdiff"])
    late = crossings >= start
    if np.count_nonzero(late) < 8:
        raise MeasureError(f"{np.count_nonzero(late)} crossings after {start * 1e9:g} ns")
    return float(np.polyfit(crossings[late], phase[late], 1)[0] / (2 * np.pi))


def window_mean(table, column, start):
    inside = table["time"] >= start
    return float(np.trapezoid(table[column][inside], table["time"][inside]) / np.ptp(table["time"][inside]))


def sensitivities(corner, band, amp, vctrl, name, tail):
    """Frequency against tail current and against each varactor group's gate voltage, from four tone runs: the
    reference, about 2 % more current into the mirror gate, and a small current into both gates of one group. Each feed
    is on from the operating point, so the runs need no preset."""
    vdd = corner.vdd
    extras = {
        "tone": "",
        "tone_tail": f"Vfeed  feed 0 {vdd:g}\nRfeed  feed ib_tail {TAIL_FEED:g}",
        "tone_high": (f"Vfeed  feed 0 {vdd:g}\nRfeedp feed xvco.xcore.gate_high_p {GATE_FEED:g}\n"
                      f"Rfeedn feed xvco.xcore.gate_high_n {GATE_FEED:g}"),
        "tone_mid": (f"Vfeed  feed 0 {vdd:g}\nRfeedp feed xvco.xcore.gate_mid_p {GATE_FEED:g}\n"
                     f"Rfeedn feed xvco.xcore.gate_mid_n {GATE_FEED:g}"),
    }
    names = {key: f"{name}_{key}" for key in extras}
    for key, extra in extras.items():
        run(corner, names[key], _tone_deck(corner, band, amp, vctrl, tail, extra))
    tables = {key: waves(corner.folder / names[key]) for key in extras}
    reference = tables["tone"]
    late = reference["time"] >= TONE_READ
    frequency = measure.frequency(reference["time"][late], reference["vdiff"][late], 0.0)
    shifts = {key: frequency_shift(reference, tables[key], TONE_READ) for key in ("tone_tail", "tone_high", "tone_mid")}
    tail_step = window_mean(tables["tone_tail"], "itail", TONE_READ) - window_mean(reference, "itail", TONE_READ)
    high_step = window_mean(tables["tone_high"], "high", TONE_READ) - window_mean(reference, "high", TONE_READ)
    mid_step = window_mean(tables["tone_mid"], "mid", TONE_READ) - window_mean(reference, "mid", TONE_READ)
    for label, step in (("tail current", tail_step), ("high gates", high_step), ("mid gates", mid_step)):
        if not abs(step) > 0:
            raise SimulationError(f"the {label} did not move in its tone run")
    cost = sum(run_cost(corner.folder / names[key], names[key])[0] for key in extras)
    return {"frequency": frequency, "itail": window_mean(reference, "itail", TONE_READ),
            "pushing": shifts["tone_tail"] / tail_step, "tail_step": tail_step,
            "high": shifts["tone_high"] / high_step, "mid": shifts["tone_mid"] / mid_step,
            "high_step": high_step, "mid_step": mid_step, "cpu_s": cost}


# -----------------------------------------------------------------------------
# Kick runs: ISF of the tank nodes and of the tail node
# -----------------------------------------------------------------------------

def kick_times(frequency):
    """Kick centres: one every KICK_CYCLES cycles and a KICK_PHASES-th, so the phases cover the cycle evenly. Each
    centre sits on the time-step grid."""
    step = 1.0 / (frequency * STEPS_PER_CYCLE)
    spacing = (KICK_CYCLES + 1.0 / KICK_PHASES) / frequency
    return step, spacing, [round((KICK_START + index * spacing) / step) * step for index in range(KICK_PHASES)]


def _kick_deck(corner, band, amp, vctrl, node, charge, step, kicks, stop, probes):
    width = KICK_STEPS * step
    peak = 2 * charge / width
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - width / 2:.9e} 0", f"{kick:.9e} {peak:.6e}", f"{kick + width / 2:.9e} 0"]
    return f"""{tank_netlist(corner, band, amp, vctrl)}
Ikick  0 {node} pwl({" ".join(points)})
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {stop:.6e} 0 {step:.6e}
let vdiff = v(outp) - v(outn)
rusage all
wrdata waves.txt vdiff {" ".join(f"v({probe})" for probe in probes)}
.endc
"""


def impulse_sensitivities(corner, band, amp, vctrl, name, frequency, probes):
    """ISF in rad/C of charge into outp, outn and the tail node at KICK_PHASES phases, from one kicked run a node
    against a reference run with the same kick times and no charge. Same breakpoints give the same time steps, so
    the runs differ by the kicks alone."""
    step, spacing, kicks = kick_times(frequency)
    stop = kicks[-1] + spacing + 1.0 / frequency
    runs = {f"{name}_isf": ("outp", 0.0)}
    runs.update({f"{name}_isf_{label}": (node, KICK_CHARGE) for label, node in KICK_NODES.items()})
    for run_name, (node, charge) in runs.items():
        run(corner, run_name, _kick_deck(corner, band, amp, vctrl, node, charge, step, kicks, stop, probes))
    reference = waves(corner.folder / f"{name}_isf")
    phases = kick_phases(reference["time"], reference["vdiff"], kicks)
    isf = {}
    for label in KICK_NODES:
        kicked = waves(corner.folder / f"{name}_isf_{label}")
        if kicked["time"].size != reference["time"].size or np.any(kicked["time"] != reference["time"]):
            raise SimulationError(f"the {label} kick run left the reference run's time steps")
        crossings, phase = phase_difference(reference["time"], reference["vdiff"], kicked["time"], kicked["vdiff"])
        isf[label] = kick_steps(crossings, phase, kicks, spacing, KICK_STEPS * step) / KICK_CHARGE
    bias = {probe: np.interp(kicks, reference["time"], reference[f"v({probe})"]) for probe in probes}
    settled = reference["time"] >= KICK_START
    means = {probe: window_mean(reference, f"v({probe})", KICK_START) for probe in probes}
    swing = 0.5 * np.ptp(reference["vdiff"][settled])
    oscillation = 1.0 / measure.period(reference["time"][settled], reference["vdiff"][settled], 0.0)
    cost = sum(run_cost(corner.folder / key, key)[0] for key in runs)
    return phases, isf, bias, means, swing, oscillation, cost


# -----------------------------------------------------------------------------
# Device noise
# -----------------------------------------------------------------------------

def _probe(cell, node):
    """Node of the oscillator deck that a terminal of a vco_core or tail_dac device sits on."""
    if node in ("vss", "0"):
        return None
    if cell == "vco_core":
        return {"outp": "outp", "outn": "outn", "tail": "xvco.tail"}[node]
    return {"tail": "xvco.tail", "ib_tail": "ib_tail"}.get(node, f"xvco.xtail.{node}")


def cycle_noise_deck(phases, roles, bias):
    """Copies of the core pair and the tail devices at each kick phase's bias point. The drain of each role is held
    by a source whose current is the role's short-circuit noise."""
    lines = ["Vnin   nin 0 dc 0 ac 1", "Rnin   nin 0 1k"]
    outputs = []
    for index in range(len(phases)):
        for role, (cell, devices) in roles.items():
            label = f"{role}{index}"
            nets = {}
            for device in devices:
                for node in device.nodes:
                    probe = _probe(cell, node)
                    if probe is not None and node not in nets:
                        nets[node] = f"{label}_{node}"
                        lines.append(f"V{label}_{node} {nets[node]} 0 dc {bias[probe][index]:.6f}")
            drain = devices[0].nodes[0]
            for number, device in enumerate(devices):
                terminals = " ".join(nets.get(node, "0") for node in device.nodes)
                lines.append(f"X{label}_{number} {terminals} {device.text()}")
            lines.append(f"H{label} o{label} 0 V{label}_{drain} 1")
            outputs.append(f"o{label}")
    control = ["set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for output in outputs:
        control += ["destroy all", f"noise v({output}) Vnin {SWEEP}", "setplot noise1",
                    f"wrdata {output}.txt onoise_spectrum"]
    return "\n".join(lines + [".control"] + control + ["rusage all", ".endc"]), outputs


def cycle_noise(corner, name, phases, roles, bias):
    """White density at each phase (the value at the top of the sweep, where flicker has gone) and the baseband
    excess over it on the sweep's grid."""
    deck, outputs = cycle_noise_deck(phases, roles, bias)
    run(corner, f"{name}_cycle", deck)
    folder = corner.folder / f"{name}_cycle"
    white, excess, grid = {}, {}, None
    for role in roles:
        rows = []
        for index in range(len(phases)):
            try:
                table = measure.read_wrdata(folder / f"o{role}{index}.txt")
            except MeasureError as error:
                raise SimulationError(str(error)) from None
            grid = table["frequency"]
            rows.append(table["onoise_spectrum"])
        rows = np.array(rows)
        white[role] = rows[:, -1]
        excess[role] = np.clip(rows - rows[:, -1:], 0, None)
    return grid, white, excess, run_cost(folder, f"{name}_cycle")[0]


def _weights(sense, tail_hold):
    """Frequency at the output node, in Hz, from the four varactor gates and the tail current."""
    return "\n".join([
        f"Ew1 w1 0 xvco.xcore.gate_high_p 0 {sense['high'] / 2:.6e}",
        f"Ew2 w2 w1 xvco.xcore.gate_high_n 0 {sense['high'] / 2:.6e}",
        f"Ew3 w3 w2 xvco.xcore.gate_mid_p 0 {sense['mid'] / 2:.6e}",
        f"Ew4 w4 w3 xvco.xcore.gate_mid_n 0 {sense['mid'] / 2:.6e}",
        f"Hw5 fout w4 {tail_hold} {sense['pushing']:.6e}"])


def bias_noise_deck(corner, band, amp, vctrl, means, sense, frequency):
    """The oscillator at its DC point with outp, outn and the tail node held at their mean levels in oscillation.
    The held tank nodes are the short circuit that the tank's devices inject into at the carrier, and at baseband
    the coil ties them to vdd anyway. The tail holder's current is the tail current noise."""
    body = tank_netlist(corner, band, amp, vctrl, start=False)
    lines = [body,
             f"Vhp    outp 0 dc {means['outp']:.6f}",
             f"Vhn    outn 0 dc {means['outn']:.6f}",
             f"Vht    xvco.tail 0 dc {means['xvco.tail']:.6f}",
             "Hhp    hp 0 Vhp 1", "Hhn    hn 0 Vhn 1",
             _weights(sense, "Vht"),
             "Vnin   nin 0 dc 0 ac 1", "Rnin   nin 0 1k",
             ".control", "set sqrnoise",
             f"noise v(hp,hn) Vnin lin 1 {frequency:.6e} {frequency:.6e} 1", "setplot noise1",
             "echo pn_section carrier", "print all"]
    for offset in BASEBAND:
        lines += ["destroy all", f"noise v(fout) Vnin lin 1 {offset:.6e} {offset:.6e} 1", "setplot noise1",
                  f"echo pn_section {offset:.6e}", "print all"]
    return "\n".join(lines + ["rusage all", ".endc"])


def device_densities(text):
    """Each device's own total from the print-outs of bias_noise_deck, by section."""
    sections = {}
    current = None
    for line in text.split("\n"):
        if line.startswith("pn_section "):
            current = {}
            sections[line.split()[1]] = current
            continue
        match = re.match(r"^onoise_(.+?) = ([-+0-9.eE]+)$", line.strip())
        if current is not None and match:
            current[match.group(1)] = float(match.group(2))
    if "carrier" not in sections or len(sections) != len(BASEBAND) + 1:
        raise SimulationError(f"the bias noise run printed {len(sections)} of {len(BASEBAND) + 1} sections")
    totals = {}
    for section, values in sections.items():
        names = [name for name in values if name != "spectrum"]
        if not names:
            raise SimulationError(f"section {section} of the bias noise run holds no device")
        own = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
        totals[section] = {name: values[name] for name in own}

    # Every baseband section must list the same devices, or a device would count as silent at some offsets.
    baseband = [section for section in totals if section != "carrier"]
    devices = set(totals[baseband[0]])
    for section in baseband[1:]:
        if set(totals[section]) != devices:
            odd = sorted(devices ^ set(totals[section]))
            raise SimulationError(f"section {section} of the bias noise run differs in its devices: "
                                  f"{', '.join(odd[:4])}")
    return totals


def bias_noise(corner, band, amp, vctrl, name, means, sense, frequency):
    deck = bias_noise_deck(corner, band, amp, vctrl, means, sense, frequency)
    run(corner, f"{name}_bias", deck)
    folder = corner.folder / f"{name}_bias"
    return device_densities((folder / f"{name}_bias.log").read_text()), run_cost(folder, f"{name}_bias")[0]


# -----------------------------------------------------------------------------
# Oscillator noise at one corner
# -----------------------------------------------------------------------------

def oscillator_noise(corner, band, amp, vctrl, name="pn"):
    """Phase noise of the free-running oscillator, by source. An estimate from simulated sensitivities and device
    noise: ngspice is silent in transient."""
    pair, tail, varactors = oscillator_devices(corner.netlist)
    pair_names = {device.name for device in pair}
    core = {device.nodes[0]: device for device in pair}

    # baseband sensitivities, then the ISF at their frequency
    sense = sensitivities(corner, band, amp, vctrl, name, tail)
    probes = ["outp", "outn", "xvco.tail", "ib_tail"] + sorted(
        {_probe("tail_dac", device.nodes[1]) for device in tail} - {"ib_tail"})
    # The trapezoidal rule runs slow by (w h)^2 / 12, about 0.13 % at the tone runs' step, so the kick spacing
    # is set from the frequency that the finer step will give.
    coarse = (2 * np.pi * sense["frequency"] * TONE_STEP) ** 2 / 12
    fine = (2 * np.pi / STEPS_PER_CYCLE) ** 2 / 12
    estimate = sense["frequency"] * (1 + coarse - fine)
    phases, isf, bias, means, swing, frequency, kick_cost = impulse_sensitivities(corner, band, amp, vctrl, name,
                                                                                  estimate, probes)

    # device noise at the cycle's bias points and at the DC point
    roles = {"p": ("vco_core", [core["outp"]]), "n": ("vco_core", [core["outn"]]), "t": ("tail_dac", tail)}
    grid, white, excess, cycle_cost = cycle_noise(corner, name, phases, roles, bias)
    densities, dc_cost = bias_noise(corner, band, amp, vctrl, name, means, sense, frequency)

    # core pair: drain to tail, white over the cycle and flicker through the ISF's mean
    sources = {group: Source() for group in GROUPS}
    for role, drain in (("p", "outp"), ("n", "outn")):
        h = isf[drain] - isf["tail"]
        flicker = [flicker_rate((phases, h), (phases, _at(grid, excess[role], offset))) for offset in BASEBAND]
        sources["core pair"] = sources["core pair"].add(
            Source(white_rate((phases, h), (phases, white[role])), BASEBAND, np.array(flicker)))

    # tail devices near twice the carrier: the ISF's harmonics only, its mean is in the pushing below
    tail_rf = (white_rate((phases, isf["tail"]), (phases, white["t"]))
               - flicker_rate((phases, isf["tail"]), (phases, white["t"])))
    sources["tail DAC"] = Source(white=max(tail_rf, 0.0))

    # tank devices at the carrier, through the ISF's fundamental at the tank nodes
    differential = 0.5 * (fundamental(phases, isf["outp"]) - fundamental(phases, isf["outn"]))
    shares = {}
    for device, density in densities["carrier"].items():
        group = group_of(device, pair_names, varactors)
        if group in ("core pair", "tail DAC", "ic_bias"):
            continue
        rate = 2 * abs(differential) ** 2 * density
        sources[group] = sources[group].add(Source(white=rate))
        shares[device] = rate / (2 * np.pi * 1e6) ** 2

    # baseband sources through the measured pushing
    for device in densities[f"{BASEBAND[0]:.6e}"]:
        group = group_of(device, pair_names, varactors)
        if group == "core pair":
            continue
        values = np.array([densities[f"{offset:.6e}"][device] for offset in BASEBAND])
        sources[group] = sources[group].add(Source(grid=BASEBAND, baseband=(2 * np.pi) ** 2 * values))
        shares[device] = shares.get(device, 0.0) + densities[f"{1e6:.6e}"][device] / 1e12

    charge_swing = 1.0 / (2 * max(abs(fundamental(phases, isf["outp"])), abs(fundamental(phases, isf["outn"]))))
    details = {"frequency_hz": frequency, "swing_v": swing, "kick_share": KICK_CHARGE / charge_swing,
               "pushing_hz_a": sense["pushing"], "tail_step_a": sense["tail_step"], "itail_a": sense["itail"],
               "high_hz_v": sense["high"], "mid_hz_v": sense["mid"],
               "kick_pushing_hz_a": -float(cycle_mean(phases, isf["tail"])) / (2 * np.pi),
               "symmetry": abs(fundamental(phases, isf["outp"]) + fundamental(phases, isf["outn"]))
               / abs(2 * differential),
               "isf": isf, "phases": phases,
               "devices": {device: float(dbc(share)) for device, share in shares.items() if share > 0}}
    cpu = sense["cpu_s"] + kick_cost + cycle_cost + dc_cost
    return OscillatorNoise(frequency, {group: source for group, source in sources.items()
                                       if source.white > 0 or source.grid is not None}, cpu, details)


def _at(grid, rows, offset):
    """Column of a phase-by-frequency table at one offset, log-log between the sweep's points."""
    rows = np.asarray(rows, dtype=float)
    return np.array([np.exp(np.interp(np.log(offset), np.log(grid), np.log(row + 1e-300))) for row in rows])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench_pn(corner):
    tuning = vco.prepare(corner)
    noise = oscillator_noise(corner, tuning.band, tuning.amp, tuning.vlock)
    details = noise.details
    total = noise.total_dbc(1e6)
    print(f"oscillator at band {tuning.band}, tail code {tuning.amp}, vctrl {tuning.vlock:.4f} V (the lock voltage "
          f"of the tuning fit): {details['frequency_hz'] / 1e9:.5f} GHz, {1e3 * details['swing_v']:.0f} mV "
          f"differential peak")
    print(f"kicks of {KICK_CHARGE * 1e15:g} fC, {100 * details['kick_share']:.2f} % of a tank node's charge swing; "
          f"outp and outn ISF differ from mirror images by {100 * details['symmetry']:.1f} %")
    print(f"pushing {details['pushing_hz_a'] * 1e-9:.2f} MHz/mA from the tone runs "
          f"({details['kick_pushing_hz_a'] * 1e-9:.2f} MHz/mA from the tail ISF's mean), varactor gates "
          f"{details['high_hz_v'] / 1e6:.1f} and {details['mid_hz_v'] / 1e6:.1f} MHz/V")
    for group, value in sorted(noise.by_source(1e6).items(), key=lambda item: -item[1]):
        print(f"  {group:14s} {value:8.2f} dBc/Hz at 1 MHz")
    devices = sorted(details["devices"].items(), key=lambda item: -item[1])[:8]
    print("largest single devices at 1 MHz: " + ", ".join(f"{name} {value:.1f}" for name, value in devices))
    print("pn_1mhz_dbc is an estimate from simulated sensitivities and .noise device densities, "
          "since ngspice's devices are silent in transient")
    figures = {"pn_1mhz_dbc": total, "pn_100khz_dbc": noise.total_dbc(1e5), "pn_10mhz_dbc": noise.total_dbc(1e7),
               "pushing_mhz_ma": details["pushing_hz_a"] * 1e-9, "noise_cpu_s": noise.cpu_s}
    for group, value in noise.by_source(1e6).items():
        label = re.sub(r"\W+", "_", group.lower()).strip("_")
        figures[f"pn_1mhz_{label}_dbc"] = value
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
