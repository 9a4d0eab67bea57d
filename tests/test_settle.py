# =============================================================================
# test_settle.py           Known-answer cases for the settling bench
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from alrix import bench, loop, model
from alrix.spice import Corner, SimulationError

FILTER = model.Loop(c1=200e-12, c2=3e-12, c3=6e-12)


def probe(nz, cp_out, vctrl, stop=82e-9):
    time = np.linspace(0.0, stop, 41)
    return {"time": time, "v(xlf.nz)": np.full_like(time, nz), "v(cp_out)": np.full_like(time, cp_out),
            "v(vctrl)": np.full_like(time, vctrl)}


# -----------------------------------------------------------------------------
# Filter level after the preset
# -----------------------------------------------------------------------------

def test_filter_level_weights_each_node_by_its_capacitor():
    assert loop.filter_level(probe(0.6, 0.6, 0.6), FILTER, 82e-9) == pytest.approx(0.6)
    level = loop.filter_level(probe(0.65, 0.60, 0.55), FILTER, 82e-9)
    assert level == pytest.approx((200 * 0.65 + 3 * 0.60 + 6 * 0.55) / 209)
    swapped = loop.filter_level(probe(0.55, 0.60, 0.65), FILTER, 82e-9)
    assert swapped == pytest.approx((200 * 0.55 + 3 * 0.60 + 6 * 0.65) / 209)


def test_filter_level_reads_at_the_time_given():
    table = probe(0.6, 0.6, 0.6)
    table["v(xlf.nz)"] = np.linspace(0.6, 0.7, table["time"].size)
    middle = loop.filter_level(table, FILTER, 41e-9)
    assert middle == pytest.approx((200 * 0.65 + 9 * 0.6) / 209)
    assert loop.filter_level(table, FILTER, 82e-9) > middle


def test_filter_level_refuses_garbled_input():
    table = probe(0.6, 0.6, 0.6)
    del table["v(cp_out)"]
    with pytest.raises(SimulationError):
        loop.filter_level(table, FILTER, 82e-9)
    with pytest.raises(SimulationError):
        loop.filter_level(probe(0.6, 0.6, 0.6), FILTER, 90e-9)
    with pytest.raises(SimulationError):
        loop.filter_level(probe(0.6, 0.6, 0.6), FILTER.with_(c1=0.0), 82e-9)


# -----------------------------------------------------------------------------
# Model from the printed figures
# -----------------------------------------------------------------------------

PRINTED = {"icp_ua": 98.0, "kvco_mhz_v": 151.8, "r1_ohm": 9390.0, "c1_pf": 199.8, "c2_pf": 3.03, "r3_ohm": 3010.0,
           "c3_pf": 5.69}


def test_printed_model_known():
    found = bench.printed_model(PRINTED)
    assert found.icp == pytest.approx(98e-6)
    assert found.kvco == pytest.approx(151.8e6)
    assert (found.r1, found.r3) == (pytest.approx(9390.0), pytest.approx(3010.0))
    assert (found.c1, found.c2, found.c3) == (pytest.approx(199.8e-12), pytest.approx(3.03e-12),
                                              pytest.approx(5.69e-12))


def test_printed_model_refuses_garbled_input():
    for name in PRINTED:
        partial = {key: value for key, value in PRINTED.items() if key != name}
        with pytest.raises(SimulationError):
            bench.printed_model(partial)
    with pytest.raises(SimulationError):
        bench.printed_model({**PRINTED, "c3_pf": float("nan")})
    with pytest.raises(SimulationError):
        bench.printed_model({**PRINTED, "r1_ohm": -9390.0})


# -----------------------------------------------------------------------------
# Settling deck
# -----------------------------------------------------------------------------

def settle_deck(load=5.69e-12, preset=".ic v(xcp.vp)=0.575"):
    corner = Corner("tt", 1.2, 25.0, Path("header.spice"), Path("cells.spice"), Path("."))
    start = loop.Start(15, 13, 3, 0.66, 250e-12)
    events = loop.preset_writes(start, True, bench.SETTLE_AGE, bench.SETTLE_LOCK_COUNT)
    return loop.settle_deck(corner, start, np.array([0.0, 0.0, 1.5e8, 3.1e9]), load, events, preset, 1e-6)


def test_settle_deck_takes_the_measured_load_and_the_presets():
    deck = settle_deck()
    assert "Cvar vctrl 0 5.69e-12\n" in deck
    assert "\n.ic v(xcp.vp)=0.575\n" in deck
    assert ".ic v(phase)=0 v(cp_out)=0.66 v(vctrl)=0.66 v(xlf.nz)=0.66\n" in deck
    assert "Cvar vctrl 0 6.1e-12\n" in settle_deck(load=6.1e-12)


def test_settle_writes_force_first_and_the_short_age():
    start = loop.Start(15, 13, 3, 0.66, 250e-12)
    events = loop.preset_writes(start, True, bench.SETTLE_AGE, bench.SETTLE_LOCK_COUNT)
    assert events[0] == (1, loop.CTRL, loop.CTRL_CLOSED)
    assert (2, loop.BIASCFG, bench.SETTLE_AGE // loop.AGE_STEP) in events
    assert (6, loop.LOCKCFG, (loop.LOSS_LIMIT << 6) | 63) in events
    assert bench.SETTLE_AGE >= 40 and bench.SETTLE_AGE % loop.AGE_STEP == 0
    assert loop.edge_time(bench.SETTLE_PROBE_EDGE) < loop.edge_time(2 + bench.SETTLE_AGE)
