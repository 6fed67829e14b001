import math

import pytest

from ganmatch import iip3, logicbench, waves


def dbm(amplitude, ohms=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def test_intercept_of_a_cubic_known_answer():
    # y = x - c x^3 has its input intercept at an amplitude of sqrt(4 / 3c)
    c, amplitude = 0.1, 0.1
    low, high = iip3.TONES
    step, stop = 0.5e-12, 120e-9
    times = [index * step for index in range(int(stop / step) + 1)]
    out = []
    for at in times:
        x = amplitude * (math.sin(2 * math.pi * low * at) + math.sin(2 * math.pi * high * at))
        out.append(x - c * x ** 3)
    frequencies = iip3.TONES + (2 * low - high, 2 * high - low)
    level = {f: waves.tone_amplitude(times, out, f, 20e-9, stop) for f in frequencies}
    expected = dbm(math.sqrt(4 / (3 * c)))
    assert iip3.worst_intercept_dbm(dbm(amplitude), level) == pytest.approx(expected, abs=0.05)


def test_worst_intercept_takes_the_larger_product_in_either_order():
    low, high = iip3.TONES
    lower, upper = 2 * low - high, 2 * high - low
    first = {low: 1.0, high: 1.0, lower: 1e-3, upper: 1e-4}
    second = {low: 1.0, high: 1.0, lower: 1e-4, upper: 1e-3}
    assert iip3.worst_intercept_dbm(-30.0, first) == pytest.approx(0.0)
    assert iip3.worst_intercept_dbm(-30.0, second) == pytest.approx(0.0)


@pytest.mark.parametrize("product", [0.0, -1e-3, float("nan")])
def test_intercept_rejects_a_missing_product(product):
    with pytest.raises(ValueError):
        iip3.intercept_dbm(-30.0, 1.0, product)


def test_tone_pwl_sums_its_tones_from_start():
    text = logicbench.tone_pwl(0, 1e-9, (1e9, 2e9), 0.5)
    points = [float(token) for token in text[4:-1].split()]
    times, values = points[0::2], points[1::2]
    assert times == sorted(set(times))
    quarter = times.index(pytest.approx(250e-12))
    assert values[quarter] == pytest.approx(0.5 * (1 + 0), abs=1e-6)


def test_tone_pwl_holds_zero_before_a_late_start():
    text = logicbench.tone_pwl(5e-9, 6e-9, (1e9,), 1.0)
    points = text[4:-1].split()
    assert points[:2] == ["0", "0"]
    assert float(points[2]) == pytest.approx(5e-9)
