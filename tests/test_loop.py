# =============================================================================
# test_loop.py             Ten-cycle bench measurements
# =============================================================================

import numpy as np
import pytest

from alrix import loop
from alrix.measure import MeasureError


# -----------------------------------------------------------------------------
# Detector errors
# -----------------------------------------------------------------------------

def test_cycle_errors_pair_each_fb_edge_with_its_ref_edge():
    ref = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    fb = np.array([20.150e-9, 29.900e-9, 40.020e-9])
    errors, centres = loop.cycle_errors(ref, fb)
    assert errors == pytest.approx([150e-12, -100e-12, 20e-12], abs=1e-15)
    assert centres == pytest.approx([20.075e-9, 29.950e-9, 40.010e-9], abs=1e-15)


def test_cycle_errors_need_a_ref_edge_near_every_fb_edge():
    with pytest.raises(MeasureError):
        loop.cycle_errors([10e-9, 20e-9], [25e-9])
    with pytest.raises(MeasureError):
        loop.cycle_errors([], [25e-9])
    with pytest.raises(MeasureError):
        loop.cycle_errors([10e-9, float("nan")], [10.1e-9])


# -----------------------------------------------------------------------------
# Moves against the model
# -----------------------------------------------------------------------------

def test_move_error_takes_the_worse_run_in_either_order():
    assert loop.move_error([-20e-12, 18e-12], [-25e-12, 20e-12]) == pytest.approx(20.0)
    assert loop.move_error([18e-12, -20e-12], [20e-12, -25e-12]) == pytest.approx(20.0)
    assert loop.move_error([-50e-12, 20e-12], [-25e-12, 20e-12]) == pytest.approx(100.0)


def test_move_error_counts_a_wrong_sign_in_full():
    assert loop.move_error([10e-12], [-10e-12]) == pytest.approx(200.0)


@pytest.mark.parametrize("moves, modelled", [
    ([1e-12, 2e-12], [1e-12]),
    ([], []),
    ([1e-12], [0.0]),
    ([float("nan")], [1e-12]),
])
def test_move_error_refuses_bad_input(moves, modelled):
    with pytest.raises(MeasureError):
        loop.move_error(moves, modelled)


# -----------------------------------------------------------------------------
# Probe of the whole chain
# -----------------------------------------------------------------------------

def test_tank_frequency_reads_only_its_window():
    time = np.arange(0.0, 30e-9, 5e-12)
    frequency = np.where(time < 20e-9, 3.21e9, 3.2e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    table = {"time": time, "vdiff": np.sin(phase)}
    assert loop.tank_frequency(table, 20.5e-9, 30e-9) == pytest.approx(3.2e9, rel=2e-5)
    assert loop.tank_frequency(table, 2e-9, 19.5e-9) == pytest.approx(3.21e9, rel=2e-5)


def test_tank_frequency_needs_two_periods_in_its_window():
    time = np.arange(0.0, 10e-9, 5e-12)
    table = {"time": time, "vdiff": np.sin(2 * np.pi * 3.2e9 * time)}
    with pytest.raises(MeasureError):
        loop.tank_frequency(table, 5e-9, 5.2e-9)


def test_buffer_delay_pairs_each_pulse_with_the_next_ref_rise():
    time = np.arange(0.0, 30e-9, 10e-12)
    rises = np.array([4.2e-9, 14.21e-9, 24.19e-9])
    ref = np.zeros_like(time)
    for rise in rises:
        ref[(time >= rise) & (time < rise + 5e-9)] = 1.2
    table = {"time": time, "v(ref_det)": ref}
    delay = loop.buffer_delay(table, [14e-9, 24e-9], 1.2)
    assert delay == pytest.approx(0.2e-9, abs=15e-12)


def test_buffer_delay_needs_a_ref_rise_after_each_pulse():
    time = np.arange(0.0, 30e-9, 10e-12)
    table = {"time": time, "v(ref_det)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        loop.buffer_delay(table, [14e-9], 1.2)
    with pytest.raises(MeasureError):
        loop.buffer_delay(table, [], 1.2)


def test_moved_edges_come_later_in_proportion_for_a_fast_chain():
    edges = loop.moved_edges([10e-9, 20e-9], 3.2e6)
    assert edges == pytest.approx([10.01e-9, 20.02e-9], rel=1e-9)


def test_extended_keeps_edges_to_the_start_then_runs_at_100_mhz():
    edges = loop.extended([3e-9, 13e-9, 23.1e-9, 33.5e-9], 20e-9, 10)
    assert edges[:3] == pytest.approx([3e-9, 13e-9, 23.1e-9])
    assert np.diff(edges[2:]) == pytest.approx([10e-9] * 11)
    with pytest.raises(MeasureError):
        loop.extended([3e-9, 13e-9], 20e-9, 10)
