# =============================================================================
# pump.py                  Reference spur and static phase offset
# =============================================================================

import math
import re
import resource

import numpy as np

from . import loop, measure, vco
from .spice import SimulationError, run, waves

FREF              = 1e8
PUMP_CODE         = 3

# oscillator gain
GUESS_BAND        = 16          # first band tried at a corner not in CORNER_BAND
CORNER_BAND       = {"tt": 12, "ss": 10, "ff": 15}   # where the band search ends on the nominal cells
GAIN_TAIL         = 16          # within one code of what calibration finds at tt, ss and ff (15, 15, 16)
BAND_STEP         = 0.006       # relative frequency step a band code near the target, first guess only
BAND_RUNS         = 3
GAIN_LEVELS       = 7
LOCK_SPAN         = 0.15        # V, the band search leaves lock this close to vdd/2
PICK_STOP         = 6e-9
PICK_READ         = 2.5e-9
STEP_START        = 5e-9
STEP_HOLD         = 2e-9
STEP_READ         = 1.5e-9

# detector and pump
ALIGN_STOP        = 3e-9        # past the first ref and fb edges at the detector
ALIGN_TOLERANCE   = 1e-12
RUN_START         = loop.FIRST_EDGE + 0.5 * loop.PERIOD   # between ref edges, past the first pulse pair
RUN_CYCLES        = 2           # three read the offsets within 0.08 ps and the ripple within 0.4 % (design notes, 12.8)
RUN_STOP          = RUN_START + RUN_CYCLES * loop.PERIOD
RUN_STEP          = "100p"
RUN_OPTIONS       = "reltol=1e-4 chgtol=1e-16"
RUN_WINDOW        = (RUN_START, RUN_STOP)
RIPPLE_WINDOW     = (RUN_START, RUN_START + loop.PERIOD)   # first cycle, its centred drift mean inside the run

# lock window
# Trials sit on a grid of WINDOW_RESOLUTION from zero, so the pair of trials that ends a search, and the window read
# from it, do not depend on the guess it started from.
WINDOW_RESOLUTION = 2e-12
WINDOW_RUNS       = 12
WINDOW_STEP       = "10p"       # 20p read the window 1 ps wide
LATE_READ         = 6.5e-9      # into each cycle, about 1 ns after late settles at ss (5.55 ns)
LATCH_SHARE       = 0.14        # of a seen latch's rise delay, fitted to both windows at tt, ss and ff
RACE_NODES        = ("up_long_n", "dn_short_n", "dn_long_n", "up_short_n", "lead_dn", "lag_up")

# Slow nodes of the pump and its bias, preset in the loop deck. After the bias age no current flows in RF and both
# loops have balanced at the output voltage, so the pump and ic_bias sit at the operating point that settled_deck
# solves. Through the logic's 300-cycle age from the bias-off operating point, the pump held, every node below came
# within 0.2 mV of it 1.03 us after the start at tt and 1.13 us at ss. ic_bias's enable pulls its own nodes to the
# rails while alrix_ctrl is in reset, so in the loop deck those presets are lost within 10 ns and the bias restarts
# in about 150 ns.
SETTLED_PUMP = ("nb",                                             # RF and CB
                "vp", "rep", "rn", "rp", "vd1", "vf1", "vf2",     # matching loop and its amplifier
                "vg1", "vg2", "vtn", "vtp", "vvcn", "vvcp", "vpx", "vnz",
                "bs", "dummy", "bd1", "bf1", "bf2",               # dummy-branch loop and its amplifier
                "bg1", "bg2", "btn", "btp", "bvcn", "bvcp", "bpx", "bnz", "pbias")
SETTLED_BIAS = ("pair_gate", "res_gate", "tail_mirror", "res_mirror", "cascode_gate", "cascode_mid", "vres")


# -----------------------------------------------------------------------------
# Figures from measured values
# -----------------------------------------------------------------------------

