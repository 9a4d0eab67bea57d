# =============================================================================
# pump.py                  Reference spur and static phase offset
# =============================================================================

import math

import numpy as np

from . import loop, measure, vco
from .spice import SimulationError, run, waves

FREF            = 1e8
PUMP_CODE       = 3
VARACTOR        = 1.2e-12     # F, the oscillator's load on vctrl
HOLD_OHMS       = 10.0
SPUR_STOP       = 402e-9
SPUR_CYCLES     = 10
OFFSET_STOP     = 307e-9
OFFSET_CYCLES   = 10
ALIGN_STOP      = 57e-9
ALIGN_TRIES     = 3
ALIGN_TOLERANCE = 0.5e-12


# -----------------------------------------------------------------------------
# Figures from measured values
# -----------------------------------------------------------------------------

def spur_dbc(kvco, amplitude, fref=FREF):
    """Sideband of narrow-band FM from a control ripple of peak amplitude (V) at fref, with kvco in Hz/V."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("fref", fref)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} must be finite and positive, not {value!r}")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def offset_time(charge, current):
    """Net charge per cycle over the pump current, as a time (s)."""
    if not (np.isfinite(charge) and np.isfinite(current) and current > 0):
        raise measure.MeasureError(f"no offset from charge {charge!r} and current {current!r}")
    return charge / current


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"no worst of {values!r}")
    return float(values[np.argmax(np.abs(values))])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pump_current(corner, code, vout):
    """Mean of the up and dn currents of the transistor pump, held on, into a node at vout."""
    vdd = corner.vdd
    pump = "\n".join(f"Vp{bit} p{bit} 0 {vdd * value:g}" for bit, value in zip((2, 1, 0), vco.bits(code, 3)))
    body = f"""
Vdd vdd 0 {vdd:g}
{loop.BIAS_LOADS}
Vbon bias_on 0 {vdd:g}
{pump}
Ven en 0 {vdd:g}
Vout out 0 {vout:.6g}
Vup up 0 {{up_level}}
Vupb upb 0 {{vdd_level - up_level}}
Vdn dn 0 {{dn_level}}
Vdnb dnb 0 {{vdd_level - dn_level}}
.param vdd_level={vdd:g} up_level={vdd:g} dn_level=0
xcp vdd 0 up upb dn dnb ib_cp p2 p1 p0 en out cp
.control
op
let iup = i(Vout)
print iup
alterparam up_level=0
alterparam dn_level={vdd:g}
reset
op
let idn = -i(Vout)
print idn
.endc
"""
    figures, _ = run(corner, "pump_current", body)
    if "iup" not in figures or "idn" not in figures:
        raise SimulationError("pump_current printed no currents")
    return figures["iup"], figures["idn"]


def _levels(vdd):
    """pump2..pump0 at the nominal code, and the pump enabled."""
    codes = "\n".join(f"Vp{bit} p{bit} 0 {vdd * value:g}"
                      for bit, value in zip((2, 1, 0), vco.bits(PUMP_CODE, 3)))
    return f"{codes}\nVen en_cp 0 {vdd:g}"


def _front(vdd, fb_delay):
    """ref through ref_buf, fb through a kit buffer standing for the divider, the detector, the lock window and
    the pump, with the bias on from the operating point."""
    return f"""
Vdd vdd 0 {vdd:g}
{loop.reference(vdd)}
Vfb fbsrc 0 pulse(0 {vdd:g} {fb_delay:.6g} 100p 100p 4.9n 10n)
Rfb fbsrc fb_in 50
xfbb fb fb_in vdd 0 sg13g2_buf_2
{loop.BIAS_LOADS}
Vbon bias_on 0 {vdd:g}
{_levels(vdd)}

xpfd vdd 0 ref fb up upb dn dnb pfd
xwin vdd 0 up dn ref late lock_window
xlate late_load late vdd 0 sg13g2_buf_1
xcp  vdd 0 up upb dn dnb ib_cp p2 p1 p0 en_cp cp_out cp
"""


def hold_deck(vdd, fb_delay, level, stop):
    """The pump output held at `level` through a small resistance; i(Vhold) is the current that it sources."""
    return f"""
{_front(vdd, fb_delay)}
Rhold cp_out held {HOLD_OHMS:g}
Vhold held 0 {level:.6g}

