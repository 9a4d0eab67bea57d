# =============================================================================
# bench.py                 Command benches of the Alrix sign-off
# =============================================================================

import re
import subprocess
import sys
import tempfile

import numpy as np

from . import loop, measure, model, pump, vco
from .spice import ROOT, Corner, SimulationError, run, run_cost, waves

RES_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # rppd sheet resistance against typical
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # cap_cmim density against typical
PUMP_CODE = 3
CLOSED_TIME = 2.7e-6          # run after release: settling and 64 cycles of lock count


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Block figures shared by the loop benches
# -----------------------------------------------------------------------------

def fitted_loop(corner, gain, c3, icp):
    res = RES_SCALE[corner.res]
    cap = CAP_SCALE[corner.cap]
    return model.Loop(icp=icp, kvco=gain, r1=7e3 * res, c1=250e-12 * cap, c2=10e-12 * cap, r3=20e3 * res, c3=c3)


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
    amp, band, vlock, gain, polynomial = vco.prepare(corner)
    icp_up, icp_dn = pump.pump_current(corner, PUMP_CODE, vlock)
    c3 = 1.2e-12
    start = loop.Start(band, amp, PUMP_CODE, vlock, 400e-12)
    stop = loop.release_time() + CLOSED_TIME
    run(corner, "settle", loop.settle_deck(corner, start, polynomial, c3, stop), cosim=True)
    table = waves(corner.folder / "settle")
    settled = loop.analyse(table, corner.vdd, loop.release_time())
    fitted = fitted_loop(corner, gain, c3, 0.5 * (icp_up + icp_dn))
    bandwidth, peaking = model.bandwidth_peaking(fitted)
    report(step_ps=1e12 * settled.step, hold_error_ps=1e12 * settled.hold, lock_flag=settled.lock,
           agreement_pct=loop.agreement(fitted, settled), kvco_mhz_v=gain / 1e6, vlock_v=vlock,
           icp_ua=0.5e6 * (icp_up + icp_dn), band_code=band, tail_code=amp,
           model_bandwidth_mhz=bandwidth / 1e6, model_peaking_db=peaking)


def trim_lock(corner, start, gain, stop=80e-9):
    """The filter voltage at which the whole transistor chain runs at 100 MHz feedback.

    The tuning fit comes from the oscillator with an ideal control source. Behind R3 the varactors rectify part of
    the swing, so the chain runs a few MHz away at the fitted voltage; one open-loop run measures that and moves the
    start voltage by the gain."""
    run(corner, "trim", loop.cycles_deck(corner, start, [], stop, stop))
    table = waves(corner.folder / "trim")
    fb = measure.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    fb = fb[fb > 40e-9]
    if fb.size < 3:
        raise SimulationError(f"trim: {fb.size} fb edges after 40 ns")
    frequency = loop.DIVIDE * (fb.size - 1) / (fb[-1] - fb[0])
    return start.vlock + (vco.TARGET_HZ - frequency) / gain


def bench_cycles(corner, error=150e-12, cycles=10):
    amp, band, vlock, gain, _ = vco.prepare(corner)
    start = loop.Start(band, amp, PUMP_CODE, vlock, error)
    start = loop.Start(band, amp, PUMP_CODE, trim_lock(corner, start, gain), error)
    level = corner.vdd / 2

    # open loop: the fb edges that the pump must move
    stop = 165e-9
    run(corner, "cycles_open", loop.cycles_deck(corner, start, [], stop, stop))
    open_table = waves(corner.folder / "cycles_open")
    open_fb = measure.crossings(open_table["time"], open_table["v(fb)"], level, "rise")
    first = int(np.searchsorted(open_fb, 30e-9))
    if first < 1 or first + cycles + 1 >= open_fb.size:
        raise SimulationError(f"the open-loop run gave {open_fb.size} fb edges, too few to align a reference")
    enable_at = open_fb[first] + loop.PERIOD / 2
    reference = open_fb[(open_fb > enable_at)][: cycles + 1]

    # The pump must move the fb edges against the error that it saw: a lag pulls them earlier than in the open
    # loop, and a lead pushes them later. The filter keeps every pulse's charge, so an early error acts for longer,
    # and the errors are weighted by the cycles left after them.
    counts, right = [], []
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
        ref = measure.crossings(table["time"], table["v(ref)"], level, "rise")
        seen = [float(edge - ref[np.argmin(np.abs(ref - edge))]) for edge in reference[:-1]]
        weighted = float(np.dot(np.arange(cycles, 0, -1), seen))
        move = float(inside[-1] - reference[-1])
        right.append((np.sign(weighted), np.sign(move) == -np.sign(weighted) and abs(move) > 0.1e-12))
        print(f"{name}: open-loop phase error {seen[0] * 1e12:.1f} to {seen[-1] * 1e12:.1f} ps, "
              f"fb edge moved {move * 1e12:.2f} ps after {cycles} cycles")
    count_error = max(abs(count - loop.DIVIDE) for count in counts)
    both_signs = {sign for sign, _ in right} == {1.0, -1.0}
    correct = int(both_signs and all(ok for _, ok in right))
    report(count_error=count_error, correct_sign=correct, vlock_v=start.vlock, band_code=band, tail_code=amp)


