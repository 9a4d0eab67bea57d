# =============================================================================
# test_budget.py           Known-answer cases for the jitter budget
# =============================================================================

import types
from pathlib import Path

import numpy as np
import pytest

from alrix import budget, measure, model, pn, spice
from alrix.spice import Corner, SimulationError

CARRIER = 3.2e9


def quiet(frequencies, **spectra):
    """Input spectra of zero but for those given; the oscillator here is a test stand-in, never a product value."""
    zero = np.zeros_like(frequencies)
    values = {name: spectra.get(name, zero) for name in ("pump", "detector", "feedback", "output", "oscillator")}
    return budget.Noise(**values, temperature=spectra.get("temperature", 25.0))


def db(value):
    return 10 * np.log10(value)


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

# -100 dBc/Hz from 10 kHz to 50 MHz: sqrt(2e-10 * 49.99e6) / (2 pi 3.2 GHz) = 4.9726 ps
def test_flat_phase_noise_gives_known_jitter():
    frequencies = budget.offsets()
    assert frequencies[0] == pytest.approx(10e3) and frequencies[-1] == pytest.approx(50e6)
    jitter = budget.jitter_rms(frequencies, np.full(frequencies.size, 1e-10), CARRIER)
    assert jitter == pytest.approx(4.9726e-12, rel=1e-4)
    assert budget.jitter_rms(frequencies, np.full(frequencies.size, 4e-10), CARRIER) == pytest.approx(2 * jitter)


@pytest.mark.parametrize("frequencies, values", [
    ([1e4, 1e5, 1e6], [1e-10, np.nan, 1e-10]),
    ([1e4, 1e5, 1e6], [1e-10, -1e-10, 1e-10]),
    ([1e6, 1e5, 1e4], [1e-10, 1e-10, 1e-10]),
    ([1e4, 1e5, 1e6], [1e-10, 1e-10]),
    ([1e4], [1e-10]),
])
def test_garbled_phase_noise_fails(frequencies, values):
    with pytest.raises(measure.MeasureError):
        budget.jitter_rms(frequencies, values, CARRIER)


def test_root_sum_square_in_both_orders():
    assert budget.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert budget.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        budget.root_sum_square([])
    with pytest.raises(measure.MeasureError):
        budget.root_sum_square([1.0, np.nan])


def test_total_picks_up_every_source_in_both_orders():
    frequencies = budget.offsets()
    loop = model.Loop()
    first = budget.summarize(loop, frequencies, quiet(frequencies, pump=np.full(frequencies.size, 1e-23),
                                                      oscillator=np.full(frequencies.size, 1e-14)))
    second = budget.summarize(loop, frequencies, quiet(frequencies, pump=np.full(frequencies.size, 1e-22),
                                                       oscillator=np.full(frequencies.size, 1e-15)))
    for result in (first, second):
        assert set(result.by_source) == set(budget.SOURCES)
        assert result.total == pytest.approx(budget.root_sum_square(result.by_source.values()))
    assert first.by_source["pfd_pump"] < second.by_source["pfd_pump"]
    assert first.by_source["oscillator"] > second.by_source["oscillator"]

    # each source raises the total by itself
    base = budget.summarize(loop, frequencies, quiet(frequencies)).total
    for name in ("pump", "detector", "feedback", "output", "oscillator"):
        level = {"pump": 1e-22, "oscillator": 1e-12}.get(name, 1e-30)
        raised = budget.summarize(loop, frequencies, quiet(frequencies, **{name: np.full(frequencies.size, level)}))
        assert raised.total > 1.01 * base, name


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------

def test_crystal_assumption():
    assert db(budget.crystal(10e3)) == pytest.approx(-150.0, abs=0.01)
    assert db(budget.crystal(50e6)) == pytest.approx(-160.0, abs=0.01)


def test_reference_is_low_passed_and_scaled_by_n_squared():
    frequencies = np.array([10e3, 50e6])
    sources, _ = budget.output_spectra(model.Loop(), frequencies, quiet(frequencies))
    gain = db(sources["reference"] / budget.crystal(frequencies))
    assert gain[0] == pytest.approx(20 * np.log10(32), abs=0.05)
    assert gain[1] < 20 * np.log10(32) - 40

    doubled, _ = budget.output_spectra(model.Loop(divide=64), frequencies, quiet(frequencies))
    assert db(doubled["reference"][0] / sources["reference"][0]) == pytest.approx(6.02, abs=0.05)


