"""startup bench: supply ramp, then the bias current against its conducting state."""

import os
from pathlib import Path

from ganmatch import design, spice, testbench, waves

PASS_V = 1.71
AFTER = 5e-6
TOLERANCE = 0.01
# Qref's units by their schematic names, or by the extracted core's, which numbers them
QREF_NETS = ("vb", "xmirror_base", "xmirror_emitter")


def qref_devices(netlist):
    return testbench.core_devices(netlist, QREF_NETS) or [
        f"q.xdut.xcore.xmirror.xqref{unit}.qnpn13g2" for unit in range(1, 5)]


# Qref runs at Q1's current over 25; the untrimmed part lies within the trim range
QREF_RATIO = 25
ON_RANGE = (0.6, 1.5)
# pair base held at a conducting VBE, then released
ON_NB = 0.7
ON_TIME = 10e-6
# The ramp runs at up to a hundredth of its length or 200 ns a step, and from 1 us
# before t0 a breakpoint every 40 ns holds the step where the settling is measured.
# Coarser steps stopped the 1 ms ramp under the start-up fault at fast_hot.
FINE_STEP = 40e-9
COARSE_STEP = 200e-9
LEAD = 1e-6


def marks(t0, stop, step):
    """Breakpoints every step from LEAD before t0 to stop, as a PWL source's times."""
    if not 0 < step <= stop - t0:
        raise ValueError(f"a step of {step!r} s does not fit between {t0!r} and {stop!r} s")
    start = max(0.0, t0 - LEAD)
    count = int((stop - start) / step) + 1
    return [start + index * step for index in range(count)]


def origin(ramp, vdd):
    """When VDDA passes 1.71 V, or the end of the ramp where it never does."""
    if ramp <= 0 or vdd <= 0:
        raise ValueError(f"ramp {ramp!r} s and supply {vdd!r} V must be positive")
    return ramp * min(PASS_V, vdd) / vdd


def main():
    corner = testbench.environment()
    try:
        ramp = float(os.environ["SIGNOFF_RAMP"])
    except (KeyError, ValueError):
        raise testbench.BenchError("SIGNOFF_RAMP is missing or garbled") from None
    vdd = corner["vdd"]
    t0 = origin(ramp, vdd)
    stop = t0 + AFTER
    step = min(ramp / 100, FINE_STEP)
    coarse = max(step, min(ramp / 100, COARSE_STEP))
    design_current = design.ptat_target(design.target_current_27c(), corner["temp"]) / QREF_RATIO

    def body(supply):
        return f"""
* SUPPLIES
vvdda vdda 0 {supply}
vvddd vddd 0 {corner['vddd']:g}

* REGISTER AT RESET
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {corner['vddd']:g}
vpath path_en 0 0
vdump dump_n 0 0

rsrc rfin 0 {design.SOURCE_OHM:g}
rload rfout 0 {design.SOURCE_OHM:g}
ratest atest 0 1e9
xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch
"""

    probes = [f"@{device}[ic]" for device in qref_devices(corner["netlist"])]
    iref = "let iref = " + " + ".join(probes)
    save = "save " + " ".join(probes)

    # conducting state: supply held at vdd, the reference forced out of its zero
    # state by an initial condition, so a start-up that never fires cannot make it
    held = testbench.bare_deck(corner, "startup, held", [body(f"dc {vdd}"), f".ic v(xdut.xref.nb)={ON_NB}"],
                               [save, f"tran 10n {ON_TIME:g} 0 50n", iref, "let iref_on = iref[length(iref) - 1]", "print iref_on"],
                               options="method=gear")
    text = spice.run(held, Path(corner["dir"]) / "held", "held", minutes=30)
    on = spice.value(text, "iref_on")
    if not ON_RANGE[0] * design_current <= on <= ON_RANGE[1] * design_current:
        raise testbench.BenchError(f"conducting state {on * 1e6:.1f} uA is far from the design {design_current * 1e6:.1f} uA")

    # reltol 1e-4 and more iterations a step: with the defaults a core HBT stopped the
    # 10 us ramp on a too-small step at slow_hot
    sources = [body(f"pwl(0 0 {ramp:.9g} {vdd})")]
    if coarse > step:
        # the marker alternates, so each of its corners is a breakpoint; it drives nothing
        marker = " ".join(f"{at:.9g} {index % 2}" for index, at in enumerate(marks(t0, stop, step)))
        sources += [f"vmark mark 0 pwl({marker})", "rmark mark 0 1k"]
    ramped = testbench.bare_deck(corner, "startup", sources,
                                 [save, f"tran {step / 10:.4g} {stop:.9g} 0 {coarse:.4g}", iref, "wrdata startup.txt iref"],
                                 options="method=gear reltol=1e-4 itl4=100")
    spice.run(ramped, corner["dir"], "startup", minutes=30)
    rows = spice.table(Path(corner["dir"]) / "startup.txt", 1)
    times = [row[0] for row in rows]
    current = [row[1] for row in rows]
    settle = waves.settle_time(times, current, on, TOLERANCE, t0)
    print(f"t0_us = {t0 * 1e6:.4f}")
    print(f"iref_on_ua = {on * 1e6:.3f}")
    print(f"iref_end_ua = {current[-1] * 1e6:.3f}")
    print(f"settle_us = {(AFTER if settle is None else settle) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "startup")
