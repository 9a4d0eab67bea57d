# =============================================================================
# bench.py                 Command benches of the Alrix sign-off
# =============================================================================

import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from . import budget, fit, logic, loop, measure, model, pn, pump, tspc, vco
from .spice import ROOT, Corner, SimulationError, run, run_cost, waves

RES_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # rppd sheet resistance against typical
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # cap_cmim density against typical
R1, C1, C2, R3, LOOP_GAIN = model.R1, model.C1, model.C2, model.R3, model.LOOP_GAIN

SETTLE_AGE = 128              # reference cycles of bias age from the preset pump nodes, for ss
SETTLE_LOCK_COUNT = 64        # the reset value
SETTLE_TIME = 2.05e-6         # run after the release edge: settling and the lock count
SETTLE_PROBE_EDGE = 8         # probe end, past the preset's release and the register writes
PRESET_KEEP = 0.63            # share of the start offset left after the preset, for the first trim step
SETTLE_PROBES = 5

LOOP_AGE = 40                 # reference cycles of bias age: ic_bias restarts cold at edge 2, the tank near 130 ns
LOOP_LOCK_COUNT = 48
LOOP_BRACKET = (-0.12, -0.06, 0.0)  # V, open-run presets against the fit's lock voltage
LOOP_TIME = 1.1e-6            # closed loop: the fast transient and the lock count

# The chain's own frequency falls by 1.6 MHz at tt and 3.3 MHz at ff across the ten cycles as the tank settles, and
# the moves are taken against the run with no error, so a trim finer than that drift gains nothing at the detector.
# The moves at a 0.2 MHz trim and at this one agreed within 0.4 ps at tt, 0.3 ps at ss and 0.7 ps at ff.
TRIM_HZ = 3e6                 # ten-cycle runs: whole-chain frequency error left at the preset, mean over the ten cycles

# The settling run's phase step and its agreement with the model follow the frequency error at release, so its
# start keeps the fine trim. At 3 MHz the first probe was accepted and agreement read 33 % at tt.
SETTLE_TRIM_HZ = 0.2e6        # settling run: error that the filter's level leaves after the probe
TRIM_RUNS = 3
CYCLES_START = 20e-9          # tank and dividers started, fb edges used from here on
PROBE_STOP = 30e-9            # short open run at the fit's estimate, read over its last 10 ns
PROBE_READ = 10e-9
PROBE_REF = 4e-9              # first ref_in pulse of the probe, which measures ref_buf's delay on the chain


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Block figures shared by the loop benches
# -----------------------------------------------------------------------------

def fitted_loop(corner, gain, c3, icp):
    res = RES_SCALE[corner.res]
    cap = CAP_SCALE[corner.cap]
    return model.Loop(icp=icp, kvco=gain, r1=R1 * res, c1=C1 * cap, c2=C2 * cap, r3=R3 * res, c3=c3)


def loop_gain_setting(corner, tuning):
    """The pump code that the loop-gain setting picks from the measured gain, and the model at the lock voltage."""
    code = model.pump_code(tuning.secant, LOOP_GAIN)
    icp_up, icp_dn = pump.pump_current(corner, code, tuning.vlock)
    icp = 0.5 * (icp_up + icp_dn)
    fitted = fitted_loop(corner, tuning.gain, vco.CONTROL_LOAD[corner.cap], icp)
    bandwidth, peaking = model.bandwidth_peaking(fitted)
    report(pump_code=code, icp_ua=1e6 * icp, kvco_mhz_v=tuning.gain / 1e6, secant_mhz_v=tuning.secant / 1e6,
           vlock_v=tuning.vlock, band_code=tuning.band, tail_code=tuning.amp, model_bandwidth_mhz=bandwidth / 1e6,
           model_peaking_db=peaking)
    return code, fitted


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
    middle = table[vco.SWING_BAND][2]
    report(f_low_ghz=f_low / 1e9, f_high_ghz=f_high / 1e9, overlap_mhz=overlap / 1e6, tail_code=amp,
           tail_margin=margin, swing_mv=1e3 * max(end.swing for end in middle),
           current_ma=1e3 * max(end.current for end in middle))


