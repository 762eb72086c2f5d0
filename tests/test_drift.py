"""Known answers for the drift bench's band search, targets, lock points and window room."""

import pytest

from kuslo import drift


def linear_bank(top=4.4, step=0.05):
    return {band: top - step * band for band in drift.BANDS}


def search(bank, target, start):
    scan = {}
    for _ in drift.BANDS:
        band = drift.next_band(scan, target, start)
        if band is None:
            return scan
        scan[band] = bank[band]
    raise AssertionError("the search did not settle")


def test_room_is_the_distance_to_the_nearer_window_edge():
    assert drift.window(1.8) == pytest.approx((0.45, 1.35))
    assert drift.window(1.71) == pytest.approx((0.4275, 1.2825))
    assert drift.room(0.9, 1.8) == pytest.approx(0.45)
    assert drift.room(0.5, 1.8) == pytest.approx(0.05)
    assert drift.room(1.25, 1.8) == pytest.approx(0.10)
    assert drift.room(1.40, 1.8) == pytest.approx(-0.05)
    assert drift.room(0.40, 1.8) == pytest.approx(-0.05)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_room_refuses_a_missing_lock_point(bad):
    with pytest.raises(drift.DriftError):
        drift.room(bad, 1.8)
    with pytest.raises(drift.DriftError):
        drift.window(bad)


def test_kept_band_is_the_nearest_and_the_slower_on_a_tie():
    assert drift.kept_band({5: 4.03, 6: 3.98}, 4.0) == 6
    assert drift.kept_band({6: 3.98, 5: 4.01}, 4.0) == 5
    assert drift.kept_band({5: 4.25, 6: 3.75}, 4.0) == 6
    with pytest.raises(drift.DriftError):
        drift.kept_band({}, 4.0)


def test_band_step_is_the_larger_neighbour_step():
    scan = {4: 4.09, 5: 4.03, 6: 3.99}
    assert drift.band_step(scan, 5) == pytest.approx(0.06)
    assert drift.band_step({5: 4.03, 4: 4.07, 6: 3.94}, 5) == pytest.approx(0.09)
    with pytest.raises(drift.DriftError):
        drift.band_step({5: 4.0}, 5)


@pytest.mark.parametrize("target, start, kept", [(4.0, 3, 8), (4.0, 14, 8), (4.012, 0, 8), (4.026, 15, 7),
                                                  (4.5, 6, 0), (3.5, 6, 15)])
def test_band_search_finds_the_kept_band_and_its_neighbours(target, start, kept):
    bank = linear_bank()
    scan = search(bank, target, start)
    assert drift.kept_band(scan, target) == kept
    assert {band for band in (kept - 1, kept, kept + 1) if band in drift.BANDS} <= set(scan)
    assert len(scan) <= 6


def test_band_search_refuses_a_bank_that_does_not_slow_with_the_code():
    with pytest.raises(drift.DriftError):
        drift.next_band({3: 4.0, 4: 4.1}, 4.0, 3)


def test_targets_swap_with_the_offset_side():
    goals = drift.targets(4.010, 0.030)
    assert goals["fast"] == pytest.approx(3.980)
    assert goals["slow"] == pytest.approx(4.040)
    with pytest.raises(drift.DriftError):
        drift.targets(4.0, -0.01)
    with pytest.raises(drift.DriftError):
        drift.targets(float("nan"), 0.03)


def test_secant_lands_on_a_straight_curve_and_stays_inside():
    curve = [(0.9, 4.0)]
    assert drift.next_control(curve, 4.019, 0.1, 1.7) == pytest.approx(1.0)
    curve = [(0.8, 3.98), (1.0, 4.02), (0.3, 3.5)]
    assert drift.next_control(curve, 4.01, 0.1, 1.7) == pytest.approx(0.95)
    assert drift.next_control(curve, 5.0, 0.1, 1.7) == pytest.approx(1.7)
    with pytest.raises(drift.DriftError):
        drift.next_control([], 4.0, 0.1, 1.7)


def test_lock_point_inside_and_beyond_the_curve():
    curve = [(0.1, 3.80), (0.9, 3.95), (1.0, 4.0006), (1.7, 4.10)]
    vctrl, reached = drift.lock_point(curve, 4.0, 0.1, 1.7, 0.001)
    assert reached and vctrl == pytest.approx(1.0 - 0.0006 / 0.0506 * 0.1)
    # a little past the nearest point, on the secant of the two nearest
    vctrl, reached = drift.lock_point([(0.8, 3.98), (0.9, 3.9995)], 4.0, 0.1, 1.7, 0.001)
    assert reached and vctrl == pytest.approx(0.9 + 0.0005 / 0.0195 * 0.1)
    assert drift.lock_point(curve, 4.2, 0.1, 1.7, 0.001) == (1.7, False)
    assert drift.lock_point(curve, 3.7, 0.1, 1.7, 0.001) == (0.1, False)
    with pytest.raises(drift.DriftError):
        drift.lock_point([(0.9, 3.95), (1.2, 4.0)], 4.2, 0.1, 1.7, 0.001)
    with pytest.raises(drift.DriftError):
        drift.lock_point([(0.9, 3.95)], 3.95, 0.1, 1.7, 0.001)


def test_drift_room_of_a_band_that_slows_when_hot():
    # calibrated cold at 4.010 GHz with 30 MHz of offset; hot the band runs 18.5 MHz slower at 190 MHz/V
    kvco, shift, vmid = 0.19, -0.0185, 0.9
    line = lambda v: 4.010 + shift + kvco * (v - vmid)
    goals = drift.targets(4.010, 0.030)
    fast, _ = drift.lock_point([(v, line(v)) for v in (0.78, 0.9)], goals["fast"], 0.1, 1.7, 0.05)
    slow, _ = drift.lock_point([(v, line(v)) for v in (0.9, 1.15)], goals["slow"], 0.1, 1.7, 0.05)
    assert fast == pytest.approx(vmid + (-0.030 - shift) / kvco)
    assert slow == pytest.approx(vmid + (0.030 - shift) / kvco)
    assert drift.room(slow, 1.8) == pytest.approx(1.35 - slow)
    assert drift.room(slow, 1.8) < drift.room(fast, 1.8)
