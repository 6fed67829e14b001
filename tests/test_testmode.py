import pytest

from ganmatch import design, testmode


def pwl_points(text):
    numbers = [float(word) for word in text[len("pwl("):-1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level(points, at):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


TIMES = testmode.schedule(3.7e-6)


def test_nothing_is_forced_before_the_supplies():
    supply_up = 0.95e-6
    force, relay = (pwl_points(text) for text in testmode.tester_sources(TIMES, supply_up))
    for at in (0.0, 0.5e-6, supply_up, testmode.CONNECT):
        assert level(force, at) == 0.0
        assert level(relay, at) == 0.0
    # closed and at the first level before the frame, as before each step
    low_v, high_v = design.ATEST_FORCE_V
    assert level(relay, testmode.ENTRY) == 1.0
    assert level(force, testmode.ENTRY) == low_v
    assert level(force, TIMES["low"]) == pytest.approx(low_v)
    assert level(force, TIMES["high"]) == pytest.approx(high_v)


def test_relay_cannot_close_before_the_supplies():
    with pytest.raises(ValueError):
        testmode.tester_sources(TIMES, testmode.CONNECT + 0.1e-6)


def test_frame_word_is_mode_then_code():
    assert testmode.frame_word(1, 16) == "0110000"
    assert testmode.frame_word(0, 31) == "0011111"
    with pytest.raises(ValueError):
        testmode.frame_word(4, 0)
    with pytest.raises(ValueError):
        testmode.frame_word(1, 32)


def levels(code, path_en, dump_n, vddd=1.2):
    found = {f"trim{bit}": vddd * ((code >> bit) & 1) for bit in range(5)}
    found.update(path_en=vddd * path_en, dump_n=vddd * dump_n)
    return found


def test_register_state_known_answer():
    assert testmode.register_state(levels(16, 1, 1), 1.2) == (16, 1, 1)
    assert testmode.register_state(levels(5, 0, 0), 1.2) == (5, 0, 0)


@pytest.mark.parametrize("pin, value", [("trim2", 0.6), ("path_en", float("nan")), ("dump_n", None)])
def test_register_state_refuses_unknown_levels(pin, value):
    garbled = levels(16, 1, 1)
    if value is None:
        del garbled[pin]
    else:
        garbled[pin] = value
    with pytest.raises(ValueError):
        testmode.register_state(garbled, 1.2)


def ramp(vdd=1.8, stop=1e-6, step=0.1e-6):
    count = round(stop / step)
    t = [index * step for index in range(count + 1)] + [2e-6]
    return t, [vdd * min(1.0, at / stop) for at in t]


def test_supply_up_time_known_answer():
    t, vdda = ramp()
    assert testmode.supply_up_time(t, vdda, 1.71) == pytest.approx(0.95e-6)


def test_unpowered_peak_sees_only_the_ramp():
    t, vdda = ramp()
    pin = [0.0] * len(t)
    pin[3] = -2e-6
    pin[-1] = 5e-3  # forced after the supplies are up
    assert testmode.unpowered_peak(t, pin, vdda, 1.71) == pytest.approx(2e-6)


@pytest.mark.parametrize("t, vdda", [
    ([0.0, 1e-6], [1.8, 1.8]),
    ([0.0, 1e-6], [0.0, 1.5]),
    ([0.0, 1e-6], [0.0]),
])
def test_supply_up_time_refuses_bad_ramps(t, vdda):
    with pytest.raises(ValueError):
        testmode.supply_up_time(t, vdda, 1.71)
