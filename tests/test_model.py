# =============================================================================
# test_model.py            Known-answer cases for the loop model
# =============================================================================

import numpy as np
import pytest

from alrix import model


# -----------------------------------------------------------------------------
# Plan values
# -----------------------------------------------------------------------------

# The loop plan gives 1.0 MHz, 1.0 dB and 60 degrees for these values with the third pole counted.
def test_plan_loop_figures():
    loop = model.Loop()
    bandwidth, peaking = model.bandwidth_peaking(loop)
    crossover, margin = model.crossover_margin(loop)
    assert bandwidth == pytest.approx(1.0e6, rel=0.10)
    assert peaking == pytest.approx(1.0, abs=0.15)
    assert margin == pytest.approx(60, abs=1.5)


def test_pump_current_doubled_moves_bandwidth():
    single, _ = model.bandwidth_peaking(model.Loop())
    double, _ = model.bandwidth_peaking(model.Loop().with_(icp=200e-6))
    assert 1.5 < double / single < 2.2


def test_third_pole_costs_margin():
    _, light = model.crossover_margin(model.Loop().with_(r3=1e3))
    _, heavy = model.crossover_margin(model.Loop().with_(r3=60e3))
    assert light > heavy + 5


# -----------------------------------------------------------------------------
# Phase step
# -----------------------------------------------------------------------------

def test_phase_step_starts_full_and_settles():
    times = np.linspace(0, 10e-6, 1001)
    error = model.phase_step(model.Loop(), 250e-12, times)
    assert error[0] == pytest.approx(250e-12, rel=1e-3)
    assert abs(error[-1]) < 2.5e-12


def test_phase_step_sign_follows_step():
    times = np.linspace(0, 1e-6, 101)
    lead = model.phase_step(model.Loop(), -200e-12, times)
    lag = model.phase_step(model.Loop(), 200e-12, times)
    assert lead == pytest.approx(-lag)


def test_agreement_of_model_with_itself_and_a_scaled_copy():
    loop = model.Loop()
    times = np.arange(0, 3e-6, 10e-9)
    errors = model.phase_step(loop, 300e-12, times)
    assert model.agreement(loop, times, errors, 0.0) == pytest.approx(0.0, abs=1e-6)
    slower = model.phase_step(loop.with_(icp=50e-6), 300e-12, times)
    assert model.agreement(loop, times, slower, 0.0) > 10


def test_agreement_needs_a_step():
    times = np.arange(0, 1e-6, 10e-9)
    with pytest.raises(ValueError):
        model.agreement(model.Loop(), times, np.zeros(times.size), 0.0)
    with pytest.raises(ValueError):
        model.agreement(model.Loop(), times[:3], np.ones(3), 0.0)


# -----------------------------------------------------------------------------
# Loop-gain setting
# -----------------------------------------------------------------------------

def test_pump_code_nearest_in_ratio():
    # 100 MHz/V wants 120 uA: code 4 (125 uA) against code 3 (100 uA)
    assert model.pump_code(100e6, 12e3) == 4
    # doubling the gain halves the current: 60 uA lies between 50 and 75 uA, nearer 50 in ratio
    assert model.pump_code(200e6, 12e3) == 1


def test_pump_code_ends():
    assert model.pump_code(1e6, 12e3) == model.PUMP_CODES - 1
    assert model.pump_code(1e12, 12e3) == 0


@pytest.mark.parametrize("gain", [0.0, -1e8, float("nan")])
def test_pump_code_refuses_bad_gain(gain):
    with pytest.raises(ValueError):
        model.pump_code(gain, 12e3)


# -----------------------------------------------------------------------------
# Filter impedances
# -----------------------------------------------------------------------------

def test_filter_impedances_at_low_frequency_and_through_r3():
    loop = model.Loop(r1=9.39e3, c1=199.8e-12, c2=3e-12, r3=3e3, c3=5.7e-12)
    z_in, z_out = model.filter_impedances(loop, [100.0, 1e6])
    total = loop.c1 + loop.c2 + loop.c3
    assert -1 / (2 * np.pi * 100.0 * z_out[0].imag) == pytest.approx(total, rel=1e-4)
    assert z_in[1] / z_out[1] == pytest.approx(1 + 2j * np.pi * 1e6 * loop.r3 * loop.c3, rel=1e-9)


def test_filter_impedances_follow_r1():
    loop = model.Loop(r1=9.39e3, c1=199.8e-12, c2=3e-12, r3=3e3, c3=5.7e-12)
    # between the zero at 85 kHz and the C2 pole, the pump node sits near R1
    drawn, _ = model.filter_impedances(loop, [1e6])
    short, _ = model.filter_impedances(loop.with_(r1=loop.r1 / 3), [1e6])
    assert abs(drawn[0]) == pytest.approx(loop.r1, rel=0.35)
    assert 2.0 < abs(drawn[0]) / abs(short[0]) < 3.5
