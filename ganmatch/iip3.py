"""iip3 bench: two tones 10 MHz apart at the trimmed code, third-order products from a transient."""

import math
from pathlib import Path

from ganmatch import design, logicbench, spice, testbench, trim, waves
from ganmatch.whole import emf_amplitude

TONES = (2.44e9, 2.45e9)
TONE_DBM = -30.0
LEAD = 20e-9
WINDOW = 100e-9


def two_tone_pwl(stop, amplitude):
    count = int(math.ceil(stop / logicbench.TONE_STEP))
    points = []
    for index in range(count + 1):
        at = index * logicbench.TONE_STEP
        value = amplitude * sum(math.sin(2 * math.pi * frequency * at) for frequency in TONES)
        points.append(f"{at:.12g} {value:.6g}")
    return "pwl(" + " ".join(points) + ")"


def intercept_dbm(input_dbm, fundamental, product):
    """Input-referred third-order intercept from the output amplitudes of one tone and its product."""
    if fundamental <= 0 or product <= 0:
        raise ValueError("amplitudes must be positive")
    return input_dbm + 10 * math.log10(fundamental / product)


def main():
    corner = testbench.environment()
    stop = LEAD + WINDOW
    amplitude = emf_amplitude(TONE_DBM)
    control = trim.search_lines(design.target_current_27c(), corner["vddd"])
    control += trim.corner_lines("$best_code", corner)
    control += [f"tran {logicbench.TONE_STEP:g} {stop:.12g} 0 {logicbench.TONE_STEP:g}", "wrdata iip3.txt v(rfout)"]
    folder = Path(corner["dir"])
    spice.run(testbench.deck(corner, "iip3", control, tone=two_tone_pwl(stop, amplitude)), folder, "iip3", minutes=30)
    rows = spice.table(folder / "iip3.txt", 1)
    times = [row[0] for row in rows]
    out = [row[1] for row in rows]

    low, high = TONES
    products = (2 * low - high, 2 * high - low)
    level = {frequency: waves.tone_amplitude(times, out, frequency, LEAD, stop) for frequency in TONES + products}
    worst = min(intercept_dbm(TONE_DBM, level[tone], level[product]) for tone, product in zip(TONES, products))
    gain = 20 * math.log10(level[low] / (amplitude / 2))
    print(f"gain_db = {gain:.3f}")
    print(f"im3_dbc = {20 * math.log10(max(level[p] for p in products) / level[low]):.2f}")
    print(f"iip3_dbm = {worst:.3f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "iip3")