def spur_dbc(kvco, amplitude, fref=FREF):
    """Sideband of narrow-band FM from a control ripple of peak amplitude (V) at fref, with kvco in Hz/V."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("fref", fref)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} must be finite and positive, not {value!r}")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def offset_time(charge, current, skew=0.0):
    """Static phase offset (s) from the net charge a cycle at the pump current, with fb `skew` behind ref.

    A lag of fb widens the up pulse and adds current * skew to the charge, so that part is taken off."""
    if not (np.isfinite(charge) and np.isfinite(current) and current > 0 and np.isfinite(skew)):
        raise measure.MeasureError(f"no offset from charge {charge!r}, current {current!r} and skew {skew!r}")
    return charge / current - skew


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"no worst of {values!r}")
    return float(values[np.argmax(np.abs(values))])


def window_edge(trials):
    """The error magnitude at which late sets, halfway between the largest error that left it clear and the smallest
    that set it. `trials` holds (error magnitude, late) pairs on one side, in any order."""
    trials = [(float(error), bool(late)) for error, late in trials]
    if not trials or not all(np.isfinite(error) and error >= 0 for error, _ in trials):
        raise measure.MeasureError(f"no window from {trials!r}")
    clear = [error for error, late in trials if not late]
    tripped = [error for error, late in trials if late]
    if not clear or not tripped:
        raise measure.MeasureError(f"late is {'never' if not tripped else 'always'} set over {sorted(trials)}")
    if max(clear) >= min(tripped):
        raise measure.MeasureError(f"late is set at {min(tripped) * 1e12:.2f} ps but clear at "
                                   f"{max(clear) * 1e12:.2f} ps")
    return 0.5 * (max(clear) + min(tripped))


def next_trials(tried, guess, resolution=WINDOW_RESOLUTION):
    """The errors to try next on one side, none once the largest clear and the smallest late trial lie within
    `resolution`. `tried` holds (error, late) pairs, and an error of zero counts as clear.

    The first two trials straddle `guess` on a grid of `resolution`. While every trial falls on one side of the
    window, one more steps on past them, a grid step at a time twice and then by a step that doubles, and a gap
    between a clear and a late trial is halved on the grid."""
    if not (np.isfinite(guess) and guess > 0) or not all(np.isfinite(error) and error >= 0 for error, _ in tried):
        raise measure.MeasureError(f"no search from {tried!r} and a guess of {guess!r}")
    clear = max([error for error, late in tried if not late], default=0.0)
    late = min([error for error, late in tried if late], default=math.inf)
    if clear >= late:
        raise measure.MeasureError(f"late is set at {late * 1e12:.2f} ps but clear at {clear * 1e12:.2f} ps")
    slack = 1e-9 * resolution
    if late - clear <= resolution + slack:
        return []

    if not tried:
        low = resolution * max(math.floor(guess / resolution + 1e-9), 1)
        return [low, low + resolution]
    step = resolution * 2 ** max(len(tried) - 3, 0)
    if math.isinf(late):
        return [clear + step]
    if all(is_late for _, is_late in tried) and late - step > clear + slack:
        return [late - step]
    return [resolution * round(0.5 * (clear + late) / resolution)]


def window_margin(offsets, window_up, window_dn):
    """The least distance from a static offset to the lock window on its side.

    A positive offset lets fb lead in lock, so dn is the wider pulse and the window measured with fb early applies.
    A negative one lets fb lag and meets the window measured with fb late (up wider)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError(f"no margin for offsets {offsets!r}")
    for name, value in (("window_up", window_up), ("window_dn", window_dn)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} must be finite and positive, not {value!r}")
    return float(np.min(np.where(offsets >= 0, window_dn - offsets, window_up + offsets)))


def cycle_charges(t, current, start, cycles, period=loop.PERIOD):
    """Net charge of `current` in each of `cycles` whole periods from `start`."""
    if not (isinstance(cycles, int) and cycles > 0):
        raise measure.MeasureError(f"no charges over {cycles!r} cycles")
    return [measure.supply_power(t, current, 1.0, start + index * period, start + (index + 1) * period) * period
            for index in range(cycles)]


def late_levels(table, vdd, times):
    """The late flag at each time, as read from v(late). A level between the rails is an error."""
    t, late = table["time"], table["v(late)"]
    if not (t[0] <= min(times) and max(times) <= t[-1]):
        raise measure.MeasureError(f"the trace does not reach {min(times):.4g} to {max(times):.4g} s")
    levels = np.interp(times, t, late)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise measure.MeasureError(f"late sits between the rails: {levels} V")
    return levels > 0.5 * vdd


