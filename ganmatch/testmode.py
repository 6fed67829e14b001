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

# tester on ATEST: the relay closes once VDDA is up, with the force at 0 V,
# then the force rises to its first level before the mode frame
VDDA_UP_V = 1.71
CONNECT = 1.2e-6
FORCE_RISE = 100e-9
PINS = ["trim0", "trim1", "trim2", "trim3", "trim4", "path_en", "dump_n"]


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


def tester_sources(times, supply_up):
    """PWL of the force and of the relay: nothing reaches the pin before the
    supplies are up, and the force is at its first level before the frame."""
    low_v, high_v = design.ATEST_FORCE_V
    connected = CONNECT + RELAY_EDGE
    if not supply_up <= CONNECT or not connected + FORCE_RISE <= ENTRY - SPAN:
        raise ValueError(f"the relay closes at {CONNECT:g} s, not between the supplies at {supply_up:g} s and the frame")
    under_end = times["under"]
    points = [(0, 0), (connected, 0), (connected + FORCE_RISE, low_v),
              (times["low"], low_v), (times["low"] + STEP_EDGE, high_v),
              (times["high"], high_v), (times["high"] + STEP_EDGE, 0.9),
              (under_end, 0.9), (under_end + STEP_EDGE, design.ATEST_TRIM_V)]
    force = "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"

    # open after the 0.9 V probe, closed again before the exit frame
    opened = under_end + PROBE / 4
    reconnect = times["open"] + PROBE / 2
    points = [(0, 0), (CONNECT, 0), (connected, 1), (opened, 1), (opened + RELAY_EDGE, 0),
              (reconnect, 0), (reconnect + RELAY_EDGE, 1)]
    relay = "pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"
    return force, relay


def frame_word(mode, code):
    """The bits that the tester shifts in, MSB first: mode[1:0] then trim[4:0]."""
    if not 0 <= mode < 4 or not 0 <= code < 2 ** design.CODE_BITS:
        raise ValueError(f"mode {mode} or code {code} out of range")
    return f"{mode:02b}{code:0{design.CODE_BITS}b}"


def register_state(levels, vddd):
    """Code, path_en and dump_n from the register's output levels; a level that
    is neither low nor high (an unknown or a moving output) fails."""
    bits = {}
    for pin in PINS:
        if pin not in levels:
            raise ValueError(f"no level for {pin}")
        level = levels[pin]
        if not math.isfinite(level) or 0.2 * vddd < level < 0.8 * vddd:
            raise ValueError(f"{pin} is at {level!r} V, neither low nor high for {vddd:g} V")
        bits[pin] = int(level >= 0.8 * vddd)
    code = sum(bits[f"trim{bit}"] << bit for bit in range(design.CODE_BITS))
    return code, bits["path_en"], bits["dump_n"]


def supply_up_time(t, vdda, up_v):
    """When VDDA first reaches up_v."""
    if len(t) != len(vdda) or not t:
        raise ValueError("VDDA needs as many levels as times")
    for index, level in enumerate(vdda):
        if level >= up_v:
            if index == 0:
                raise ValueError(f"VDDA is up at {t[0]:g} s, where the ramp should start")
            return t[index - 1] + (up_v - vdda[index - 1]) * (t[index] - t[index - 1]) / (level - vdda[index - 1])
    raise ValueError(f"VDDA never reaches {up_v:g} V")


def unpowered_peak(t, pin, vdda, up_v):
    """Largest pin current, either way, before VDDA is up."""
    up = supply_up_time(t, vdda, up_v)
    return max(abs(current) for time, current in zip(t, pin) if time <= up)


