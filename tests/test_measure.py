# =============================================================================
# test_measure.py          Known-answer cases for the bench measurements
# =============================================================================

import numpy as np
import pytest

from alrix import measure
from alrix.measure import MeasureError


def square(frequency, duty, stop, step=1e-12, delay=0.0, edge=20e-12, high=1.2):
    """A trapezoidal clock with finite edges."""
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    rise = edge * frequency
    level = np.clip(phase / rise, 0, 1)
    fall_start = duty
    level = np.where(phase > fall_start, np.clip(1 - (phase - fall_start) / rise, 0, 1), level)
    return t, high * level


# -----------------------------------------------------------------------------
# Crossings and frequency
# -----------------------------------------------------------------------------

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_known():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 3.2e9 * t)
    assert measure.frequency(t, v, 0.0) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_skips_start():
    t = np.linspace(0, 20e-9, 40001)
    slow = np.sin(2 * np.pi * 1e9 * t)
    fast = np.sin(2 * np.pi * 2e9 * t)
    v = np.where(t < 10e-9, slow, fast)
    assert measure.frequency(t, v, 0.0, skip=12) == pytest.approx(2e9, rel=1e-3)


def test_duty_cycle_both_ways():
    t, v = square(1.6e9, 0.4, 10e-9)
    assert measure.duty_cycle(t, v, 0.6) == pytest.approx(40.0, abs=0.3)
    t, v = square(1.6e9, 0.6, 10e-9)
    assert measure.duty_cycle(t, v, 0.6) == pytest.approx(60.0, abs=0.3)


def test_edge_name_is_checked():
    t = np.linspace(0, 1, 10)
    with pytest.raises(MeasureError):
        measure.crossings(t, t, 0.5, "up")


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

def test_phase_error_sign_lag():
    t, ref = square(100e6, 0.5, 100e-9, step=5e-12)
    _, fb = square(100e6, 0.5, 100e-9, step=5e-12, delay=200e-12)
    _, errors = measure.phase_errors(t, ref, fb, 0.6)
    assert errors == pytest.approx(np.full(errors.size, 200e-12), abs=1e-12)


def test_phase_error_sign_lead():
    t, ref = square(100e6, 0.5, 100e-9, step=5e-12, delay=300e-12)
    _, fb = square(100e6, 0.5, 100e-9, step=5e-12, delay=100e-12)
    _, errors = measure.phase_errors(t, ref, fb, 0.6)
    assert np.all(errors < 0)
    assert errors[-1] == pytest.approx(-200e-12, abs=1e-12)


def test_settled_deviation_picks_largest_either_order():
    rising = np.concatenate([np.zeros(10), np.linspace(-3, 5, 20)])
    assert measure.settled_deviation(rising, 20) == pytest.approx(4.0)
    assert measure.settled_deviation(rising[::-1][:20].copy()[::-1], 20) == pytest.approx(4.0)
    uneven = np.array([0.0] * 19 + [10.0])
    assert measure.settled_deviation(uneven, 20) == pytest.approx(9.5)
    assert measure.settled_deviation(uneven[::-1], 20) == pytest.approx(9.5)


def test_settled_deviation_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.settled_deviation(np.zeros(5), 20)
    with pytest.raises(MeasureError):
        measure.settled_deviation(np.array([0.0] * 19 + [np.nan]), 20)


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------

def test_supply_power_mean():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, 10e-3, 20e-3)
    assert measure.supply_power(t, current, 1.2, 0.6e-6, 1e-6) == pytest.approx(24e-3)
    assert measure.supply_power(t, current, 1.2, 0.0, 1e-6) == pytest.approx(18e-3, rel=1e-2)


def test_supply_power_window_outside():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.supply_power(t, np.ones(11), 1.2, 0.5e-6, 2e-6)


# -----------------------------------------------------------------------------
# Band coverage
# -----------------------------------------------------------------------------

def test_band_coverage_and_overlap():
    bands = [(3.00, 3.10), (3.08, 3.20), (3.15, 3.30)]
    low, high, overlap = measure.band_coverage(bands, 3.2)
    assert (low, high) == pytest.approx((3.00, 3.30))
    assert overlap == pytest.approx(0.02)
    low, high, overlap = measure.band_coverage(bands[::-1], 3.2)
    assert overlap == pytest.approx(0.02)


def test_band_gap_splits_coverage():
    bands = [(3.00, 3.10), (3.12, 3.20), (3.15, 3.30)]
    low, high, overlap = measure.band_coverage(bands, 3.2)
    assert (low, high) == pytest.approx((3.12, 3.30))
    with pytest.raises(MeasureError):
        measure.band_coverage(bands, 3.11)


def test_band_coverage_rejects_garbled():
    with pytest.raises(MeasureError):
        measure.band_coverage([], 3.2)
    with pytest.raises(MeasureError):
        measure.band_coverage([(3.2, 3.1)], 3.15)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

def test_trace_shapes_must_match():
    with pytest.raises(MeasureError):
        measure.frequency(np.arange(5.0), np.arange(4.0), 1.0)


def test_trace_with_nan_fails():
    t = np.linspace(0, 1e-9, 100)
    v = np.sin(2 * np.pi * 3e9 * t)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)


def test_flat_trace_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros(100), 0.5)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(out)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(out)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short)


def test_wrdata_reads_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(out) i(vdd)\n 0 0.5 -1e-3\n 1e-9 0.7 -2e-3\n")
    table = measure.read_wrdata(good)
    assert table["v(out)"] == pytest.approx([0.5, 0.7])
    assert table["i(vdd)"] == pytest.approx([-1e-3, -2e-3])


# -----------------------------------------------------------------------------
# Tone amplitude
# -----------------------------------------------------------------------------

def uneven_times(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_tone_amplitude_known_on_uneven_steps():
    t = uneven_times(120e-9, 30000)
    v = 0.6 + 3e-3 * np.sin(2 * np.pi * 100e6 * t + 0.4) + 1e-3 * np.cos(2 * np.pi * 200e6 * t)
    assert measure.tone_amplitude(t, v, 100e6, 15e-9, 115e-9) == pytest.approx(3e-3, rel=1e-3)
    assert measure.tone_amplitude(t, v, 200e6, 15e-9, 115e-9) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_ignores_mean_and_other_tones():
    t = uneven_times(100e-9, 20000, seed=11)
    v = 1.2 + 5e-3 * np.sin(2 * np.pi * 300e6 * t)
    assert measure.tone_amplitude(t, v, 100e6, 0.0, 100e-9) < 1e-6


def test_tone_amplitude_window_off_the_grid():
    t = uneven_times(60e-9, 12000, seed=3)
    v = 2e-3 * np.sin(2 * np.pi * 100e6 * t)
    assert measure.tone_amplitude(t, v, 100e6, 3.3e-9, 53.3e-9) == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_needs_whole_periods():
    t = np.linspace(0, 100e-9, 10001)
    v = np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 100e6, 0.0, 95e-9)
    assert measure.tone_amplitude(t, v, 100e6, 0.0, 90.05e-9) == pytest.approx(1.0, rel=1e-2)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 100e6, 0.0, 5e-9)


def test_tone_amplitude_rejects_garbled():
    t = np.linspace(0, 100e-9, 10001)
    v = np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 100e6, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 0.0, 0.0, 100e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v[:-1], 100e6, 0.0, 100e-9)
    v[300] = np.nan
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 100e6, 0.0, 100e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t[::1000], v[::1000], 100e6, 0.0, 100e-9)
