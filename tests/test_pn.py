# =============================================================================
# test_pn.py               Known-answer cases for the phase-noise bench
# =============================================================================

import math

import numpy as np
import pytest

from alrix import pn
from alrix.measure import MeasureError
from alrix.spice import SimulationError

F0 = 3.2e9


def stepped(phase_steps, stop=12e-9, step=1.5625e-12, frequency=F0):
    """A differential tone whose phase jumps by each (time, step) pair, and the same tone without the jumps."""
    t = np.arange(0.0, stop, step)
    extra = np.zeros_like(t)
    for moment, jump in phase_steps:
        extra += np.where(t >= moment, jump, 0.0)
    reference = 0.8 * np.sin(2 * np.pi * frequency * t + 0.3)
    kicked = 0.8 * np.sin(2 * np.pi * frequency * t + 0.3 + extra)
    return t, reference, kicked


# -----------------------------------------------------------------------------
# Phase read from a kicked waveform
# -----------------------------------------------------------------------------

def test_phase_step_known_and_signed():
    t, reference, kicked = stepped([(3e-9, 2e-3)])
    crossings, phase = pn.phase_difference(t, reference, t, kicked)
    assert np.all(np.abs(phase[crossings < 2.9e-9]) < 1e-6)
    assert phase[crossings > 3.1e-9] == pytest.approx(2e-3, rel=1e-3)

    t, reference, kicked = stepped([(3e-9, -2e-3)])
    _, phase = pn.phase_difference(t, reference, t, kicked)
    assert phase[-1] == pytest.approx(-2e-3, rel=1e-3)


def test_kick_steps_both_orders():
    spacing = 2.05 / F0
    kicks = [3e-9, 3e-9 + spacing]
    for first, second in ((3e-3, -1e-3), (-1e-3, 3e-3)):
        t, reference, kicked = stepped([(kicks[0], first), (kicks[1], second)])
        crossings, phase = pn.phase_difference(t, reference, t, kicked)
        steps = pn.kick_steps(crossings, phase, kicks, spacing, 4 * 1.5625e-12)
        assert steps == pytest.approx([first, second], rel=2e-3)


def test_kick_phase_from_rising_crossing():
    t = np.arange(0.0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * F0 * t)
    period = 1 / F0
    kicks = [period * (2 + 0.25), period * (3 + 0.75)]
    assert pn.kick_phases(t, v, kicks) == pytest.approx([0.5 * np.pi, 1.5 * np.pi], abs=1e-3)


def test_kick_time_grid():
    step, spacing, kicks = pn.kick_times(F0)
    assert step == pytest.approx(1 / (150 * F0))
    assert spacing == pytest.approx((2 + 1 / 20) / F0)
    assert len(kicks) == 20
    assert np.allclose(np.array(kicks) / step, np.round(np.array(kicks) / step), atol=1e-6)