def settle_model(corner, tuning, code):
    """The loop that the settling deck holds: the pump current at `code`, the .ac fit of loop_filter and the
    control-input load measured at this corner, and the tuning fit's gain that the behavioural oscillator has.
    Returns the model and the load."""
    measured, load, fitted = fit.measured_loop(corner, tuning, code, tuning.vlock)
    held = replace(measured, kvco=tuning.gain)
    bandwidth, peaking = model.bandwidth_peaking(held)
    report(pump_code=code, icp_ua=1e6 * held.icp, kvco_mhz_v=held.kvco / 1e6,
           chain_kvco_mhz_v=load.gain / 1e6, secant_mhz_v=tuning.secant / 1e6, vlock_v=tuning.vlock,
           band_code=tuning.band, tail_code=tuning.amp, control_load_pf=1e12 * load.capacitance,
           r1_ohm=held.r1, c1_pf=1e12 * held.c1, c2_pf=1e12 * held.c2, r3_ohm=held.r3,
           c3_pf=1e12 * held.c3, filter_fit_error_pct=100 * fitted.error,
           model_bandwidth_mhz=bandwidth / 1e6, model_peaking_db=peaking)
    return held, load.capacitance


def printed_model(printed):
    """The settling run's model from the figures that its bench printed."""
    names = ("icp_ua", "kvco_mhz_v", "r1_ohm", "c1_pf", "c2_pf", "r3_ohm", "c3_pf")
    missing = [name for name in names if name not in printed]
    if missing:
        raise SimulationError(f"the settling run printed no {', '.join(missing)}")
    if not all(np.isfinite(printed[name]) and printed[name] > 0 for name in names):
        raise SimulationError(f"the settling run printed a loop value that is not positive: "
                              f"{', '.join(f'{name} = {printed[name]}' for name in names)}")
    return model.Loop(icp=1e-6 * printed["icp_ua"], kvco=1e6 * printed["kvco_mhz_v"], r1=printed["r1_ohm"],
                      c1=1e-12 * printed["c1_pf"], c2=1e-12 * printed["c2_pf"], r3=printed["r3_ohm"],
                      c3=1e-12 * printed["c3_pf"])


def bench_settle(corner, step=250e-12):
    tuning = vco.prepare(corner)
    code = model.pump_code(tuning.secant, LOOP_GAIN)
    fitted, load = settle_model(corner, tuning, code)
    offset = -pump.static_offset(corner, code, tuning.vlock)
    start = loop.Start(tuning.band, tuning.amp, code, tuning.vlock, step)
    preset = pump.settled_nodes(corner, code, tuning.vlock, "xcp")
    events = loop.preset_writes(start, True, SETTLE_AGE, SETTLE_LOCK_COUNT)
    release_edge = 2 + SETTLE_AGE

    # Short probe runs. The preset holds the filter towards vdd/2 until force takes effect, and its start voltage
    # is trimmed until the filter's charge puts vctrl at the lock voltage. The held pump moves no charge, so the
    # level found at the end of the probe is the level at release. The last probe also gives the step that the
    # buffers leave at the detector, and the fb source moves to suit.
    start, level, table = settle_trim(corner, start, tuning, fitted, load, events, preset)
    frequency_error = float(np.polyval(tuning.polynomial, level)) - vco.TARGET_HZ
    lead = detector_error(table, corner.vdd, loop.edge_time(SETTLE_PROBE_EDGE) - loop.PERIOD) - step

    stop = loop.edge_time(release_edge) + SETTLE_TIME
    run(corner, "settle", loop.settle_deck(corner, start, tuning.polynomial, load, events, preset, stop, lead),
        cosim=True)
    table = waves(corner.folder / "settle")
    release = loop.release_at(table, corner.vdd)
    settled = loop.analyse(table, corner.vdd, release)
    vctrl = float(np.interp(release, table["time"], table["v(vctrl)"]))
    release_error = float(np.polyval(tuning.polynomial, vctrl)) - vco.TARGET_HZ
    seconds, steps = run_cost(corner.folder / "settle", "settle")
    report(step_ps=1e12 * settled.step, hold_error_ps=1e12 * settled.hold, lock_flag=settled.lock,
           agreement_pct=loop.agreement(fitted, settled, offset), offset_ps=1e12 * offset,
           start_error_mhz=frequency_error / 1e6, release_error_mhz=release_error / 1e6, release_us=1e6 * release,
           bias_age=SETTLE_AGE, lock_count=SETTLE_LOCK_COUNT, cpu_s=seconds, steps=steps,
           bench_cpu_s=pump.cpu_seconds())


