"""Plots of S-parameters from an lna_sp run folder, for the README."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ganmatch import lna_sp, rf  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="lna_sp run folder holding forward.txt and reverse.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="lna_sp")
    args = parser.parse_args(argv)

    rows = [row for row in lna_sp.s_parameters(args.run) if 1e9 <= row[0] <= 4e9]
    frequency = [row[0] / 1e9 for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, name in ((3, "S21"), (1, "S11"), (4, "S22")):
        axis.plot(frequency, [rf.db20(row[index]) for row in rows], label=name)
    axis.axvspan(2.4, 2.5, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
