"""Figures of the mount deck from what it wrote in its run folder."""

import math
import os
import sys
from pathlib import Path

from ganmatch import design, lna_sp, noise, rf, spice, testbench, waves

BAND = lna_sp.BAND
RF_CASES = {"025": "0.25 nH", "075": "0.75 nH"}
STABILITY_CASES = {"000": "0 nH", "100": "1 nH"}
KICKS = {"1": "open", "2": "shorted", "3": "1 nH"}
# the kick comes at 1 ns and the run stops at 9 ns
FIRST_WINDOW = (1.1e-9, 3.1e-9)
LAST_WINDOW = (7.0e-9, 9.0e-9)


def band_figures(folder, case, temp_c):
    """NF at the band centre, and S21 and S11 over the band, of one bond case."""
    forward = lna_sp.forward_parameters(folder, f"forward_{case}")
    # the band figures read S11 and S21 only, so S12 and S22 stand in as zero
    rows = [(frequency, s11, 0j, s21, 0j) for frequency, s11, s21 in forward]
    density = spice.table(Path(folder) / f"noise_{case}", 1)
    if len(density) != 1:
        raise spice.SpiceError(f"noise_{case} holds {len(density)} points, not one")
    return {
        "nf_db": noise.noise_figure_db(density[0][1] ** 2, design.SOURCE_OHM, temp_c),
        "s21_min_db": rf.s21_min_db(rows, *BAND),
        "s11_max_db": rf.s11_max_db(rows, *BAND),
    }


def stability_figures(folder, case):
    """Least mu over the wide sweep of one bond case."""
    return {"mu_min": rf.mu_min(lna_sp.s_parameters(folder, f"forward_{case}", f"reverse_{case}"))}


def worst(figures, name, pick):
    """The worst of one figure over the cases, with the case it came from."""
    if not figures:
        raise ValueError("no cases")
    case = pick(figures, key=lambda key: figures[key][name])
    return figures[case][name], case


def kick_ratio(folder, port):
    rows = spice.table(Path(folder) / f"kick_{port}", 2)
    times = [row[0] for row in rows]
    return max(waves.ring_ratio(times, [row[column] for row in rows], FIRST_WINDOW, LAST_WINDOW)
               for column in (1, 2))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        raise testbench.BenchError("not run by signoff: SIGNOFF_DIR or SIGNOFF_TEMP unset")
    try:
        temp_c = float(temp)
    except ValueError:
        raise testbench.BenchError(f"garbled temperature {temp!r}") from None
    if not math.isfinite(temp_c):
        raise testbench.BenchError(f"garbled temperature {temp!r}")

    rf_figures = {case: band_figures(folder, case, temp_c) for case in RF_CASES}
    for case, figures in rf_figures.items():
        print(f"bonds at {RF_CASES[case]}: " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    nf, nf_case = worst(rf_figures, "nf_db", max)
    s21, s21_case = worst(rf_figures, "s21_min_db", min)
    s11, s11_case = worst(rf_figures, "s11_max_db", max)
    print(f"nf_db = {nf:.4f}")
    print(f"s21_min_db = {s21:.4f}")
    print(f"s11_max_db = {s11:.4f}")
    print(f"worst cases: nf at {RF_CASES[nf_case]}, s21 at {RF_CASES[s21_case]}, s11 at {RF_CASES[s11_case]}")

    stability = {case: stability_figures(folder, case) for case in STABILITY_CASES}
    for case, figures in stability.items():
        print(f"bonds at {STABILITY_CASES[case]}: mu_min {figures['mu_min']:.6f}")
    mu, mu_case = worst(stability, "mu_min", min)
    print(f"mu_min = {mu:.6f}")
    print(f"mu_min at {STABILITY_CASES[mu_case]}")

    ratios = {port: kick_ratio(folder, port) for port in KICKS}
    for port, ratio in ratios.items():
        print(f"kick with the RF ports {KICKS[port]}: ring ratio {ratio:.3e}")
    ratio = max(ratios.values())
    print(f"kick_ratio = {ratio:.4e}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "mount")
