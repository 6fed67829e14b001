"""Design constants shared by the benches, the trim search and the model."""

from ganmatch import size

BETA = 100
SOURCE_OHM = 50.0
FREQUENCY = 2.45e9
REFERENCE_C = 27.0
REFERENCE_K = REFERENCE_C + size.KELVIN

# tester conditions in test mode
Q1_UNITS = 100  # make size's emitter count
ATEST_TRIM_V = 1.5
ATEST_SERIES_OHM = 100.0

CODE_BITS = 5
CODE_RESET = 16


def target_current_27c(rb_unit=None, ls=None):
    """Noise-optimal Q1 current at 27 C, as make size prints it."""
    import os
    from pathlib import Path

    if rb_unit is None:
        rb_unit = size.unit_base_resistance(Path(os.environ["PDK_ROOT"]) / size.MODEL_CARD)
    if ls is None:
        ls = size.design_ls(size.CIRCUIT)
    count = size.emitter_count(rb_unit, SOURCE_OHM)
    return size.optimum_current(rb_unit / count, SOURCE_OHM, BETA, FREQUENCY, ls, REFERENCE_C)


def ptat_target(current_27c, temp_c):
    """Ic(T) = Ic(27 C) * T / 300.15 K."""
    return current_27c * (temp_c + size.KELVIN) / REFERENCE_K