# At 10 kHz the loop gain is Icp Kvco |1 + jw R1 C1| / (N w^2 (C1 + C2 + C3)), about 630 for the plan values, so the
# oscillator is suppressed by its square; at 50 MHz it passes.
def test_oscillator_is_high_passed():
    loop = model.Loop()
    frequencies = np.array([10e3, 50e6])
    level = np.full(2, 1e-10)
    sources, _ = budget.output_spectra(loop, frequencies, quiet(frequencies, oscillator=level))
    omega = 2 * np.pi * 10e3
    gain = (loop.icp * loop.kvco * abs(1 + 1j * omega * loop.r1 * loop.c1)
            / (loop.divide * omega ** 2 * (loop.c1 + loop.c2 + loop.c3)))
    assert sources["oscillator"][0] == pytest.approx(0.5e-10 / gain ** 2, rel=0.03)
    assert db(sources["oscillator"][1] / 0.5e-10) == pytest.approx(0.0, abs=0.1)


def test_pump_current_doubled_lowers_its_noise_6_db_in_band():
    frequencies = np.array([10e3])
    pump = np.full(1, 1e-23)
    single, _ = budget.output_spectra(model.Loop(), frequencies, quiet(frequencies, pump=pump))
    double, _ = budget.output_spectra(model.Loop(icp=200e-6), frequencies, quiet(frequencies, pump=pump))
    assert db(double["pfd_pump"][0] / single["pfd_pump"][0]) == pytest.approx(-6.02, abs=0.1)


# (2 pi N / Icp)^2 * 1e-23 / 2 with the loop's |T| near 1 at 10 kHz
def test_pump_noise_known_level_in_band():
    frequencies = np.array([10e3])
    sources, _ = budget.output_spectra(model.Loop(), frequencies, quiet(frequencies, pump=np.full(1, 1e-23)))
    expected = (2 * np.pi * 32 / 100e-6) ** 2 * 1e-23 / 2
    assert db(sources["pfd_pump"][0] / expected) == pytest.approx(0.0, abs=0.05)


def test_edge_timing_enters_as_reference_and_output_as_is():
    frequencies = np.array([10e3, 50e6])
    timing = np.full(2, 1e-30)
    sources, parts = budget.output_spectra(model.Loop(), frequencies,
                                           quiet(frequencies, feedback=timing, output=timing))
    flat = (2 * np.pi * CARRIER) ** 2 * 1e-30 / 2
    assert db(parts["feedback_edges"][0] / flat) == pytest.approx(0.0, abs=0.05)
    assert parts["feedback_edges"][1] < flat / 1e4
    assert parts["output_buffer"] == pytest.approx(np.full(2, flat))


def test_filter_resistor_transfers_at_low_and_high_frequency():
    loop = model.Loop()
    total = loop.c1 + loop.c2 + loop.c3
    through_r1, through_r3 = budget.resistor_transfers(loop, np.array([1.0, 1e9]))
    assert abs(through_r1[0]) == pytest.approx(loop.c1 / total, rel=1e-3)
    assert abs(through_r3[0]) == pytest.approx((loop.c1 + loop.c2) / total, rel=1e-3)
    assert abs(through_r3[1]) == pytest.approx(1 / (2 * np.pi * 1e9 * loop.r3 * loop.c3), rel=0.02)


def test_filter_noise_follows_absolute_temperature():
    frequencies = budget.offsets()
    _, cool = budget.output_spectra(model.Loop(), frequencies, quiet(frequencies, temperature=25.0))
    _, hot = budget.output_spectra(model.Loop(), frequencies, quiet(frequencies, temperature=125.0))
    for name in ("r1", "r3"):
        assert hot[name] / cool[name] == pytest.approx(np.full(frequencies.size, 398.15 / 298.15))


# -----------------------------------------------------------------------------
# Windowed and sampled noise
# -----------------------------------------------------------------------------

GRID = np.logspace(3, 12, 181)


def test_white_noise_in_a_window_scales_by_its_duty():
    rate, window = 100e6, 0.5e-9
    density = np.full(GRID.size, 1e-22)
    averaged = budget.folded(np.array([10e3, 1e6, 40e6]), GRID, density, window, rate) * rate ** 2
    assert averaged == pytest.approx(np.full(3, 0.05 * 1e-22), rel=1e-3)


def test_slow_noise_in_a_window_scales_by_its_duty_squared():
    rate, window = 100e6, 0.5e-9
    density = 1e-20 / (1 + (GRID / 1e3) ** 2)
    at = np.array([10e3])
    averaged = budget.folded(at, GRID, density, window, rate) * rate ** 2
    slow = 1e-20 / (1 + 10.0 ** 2)
    assert averaged[0] == pytest.approx(0.05 ** 2 * slow, rel=1e-3)


# A node of conductance g and capacitance C under white current noise S holds S / (4 g C) of voltage variance.
def test_restoring_node_holds_its_own_variance():
    rate, capacitance, conductance = 100e6, 10e-15, 1e-3
    restore = capacitance / conductance
    density = np.full(GRID.size, 1e-22)
    spread = np.linspace(1e3, rate / 2, 2001)
    voltage = budget.folded(spread, GRID, density, 20 * restore, rate, restore) / capacitance ** 2
    assert np.trapezoid(voltage, spread) == pytest.approx(1e-22 / (4 * conductance * capacitance), rel=2e-3)


