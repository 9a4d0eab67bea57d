# =============================================================================
# test_tspc.py             TSPC divider range: division checks and search
# =============================================================================

import numpy as np
import pytest

from alrix import tspc
from alrix.measure import MeasureError
from alrix.spice import Corner, SimulationError, waves

FIN = 2e9
STEP = 2e-12
STOP = tspc.SETTLE + (tspc.PERIODS + 2) * 16 / FIN


def clock(t, rises, width, high=1.2, edge=20e-12):
    """A clock that rises at each of `rises` with finite edges and stays high for `width`."""
    rises = np.asarray(rises)
    index = np.searchsorted(rises, t, side="right") - 1
    since = np.where(index >= 0, t - rises[np.clip(index, 0, None)], np.inf)
    up = np.clip(since / edge, 0, 1)
    down = np.clip(1 - (since - width) / edge, 0, 1)
    return high * np.where(since < width, up, down)


def divided(ratio, shift=0.0, frequency=FIN):
    t = np.arange(0.0, STOP, STEP)
    period = ratio / frequency
    rises = np.arange(0.3e-9 + shift, STOP, period)
    return t, clock(t, rises, period / 2)


def table(fb=16, tap400=4, tap800=2):
    t, out = divided(fb)
    return {"time": t, "v(fb)": out, "v(tap400)": divided(tap400)[1], "v(tap800)": divided(tap800)[1]}


# -----------------------------------------------------------------------------
# Periods and division
# -----------------------------------------------------------------------------

def test_spans_in_input_periods():
    edges = 1e-9 + np.arange(6) * 16 / FIN
    assert tspc.spans(edges, 1 / FIN, 4) == pytest.approx([16, 16, 16, 16])
    assert tspc.spans(edges[:4], 1 / FIN, 4) is None


def test_worst_either_order():
    assert tspc.worst([15.7, 16.4], 16) == pytest.approx(16.4)
    assert tspc.worst([16.4, 15.7], 16) == pytest.approx(16.4)
    assert tspc.worst([16.1, 15.6, 16.0], 16) == pytest.approx(15.6)


def test_division_exact():
    found, exact = tspc.division(table(), FIN, 0.6)
    assert exact
    assert found == pytest.approx({"v(fb)": 16, "v(tap400)": 4, "v(tap800)": 2}, abs=1e-3)


def test_division_by_eight_fails():
    found, exact = tspc.division(table(fb=8), FIN, 0.6)
    assert not exact
    assert found["v(fb)"] == pytest.approx(8, abs=1e-3)


def test_swapped_taps_fail():
    found, exact = tspc.division(table(tap400=2, tap800=4), FIN, 0.6)
    assert not exact
    assert found["v(tap400)"] == pytest.approx(2, abs=1e-3)
    assert np.isnan(found["v(tap800)"])


def test_one_miscount_fails():
    t = np.arange(0.0, STOP, STEP)
    rises = 0.3e-9 + np.arange(9) * 16 / FIN
    rises[4:] -= 1 / FIN
    data = table()
    data["v(fb)"] = clock(t, rises, 8 / FIN)
    found, exact = tspc.division(data, FIN, 0.6)
    assert not exact
    assert found["v(fb)"] == pytest.approx(15, abs=1e-3)


def test_stalled_output_fails():
    data = table()
    data["v(fb)"] = np.zeros_like(data["time"])
    found, exact = tspc.division(data, FIN, 0.6)
    assert not exact
    assert np.isnan(found["v(fb)"])


def test_missing_column_fails():
    data = table()
    del data["v(tap800)"]
    with pytest.raises(MeasureError):
        tspc.division(data, FIN, 0.6)


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        tspc.spans([1e-9, np.nan, 3e-9], 1 / FIN, 1)
    with pytest.raises(MeasureError):
        tspc.spans([3e-9, 2e-9, 4e-9], 1 / FIN, 1)
    with pytest.raises(MeasureError):
        tspc.spans([1e-9, 2e-9], 0.0, 1)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(SimulationError):
        waves(tmp_path)


# -----------------------------------------------------------------------------
# Edge, search and deck
# -----------------------------------------------------------------------------

def test_rise_time_of_a_ramp():
    t = np.arange(0.0, 5e-9, 1e-12)
    v = clock(t, np.arange(0.5e-9, 5e-9, 1e-9), 0.5e-9, edge=100e-12)
    assert tspc.rise_time(t, v, 0.12, 1.08) == pytest.approx(80e-12, abs=1e-12)


def test_rise_time_skips_an_edge_short_of_the_top():
    t = np.arange(0.0, 5e-9, 1e-12)
    v = clock(t, np.arange(0.5e-9, 5e-9, 1e-9), 0.5e-9, edge=100e-12)
    v = np.where((t > 1.4e-9) & (t < 2.4e-9), np.minimum(v, 0.9), v)
    assert tspc.rise_time(t, v, 0.12, 1.08) == pytest.approx(80e-12, abs=1e-12)


def test_rise_time_without_edges_fails():
    t = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(MeasureError):
        tspc.rise_time(t, np.zeros_like(t), 0.12, 1.08)


def test_search_finds_known_limit():
    tried = []

    def divides(frequency):
        tried.append(frequency)
        return frequency <= 2.3e9

    found = tspc.highest(divides)
    assert 2.3e9 - tspc.RESOLUTION_HZ <= found <= 2.3e9
    assert tried[:4] == pytest.approx([1.6e9, 1.92e9, 2.24e9, 2.56e9])


def test_search_stops_at_ceiling():
    assert tspc.highest(lambda frequency: True) == pytest.approx(tspc.START_HZ + 10 * tspc.STEP_HZ)
    assert tspc.START_HZ + 10 * tspc.STEP_HZ == pytest.approx(tspc.CEILING_HZ)


def test_search_fails_when_start_does_not_divide():
    with pytest.raises(SimulationError):
        tspc.highest(lambda frequency: False)


def test_deck_drive():
    text = tspc.deck(1.2, 0.4, 2e9)
    assert "pulse(0.2 -0.2 0 2e-10 2e-10 5e-11 5e-10)" in text
    assert "pulse(-0.2 0.2 0 2e-10 2e-10 5e-11 5e-10)" in text
    stop = float(text.split("\ntran ")[1].split()[1])
    assert stop == pytest.approx(tspc.SETTLE + 5 * 16 * 0.5e-9 + 1e-9)


def test_bench_needs_a_known_process(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    corner = Corner("tt", 1.2, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(SimulationError):
        tspc.bench_range(corner)
