"""trim bench: code search at 27 C and 1.80 V, then Q1's current at the corner."""


from ganmatch import design, spice, testbench, trim

SUPPLIES = (1.71, 1.89)


def supplies(corner):
    return sorted(set(SUPPLIES) | {corner["vdd"]})


def control(corner):
    lines = []
    for index, vdd in enumerate(supplies(corner)):
        lines += trim.corner_lines("$best_code", corner, vdd) + ["op"]
        lines += testbench.q1_current_lines(corner["netlist"], f"ic_after_{index}")
        lines += [f"print ic_after_{index}"]
    lines += trim.corner_lines(str(design.CODE_RESET), corner) + ["op"]
    lines += testbench.q1_current_lines(corner["netlist"], "ic_before") + ["print ic_before"]
    return lines


def error_pct(currents, target):
    """Worst relative error of the currents against the target, in percent."""
    if not currents or target <= 0:
        raise ValueError("no currents, or a target that is not positive")
    return max(abs(current - target) / target * 100 for current in currents)


def deviation_pct(current, target):
    """Signed error of one current against the target, in percent, for the spread."""
    if not current > 0 or not target > 0:
        raise ValueError(f"cannot compare {current!r} A with a target of {target!r} A")
    return (current - target) / target * 100


def main():
    corner = testbench.environment()
    target = design.ptat_target(design.target_current_27c(), corner["temp"])
    text = spice.run(testbench.deck(corner, "trim", control(corner), search=True), corner["dir"], "trim")
    after = [spice.value(text, f"ic_after_{index}") for index in range(len(supplies(corner)))]
    at_corner = after[supplies(corner).index(corner["vdd"])]
    for line in trim.describe(supplies(corner), corner["vdd"]):
        print(line)
    print(f"code = {int(spice.value(text, 'code'))}")
    print(f"ic_target_ma = {target * 1e3:.4f}")
    print(f"ic_before_ma = {spice.value(text, 'ic_before') * 1e3:.4f}")
    print(f"ic_after_ma = {at_corner * 1e3:.4f}")
    print(f"ic_error_pct = {error_pct(after, target):.3f}")
    print(f"ic_deviation_pct = {deviation_pct(at_corner, target):.3f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "trim")
