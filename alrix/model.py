# =============================================================================
# model.py                 Linear phase-domain model of the Alrix loop
# =============================================================================

from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg, signal


@dataclass(frozen=True)
class Loop:
    icp: float = 100e-6       # A
    kvco: float = 200e6       # Hz/V
    divide: int = 32
    r1: float = 7e3           # ohm
    c1: float = 250e-12       # F
    c2: float = 10e-12        # F
    r3: float = 20e3          # ohm
    c3: float = 1.2e-12       # F, varactor load
    fref: float = 100e6       # Hz

    def with_(self, **changes):
        return replace(self, **changes)


# -----------------------------------------------------------------------------
# Transfer functions as polynomials in s
# -----------------------------------------------------------------------------

def transimpedance(loop):
    """vctrl over pump current: the R1-C1 zero, C2, and the R3-C3 pole that loads C2."""
    r1, c1, c2, r3, c3 = loop.r1, loop.c1, loop.c2, loop.r3, loop.c3
    # Admittance at the pump node, numerator and denominator kept apart
    # Y = s*C2 + s*C1/(1 + s*R1*C1) + s*C3/(1 + s*R3*C3)
    a = np.polymul([r1 * c1, 1], [r3 * c3, 1])
    y_num = np.polyadd(np.polyadd(np.polymul([c2, 0], a), np.polymul([c1, 0], [r3 * c3, 1])),
                       np.polymul([c3, 0], [r1 * c1, 1]))
    # Z_pump = a / y_num, and vctrl = Z_pump / (1 + s*R3*C3)
    return np.polymul([r1 * c1, 1], [1.0]), y_num


def filter_impedances(loop, frequencies):
    """Impedance at cp_out and transimpedance to vctrl (ohm, complex) of the filter at each frequency (Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    s = 2j * np.pi * frequencies
    num, den = transimpedance(loop)
    z_vctrl = np.polyval(num, s) / np.polyval(den, s)
    return z_vctrl * (1 + s * loop.r3 * loop.c3), z_vctrl


def open_loop(loop):
    """G(s) = Icp Z(s) Kvco / (N s), with the PFD's Icp/2pi and the oscillator's 2pi Kvco/s."""
    num, den = transimpedance(loop)
    return loop.icp * loop.kvco / loop.divide * num, np.polymul(den, [1, 0])


def closed_loop(loop):
    num, den = open_loop(loop)
    return num, np.polyadd(den, num)


def error_transfer(loop):
    num, den = open_loop(loop)
    return den, np.polyadd(den, num)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _response(num, den, frequencies):
    _, h = signal.freqs(num, den, worN=2 * np.pi * frequencies)
    return h


def bandwidth_peaking(loop, points=4000):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB)."""
    frequencies = np.logspace(3, np.log10(loop.fref / 2), points)
    gain = 20 * np.log10(np.abs(_response(*closed_loop(loop), frequencies)))
    below = np.flatnonzero(gain < -3.0103)
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB below its low-frequency gain")
    index = below[0]
    x0, x1 = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
    g0, g1 = gain[index - 1], gain[index]
    bandwidth = 10 ** (x0 + (x1 - x0) * (-3.0103 - g0) / (g1 - g0))
    return bandwidth, max(0.0, float(gain.max()))


def crossover_margin(loop, points=4000):
    """Unity-gain frequency (Hz) and phase margin (degrees) of G."""
    frequencies = np.logspace(3, np.log10(loop.fref / 2), points)
    g = _response(*open_loop(loop), frequencies)
    index = np.flatnonzero(np.abs(g) < 1)[0]
    return frequencies[index], 180 + np.degrees(np.angle(g[index]))


def phase_step(loop, step, times):
    """Phase error (s) after a phase step of `step` seconds at t = 0."""
    _, error = signal.step(signal.lti(*error_transfer(loop)), T=np.asarray(times, dtype=float))
    return step * error


def agreement(loop, times, errors, settled):
    """Largest difference between measured and modelled phase error, in percent of the initial step.

    errors are per reference cycle at times measured from release; settled is their final mean value."""
    times = np.asarray(times, dtype=float)
    measured = np.asarray(errors, dtype=float) - settled
    if times.size < 4 or times.size != measured.size:
        raise ValueError("too few phase errors to compare")
    step = measured[0]
    if abs(step) <= 0:
        raise ValueError("no initial phase step")
    modelled = phase_step(loop, step, times - times[0])
    return 100 * float(np.max(np.abs(measured - modelled))) / abs(step)


# -----------------------------------------------------------------------------
# Pump pulses with the loop open
# -----------------------------------------------------------------------------

def charge_steps(loop, delays):
    """Step response of the filter's transimpedance (ohm) after each delay (s): the time integral of vctrl per
    coulomb put on cp_out at t = 0."""
    num, den = transimpedance(loop)
    a, b, c, d = signal.tf2ss(np.trim_zeros(np.asarray(num, dtype=float), "f"),
                              np.trim_zeros(np.asarray(den, dtype=float), "f"))

    # Unit current step: the state is the top right block of the augmented exponential
    order = a.shape[0]
    augmented = np.zeros((order + 1, order + 1))
    augmented[:order, :order] = a
    augmented[:order, order:] = b
    steps = [float((c @ linalg.expm(augmented * delay)[:order, order:] + d).item())
             for delay in np.asarray(delays, dtype=float)]
    return np.array(steps)


def charge_move(loop, errors, times, end):
    """fb edge displacement (s) at `end` from the pump pulses of the detector errors given, with the loop open.

    Each error (s, positive where fb lags ref) drives Icp for its own length at its time, and the fb phase follows
    Kvco v(vctrl) / N from then to `end`. A lag moves the edge earlier, so the result has the opposite sign."""
    errors = np.asarray(errors, dtype=float)
    times = np.asarray(times, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or errors.shape != times.shape:
        raise ValueError(f"{errors.size} detector errors against {times.size} times")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(times)) and np.isfinite(end)):
        raise ValueError("a detector error or time is not finite")
    if np.any(times > end):
        raise ValueError("a pump pulse falls after the edge that it is to move")
    cycles = loop.kvco / loop.divide * loop.icp * float(np.dot(errors, charge_steps(loop, end - times)))
    return -cycles / loop.fref


# -----------------------------------------------------------------------------
# Loop-gain setting
# -----------------------------------------------------------------------------

PUMP_UNIT  = 25e-6            # A, pump current per code step, code 0 giving one step
PUMP_CODES = 8
LOOP_GAIN  = 1.461e4          # A Hz/V, pump current times measured gain for 1.0 MHz at tt

# loop filter as drawn, typical passives; the first guess of the .ac fit
R1 = 9.39e3
C1 = 199.8e-12
C2 = 3.0e-12
R3 = 3.0e3


def pump_code(gain, product):
    """The pump code whose nominal current times the measured gain is nearest `product` (A Hz/V) in ratio."""
    if not (np.isfinite(gain) and gain > 0 and np.isfinite(product) and product > 0):
        raise ValueError(f"no pump code for gain {gain!r} and product {product!r}")
    ratios = [abs(np.log((code + 1) * PUMP_UNIT * gain / product)) for code in range(PUMP_CODES)]
    return int(np.argmin(ratios))
