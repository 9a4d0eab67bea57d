# =============================================================================
# test_fit.py              Known-answer cases for the model bench
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from alrix import fit, model, vco
from alrix.measure import MeasureError
from alrix.spice import Corner, SimulationError

DRAWN = (9.39e3, 199.8e-12, 3.0e-12, 3.0e3, 5.7e-12)


def response(values, points=91):
    frequencies = np.logspace(4, np.log10(50e6), points)
    z_in, z_out = model.filter_impedances(fit._filter_loop(values), frequencies)
    return frequencies, z_in, z_out


# -----------------------------------------------------------------------------
# Filter fit
# -----------------------------------------------------------------------------

def test_filter_fit_gives_back_known_values():
    guess = np.array(DRAWN) * np.array([1.2, 0.8, 1.3, 0.7, 1.25])
    fitted = fit.fit_filter(*response(DRAWN), guess)
    for found, drawn in zip((fitted.r1, fitted.c1, fitted.c2, fitted.r3, fitted.c3), DRAWN):
        assert found == pytest.approx(drawn, rel=1e-3)
    assert fitted.error < 1e-4


def test_filter_fit_shows_c1_doubled():
    doubled = (DRAWN[0], 2 * DRAWN[1], *DRAWN[2:])
    fitted = fit.fit_filter(*response(doubled), DRAWN)
    assert fitted.c1 == pytest.approx(2 * DRAWN[1], rel=1e-3)
    assert fitted.r1 == pytest.approx(DRAWN[0], rel=1e-3)


def test_filter_fit_follows_r1_a_third_long():
    short = (DRAWN[0] / 3, *DRAWN[1:])
    fitted = fit.fit_filter(*response(short), DRAWN)
    assert fitted.r1 == pytest.approx(DRAWN[0] / 3, rel=1e-3)
    slow, _ = model.bandwidth_peaking(model.Loop(icp=100e-6, kvco=150e6, r1=fitted.r1, c1=fitted.c1, c2=fitted.c2,
                                                 r3=fitted.r3, c3=fitted.c3))
    assert slow < 0.6e6


def test_filter_fit_reports_a_bump_in_either_impedance():
    frequencies, z_in, z_out = response(DRAWN)
    bumped_out = z_out.copy()
    bumped_out[40] *= 1.10
    assert 0.05 < fit.fit_filter(frequencies, z_in, bumped_out, DRAWN).error < 0.11
    bumped_in = z_in.copy()
    bumped_in[40] *= 0.90
    assert 0.05 < fit.fit_filter(frequencies, bumped_in, z_out, DRAWN).error < 0.11


def test_filter_fit_refuses_garbled_input():
    frequencies, z_in, z_out = response(DRAWN)
    broken = z_in.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_filter(frequencies, broken, z_out, DRAWN)
    with pytest.raises(MeasureError):
        fit.fit_filter(frequencies[:-1], z_in, z_out, DRAWN)
    with pytest.raises(MeasureError):
        fit.fit_filter(frequencies[::-1], z_in, z_out, DRAWN)
    with pytest.raises(MeasureError):
        fit.fit_filter(frequencies, np.zeros_like(z_in), z_out, DRAWN)
    with pytest.raises(MeasureError):
        fit.fit_filter(frequencies, z_in, z_out, (1.0, -1.0, 1.0, 1.0, 1.0))
    with pytest.raises(MeasureError):
        fit.fit_filter(frequencies[:5], z_in[:5], z_out[:5], DRAWN)


def test_read_filter(tmp_path):
    frequencies, z_in, z_out = response(DRAWN, points=11)
    path = tmp_path / "filter.txt"
    rows = [" frequency zin_re zin_im zout_re zout_im"]
    rows += [f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}"
             for f, a, b in zip(frequencies, z_in, z_out)]
    path.write_text("\n".join(rows) + "\n")
    read_frequencies, read_in, read_out = fit.read_filter(path)
    assert read_frequencies == pytest.approx(frequencies, rel=1e-7)
    assert np.allclose(read_in, z_in, rtol=1e-7)
    assert np.allclose(read_out, z_out, rtol=1e-7)
    path.write_text(" frequency zin_re zin_im\n 1e4 1 2\n")
    with pytest.raises(MeasureError):
        fit.read_filter(path)
    path.write_text(" frequency zin_re zin_im zout_re zout_im\n 1e4 1 2 x 4\n")
    with pytest.raises(MeasureError):
        fit.read_filter(path)
    with pytest.raises(MeasureError):
        fit.read_filter(tmp_path / "missing.txt")


