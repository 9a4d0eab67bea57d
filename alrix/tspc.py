# =============================================================================
# tspc.py                  Frequency range of the TSPC divide-by-16
# =============================================================================

import os

import numpy as np

from . import measure
from .spice import SimulationError, run, waves

# -----------------------------------------------------------------------------
# Drive and search settings
# -----------------------------------------------------------------------------

# div2's differential peak swing at 3.72 GHz with 0.4 V of tank drive, the top of its own bench, on the extracted
# divider of 5c1435b (div2 bench at tt, ss and ff). A crossing takes the swing of its process corner.
SWING_V       = {"tt": 0.398, "ss": 0.327, "ff": 0.400}
CM_DROP       = 0.26              # V below vdd: 0.6 mA tails into half the 0.89 kohm load, 0.943 V at tt
LOAD          = "w=2u l=6.6u"     # div2's rppd load, the source impedance of each side
EDGE          = 0.4               # ramp as a share of the period: 10-90 % in 0.32 of it, as div2's output at 3.72 GHz

START_HZ      = 1.6e9             # nominal input, whose run also gives the divider's power
STEP_HZ       = 0.32e9
CEILING_HZ    = 4.8e9
RESOLUTION_HZ = 10e6
SETTLE        = 10e-9             # c2c's edges still move by 3 % of a period 8 ns into the run at ss
PERIODS       = 4                 # output periods checked in each run
STEPS         = 50                # time steps an input period
TOLERANCE     = 0.25              # of an input period, on every period; a miscount moves one by a whole period

# Tap and output rising edges, as input periods each
RATIOS        = {"v(fb)": 16, "v(tap400)": 4, "v(tap800)": 2}


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(vdd, swing, frequency):
    """c2c from a CML source at `frequency`, the divider behind it on its own supply, and its next stages."""
    period = 1.0 / frequency
    ramp = EDGE * period
    flat = 0.5 * period - ramp
    high, low = 0.5 * swing, -0.5 * swing
    stop = SETTLE + (PERIODS + 1) * RATIOS["v(fb)"] * period + 2 * period
    step = period / STEPS
    return f"""
Vdd    vdd    0 {vdd:g}
Vtspc  vtspc  0 {vdd:g}

* CML source: div2's swing and edges behind its load resistors
Vcm    cm     0 {vdd - CM_DROP:g}
Vp     srcp   cm pulse({high:g} {low:g} 0 {ramp:g} {ramp:g} {flat:g} {period:g})
Vn     srcn   cm pulse({low:g} {high:g} 0 {ramp:g} {ramp:g} {flat:g} {period:g})
xrp    srcp   d2p 0 rppd {LOAD} m=1 b=0
xrn    srcn   d2n 0 rppd {LOAD} m=1 b=0

* buffer, output port and divider
xc2c   vdd 0 d2p d2n out_1g6 c2c
Cl1    out_1g6 0 100f
xtspc  vtspc 0 out_1g6 fb tap400 tap800 tspc_div16

* next stages: the detector's flip-flop and the counter logic's gates
xff    q qn fb qn vdd vdd 0 sg13g2_dfrbp_1
xl400  n400 tap400 vdd 0 sg13g2_inv_1
xl800  n800 tap800 vdd 0 sg13g2_inv_1

.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
let itspc = -i(Vtspc)
wrdata waves.txt v(fb) v(tap400) v(tap800) v(out_1g6) itspc
.endc
"""


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("edge times must be a finite list")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times do not increase")
    return edges


def spans(edges, period, count):
    """The first `count` periods of rising `edges`, in input periods, or None where the edges are too few."""
    edges = _edges(edges)
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasureError(f"input period must be positive, not {period!r}")
    if edges.size < count + 1:
        return None
    return np.diff(edges[: count + 1]) / period


def worst(values, ratio):
    """The value furthest from `ratio`."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no periods to judge")
    return float(values[np.argmax(np.abs(values - ratio))])


def division(table, frequency, level):
    """Per output, the period furthest from its ratio over the checked window, in input periods (NaN where the
    output has too few edges), and whether every output divides exactly."""
    period = 1.0 / frequency
    found, exact = {}, True
    for name, ratio in RATIOS.items():
        if name not in table:
            raise measure.MeasureError(f"the waves hold no {name}")
        edges = measure.crossings(table["time"], table[name], level, "rise")
        read = spans(edges[edges > SETTLE], period, PERIODS * RATIOS["v(fb)"] // ratio)
        if read is None:
            found[name], exact = float("nan"), False
            continue
        found[name] = worst(read, ratio)
        exact = exact and abs(found[name] - ratio) < TOLERANCE
    return found, exact


def rise_time(t, v, low, high):
    """Mean time from `low` to `high` over the rising edges of v that reach `high` before the next edge starts."""
    starts = measure.crossings(t, v, low, "rise")
    ends = measure.crossings(t, v, high, "rise")
    times = []
    for start, following in zip(starts, np.append(starts[1:], np.inf)):
        inside = ends[(ends > start) & (ends < following)]
        if inside.size:
            times.append(inside[0] - start)
    if not times:
        raise measure.MeasureError(f"no rise from {low:g} to {high:g}")
    return float(np.mean(times))


def highest(divides, start=START_HZ, step=STEP_HZ, ceiling=CEILING_HZ, resolution=RESOLUTION_HZ):
    """The highest frequency that `divides`, stepping up from `start` to the first failure and then bisecting.
    The ceiling is returned where every step divides."""
    if not divides(start):
        raise SimulationError(f"the divider does not divide exactly at {start / 1e9:.3f} GHz, the search's start")
    low, high = start, None
    while high is None:
        trial = low + step
        if trial > ceiling * (1 + 1e-9):
            return low
        if divides(trial):
            low = trial
        else:
            high = trial
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if divides(middle):
            low = middle
        else:
            high = middle
    return low


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench_range(corner):
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in SWING_V:
        raise SimulationError(f"no div2 swing for process {process!r}")
    swing = SWING_V[process]
    level = corner.vdd / 2
    nominal = {}
    runs = []

    def divides(frequency):
        name = f"range{len(runs)}"
        run(corner, name, deck(corner.vdd, swing, frequency))
        table = waves(corner.folder / name)
        found, exact = division(table, frequency, level)
        runs.append(frequency)
        print(f"{name}: {frequency / 1e9:.4f} GHz, worst periods {found['v(fb)']:.3f}, {found['v(tap400)']:.3f} "
              f"and {found['v(tap800)']:.3f} input periods (fb, tap400, tap800): "
              f"{'exact' if exact else 'miscounts'}")
        if frequency == START_HZ and exact:
            fb = measure.crossings(table["time"], table["v(fb)"], level, "rise")
            window = fb[fb > SETTLE][[0, PERIODS]]
            nominal["power"] = measure.supply_power(table["time"], table["itspc"], corner.vdd, *window)
            settled = table["time"] > SETTLE
            nominal["edge"] = rise_time(table["time"][settled], table["v(out_1g6)"][settled], 0.1 * corner.vdd,
                                        0.9 * corner.vdd)
        return exact

    top = highest(divides)
    print(f"div2 swing {swing * 1e3:.0f} mV differential peak, {len(runs)} runs")
    if top >= CEILING_HZ * (1 - 1e-9):
        print(f"every step up to the search's ceiling divided, so fmax_ghz reads as at least {top / 1e9:g} GHz")
    for name, value in (("fmax_ghz", top / 1e9), ("power_mw", 1e3 * nominal["power"]),
                        ("c2c_rise_ps", 1e12 * nominal["edge"])):
        print(f"{name} = {value:.6g}")
