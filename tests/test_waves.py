import math

import pytest

from ganmatch import startup, testmode, waves, whole
from ganmatch import frames


def sine(amplitude, frequency, start, stop, step=5e-12, offset=0.0):
    count = int((stop - start) / step) + 1
    times = [start + index * step for index in range(count)]
    return times, [offset + amplitude * math.sin(2 * math.pi * frequency * t + 0.3) for t in times]


def test_tone_amplitude_known_answer():
    times, values = sine(0.05, 2.45e9, 0.0, 40e-9, offset=0.7)
    assert waves.tone_amplitude(times, values, 2.45e9, 5e-9, 35e-9) == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitude_rejects_other_frequencies():
    times, values = sine(0.05, 2.45e9, 0.0, 40e-9)
    _, other = sine(0.5, 4.9e9, 0.0, 40e-9)
    mixed = [a + b for a, b in zip(values, other)]
    assert waves.tone_amplitude(times, mixed, 2.45e9, 5e-9, 35e-9) == pytest.approx(0.05, rel=2e-3)


def test_emf_of_minus_40_dbm():
    # -40 dBm into 50 ohm is 3.162 mV peak across the load, twice that behind the source
    assert whole.emf_amplitude(-40.0) == pytest.approx(2 * 3.1623e-3, rel=1e-4)


def test_average_of_a_ramp():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert waves.average(times, values, 0.5, 1.5) == pytest.approx(1.0)
    assert waves.average(times, values, 0.0, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_either_order(order):
    values = [1.0, 0.2, 3.0, 0.5][::order]
    times = [0.0, 1.0, 2.0, 3.0]
    assert waves.extreme(times, values, 0.0, 3.0, min) == pytest.approx(0.2)
    assert waves.extreme(times, values, 0.0, 3.0, max) == pytest.approx(3.0)


def test_settle_time_known_answer():
    # exponential approach, tau = 1 us, from zero: enters 1% at 4.605 tau
    times = [index * 1e-8 for index in range(1001)]
    values = [1e-4 * (1 - math.exp(-t / 1e-6)) for t in times]
    assert waves.settle_time(times, values, 1e-4, 0.01, 0.0) == pytest.approx(4.605e-6, rel=2e-3)
    assert waves.settle_time(times, values, 1e-4, 0.01, 1e-6) == pytest.approx(3.605e-6, rel=2e-3)


def test_settle_time_from_above():
    times = [index * 1e-8 for index in range(1001)]
    values = [1e-4 * (1 + math.exp(-t / 1e-6)) for t in times]
    assert waves.settle_time(times, values, 1e-4, 0.01, 0.0) == pytest.approx(4.605e-6, rel=2e-3)


def test_never_settled_is_none():
    times = [0.0, 1e-6, 2e-6]
    assert waves.settle_time(times, [0.0, 0.0, 0.0], 1e-4, 0.01, 0.0) is None


def test_flat_leakage_against_a_far_reference_is_not_settled():
    # a reference that never starts sits at leakage: it must not read as settled
    times = [index * 1e-7 for index in range(50)]
    assert waves.settle_time(times, [1e-9] * 50, 2e-4, 0.01, 1e-6) is None


@pytest.mark.parametrize("times, values", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 1.0]), ([0.0, 1.0], [1.0, float("nan")])])
def test_garbled_waves_fail(times, values):
    with pytest.raises(waves.WaveError):
        waves.average(times, values, 0.0, 1.0)


def test_origin_known_answers():
    # typical and fast supplies pass 1.71 V during the ramp, slow ones only at its end
    assert startup.origin(1e-3, 1.80) == pytest.approx(0.95e-3)
    assert startup.origin(1e-3, 1.89) == pytest.approx(1e-3 * 1.71 / 1.89)
    assert startup.origin(1e-6, 1.71) == pytest.approx(1e-6)


@pytest.mark.parametrize("ramp, vdd", [(0.0, 1.8), (-1e-6, 1.8), (1e-6, 0.0)])
def test_origin_rejects_nonsense(ramp, vdd):
    with pytest.raises(ValueError):
        startup.origin(ramp, vdd)


def test_pin_error_sign_and_scale():
    assert testmode.error_pct(0.1e-3, 5.0e-3) == pytest.approx(0.0)
    assert testmode.error_pct(0.102e-3, 5.0e-3) == pytest.approx(2.0)
    assert testmode.error_pct(0.098e-3, 5.0e-3) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        testmode.error_pct(0.1e-3, 0.0)


def test_frame_shifts_msb_first():
    tester = frames.Tester(vddd=1.2, period=100e-9, edge=1e-9)
    tester.frame(0.0, mode=1, code=16)
    # sample SDI at each rising SCLK edge before LOAD goes high
    rising = [t for (t, v), (_, previous) in zip(tester.points["sclk"][1::2], tester.points["sclk"][0::2]) if v > 0.6 and previous < 0.6]
    sdi = tester.points["sdi"]

    def level(at):
        value = 0.0
        for t, v in sdi:
            if t <= at:
                value = v
        return value

    bits = [int(level(at) > 0.6) for at in rising[:7]]
    assert bits == [0, 1, 1, 0, 0, 0, 0]


def test_frame_rejects_bad_words():
    with pytest.raises(ValueError):
        frames.Tester(vddd=1.2).frame(0.0, mode=4, code=0)
    with pytest.raises(ValueError):
        frames.Tester(vddd=1.2).frame(0.0, mode=0, code=32)


def test_line_sensitivity_known_answer():
    from ganmatch import line
    # 1% rise over 0.18 V is 5.56 %/V; a fall reads negative
    assert line.sensitivity_pct_per_v(99.5e-6, 100.5e-6) == pytest.approx(1 / 0.18, rel=1e-9)
    assert line.sensitivity_pct_per_v(100.5e-6, 99.5e-6) == pytest.approx(-1 / 0.18, rel=1e-9)
    with pytest.raises(ValueError):
        line.sensitivity_pct_per_v(0.0, 0.0)


def test_marks_cover_the_window_at_the_fine_step():
    times = startup.marks(0.95e-3, 0.95e-3 + 5e-6, 40e-9)
    assert times[0] == pytest.approx(0.95e-3 - 1e-6)
    assert times[-1] == pytest.approx(0.95e-3 + 5e-6)
    assert times[1] - times[0] == pytest.approx(40e-9)
    assert len(times) == 151


def test_marks_start_no_earlier_than_zero():
    assert startup.marks(0.5e-6, 5.5e-6, 10e-9)[0] == 0.0


@pytest.mark.parametrize("step", [0.0, -1e-9, 1e-3])
def test_marks_refuse_a_step_that_does_not_fit(step):
    with pytest.raises(ValueError):
        startup.marks(1e-3, 1e-3 + 5e-6, step)
