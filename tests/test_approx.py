# Comparisons of small values

import pytest


def test_small_values_compare_relative():
    print("6e-32 against 12e-32 A2/Hz, which the plain approx takes as equal")
    assert 6e-32 != pytest.approx(12e-32)
    assert 6e-32 == pytest.approx(6.000001e-32, rel=1e-6)
    assert 6e-32 != pytest.approx(6.00001e-32)


def test_relative_default_kept():
    # 1e-6 of 1.0 either side
    assert 1.0000009 == pytest.approx(1.0)
    assert 1.0000011 != pytest.approx(1.0)


def test_given_floor_kept():
    assert 1e-13 == pytest.approx(0.0, abs=1e-12)
    assert 2e-12 != pytest.approx(0.0, abs=1e-12)
    assert 0.0 == pytest.approx(0.0)
