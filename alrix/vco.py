# =============================================================================
# vco.py                   Oscillator runs: tuning, swing and calibration
# =============================================================================

from dataclasses import dataclass

import numpy as np

from . import measure
from .spice import ROOT, SimulationError, run, waves

TARGET_HZ = 3.2e9
WINDOW_MARGIN = 0.30          # control window is 0.30 V to vdd - 0.30 V
CODES = 32

# A trial ends just after the comparator's third clock (21.2 ns), which decides it. Near the trip the comparator's
# output takes 20 ns or more to cross (code 14 at tt crosses 1.0 ns before that clock), so an earlier clock reads a
# different tail code.
CAL_STOP = 22e-9

# Band table runs. Band 16 keeps the 11 ns run, because its swing and supply current are reported and the mean
# current over a short window moves by up to 0.15 mA with the window's phase against the dividers. The other bands
# step vctrl at 5 ns and read 1 ns windows, which give the band ends of the 11 ns run within 0.8 MHz at ff and 0.4 MHz
# at tt. An earlier step or window reads the ff ends while they still move by about 1 MHz a ns.
SWING_BAND   = 16
SHORT_SWITCH = 5e-9
SHORT_STOP   = 9e-9
SHORT_WINDOW = 1e-9

# Codes that the searches found at each corner, used only as the searches' first trials
FIRST_TAIL = {"tt": 14, "ss": 16, "ff": 14}
FIRST_BAND = {"tt": 15, "ss": 10, "ff": 18}

# Control-input capacitance at lock, varactor and decoupling together, from 40 mV steps of vctrl in the running
# oscillator at tt, ss and ff (keyed by the cap_cmim corner)
CONTROL_LOAD = {"typ": 5.78e-12, "wcs": 6.31e-12, "bcs": 5.29e-12}


@dataclass
class Tone:
    frequency: float          # Hz
    swing: float              # V, differential peak
    current: float            # A, from vdd
    cmp: int                  # amplitude comparator at the end of the run


def bits(code, width=5):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def levels(prefix, code, vdd):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd * value:g}"
                     for bit, value in zip(reversed(range(5)), bits(code)))


# -----------------------------------------------------------------------------
# Oscillator with its real loads
# -----------------------------------------------------------------------------

def _control(vctrl, vdd, resistance=None):
    """vctrl as a level or a PWL text, through `resistance` if given, or None for the loop filter holding its
    preset, as during the band search.

    The preset divider itself holds every filter node at vdd/2, so the nodes start there."""
    if vctrl is not None:
        level = vctrl if isinstance(vctrl, str) else f"{vctrl:.6g}"
        if resistance is None:
            return f"Vctrl  vctrl  0 {level}", ""
        return f"Vctrl  vsrc   0 {level}\nRsrc   vsrc   vctrl {resistance:g}", ""
    block = "\n".join([f"Vpre   pre_src 0 {vdd:g}",
                       "Rpre   pre_src pre_in 50",
                       "xbpr   pre pre_in vdd 0 sg13g2_buf_1",
                       "xlf    vdd 0 cp_out vctrl pre 0 0 loop_filter"])
    return block, f" v(cp_out)={vdd / 2:g} v(vctrl)={vdd / 2:g} v(xlf.nz)={vdd / 2:g}"


def oscillator(corner, band, amp, vctrl, resistance=None, clock=None, pump=False):
    """The vco level with ic_bias, the reference buffer for the comparator clock, div2, both c2c buffers and the
    TSPC divider as loads, and the .ic line that starts the tank from a small differential kick.

    `clock` replaces the reference block. With `pump`, ib_cp is left for the deck's own charge pump instead of
    its dummy load."""
    vdd = corner.vdd
    control, preset = _control(vctrl, vdd, resistance)
    if clock is None:
        clock = "\n".join(["* comparator clock from the reference buffer",
                           f"Vref   refsrc 0 pulse(0 {vdd:g} 1n 100p 100p 4.9n 10n)",
                           "Rref   refsrc ref_in 50",
                           "xref   vdd 0 ref_in ref ref_det ref_buf"])
    load = "" if pump else "\nxcpld  ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1"
    circuit = f"""
.include "{ROOT}/spice/coil.spice"
.include "{ROOT}/spice/vco.spice"

Vdd    vdd    0 {vdd:g}
{control}
{levels("b", band, vdd)}
{levels("a", amp, vdd)}

{clock}

xbias  vdd 0 vdd ib_tail ib_cp ib_cml ib_cmp ic_bias{load}
xvco   vdd 0 vctrl outp outn b4 b3 b2 b1 b0 a4 a3 a2 a1 a0 ib_tail ib_cmp ref cmp vco

* dividers and buffers as the tank's load
xdiv2  vdd 0 outp outn d2p d2n ib_cml div2
xc2c3  vdd 0 outp outn out_3g2 c2c
xc2c1  vdd 0 d2p d2n out_1g6 c2c
xtspc  vdd 0 out_1g6 fb tap400 tap800 tspc_div16
Cl3    out_3g2 0 100f
Cl1    out_1g6 0 100f
"""
    return circuit, f".ic v(outp)={vdd + 0.05:g} v(outn)={vdd - 0.05:g}{preset}"


