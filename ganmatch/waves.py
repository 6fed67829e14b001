"""Measurements on transient waveforms."""

import cmath
import math


class WaveError(ValueError):
    pass


def _checked(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise WaveError("need at least two points, with as many values as times")
    for index in range(len(times)):
        if not (math.isfinite(times[index]) and math.isfinite(values[index])):
            raise WaveError(f"non-finite point at index {index}")
        if index and times[index] < times[index - 1]:
            raise WaveError(f"time runs backwards at index {index}")
    return times, values


def interpolate(times, values, at):
    low, high = 0, len(times) - 1
    if at < times[0] or at > times[-1]:
        raise WaveError(f"{at:g} s is outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def average(times, values, start, stop):
    """Time average between start and stop, by the trapezoid rule."""
    times, values = _checked(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s is not inside the waveform")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def extreme(times, values, start, stop, pick):
    times, values = _checked(times, values)
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    inside += [interpolate(times, values, start), interpolate(times, values, stop)]
    return pick(inside)


def tone_amplitude(times, values, frequency, start, stop, samples_per_cycle=64):
    """Peak amplitude of the component at frequency, over whole cycles from start."""
    times, values = _checked(times, values)
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise WaveError("the window holds no whole cycle")
    count = cycles * samples_per_cycle
    step = cycles / frequency / count
    total = 0j
    for index in range(count):
        at = start + (index + 0.5) * step
        total += interpolate(times, values, at) * cmath.exp(-2j * math.pi * frequency * at)
    return 2 * abs(total) / count


def settle_time(times, values, final, tolerance, origin):
    """Time after origin at which values last enter, and stay in, final * (1 +- tolerance).

    Returns None when the last point is outside the band (never settled).
    """
    times, values = _checked(times, values)
    if final == 0 or not math.isfinite(final):
        raise WaveError("the settled value must be finite and non-zero")
    band = abs(final) * tolerance
    if abs(values[-1] - final) > band:
        return None
    last_out = None
    for index in range(len(times) - 1, -1, -1):
        if abs(values[index] - final) > band:
            last_out = index
            break
    if last_out is None:
        return 0.0
    # the crossing back into the band, between last_out and the next point
    t0, v0 = times[last_out], values[last_out]
    t1, v1 = times[last_out + 1], values[last_out + 1]
    edge = final + band if v0 > final else final - band
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(0.0, crossing - origin)


def ring_ratio(times, values, first, last):
    """Half the peak-to-peak swing in the last window over that in the first, each
    window a (start, stop) pair. Below 1 the ringing decays; a slow drift across a
    short window adds little to either swing."""
    swings = []
    for start, stop in (first, last):
        high = extreme(times, values, start, stop, max)
        low = extreme(times, values, start, stop, min)
        swings.append((high - low) / 2)
    if swings[0] <= 0:
        raise WaveError(f"no swing in the first window {first[0]:g} to {first[1]:g} s")
    return swings[1] / swings[0]
