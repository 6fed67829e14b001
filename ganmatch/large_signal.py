"""make large_signal: compression, IIP3 and the input power rating at 2.45 GHz on the reference mount.

benches/large_signal.sp runs one tone of one available power a run, and prints the
gain and the peaks at that power; benches/large_signal_tones.sp runs two tones for
IIP3. Each run stays within a few minutes, and the runs of a corner go side by side.
This gathers a corner's runs and finds:

- the small-signal gain, the gain at the lowest power;
- the input 1 dB compression point, the first power whose gain lies at least 1 dB
  under the small-signal gain, interpolated on the gain in dB between it and the
  power before, and the output point, that power plus the small-signal gain less 1 dB;
- the input power rating, the highest available power at which Q1's reverse
  base-emitter peak stays under BVEBO and each of RFIN's diodes stays under its
  junction voltage at 1 uA. Each crossing is interpolated on the source's EMF, in
  which both peaks are close to linear near their limits.

    python3 -m ganmatch.large_signal powers       the powers, for signoff sim --at
    python3 -m ganmatch.large_signal corners      the corners
    python3 -m ganmatch.large_signal FOLDER       the figures of FOLDER/CORNER/steps and FOLDER/CORNER/tones
"""

import argparse
import math
import sys
from pathlib import Path

from ganmatch import spice

CORNERS = ("tt", "slow_hot", "fast_cold")

# POWERS
# Available power in dBm. 1 dB apart from -24 to -14 dBm, which holds every
# corner's 1 dB compression point, and 2 dB apart elsewhere up to +6 dBm, above
# every corner's rating.
POWERS_DBM = (-40, -30, -28, -26, *range(-24, -13), *range(-12, 7, 2))

BVEBO_V = 1.0  # npn13G2's minimum at 1 uA, SG13G2 Process Specification section 3.1
TOP_DBM = (4, 6)  # powers whose peaks the datasheet gives

# RFIN'S DIODES
# Each run prints each diode's junction voltage at every decade of current from
# 1e-12 to 1e-2 A (esd_vdd_v_em12 is the diode to VDDA at 1e-12 A) and its
# junction peak in the transient.
DIODES = ("vdd", "vss")
DECADES = tuple(range(-12, -1))
MICROAMP = -6


def table_name(diode, decade):
    return f"esd_{diode}_v_em{-decade}"


STEP_FIGURES = ("power_dbm", "gain_db", "vbe_forward_v", "vbe_reverse_v", "pad_peak_v",
                *(f"esd_{diode}_peak_v" for diode in DIODES),
                *(table_name(diode, decade) for diode in DIODES for decade in DECADES))
TONE_FIGURES = ("iip3_gain_db", "im3_dbc", "iip3_dbm")
LIMITS = {0: "neither criterion up to the top of the sweep",
          1: "Q1's reverse VBE at BVEBO",
          2: "an ESD diode of RFIN at 1 uA"}


class LargeSignalError(RuntimeError):
    pass


# RUNS

