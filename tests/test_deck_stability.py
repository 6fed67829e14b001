import re
from pathlib import Path

import pytest

from ganmatch import rf, spice
from mount_stand_ins import COUPLINGS_AND_BANK, WIRES, wire_lists

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/mount_stability.sp"
Z0 = 50.0
FREQUENCIES = [0.1e9 + index * (19.9e9 / 199) for index in range(200)]
GM = 0.1
FEEDBACK = 500.0


def bond_lines(deck=DECK):
    """The deck's control lines from its bond cases to its end."""
    text = (ROOT / deck).read_text()
    start = re.search(r"^\* BOND CASES", text, re.MULTILINE)
    stop = re.search(r"^\.endc", text, re.MULTILINE)
    if not start or not stop or not re.search(r"^\s*sp lin 200 0\.1e9 20e9\s*$", text, re.MULTILINE):
        raise AssertionError(f"{deck} has no stability sweep from 0.1 to 20 GHz")
    return wire_lists() + text[start.start():stop.start()]


# A feedback amplifier between the RF bonds, and the mount's other bonds, links,
# couplings and bank on loops of their own, open so that they load nothing.
STAND_INS = [
    "vp1 board_in 0 dc 0 ac 1 portnum 1 z0 50",
    "lb_in board_in rfin 0.5n",
    "r_in rfin 0 50",
    f"g_amp rfout 0 rfin 0 {GM}",
    "r_out rfout 0 50",
    f"r_feedback rfin rfout {FEEDBACK}",
    "lb_out rfout board_out 0.5n",
    "vp2 board_out 0 dc 0 ac 0 portnum 2 z0 50",
    *[f"lb_{name} bond_{name} link_{name} 0.5n\nrb_{name} link_{name} 0 1e9\nrg_{name} bond_{name} 0 1"
      for name in WIRES if name not in ("in", "out")],
    *COUPLINGS_AND_BANK,
]


def run(tmp_path, lines):
    deck = "\n".join(["* feedback amplifier on two bonds", *STAND_INS, ".control", lines, ".endc", ".end", ""])
    return spice.values(spice.run(deck, tmp_path, "amplifier", minutes=1))


def expected(bond):
    """mu at every frequency of the amplifier with bond henries in series at each port."""
    found = []
    for frequency in FREQUENCIES:
        y11 = 1 / Z0 + 1 / FEEDBACK
        y12 = -1 / FEEDBACK
        y21 = -1 / FEEDBACK + GM
        y22 = 1 / Z0 + 1 / FEEDBACK
        det = y11 * y22 - y12 * y21
        z11, z12, z21, z22 = y22 / det, -y12 / det, -y21 / det, y11 / det
        series = 2j * 3.141592653589793 * frequency * bond
        z11 += series
        z22 += series
        denominator = (z11 + Z0) * (z22 + Z0) - z12 * z21
        s11 = ((z11 - Z0) * (z22 + Z0) - z12 * z21) / denominator
        s12 = 2 * Z0 * z12 / denominator
        s21 = 2 * Z0 * z21 / denominator
        s22 = ((z11 + Z0) * (z22 - Z0) - z12 * z21) / denominator
        found.append((rf.mu(s11, s12, s21, s22), abs(s21) > 1))
    return found


def test_mu_and_the_worst_of_each_mount(tmp_path):
    found = run(tmp_path, bond_lines())
    reference = {bond: expected(bond) for bond in (1e-15, 1e-9)}
    short = {bond: expected(bond) for bond in (0.25e-9, 0.5e-9, 1e-9)}
    for bond, tag in ((1e-15, "reference_0"), (1e-9, "reference_100")):
        for scale in (1, 2):
            assert found[f"mu_min_{tag}_bank{scale}"] == pytest.approx(min(mu for mu, _ in reference[bond]), abs=2e-4)
    # the cases differ, so a worst taken from the wrong case shows
    case_worsts = sorted(min(mu for mu, _ in values) for values in short.values())
    assert case_worsts[-1] - case_worsts[0] > 0.01
    assert found["mu_min"] == pytest.approx(min(min(mu for mu, _ in v) for v in reference.values()), abs=2e-4)
    assert found["mu_short_min"] == pytest.approx(case_worsts[0], abs=2e-4)
    gain_band = min(mu for values in short.values() for mu, gain in values if gain)
    assert found["mu_short_gain_band_min"] == pytest.approx(gain_band, abs=2e-4)


def test_an_amplifier_with_a_swapped_feedback_sign_reads_differently(tmp_path):
    # mu of a matched passive pad is 4; the deck must not read the amplifier as that
    found = run(tmp_path, bond_lines())
    assert found["mu_min"] != pytest.approx(4.0, abs=0.5)
    assert found["mu_short_gain_band_min"] >= found["mu_short_min"]


def test_a_deck_without_its_sweep_is_refused(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text((ROOT / DECK).read_text().replace("sp lin 200 0.1e9 20e9", "sp lin 20 0.1e9 2e9"))
    with pytest.raises(AssertionError, match="no stability sweep"):
        bond_lines(garbled)