.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) i(Vhold)
tran 5p {stop:g} 0 20p
wrdata waves.txt v(ref) v(fb) i(Vhold)
.endc
"""


def spur_deck(vdd, fb_delay, vlock, stop):
    """The pump into the loop filter and the varactor load, every filter node started at the lock voltage."""
    return f"""
{_front(vdd, fb_delay)}
Vpre preset 0 0
xlf  vdd 0 cp_out vctrl preset loop_filter
Cvar vctrl 0 {VARACTOR:g}

.ic v(cp_out)={vlock:.6g} v(vctrl)={vlock:.6g} v(xlf.nz)={vlock:.6g}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl)
tran 5p {stop:g} 0 20p
wrdata waves.txt v(ref) v(fb) v(vctrl)
.endc
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def skew(table, vdd, after):
    """Mean of fb less ref rising edges at the detector inputs, over the edges after `after`."""
    times, errors = measure.phase_errors(table["time"], table["v(ref)"], table["v(fb)"], vdd / 2)
    errors = errors[times > after]
    if errors.size < 3:
        raise SimulationError(f"only {errors.size} edge pairs after {after:.3g} s")
    return float(np.mean(errors))


def align(corner, level):
    """The fb source delay that puts the fb edges on the ref edges at the detector."""
    fb_delay = loop.FIRST_EDGE
    for attempt in range(ALIGN_TRIES):
        name = f"pump_align{attempt}"
        run(corner, name, hold_deck(corner.vdd, fb_delay, level, ALIGN_STOP))
        error = skew(waves(corner.folder / name), corner.vdd, ALIGN_STOP - 4 * loop.PERIOD)
        if abs(error) < ALIGN_TOLERANCE:
            return fb_delay
        fb_delay -= error
    raise SimulationError(f"fb is still {error * 1e12:.2f} ps from ref after {ALIGN_TRIES} alignments")


def cycle_charge(corner, name, fb_delay, level):
    """Net charge that the pump sources into a node held at `level`, per reference cycle, once settled."""
    run(corner, name, hold_deck(corner.vdd, fb_delay, level, OFFSET_STOP))
    table = waves(corner.folder / name)
    start = OFFSET_STOP - OFFSET_CYCLES * loop.PERIOD
    error = skew(table, corner.vdd, start)
    if abs(error) > 2 * ALIGN_TOLERANCE:
        raise SimulationError(f"{name}: fb is {error * 1e12:.2f} ps from ref")
    current = measure.supply_power(table["time"], table["i(Vhold)"], 1.0, start, OFFSET_STOP)
    return current * loop.PERIOD


def measure_pump(corner):
    """Reference spur (dBc) and static phase offset (ps) of the transistor detector and pump at this corner."""
    _, _, vlock, gain, _ = vco.prepare(corner)
    vdd = corner.vdd
    fb_delay = align(corner, vlock)

    # static offset over the control window
    offsets = []
    for index, level in enumerate((vco.WINDOW_MARGIN, vdd / 2, vdd - vco.WINDOW_MARGIN)):
        charge = cycle_charge(corner, f"pump_hold{index}", fb_delay, level)
        up, down = pump_current(corner, PUMP_CODE, level)
        offsets.append(offset_time(charge, 0.5 * (up + down)))
    icp_up, icp_down = pump_current(corner, PUMP_CODE, vlock)

    # ripple on vctrl
    run(corner, "pump_spur", spur_deck(vdd, fb_delay, vlock, SPUR_STOP))
    table = waves(corner.folder / "pump_spur")
    start = SPUR_STOP - SPUR_CYCLES * loop.PERIOD
    error = skew(table, vdd, start)
    if abs(error) > 2 * ALIGN_TOLERANCE:
        raise SimulationError(f"pump_spur: fb is {error * 1e12:.2f} ps from ref")
    amplitude = measure.tone_amplitude(table["time"], table["v(vctrl)"], FREF, start, SPUR_STOP)

    return {"spur_dbc": spur_dbc(gain, amplitude), "offset_ps": 1e12 * worst(offsets),
            "kvco_mhz_v": gain / 1e6, "icp_ua": 0.5e6 * (icp_up + icp_down), "vlock_v": vlock,
            "ripple_uv": 1e6 * amplitude}
