"""line bench: the bias current's sensitivity to VDDA over 1.71 to 1.89 V."""

from ganmatch import design, spice, testbench, trim
from ganmatch.startup import qref_devices

LOW, HIGH = 1.71, 1.89


def sensitivity_pct_per_v(low_current, high_current, low_v=LOW, high_v=HIGH):
    """Change of current over the supply range, per volt, against the mean current."""
    mean = (low_current + high_current) / 2
    if mean <= 0 or high_v <= low_v:
        raise ValueError("currents must be positive and the supply range must rise")
    return (high_current - low_current) / mean / (high_v - low_v) * 100


def main():
    corner = testbench.environment()
    probes = [f"@{device}[ic]" for device in qref_devices(corner["netlist"])]
    current = " + ".join(probes)
    control = trim.corner_lines(str(design.CODE_RESET), corner)
    control += [
        f"save {' '.join(probes)}",
        f"alter @vvdda[dc] = {LOW}", "op", f"let low = {current}", "print low",
        f"alter @vvdda[dc] = {HIGH}", "op", f"let high = {current}", "print high",
    ]
    text = spice.run(testbench.deck(corner, "line", control), corner["dir"], "line")
    low, high = spice.value(text, "low"), spice.value(text, "high")
    print(f"iref_low_ua = {low * 1e6:.3f}")
    print(f"iref_high_ua = {high * 1e6:.3f}")
    print(f"line_pct_per_v = {sensitivity_pct_per_v(low, high):.3f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "line")