def settle_trim(corner, start, tuning, fitted, load, events, preset):
    """Secant steps of the filter's start voltage until the fit puts the filter's shared-out level within
    SETTLE_TRIM_HZ. The first step takes the share of the start offset that the preset leaves."""
    stop = loop.edge_time(SETTLE_PROBE_EDGE)
    tried = []
    for attempt in range(SETTLE_PROBES):
        name = f"settle_probe{attempt}"
        deck = loop.settle_deck(corner, start, tuning.polynomial, load, events, preset, stop)
        run(corner, name, deck, cosim=True)
        table = waves(corner.folder / name)
        level = loop.filter_level(table, fitted, stop)
        error = float(np.polyval(tuning.polynomial, level)) - vco.TARGET_HZ
        seconds, _ = run_cost(corner.folder / name, name)
        print(f"{name}: start {start.vlock:.5f} V, filter {level:.5f} V after the preset, {error / 1e6:+.3f} MHz, "
              f"{seconds:.1f} CPU s")
        if abs(error) < SETTLE_TRIM_HZ:
            return start, level, table
        tried.append((start.vlock, level))
        if len(tried) < 2:
            move = (tuning.vlock - level) / PRESET_KEEP
        else:
            (first, seen_first), (last, seen_last) = tried[-2:]
            move = (tuning.vlock - seen_last) * (last - first) / (seen_last - seen_first)
        start = replace(start, vlock=start.vlock + move)
    raise SimulationError(f"the settling deck is still {error / 1e6:.3f} MHz off after {SETTLE_PROBES} probe runs")


def slope(polynomial, vctrl):
    """The tuning fit's gain at vctrl, for a Newton step of the filter preset."""
    return float(np.polyval(np.polyder(polynomial), vctrl))


def probed(corner, start, polynomial):
    """Moves the filter preset by the whole chain's frequency error at the start of the ten cycles, from a short open
    run of the cycles deck. The oscillator bench drives the band bits from ideal sources, and the chain's buffers run
    the tank 4.5 MHz faster at tt, which the fit cannot see.

    The probe's reference runs at 100 MHz with the pump held off, so it also gives ref_buf's delay on this chain and
    the fb edges from which the ten-cycle reference is laid. Returns the moved start, the fb edges as the moved preset
    will give them, and the delay."""
    name = "probe"
    rises = [(PROBE_REF + index * loop.PERIOD, loop.PERIOD / 2)
             for index in range(int((PROBE_STOP - PROBE_REF) / loop.PERIOD) + 1)]
    run(corner, name, loop.cycles_deck(corner, start, rises, PROBE_STOP, PROBE_STOP))
    table = waves(corner.folder / name)
    try:
        frequency = loop.tank_frequency(table, PROBE_STOP - PROBE_READ, PROBE_STOP)
        delay = loop.buffer_delay(table, [rise for rise, _ in rises], corner.vdd)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    fb = measure.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    error = frequency - vco.TARGET_HZ
    seconds, steps = run_cost(corner.folder / name, name)
    vlock = start.vlock - error / slope(polynomial, start.vlock)
    print(f"{name}: preset {start.vlock:.5f} V, whole chain {error / 1e6:+.3f} MHz from the target over "
          f"{(PROBE_STOP - PROBE_READ) * 1e9:g} to {PROBE_STOP * 1e9:g} ns, so the preset moves to {vlock:.5f} V; "
          f"ref_buf delay {delay * 1e12:.1f} ps, {seconds:.0f} CPU s, {steps} steps")
    return replace(start, vlock=vlock), loop.moved_edges(fb, error), delay