def run_figures(folder, names):
    """The figures of one run's log; a missing log, an error line or a missing or
    non-finite figure is refused."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise LargeSignalError(f"{log} is missing")
    text = log.read_text()
    bad = [line.strip() for line in text.splitlines() if spice.FATAL.search(line)]
    if bad:
        raise LargeSignalError(f"{log}: {bad[0]}")
    found = spice.values(text)
    figures = {}
    for name in names:
        if name not in found:
            raise LargeSignalError(f"{log} holds no {name}")
        if not math.isfinite(found[name]):
            raise LargeSignalError(f"{log}: {name} is {found[name]}")
        figures[name] = found[name]
    return figures


def steps(folder, corner):
    """A corner's single-tone runs in FOLDER/spec/large_signal, one for each power of
    POWERS_DBM and no other, in rising power."""
    runs = sorted(Path(folder, "spec", "large_signal").glob(f"{corner}_power_*"))
    found = [run_figures(run, STEP_FIGURES) for run in runs]
    powers = sorted(step["power_dbm"] for step in found)
    if len(powers) != len(POWERS_DBM) or any(abs(a - b) > 1e-9 for a, b in zip(powers, POWERS_DBM)):
        raise LargeSignalError(
            f"{folder}: the runs at {corner} hold the powers {powers}, not {list(POWERS_DBM)}")
    return sorted(found, key=lambda step: step["power_dbm"])


def tones(folder, corner):
    return run_figures(Path(folder, "spec", "large_signal_tones", corner), TONE_FIGURES)


# FIGURES

def emf(power_dbm):
    """Peak EMF of a 50 ohm source of this available power."""
    return math.sqrt(0.4 * 10 ** (power_dbm / 10))


def available(emf_v):
    return 10 * math.log10(emf_v ** 2 / 0.4)


def diode_current(table, junction_v):
    """The current in A at a junction voltage, from a diode's voltages at the
    decades of DECADES, interpolated on the log of the current between the two
    decades around it, or extrapolated from the end pair outside the table."""
    if any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise LargeSignalError(f"a diode's table does not rise with its current: {list(table)}")
    segment = 0
    while segment < len(table) - 2 and junction_v >= table[segment + 1]:
        segment += 1
    low, high = table[segment], table[segment + 1]
    return 10 ** (DECADES[segment] + (junction_v - low) / (high - low))


def diodes(step):
    """The larger margin of a junction peak over its diode's voltage at 1 uA, and
    the larger current of the two diodes at their peaks."""
    margins, currents = [], []
    for diode in DIODES:
        table = [step[table_name(diode, decade)] for decade in DECADES]
        peak = step[f"esd_{diode}_peak_v"]
        margins.append(peak - table[DECADES.index(MICROAMP)])
        currents.append(diode_current(table, peak))
    return max(margins), max(currents)


def compression(powers, gains):
    """The input and output 1 dB compression points in dBm."""
    small = gains[0]
    for index in range(1, len(powers)):
        down = small - gains[index]
        if down >= 1:
            low = index - 1
            down_low = small - gains[low]
            ip1db = powers[low] + (1 - down_low) * (powers[index] - powers[low]) / (down - down_low)
            return ip1db, ip1db + small - 1
    raise LargeSignalError(f"the gain stays within 1 dB of its small-signal value up to {powers[-1]} dBm")


def crossing(powers, values, limit):
    """The power at which values first reach limit, interpolated on the EMF, or None
    if they stay under it. Reaching it at the lowest power is refused."""
    for index, value in enumerate(values):
        if value >= limit:
            if index == 0:
                raise LargeSignalError(f"the limit {limit} is reached already at {powers[0]} dBm")
            low_emf, high_emf = emf(powers[index - 1]), emf(powers[index])
            low_value = values[index - 1]
            at = low_emf + (limit - low_value) * (high_emf - low_emf) / (value - low_value)
            return available(at)
    return None


def rating(powers, reverse_peaks, esd_margins):
    """The input power rating, the lower of the two crossings, and which set it
    (a key of LIMITS), with each crossing found."""
    by_base = crossing(powers, reverse_peaks, BVEBO_V)
    by_diode = crossing(powers, esd_margins, 0.0)
    found = {}
    rated, limit = powers[-1], 0
    if by_base is not None:
        found["rating_vbe_dbm"] = by_base
        rated, limit = by_base, 1
    if by_diode is not None:
        found["rating_esd_dbm"] = by_diode
        if by_diode < rated:
            rated, limit = by_diode, 2
    found["rating_dbm"] = rated
    found["rating_limit"] = limit
    return found


def corner_figures(folder, corner):
    """Every figure of a corner from its runs under folder/corner."""
    found = steps(Path(folder, corner, "steps"), corner)
    powers = [step["power_dbm"] for step in found]
    gains = [step["gain_db"] for step in found]
    figures = {"gain_db": gains[0], "gain_power_dbm": powers[0]}
    figures["ip1db_dbm"], figures["op1db_dbm"] = compression(powers, gains)
    figures.update(tones(Path(folder, corner, "tones"), corner))
    for step in found:
        step["esd_margin_v"], step["esd_current_a"] = diodes(step)
    figures.update(rating(powers, [step["vbe_reverse_v"] for step in found],
                          [step["esd_margin_v"] for step in found]))
    for step in found:
        if step["power_dbm"] in TOP_DBM:
            top = int(step["power_dbm"])
            for name in ("gain_db", "vbe_forward_v", "vbe_reverse_v", "pad_peak_v", "esd_current_a"):
                quantity, _, unit = name.rpartition("_")
                figures[f"{quantity}_{top}dbm_{unit}"] = step[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganmatch.large_signal", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="'powers', 'corners', or the folder that make large_signal fills")
    args = parser.parse_args(argv)
    if args.folder == "powers":
        print(",".join(str(power) for power in POWERS_DBM))
        return 0
    if args.folder == "corners":
        print(" ".join(CORNERS))
        return 0
    folder = Path(args.folder)
    if not folder.is_dir():
        parser.error(f"{folder} is not a folder")
    try:
        for corner in CORNERS:
            figures = corner_figures(folder, corner)
            print(f"== {corner}: rating limited by {LIMITS[figures['rating_limit']]}")
            for name, value in figures.items():
                print(f"{corner} {name} = {value:.6g}")
    except LargeSignalError as error:
        print(f"large_signal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
