# =============================================================================
# measure.py               Waveform measurements for the Alrix benches
# =============================================================================

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path} has no header line")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of its header")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Edges and periods
# -----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def period(t, v, level, skip=0):
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level} after skipping {skip}")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(t, v, level, skip=0):
    return 1.0 / period(t, v, level, skip)


def duty_cycle(t, v, level, skip=0):
    """High time over period, in percent, averaged over whole periods."""
    rises = crossings(t, v, level, "rise")[skip:]
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two whole periods")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {start:.4g} s")
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


# -----------------------------------------------------------------------------
# Loop phase error
# -----------------------------------------------------------------------------

def phase_errors(t, ref, fb, level):
    """Per reference cycle, fb rising edge less the nearest ref rising edge.

    Positive means fb lags ref. Returns the ref edge times and the errors."""
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few edges to pair ref with fb")
    half = 0.5 * float(np.min(np.diff(ref_edges)))
    times, errors = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < half:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no fb edge lies within half a period of a ref edge")
    return np.array(times), np.array(errors)


def settled_deviation(errors, count=20):
    """Largest deviation of the last count errors from their mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count or count < 2:
        raise MeasureError(f"need at least {count} errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error is not finite")
    tail = errors[-count:]
    return float(np.max(np.abs(tail - tail.mean())))


# -----------------------------------------------------------------------------
# Supply
# -----------------------------------------------------------------------------

def supply_power(t, current, vdd, start, stop):
    """Mean power drawn over [start, stop]; current is positive into the circuit."""
    t, current = _trace(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the trace")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    charge = np.trapezoid(current[inside], t[inside])
    return vdd * charge / (t[inside][-1] - t[inside][0])


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------

def band_coverage(bands, target):
    """Continuous coverage around target and the least overlap of adjacent bands.

    bands holds one (f_min, f_max) per band code, in any order. Returns (f_low, f_high, overlap) of the
    continuous span that contains target, and the least overlap between bands adjacent in frequency in that span.
    """
    spans = sorted((float(low), float(high)) for low, high in bands)
    if not spans:
        raise MeasureError("no bands")
    if any(not (np.isfinite(low) and np.isfinite(high)) or high <= low for low, high in spans):
        raise MeasureError("a band is empty or not finite")
    chain = [spans[0]]
    groups = [chain]
    for low, high in spans[1:]:
        if low <= max(h for _, h in chain):
            chain.append((low, high))
        else:
            chain = [(low, high)]
            groups.append(chain)
    for chain in groups:
        low = chain[0][0]
        high = max(h for _, h in chain)
        if low <= target <= high:
            if len(chain) < 2:
                raise MeasureError("the span around the target has a single band, so no overlap")
            reach = [chain[0][1]]
            for _, h in chain[1:]:
                reach.append(max(reach[-1], h))
            overlap = min(reach[index] - chain[index + 1][0] for index in range(len(chain) - 1))
            return low, high, overlap
    raise MeasureError(f"no continuous span of bands holds {target:.6g}")


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def tone_amplitude(t, v, frequency, start, stop):
    """Peak amplitude of the Fourier component of v at frequency over [start, stop], on any time steps.

    The window must hold a whole number of periods within 1 % of a period, or other tones and the mean leak in."""
    t, v = _trace(t, v)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency must be finite and positive, not {frequency!r}")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the trace")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")

    # window ends interpolated, so the sum covers it exactly
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    if times.size < 8 * round(periods):
        raise MeasureError(f"{times.size} points are too few for {round(periods)} periods")
    rotation = np.exp(-2j * np.pi * frequency * (times - start))
    return float(2 * abs(np.trapezoid(values * rotation, times)) / (stop - start))
