"""Noise figure from ngspice's input-referred noise, referred to 290 K."""

import math

from ganmatch.size import BOLTZMANN, KELVIN

T0 = 290.0


class NoiseError(ValueError):
    pass


def noise_factor(inoise_v2, source_ohm, temp_c):
    """F = 1 + (inoise^2 - 4kTRs) / (4k T0 Rs).

    The source resistor sits at the circuit temperature T, because ngspice-45
    gives a resistor with its own temp = 16.85 the noise of 317 K. Its own
    noise is taken out at T and the rest is referred to T0 = 290 K.
    """
    for name, value in (("inoise^2", inoise_v2), ("source resistance", source_ohm)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be a positive finite number, not {value!r}")
    if not math.isfinite(temp_c) or temp_c <= -KELVIN:
        raise NoiseError(f"temperature {temp_c!r} C is not physical")
    source = 4 * BOLTZMANN * (temp_c + KELVIN) * source_ohm
    if inoise_v2 < source * (1 - 1e-9):
        raise NoiseError(f"input noise {inoise_v2:.4g} V^2/Hz is below the source's own {source:.4g}")
    return 1 + (inoise_v2 - source) / (4 * BOLTZMANN * T0 * source_ohm)


def noise_figure_db(inoise_v2, source_ohm, temp_c):
    return 10 * math.log10(noise_factor(inoise_v2, source_ohm, temp_c))
