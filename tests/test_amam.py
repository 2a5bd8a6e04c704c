import numpy as np
import pytest

from belpae.amam import AmamError, line_fit

SUPPLIES = [1.10, 1.15, 1.20, 1.25, 1.30]


def test_straight_line():
    powers = [10.0 + 7.0 * (supply - 1.2) for supply in SUPPLIES]
    slope, deviation = line_fit(SUPPLIES, powers)
    assert slope == pytest.approx(7.0, rel=1e-12)
    assert deviation == pytest.approx(0.0, abs=1e-12)


def test_one_point_bumped():
    # The line takes a fifth of a middle bump, so 0.8 of it stays.
    powers = [10.0 + 7.0 * (supply - 1.2) for supply in SUPPLIES]
    powers[2] += 0.5
    slope, deviation = line_fit(SUPPLIES, powers)
    assert slope == pytest.approx(7.0, rel=1e-12)
    assert deviation == pytest.approx(0.4, abs=1e-9)

    # a point off the middle also tilts the line
    powers = [10.0 + 7.0 * (supply - 1.2) for supply in SUPPLIES]
    powers[1] -= 0.3
    slope, deviation = line_fit(SUPPLIES, powers)
    leverage = 1 / 5 + 0.05**2 / 0.025
    assert slope == pytest.approx(7.0 + 0.3 * 0.05 / 0.025, rel=1e-9)
    assert deviation == pytest.approx(-0.3 * (1 - leverage), abs=1e-9)


def test_decreasing_line():
    powers = [12.0 - 4.0 * supply for supply in SUPPLIES]
    slope, deviation = line_fit(SUPPLIES, powers)
    assert slope == pytest.approx(-4.0, rel=1e-12)
    assert deviation == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("supplies, powers", [
    ([1.1, 1.2], [10.0, 11.0]),
    (SUPPLIES, [10.0, 10.5, 11.0, 11.5]),
    (SUPPLIES, [10.0, 10.5, np.nan, 11.5, 12.0]),
    ([1.1, np.nan, 1.2], [10.0, 10.5, 11.0]),
    ([1.2, 1.2, 1.2], [10.0, 10.5, 11.0]),
    (SUPPLIES, ["10", "x", "11", "12", "13"]),
])
def test_missing_or_garbled_input_raises(supplies, powers):
    with pytest.raises(AmamError):
        line_fit(supplies, powers)
