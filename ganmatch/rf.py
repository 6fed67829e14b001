"""S-parameter figures: dB, band extremes and the Edwards-Sinsky stability factor,
and the two-port sweeps of the model bench, which drive unit sources behind 50 ohm."""

import math
from pathlib import Path

from ganmatch import design, spice


class RfError(ValueError):
    pass


def db20(value):
    magnitude = abs(value)
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise RfError(f"cannot take dB of {value!r}")
    return 20 * math.log10(magnitude)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the input side; above 1 means unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - s11.conjugate() * delta) + abs(s12 * s21)
    if denominator == 0:
        raise RfError("mu is undefined for this S-matrix")
    return (1 - abs(s11) ** 2) / denominator


def _checked(rows):
    rows = list(rows)
    if not rows:
        raise RfError("no frequency points")
    for row in rows:
        if len(row) != 5:
            raise RfError(f"expected frequency and four S-parameters, got {row!r}")
        frequency, *params = row
        if not math.isfinite(frequency) or any(not (math.isfinite(p.real) and math.isfinite(p.imag)) for p in params):
            raise RfError(f"non-finite value in {row!r}")
    return rows


def band(rows, low, high):
    inside = [row for row in _checked(rows) if low <= row[0] <= high]
    if not inside:
        raise RfError(f"no frequency point between {low:g} and {high:g} Hz")
    if min(row[0] for row in inside) > low * 1.001 or max(row[0] for row in inside) < high * 0.999:
        raise RfError(f"points do not reach both band edges {low:g} and {high:g} Hz")
    return inside


def s21_min_db(rows, low, high):
    return min(db20(row[3]) for row in band(rows, low, high))


def s11_max_db(rows, low, high):
    return max(db20(row[1]) for row in band(rows, low, high))


def mu_min(rows):
    return min(mu(row[1], row[2], row[3], row[4]) for row in _checked(rows))



def gain_band(rows):
    """Points where |S21| exceeds 1."""
    active = [row for row in _checked(rows) if abs(row[3]) > 1]
    if not active:
        raise RfError("|S21| exceeds 1 nowhere in the sweep")
    return active


def mu_min_gain_band(rows):
    """Least mu where the amplifier has gain. Elsewhere mu can sit just above 1
    only because the output coil is nearly lossless."""
    return mu_min(gain_band(rows))


def gamma_in_max(reflections):
    """Greatest |Gamma_in| over a sweep of (frequency, S11) pairs, output terminated."""
    reflections = list(reflections)
    if not reflections:
        raise RfError("no frequency points")
    for point in reflections:
        if len(point) != 2 or not all(math.isfinite(part) for part in (point[0], point[1].real, point[1].imag)):
            raise RfError(f"expected frequency and S11, got {point!r}")
    return max(abs(s11) for _, s11 in reflections)


# TWO-PORT SWEEPS OF THE MODEL BENCH

def two_port_lines(sweep):
    """Forward and reverse sweeps with unit sources behind 50 ohm, for s_parameters."""
    return [sweep, "wrdata forward.txt v(rfin) v(rfout)",
            "alter @vsrc[acmag] = 0", "alter @vload[acmag] = 1", sweep, "wrdata reverse.txt v(rfin) v(rfout)",
            "alter @vsrc[acmag] = 1", "alter @vload[acmag] = 0"]


def spot_noise_lines():
    """Input-referred noise at the band centre, printed as density."""
    return [f"noise v(rfout) vsrc lin 1 {design.FREQUENCY:g} {design.FREQUENCY:g}",
            "let density = inoise_spectrum", "print density"]


def s_parameters(folder, forward_file="forward.txt", reverse_file="reverse.txt"):
    forward = spice.table(Path(folder) / forward_file, 2, complex_values=True)
    reverse = spice.table(Path(folder) / reverse_file, 2, complex_values=True)
    if [row[0] for row in forward] != [row[0] for row in reverse]:
        raise spice.SpiceError("forward and reverse sweeps differ in frequency")
    # unit sources behind 50 ohm: S11 = 2 v(in) - 1, S21 = 2 v(out)
    return [(f[0], 2 * f[1] - 1, 2 * r[1], 2 * f[2], 2 * r[2] - 1) for f, r in zip(forward, reverse)]
