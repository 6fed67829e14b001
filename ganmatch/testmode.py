"""testmode bench: the tester code routes the replica to ATEST, which is compared with Q1."""

import math
from pathlib import Path

from ganmatch import design, logicbench, spice, testbench, waves

RAMP = 1e-6
RESET_START = 1.2e-6
RESET_END = 2e-6
ENTRY = 2.5e-6
SETTLE = 5e-6
SPAN = 200e-9
STEP_EDGE = 10e-9
RELAY_EDGE = 1e-6
PROBE = 2e-6
VCAS = "xdut.vcas"
VCAS_T = "xdut.vcas_t"


def error_pct(pin_current, q1_current):
    """50 times the pin current against Q1's collector current, in percent."""
    if not (math.isfinite(pin_current) and math.isfinite(q1_current)) or q1_current <= 0:
        raise ValueError(f"cannot compare pin {pin_current!r} A with Q1 {q1_current!r} A")
    return (design.REPLICA_RATIO * pin_current - q1_current) / q1_current * 100


def schedule(entered):
    """Tester steps after the path has closed: 1.4 V, 1.6 V, 0.9 V, open, then exit."""
    t_low = entered + SETTLE
    t_high = t_low + SETTLE
    t_under = t_high + PROBE
    t_open = t_under + PROBE
    return {"low": t_low, "high": t_high, "under": t_under, "open": t_open}


def main():
    corner = testbench.environment()
    vddd = corner["vddd"]
    low_v, high_v = design.ATEST_FORCE_V

    tester = logicbench.tester(vddd)
    tester.reset(RESET_START, RESET_END - RESET_START)
    entered = tester.frame(ENTRY, mode=1, code=design.CODE_RESET)
    times = schedule(entered)
    exited = tester.frame(times["open"] + PROBE, mode=0, code=design.CODE_RESET)
    stop = exited + PROBE

    # 1.4 V, 1.6 V, 0.9 V, back to 1.5 V, then the relay opens and closes again
    under_end = times["under"]
    force = (f"pwl(0 {low_v} {times['low']:.9g} {low_v} {times['low'] + STEP_EDGE:.9g} {high_v} "
             f"{times['high']:.9g} {high_v} {times['high'] + STEP_EDGE:.9g} 0.9 "
             f"{under_end:.9g} 0.9 {under_end + STEP_EDGE:.9g} {design.ATEST_TRIM_V})")
    opened = under_end + PROBE / 4
    reconnect = times["open"] + PROBE / 2
    switch = (f"pwl(0 1 {opened:.9g} 1 {opened + RELAY_EDGE:.9g} 0 "
              f"{reconnect:.9g} 0 {reconnect + RELAY_EDGE:.9g} 1)")
    devices = testbench.q1_devices(corner["netlist"])
    body = logicbench.logic_lines(tester, vddd) + [
        "",
        "* SUPPLIES",
        f"vvdda vdda 0 pwl(0 0 {RAMP:g} {corner['vdd']})",
        f"vvddd vddd 0 pwl(0 0 {RAMP:g} {vddd})",
        "",
        "* RF PORTS, terminated",
        f"rsrc rfin 0 {design.SOURCE_OHM:g}",
        f"rload rfout 0 {design.SOURCE_OHM:g}",
        "",
        "* TESTER ON ATEST",
        "* forced through 100 ohm, then lifted to leave the pin open",
        f"vforce force 0 {force}",
        f"rforce force pin {design.ATEST_SERIES_OHM:g}",
        f"vconnect connect 0 {switch}",
        "* relay as a conductance swept in decades over 1 us, 1 pS open and 10 S closed",
        "bconnect pin atest i = v(pin, atest) * pow(10, 13 * v(connect) - 12)",
        "* load board trace and socket; without it the open pin left Q4's collector",
        "* with no capacitance, and the step stalled at fast_cold",
        "cboard atest 0 5p",
        "",
        "xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch",
    ]
    probes = [f"@{device}[ic]" for device in devices]
    casc, rep, emitter3 = (testbench.core_net(corner["netlist"], "xlna", net) for net in ("casc", "rep", "re3_01"))
    control = [
        "save i(vforce) v(xdut.vcas) v(xdut.vcas_t) v(xdut.c2) v(xdut.c4) v(xdut.e1) "
        f"v({casc}) v({rep}) v({emitter3}) v(path_en) v(dump_n) " + " ".join(probes),
        # a 2 ns step cap: with 10 ns the pair of the reference stopped on a too-small
        # step at slow_hot when the mux switched back to the dump
        f"tran 1n {stop:.9g} 0 2n",
        "let ic_q1 = " + " + ".join(probes),
        "let pin = -i(vforce)",
        f"let vce_q2 = v(xdut.c2) - v({casc})",
        f"let vce_q4 = v(xdut.c4) - v({rep})",
        f"let vce_q1 = v({casc}) - v(xdut.e1)",
        f"let vce_q3 = v({rep}) - v({emitter3})",
        "wrdata testmode.txt pin ic_q1 v(xdut.vcas) vce_q2 vce_q4 vce_q1 vce_q3",
    ]
    folder = Path(corner["dir"])
    # Gear integration: the trapezoid rule stopped with a too-small step in the
    # reference's pair at slow_hot when the mux switched back to the dump
    deck = testbench.bare_deck(corner, "testmode", body, control, options="method=gear")
    logicbench.stage(folder)
    spice.run(deck, folder, "testmode", minutes=30)
    rows = spice.table(folder / "testmode.txt", 7)
    columns = list(zip(*rows))
    t = list(columns[0])
    pin, ic_q1, vcas, vce_q2, vce_q4, vce_q1, vce_q3 = (list(column) for column in columns[1:])

    def mean(values, end):
        return waves.average(t, values, end - SPAN, end)

    errors = {}
    for name, end in (("1v4", times["low"]), ("1v6", times["high"])):
        errors[name] = error_pct(mean(pin, end), mean(ic_q1, end))
    vcas_before = mean(vcas, ENTRY)
    shift = max(abs(waves.extreme(t, vcas, ENTRY, stop, pick) - vcas_before) for pick in (min, max))
    on = (entered + PROBE, times["high"])
    print(f"err_1v4_pct = {errors['1v4']:.3f}")
    print(f"err_1v6_pct = {errors['1v6']:.3f}")
    print(f"error_pct = {max(abs(value) for value in errors.values()):.3f}")
    print(f"vcas_shift_mv = {shift * 1e3:.2f}")
    print(f"vce_q2_min_v = {waves.extreme(t, vce_q2, ENTRY, stop, min):.3f}")
    print(f"vce_q4_min_on_v = {waves.extreme(t, vce_q4, *on, min):.3f}")
    print(f"vce_q1_min_v = {waves.extreme(t, vce_q1, ENTRY, stop, min):.3f}")
    print(f"vce_q3_min_on_v = {waves.extreme(t, vce_q3, *on, min):.3f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "testmode")