# White current S over a window tau, at current I, moves each edge by sigma^2 = S tau / (2 I^2).
def test_edge_jitter_from_white_current():
    rate, window, current = 100e6, 30e-12, 100e-6
    density = np.full(GRID.size, 1e-22)
    spread = np.linspace(1e3, rate / 2, 2001)
    timing = budget.folded(spread, GRID, density, window, rate) / current ** 2
    assert np.trapezoid(timing, spread) == pytest.approx(1e-22 * window / (2 * current ** 2), rel=2e-3)


def test_window_longer_than_the_period_fails():
    with pytest.raises(measure.MeasureError):
        budget.folded(np.array([1e4]), GRID, np.full(GRID.size, 1e-22), 11e-9, 100e6)
    with pytest.raises(measure.MeasureError):
        budget.folded(np.array([10.0]), GRID, np.full(GRID.size, 1e-22), 1e-9, 100e6)


# -----------------------------------------------------------------------------
# Waveform figures
# -----------------------------------------------------------------------------

def pulses(t, start, stop, high, low):
    phase = np.mod(t, 10e-9)
    return np.where((phase >= start) & (phase < stop), high, low)


def test_overlap_duty_of_known_pulses():
    t = np.linspace(0, 20e-9, 40001)
    upb = pulses(t, 1.0e-9, 1.5e-9, 0.0, 1.2)
    dn = pulses(t, 1.2e-9, 1.6e-9, 1.2, 0.0)
    assert budget.overlap_duty(t, upb, dn, 1.2, 0.0, 20e-9) == pytest.approx(0.03, abs=2e-4)

    # up in place of upb puts the switch on outside the pulse
    up = 1.2 - upb
    assert budget.overlap_duty(t, up, dn, 1.2, 0.0, 20e-9) == pytest.approx(0.01, abs=2e-4)