def bench_cycles(corner, error=150e-12, cycles=10):
    tuning = vco.prepare(corner)
    code = model.pump_code(tuning.secant, LOOP_GAIN)
    vlock, offset = fit.chain_lock(tuning, corner.vdd)
    print(f"whole chain {offset / 1e6:+.2f} MHz from the fit at the vdd/2 preset, so the preset starts at "
          f"{vlock:.5f} V")
    start = loop.Start(tuning.band, tuning.amp, code, vlock, error)
    start, predicted, delay = probed(corner, start, tuning.polynomial)
    level = corner.vdd / 2

    # The reference is laid on the fb edges that the probe gives for the moved preset and then runs at 100 MHz, so
    # the detector starts in lock, and the pump is enabled after the first pair has cleared the detector. The error
    # starts at the first fb edge after the start. The run with no error is also the trim run: its fb edges give the
    # chain's mean frequency over the ten cycles, and a run outside TRIM_HZ moves the preset and lays the next
    # reference on its own fb edges.
    def laid(edges):
        edges = loop.extended(edges, CYCLES_START, cycles)
        first = int(np.searchsorted(edges, CYCLES_START))
        if first < 1:
            raise SimulationError("no fb edge before the start to enable the pump on")
        return edges, first

    for attempt in range(TRIM_RUNS):
        edges, first = laid(predicted)
        enable_at = edges[0] + loop.PERIOD / 2
        reference = edges[first: first + cycles + 1]
        stop = reference[-1] + 2e-9
        zero = f"cycles_zero{attempt}"
        run(corner, zero, loop.cycles_deck(corner, start, loop.cycles_reference(edges, 0.0, first, cycles, delay),
                                           enable_at, stop))
        table = waves(corner.folder / zero)
        fb = measure.crossings(table["time"], table["v(fb)"], level, "rise")
        inside = fb[fb > reference[0] - loop.PERIOD / 2][: cycles + 1]
        if inside.size < cycles + 1:
            raise SimulationError(f"{zero}: {inside.size} fb edges in the error cycles, not {cycles + 1}")
        frequency_error = loop.DIVIDE * cycles / (inside[-1] - inside[0]) - vco.TARGET_HZ
        seconds, steps = run_cost(corner.folder / zero, zero)
        print(f"{zero}: preset {start.vlock:.5f} V, whole chain {frequency_error / 1e6:+.3f} MHz from the target "
              f"over the ten cycles, {seconds:.0f} CPU s, {steps} steps")
        if abs(frequency_error) < TRIM_HZ:
            break
        start = replace(start, vlock=start.vlock - frequency_error / slope(tuning.polynomial, start.vlock))
        predicted = loop.moved_edges(fb, frequency_error)
    else:
        raise SimulationError(f"the whole chain is still {frequency_error / 1e6:.3f} MHz off after {TRIM_RUNS} "
                              f"runs with no error")

    # The pump must move the fb edges against the error that it saw: a lag pulls them earlier, and a lead pushes
    # them later. The filter keeps every pulse's charge, so an early error acts for longer, and the errors are
    # weighted by the cycles left after them.
    shifts = {zero: 0.0, "cycles_lag": error, "cycles_lead": -error}
    counts, right, last, detector = [], [], {}, {}
    for name, shift in shifts.items():
        if shift:
            run(corner, name, loop.cycles_deck(corner, start, loop.cycles_reference(edges, shift, first, cycles, delay),
                                               enable_at, stop))
        seconds, steps = run_cost(corner.folder / name, name)
        table = waves(corner.folder / name)
        fb = measure.crossings(table["time"], table["v(fb)"], level, "rise")
        ref = measure.crossings(table["time"], table["v(ref_det)"], level, "rise")
        inside = fb[fb > reference[0] - loop.PERIOD / 2][: cycles + 1]
        if inside.size < cycles + 1:
            raise SimulationError(f"{name}: {inside.size} fb edges in the error cycles, not {cycles + 1}")
        counts += loop.oscillator_counts(table, inside)
        last[name] = float(inside[-1])
        detector[name] = loop.cycle_errors(ref, inside[:-1])
        if not shift:
            errors = detector[name][0]
            print(f"{name}: detector error {errors[0] * 1e12:+.1f} to {errors[-1] * 1e12:+.1f} ps over the ten "
                  f"cycles with no error laid")
            continue
        seen = [float(edge - ref[np.argmin(np.abs(ref - edge))]) for edge in reference[:-1]]
        weighted = float(np.dot(np.arange(cycles, 0, -1), seen))
        move = last[name] - last[zero]
        right.append((np.sign(weighted), np.sign(move) == -np.sign(weighted) and abs(move) > 0.1e-12))
        print(f"{name}: phase error {seen[0] * 1e12:.1f} to {seen[-1] * 1e12:.1f} ps at the detector, "
              f"fb edge moved {move * 1e12:.2f} ps from the run with no error after {cycles} cycles, "
              f"{seconds:.0f} CPU s, {steps} steps")
    count_error = max(abs(count - loop.DIVIDE) for count in counts)
    both_signs = {sign for sign, _ in right} == {1.0, -1.0}
    correct = int(both_signs and all(ok for _, ok in right))

    # Model on this corner's cells at the preset. Its input is each cycle's detector error less that of the run
    # with no error, because the moves are taken against that run and its errors already hold the enable step.
    measured, _, fitted = fit.measured_loop(corner, tuning, code, start.vlock)
    print(f"model: icp {measured.icp * 1e6:.2f} uA, kvco {measured.kvco / 1e6:.1f} MHz/V, r1 {fitted.r1:.0f} ohm, "
          f"c1 {fitted.c1 * 1e12:.1f} pF, c2 {fitted.c2 * 1e12:.2f} pF, r3 {fitted.r3:.0f} ohm, "
          f"c3 {fitted.c3 * 1e12:.2f} pF")
    moves, modelled = {}, {}
    for name in ("cycles_lag", "cycles_lead"):
        errors, centres = detector[name]
        difference = errors - detector[zero][0]
        moves[name] = last[name] - last[zero]
        modelled[name] = model.charge_move(measured, difference, centres, last[zero])
        print(f"{name}: detector error {difference[0] * 1e12:+.1f} to {difference[-1] * 1e12:+.1f} ps against the "
              f"run with no error, fb edge moved {moves[name] * 1e12:+.2f} ps, model {modelled[name] * 1e12:+.2f} ps")
    worst = loop.move_error(list(moves.values()), list(modelled.values()))

    report(count_error=count_error, correct_sign=correct, lag_move_ps=1e12 * moves["cycles_lag"],
           lead_move_ps=1e12 * moves["cycles_lead"], lag_model_ps=1e12 * modelled["cycles_lag"],
           lead_model_ps=1e12 * modelled["cycles_lead"], move_error_pct=worst,
           start_error_mhz=frequency_error / 1e6, ref_delay_ps=1e12 * delay, vlock_v=start.vlock,
           band_code=start.band, tail_code=start.amp, pump_code=code, bench_cpu_s=pump.cpu_seconds())