def test_filter_deck_ties_the_preset_ports_low():
    ports = ["vdd", "vss", "cp_out", "vctrl", "preset", "preset_low", "preset_high"]
    deck = fit.filter_deck(1.2, ports, 0.62, 5.7e-12)
    assert "xlf    vdd 0 cp_out vctrl 0 0 0 loop_filter" in deck
    with pytest.raises(SimulationError):
        fit.filter_deck(1.2, ports + ["bias"], 0.62, 5.7e-12)


# -----------------------------------------------------------------------------
# Control-input load
# -----------------------------------------------------------------------------

def rc_step(capacitance, resistance=200.0, low=0.57, high=0.63, switch=7e-9, stop=16e-9, ripple=2e-3):
    t = np.arange(0, stop + 1e-12, 1e-12)
    source = low + (high - low) * np.clip((t - switch) / 100e-12, 0, 1)
    node = np.empty_like(t)
    node[0] = low
    for index in range(1, t.size):
        node[index] = node[index - 1] + (source[index - 1] - node[index - 1]) * 1e-12 / (resistance * capacitance)
    return t, source, node + ripple * np.sin(2 * np.pi * 6.4e9 * t)


def test_load_deck_drives_vctrl_through_the_source():
    corner = Corner("tt", 1.2, 27, Path("header"), Path("cells"), Path("run"))
    deck = fit.load_deck(corner, 15, 13, 0.6)
    assert "Vctrl  vsrc   0 pwl(0 0.63 2e-08 0.63 2.01e-08 0.57)\nRsrc   vsrc   vctrl 200\n" in deck
    assert "wrdata waves.txt vdiff idd v(cmp) v(vctrl) v(vsrc)" in deck
    assert "tran 6.25p 2.9e-08 1.7e-08 6.25p" in deck
    assert deck.count("xcpld") == 1


def test_step_load_gives_known_capacitance():
    capacitance, low, high = fit.step_load(*rc_step(5.6e-12), 200.0, 7e-9, 2.5e-9, 16e-9)
    assert capacitance == pytest.approx(5.6e-12, rel=0.01)
    assert low == pytest.approx(0.57, abs=2e-4)
    assert high == pytest.approx(0.63, abs=2e-4)
    doubled, _, _ = fit.step_load(*rc_step(11.2e-12, resistance=100.0), 100.0, 7e-9, 2.5e-9, 16e-9)
    assert doubled == pytest.approx(11.2e-12, rel=0.01)


def test_step_load_falling_step_and_wrong_resistance():
    t, source, node = rc_step(5.6e-12, low=0.63, high=0.57)
    capacitance, low, high = fit.step_load(t, source, node, 200.0, 7e-9, 2.5e-9, 16e-9)
    assert capacitance == pytest.approx(5.6e-12, rel=0.01)
    assert high < low
    halved, _, _ = fit.step_load(t, source, node, 400.0, 7e-9, 2.5e-9, 16e-9)
    assert halved == pytest.approx(2.8e-12, rel=0.01)


def test_step_load_refuses_garbled_input():
    t, source, node = rc_step(5.6e-12)
    broken = node.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        fit.step_load(t, source, broken, 200.0, 7e-9, 2.5e-9, 16e-9)
    with pytest.raises(MeasureError):
        fit.step_load(t[:-1], source, node, 200.0, 7e-9, 2.5e-9, 16e-9)
    with pytest.raises(MeasureError):
        fit.step_load(t, source, node, 200.0, 15e-9, 2.5e-9, 16e-9)
    with pytest.raises(MeasureError):
        fit.step_load(t, source, np.full_like(t, 0.6), 200.0, 7e-9, 2.5e-9, 16e-9)
    with pytest.raises(MeasureError):
        fit.step_load(t, source, node, 0.0, 7e-9, 2.5e-9, 16e-9)


