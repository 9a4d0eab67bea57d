# =============================================================================
# test_vco.py              Tail code and band searches
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from alrix import vco
from alrix.spice import Corner, SimulationError


class Comparator:
    """Clear up to `last_clear`, above target from the next code on, and every trial logged."""

    def __init__(self, last_clear):
        self.last_clear = last_clear
        self.trials = []

    def __call__(self, code):
        self.trials.append(code)
        return code > self.last_clear


def band_frequencies(step=22e6, bend=0.15e6):
    """Falling with the code and slightly curved, as the band bank's table is."""
    codes = np.arange(vco.CODES)
    return 3.56e9 - step * codes + bend * (codes - 16) ** 2


# -----------------------------------------------------------------------------
# Tail code
# -----------------------------------------------------------------------------

def test_bit_search_finds_known_code():
    comparator = Comparator(13)
    assert vco.successive_approximation(comparator) == (13, True)
    assert comparator.trials == [16, 8, 12, 14, 13]


@pytest.mark.parametrize("last_clear", range(vco.CODES))
def test_trip_search_matches_bit_search_from_every_start(last_clear):
    expected = vco.successive_approximation(Comparator(last_clear))
    for first in range(-2, vco.CODES + 2):
        assert vco.trip_search(Comparator(last_clear), first) == expected


def test_trip_search_needs_two_trials_from_either_neighbour():
    below = Comparator(15)
    assert vco.trip_search(below, 15) == (15, True)
    assert below.trials == [15, 16]
    above = Comparator(15)
    assert vco.trip_search(above, 16) == (15, True)
    assert above.trials == [16, 15]


def test_trip_search_widens_when_the_guess_is_off():
    near = Comparator(15)
    assert vco.trip_search(near, 13) == (15, True)
    assert near.trials == [13, 14, 16, 15]
    far = Comparator(4)
    assert vco.trip_search(far, 13) == (4, True)
    assert far.trials[:2] == [13, 12]
    assert len(far.trials) <= 8


def test_comparator_that_never_changes_is_reported():
    assert vco.trip_search(Comparator(vco.CODES - 1), 14) == (31, False)
    assert vco.trip_search(Comparator(0), 14) == (0, False)
    assert vco.successive_approximation(Comparator(vco.CODES - 1)) == (31, False)
    assert vco.successive_approximation(Comparator(0)) == (0, False)


def test_failed_trial_stops_the_search():
    def broken(code):
        raise SimulationError(f"cal: the tank does not oscillate at code {code}")

    with pytest.raises(SimulationError):
        vco.trip_search(broken, 14)


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------

def nearest_by_search(table, first, target):
    trials = []

    def frequency(code):
        trials.append(code)
        return float(table[code])

    band, found = vco.nearest_band(frequency, first, target)
    return band, found, trials


def test_band_search_matches_the_nearest_band_from_every_start():
    table = band_frequencies()
    for target in np.linspace(table[-1] - 30e6, table[0] + 30e6, 97):
        expected = int(np.argmin(np.abs(table - target)))
        for first in range(vco.CODES):
            band, found, _ = nearest_by_search(table, first, target)
            assert band == expected, (target, first)
            assert found[band] == table[band]


def test_band_search_picks_the_nearer_side_in_both_orders():
    table = band_frequencies()
    upper, lower = table[14], table[15]
    near_upper = upper - 0.3 * (upper - lower)
    near_lower = upper - 0.7 * (upper - lower)
    assert nearest_by_search(table, 14, near_upper)[0] == 14
    assert nearest_by_search(table, 14, near_lower)[0] == 15
    assert nearest_by_search(table, 15, near_upper)[0] == 14
    assert nearest_by_search(table, 15, near_lower)[0] == 15


def test_band_search_needs_two_runs_from_a_good_start():
    table = band_frequencies()
    target = table[15] + 5e6
    band, found, trials = nearest_by_search(table, 15, target)
    assert (band, trials) == (15, [15, 14])
    assert set(found) == {14, 15}


def test_band_search_steps_by_the_measured_band_step():
    table = band_frequencies()
    target = table[24] - 3e6
    band, _, trials = nearest_by_search(table, 16, target)
    assert band == 24
    assert trials[:2] == [16, 17]
    assert len(trials) <= 5


def test_band_search_stops_at_the_ends():
    table = band_frequencies()
    assert nearest_by_search(table, 16, table[0] + 50e6)[0] == 0
    assert nearest_by_search(table, 16, table[-1] - 50e6)[0] == vco.CODES - 1


def test_band_without_a_frequency_fails():
    with pytest.raises(SimulationError):
        vco.nearest_band(lambda code: float("nan"), 16, vco.TARGET_HZ)


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------

def test_band_table_reads_swing_band_in_the_long_run(monkeypatch):
    runs = {}

    def ends(corner, band, amp, switch=6e-9, stop=11e-9, window=2.5e-9):
        runs[band] = (switch, stop, window)
        low, high = vco.Tone(3.4e9 - 20e6 * band, 0.8, 9e-3, 0), vco.Tone(3.5e9 - 20e6 * band, 0.8, 9e-3, 0)
        return [low, high] if band % 2 else [high, low]

    monkeypatch.setattr(vco, "band_ends", ends)
    table = vco.band_table(None, 13)
    assert runs[vco.SWING_BAND] == (6e-9, 11e-9, 2.5e-9)
    assert {runs[band] for band in range(vco.CODES) if band != vco.SWING_BAND} == {(5e-9, 9e-9, 1e-9)}
    assert table[3][:2] == pytest.approx((3.34e9, 3.44e9))
    assert table[4][:2] == pytest.approx((3.32e9, 3.42e9))


# -----------------------------------------------------------------------------
# Tuning fit
# -----------------------------------------------------------------------------

def test_tuning_fit_recovers_a_cubic_law(monkeypatch):
    corner = Corner("tt", 1.2, 27.0, Path("h"), Path("n"), Path("f"))
    law = np.array([4e7, -3e7, 1.5e8, 3.1e9])
    levels = []

    def tone(corner, name, band, amp, vctrl, stop=12e-9, record=4e-9):
        levels.append(vctrl)
        return vco.Tone(float(np.polyval(law, vctrl)), 0.8, 9e-3, 0)

    monkeypatch.setattr(vco, "tone", tone)
    lock, gain, secant, polynomial = vco.tuning_fit(corner, 15, 13)
    assert len(levels) == len(vco.FIT_OFFSETS)
    assert np.polyval(law, lock) == pytest.approx(vco.TARGET_HZ, abs=1.0)
    assert gain == pytest.approx(np.polyval(np.polyder(law), lock), rel=1e-9)
    assert secant == pytest.approx((np.polyval(law, 0.7) - np.polyval(law, 0.5)) / 0.2, rel=1e-9)