def detector_error(table, vdd, when):
    """The error as the PFD sees it in the cycle of the last ref edge before `when`: from that ref edge to the
    next fb edge. Before release the reference ran first, so the detector pairs each ref edge with the fb edge
    after it."""
    ref = measure.crossings(table["time"], table["v(ref_det)"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    before = ref[ref < when]
    if before.size == 0:
        raise SimulationError("no ref edge before release")
    after = fb[fb > before[-1]]
    if after.size == 0:
        raise SimulationError("no fb edge after the last ref edge before release")
    return float(after[0] - before[-1])


def bench_loop(corner, step=250e-12):
    tuning = vco.prepare(corner)
    code, fitted = loop_gain_setting(corner, tuning)
    offset = -pump.static_offset(corner, code, tuning.vlock)
    start = loop.Start(tuning.band, tuning.amp, code, tuning.vlock, step)
    release_edge = 2 + LOOP_AGE
    jump_edge = release_edge - 2
    stop = loop.edge_time(release_edge + 2)
    cost = []

    # Open runs of the loop deck, the pump held off, at three filter presets at once. The whole chain's frequency
    # over the last fb periods before release and the detector's phase there are interpolated to the preset that
    # zeroes the frequency, and the reference then jumps two edges before release for the step aimed at.
    presets = [start.vlock + offset_v for offset_v in LOOP_BRACKET]
    decks = {}
    for index, vlock in enumerate(presets):
        trial = replace(start, vlock=vlock)
        preset = pump.settled_nodes(corner, code, vlock, "xpll.xcp")
        events = loop.preset_writes(trial, False, LOOP_AGE, LOOP_LOCK_COUNT)
        decks[f"loop_open{index}"] = loop.loop_deck(corner, trial, events, preset, 0.0, jump_edge, stop)
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda item: run(corner, *item, cosim=True), decks.items()))
    errors, phases = [], []
    for index, vlock in enumerate(presets):
        name = f"loop_open{index}"
        table = waves(corner.folder / name)
        error, phase = chain_at(table, corner.vdd, loop.edge_time(release_edge) + loop.PERIOD / 2)
        seconds, steps = run_cost(corner.folder / name, name)
        cost.append(seconds)
        errors.append(error)
        phases.append(phase)
        print(f"{name}: preset {vlock:.5f} V, whole chain {error / 1e6:+.3f} MHz from the target, detector "
              f"{phase * 1e12:+.1f} ps at release, {seconds:.0f} CPU s, {steps} steps")
    vlock = bracket_root(presets, errors)
    phase = float(np.polyval(np.polyfit(presets, np.unwrap(np.array(phases) * 2 * np.pi / loop.PERIOD),
                                        len(presets) - 1), vlock)) * loop.PERIOD / (2 * np.pi)
    jump = float((phase - step) % loop.PERIOD)
    start = replace(start, vlock=vlock)
    print(f"preset {vlock:.5f} V, reference jump {jump * 1e12:.1f} ps from edge {jump_edge}")

    stop = loop.edge_time(release_edge) + LOOP_TIME
    preset = pump.settled_nodes(corner, code, vlock, "xpll.xcp")
    events = loop.preset_writes(start, True, LOOP_AGE, LOOP_LOCK_COUNT)
    run(corner, "loop", loop.loop_deck(corner, start, events, preset, jump, jump_edge, stop), cosim=True)
    table = waves(corner.folder / "loop")
    release = loop.release_at(table, corner.vdd, "en_cp")
    start_error, _ = chain_at(table, corner.vdd, release)
    settled = loop.analyse(table, corner.vdd, release)
    power = measure.supply_power(table["time"], table["idd"], corner.vdd, stop - 0.5e-6, table["time"][-1])
    seconds, steps = run_cost(corner.folder / "loop", "loop")
    cost.append(seconds)
    report(step_ps=1e12 * settled.step, hold_error_ps=1e12 * settled.hold, lock_flag=settled.lock,
           agreement_pct=loop.agreement(fitted, settled, offset), offset_ps=1e12 * offset, power_mw=1e3 * power,
           start_error_mhz=start_error / 1e6, release_us=1e6 * release, lock_count=LOOP_LOCK_COUNT,
           cpu_s=seconds, steps=steps, open_cpu_s=sum(cost[:-1]), bench_cpu_s=pump.cpu_seconds())