def test_step_load_stops_at_its_end():
    # a second step at 16 ns must not reach the first step's charge
    t, source, node = rc_step(5.6e-12, stop=25e-9)
    back = t >= 16e-9
    source = source.copy()
    source[back] = 0.57
    node = node.copy()
    node[back] = 0.57
    capacitance, _, high = fit.step_load(t, source, node, 200.0, 7e-9, 2.5e-9, 16e-9)
    assert capacitance == pytest.approx(5.6e-12, rel=0.01)
    assert high == pytest.approx(0.63, abs=2e-4)


# -----------------------------------------------------------------------------
# Lock window
# -----------------------------------------------------------------------------

def test_bisect_window_finds_the_threshold_on_each_side():
    seen = []

    def probe(errors):
        seen.append(dict(errors))
        return {"lead": (errors["lead"] > 45e-12, errors["lead"] + 2e-12),
                "lag": (errors["lag"] > 65e-12, errors["lag"] - 1e-12)}

    window = fit.bisect_window(probe)
    step = 0.5 * (85e-12 - 25e-12) / 2 ** 4
    assert window["lead"] == pytest.approx(47e-12, abs=step)
    assert window["lag"] == pytest.approx(64e-12, abs=step)
    assert len(seen) == fit.WINDOW_STEPS
    assert seen[1] == {"lead": pytest.approx(40e-12), "lag": pytest.approx(70e-12)}


def test_bisect_window_uses_magnitudes():
    window = fit.bisect_window(lambda errors: {side: (error > 40e-12, -error) for side, error in errors.items()})
    assert window["lead"] == pytest.approx(40e-12, abs=4e-12)
    assert window["lag"] == pytest.approx(40e-12, abs=4e-12)


def test_bisect_window_fails_outside_its_rows():
    def sides(lead, lag):
        return lambda errors: {"lead": lead(errors["lead"]), "lag": lag(errors["lag"])}

    def inside(error):
        return error > 55e-12, error

    with pytest.raises(MeasureError):
        fit.bisect_window(sides(inside, lambda error: (False, error)))
    with pytest.raises(MeasureError):
        fit.bisect_window(sides(lambda error: (True, error), inside))
    with pytest.raises(MeasureError):
        fit.bisect_window(sides(inside, lambda error: (error > 55e-12, float("nan"))))


def test_bisect_window_from_first_errors_matches_the_bisection():
    def probe(errors):
        seen.append(dict(errors))
        return {"lead": (errors["lead"] > 60e-12, errors["lead"] + 2e-12),
                "lag": (errors["lag"] > 52e-12, errors["lag"] - 1e-12)}

    seen = []
    bisected = fit.bisect_window(probe)
    seen = []
    searched = fit.bisect_window(probe, first={"lead": 58.75e-12, "lag": 51.25e-12})
    assert searched == pytest.approx(bisected, rel=1e-12)
    assert len(seen) == 2
    assert seen[1] == {"lead": pytest.approx(62.5e-12), "lag": pytest.approx(55e-12)}


def test_bisect_window_widens_from_a_wrong_first_error():
    def probe(errors):
        seen.append(dict(errors))
        return {"lead": (errors["lead"] > 36e-12, errors["lead"]), "lag": (errors["lag"] > 80e-12, errors["lag"])}

    seen = []
    window = fit.bisect_window(probe, first={"lead": 58.75e-12, "lag": 55e-12})
    assert window["lead"] == pytest.approx(0.5 * (32.5e-12 + 36.25e-12))
    assert window["lag"] == pytest.approx(0.5 * (77.5e-12 + 81.25e-12))
    assert [trial["lead"] for trial in seen] == pytest.approx([58.75e-12, 55e-12, 47.5e-12, 32.5e-12, 40e-12,
                                                              36.25e-12])
    with pytest.raises(MeasureError):
        fit.bisect_window(lambda errors: {side: (False, error) for side, error in errors.items()},
                          first={"lead": 80e-12, "lag": 30e-12})


