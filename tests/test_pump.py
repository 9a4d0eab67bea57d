# =============================================================================
# test_pump.py             Known-answer cases for the pump bench
# =============================================================================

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
# Edge alignment
# -----------------------------------------------------------------------------

def test_skew_sign():
    t = np.arange(0, 100e-9, 5e-12)
    lag = {"time": t, "v(ref)": clock(t, 2e-9), "v(fb)": clock(t, 2.03e-9)}
    lead = {"time": t, "v(ref)": clock(t, 2e-9), "v(fb)": clock(t, 1.98e-9)}
    assert pump.skew(lag, 1.2, 50e-9) == pytest.approx(30e-12, abs=0.5e-12)
    assert pump.skew(lead, 1.2, 50e-9) == pytest.approx(-20e-12, abs=0.5e-12)


def test_skew_needs_edges():
    t = np.arange(0, 100e-9, 5e-12)
    table = {"time": t, "v(ref)": clock(t, 2e-9), "v(fb)": clock(t, 2e-9)}
    with pytest.raises(SimulationError):
        pump.skew(table, 1.2, 85e-9)
    flat = {"time": t, "v(ref)": clock(t, 2e-9), "v(fb)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        pump.skew(flat, 1.2, 0.0)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_hold_deck_levels():
    deck = pump.hold_deck(1.2, 2.01e-9, 0.3, 100e-9)
    assert "Vhold held 0 0.3" in deck
    assert "pulse(0 1.2 2.01e-09" in deck
    for cell in ("ref_buf", "pfd", "lock_window", " cp", "ic_bias"):
        assert cell in deck
    assert "loop_filter" not in deck
    assert "Vp2 p2 0 0\n" in deck and "Vp1 p1 0 1.2\n" in deck and "Vp0 p0 0 1.2\n" in deck


def test_spur_deck_starts_at_lock():
    deck = pump.spur_deck(1.14, 2e-9, 0.55, 200e-9)
    assert "v(cp_out)=0.55 v(vctrl)=0.55 v(xlf.nz)=0.55" in deck
    assert "Cvar vctrl 0 1.2e-12" in deck
    assert "Vpre preset 0 0" in deck
    assert "Vhold" not in deck
