"""supplies bench: both supplies ramped in either order, the test mux held on the dump."""

import math
from pathlib import Path

from ganmatch import design, spice, testbench, waves

RAMP = 10e-6
LATE = 100e-6
AFTER = 20e-6
# VDDA first, then VDDD first
ORDERS = {"vdda_first": (0.0, LATE), "vddd_first": (LATE, 0.0)}
COLUMNS = ("i_vdda", "i_vddd", "i_force", "pon", "pon_b", "c4", "pad")


def supply(start, level):
    """A supply held at 0 V until start, then ramped to level over RAMP."""
    if start < 0 or not level > 0:
        raise ValueError(f"a supply cannot start at {start!r} s or ramp to {level!r} V")
    points = "0 0" if start == 0 else f"0 0 {start:.9g} 0"
    return f"pwl({points} {start + RAMP:.9g} {level:g})"


def stop_time(order):
    try:
        return max(ORDERS[order]) + RAMP + AFTER
    except KeyError:
        raise ValueError(f"no supply order {order!r}") from None


def path_drive(pon, pon_b, c4, pad):
    """Greatest gate-source voltage of either device of the path gate, in volts.
    The PMOS source is the higher of its two terminals, the NMOS source the lower."""
    return max(max(c4, pad) - pon_b, pon - min(c4, pad))


def figures(rows):
    """Greatest currents and gate drive over one run's rows (time, then COLUMNS).
    A source's branch current flows into its positive node, so the supplies deliver
    minus theirs, and the tester's, whose positive node faces the pin, is the current
    out of ATEST."""
    if not rows:
        raise waves.WaveError("no rows")
    for row in rows:
        if len(row) != len(COLUMNS) + 1:
            raise waves.WaveError(f"row of {len(row)} fields, expected {len(COLUMNS) + 1}")
    times = [row[0] for row in rows]
    columns = {name: [row[index + 1] for row in rows] for index, name in enumerate(COLUMNS)}
    start, stop = times[0], times[-1]

    def greatest(values):
        return waves.extreme(times, values, start, stop, max)

    drive = [path_drive(*point) for point in zip(columns["pon"], columns["pon_b"], columns["c4"], columns["pad"])]
    # no current out of the pin reads as zero, not as the leakage that flows in
    return {
        "atest_max_ua": max(0.0, greatest(columns["i_force"])) * 1e6,
        "atest_in_max_ua": greatest([-value for value in columns["i_force"]]) * 1e6,
        "idda_max_ma": greatest([-value for value in columns["i_vdda"]]) * 1e3,
        "iddd_max_ua": greatest([-value for value in columns["i_vddd"]]) * 1e6,
        "path_vgs_max_v": greatest(drive),
    }


def worst(per_order):
    """Each figure's greatest value over the orders, with the order that set it."""
    if not per_order:
        raise ValueError("no orders to compare")
    names = set(next(iter(per_order.values())))
    result = {}
    for order, found in per_order.items():
        if set(found) != names:
            raise ValueError(f"order {order} has figures {sorted(found)}, not {sorted(names)}")
        for name, number in found.items():
            if not math.isfinite(number):
                raise ValueError(f"{name} is {number} in order {order}")
            if name not in result or number > result[name][0]:
                result[name] = (number, order)
    return result


def body(corner, order):
    vdda_start, vddd_start = ORDERS[order]
    vddd = corner["vddd"]
    return [
        "* SUPPLIES",
        f"vvdda vdda 0 {supply(vdda_start, corner['vdd'])}",
        f"vvddd vddd 0 {supply(vddd_start, vddd)}",
        "",
        "* REGISTER AT RESET",
        "* Code 16 with path_en and dump_n low. The high bit copies VDDD, so every",
        "* output follows the logic supply as the register's own drivers would.",
        *[f"vtrim{bit} trim{bit} 0 0" for bit in range(design.CODE_BITS - 1)],
        f"etrim{design.CODE_BITS - 1} trim{design.CODE_BITS - 1} 0 vddd 0 1",
        "vpath path_en 0 0",
        "vdump dump_n 0 0",
        "",
        "* RF PORTS, terminated",
        f"rsrc rfin 0 {design.SOURCE_OHM:g}",
        f"rload rfout 0 {design.SOURCE_OHM:g}",
        "",
        "* TESTER ON ATEST, held from the start",
        f"vforce force 0 dc {design.ATEST_TRIM_V}",
        f"rforce force atest {design.ATEST_SERIES_OHM:g}",
        "",
        "xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch",
    ]


def control(order):
    return [
        "save i(vvdda) i(vvddd) i(vforce) v(xdut.pon) v(xdut.pon_b) v(xdut.c4) v(xdut.atest_pad)",
        # a 10 ns step cap: with 100 ns the reference's pair stopped on a too-small
        # step at slow_cold_high when VDDD came up and the DAC went to code 16
        f"tran 1n {stop_time(order):.9g} 0 10n",
        f"wrdata {order}.txt i(vvdda) i(vvddd) i(vforce) v(xdut.pon) v(xdut.pon_b) v(xdut.c4) v(xdut.atest_pad)",
    ]


def main():
    corner = testbench.environment()
    folder = Path(corner["dir"])
    per_order = {}
    for order in ORDERS:
        deck = testbench.bare_deck(corner, f"supplies, {order}", body(corner, order), control(order), options="method=gear")
        spice.run(deck, folder, order, minutes=30)
        per_order[order] = figures(spice.table(folder / f"{order}.txt", len(COLUMNS)))

    for order, found in per_order.items():
        for name, number in found.items():
            print(f"{order}_{name} = {number:.4g}")
    for name, (number, order) in sorted(worst(per_order).items()):
        print(f"{name} = {number:.4g}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "supplies")