def test_codes_deck_steps_every_code():
    deck = fit.codes_deck(1.2, 0.655089)
    assert deck.count("\nop\n") == 2 * model.PUMP_CODES
    assert "alter Vout dc=0.655089" in deck
    assert "alter Vp2 dc=1.2\nalter Vp1 dc=1.2\nalter Vp0 dc=0\n" in deck
    assert "print iup7" in deck and "print idn7" in deck


def test_window_deck_cycles_and_signs():
    deck = fit.window_deck(1.2, [50e-12, -30e-12])
    assert "Vfb    fbsrc  0 pwl(0 0 1.05e-09 0 1.15e-09 1.2 6.05e-09 1.2 6.15e-09 0 1.097e-08 0 " in deck
    assert "tran 5p 17n" in deck
    assert "meas tran level1 avg v(late) from=16.6n to=17n" in deck
    assert "meas tran win_up_rise1 when v(win_up)=0.6 rise=1 from=10.5n to=16n" in deck
    assert "meas tran win_dn_fall0 when v(win_dn)=0.6 fall=1 from=0.5n to=6n" in deck
    assert "print late_level1 width_ps1" in deck


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------

def tank(codes, inductance=1.5e-9, fixed=0.9e-12, step=0.030e-12):
    return 1 / (2 * np.pi * np.sqrt(inductance * (fixed + np.asarray(codes, dtype=float) * step)))


def test_tank_law_gives_back_every_band():
    measured = [0, 14, 15, 16, 31]
    law = fit.tank_law(measured, tank(measured))
    assert fit.tank_frequencies(law, range(32)) == pytest.approx(tank(range(32)), rel=1e-9)
    shuffled = [31, 15, 0, 16, 14]
    assert fit.tank_law(shuffled, tank(shuffled)) == pytest.approx(law, rel=1e-9)


def test_tank_law_refuses_garbled_input():
    with pytest.raises(MeasureError):
        fit.tank_law([0, 31], tank([0, 31]))
    with pytest.raises(MeasureError):
        fit.tank_law([0, 16, 31], tank([31, 16, 0]))
    with pytest.raises(MeasureError):
        fit.tank_law([0, 16, 31], [3.5e9, np.nan, 2.9e9])
    with pytest.raises(MeasureError):
        fit.tank_law([0, 16, 31, 5], tank([0, 16, 31]))


def test_band_table_adds_offset_and_reports_error():
    measured = fit.measured_bands(15)
    assert measured == [14, 15, 16]
    assert fit.measured_bands(31) == [29, 30, 31]
    assert fit.measured_bands(0) == [0, 1, 2]
    ends = {code: (tank(code), 1.04 * tank(code)) for code in measured}
    low, high, worst = fit.band_table(ends, 5e6)
    assert low == pytest.approx(tank(range(32)) + 5e6, rel=1e-9)
    assert high == pytest.approx(1.04 * tank(range(32)) + 5e6, rel=1e-9)
    assert worst < 1.0
    ends[15] = (tank(15) + 4e6, 1.04 * tank(15))
    low, _, worst = fit.band_table(ends, 0.0)
    assert 2e6 < worst < 4e6
    assert low[15] == pytest.approx(tank(15) + 4e6, rel=1e-12)
    assert low[13] == pytest.approx(tank(13), abs=2e6)


def test_shape_is_normalised_cubic():
    points = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    frequencies = 3.1e9 + 150e6 * (points - 0.3) + 80e6 * (points - 0.3) ** 3
    cubic = fit.shape(points, frequencies, 0.3, 0.9)
    assert np.polyval(cubic, 0.3) == pytest.approx(0.0, abs=1e-9)
    assert np.polyval(cubic, 0.9) == pytest.approx(1.0, rel=1e-9)
    expected = (frequencies - frequencies[0]) / (frequencies[-1] - frequencies[0])
    assert np.polyval(cubic, points) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(MeasureError):
        fit.shape(points, frequencies[::-1], 0.3, 0.9)
    with pytest.raises(MeasureError):
        fit.shape(points[:3], frequencies[:3], 0.3, 0.9)