def test_phase_read_refuses_unpaired_runs():
    t, reference, kicked = stepped([(3e-9, 2e-3)])
    with pytest.raises(MeasureError):
        pn.phase_difference(t, reference, t[: t.size // 2], kicked[: t.size // 2])
    t, reference, _ = stepped([])
    shifted = 0.8 * np.sin(2 * np.pi * F0 * t + 0.3 + np.where(t > 3e-9, 2.0, 0.0))
    with pytest.raises(MeasureError):
        pn.phase_difference(t, reference, t, shifted)
    with pytest.raises(MeasureError):
        pn.phase_difference(t[:3], reference[:3], t[:3], reference[:3])


def test_frequency_shift_known_and_signed():
    t = np.arange(0.0, 10e-9, 6.25e-12)
    reference = {"time": t, "vdiff": np.sin(2 * np.pi * F0 * t)}
    for shift in (1.5e6, -0.4e6):
        moved = {"time": t, "vdiff": np.sin(2 * np.pi * (F0 + shift) * t)}
        assert pn.frequency_shift(reference, moved, 3e-9) == pytest.approx(shift, rel=1e-2)
    with pytest.raises(MeasureError):
        pn.frequency_shift(reference, reference, 9.99e-9)


def test_kick_steps_refuse_a_missing_window():
    t, reference, kicked = stepped([(3e-9, 2e-3)], stop=3.2e-9)
    crossings, phase = pn.phase_difference(t, reference, t, kicked)
    with pytest.raises(MeasureError):
        pn.kick_steps(crossings, phase, [3e-9], 2.05 / F0, 6.25e-12)


# -----------------------------------------------------------------------------
# ISF and noise arithmetic
# -----------------------------------------------------------------------------

def phases(count=20):
    return (np.arange(count) + 0.37) * 2 * np.pi / count


def test_sine_isf_white_source_known_level():
    x = phases()
    amplitude, white = 4e11, 1e-22
    rate = pn.white_rate((x, amplitude * np.sin(x)), (x, np.full(x.size, white)))
    assert rate == pytest.approx(amplitude ** 2 * white / 2, rel=5e-3)
    level = pn.dbc(pn.phase_density(rate, 1e6))
    assert level == pytest.approx(10 * math.log10(amplitude ** 2 * white / 2 / (2 * math.pi * 1e6) ** 2 / 2), abs=0.03)
    assert level == pytest.approx(-129.95, abs=0.05)


def test_kick_charge_factor_of_two_shows():
    x = phases()
    steps = 1e-3 * np.sin(x)
    white = np.full(x.size, 1e-22)
    levels = [pn.dbc(pn.phase_density(pn.white_rate((x, steps / charge), (x, white)), 1e6)) for charge in (2e-15, 4e-15)]
    assert levels[0] - levels[1] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_flicker_through_isf_mean():
    x = phases()
    mean, flicker = 1e10, 1e-20
    rate = pn.flicker_rate((x, mean + 4e11 * np.sin(x)), (x, np.full(x.size, flicker)))
    assert rate == pytest.approx(mean ** 2 * flicker, rel=1e-3)

    modulated = flicker * (1 + np.cos(x)) ** 2
    rate = pn.flicker_rate((x, 2e10 * np.cos(x)), (x, modulated))
    assert rate == pytest.approx((2e10 * 0.5) ** 2 * flicker, rel=2e-2)


def test_cycle_mean_and_fundamental():
    x = phases(32)
    assert pn.cycle_mean(x, np.sin(x) ** 2) == pytest.approx(0.5, rel=1e-2)
    assert pn.fundamental(x, np.cos(x)) == pytest.approx(0.5, abs=5e-3)
    assert pn.fundamental(x, np.sin(x)) == pytest.approx(-0.5j, abs=5e-3)
    assert pn.fundamental(x, 3 * np.cos(x + 1.0)) == pytest.approx(1.5 * np.exp(1j), abs=2e-2)


def test_phase_density_scales_with_offset():
    assert pn.phase_density(1.0, 2e6) == pytest.approx(pn.phase_density(1.0, 1e6) / 4)
    assert pn.dbc(2e-12) == pytest.approx(-120.0)


def test_oscillator_noise_adds_sources():
    grid = np.logspace(3, 9, 7)
    noise = pn.OscillatorNoise(F0, {"coil": pn.Source(white=8.0),
                                     "ic_bias": pn.Source(grid=grid, baseband=8.0 * 1e6 / grid)})
    at = noise.by_source(1e6)
    assert at["coil"] == pytest.approx(at["ic_bias"], abs=1e-9)
    assert noise.total_dbc(1e6) == pytest.approx(at["coil"] + 10 * math.log10(2), abs=1e-6)
    assert noise.psd([1e5])[0] / noise.psd([1e6])[0] == pytest.approx(0.5 * (100 + 1000), rel=1e-6)


def test_garbled_noise_input_fails():
    x = phases()
    with pytest.raises(MeasureError):
        pn.white_rate((x, np.sin(x)), (x + 0.1, np.ones(x.size)))
    with pytest.raises(MeasureError):
        pn.white_rate((x, np.sin(x)), (x, -np.ones(x.size)))
    with pytest.raises(MeasureError):
        pn.cycle_mean(x[:4] / 4, np.ones(4))
    with pytest.raises(MeasureError):
        pn.cycle_mean(x, np.where(x > 1, np.nan, 1.0))
    for density in (0.0, -1e-12, np.nan):
        with pytest.raises(MeasureError):
            pn.dbc(density)
    with pytest.raises(MeasureError):
        pn.phase_density(1.0, 0.0)
    with pytest.raises(MeasureError):
        pn.Source(grid=np.logspace(3, 9, 7), baseband=np.ones(7)).rate([1e2])


# -----------------------------------------------------------------------------
# Netlist and noise print-outs
# -----------------------------------------------------------------------------

NETLIST = """
.subckt vco_core vdd vss outp outn tail vctrl
XM1 outp outn tail vss sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XM2 outn outp tail vss sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XMV0 vctrl gate_p vctrl vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1
XRB gate_p bias vss rppd w=0.5e-6 l=197e-6 m=1 b=0
.ends
.subckt tail_dac vdd vss ib_tail a0 tail
XM1 ib_tail ib_tail vss vss sg13_lv_nmos w=80u l=0.5u ng=40 m=1
XM2 tail ib_tail vss vss sg13_lv_nmos w=44u l=0.5u ng=22 m=1
XM3 tail gate0 vss vss sg13_lv_nmos w=38u l=0.5u ng=19 m=1
.ends
"""


def test_devices_found_by_connection(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    pair, tail, varactors = pn.oscillator_devices(netlist)
    assert sorted(device.name for device in pair) == ["xm1", "xm2"]
    assert [device.name for device in tail] == ["xm2", "xm3"]
    assert varactors == ["xmv0"]
    assert pn.group_of("n.xvco.xcore.xm1.nsg13_lv_nmos", {"xm1", "xm2"}, varactors) == "core pair"
    assert pn.group_of("n.xvco.xcore.xmv0.nsg13_lv_nmos", {"xm1", "xm2"}, varactors) == "varactors"
    assert pn.group_of("n.xvco.xcore.xrb.nr1", {"xm1", "xm2"}, varactors) == "varactor bias"
    assert pn.group_of("r.xvco.xcoil.rp", set(), []) == "coil"
    assert pn.group_of("n.xbias.xm9.nsg13_lv_nmos", set(), []) == "ic_bias"
    assert pn.group_of("n.xdiv2.xrbp.nr1", set(), []) == "loads"


def test_missing_cells_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("tail_dac", "other_dac"))
    with pytest.raises(SimulationError):
        pn.oscillator_devices(netlist)
    netlist.write_text(NETLIST.replace("XM2 outn outp tail", "XM2 outn outp vss"))
    with pytest.raises(SimulationError):
        pn.oscillator_devices(netlist)


def noise_log(sections):
    lines = []
    for section in sections:
        lines += [f"pn_section {section}", "frequency = 1.0e+06", "onoise_spectrum = 3.0e+00",
                  "onoise_n.xbias.xm9.nsg13_lv_nmos = 2.0e+00", "onoise_n.xbias.xm9.nsg13_lv_nmos_flicker = 1.9e+00",
                  "onoise_r.xvco.xcoil.rp = 1.0e+00", "onoise_r.xvco.xcoil.rp_thermal = 1.0e+00"]
    return "\n".join(lines)


def test_device_densities_keep_totals_only():
    sections = ["carrier"] + [f"{offset:.6e}" for offset in pn.BASEBAND]
    totals = pn.device_densities(noise_log(sections))
    assert totals["carrier"] == {"n.xbias.xm9.nsg13_lv_nmos": 2.0, "r.xvco.xcoil.rp": 1.0}


def test_device_densities_refuse_a_short_print():
    sections = ["carrier"] + [f"{offset:.6e}" for offset in pn.BASEBAND[:-1]]
    with pytest.raises(SimulationError):
        pn.device_densities(noise_log(sections))
    with pytest.raises(SimulationError):
        pn.device_densities("")


def test_device_densities_refuse_a_device_missing_from_a_section():
    sections = ["carrier"] + [f"{offset:.6e}" for offset in pn.BASEBAND]
    text = noise_log(sections)
    cut = text.rindex("onoise_r.xvco.xcoil.rp = 1.0e+00")
    with pytest.raises(SimulationError):
        pn.device_densities(text[:cut] + text[cut:].replace("onoise_r.xvco.xcoil.rp = 1.0e+00", ""))