def main():
    corner = testbench.environment()
    vddd = corner["vddd"]

    tester = logicbench.tester(vddd)
    tester.reset(RESET_START, RESET_END - RESET_START)
    entered = tester.frame(ENTRY, mode=1, code=design.CODE_RESET)
    times = schedule(entered)
    exited = tester.frame(times["open"] + PROBE, mode=0, code=design.CODE_RESET)
    stop = exited + PROBE

    # a crossing below 1.71 V counts the supply up at its own level
    up_v = min(VDDA_UP_V, corner["vdd"])
    force, switch = tester_sources(times, RAMP * up_v / corner["vdd"])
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
        "* forced through 100 ohm once the supplies are up, then lifted to leave the pin open",
        f"vforce force 0 {force}",
        f"rforce force pin {design.ATEST_SERIES_OHM:g}",
        f"vconnect connect 0 {switch}",
        "* relay as a conductance swept in decades over 1 us, 1 pS open and 10 S closed",
        logicbench.relay_line("atest", "pin"),
        "* load board trace and socket; without it the open pin left Q4's collector",
        "* with no capacitance, and the step stalled at fast_cold",
        "cboard atest 0 5p",
        "",
        "xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch",
    ]
    probes = [f"@{device}[ic]" for device in devices]
    casc, rep, emitter3 = (testbench.core_net(corner["netlist"], "xlna", net) for net in ("casc", "rep", "re3_01"))
    control = [
        "save i(vforce) v(vdda) v(xdut.vcas) v(xdut.vcas_t) v(xdut.c2) v(xdut.c4) v(xdut.e1) "
        f"v({casc}) v({rep}) v({emitter3}) " + " ".join(f"v({pin})" for pin in PINS) + " " + " ".join(probes),
        # a 2 ns step cap: with 10 ns the pair of the reference stopped on a too-small
        # step at slow_hot when the mux switched back to the dump
        f"tran 1n {stop:.9g} 0 2n",
        "let ic_q1 = " + " + ".join(probes),
        "let pin = -i(vforce)",
        f"let vce_q2 = v(xdut.c2) - v({casc})",
        f"let vce_q4 = v(xdut.c4) - v({rep})",
        f"let vce_q1 = v({casc}) - v(xdut.e1)",
        f"let vce_q3 = v({rep}) - v({emitter3})",
        "wrdata testmode.txt pin ic_q1 v(xdut.vcas) vce_q2 vce_q4 vce_q1 vce_q3 v(vdda) "
        + " ".join(f"v({pin})" for pin in PINS),
    ]
    folder = Path(corner["dir"])
    # Gear integration: the trapezoid rule stopped with a too-small step in the
    # reference's pair at slow_hot when the mux switched back to the dump
    deck = testbench.bare_deck(corner, "testmode", body, control, options="method=gear")
    logicbench.stage(folder)
    spice.run(deck, folder, "testmode", minutes=30)
    rows = spice.table(folder / "testmode.txt", 8 + len(PINS))
    columns = list(zip(*rows))
    t = list(columns[0])
    pin, ic_q1, vcas, vce_q2, vce_q4, vce_q1, vce_q3, vdda = (list(column) for column in columns[1:9])
    outputs = dict(zip(PINS, (list(column) for column in columns[9:])))

    def mean(values, end):
        return waves.average(t, values, end - SPAN, end)

    errors, currents = {}, {}
    for name, end in (("1v4", times["low"]), ("1v6", times["high"])):
        currents[name] = (mean(pin, end), mean(ic_q1, end))
        errors[name] = error_pct(*currents[name])

    # the register as the d_cosim outputs hold it while the pin is measured
    levels = {name: waves.interpolate(t, values, times["low"]) for name, values in outputs.items()}
    code, path_en, dump_n = register_state(levels, vddd)
    if (code, path_en, dump_n) != (design.CODE_RESET, 1, 1):
        raise testbench.BenchError(f"register holds code {code}, path_en {path_en}, dump_n {dump_n}, "
                                   f"not the frame {frame_word(1, design.CODE_RESET)}")
    vcas_before = mean(vcas, ENTRY)
    shift = max(abs(waves.extreme(t, vcas, ENTRY, stop, pick) - vcas_before) for pick in (min, max))
    on = (entered + PROBE, times["high"])
    print(f"frame {frame_word(1, design.CODE_RESET)} (mode 01, trim {design.CODE_RESET}) from {ENTRY * 1e6:.2f} to {entered * 1e6:.2f} us")
    print(f"frame {frame_word(0, design.CODE_RESET)} (mode 00, trim {design.CODE_RESET}) from {(times['open'] + PROBE) * 1e6:.2f} to {exited * 1e6:.2f} us")
    print(f"code_loaded = {code}")
    print(f"path_en_on = {path_en}")
    # rounded before printing, so a leakage of -1e-60 A reads 0.000 and not -0.000
    print(f"pin_start_ua = {round(pin[0] * 1e6, 3) + 0.0:.3f}")
    print(f"pin_unpowered_ua = {unpowered_peak(t, pin, vdda, up_v) * 1e6:.3f}")
    for name in ("1v4", "1v6"):
        print(f"pin_{name}_ua = {currents[name][0] * 1e6:.3f}")
        print(f"ic_{name}_ma = {currents[name][1] * 1e3:.4f}")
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
