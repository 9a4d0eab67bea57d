# =============================================================================
# loop.py                  Closed-loop decks: settle, cycles and loop
# =============================================================================

from dataclasses import dataclass

import numpy as np

from . import measure, model
from .spice import ROOT, SimulationError
from .vco import TARGET_HZ, bits

PERIOD = 10e-9
DIVIDE = 32
FIRST_EDGE = 2e-9             # first reference edge at the ref_in pin

CTRL, BAND, AMP, PUMP, LOCKCFG, BIASCFG = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
CTRL_OPEN = 0x05              # enable and force, pump held off
CTRL_CLOSED = 0x0D            # enable, force and pump enable
LOSS_LIMIT = 3                # LOCKCFG bits 7:6, at reset
AGE_STEP = 4                  # reference cycles per BIASCFG count


@dataclass
class Start:
    band: int
    amp: int
    pump: int
    vlock: float              # V, lock voltage from the tuning curve
    phase_step: float         # s, fb edge after the ref edge at release (positive: fb lags)


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def preset_writes(start, closed, age, lock_count):
    """For a deck whose slow nodes are preset: force, with the pump enable when closed, then a short bias age, the
    codes and the lock count.

    Force goes first because alrix_ctrl holds the bias off and the filter preset on until it leaves IDLE, and
    both undo the presets. The bias then comes on at edge 2 and the pump `age` edges later. The codes apply from
    their own writes, after the reset values for a few cycles, and the new age limit is in place long before the
    count reaches it."""
    return [(1, CTRL, CTRL_CLOSED if closed else CTRL_OPEN), (2, BIASCFG, age // AGE_STEP),
            (3, BAND, start.band), (4, AMP, start.amp), (5, PUMP, start.pump),
            (6, LOCKCFG, (LOSS_LIMIT << 6) | (lock_count - 1))]


# -----------------------------------------------------------------------------
# Logic, co-simulated
# -----------------------------------------------------------------------------

def _pwl(events, vdd):
    """A piecewise-linear source from (time, level) steps with 50 ps edges."""
    points = ["0 0"]
    level = 0
    for time, value in events:
        if value != level:
            points += [f"{time:.6g} {level * vdd:g}", f"{time + 50e-12:.6g} {value * vdd:g}"]
            level = value
    return "pwl(" + " ".join(points) + ")"


def logic_block(vdd, events, jump=0.0, jump_edge=None):
    """alrix_ctrl in d_cosim with its register writes. Inputs change mid-cycle, half a period before the edge that
    samples them, and move with a jump of the reference."""
    strobe = []
    addr = {bit: [] for bit in range(4)}
    data = {bit: [] for bit in range(8)}
    for edge, address, value in events:
        when = edge_time(edge) + (jump if jump_edge is not None and edge >= jump_edge else 0.0)
        setup, hold = when - PERIOD / 2, when + PERIOD / 2
        strobe += [(setup, 1), (hold - 1e-9, 0)]
        for bit in range(4):
            addr[bit] += [(setup, (address >> bit) & 1)]
        for bit in range(8):
            data[bit] += [(setup, (value >> bit) & 1)]
    sources = [f"Vrst rst_src 0 {_pwl([(FIRST_EDGE + PERIOD / 2, 1)], vdd)}",
               "Rrst rst_src rst_n 50",
               f"Vwe we_src 0 {_pwl(strobe, vdd)}",
               "Rwe we_src reg_we 50"]
    sources += [f"Va{bit} a{bit}_src 0 {_pwl(addr[bit], vdd)}\nRa{bit} a{bit}_src reg_a{bit} 50" for bit in range(4)]
    sources += [f"Vd{bit} d{bit}_src 0 {_pwl(data[bit], vdd)}\nRd{bit} d{bit}_src reg_d{bit} 50" for bit in range(8)]
    inputs = ["tap800", "reg_we", *[f"reg_d{bit}" for bit in reversed(range(8))], *[f"reg_a{bit}" for bit in reversed(range(4))],
              "tap400", "cmp", "late", "rst_n", "ref"]
    digital_in = [f"di_{name}" for name in inputs]
    outputs = ["preset_high", "preset_low", "prebias", *[f"rd{bit}" for bit in reversed(range(8))], "cal_fail_level", "lock_level", "bias_en", "cp_en",
               "preset", "pump2", "pump1", "pump0", "amp4", "amp3", "amp2", "amp1", "amp0",
               "band4", "band3", "band2", "band1", "band0"]
    digital_out = [f"do_{name}" for name in outputs]
    return "\n".join([
        *sources,
        f"Ain [{' '.join(inputs)}] [{' '.join(digital_in)}] to_digital",
        f"Actrl [{' '.join(digital_in)}] [{' '.join(digital_out)}] null alrix_logic",
        f"Aout [{' '.join(digital_out)}] [{' '.join(outputs)}] to_level",
        f".model to_digital adc_bridge(in_low={0.4 * vdd:g} in_high={0.6 * vdd:g} rise_delay=10p fall_delay=10p)",
        f".model to_level dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)",
        '.model alrix_logic d_cosim(simulation="alrix_ctrl_cosim.so" delay=10p)',
    ])


# -----------------------------------------------------------------------------
# Reference and bias
# -----------------------------------------------------------------------------

def reference(vdd, jump=0.0, stop=None, jump_edge=None, buffer=True):
    """The reference through 50 ohm, and ref_buf unless the deck holds pll_core with its own. With jump_edge, the
    source is a list of edges, and every edge from jump_edge on comes `jump` later: the loop is still open there,
    so only the phase error at release moves."""
    if jump_edge is None:
        source = f"pulse(0 {vdd:g} {FIRST_EDGE:.6g} 100p 100p 4.9n 10n)"
    else:
        count = int((stop - FIRST_EDGE) / PERIOD) + 1
        rises = [(edge_time(edge) + (jump if edge >= jump_edge else 0.0), PERIOD / 2 - 100e-12)
                 for edge in range(count)]
        source = _ref_edges(vdd, rises)
    lines = [f"Vref refsrc 0 {source}", "Rref refsrc ref_in 50"]
    if buffer:
        lines.append("xref vdd 0 ref_in ref ref_det ref_buf")
    return "\n".join(lines)


BIAS_LOADS = """
xbias vdd 0 bias_on ib_tail ib_cp ib_cml ib_cmp ic_bias
xtl   ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u ng=1
xml   ib_cml  ib_cml  0 0 sg13_lv_nmos w=2u l=1u ng=1
xal   ib_cmp  ib_cmp  0 0 sg13_lv_nmos w=2u l=1u ng=1
"""


# -----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers
# -----------------------------------------------------------------------------

def settle_deck(corner, start, polynomial, load, events, preset, stop, lead=0.0):
    """PFD, lock window, pump, filter and logic on transistors; the oscillator and the divide-by-32 are a phase
    integrator fitted to this corner's tuning curve. v(phase) is the fb phase in cycles beyond 100 MHz and its
    start, which the fb source adds as a constant. `load` is the control-input load measured in the running
    oscillator, and `preset` holds .ic lines for the pump's and ic_bias's slow nodes.

    The integrator holds 100 MHz until the pump is enabled, so that every detector cycle before release sees the
    same error, and the frequency at release is the fit's at the filter voltage then. `lead` moves the fb source
    earlier to make up for the buffer delays that the last trim probe measures."""
    vdd = corner.vdd
    fit = " + ".join(f"({value:.9g})*{_power('v(vctrl)', len(polynomial) - 1 - index)}"
                     for index, value in enumerate(polynomial))
    phase0 = -((FIRST_EDGE + start.phase_step - lead) % PERIOD) / PERIOD
    return f"""
Vdd vdd 0 {vdd:g}
{reference(vdd)}
{BIAS_LOADS}
xbon bias_on bias_en vdd 0 sg13g2_buf_1

* oscillator and dividers, behavioural, fitted at this corner
Bphase 0 phase i = u(v(en_cp) - {vdd / 2:g}) * ({fit} - {TARGET_HZ:g}) / {DIVIDE}
Cphase phase 0 1
Rphase phase 0 1e15
Bfb fb_src 0 v = {vdd / 2:g} * (1 + tanh(20 * sin(2 * pi * (1e8 * time + {phase0:.9g} + v(phase)))))
Rfb fb_src fb_in 50
* tspc_div16's output stage, xout1 and xout2 with their wire estimates Cw16 and Cw17
xfbi fb_n fb_in vdd 0 sg13g2_inv_1
Cfbi fb_n 0 1.1f
xfbb fb fb_n vdd 0 sg13g2_inv_2
Cfbw fb 0 7f
Cvar vctrl 0 {load:.6g}

* detector, lock window, pump and filter
xpfd vdd 0 ref_det fb up upb dn dnb en_cp win_up win_dn pfd
xwin vdd 0 win_up win_dn ref_det late lock_window
xcp  vdd 0 up upb dn dnb ib_cp p2 p1 p0 pre_cp cp_out cp
xlf  vdd 0 cp_out vctrl pre pre_low pre_high loop_filter
xbp2 p2 pump2 vdd 0 sg13g2_buf_1
xbp1 p1 pump1 vdd 0 sg13g2_buf_1
xbp0 p0 pump0 vdd 0 sg13g2_buf_1
xbce en_cp cp_en vdd 0 sg13g2_buf_1
xbpb pre_cp prebias vdd 0 sg13g2_buf_1
xbpr pre preset vdd 0 sg13g2_buf_1
xbpl pre_low preset_low vdd 0 sg13g2_buf_1
xbph pre_high preset_high vdd 0 sg13g2_buf_1
Vcmp cmp 0 0
Vtap tap400 0 0
Vtap8 tap800 0 0

{logic_block(vdd, events)}

* Preset nodes
* The filter nodes start at the trimmed start voltage, which the logic's preset pulls towards vdd/2 until force
* takes effect, and the phase integrator starts at zero. The pump's matching and dummy-branch loops start at the
* operating point of the enabled pump with its output at the lock voltage, the state that the 300-cycle bias age
* reaches from a cold bias with the pump held. ic_bias starts there too, but the logic's reset holds bias_en low
* and pulls its nodes to the rails, so the bias restarts at edge 2 and the prebias switch pulls vp off its preset
* for the first quarter of the age. The age written to BIASCFG must cover that recovery as well.
* rshunt gives the floating filter and phase nodes a DC path, without which the operating point can fail. xmu
* damps the trapezoidal rule slightly: undamped, the run at ff stopped on a time step too small in a latch of
* the PFD's up flip-flop.
.ic v(phase)=0 v(cp_out)={start.vlock:.6g} v(vctrl)={start.vlock:.6g} v(xlf.nz)={start.vlock:.6g}
{preset}
.options method=trap rshunt=1e9 xmu=0.49

* The logic's XSPICE devices make ngspice drop trtol to 1. xtrtol keeps 7, the tolerance of the oscillator decks
* that the tuning fit comes from. At that tolerance the step is capped at 50 ps and the fb source's edges are 175 ps
* long, so that both stay resolved: with 100 ps steps and 17 ps edges the fb edges fell on the time grid, and the
* pump's charge per cycle with them.
.control
set wr_singlescale
set wr_vecnames
save v(ref_det) v(fb) v(vctrl) v(lock_level) v(en_cp) v(cp_out) v(xlf.nz) v(pre)
set xtrtol=7
tran 10p {stop:g} 0 50p
wrdata waves.txt v(ref_det) v(fb) v(vctrl) v(lock_level) v(en_cp) v(cp_out) v(xlf.nz) v(pre)
rusage all
.endc
"""


def _power(name, power):
    return "1" if power == 0 else "*".join([name] * power)


def filter_level(table, filter_loop, when):
    """The voltage that the filter's nodes share out to once the pump is held: their mean at `when`, weighted by
    C1 at nz, C2 at cp_out and C3 at vctrl."""
    weights = {"v(xlf.nz)": filter_loop.c1, "v(cp_out)": filter_loop.c2, "v(vctrl)": filter_loop.c3}
    missing = [name for name in ("time", *weights) if name not in table]
    if missing:
        raise SimulationError(f"the probe wrote no {', '.join(missing)}")
    if not all(np.isfinite(weight) and weight > 0 for weight in weights.values()):
        raise SimulationError(f"no filter level with capacitances {list(weights.values())}")
    time = table["time"]
    if not (time[0] <= when <= time[-1]):
        raise SimulationError(f"the probe ends at {time[-1] * 1e9:.1f} ns, before {when * 1e9:.1f} ns")
    charge = sum(weight * float(np.interp(when, time, table[name])) for name, weight in weights.items())
    return charge / sum(weights.values())


def release_at(table, vdd, column="v(en_cp)"):
    """When the pump enable reaches the pump."""
    rises = measure.crossings(table["time"], table[column], vdd / 2, "rise")
    if rises.size == 0:
        raise SimulationError("the pump was never enabled")
    return float(rises[0])


# -----------------------------------------------------------------------------
# Phase error analysis
# -----------------------------------------------------------------------------

@dataclass
class Settled:
    step: float
    hold: float
    lock: int
    times: np.ndarray
    errors: np.ndarray


def analyse(table, vdd, release):
    times, errors = measure.phase_errors(table["time"], table["v(ref_det)"], table["v(fb)"], vdd / 2)
    after = times > release
    if np.count_nonzero(after) < 40:
        raise SimulationError(f"only {np.count_nonzero(after)} reference cycles after release")
    times, errors = times[after], errors[after]
    hold = measure.settled_deviation(errors, 20)
    lock = int(table["v(lock_level)"][-1] > vdd / 2)
    return Settled(float(errors[0]), hold, lock, times, errors)


def agreement(loop, settled, offset):
    """Model against the raw error, which settles at the static offset that the pump leaves."""
    return model.agreement(loop, settled.times, settled.errors, offset)


# -----------------------------------------------------------------------------
# Transistor decks: every analog block
# -----------------------------------------------------------------------------

def _codes(prefix, code, vdd, width=5):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd * value:g}"
                     for bit, value in zip(reversed(range(width)), bits(code, width)))


