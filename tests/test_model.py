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


# -----------------------------------------------------------------------------
# Pump pulses with the loop open
# -----------------------------------------------------------------------------

# A 1 uF C1 leaves R1 alone for 100 ns: 150 ps at 100 uA through 9.39 kohm at 149 MHz/V over 32 is 6.558 ps
def test_single_pulse_through_r1():
    loop = model.Loop(icp=100e-6, kvco=149e6, r1=9.39e3, c1=1e-6, c2=0.0, r3=0.0, c3=0.0)
    lag = model.charge_move(loop, [150e-12], [0.0], 100e-9)
    lead = model.charge_move(loop, [-150e-12], [0.0], 100e-9)
    assert lag == pytest.approx(-6.558e-12, rel=2e-3)
    assert lead == pytest.approx(6.558e-12, rel=2e-3)


# R1 and C1 with C2 across them: integral of v per coulomb is t / Ct + R1 (C1 / Ct)^2 (1 - exp(-t / tau)), with
# tau = R1 C1 C2 / Ct
def test_pulses_through_r1_c1_c2_by_hand():
    r1, c1, c2 = 10e3, 200e-12, 20e-12
    loop = model.Loop(icp=80e-6, kvco=120e6, divide=32, r1=r1, c1=c1, c2=c2, r3=0.0, c3=0.0, fref=100e6)
    total = c1 + c2
    tau = r1 * c1 * c2 / total

    def by_hand(delay):
        return delay / total + r1 * (c1 / total) ** 2 * (1 - np.exp(-delay / tau))

    errors = [150e-12, 90e-12, -40e-12]
    times = [2e-9, 12e-9, 22e-9]
    end = 60e-9
    expected = -80e-6 * 120e6 / 32 / 100e6 * sum(error * by_hand(end - time) for error, time in zip(errors, times))
    assert model.charge_move(loop, errors, times, end) == pytest.approx(expected, rel=1e-6)
    assert model.charge_steps(loop, [5e-9, 40e-9]) == pytest.approx([by_hand(5e-9), by_hand(40e-9)], rel=1e-6)


def test_moves_add_and_late_pulses_count_less():
    loop = model.Loop(icp=98e-6, kvco=149e6, r1=9.39e3, c1=199.8e-12, c2=3e-12, r3=3e3, c3=5.6e-12)
    times = np.arange(10) * 10e-9
    errors = np.full(10, 150e-12)
    whole = model.charge_move(loop, errors, times, 100e-9)
    parts = sum(model.charge_move(loop, [error], [time], 100e-9) for error, time in zip(errors, times))
    assert whole == pytest.approx(parts, rel=1e-9)
    early = model.charge_move(loop, [150e-12], [0.0], 100e-9)
    late = model.charge_move(loop, [150e-12], [90e-9], 100e-9)
    assert early < late < 0
    assert model.charge_move(loop, [150e-12], [100e-9], 100e-9) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("errors, times, end", [
    ([150e-12, 150e-12], [0.0], 100e-9),
    ([], [], 100e-9),
    ([150e-12], [float("nan")], 100e-9),
    ([150e-12], [110e-9], 100e-9),
])
def test_charge_move_refuses_bad_input(errors, times, end):
    with pytest.raises(ValueError):
        model.charge_move(model.Loop(), errors, times, end)
