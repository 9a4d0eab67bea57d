# =============================================================================
# test_pump.py             Known-answer cases for the pump bench
# =============================================================================

import math
import re

import numpy as np
import pytest

from alrix import pump
from alrix.measure import MeasureError
from alrix.spice import SimulationError


def clock(t, delay, vdd=1.2, period=10e-9, edge=100e-12):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - period / 2) / edge, 0, 1)
    return vdd * np.where(phase < period / 2, rise, fall)


def instances(deck):
    """Subcircuit instances in the order that the deck names them."""
    return [line.split()[0] for line in deck.splitlines() if re.match(r"x\w+\s", line, re.I)]


# -----------------------------------------------------------------------------
# Spur and offset figures
# -----------------------------------------------------------------------------

def test_spur_known():
    assert pump.spur_dbc(200e6, 1e-3) == pytest.approx(-60.0)
    assert pump.spur_dbc(200e6, 2e-3) == pytest.approx(-60.0 + 20 * np.log10(2))
    assert pump.spur_dbc(100e6, 1e-3, fref=50e6) == pytest.approx(-60.0)


def test_spur_rejects_garbled():
    for kvco, amplitude in ((200e6, 0.0), (200e6, -1e-3), (np.nan, 1e-3), (-200e6, 1e-3)):
        with pytest.raises(MeasureError):
            pump.spur_dbc(kvco, amplitude)


def test_offset_time_keeps_sign():
    assert pump.offset_time(10e-15, 100e-6) == pytest.approx(100e-12)
    assert pump.offset_time(-5e-15, 100e-6) == pytest.approx(-50e-12)
    for charge, current in ((1e-15, 0.0), (1e-15, -1e-4), (np.nan, 1e-4)):
        with pytest.raises(MeasureError):
            pump.offset_time(charge, current)


def test_offset_time_takes_off_skew():
    # 1 fC at 100 uA is 10 ps, of which a 2 ps lag of fb accounts for 2 ps
    assert pump.offset_time(1e-15, 100e-6, 2e-12) == pytest.approx(8e-12)
    assert pump.offset_time(1e-15, 100e-6, -2e-12) == pytest.approx(12e-12)
    with pytest.raises(MeasureError):
        pump.offset_time(1e-15, 100e-6, np.nan)


def test_cycle_charges_known_in_order():
    t = np.linspace(0, 42e-9, 42001)
    current = np.zeros_like(t)
    for index, (width, sign) in enumerate(((10e-12, 1), (20e-12, 1), (30e-12, -1))):
        rise = 12e-9 + index * 10e-9
        current[(t >= rise) & (t < rise + width)] = sign * 100e-6
    charges = pump.cycle_charges(t, current, 7e-9, 3)
    assert charges == pytest.approx([1e-15, 2e-15, -3e-15], rel=0.1)
    assert pump.cycle_charges(t, current, 17e-9, 2) == pytest.approx(charges[1:], rel=1e-9)


def test_cycle_charges_rejects_short_traces_and_counts():
    t = np.linspace(0, 42e-9, 4201)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, np.zeros_like(t), 7e-9, 4)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, np.zeros_like(t), 7e-9, 0)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, np.full_like(t, np.nan), 7e-9, 3)