def _ref_edges(vdd, rises):
    """ref_in as a PWL with 100 ps edges, one pulse per (rise, high time) given."""
    points = ["0 0"]
    for rise, high in rises:
        points += [f"{rise:.6g} 0", f"{rise + 100e-12:.6g} {vdd:g}", f"{rise + high:.6g} {vdd:g}",
                   f"{rise + high + 100e-12:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def _start_conditions(vdd, start):
    """A 20 mV kick to start the tank, the filter at the lock voltage, and rshunt for the floating nodes."""
    return "\n".join([f".ic v(xpll.outp)={vdd + 0.02:g} v(xpll.outn)={vdd - 0.02:g}",
                      f"+ v(xpll.cp_out)={start.vlock:.6g} v(xpll.vctrl)={start.vlock:.6g} "
                      f"v(xpll.xlf.nz)={start.vlock:.6g}",
                      ".options method=trap rshunt=1e9"])


def cycles_deck(corner, start, rises, enable_at, stop):
    """pll_core with fixed codes and the pump enabled at enable_at; no logic acts during the run."""
    vdd = corner.vdd
    pump_on = f"pwl(0 0 {enable_at:.6g} 0 {enable_at + 50e-12:.6g} {vdd:g})" if enable_at < stop else "0"
    return f"""
.include "{ROOT}/spice/coil.spice"
.include "{ROOT}/spice/vco.spice"
.include "{ROOT}/spice/pll.spice"

Vdd vdd 0 {vdd:g}
Vref refsrc 0 {_ref_edges(vdd, rises)}
Rref refsrc ref_in 50
{_codes("band", start.band, vdd)}
{_codes("amp", start.amp, vdd)}
{_codes("pump", start.pump, vdd, 3)}
Vpre preset 0 0
Vprel preset_low 0 0
Vpreh preset_high 0 0
Vbias bias_en 0 {vdd:g}
Vcpen cp_en 0 {pump_on}
Vpreb prebias 0 0

xpll vdd 0 ref_in ref ref_det out_3g2 out_1g6 fb tap400 late cmp band4 band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0
+ pump2 pump1 pump0 preset cp_en bias_en prebias tap800 preset_low preset_high pll_core
Cl3 out_3g2 0 100f
Cl1 out_1g6 0 100f
xlate late_buf late vdd 0 sg13g2_buf_1
xcmpb cmp_buf cmp vdd 0 sg13g2_buf_1
xtapb tap_buf tap400 vdd 0 sg13g2_buf_1
xtap8b tap8_buf tap800 vdd 0 sg13g2_buf_1

{_start_conditions(vdd, start)}
.control
set wr_singlescale
set wr_vecnames
save v(ref_det) v(fb) v(xpll.outp) v(xpll.outn) v(xpll.vctrl)
tran 6.25p {stop:g} 0 6.25p
let vdiff = v(xpll.outp) - v(xpll.outn)
wrdata waves.txt v(ref_det) v(fb) vdiff v(xpll.vctrl)
rusage all
.endc
"""


def tank_frequency(table, start, stop):
    """The tank's mean frequency over whole periods between start and stop."""
    time = np.asarray(table["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    return measure.frequency(time[inside], np.asarray(table["vdiff"], dtype=float)[inside], 0.0)


def buffer_delay(table, starts, vdd):
    """Mean delay from each ref_in pulse's start to the rise of ref_det after it, through ref_buf and its 50 ohm
    source."""
    ref = measure.crossings(table["time"], table["v(ref_det)"], vdd / 2, "rise")
    delays = []
    for start in starts:
        after = ref[(ref > start) & (ref < start + PERIOD / 2)]
        if after.size == 0:
            raise measure.MeasureError(f"no ref rise within half a period of the ref_in pulse at {start * 1e9:g} ns")
        delays.append(float(after[0] - start))
    if not delays:
        raise measure.MeasureError("no ref_in pulse to measure the reference buffer's delay on")
    return float(np.mean(delays))


def moved_edges(fb_edges, error):
    """fb edges of a run whose chain ran `error` (Hz) above the target, as they come once the preset has taken the
    error out: the chain's phase gathers from its start, so every edge comes later by its time in proportion."""
    return np.asarray(fb_edges, dtype=float) * (1 + error / TARGET_HZ)


def extended(fb_edges, start, cycles):
    """The fb edges up to the first after `start`, then a 100 MHz train from it for `cycles` + 1 edges more."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    first = int(np.searchsorted(fb_edges, start))
    if first >= fb_edges.size:
        raise measure.MeasureError(f"no fb edge after {start * 1e9:g} ns")
    return np.concatenate([fb_edges[:first + 1], fb_edges[first] + PERIOD * np.arange(1, cycles + 2)])


def oscillator_counts(table, fb_edges):
    """Oscillator rising edges counted in each feedback period."""
    vco_edges = measure.crossings(table["time"], table["vdiff"], 0.0, "rise")
    return [int(np.count_nonzero((vco_edges >= start) & (vco_edges < stop)))
            for start, stop in zip(fb_edges[:-1], fb_edges[1:])]


def cycles_reference(fb_edges, error, first, cycles, delay):
    """ref_in pulses on the given fb edges, leading them by `error` from edge `first` on for cycles + 1 edges.

    delay is that of ref_buf with its 50 ohm source, as the probe measured it; the error actually reached is
    measured."""
    rises = []
    for index, edge in enumerate(fb_edges[: first + cycles + 2]):
        rises.append((edge - (error if index >= first else 0.0) - delay, PERIOD / 2))
    return rises


def cycle_errors(ref_edges, fb_edges):
    """Detector error of each fb edge against its nearest ref edge (s, positive where fb lags), and the middle of
    the pump pulse that it drives."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or fb_edges.ndim != 1 or ref_edges.size == 0 or fb_edges.size == 0:
        raise measure.MeasureError(f"{fb_edges.size} fb edges against {ref_edges.size} ref edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise measure.MeasureError("an edge time is not finite")
    nearest = ref_edges[np.argmin(np.abs(fb_edges[:, None] - ref_edges[None, :]), axis=1)]
    errors = fb_edges - nearest
    if np.any(np.abs(errors) >= PERIOD / 4):
        raise measure.MeasureError("an fb edge has no ref edge within a quarter period")
    return errors, 0.5 * (fb_edges + nearest)


def move_error(moves, modelled):
    """Worst of |move / model - 1| over the runs, in percent."""
    moves = np.asarray(moves, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if moves.ndim != 1 or moves.size == 0 or moves.shape != modelled.shape:
        raise measure.MeasureError(f"{moves.size} moves against {modelled.size} modelled moves")
    if not (np.all(np.isfinite(moves)) and np.all(np.isfinite(modelled))) or np.any(modelled == 0):
        raise measure.MeasureError("a move is not finite or the model moves nothing")
    return 100 * float(np.max(np.abs(moves / modelled - 1)))


def loop_deck(corner, start, events, preset, jump, jump_edge, stop):
    """pll_core with alrix_ctrl co-simulated and started through the force bit. `preset` holds .ic entries for the
    slow nodes beyond the filter and the tank kick."""
    vdd = corner.vdd
    return f"""
.include "{ROOT}/spice/coil.spice"
.include "{ROOT}/spice/vco.spice"
.include "{ROOT}/spice/pll.spice"

Vdd vdd 0 {vdd:g}
{reference(vdd, jump, stop, jump_edge, buffer=False)}

xpll vdd 0 ref_in ref ref_det out_3g2 out_1g6 fb tap400 late cmp band4 band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0
+ pump2 pump1 pump0 preset cp_en bias_en prebias tap800 preset_low preset_high pll_core
Cl3 out_3g2 0 100f
Cl1 out_1g6 0 100f

{logic_block(vdd, events, jump, jump_edge)}

{_start_conditions(vdd, start)}
{preset}

* The logic's XSPICE devices make ngspice drop trtol to 1. xtrtol keeps 7, the tolerance of the oscillator and
* cycles decks that the tuning fit and the trims come from.
.control
set wr_singlescale
set wr_vecnames
save v(ref_det) v(fb) v(xpll.vctrl) v(lock_level) v(xpll.en_cp) i(Vdd)
set xtrtol=7
tran 6.25p {stop:g} 0 6.25p
let idd = -i(Vdd)
let en_cp = v(xpll.en_cp)
wrdata waves.txt v(ref_det) v(fb) v(xpll.vctrl) v(lock_level) en_cp idd
rusage all
.endc
"""
