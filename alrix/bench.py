# =============================================================================
# bench.py                 Command benches of the Alrix sign-off
# =============================================================================

import sys

import numpy as np

from . import loop, measure, model, vco
from .spice import Corner, SimulationError, run, waves

RES_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # rppd sheet resistance against typical
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # cap_cmim density against typical
PUMP_CODE = 3


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Block figures shared by the loop benches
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
alterparam up_level=0
alterparam dn_level={vdd:g}
reset
op
let idn = -i(Vout)
print iup idn
.endc
"""
    figures, _ = run(corner, "pump_current", body)
    if "iup" not in figures or "idn" not in figures:
        raise SimulationError("pump_current printed no currents")
    return figures["iup"], figures["idn"]


def fitted_loop(corner, start, gain, c3, icp):
    res = RES_SCALE[corner.res]
    cap = CAP_SCALE[corner.cap]
    return model.Loop(icp=icp, kvco=gain, r1=7e3 * res, c1=250e-12 * cap, c2=10e-12 * cap, r3=20e3 * res, c3=c3)


def prepare(corner):
    """Tail code from the transistor comparator, the band nearest the target, and the tuning fit there."""
    amp, tripped = vco.calibrate(corner)
    if not tripped:
        raise SimulationError(f"the amplitude comparator never changed during calibration (code {amp})")
    band, _ = vco.choose_band(corner, amp)
    vlock, gain, polynomial = vco.tuning_fit(corner, band, amp)
    return amp, band, vlock, gain, polynomial


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def bench_vco(corner):
    amp, tripped = vco.calibrate(corner)
    margin = min(amp, vco.CODES - 1 - amp) if tripped else 0
    table = vco.band_table(corner, amp)
    spans = [(low, high) for low, high, _ in table.values()]
    for code, (low, high, _) in sorted(table.items()):
        print(f"band {code:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    try:
        f_low, f_high, overlap = measure.band_coverage(spans, vco.TARGET_HZ)
    except measure.MeasureError as error:
        raise SimulationError(f"band coverage: {error}") from None
    middle = table[16][2]
    report(f_low_ghz=f_low / 1e9, f_high_ghz=f_high / 1e9, overlap_mhz=overlap / 1e6, tail_code=amp,
           tail_margin=margin, swing_mv=1e3 * max(end.swing for end in middle),
           current_ma=1e3 * max(end.current for end in middle))


def bench_settle(corner):
    amp, band, vlock, gain, polynomial = prepare(corner)
    icp_up, icp_dn = pump_current(corner, PUMP_CODE, vlock)
    c3 = 1.2e-12
    start = loop.Start(band, amp, PUMP_CODE, vlock, 250e-12)
    run(corner, "settle", loop.settle_deck(corner, start, polynomial, c3), cosim=True)
    table = waves(corner.folder / "settle")
    settled = loop.analyse(table, corner.vdd, loop.release_time())
    fitted = fitted_loop(corner, start, gain, c3, 0.5 * (icp_up + icp_dn))
    bandwidth, peaking = model.bandwidth_peaking(fitted)
    report(step_ps=1e12 * settled.step, hold_error_ps=1e12 * settled.hold, lock_flag=settled.lock,
           agreement_pct=loop.agreement(fitted, settled), kvco_mhz_v=gain / 1e6, vlock_v=vlock,
           icp_ua=0.5e6 * (icp_up + icp_dn), band_code=band, tail_code=amp,
           model_bandwidth_mhz=bandwidth / 1e6, model_peaking_db=peaking)


def bench_cycles(corner, error=50e-12, cycles=10):
    amp, band, vlock, gain, _ = prepare(corner)
    start = loop.Start(band, amp, PUMP_CODE, vlock, error)
    level = corner.vdd / 2

    # open loop: the fb edges that the pump must move
    stop = 160e-9
    run(corner, "cycles_open", loop.cycles_deck(corner, start, [], stop, stop))
    open_table = waves(corner.folder / "cycles_open")
    open_fb = measure.crossings(open_table["time"], open_table["v(fb)"], level, "rise")
    first = int(np.searchsorted(open_fb, 30e-9))
    if first < 1 or first + cycles + 1 >= open_fb.size:
        raise SimulationError(f"the open-loop run gave {open_fb.size} fb edges, too few to align a reference")
    enable_at = open_fb[first] + loop.PERIOD / 2

    counts, moves = [], {}
    for sign in (+1, -1):
        name = f"cycles_{'lag' if sign > 0 else 'lead'}"
        rises = loop.cycles_reference(open_fb, sign * error, first, cycles)
        run(corner, name, loop.cycles_deck(corner, start, rises, enable_at, stop))
        table = waves(corner.folder / name)
        fb = measure.crossings(table["time"], table["v(fb)"], level, "rise")
        inside = fb[(fb > enable_at)][: cycles + 1]
        if inside.size < cycles + 1:
            raise SimulationError(f"{name}: {inside.size} fb edges after the pump was enabled, not {cycles + 1}")
        counts += loop.oscillator_counts(table, inside)
        _, errors = measure.phase_errors(table["time"], table["v(xpll.ref)"], table["v(fb)"], level)
        print(f"{name}: first phase error {errors[0] * 1e12:.1f} ps")
        reference = open_fb[(open_fb > enable_at)][: cycles + 1]
        moves[sign] = inside[-1] - reference[-1]
    count_error = max(abs(count - loop.DIVIDE) for count in counts)
    # A lag must pull the fb edge earlier and a lead later.
    correct = int(moves[+1] < -0.1e-12 and moves[-1] > 0.1e-12)
    report(count_error=count_error, correct_sign=correct, lag_move_ps=moves[+1] * 1e12,
           lead_move_ps=moves[-1] * 1e12, vlock_v=vlock, band_code=band, tail_code=amp)


def first_error_after(table, vdd, when):
    times, errors = measure.phase_errors(table["time"], table["v(ref)"], table["v(fb)"], vdd / 2)
    after = errors[times > when]
    if after.size == 0:
        raise SimulationError("no ref and fb edge pair after release")
    return float(after[0])


def bench_loop(corner, target=300e-12, stop=3e-6):
    amp, band, vlock, gain, _ = prepare(corner)
    icp_up, icp_dn = pump_current(corner, PUMP_CODE, vlock)
    start = loop.Start(band, amp, PUMP_CODE, vlock, target)
    release = loop.release_time()

    # Short run to place the reference: before release the oscillator does not see the reference.
    run(corner, "loop_align", loop.loop_deck(corner, start, 0.0, release + 25e-9), cosim=True)
    error = first_error_after(waves(corner.folder / "loop_align"), corner.vdd, release)
    delay = (error - target) % loop.PERIOD

    run(corner, "loop", loop.loop_deck(corner, start, delay, stop), cosim=True)
    table = waves(corner.folder / "loop")
    settled = loop.analyse(table, corner.vdd, release + delay)
    c3 = 1.2e-12
    fitted = fitted_loop(corner, start, gain, c3, 0.5 * (icp_up + icp_dn))
    power = measure.supply_power(table["time"], table["idd"], corner.vdd, stop - 0.5e-6, table["time"][-1])
    report(step_ps=1e12 * settled.step, hold_error_ps=1e12 * settled.hold, lock_flag=settled.lock,
           agreement_pct=loop.agreement(fitted, settled), power_mw=1e3 * power, kvco_mhz_v=gain / 1e6,
           vlock_v=vlock, band_code=band, tail_code=amp)


BENCHES = {"vco": bench_vco, "settle": bench_settle, "cycles": bench_cycles, "loop": bench_loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m alrix.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        BENCHES[argv[1]](corner)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