def test_chain_lock_moves_by_offset():
    tuning = vco.Tuning(band=15, amp=15, vlock=0.65, gain=150e6, secant=150e6,
                        polynomial=np.array([0, 0, 150e6, 3.2e9 - 150e6 * 0.65]), preset_hz=3.2e9 - 150e6 * 0.05 + 6e6)
    level, offset = fit.chain_lock(tuning, 1.2)
    assert offset == pytest.approx(6e6, rel=1e-6)
    assert level == pytest.approx(0.65 - 6e6 / 150e6, abs=1e-9)
    far = vco.Tuning(15, 15, 0.65, 150e6, 150e6, np.array([0, 0, 150e6, 2.0e9]), 2.09e9)
    with pytest.raises(SimulationError):
        fit.chain_lock(far, 1.2)


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

NETLIST = """
.subckt top vdd vss
xa vdd vss part
xb vdd vss part
xl p n vdd vss coil
Cw vdd vss 20f
.ends
.subckt part vdd vss
XR1 vdd a vss rppd w=1e-6 l=10e-6 m=1 b=0
XC1 a vss cap_cmim w=10e-6 l=10e-6 m=2
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=1p as=1p
XM2 a b vss vss sg13_lv_pmos w=2u l=0.5u
+ ng=1 m=1
x1 b a vdd vss sg13g2_inv_1
.ends
"""


def test_drawn_area_sums_every_instance():
    totals = fit.drawn_area([NETLIST], "top", {"sg13g2_inv_1": 5e-12})
    # per part: 10 + 2 * 100 + (1 + 2) + (1 + 2 * 2 * 0.3) um2
    assert totals["devices"] == pytest.approx(2 * (10 + 200 + 3 + 2.2) * 1e-12, rel=1e-9)
    assert totals["cells"] == pytest.approx(10e-12, rel=1e-9)
    assert totals["coils"] == 1


def test_drawn_area_refuses_garbled_input():
    with pytest.raises(MeasureError):
        fit.drawn_area([NETLIST], "missing", {"sg13g2_inv_1": 5e-12})
    with pytest.raises(MeasureError):
        fit.drawn_area([NETLIST], "top", {})
    with pytest.raises(MeasureError):
        fit.drawn_area([NETLIST.replace("l=10e-6", "l=ten")], "top", {"sg13g2_inv_1": 5e-12})
    with pytest.raises(MeasureError):
        fit.drawn_area([NETLIST.replace(" w=1e-6 l=10e-6", "")], "top", {"sg13g2_inv_1": 5e-12})
    with pytest.raises(MeasureError):
        fit.drawn_area([NETLIST.replace("xb vdd vss part", "xb")], "top", {"sg13g2_inv_1": 5e-12})


def test_liberty_areas():
    text = 'cell (sg13g2_inv_1) {\n  area : 5.4432;\n}\ncell ("sg13g2_buf_1") {\n  x : 1;\n  area : 7.2576;\n}\n'
    areas = fit.liberty_areas(text)
    assert areas["sg13g2_inv_1"] == pytest.approx(5.4432e-12)
    assert areas["sg13g2_buf_1"] == pytest.approx(7.2576e-12)
    with pytest.raises(MeasureError):
        fit.liberty_areas("library (x) { }")


# -----------------------------------------------------------------------------
# Model run read back by make model
# -----------------------------------------------------------------------------

def test_fitted_from_run_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: loop parameters\nicp_ua = 100\nkvco_mhz_v = 150\nr1_ohm = 9390\nc1_pf = 199.8\n"
                    "c2_pf = 3\nr3_ohm = 3000\nc3_pf = 5.7\nvdd_v = 1.2\nband 15: 3.1 GHz\n")
    loop = fit.fitted_from(fit.figures_of(path))
    assert loop.icp == pytest.approx(100e-6)
    assert loop.kvco == pytest.approx(150e6)
    assert loop.c1 == pytest.approx(199.8e-12)
    path.write_text("icp_ua = 100\n")
    with pytest.raises(SimulationError):
        fit.fitted_from(fit.figures_of(path))
    with pytest.raises(SimulationError):
        fit.figures_of(Path(tmp_path / "missing.log"))