def test_worst_keeps_sign_either_order():
    assert pump.worst([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst([2.0, -3.0, 1.0]) == -3.0
    assert pump.worst([-1.0, 4.0]) == 4.0
    assert pump.worst([4.0, -1.0]) == 4.0


def test_worst_rejects_garbled():
    for values in ([], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(MeasureError):
            pump.worst(values)


# -----------------------------------------------------------------------------
# Ripple
# -----------------------------------------------------------------------------

def test_ripple_known_on_a_drift():
    rng = np.random.default_rng(5)
    t = np.sort(np.concatenate([[0.0, 80e-9], rng.uniform(0, 80e-9, 20000)]))
    drift = 0.6 + 2e5 * t - 4e12 * t ** 2
    v = drift + 3e-6 * np.sin(2 * np.pi * 100e6 * t + 1.1) + 2e-6 * np.cos(2 * np.pi * 200e6 * t)
    assert pump.ripple(t, v, 100e6, 17e-9, 67e-9) == pytest.approx(3e-6, rel=1e-3)
    assert pump.ripple(t, v, 200e6, 17e-9, 67e-9) == pytest.approx(2e-6, rel=1e-3)
    # the ramp alone (2 * slope / omega, about 600 uV) would swamp the plain tone
    assert pump.measure.tone_amplitude(t, v, 100e6, 17e-9, 67e-9) > 100e-6


def test_ripple_scales_and_ignores_the_mean():
    t = np.linspace(0, 70e-9, 14001)
    low = 0.3 + 1e-6 * np.cos(2 * np.pi * 100e6 * t)
    high = 0.9 + 4e-6 * np.cos(2 * np.pi * 100e6 * t)
    assert pump.ripple(t, low, 100e6, 10e-9, 60e-9) == pytest.approx(1e-6, rel=1e-3)
    assert pump.ripple(t, high, 100e6, 10e-9, 60e-9) == pytest.approx(4e-6, rel=1e-3)


def test_ripple_rejects_garbled():
    t = np.linspace(0, 70e-9, 14001)
    v = 0.6 + 1e-6 * np.cos(2 * np.pi * 100e6 * t)
    with pytest.raises(MeasureError):
        pump.ripple(t, v[:-1], 100e6, 10e-9, 60e-9)
    with pytest.raises(MeasureError):
        pump.ripple(t, v, 100e6, 20e-9, 70e-9)
    with pytest.raises(MeasureError):
        pump.ripple(t, v, 100e6, 10e-9, 55e-9)
    with pytest.raises(MeasureError):
        pump.ripple(t, v, 0.0, 10e-9, 60e-9)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        pump.ripple(t, v, 100e6, 10e-9, 60e-9)


# -----------------------------------------------------------------------------
# Oscillator gain
# -----------------------------------------------------------------------------

def test_staircase_levels_and_ends():
    text, ends = pump.staircase([0.45, 0.6, 0.75, 0.9], 6e-9, 3e-9)
    assert ends == pytest.approx([6e-9, 9e-9, 12e-9, 15e-9])
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 6e-9, 6.1e-9, 9e-9, 9.1e-9, 12e-9, 12.1e-9])
    assert levels == pytest.approx([0.45, 0.45, 0.6, 0.6, 0.75, 0.75, 0.9])
    assert np.all(np.diff(times) > 0)


def test_staircase_rejects_garbled():
    for levels, start, hold in (([], 6e-9, 3e-9), ([0.5, np.nan], 6e-9, 3e-9), ([0.5, 0.6], 6e-9, 50e-12)):
        with pytest.raises(MeasureError):
            pump.staircase(levels, start, hold)


LEVELS = np.linspace(0.3, 0.9, 7)


def test_window_gain_finds_either_end():
    # 100 MHz/V at 0.3 V rising to 340 MHz/V at 0.9 V, and the same curve mirrored
    rising = 3.2e9 + 100e6 * (LEVELS - 0.3) + 200e6 * (LEVELS - 0.3) ** 2
    falling = 3.2e9 + 340e6 * (LEVELS - 0.3) - 200e6 * (LEVELS - 0.3) ** 2
    assert pump.window_gain(LEVELS, rising)[0] == pytest.approx(340e6, rel=1e-6)
    assert pump.window_gain(LEVELS, falling)[0] == pytest.approx(340e6, rel=1e-6)
    # a secant alone would give 320 MHz/V
    assert np.max(np.diff(rising) / np.diff(LEVELS)) == pytest.approx(320e6)


def test_window_gain_finds_a_peak_inside():
    # 160 MHz/V at 0.6 V, falling to 88 MHz/V at either end
    peaked = 3.2e9 + 160e6 * LEVELS - 800e6 / 3 * (LEVELS - 0.6) ** 3
    largest, polynomial = pump.window_gain(LEVELS, peaked)
    assert largest == pytest.approx(160e6, rel=1e-6)
    assert np.polyval(np.polyder(polynomial), 0.3) == pytest.approx(88e6, rel=1e-6)


def test_window_gain_takes_levels_in_any_order():
    rising = 3.2e9 + 100e6 * (LEVELS - 0.3) + 200e6 * (LEVELS - 0.3) ** 2
    order = [3, 0, 6, 1, 5, 2, 4]
    assert pump.window_gain(LEVELS[order], rising[order])[0] == pytest.approx(340e6, rel=1e-6)
    assert pump.window_gain(LEVELS[::-1], rising[::-1])[0] == pytest.approx(340e6, rel=1e-6)


def test_window_gain_rejects_garbled():
    rising = 3.2e9 + 100e6 * (LEVELS - 0.3) + 200e6 * (LEVELS - 0.3) ** 2
    with pytest.raises(MeasureError):
        pump.window_gain(LEVELS, rising[::-1])
    with pytest.raises(MeasureError):
        pump.window_gain(LEVELS[:-1], rising)
    with pytest.raises(MeasureError):
        pump.window_gain(LEVELS[:3], rising[:3])
    with pytest.raises(MeasureError):
        pump.window_gain(np.where(LEVELS > 0.8, 0.8, LEVELS), rising)
    garbled = rising.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        pump.window_gain(LEVELS, garbled)


def test_next_band_is_the_slowest_that_reaches():
    step = 0.006
    # band 16 at 3.05 GHz: band 7 is 9 codes faster (3.2177 GHz) and band 8 falls short (3.1986 GHz)
    assert pump.next_band(16, 3.05e9, 3.2e9, step) == 7
    # band 10 at 3.25 GHz: band 12 still reaches (3.2114 GHz) and band 13 does not (3.1923 GHz)
    assert pump.next_band(10, 3.25e9, 3.2e9, step) == 12
    assert pump.next_band(12, 3.2e9, 3.2e9, step) == 12
    assert pump.next_band(2, 2.9e9, 3.2e9, step) == 0
    assert pump.next_band(30, 3.5e9, 3.2e9, step) == 31


def test_next_band_rejects_garbled():
    for frequency, step in ((np.nan, 0.006), (0.0, 0.006), (3.2e9, 0.0), (3.2e9, np.nan)):
        with pytest.raises(MeasureError):
            pump.next_band(16, frequency, 3.2e9, step)


def test_band_step_either_order():
    fast = 3.2e9 * 1.006 ** 3
    assert pump.band_step(13, fast, 16, 3.2e9) == pytest.approx(0.006)
    assert pump.band_step(16, 3.2e9, 13, fast) == pytest.approx(0.006)
    assert pump.band_step(13, 3.2e9 * 1.012 ** 3, 16, 3.2e9) == pytest.approx(0.012)


def test_band_step_rejects_garbled():
    with pytest.raises(MeasureError):
        pump.band_step(13, 3.2e9, 13, 3.2e9)
    with pytest.raises(MeasureError):
        pump.band_step(13, 3.1e9, 16, 3.2e9)
    with pytest.raises(MeasureError):
        pump.band_step(13, 0.0, 16, 3.2e9)


def test_gain_band_lands_on_the_slowest_reaching(monkeypatch):
    # 0.6 % a code, and the slowest band that reaches runs 0.2 % above the target
    asked = []
    for name, slowest, picks in (("tt", 12, [12]), ("tt", 13, [12, 13]), ("ss", 12, [10, 12]),
                                 ("ss_cold", 12, [16, 12])):
        def frequency(corner, band, level, slowest=slowest):
            asked.append(band)
            return 3.2e9 * 1.006 ** (slowest + 0.35 - band)

        monkeypatch.setattr(pump, "band_frequency", frequency)
        asked.clear()
        band, found = pump.gain_band(type("Corner", (), {"name": name, "vdd": 1.2})())
        assert band == slowest and found > 3.2e9
        assert asked == picks


# -----------------------------------------------------------------------------
# Edge alignment
# -----------------------------------------------------------------------------

def test_skew_sign():
    t = np.arange(0, 100e-9, 5e-12)
    lag = {"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": clock(t, 2.03e-9)}
    lead = {"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": clock(t, 1.98e-9)}
    assert pump.skew(lag, 1.2, 50e-9) == pytest.approx(30e-12, abs=0.5e-12)
    assert pump.skew(lead, 1.2, 50e-9) == pytest.approx(-20e-12, abs=0.5e-12)


def test_skew_needs_edges():
    t = np.arange(0, 100e-9, 5e-12)
    table = {"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": clock(t, 2e-9)}
    with pytest.raises(SimulationError):
        pump.skew(table, 1.2, 85e-9)
    flat = {"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        pump.skew(flat, 1.2, 0.0)


def test_skew_reads_as_many_edges_as_the_level_runs_cycles():
    t = np.arange(0, pump.RUN_STOP, 5e-12)
    table = {"time": t, "v(ref_det)": clock(t, 2.2e-9), "v(fb)": clock(t, 2.23e-9)}
    assert pump.skew(table, 1.2, pump.RUN_WINDOW[0], pump.RUN_CYCLES) == pytest.approx(30e-12, abs=0.5e-12)
    with pytest.raises(SimulationError):
        pump.skew(table, 1.2, pump.RUN_WINDOW[0], pump.RUN_CYCLES + 1)


def test_level_run_window_keeps_its_start():
    assert pump.RUN_WINDOW[0] == pytest.approx(7e-9, abs=1e-15)
    assert pump.RUN_WINDOW[1] - pump.RUN_WINDOW[0] == pytest.approx(pump.RUN_CYCLES * 10e-9, abs=1e-15)
    assert pump.RUN_STOP == pump.RUN_WINDOW[1]


def test_level_run_window_ends_on_the_last_cycle_edge():
    # cycle_charges ends its last cycle at start + cycles * period, and the mean charge must cover the same span
    # to the last time step
    start, stop = pump.RUN_WINDOW
    assert stop == start + pump.RUN_CYCLES * pump.loop.PERIOD
    t = np.linspace(0, pump.RUN_STOP, 2701)
    current = np.where((t % 10e-9) < 1e-9, 1e-6, 0.0)
    charges = pump.cycle_charges(t, current, start, pump.RUN_CYCLES)
    mean = pump.measure.supply_power(t, current, 1.0, start, stop) * pump.loop.PERIOD
    assert mean == pytest.approx(np.mean(charges), rel=1e-9)


def test_level_run_ripple_window_fits_the_run():
    start, stop = pump.RIPPLE_WINDOW
    assert start == pump.RUN_WINDOW[0]
    assert stop - start == pytest.approx(10e-9, abs=1e-15)
    assert start - 5e-9 >= 0.0 and stop + 5e-9 <= pump.RUN_STOP + 1e-15
    t = np.linspace(0, pump.RUN_STOP, 5401)
    v = 0.6 + 1e5 * t + 2e-6 * np.sin(2 * np.pi * pump.FREF * t + 0.4)
    assert pump.ripple(t, v, pump.FREF, start, stop) == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        pump.ripple(t, v, pump.FREF, *pump.RUN_WINDOW)


def test_first_skew_sign():
    t = np.arange(0, 3e-9, 2e-12)
    lag = {"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": clock(t, 2.03e-9)}
    lead = {"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": clock(t, 1.98e-9)}
    assert pump.first_skew(lag, 1.2) == pytest.approx(30e-12, abs=0.2e-12)
    assert pump.first_skew(lead, 1.2) == pytest.approx(-20e-12, abs=0.2e-12)


def test_first_skew_needs_both_edges():
    t = np.arange(0, 3e-9, 2e-12)
    with pytest.raises(SimulationError):
        pump.first_skew({"time": t, "v(ref_det)": clock(t, 2e-9), "v(fb)": np.zeros_like(t)}, 1.2)
    with pytest.raises(SimulationError):
        pump.first_skew({"time": t, "v(ref_det)": np.zeros_like(t), "v(fb)": clock(t, 2e-9)}, 1.2)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_filter_deck_starts_at_level():
    deck = pump.filter_deck(1.14, 3, 2.01e-9, 0.84, 67e-9, 6.1e-12)
    assert "v(cp_out)=0.84 v(vctrl)=0.84 v(xlf.nz)=0.84" in deck
    assert "Cvar vctrl 0 6.1e-12" in deck
    assert "Vsense pump_out cp_out 0" in deck
    assert "pulse(0 1.14 2.01e-09" in deck
    assert pump.RUN_OPTIONS in deck
    assert "Vp2 p2 0 0\n" in deck and "Vp1 p1 0 1.14\n" in deck and "Vp0 p0 0 1.14\n" in deck
    for cell in ("ref_buf", "pfd", "lock_window", " cp", "ic_bias", "loop_filter"):
        assert cell in deck


def test_decks_name_the_pump_first():
    # mismatch is drawn in the order of the instances, so the pump deck's must open the filter deck's
    filter_order = instances(pump.filter_deck(1.2, 3, 2e-9, 0.6, 67e-9, 5.62e-12))
    current_order = instances(pump.current_deck(1.2, 3, [0.3, 0.6, 0.9]))
    assert filter_order[:len(current_order)] == current_order
    assert filter_order.index("xcp") < filter_order.index("xref") < filter_order.index("xpfd")
    assert filter_order[-1] == "xlf"


def test_current_deck_holds_each_level():
    deck = pump.current_deck(1.2, 5, [0.3, 0.6, 0.9])
    assert "Vp2 p2 0 1.2\n" in deck and "Vp1 p1 0 0\n" in deck and "Vp0 p0 0 1.2\n" in deck
    for index, level in enumerate((0.3, 0.6, 0.9)):
        up = deck.index(f"print iup{index}")
        down = deck.index(f"print idn{index}")
        held = deck.index(f"alter Vout dc={level:g}")
        assert held < up < down
        assert deck.rfind("alter Vup dc=1.2", 0, up) > held
        assert deck.rfind("alter Vdn dc=0", 0, up) > held
        assert deck.rfind("alter Vdn dc=1.2", 0, down) > up
        assert deck.rfind("alter Vup dc=0", 0, down) > up
    assert math.isclose(deck.count(" op\n") + deck.count("\nop\n"), 6)


def test_settled_deck_holds_the_enabled_pump():
    deck = pump.settled_deck(1.2, 3, 0.661)
    assert "Vout pump_out 0 0.661\n" in deck
    assert "Ven en_cp 0 1.2\n" in deck and "Vbon bias_on 0 1.2\n" in deck
    assert "Vup  up   0 0\n" in deck and "Vdn  dn   0 0\n" in deck
    assert "\nop\n" in deck and "tran" not in deck
    for node in pump.SETTLED_PUMP:
        assert f"v(xcp.{node})" in deck
    for node in pump.SETTLED_BIAS:
        assert f"v(xbias.{node})" in deck


# -----------------------------------------------------------------------------
# Settled nodes
# -----------------------------------------------------------------------------

PRINTOUT = """
Note: Starting dynamic gmin stepping
v(xcp.nb) = 4.9412897833e-01
v(xcp.vp) = 5.7514907701e-01
v(xcp.vpx) = 7.7849000000e-01
v(xbias.pair_gate) = 4.6686817518e-01
"""


def test_node_voltages_known():
    found = pump.node_voltages(PRINTOUT, ["xcp.vp", "xcp.nb", "xbias.pair_gate"])
    assert found == {"xcp.vp": pytest.approx(0.575149077), "xcp.nb": pytest.approx(0.494128978),
                     "xbias.pair_gate": pytest.approx(0.466868175)}
    assert list(found) == ["xcp.vp", "xcp.nb", "xbias.pair_gate"]


def test_node_voltages_takes_whole_names():
    # xcp.vp must not be read from the xcp.vpx line, whichever comes first
    assert pump.node_voltages(PRINTOUT, ["xcp.vpx"])["xcp.vpx"] == pytest.approx(0.77849)
    swapped = "v(xcp.vpx) = 0.7\nv(xcp.vp) = 0.5\n"
    assert pump.node_voltages(swapped, ["xcp.vp", "xcp.vpx"]) == {"xcp.vp": 0.5, "xcp.vpx": 0.7}


def test_node_voltages_rejects_missing_or_garbled():
    for text in ("", PRINTOUT.replace("v(xcp.nb)", "v(xcp.nb2)"), PRINTOUT.replace("4.9412897833e-01", "nan"),
                 PRINTOUT.replace("4.9412897833e-01", "4.94.1e-01"), PRINTOUT.replace("= 4.9412897833e-01", "=")):
        with pytest.raises(MeasureError):
            pump.node_voltages(text, ["xcp.nb"])


def test_ic_lines_rename_both_instances():
    voltages = {"xcp.nb": 0.494129, "xbias.pair_gate": 0.4668682}
    assert pump.ic_lines(voltages, "xpll.xcp", "xpll.xbias") == \
        ".ic v(xpll.xcp.nb)=0.494129 v(xpll.xbias.pair_gate)=0.466868"


def test_ic_lines_split_long_lists():
    voltages = {f"xcp.n{index}": 0.1 * index for index in range(8)}
    lines = pump.ic_lines(voltages, "xpll.xcp", "xpll.xbias").splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic v(xpll.xcp.n") for line in lines)
    assert lines[1] == ".ic v(xpll.xcp.n6)=0.6 v(xpll.xcp.n7)=0.7"


def test_ic_lines_reject_other_nodes():
    for node in ("xlf.nz", "nb", "xcp."):
        with pytest.raises(MeasureError):
            pump.ic_lines({node: 0.5}, "xpll.xcp", "xpll.xbias")


# -----------------------------------------------------------------------------
# Lock window and margin
# -----------------------------------------------------------------------------

def test_window_edge_halfway_in_any_order():
    trials = [(30e-12, False), (60e-12, True), (45e-12, False), (52.5e-12, True)]
    assert pump.window_edge(trials) == pytest.approx(48.75e-12)
    assert pump.window_edge(trials[::-1]) == pytest.approx(48.75e-12)
    assert pump.window_edge([(0.0, False), (120e-12, True)]) == pytest.approx(60e-12)


def test_window_edge_rejects_garbled():
    for trials in ([], [(30e-12, False), (60e-12, False)], [(30e-12, True), (60e-12, True)],
                   [(30e-12, True), (40e-12, False)], [(np.nan, False), (60e-12, True)],
                   [(-10e-12, False), (60e-12, True)]):
        with pytest.raises(MeasureError):
            pump.window_edge(trials)


def test_window_margin_takes_the_side_of_each_offset():
    # +10 ps meets the fb-early window, -5 ps the fb-late one
    offsets = [10e-12, -5e-12, 2e-12]
    assert pump.window_margin(offsets, 50e-12, 40e-12) == pytest.approx(30e-12)
    assert pump.window_margin(offsets, 40e-12, 50e-12) == pytest.approx(35e-12)
    assert pump.window_margin([-20e-12], 50e-12, 30e-12) == pytest.approx(30e-12)
    assert pump.window_margin([20e-12], 50e-12, 30e-12) == pytest.approx(10e-12)
    assert pump.window_margin(offsets[::-1], 50e-12, 40e-12) == pytest.approx(30e-12)


def test_window_margin_rejects_garbled():
    for offsets, up, down in (([], 50e-12, 40e-12), ([np.nan], 50e-12, 40e-12), ([1e-12], 0.0, 40e-12),
                              ([1e-12], 50e-12, np.nan), ([[1e-12]], 50e-12, 40e-12)):
        with pytest.raises(MeasureError):
            pump.window_margin(offsets, up, down)


def test_late_levels_reads_each_time():
    t = np.linspace(0, 20e-9, 2001)
    table = {"time": t, "v(late)": np.where(t > 5e-9, 1.2, 0.0)}
    assert list(pump.late_levels(table, 1.2, [4e-9, 6e-9, 19e-9])) == [False, True, True]


def test_late_levels_rejects_mid_rail_and_short_traces():
    t = np.linspace(0, 20e-9, 2001)
    table = {"time": t, "v(late)": np.where(t > 5e-9, 0.6, 0.0)}
    with pytest.raises(MeasureError):
        pump.late_levels(table, 1.2, [6e-9])
    with pytest.raises(MeasureError):
        pump.late_levels({"time": t, "v(late)": np.zeros_like(t)}, 1.2, [25e-9])


def shifted_clock(t, first, shifts, vdd=1.2, period=10e-9):
    """A clock whose edge of cycle k comes shifts[k] late."""
    out = np.zeros_like(t)
    for index, shift in enumerate(shifts):
        start = first + index * period + shift
        out = np.maximum(out, np.clip((t - start) / 100e-12, 0, 1) * np.clip((start + 5e-9 - t) / 100e-12 + 1, 0, 1))
    return vdd * out


def test_cycle_errors_known():
    t = np.arange(0, 30e-9, 2e-12)
    table = {"time": t, "v(ref_det)": shifted_clock(t, 2e-9, [0, 0, 0]),
             "v(fb)": shifted_clock(t, 2e-9, [0, 30e-12, -20e-12])}
    assert pump.cycle_errors(table, 1.2, 3) == pytest.approx([0.0, 30e-12, -20e-12], abs=0.2e-12)


def test_cycle_errors_needs_each_cycle():
    t = np.arange(0, 30e-9, 2e-12)
    table = {"time": t, "v(ref_det)": shifted_clock(t, 2e-9, [0, 0]), "v(fb)": shifted_clock(t, 2e-9, [0, 30e-12])}
    with pytest.raises(SimulationError):
        pump.cycle_errors(table, 1.2, 3)


def test_window_deck_names_devices_as_the_filter_deck():
    window = pump.window_deck(1.2, 3, 2.01e-9, [0.0, 40e-12, -40e-12], 0.6, 5.62e-12)
    assert instances(window) == instances(pump.filter_deck(1.2, 3, 2.01e-9, 0.6, 67e-9, 5.62e-12))
    assert "v(late)" in window and pump.WINDOW_STEP in window
    # fb rises 40 ps late in cycle 1 and 40 ps early in cycle 2
    source = next(line for line in window.splitlines() if line.startswith("Vfb "))
    rises = [float(word) for word in source[source.index("(") + 1:-1].split()[2::8]]
    assert rises == pytest.approx([2.01e-9, 12.05e-9, 21.97e-9])


def search(window, guess, limit=12):
    """The runs of trials that next_trials asks for against a cell whose late sets above `window`."""
    tried, runs = [], []
    for _ in range(limit):
        errors = pump.next_trials(tried, guess)
        if not errors:
            return tried, runs
        runs.append(errors)
        tried += [(error, error > window) for error in errors]
    raise AssertionError(f"no end after {limit} runs: {tried}")


def test_next_trials_straddle_a_good_guess():
    tried, runs = search(57.1e-12, 57.9e-12)
    assert len(runs) == 1
    assert [error * 1e12 for error in runs[0]] == pytest.approx([56, 58])
    _, runs = search(55.1e-12, 54.2e-12)
    assert [error * 1e12 for error in runs[0]] == pytest.approx([54, 56])


def test_next_trials_end_on_the_grid_cell_of_the_window():
    # the bisection from the 40 to 72 ps bracket ended on the same cells
    for window in (3e-12, 41.3e-12, 48.9e-12, 55.1e-12, 57.1e-12, 63.0e-12, 71.4e-12, 78.5e-12):
        for guess in (window - 7e-12, window - 1.5e-12, window, window + 0.9e-12, window + 6e-12):
            tried, runs = search(window, max(guess, 1e-12))
            clear = max([error for error, late in tried if not late], default=0.0)
            late = min(error for error, late in tried if late)
            assert late == pytest.approx(2e-12 * math.ceil(window / 2e-12))
            assert clear < window < late and late - clear <= pump.WINDOW_RESOLUTION + 1e-18
            assert len(runs) <= 6
    # one run when the guess lies in the window's own cell, two or three when it is one or two cells off
    assert len(search(57.1e-12, 56.2e-12)[1]) == 1
    assert len(search(57.1e-12, 58.3e-12)[1]) == 2
    assert len(search(62.9e-12, 66.0e-12)[1]) == 3
    assert len(search(57.1e-12, 80e-12)[1]) <= 9


def test_next_trials_step_on_past_a_wrong_guess():
    assert pump.next_trials([(56e-12, False), (58e-12, False)], 57e-12) == pytest.approx([60e-12])
    assert pump.next_trials([(56e-12, True), (58e-12, True)], 57e-12) == pytest.approx([54e-12])
    # one more grid step, then a step that doubles while the trials stay on one side
    tried = [(56e-12, True), (58e-12, True), (54e-12, True)]
    assert pump.next_trials(tried, 57e-12) == pytest.approx([52e-12])
    assert pump.next_trials(tried + [(52e-12, True)], 57e-12) == pytest.approx([48e-12])
    tried = [(56e-12, False), (58e-12, False), (60e-12, False), (62e-12, False)]
    assert pump.next_trials(tried, 57e-12) == pytest.approx([66e-12])
    assert pump.next_trials(tried + [(66e-12, False)], 57e-12) == pytest.approx([74e-12])
    assert pump.next_trials([(4e-12, True), (6e-12, True)], 5e-12) == pytest.approx([2e-12])


def test_next_trials_halve_a_wide_gap_either_order():
    tried = [(52e-12, False), (60e-12, True), (62e-12, True)]
    assert pump.next_trials(tried, 57e-12) == pytest.approx([56e-12])
    assert pump.next_trials(tried[::-1], 57e-12) == pytest.approx([56e-12])
    assert pump.next_trials([(56e-12, False), (58e-12, True)], 57e-12) == []
    assert pump.next_trials([(58e-12, True), (56e-12, False)], 40e-12) == []


def test_next_trials_rejects_garbled():
    for tried, guess in (([(60e-12, False), (50e-12, True)], 55e-12), ([(np.nan, False)], 55e-12),
                         ([(-4e-12, True)], 55e-12), ([], np.nan), ([], -5e-12), ([], 0.0)):
        with pytest.raises(MeasureError):
            pump.next_trials(tried, guess)


def race_table(vdd=1.2, step=1e-12, late_lead=70e-12, early_lead=68e-12, rise=80e-12, errors=(0.0, 0.0, 0.0)):
    """Aligned-run traces in which, after each ref edge, dn_short_n leads up_long_n by `late_lead` and up_short_n
    leads dn_long_n by `early_lead`, each seen latch rising `rise` after its own short edge."""
    t = np.arange(0, 35e-9, step)
    table = {"time": t, "v(ref_det)": shifted_clock(t, 2e-9, [0.0] * len(errors), vdd),
             "v(fb)": shifted_clock(t, 2e-9, list(errors), vdd)}

    def level(times, falling):
        out = np.zeros_like(t)
        for time in times:
            out = np.maximum(out, np.clip((t - time) / 20e-12 + 0.5, 0, 1) * np.clip((time + 1e-9 - t) / 20e-12, 0, 1))
        return vdd * (1 - out) if falling else vdd * out

    edges = [2.05e-9 + index * 10e-9 for index in range(len(errors))]
    dn = [edge + 0.6e-9 + error for edge, error in zip(edges, errors)]
    up = [edge + 0.6e-9 for edge in edges]
    table["v(xwin.dn_short_n)"] = level(dn, True)
    table["v(xwin.up_long_n)"] = level([time + late_lead for time in up], True)
    table["v(xwin.up_short_n)"] = level(up, True)
    table["v(xwin.dn_long_n)"] = level([time + early_lead for time in dn], True)
    table["v(xwin.lead_dn)"] = level([time + rise for time in dn], False)
    table["v(xwin.lag_up)"] = level([time + rise for time in up], False)
    return table


def test_window_guess_known_sides():
    # 70 ps less a fifth of 80 ps with fb late, 68 ps less 16 ps with fb early
    late_side, early_side = pump.window_guess(race_table(), 1.2, 7e-9, share=0.2)
    assert late_side == pytest.approx(54e-12, abs=0.1e-12)
    assert early_side == pytest.approx(52e-12, abs=0.1e-12)
    late_side, early_side = pump.window_guess(race_table(late_lead=62e-12, early_lead=75e-12, rise=60e-12), 1.2, 0.0,
                                              share=0.2)
    assert (late_side, early_side) == pytest.approx((50e-12, 63e-12), abs=0.1e-12)


def test_window_guess_counts_the_error_of_each_cycle():
    # fb 3 ps late moves dn's edges with it, so the race margins shrink and grow by 3 ps, and the guess stays
    table = race_table(errors=(3e-12, 3e-12, 3e-12))
    assert pump.window_guess(table, 1.2, 0.0, share=0.2) == pytest.approx((54e-12, 52e-12), abs=0.1e-12)


def test_window_guess_rejects_missing_nodes_and_edges():
    table = race_table()
    del table["v(xwin.lag_up)"]
    with pytest.raises(MeasureError):
        pump.window_guess(table, 1.2, 7e-9)
    table = race_table()
    table["v(xwin.lead_dn)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        pump.window_guess(table, 1.2, 7e-9)
    with pytest.raises(MeasureError):
        pump.window_guess(race_table(), 1.2, 30e-9)
    with pytest.raises(MeasureError):
        pump.window_guess(race_table(late_lead=10e-12), 1.2, 7e-9)