def window_guess(table, vdd, after, share=LATCH_SHARE):
    """Where late should set with fb late and with fb early, from the lock window's races in the cycles after
    `after`, as error magnitudes at the detector inputs.

    With fb late by e, dn_short_n and up_long_n race, and dn_seen needs lead_dn, which dn_short_n's fall raises, to
    win before up_long_n falls. The race is decided `share` of the way through lead_dn's rise delay, so the window
    on that side is e plus the time left between the two. The early side is the mirror image, with up_short_n,
    dn_long_n and lag_up."""
    times, errors = measure.phase_errors(table["time"], table["v(ref_det)"], table["v(fb)"], vdd / 2)
    keep = times > after
    if not np.any(keep):
        raise measure.MeasureError(f"no ref edge after {after:.4g} s")
    edges = {}
    for node in RACE_NODES:
        name = f"v(xwin.{node})"
        if name not in table:
            raise measure.MeasureError(f"the trace holds no {name}")
        edges[node] = measure.crossings(table["time"], table[name], vdd / 2,
                                        "rise" if node in ("lead_dn", "lag_up") else "fall")

    guesses = []
    for edge, error in zip(times[keep], errors[keep]):
        found = {}
        for node, crossing in edges.items():
            inside = crossing[(crossing > edge) & (crossing < edge + loop.PERIOD / 2)]
            if inside.size == 0:
                raise measure.MeasureError(f"{node} does not switch after the ref edge at {edge:.4g} s")
            found[node] = inside[0]
        late_side = error + found["up_long_n"] - found["dn_short_n"] - share * (found["lead_dn"] - found["dn_short_n"])
        early_side = -error + found["dn_long_n"] - found["up_short_n"] - share * (found["lag_up"] - found["up_short_n"])
        guesses.append((late_side, early_side))
    late_side, early_side = np.mean(guesses, axis=0)
    if not (late_side > 0 and early_side > 0):
        raise measure.MeasureError(f"the races leave no window ({late_side * 1e12:.2f} and {early_side * 1e12:.2f} ps)")
    return float(late_side), float(early_side)


def ripple(t, v, frequency, start, stop):
    """Peak amplitude at `frequency` over [start, stop] once the drift is taken off. The trace must reach half a
    period beyond the window at each end.

    The filter integrates the pump's net charge, so vctrl drifts, and a ramp alone would add 2 * slope / omega to
    the amplitude. The drift is the mean over one period centred on each point, which holds none of the periodic
    part."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("time and value must be finite traces of one shape")
    if not (np.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError(f"frequency must be finite and positive, not {frequency!r}")
    half = 0.5 / frequency
    slack = 1e-6 * half
    if not (t[0] <= start - half + slack and start < stop and stop + half <= t[-1] + slack):
        raise measure.MeasureError(f"the trace does not reach half a period around {start:.4g} to {stop:.4g} s")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    drift = (np.interp(times + half, t, area) - np.interp(times - half, t, area)) * frequency
    return measure.tone_amplitude(times, values - drift, frequency, start, stop)


def node_voltages(text, nodes):
    """The voltages that ngspice printed as `v(node) = value`, for each node named."""
    found = {}
    for node in nodes:
        match = re.search(rf"^\s*v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", text, re.I | re.M)
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise measure.MeasureError(f"no voltage of {node} in the printout")
        found[node] = value
    return found


def ic_lines(voltages, prefix, bias_prefix):
    """.ic lines for voltages read at xcp and xbias, renamed to the instances of another deck."""
    renames = {"xcp": prefix, "xbias": bias_prefix}
    entries = []
    for node, value in voltages.items():
        instance, _, name = node.partition(".")
        if instance not in renames or not name:
            raise measure.MeasureError(f"{node} is not a node of xcp or xbias")
        entries.append(f"v({renames[instance]}.{name})={value:.6g}")
    return "\n".join(".ic " + " ".join(entries[index: index + 6]) for index in range(0, len(entries), 6))


# -----------------------------------------------------------------------------
# Oscillator gain figures
# -----------------------------------------------------------------------------

def staircase(levels, start, hold, ramp=100e-12):
    """A PWL text that holds each level in turn, and the time at which each level ends."""
    levels = [float(level) for level in levels]
    if not levels or not all(np.isfinite(levels)) or not (start > 0 and hold > ramp):
        raise measure.MeasureError(f"no staircase of {levels!r} from {start!r} s by {hold!r} s")
    points = [(0.0, levels[0])]
    ends = [start]
    for level in levels[1:]:
        points += [(ends[-1], points[-1][1]), (ends[-1] + ramp, level)]
        ends.append(ends[-1] + hold)
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")", ends


def window_gain(levels, frequencies, degree=3):
    """The largest gain of frequency against vctrl between the lowest and highest level, and the polynomial fitted
    through every point. The levels may come in any order.

    The largest gain is the steepest secant between neighbouring levels or the steepest slope of the fit, whichever
    is the larger: a secant reads low at a peak or an end, and the fit guards against a narrow peak between
    levels."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.size < degree + 1 or levels.shape != frequencies.shape:
        raise measure.MeasureError(f"{levels.size} levels against {frequencies.size} frequencies")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("levels and frequencies must be finite")
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError(f"levels repeat: {levels}")
    secants = np.diff(frequencies) / np.diff(levels)
    if np.any(secants <= 0):
        raise measure.MeasureError(f"frequency does not rise with vctrl: {secants / 1e6} MHz/V")
    polynomial = np.polyfit(levels, frequencies, degree)
    slopes = np.polyval(np.polyder(polynomial), np.linspace(levels[0], levels[-1], 201))
    return float(max(secants.max(), slopes.max())), polynomial


