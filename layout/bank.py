"""Floorplan of the emitter bypass bank and the series inductance of its path to the VSSRF pads.

The emitter's RF current leaves Ls at the core's edge, crosses the bank on its
TopMetal1 and Metal5 plates towards the pad row and reaches the four VSSRF pads
through Metal5 straps. Every piece of that path is a rectangle carrying current
along y, split into filaments along x that share the current at their height
uniformly. The path's partial inductance is the sum over every pair of filaments
of their partial mutual inductance, weighted by their currents (the partial
inductance method of Ruehli, "Inductance calculations in a complex integrated
circuit environment", IBM Journal of Research and Development, 1972, section 2).
Two parallel filaments use Grover's formula for parallel filaments of any
lengths and offset, and a filament's own term uses the geometric mean distance
of its rectangular section, 0.2235 (w + t) (Grover, "Inductance Calculations:
Working Formulas and Tables", the chapters on parallel straight filaments and on
the geometric mean distance of a rectangle).
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

MU0_OVER_4PI = 1e-7  # H/m

# DIMENSIONS (um)
PAD = 80.0  # bond pad, square
PAD_PITCH = 100.0
PAD_ROW = ["VSSRF", "VSSRF", "RFIN", "VSSRF", "VSSRF"]
PLATE = 75.0  # cap_cmim w=75u l=75u
PLATE_PITCH = 80.0
ROWS = 3
COLUMNS_LEFT = 3
COLUMNS_RIGHT = 4
CHANNEL = 20.0  # RFIN's TopMetal2 route, 10 um, between the two halves
BANK_GAP = 20.0  # pad row to the bank's first plates, the Metal5 straps
STRAP = 60.0  # strap width under each VSSRF pad
FEED = 15.0  # TopMetal1 from the core's edge to the bank, as wide as the core
CORE_WIDTH = 305.6  # the drawn core, from layout/core.tcl
THICKNESS = 3.0  # TopMetal1, the thicker of the two plates' metals
FILAMENT = 5.0  # filament width


@dataclass(frozen=True)
class Piece:
    name: str
    x0: float
    x1: float
    y0: float
    y1: float

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"{self.name}: empty or inverted rectangle {self.x0}, {self.x1}, {self.y0}, {self.y1}")


def floorplan():
    """The pieces of the path from the core's edge down to the bond feet, y = 0 at the pads' outer edge."""
    pieces = []
    pads = []
    for index, port in enumerate(PAD_ROW):
        x0 = index * PAD_PITCH
        pads.append((port, x0))
    bank_y0 = PAD + BANK_GAP
    bank_y1 = bank_y0 + ROWS * PLATE_PITCH - (PLATE_PITCH - PLATE)
    rfin_x = next(x0 for port, x0 in pads if port == "RFIN") + PAD / 2
    left_x1 = rfin_x - CHANNEL / 2
    left_x0 = left_x1 - COLUMNS_LEFT * PLATE_PITCH + (PLATE_PITCH - PLATE)
    right_x0 = rfin_x + CHANNEL / 2
    right_x1 = right_x0 + COLUMNS_RIGHT * PLATE_PITCH - (PLATE_PITCH - PLATE)
    centre = (left_x0 + right_x1) / 2
    pieces.append(Piece("feed", centre - CORE_WIDTH / 2, centre + CORE_WIDTH / 2, bank_y1, bank_y1 + FEED))
    pieces.append(Piece("bank_left", left_x0, left_x1, bank_y0, bank_y1))
    pieces.append(Piece("bank_right", right_x0, right_x1, bank_y0, bank_y1))
    for port, x0 in pads:
        if port != "VSSRF":
            continue
        middle = x0 + PAD / 2
        pieces.append(Piece(f"strap_{x0:.0f}", middle - STRAP / 2, middle + STRAP / 2, PAD, bank_y0))
        # the bond's foot sits at the pad's centre
        pieces.append(Piece(f"pad_{x0:.0f}", x0, x0 + PAD, PAD / 2, PAD))
    plates = []
    for row in range(ROWS):
        y0 = bank_y0 + row * PLATE_PITCH
        for column in range(COLUMNS_LEFT):
            x0 = left_x0 + column * PLATE_PITCH
            plates.append((x0, y0))
        for column in range(COLUMNS_RIGHT):
            x0 = right_x0 + column * PLATE_PITCH
            plates.append((x0, y0))
    return pieces, pads, plates


def filament_mutual(length_a, length_b, offset, distance):
    """Partial mutual inductance (H) of two parallel filaments (lengths and positions in m).

    Filament a spans 0 to length_a, filament b spans offset to offset + length_b
    along the same axis, distance apart. Grover's form through
    f(z) = z asinh(z / d) - sqrt(z^2 + d^2).
    """
    if length_a <= 0 or length_b <= 0 or distance <= 0:
        raise ValueError("filaments need positive lengths and distance")

    def f(z):
        return z * math.asinh(z / distance) - math.sqrt(z * z + distance * distance)

    ends_a = (0.0, length_a)
    ends_b = (offset, offset + length_b)
    total = f(ends_b[1] - ends_a[0]) - f(ends_b[1] - ends_a[1]) - f(ends_b[0] - ends_a[0]) + f(ends_b[0] - ends_a[1])
    return MU0_OVER_4PI * total


def filaments(pieces, width=FILAMENT):
    """Filaments (x, y0, y1, width) of every piece, each carrying its share of the current at its height."""
    result = []
    for piece in pieces:
        count = max(1, math.ceil((piece.x1 - piece.x0) / width - 1e-9))
        step = (piece.x1 - piece.x0) / count
        for index in range(count):
            result.append((piece.x0 + (index + 0.5) * step, piece.y0, piece.y1, step))
    return result


def share(fils):
    """Each filament's share of the current: its width over the metal's whole width at its height."""
    heights = sorted({y for _, y0, y1, _ in fils for y in (y0, y1)})
    shares = []
    for x, y0, y1, width in fils:
        across = [sum(w for _, b0, b1, w in fils if b0 <= (low + high) / 2 <= b1)
                  for low, high in zip(heights, heights[1:]) if y0 <= (low + high) / 2 <= y1]
        if not across or max(across) - min(across) > 1e-6 * max(across):
            raise ValueError(f"the metal's width changes along a piece at x = {x} um: split it")
        shares.append(width / across[0])
    return shares


def inductance(pieces, thickness=THICKNESS, width=FILAMENT):
    """Partial self inductance (H) of the path, current along y through every piece in series."""
    fils = filaments(pieces, width)
    shares = share(fils)
    total = 0.0
    for i, (xa, a0, a1, wa) in enumerate(fils):
        for j, (xb, b0, b1, wb) in enumerate(fils):
            own = 0.2235 * (max(wa, wb) + thickness)
            distance = max(abs(xa - xb), own)
            total += shares[i] * shares[j] * filament_mutual((a1 - a0) * 1e-6, (b1 - b0) * 1e-6, (b0 - a0) * 1e-6, distance * 1e-6)
    return total


def report(pieces, pads, plates, henry):
    lines = ["pad row: " + ", ".join(f"{port} at x {x0:.0f} to {x0 + PAD:.0f} um" for port, x0 in pads)]
    lines.append(f"plates: {len(plates)} of {PLATE:.0f} by {PLATE:.0f} um at a pitch of {PLATE_PITCH:.0f} um, "
                 f"{ROWS} rows, {COLUMNS_LEFT} and {COLUMNS_RIGHT} columns beside RFIN's {CHANNEL:.0f} um channel")
    for piece in pieces:
        lines.append(f"{piece.name}: x {piece.x0:.1f} to {piece.x1:.1f} um, y {piece.y0:.1f} to {piece.y1:.1f} um "
                     f"({piece.x1 - piece.x0:.1f} by {piece.y1 - piece.y0:.1f} um)")
    lines.append(f"bank_inductance_ph = {henry * 1e12:.1f}")
    return "\n".join(lines)


def draw(pieces, pads, plates, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for port, x0 in pads:
        colour = "#d08020" if port == "RFIN" else "#406080"
        axes.add_patch(Rectangle((x0, 0), PAD, PAD, facecolor=colour, alpha=0.5))
        axes.text(x0 + PAD / 2, PAD / 2, port, ha="center", va="center", fontsize=7)
    for x0, y0 in plates:
        axes.add_patch(Rectangle((x0, y0), PLATE, PLATE, facecolor="#80b080", alpha=0.6))
    for piece in pieces:
        if piece.name.startswith(("feed", "strap")):
            axes.add_patch(Rectangle((piece.x0, piece.y0), piece.x1 - piece.x0, piece.y1 - piece.y0,
                                     facecolor="#b05050", alpha=0.5))
    feed = next(piece for piece in pieces if piece.name == "feed")
    axes.text((feed.x0 + feed.x1) / 2, feed.y1 + 12, "core edge, Ls and Rbyp", ha="center", fontsize=7)
    axes.set_xlim(min(piece.x0 for piece in pieces) - 20, max(piece.x1 for piece in pieces) + 20)
    axes.set_ylim(-10, feed.y1 + 40)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("Cbyp bank: TopMetal1 feed, plates, Metal5 straps to the VSSRF pads", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--png", type=Path, help="draw the floorplan to this PNG")
    args = parser.parse_args(argv)
    pieces, pads, plates = floorplan()
    if len(plates) != 21:
        raise SystemExit(f"the floorplan holds {len(plates)} plates, and circuits/ganmatch.sp 21")
    henry = inductance(pieces)
    print(report(pieces, pads, plates, henry))
    if args.png:
        draw(pieces, pads, plates, args.png)
        print(f"{args.png}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