def test_overlap_duty_fails_without_overlap_or_outside_the_trace():
    t = np.linspace(0, 20e-9, 4001)
    upb = pulses(t, 1.0e-9, 1.5e-9, 0.0, 1.2)
    dn = pulses(t, 2.0e-9, 2.5e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        budget.overlap_duty(t, upb, dn, 1.2, 0.0, 20e-9)
    with pytest.raises(measure.MeasureError):
        budget.overlap_duty(t, upb, upb, 1.2, 5e-9, 25e-9)


def test_edge_finds_the_last_crossing_its_slew_and_direction():
    # rises at 1 V/ns from 0 to 1 ns, falls at 2 V/ns from 2 to 2.5 ns, each period of 4 ns
    t = np.linspace(0, 8e-9, 8001)
    phase = np.mod(t, 4e-9)
    v = np.clip(phase / 1e-9, 0, 1) - np.clip((phase - 2e-9) / 0.5e-9, 0, 1)
    rise = budget.edge(t, v, "rise", 7e-9)
    fall = budget.edge(t, v, "fall", 7e-9)
    assert rise.time == pytest.approx(4.5e-9, abs=1e-12)
    assert rise.slew == pytest.approx(1e9, rel=1e-3)
    assert fall.time == pytest.approx(6.25e-9, abs=1e-12)
    assert fall.slew == pytest.approx(-2e9, rel=1e-3)
    assert rise.swing == pytest.approx(1.0)
    assert budget.edge(t, v, "either", 7e-9).time == pytest.approx(fall.time)
    assert budget.edge(t, v, "either", 6e-9).time == pytest.approx(rise.time)


def test_edge_fails_on_a_still_node_or_none_before():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        budget.edge(t, np.ones(11), "rise", 1e-9)
    with pytest.raises(measure.MeasureError):
        budget.edge(t, np.linspace(0, 1, 11), "rise", 0.1e-9)


# -----------------------------------------------------------------------------
# Netlist flattening
# -----------------------------------------------------------------------------

LIBRARY = """
.subckt inner a y vdd vss
XN0 y a vss vss sg13_lv_nmos w=1u
+ l=0.13u
XP0 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw y vss 1f m=1
.ends
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out vdd vss inner
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = budget.flatten(spice.subcircuits(LIBRARY), "outer", "xo", ["pin", "pout", "vdd", "0"])
    named = {name: (nodes, rest) for name, nodes, rest in devices}
    assert named["xo.x1.xn0"] == (["xo.mid", "pin", "0", "0"], "sg13_lv_nmos w=1u l=0.13u")
    assert named["xo.x2.xp0"][0] == ["pout", "xo.mid", "vdd", "vdd"]
    assert named["xo.x2.cw"] == (["pout", "0"], "1f m=1")
    assert budget.instance_nodes(devices) == ["pin", "pout", "vdd", "xo.mid"]
    assert "xxo_x1_xn0 xo_mid pin 0 0 sg13_lv_nmos w=1u l=0.13u" in budget.flat_lines(devices)


def test_flatten_refuses_what_it_cannot_read():
    library = spice.subcircuits(LIBRARY)
    with pytest.raises(measure.MeasureError):
        budget.flatten(library, "outer", "xo", ["pin", "pout", "vdd"])
    with pytest.raises(measure.MeasureError):
        budget.flatten(library, "missing", "xo", [])
    with pytest.raises(measure.MeasureError):
        budget.flatten(spice.subcircuits(".subckt odd a b\nQ1 a b 0 npn\n.ends\n"), "odd", "xq", ["a", "b"])


def test_chain_deck_puts_the_pump_on_ib_cp_and_the_load_on_the_filter_copy():
    corner = Corner("tt", 1.2, 27, Path("header"), Path("cells"), Path("run"))
    tuning = types.SimpleNamespace(band=15, amp=13, vlock=0.65)
    deck = budget.chain_deck(corner, tuning, 3, 5.6e-12, ["fb", "xpfd.q_up"])
    assert "xcpld" not in deck
    assert "xcp    vdd 0 up upb dn dnb ib_cp p2 p1 p0 pre_cp cp_out cp" in deck
    assert "Vp2 p2 0 0\nVp1 p1 0 1.2\nVp0 p0 0 1.2" in deck
    assert "Vref refsrc 0 pulse(0 1.2 2e-09 " in deck
    assert "Cvar   vlf 0 5.6e-12" in deck
    assert ".ic v(outp)=1.25 v(outn)=1.15 v(cp_out)=0.65 v(vlf)=0.65 v(xlf.nz)=0.65" in deck
    assert "save v(fb) v(xpfd.q_up)" in deck


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_noise_file_read_and_garbled(tmp_path):
    (tmp_path / "good.txt").write_text("frequency onoise_spectrum\n1e3 2e-12\n1e4 1e-12\n")
    frequencies, density = budget.read_noise(tmp_path, "good.txt")
    assert density == pytest.approx([4e-24, 1e-24])
    (tmp_path / "bad.txt").write_text("frequency onoise_spectrum\n1e3 x\n")
    (tmp_path / "other.txt").write_text("frequency inoise_spectrum\n1e3 1e-12\n1e4 1e-12\n")
    for name in ("bad.txt", "other.txt", "missing.txt"):
        with pytest.raises((measure.MeasureError, SimulationError)):
            budget.read_noise(tmp_path, name)


def test_result_file_round_trip_and_table(tmp_path):
    frequencies = budget.offsets()
    loop = model.Loop()
    result = budget.summarize(loop, frequencies, quiet(frequencies, oscillator=np.full(frequencies.size, 1e-14)),
                              {"overlap_ps": 450.0})
    for corner in ("tt", "ss"):
        budget.write_result(tmp_path / f"{corner}.csv", corner, loop, result, {"run": "test"})
    about, columns = budget.read_result(tmp_path / "tt.csv")
    assert float(about["total_ps"]) == pytest.approx(result.total, rel=1e-5)
    assert columns["oscillator"] == pytest.approx(result.psd["oscillator"], abs=1e-4)
    text = budget.table([tmp_path / "tt.csv", tmp_path / "ss.csv"])
    assert all(label in text for label in budget.SOURCES.values())
    assert "tt" in text and "ss" in text

    lines = (tmp_path / "tt.csv").read_text().splitlines()
    (tmp_path / "cut.csv").write_text("\n".join(line for line in lines if "oscillator_ps" not in line))
    (tmp_path / "rows.csv").write_text("\n".join(lines[:-1] + ["1e6,nope"]))
    for name in ("cut.csv", "rows.csv", "missing.csv"):
        with pytest.raises(measure.MeasureError):
            budget.read_result(tmp_path / name)


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

def test_budget_fails_without_the_oscillator_noise(monkeypatch):
    monkeypatch.delattr(pn, "oscillator_noise", raising=False)
    with pytest.raises(SimulationError):
        budget.oscillator_noise(None, types.SimpleNamespace(band=15, amp=15, vlock=0.6), budget.offsets())


def test_budget_fails_on_a_garbled_oscillator_spectrum(monkeypatch):
    estimate = types.SimpleNamespace(psd=lambda frequencies: np.full(np.size(frequencies), np.nan))
    monkeypatch.setattr(pn, "oscillator_noise", lambda *arguments, **options: estimate, raising=False)
    with pytest.raises(SimulationError):
        budget.oscillator_noise(None, types.SimpleNamespace(band=15, amp=15, vlock=0.6), budget.offsets())
