"""whole bench: power-up, reset, serial load, then a -40 dBm tone through the amplifier."""

import math
from pathlib import Path

from ganmatch import design, logicbench, spice, testbench, trim, waves

RAMP = 1e-6
RESET_START = 1.2e-6
RESET_END = 2e-6
FRAME_START = 2.5e-6
WINDOW = 30e-9
TONE_LEAD = 40e-9
TONE_DBM = -40.0
SETTLE = 4e-6
IDD_SPAN = 500e-9
RELAY_CONNECT = 1.2e-6  # after the 1 us supply ramp
RELAY_EDGE = 0.2e-6
PINS = ["trim0", "trim1", "trim2", "trim3", "trim4", "path_en", "dump_n"]


def emf_amplitude(dbm, ohms=design.SOURCE_OHM):
    """Peak EMF of a matched source that delivers dbm into ohms."""
    return 2 * math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


def search_code(corner):
    """The tester's code for this part, from the shared search in a run of its own."""
    lines = trim.search_lines(design.target_current_27c(), corner["vddd"])
    text = spice.run(testbench.deck(corner, "whole_trim", lines), Path(corner["dir"]) / "search", "search")
    return int(spice.value(text, "best"))


def main():
    corner = testbench.environment()
    vddd = corner["vddd"]
    code = search_code(corner)

    tester = logicbench.tester(vddd)
    tester.reset(RESET_START, RESET_END - RESET_START)
    loaded = tester.frame(FRAME_START, mode=0, code=code)
    stop = loaded + SETTLE
    window = (stop - WINDOW, stop)
    idd_window = (window[0] - TONE_LEAD - IDD_SPAN, window[0] - TONE_LEAD)
    amplitude = emf_amplitude(TONE_DBM)

    body = logicbench.logic_lines(tester, vddd) + [
        "",
        "* SUPPLIES",
        f"vvdda vdda 0 pwl(0 0 {RAMP:g} {corner['vdd']})",
        f"vvddd vddd 0 pwl(0 0 {RAMP:g} {vddd})",
        "",
        "* RF SOURCE AND LOAD",
        f"vsrc src_in 0 {logicbench.tone_pwl(window[0] - TONE_LEAD, stop, (design.FREQUENCY,), amplitude)}",
        f"rsrc src_in rfin {design.SOURCE_OHM:g}",
        f"rload rfout 0 {design.SOURCE_OHM:g}",
        "",
        "* TESTER ON ATEST, idle",
        "* its relay closes only once the supplies are up",
        f"vforce force 0 {design.ATEST_TRIM_V}",
        f"rforce force pin {design.ATEST_SERIES_OHM:g}",
        *logicbench.relay_lines("atest", "pin", RELAY_CONNECT, RELAY_EDGE),
        "cboard atest 0 5p",
        "",
        "xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch",
    ]
    control = [
        "save v(rfout) i(vvdda) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(path_en) v(dump_n)",
        f"tran {logicbench.TONE_STEP:g} {stop:.12g} 0 5n",
        "wrdata whole.txt v(rfout) i(vvdda)",
    ] + [f"meas tran {pin}_end find v({pin}) at={stop:.12g}" for pin in PINS]
    folder = Path(corner["dir"])
    logicbench.stage(folder)
    text = spice.run(testbench.bare_deck(corner, "whole", body, control), folder, "whole")
    rows = spice.table(folder / "whole.txt", 2)
    times = [row[0] for row in rows]
    out = [row[1] for row in rows]
    supply = [-row[2] for row in rows]

    gain = 20 * math.log10(waves.tone_amplitude(times, out, design.FREQUENCY, *window) / (amplitude / 2))
    idd = waves.average(times, supply, *idd_window)
    print(f"code = {code}")
    levels = {pin: spice.value(text, f"{pin}_end") > vddd / 2 for pin in PINS}
    loaded_code = sum(1 << bit for bit in range(5) if levels[f"trim{bit}"])
    print(f"code_loaded = {loaded_code}")
    print(f"path_en_end = {int(levels['path_en'])}")
    if loaded_code != code or levels["path_en"] or levels["dump_n"]:
        raise testbench.BenchError(f"register holds code {loaded_code}, path_en {levels['path_en']}, dump_n {levels['dump_n']}")
    print(f"gain_db = {gain:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "whole")