def chain_at(table, vdd, when, periods=4):
    """The whole chain's frequency error over the last `periods` fb periods before `when`, and the detector's
    phase error at the first ref edge after it."""
    fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    before = fb[fb < when][-(periods + 1):]
    if before.size < periods + 1:
        raise SimulationError(f"{before.size} fb edges before {when * 1e9:.1f} ns, not {periods + 1}")
    frequency = loop.DIVIDE * periods / (before[-1] - before[0])
    times, errors = measure.phase_errors(table["time"], table["v(ref_det)"], table["v(fb)"], vdd / 2)
    after = times > when
    if not np.any(after):
        raise SimulationError(f"no ref edge paired with an fb edge after {when * 1e9:.1f} ns")
    return frequency - vco.TARGET_HZ, float(errors[after][0])


def bracket_root(presets, errors):
    """The preset where the chain's frequency error crosses zero, by a fit through the bracket runs."""
    polynomial = np.polyfit(presets, errors, len(presets) - 1)
    roots = [root.real for root in np.roots(polynomial) if abs(root.imag) < 1e-9]
    low, high = min(presets), max(presets)
    span = high - low
    inside = [root for root in roots if low - span <= root <= high + span]
    if not inside:
        raise SimulationError(f"no preset within {low - span:.3f} to {high + span:.3f} V zeroes the chain's error")
    return float(min(inside, key=lambda root: abs(root - 0.5 * (low + high))))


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
           "pump": bench_pump, "reset": bench_reset, "model": fit.bench_model, "budget": budget.bench_budget,
           "pn": pn.bench_pn, "logic": logic.bench_logic, "tspc_range": tspc.bench_range}


NO_CORNER = {"reset", "logic"}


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
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench CPU: {used.ru_utime + used.ru_stime:.1f} s in its simulations")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