def detector_error(table, vdd, when):
    """The error as the PFD sees it in the cycle of the last ref edge before `when`: from that ref edge to the
    next fb edge. Before release the reference ran first, so the detector pairs each ref edge with the fb edge
    after it."""
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    before = ref[ref < when]
    if before.size == 0:
        raise SimulationError("no ref edge before release")
    after = fb[fb > before[-1]]
    if after.size == 0:
        raise SimulationError("no fb edge after the last ref edge before release")
    return float(after[0] - before[-1])


def bench_loop(corner, target=300e-12, closed=None):
    stop = loop.release_time() + (closed or CLOSED_TIME)
    amp, band, vlock, gain, _ = vco.prepare(corner)
    start = loop.Start(band, amp, PUMP_CODE, vlock, target)
    start = loop.Start(band, amp, PUMP_CODE, trim_lock(corner, start, gain), target)
    icp_up, icp_dn = pump.pump_current(corner, PUMP_CODE, start.vlock)
    release = loop.release_time()

    # A short run finds the phase error that the open loop reaches; the long run then moves the reference edges
    # shortly before release so that the loop starts from the target step.
    jump_at = loop.edge_time(loop.JUMP_EDGE)
    run(corner, "loop_align", loop.loop_deck(corner, start, 0.0, jump_at + loop.PERIOD), cosim=True)
    jump = detector_error(waves(corner.folder / "loop_align"), corner.vdd, jump_at - loop.PERIOD / 2) - target

    run(corner, "loop", loop.loop_deck(corner, start, jump, stop), cosim=True)
    table = waves(corner.folder / "loop")
    settled = loop.analyse(table, corner.vdd, release + jump)
    c3 = 1.2e-12
    fitted = fitted_loop(corner, gain, c3, 0.5 * (icp_up + icp_dn))
    power = measure.supply_power(table["time"], table["idd"], corner.vdd, stop - 0.5e-6, table["time"][-1])
    seconds, steps = run_cost(corner.folder / "loop", "loop")
    report(step_ps=1e12 * settled.step, hold_error_ps=1e12 * settled.hold, lock_flag=settled.lock,
           agreement_pct=loop.agreement(fitted, settled), power_mw=1e3 * power, cpu_s=seconds, steps=steps,
           kvco_mhz_v=gain / 1e6,
           vlock_v=start.vlock, band_code=band, tail_code=amp)


def bench_pump(corner):
    report(**pump.measure_pump(corner))


def bench_reset(_corner=None):
    """alrix_ctrl in Icarus from an unknown start: every output bit must be known in and after reset."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    with tempfile.TemporaryDirectory() as folder:
        image = f"{folder}/reset.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", image, *sources, str(ROOT / "tb" / "alrix_reset_tb.sv")],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise SimulationError(f"iverilog failed: {built.stderr.strip()[:300]}")
        done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    print(done.stdout, end="")
    figures = dict(re.findall(r"(?m)^(unknown_bits|checked_bits) = (\d+)$", done.stdout))
    if done.returncode != 0 or len(figures) != 2:
        raise SimulationError(f"the reset test did not finish (exit {done.returncode})")


BENCHES = {"vco": bench_vco, "settle": bench_settle, "cycles": bench_cycles, "loop": bench_loop,
           "pump": bench_pump, "reset": bench_reset}


NO_CORNER = {"reset"}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m alrix.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        corner = None if argv[1] in NO_CORNER else Corner.from_environment()
        BENCHES[argv[1]](corner)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
