import numpy as np
import pytest

from kilna import pick
from kilna.pick import PickError


@pytest.mark.parametrize("grid", ["linspace", "accumulated", "ngspice"])
def test_the_band_holds_its_edges(grid, simulate):
    if grid == "linspace":
        frequency = np.linspace(0.1e9, 10e9, 991)
    elif grid == "accumulated":
        frequency = 0.1e9 + np.cumsum(np.full(991, 0.01e9)) - 0.01e9  # rounding errors of a running sum
    else:
        from kilna import sweep
        frequency, _ = sweep.read(simulate("amplifier") / "sp.txt")
    inside = frequency[pick.band(frequency, 0.4e9, 1.4e9)]
    assert inside.size == 101
    assert inside[0] == pytest.approx(0.4e9, rel=1e-9) and inside[-1] == pytest.approx(1.4e9, rel=1e-9)


FREQUENCY = np.linspace(0.3e9, 1.5e9, 13)  # 0.3 and 1.5 GHz fall outside the band, and hold the extremes
ASCENDING = [-1.0, 0.5, 2.5, 3.0, 4.0, 6.0, 7.0, 9.0, 12.5, 14.0, 17.0]  # unequal, one for each point in the band


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_the_worst_value_is_the_same_element_in_either_order(order):
    inner = ASCENDING if order == "ascending" else ASCENDING[::-1]
    values = np.array([-100.0, *inner, 100.0])
    low_at, low = pick.least(FREQUENCY, values, 0.4e9, 1.4e9)
    high_at, high = pick.most(FREQUENCY, values, 0.4e9, 1.4e9)
    assert (low, high) == (-1.0, 17.0)
    assert low_at == FREQUENCY[list(values).index(-1.0)]
    assert high_at == FREQUENCY[list(values).index(17.0)]
    assert (low_at, high_at) == ((0.4e9, 1.4e9) if order == "ascending" else (1.4e9, 0.4e9))


def test_the_pick_takes_the_point_with_its_own_frequency():
    values = np.array([0.0, 5.0, 3.0, 9.0, 1.0, 4.0, 8.0, 2.0, 6.0, 7.0, 5.5, 6.5, -9.0])
    assert pick.least(FREQUENCY, values, 0.45e9, 1.35e9) == (0.7e9, 1.0)
    assert pick.most(FREQUENCY, values, 0.45e9, 1.35e9) == (0.6e9, 9.0)


def test_an_empty_band_fails():
    with pytest.raises(PickError, match=r"no point in the band 1\.6e\+09 to 2e\+09 Hz; the sweep holds 3e\+08 to 1\.5e\+09 Hz"):
        pick.least(FREQUENCY, np.arange(13.0), 1.6e9, 2e9)


def test_a_nan_in_the_band_fails():
    values = np.arange(13.0)
    values[5] = np.nan
    with pytest.raises(PickError, match=r"the value at 8e\+08 Hz is nan"):
        pick.most(FREQUENCY, values, 0.4e9, 1.4e9)


def test_complex_values_fail():
    with pytest.raises(PickError, match="complex values have no order"):
        pick.least(FREQUENCY, np.arange(13) * 1j, 0.4e9, 1.4e9)


def test_a_value_at_a_frequency():
    frequency = np.linspace(0.1e9, 10e9, 991)
    assert pick.at(frequency, np.arange(991), 1e9) == 90
    assert pick.at(frequency, np.arange(991), 0.4e9) == 30
    with pytest.raises(PickError, match=r"no point at 1\.005e\+09 Hz; the nearest is 1e\+09 Hz"):
        pick.at(frequency, np.arange(991), 1.005e9)