def tank_deck(corner, band, amp, vctrl, stop=12e-9, record=4e-9, resistance=None, probes=()):
    """The oscillator run from its kick, with vdiff, the supply current, the comparator and any `probes` written
    over the last `record` of the run."""
    circuit, start = oscillator(corner, band, amp, vctrl, resistance)
    saved = " ".join(["vdiff idd v(cmp)", *probes])
    return f"""{circuit}
{start}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 6.25p {stop:g} {stop - record:g} 6.25p
let vdiff = v(outp) - v(outn)
let idd = -i(Vdd)
wrdata waves.txt {saved}
.endc
"""


def lock_root(polynomial, vdd, target=TARGET_HZ):
    """The control voltage inside the window, nearest vdd/2, at which a tuning polynomial reaches `target`, or None."""
    roots = np.roots(np.polysub(polynomial, [target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and WINDOW_MARGIN <= root.real <= vdd - WINDOW_MARGIN]
    return min(inside, key=lambda root: abs(root - vdd / 2)) if inside else None


def tone(corner, name, band, amp, vctrl, stop=12e-9, record=4e-9):
    _, folder = run(corner, name, tank_deck(corner, band, amp, vctrl, stop, record))
    table = waves(folder)
    t, vdiff = table["time"], table["vdiff"]
    try:
        frequency = measure.frequency(t, vdiff, 0.0)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: the tank does not oscillate ({error})") from None
    last = t > t[-1] - 4 / frequency
    swing = 0.5 * (vdiff[last].max() - vdiff[last].min())
    current = measure.supply_power(t, table["idd"], 1.0, t[0], t[-1])
    cmp = int(table["v(cmp)"][-1] > corner.vdd / 2)
    return Tone(frequency, swing, current, cmp)


# -----------------------------------------------------------------------------
# Amplitude calibration against the transistor comparator
# -----------------------------------------------------------------------------

def calibrate(corner, band=16, first=None):
    """Tail code against amp_det at band 16: the largest code whose comparator stays clear, and whether the
    comparator changed at all (it is monotonic in the code).

    With no first code the search runs bit by bit from the top as alrix_ctrl does it. With a first code it tests
    that code and its neighbour towards the trip and widens only when the two do not bracket it."""
    vctrl = corner.vdd / 2
    names = iter(range(CODES))

    def trips(code):
        return bool(tone(corner, f"cal{next(names)}", band, code, vctrl, stop=CAL_STOP, record=4e-9).cmp)

    if first is None:
        return successive_approximation(trips)
    return trip_search(trips, first)


def successive_approximation(trips, width=5):
    """Each bit is set, and cleared again when the comparator says the swing is above target."""
    code = 0
    seen = set()
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        above = trips(trial)
        seen.add(above)
        if not above:
            code = trial
    return code, len(seen) > 1


def trip_search(trips, first, lowest=1, highest=CODES - 1):
    """The same answer as successive_approximation for a monotonic comparator, from a first guess.

    The guess and its neighbour towards the trip are tried first. Steps away from a one-sided result then double
    until the trip is bracketed, and the bracket is bisected. Code 0 is never tried, as in the bit search."""
    clear, tripped = lowest - 1, highest + 1
    seen = {}
    trial, step = min(max(first, lowest), highest), 1
    while tripped - clear > 1:
        seen[trial] = trips(trial)
        if seen[trial]:
            tripped = trial
            trial -= step
        else:
            clear = trial
            trial += step
        if clear in seen and tripped in seen:
            trial = (clear + tripped) // 2
        else:
            step *= 2
        trial = min(max(trial, clear + 1), tripped - 1)
    return clear, len(set(seen.values())) > 1


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------

def band_ends(corner, band, amp, switch=6e-9, stop=11e-9, window=2.5e-9):
    """Frequency, swing and current at both ends of the control window, in one run: vctrl steps from the low end to
    the high end at `switch`, and each end is measured over the last `window` before its change."""
    low_v, high_v = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    pwl = f"pwl(0 {low_v:g} {switch:.6g} {low_v:g} {switch + 200e-12:.6g} {high_v:g})"
    name = f"band{band}"
    _, folder = run(corner, name, tank_deck(corner, band, amp, pwl, stop, stop - switch + window + 0.2e-9))
    table = waves(folder)
    ends = []
    for finish in (switch, stop):
        inside = (table["time"] >= finish - window) & (table["time"] <= finish)
        t, vdiff = table["time"][inside], table["vdiff"][inside]
        try:
            frequency = measure.frequency(t, vdiff, 0.0)
        except measure.MeasureError as error:
            raise SimulationError(f"{name}: the tank does not oscillate ({error})") from None
        swing = 0.5 * (vdiff.max() - vdiff.min())
        current = measure.supply_power(t, table["idd"][inside], 1.0, t[0], t[-1])
        ends.append(Tone(frequency, swing, current, int(table["v(cmp)"][inside][-1] > corner.vdd / 2)))
    return ends


def band_table(corner, amp, codes=range(CODES)):
    table = {}
    for code in codes:
        if code == SWING_BAND:
            ends = band_ends(corner, code, amp)
        else:
            ends = band_ends(corner, code, amp, SHORT_SWITCH, SHORT_STOP, SHORT_WINDOW)
        frequencies = sorted(end.frequency for end in ends)
        table[code] = (frequencies[0], frequencies[1], ends)
    return table


def choose_band(corner, amp, target=TARGET_HZ):
    """The band whose frequency is nearest the target as the counting search sees it: the whole chain with the
    loop filter holding its vdd/2 preset."""
    names = iter(range(CODES))
    first = FIRST_BAND.get(corner.name, CODES // 2)
    return nearest_band(lambda code: tone(corner, f"pick{next(names)}", code, amp, None).frequency, first, target)


def nearest_band(frequency, first, target, codes=CODES):
    """Band codes run from high to low frequency. The search stops once the band on each side of the target is
    measured, so the nearest of the two is the nearest of all.

    The first band's neighbour towards the target comes next. Later steps are sized by the measured band step,
    and a bracket wider than one band is bisected."""
    found = {}
    code = min(max(first, 0), codes - 1)
    while True:
        found[code] = frequency(code)
        if not np.isfinite(found[code]):
            raise SimulationError(f"band {code} gave no frequency")
        above = [c for c in found if found[c] > target]
        below = [c for c in found if found[c] <= target]
        last_above = max(above, default=-1)
        first_below = min(below, default=codes)
        if first_below - last_above == 1:
            break

        # Next band
        if above and below:
            code = (last_above + first_below) // 2
            continue
        near = sorted(found)[-2:] if above else sorted(found)[:2]
        edge = near[-1] if above else near[0]
        step = abs(found[near[0]] - found[near[-1]]) / (near[-1] - near[0]) if len(near) > 1 else 0.0
        count = max(int(np.ceil(abs(found[edge] - target) / step)), 1) if step > 0 else 1
        code = min(max(edge + count if above else edge - count, last_above + 1), first_below - 1)
    return min(found, key=lambda c: abs(found[c] - target)), found


@dataclass
class Tuning:
    band: int
    amp: int
    vlock: float              # V, where the fit reaches the target
    gain: float               # Hz/V, slope of the fit at vlock
    secant: float             # Hz/V, from vdd/2 - 0.1 V to vdd/2 + 0.1 V, as the gain counts see it
    polynomial: np.ndarray    # frequency against vctrl, highest power first
    preset_hz: float          # whole chain at the vdd/2 preset


# A cubic through these four levels put the lock voltage within 0.6 mV and the gain there within 0.2 % of the
# least-squares cubic through them and vdd/2, at tt, ss and ff (design notes, 12.11).
FIT_OFFSETS = (-0.2, -0.1, 0.1, 0.2)
SECANT_OFFSETS = (-0.1, 0.1)


def tuning_fit(corner, band, amp, target=TARGET_HZ):
    """Frequency against control voltage in the chosen band around vdd/2: lock voltage and gain there."""
    mid = corner.vdd / 2
    points = np.array([mid + offset for offset in FIT_OFFSETS])
    frequencies = np.array([tone(corner, f"fit{index}", band, amp, v).frequency for index, v in enumerate(points)])
    polynomial = np.polyfit(points, frequencies, 3)
    lock = lock_root(polynomial, corner.vdd, target)
    if lock is None:
        raise SimulationError(f"band {band} does not reach {target / 1e9:g} GHz inside the control window")
    gain = float(np.polyval(np.polyder(polynomial), lock))
    low, high = (FIT_OFFSETS.index(offset) for offset in SECANT_OFFSETS)
    secant = float((frequencies[high] - frequencies[low]) / (points[high] - points[low]))
    return lock, gain, secant, polynomial


def prepare(corner):
    """Tail code from the transistor comparator, the band nearest the target on the whole chain, and the tuning
    fit there."""
    amp, tripped = calibrate(corner, first=FIRST_TAIL.get(corner.name, CODES // 2))
    if not tripped:
        raise SimulationError(f"the amplitude comparator never changed during calibration (code {amp})")
    band, found = choose_band(corner, amp)
    vlock, gain, secant, polynomial = tuning_fit(corner, band, amp)
    tuning = Tuning(band, amp, vlock, gain, secant, polynomial, found[band])
    print(f"band {band}: {found[band] / 1e9:.5f} GHz at the vdd/2 preset, lock at {vlock:.4f} V, "
          f"gain {gain / 1e6:.1f} MHz/V there, {secant / 1e6:.1f} MHz/V across vdd/2 +- 0.1 V")
    return tuning
