"""iip3 bench: two tones 10 MHz apart at the trimmed code, third-order products from a transient."""

import math
from pathlib import Path

from ganmatch import design, logicbench, spice, testbench, trim, waves
from ganmatch.whole import emf_amplitude

TONES = (2.44e9, 2.45e9)
TONE_DBM = -30.0
LEAD = 20e-9
WINDOW = 100e-9


def intercept_dbm(input_dbm, fundamental, product):
    """Input-referred third-order intercept from the output amplitudes of one tone and its product."""
    if not (fundamental > 0 and product > 0):
        raise ValueError("amplitudes must be positive")
    return input_dbm + 10 * math.log10(fundamental / product)


def worst_intercept_dbm(input_dbm, level, tones=TONES):
    """The lower of the two intercepts, each tone against the product beside it."""
    low, high = tones
    pairs = ((low, 2 * low - high), (high, 2 * high - low))
    return min(intercept_dbm(input_dbm, level[tone], level[product]) for tone, product in pairs)


def main():
    corner = testbench.environment()
    stop = LEAD + WINDOW
    amplitude = emf_amplitude(TONE_DBM)
    control = trim.search_lines(design.target_current_27c(), corner["vddd"])
    control += trim.corner_lines("$best_code", corner)
    control += [f"tran {logicbench.TONE_STEP:g} {stop:.12g} 0 {logicbench.TONE_STEP:g}", "wrdata iip3.txt v(rfout)"]
    folder = Path(corner["dir"])
    tone = logicbench.tone_pwl(0, stop, TONES, amplitude)
    spice.run(testbench.deck(corner, "iip3", control, tone=tone), folder, "iip3", minutes=30)
    rows = spice.table(folder / "iip3.txt", 1)
    times = [row[0] for row in rows]
    out = [row[1] for row in rows]

    low, high = TONES
    products = (2 * low - high, 2 * high - low)
    level = {frequency: waves.tone_amplitude(times, out, frequency, LEAD, stop) for frequency in TONES + products}
    worst = worst_intercept_dbm(TONE_DBM, level)
    gain = 20 * math.log10(level[low] / (amplitude / 2))
    print(f"gain_db = {gain:.3f}")
    print(f"im3_dbc = {20 * math.log10(max(level[p] for p in products) / level[low]):.2f}")
    print(f"iip3_dbm = {worst:.3f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "iip3")
