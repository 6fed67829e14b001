"""lna_sp bench: trim search, then .op, S-parameters and .noise at the corner."""

from pathlib import Path

from ganmatch import design, noise, rf, spice, testbench, trim

BAND = (2.4e9, 2.5e9)
SWEEP = "ac lin 991 0.1e9 10e9"
LOSSLESS_OHM = 1e-3


def two_port_lines(sweep):
    """Forward and reverse sweeps with unit sources behind 50 ohm, for s_parameters."""
    return [sweep, "wrdata forward.txt v(rfin) v(rfout)",
            "alter @vsrc[acmag] = 0", "alter @vload[acmag] = 1", sweep, "wrdata reverse.txt v(rfin) v(rfout)",
            "alter @vsrc[acmag] = 1", "alter @vload[acmag] = 0"]


def spot_noise_lines():
    """Input-referred noise at the band centre, printed as density."""
    return [f"noise v(rfout) vsrc lin 1 {design.FREQUENCY:g} {design.FREQUENCY:g}",
            "let density = inoise_spectrum", "print density"]


def control(corner, target):
    lines = trim.search_lines(target, corner["vddd"])
    lines += trim.corner_lines("$best_code", corner)
    lines += ["op"] + testbench.q1_current_lines(corner["netlist"])
    casc = testbench.core_net(corner["netlist"], "xlna", "casc")
    lines += ["print ic_q1",
              f"let vce_q1 = v({casc}) - v(xdut.e1)",
              f"let vce_q2 = v(xdut.c2) - v({casc})",
              "print vce_q1 vce_q2"]
    lines += two_port_lines(SWEEP) + spot_noise_lines()
    # The coil model's loss is its 2.45 GHz value. Below 1 GHz a real coil has less,
    # so the input reflection is taken again with the shunt coil lossless, a bound.
    lines += [f"alter @r.xdut.xlsh.r1[resistance] = {LOSSLESS_OHM:g}", SWEEP, "wrdata lossless.txt v(rfin)"]
    return lines


def forward_parameters(folder, forward_file):
    """S11 and S21 from a forward sweep alone, with a unit source behind 50 ohm."""
    forward = spice.table(Path(folder) / forward_file, 2, complex_values=True)
    return [(f[0], 2 * f[1] - 1, 2 * f[2]) for f in forward]


def s_parameters(folder, forward_file="forward.txt", reverse_file="reverse.txt"):
    forward = spice.table(Path(folder) / forward_file, 2, complex_values=True)
    reverse = spice.table(Path(folder) / reverse_file, 2, complex_values=True)
    if [row[0] for row in forward] != [row[0] for row in reverse]:
        raise spice.SpiceError("forward and reverse sweeps differ in frequency")
    # unit sources behind 50 ohm: S11 = 2 v(in) - 1, S21 = 2 v(out)
    return [(f[0], 2 * f[1] - 1, 2 * r[1], 2 * f[2], 2 * r[2] - 1) for f, r in zip(forward, reverse)]


def main():
    corner = testbench.environment()
    target = design.target_current_27c()
    text = spice.run(testbench.deck(corner, "lna_sp", control(corner, target)), corner["dir"], "lna_sp")
    rows = s_parameters(corner["dir"])
    lossless = spice.table(Path(corner["dir"]) / "lossless.txt", 1, complex_values=True)
    density = spice.value(text, "density")
    ic = spice.value(text, "ic_q1")
    print(f"code = {int(spice.value(text, 'best'))}")
    print(f"ic_ma = {ic * 1e3:.4f}")
    print(f"ic_target_ma = {design.ptat_target(target, corner['temp']) * 1e3:.4f}")
    print(f"vce_q1_v = {spice.value(text, 'vce_q1'):.3f}")
    print(f"vce_q2_v = {spice.value(text, 'vce_q2'):.3f}")
    print(f"nf_db = {noise.noise_figure_db(density ** 2, design.SOURCE_OHM, corner['temp']):.4f}")
    print(f"s21_min_db = {rf.s21_min_db(rows, *BAND):.4f}")
    print(f"s11_max_db = {rf.s11_max_db(rows, *BAND):.4f}")
    print(f"mu_min = {rf.mu_min(rows):.4f}")
    print(f"mu_gain_band_min = {rf.mu_min_gain_band(rows):.4f}")
    band = rf.gain_band(rows)
    print(f"gain_band_low_ghz = {band[0][0] / 1e9:.2f}")
    print(f"gain_band_high_ghz = {band[-1][0] / 1e9:.2f}")
    print(f"gamma_in_max = {rf.gamma_in_max((row[0], 2 * row[1] - 1) for row in lossless):.4f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "lna_sp")