def next_band(code, frequency, target=vco.TARGET_HZ, step=BAND_STEP):
    """The slowest band code predicted to reach `target`, from band `code` running at `frequency` at the same
    control voltage. Each higher code runs slower by a relative `step`."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(step) and step > 0):
        raise measure.MeasureError(f"no band from {frequency!r} Hz at a step of {step!r}")
    move = math.floor(math.log(frequency / target) / math.log1p(step) + 1e-9)
    return int(min(max(code + move, 0), vco.CODES - 1))


def band_step(code_a, frequency_a, code_b, frequency_b):
    """Relative frequency step a code between two measured bands."""
    if code_a == code_b or not (frequency_a > 0 and frequency_b > 0):
        raise measure.MeasureError(f"no step from bands {code_a} and {code_b}")
    step = (frequency_a / frequency_b) ** (1.0 / (code_b - code_a)) - 1.0
    if not (np.isfinite(step) and step > 0):
        raise measure.MeasureError(f"bands {code_a} and {code_b} do not slow with code")
    return step


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# A mismatch sample draws its devices in the order in which a deck names them, so every deck here names the bias
# and the pump first and the detector next. They are then the same circuit in every run of one sample.

def _pump(vdd, code):
    """ic_bias, on from the operating point, and the pump at `code`, enabled, driving pump_out."""
    codes = "\n".join(f"Vp{bit} p{bit} 0 {vdd * value:g}" for bit, value in zip((2, 1, 0), vco.bits(code, 3)))
    return f"""
Vdd vdd 0 {vdd:g}
Vbon bias_on 0 {vdd:g}
{loop.BIAS_LOADS}
xcp  vdd 0 up upb dn dnb ib_cp p2 p1 p0 pre_cp pump_out cp
{codes}
Ven en_cp 0 {vdd:g}
Vprebias pre_cp 0 0
"""


def _detector(vdd, fb_delay, errors=None):
    """ref_det from ref_buf, fb through the divider's output stage, the detector and the lock window.
    With `errors`, fb is a list of edges and the edge of cycle k comes errors[k] late."""
    if errors is None:
        source = f"pulse(0 {vdd:g} {fb_delay:.6g} 100p 100p 4.9n 10n)"
    else:
        source = loop._ref_edges(vdd, [(fb_delay + index * loop.PERIOD + error, loop.PERIOD / 2 - 100e-12)
                                       for index, error in enumerate(errors)])
    return f"""
{loop.reference(vdd)}
Vfb fbsrc 0 {source}
Rfb fbsrc fb_in 50
* tspc_div16's output stage, xout1 and xout2 with their wire estimates Cw16 and Cw17
xfbi fb_n fb_in vdd 0 sg13g2_inv_1
Cfbi fb_n 0 1.1f
xfbb fb fb_n vdd 0 sg13g2_inv_2
Cfbw fb 0 7f
xpfd vdd 0 ref_det fb up upb dn dnb en_cp win_up win_dn pfd
xwin vdd 0 win_up win_dn ref_det late lock_window
xlate late_load late vdd 0 sg13g2_buf_1
"""


def current_deck(vdd, code, levels):
    """Up and dn currents of the pump, each held on alone, into pump_out held at each level in turn."""
    lines = []
    for index, level in enumerate(levels):
        lines += [f"alter Vout dc={level:.6g}",
                  f"alter Vup dc={vdd:g}", "alter Vupb dc=0", "alter Vdn dc=0", f"alter Vdnb dc={vdd:g}",
                  "op", f"let iup{index} = i(Vout)", f"print iup{index}",
                  "alter Vup dc=0", f"alter Vupb dc={vdd:g}", f"alter Vdn dc={vdd:g}", "alter Vdnb dc=0",
                  "op", f"let idn{index} = -i(Vout)", f"print idn{index}"]
    control = "\n".join(lines)
    return f"""
{_pump(vdd, code)}
Vout pump_out 0 {vdd / 2:g}
Vup  up   0 0
Vupb upb  0 {vdd:g}
Vdn  dn   0 0
Vdnb dnb  0 {vdd:g}

