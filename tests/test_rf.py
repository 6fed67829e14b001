import math

import pytest

from ganmatch import rf

PAD = (0j, 0.5 + 0j, 0.5 + 0j, 0j)


def sweep(points):
    return [(frequency, *params) for frequency, params in points]


def test_matched_pad_known_answers():
    rows = sweep([(2.4e9, PAD), (2.45e9, PAD), (2.5e9, PAD)])
    assert rf.s21_min_db(rows, 2.4e9, 2.5e9) == pytest.approx(-6.0206, abs=1e-4)
    assert rf.mu_min(rows) == pytest.approx(4.0)


def test_mu_of_a_reflecting_input_is_lower():
    # |S11| = 0.5, otherwise a pad: mu = (1 - 0.25) / (|S22 - conj(S11) D| + 0.25)
    s11 = 0.5 + 0j
    value = rf.mu(s11, 0.5, 0.5, 0j)
    delta = -0.25
    assert value == pytest.approx(0.75 / (abs(0 - s11.conjugate() * delta) + 0.25))


def test_active_two_port_with_feedback_is_unstable():
    # gain 10 forward and 0.5 back: |S12 S21| = 5 drives mu below 1
    assert rf.mu(0j, 0.5 + 0j, 10 + 0j, 0j) < 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    good = (0.05 + 0j, 0.01 + 0j, 8 + 0j, 0.1 + 0j)
    bad = (0.5 + 0j, 0.01 + 0j, 4 + 0j, 0.1 + 0j)
    points = [(2.4e9, good), (2.45e9, bad), (2.5e9, good)][::order]
    rows = sweep(sorted(points))
    rows_reversed = sweep(points)
    for table in (rows, rows_reversed):
        assert rf.s21_min_db(table, 2.4e9, 2.5e9) == pytest.approx(20 * math.log10(4))
        assert rf.s11_max_db(table, 2.4e9, 2.5e9) == pytest.approx(20 * math.log10(0.5))


def test_points_outside_band_are_ignored():
    bad = (0.9 + 0j, 0.01 + 0j, 0.1 + 0j, 0.1 + 0j)
    good = (0.05 + 0j, 0.01 + 0j, 8 + 0j, 0.1 + 0j)
    rows = sweep([(1e9, bad), (2.4e9, good), (2.5e9, good), (5e9, bad)])
    assert rf.s11_max_db(rows, 2.4e9, 2.5e9) == pytest.approx(20 * math.log10(0.05))


def test_band_not_reached_fails():
    rows = sweep([(2.42e9, PAD), (2.5e9, PAD)])
    with pytest.raises(rf.RfError):
        rf.s21_min_db(rows, 2.4e9, 2.5e9)


@pytest.mark.parametrize("rows", [
    [],
    [(2.4e9, 0j, 0j, 0j)],
    [(2.4e9, float("nan") + 0j, 0j, 0.5 + 0j, 0j)],
])
def test_garbled_rows_fail(rows):
    with pytest.raises(rf.RfError):
        rf.mu_min(rows)


def test_db_of_zero_fails():
    with pytest.raises(rf.RfError):
        rf.db20(0j)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_in_gain_band_skips_the_passive_points(order):
    # a lossless-looking passive point (mu just above 1) and two active points
    passive = (0.01 + 0j, 0.001 + 0j, 0.002 + 0j, 0.9999 + 0j)
    strong = (0.1 + 0j, 0.01 + 0j, 8 + 0j, 0.1 + 0j)
    weak = (0.3 + 0j, 0.05 + 0j, 2 + 0j, 0.3 + 0j)
    rows = sweep([(0.1e9, passive), (2.45e9, strong), (5e9, weak)][::order])
    expected = min(rf.mu(*strong), rf.mu(*weak))
    assert rf.mu_min_gain_band(rows) == pytest.approx(expected)
    assert rf.mu_min(rows) == pytest.approx(rf.mu(*passive))


def test_mu_in_gain_band_of_a_pad_fails():
    rows = sweep([(2.4e9, PAD), (2.5e9, PAD)])
    with pytest.raises(rf.RfError):
        rf.mu_min_gain_band(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_gamma_in_max_picks_the_largest_reflection(order):
    points = [(0.2e9, -0.6 + 0.8j), (2.45e9, 0.5 + 0j)][::order]
    assert rf.gamma_in_max(points) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [[], [(1e9, 0j, 0j)], [(1e9, complex("nan"))]])
def test_gamma_in_max_of_garbled_points_fails(points):
    with pytest.raises(rf.RfError):
        rf.gamma_in_max(points)