.control
{control}
.endc
"""


def settled_deck(vdd, code, level):
    """The operating point of the bias and the enabled pump, its output held at `level` and its switches off."""
    nodes = [f"xcp.{node}" for node in SETTLED_PUMP] + [f"xbias.{node}" for node in SETTLED_BIAS]
    return f"""
{_pump(vdd, code)}
Vout pump_out 0 {level:.6g}
Vup  up   0 0
Vupb upb  0 {vdd:g}
Vdn  dn   0 0
Vdnb dnb  0 {vdd:g}

* The decks that take these presets run with rshunt, and without it here the replica node rep sat 1.3 mV and vp
* 0.19 mV away from the state that they reach at tt.
.options rshunt=1e9

.control
op
print {' '.join(f'v({node})' for node in nodes)}
.endc
"""


def _filter(level, load):
    """The loop filter and the varactor load on pump_out through Vsense, every filter node started at `level`."""
    return f"""Vsense pump_out cp_out 0
Vpre preset 0 0
xlf  vdd 0 cp_out vctrl preset 0 0 loop_filter
Cvar vctrl 0 {load:g}

.ic v(cp_out)={level:.6g} v(vctrl)={level:.6g} v(xlf.nz)={level:.6g}"""


def window_deck(vdd, code, fb_delay, errors, level, load):
    """The filter deck's circuit, named in the same order, with the fb edge of cycle k errors[k] late. late is
    read LATE_READ into each cycle."""
    stop = loop.FIRST_EDGE + (len(errors) - 1) * loop.PERIOD + LATE_READ + 0.1e-9
    return f"""
{_pump(vdd, code)}
{_detector(vdd, fb_delay, errors)}
{_filter(level, load)}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(ref_det) v(fb) v(late)
tran 5p {stop:.6g} 0 {WINDOW_STEP}
wrdata waves.txt v(ref_det) v(fb) v(late)
.endc
"""


def filter_deck(vdd, code, fb_delay, level, stop, load, step=RUN_STEP, options=RUN_OPTIONS):
    """The pump into the loop filter and the varactor load, every filter node started at `level`. Vsense reads the
    pump's current into the filter.

    The tolerances are tight because the net charge a cycle is about 2 % of each pulse's charge. At the default
    tolerances and a 20 ps step limit it came out 15 % high at tt, and it moved with the step limit."""
    races = " ".join(f"v(xwin.{node})" for node in RACE_NODES)
    return f"""
{_pump(vdd, code)}
{_detector(vdd, fb_delay)}
{_filter(level, load)}
.options method=trap rshunt=1e9 {options}
.control
set wr_singlescale
set wr_vecnames
save v(ref_det) v(fb) v(vctrl) i(Vsense) {races}
tran 5p {stop:g} 0 {step}
wrdata waves.txt v(ref_det) v(fb) v(vctrl) i(Vsense) {races}
.endc
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def cpu_seconds():
    """CPU time of every finished simulator run of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _timed(name, start):
    seconds = cpu_seconds() - start
    print(f"{name}: {seconds:.1f} CPU s")
    return seconds


def pump_currents(corner, code, levels):
    """(up, dn) of the transistor pump at each output level, in one run."""
    start = cpu_seconds()
    figures, _ = run(corner, "pump_current", current_deck(corner.vdd, code, levels))
    _timed("pump_current", start)
    names = [name for index in range(len(levels)) for name in (f"iup{index}", f"idn{index}")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"pump_current printed no {', '.join(missing)}")
    return [(figures[f"iup{index}"], figures[f"idn{index}"]) for index in range(len(levels))]


def pump_current(corner, code, vout):
    """Up and dn currents of the transistor pump, each held on, into a node at vout."""
    return pump_currents(corner, code, [vout])[0]


def skew(table, vdd, after, least=3):
    """Mean of fb less ref rising edges at the detector inputs, over the edges after `after`, at least `least` of
    them."""
    times, errors = measure.phase_errors(table["time"], table["v(ref_det)"], table["v(fb)"], vdd / 2)
    errors = errors[times > after]
    if errors.size < least:
        raise SimulationError(f"only {errors.size} edge pairs after {after:.3g} s")
    return float(np.mean(errors))


def first_skew(table, vdd):
    """fb less ref at the detector inputs, from the first rising edge of each."""
    ref = measure.crossings(table["time"], table["v(ref_det)"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    if ref.size == 0 or fb.size == 0:
        raise SimulationError(f"{ref.size} ref and {fb.size} fb edges")
    lag = float(fb[0] - ref[0])
    if abs(lag) >= loop.PERIOD / 2:
        raise SimulationError(f"the first fb edge is {lag * 1e9:.3f} ns from the first ref edge")
    return lag


def align(corner, code):
    """The fb source delay that puts the fb edges on the ref edges at the detector.

    A shift of the fb source shifts its edges by the same time, so the first edge of one run gives the delay, and
    every later run checks its own edges. The first edge sits within 0.01 ps of the later ones at tt."""
    name = "pump_align"
    start = cpu_seconds()
    run(corner, name, filter_deck(corner.vdd, code, loop.FIRST_EDGE, corner.vdd / 2, ALIGN_STOP,
                                  vco.CONTROL_LOAD[corner.cap]))
    seconds = cpu_seconds() - start
    lag = first_skew(waves(corner.folder / name), corner.vdd)
    print(f"{name}: {seconds:.1f} CPU s, fb {lag * 1e12:+.3f} ps from ref before the shift")
    return loop.FIRST_EDGE - lag


def level_run(corner, name, code, fb_delay, level):
    """Net charge into the filter a cycle and fb's skew behind ref over the last whole cycles of a run from every
    filter node at `level`, and the vctrl ripple at the reference over the first of them.

    The ripple's drift is a mean centred on each point, so its window must end half a period before the run. Read
    over the first cycle, it lets the run end with the charge window."""
    start = cpu_seconds()
    run(corner, name, filter_deck(corner.vdd, code, fb_delay, level, RUN_STOP, vco.CONTROL_LOAD[corner.cap]))
    seconds = cpu_seconds() - start
    table = waves(corner.folder / name)
    window, stop = RUN_WINDOW
    lag = skew(table, corner.vdd, window, RUN_CYCLES)
    print(f"{name}: {seconds:.1f} CPU s, fb {lag * 1e12:+.3f} ps from ref")
    if abs(lag) > ALIGN_TOLERANCE:
        raise SimulationError(f"{name}: fb is {lag * 1e12:.2f} ps from ref")
    current = measure.supply_power(table["time"], table["i(Vsense)"], 1.0, window, stop)
    amplitude = ripple(table["time"], table["v(vctrl)"], FREF, *RIPPLE_WINDOW)
    charges = cycle_charges(table["time"], table["i(Vsense)"], window, RUN_CYCLES)
    print(f"{name}: {', '.join(f'{charge * 1e15:.4f}' for charge in charges)} fC in each cycle")
    return current * loop.PERIOD, lag, amplitude


def cycle_errors(table, vdd, cycles):
    """fb less ref at the detector in each of the first `cycles` reference cycles."""
    times, errors = measure.phase_errors(table["time"], table["v(ref_det)"], table["v(fb)"], vdd / 2)
    found = []
    for index in range(cycles):
        nominal = loop.FIRST_EDGE + index * loop.PERIOD
        inside = np.abs(times - nominal) < loop.PERIOD / 2
        if np.count_nonzero(inside) != 1:
            raise SimulationError(f"{np.count_nonzero(inside)} ref edges paired in cycle {index}")
        found.append(float(errors[inside][0]))
    return found


def lock_window(corner, code, fb_delay, level, guess):
    """The lock window with fb late (up wider) and fb early (dn wider), as errors at the detector inputs, searched
    from `guess`, its expected (late, early) pair.

    Each run holds an aligned cycle, which must leave late clear and counts as a clear trial on both sides, then one
    cycle for every error that next_trials gives on either side. No trial is placed in the first cycle, which read
    the window about 1 ps narrower than a later cycle on a tt mismatch sample. The deck names its devices as the
    filter deck does, so a mismatch sample is the same circuit."""
    vdd = corner.vdd
    tried = {1: [], -1: []}
    trials = {1: [], -1: []}
    start = cpu_seconds()
    for count in range(WINDOW_RUNS + 1):
        try:
            shifts = {side: next_trials(tried[side], expected) for side, expected in zip((1, -1), guess)}
        except measure.MeasureError as error:
            raise SimulationError(f"lock window: {error}") from None
        cycles = [(side, shift) for side in (1, -1) for shift in shifts[side]]
        if not cycles:
            break
        if count == WINDOW_RUNS:
            raise SimulationError(f"lock window still open after {WINDOW_RUNS} runs: {tried}")

        name = f"pump_window{count}"
        errors = [0.0] + [side * shift for side, shift in cycles]
        run(corner, name, window_deck(vdd, code, fb_delay, errors, level, vco.CONTROL_LOAD[corner.cap]))
        table = waves(corner.folder / name)
        seen = cycle_errors(table, vdd, len(errors))
        late = late_levels(table, vdd, [loop.FIRST_EDGE + index * loop.PERIOD + LATE_READ
                                        for index in range(len(errors))])
        if late[0]:
            raise SimulationError(f"{name}: late is set with fb on ref ({seen[0] * 1e12:+.2f} ps)")

        for index, (side, shift) in enumerate(cycles, start=1):
            if np.sign(seen[index]) != side:
                raise SimulationError(f"{name}: cycle {index} has {seen[index] * 1e12:+.2f} ps, "
                                      f"not of sign {side:+d}")
            tried[side].append((shift, late[index]))
            trials[side] += [(abs(seen[0]), False), (abs(seen[index]), late[index])]
    seconds = cpu_seconds() - start
    print(f"pump_window: {seconds:.1f} CPU s, {count} runs from {guess[0] * 1e12:.2f} and {guess[1] * 1e12:.2f} ps")
    try:
        return window_edge(trials[1]), window_edge(trials[-1])
    except measure.MeasureError as error:
        raise SimulationError(f"lock window: {error}") from None


def gain_run(corner, band, levels):
    """Frequencies of the oscillator in `band` at each control level, in one run."""
    name = f"gain_band{band}"
    pwl, ends = staircase(levels, STEP_START, STEP_HOLD)
    stop = ends[-1]
    start = cpu_seconds()
    run(corner, name, vco.tank_deck(corner, band, GAIN_TAIL, pwl, stop, stop - STEP_START + STEP_READ + 0.2e-9))
    _timed(name, start)
    table = waves(corner.folder / name)
    frequencies = []
    for end in ends:
        inside = (table["time"] >= end - STEP_READ) & (table["time"] <= end)
        try:
            frequencies.append(measure.frequency(table["time"][inside], table["vdiff"][inside], 0.0))
        except measure.MeasureError as error:
            raise SimulationError(f"{name}: the tank does not oscillate ({error})") from None
    return np.array(frequencies)


def band_frequency(corner, band, level):
    """Frequency of the oscillator in `band` with vctrl at `level`, from a short run."""
    name = f"gain_pick{band}"
    start = cpu_seconds()
    frequency = vco.tone(corner, name, band, GAIN_TAIL, level, stop=PICK_STOP, record=PICK_READ).frequency
    _timed(name, start)
    return frequency


def gain_band(corner):
    """The slowest band that reaches the target at vdd/2 - LOCK_SPAN, and its frequency there.

    A band that locks within LOCK_SPAN of vdd/2 runs below the target at vdd/2 - LOCK_SPAN, so it is slower than
    this band."""
    level = corner.vdd / 2 - LOCK_SPAN
    guess = CORNER_BAND.get(corner.name, GUESS_BAND)
    known = {guess: band_frequency(corner, guess, level)}
    code = next_band(guess, known[guess])
    for _ in range(BAND_RUNS):
        if code in known:
            break
        known[code] = band_frequency(corner, code, level)
        nearest = min((other for other in known if other != code), key=lambda other: abs(other - code))
        code = next_band(code, known[code], step=band_step(nearest, known[nearest], code, known[code]))
    reaching = [band for band in known if known[band] >= vco.TARGET_HZ]
    if not reaching:
        raise SimulationError(f"no band measured reaches {vco.TARGET_HZ / 1e9:g} GHz at {level:.3f} V: "
                              f"{', '.join(f'{band} at {known[band] / 1e9:.4f} GHz' for band in sorted(known))}")
    band = max(reaching)
    return band, known[band]


def oscillator_gain(corner):
    """The oscillator's largest gain over the control window, its gain at vdd/2, and the band measured.

    The spur grows with the gain, so the largest gain anywhere in the window bounds it from above wherever the loop
    locks. A faster band has more gain, and no band that can lock within LOCK_SPAN of vdd/2 runs faster than the
    one measured."""
    vdd = corner.vdd
    band, _ = gain_band(corner)
    levels = np.linspace(vco.WINDOW_MARGIN, vdd - vco.WINDOW_MARGIN, GAIN_LEVELS)
    frequencies = gain_run(corner, band, levels)
    largest, polynomial = window_gain(levels, frequencies)
    print(f"gain band {band}: {', '.join(f'{f / 1e9:.5f}' for f in frequencies)} GHz at "
          f"{', '.join(f'{v:.3f}' for v in levels)} V")
    return largest, float(np.polyval(np.polyder(polynomial), vdd / 2)), band


def settled_nodes(corner, code, level, prefix):
    """.ic lines that start the pump at `prefix`, and the ic_bias beside it, as the bias age leaves them."""
    name = "pump_settled"
    start = cpu_seconds()
    _, folder = run(corner, name, settled_deck(corner.vdd, code, level))
    _timed(name, start)
    nodes = [f"xcp.{node}" for node in SETTLED_PUMP] + [f"xbias.{node}" for node in SETTLED_BIAS]
    try:
        voltages = node_voltages((folder / f"{name}.log").read_text(), nodes)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    parent = prefix.rpartition(".")[0]
    return ic_lines(voltages, prefix, f"{parent}.xbias" if parent else "xbias")


def static_offset(corner, code, level):
    """Static phase offset (s) of the detector and pump at `code` with the filter at `level`. It is positive when
    the pump sources charge with fb on ref, so that the locked loop lets fb lead."""
    fb_delay = align(corner, code)
    charge, lag, _ = level_run(corner, "pump_offset", code, fb_delay, level)
    up, down = pump_current(corner, code, level)
    return offset_time(charge, 0.5 * (up + down), lag)


def measure_pump(corner):
    """Reference spur (dBc) and static phase offset (ps) of the transistor detector and pump at this corner."""
    start = cpu_seconds()
    vdd = corner.vdd
    gain, centre, band = oscillator_gain(corner)
    fb_delay = align(corner, PUMP_CODE)

    # charge and ripple over the control window
    levels = (vco.WINDOW_MARGIN, vdd / 2, vdd - vco.WINDOW_MARGIN)
    currents = pump_currents(corner, PUMP_CODE, levels)
    offsets, amplitudes = [], []
    for name, level, (up, down) in zip(("low", "mid", "high"), levels, currents):
        charge, lag, amplitude = level_run(corner, f"pump_{name}", PUMP_CODE, fb_delay, level)
        offsets.append(offset_time(charge, 0.5 * (up + down), lag))
        amplitudes.append(amplitude)
    up, down = currents[1]
    try:
        guess = window_guess(waves(corner.folder / "pump_mid"), vdd, RUN_WINDOW[0])
    except measure.MeasureError as error:
        raise SimulationError(f"pump_mid: {error}") from None
    window_up, window_dn = lock_window(corner, PUMP_CODE, fb_delay, vdd / 2, guess)

    return {"spur_dbc": spur_dbc(gain, max(amplitudes)), "offset_ps": 1e12 * abs(worst(offsets)),
            "window_up_ps": 1e12 * window_up, "window_dn_ps": 1e12 * window_dn,
            "window_margin_ps": 1e12 * window_margin(offsets, window_up, window_dn),
            "offset_low_ps": 1e12 * offsets[0], "offset_mid_ps": 1e12 * offsets[1],
            "offset_high_ps": 1e12 * offsets[2], "ripple_uv": 1e6 * max(amplitudes),
            "kvco_max_mhz_v": gain / 1e6, "kvco_mid_mhz_v": centre / 1e6, "gain_band": band,
            "icp_up_ua": 1e6 * up, "icp_dn_ua": 1e6 * down, "cpu_s": cpu_seconds() - start}
