import re
from pathlib import Path

import pytest

from ganmatch import spice
from mount_stand_ins import COUPLINGS_AND_BANK, WIRES, wire_lists

ROOT = Path(__file__).resolve().parent.parent

# A matched pad of power loss 4 at temperature T has F = 1 + 3 T / 290.
PAD = {-40: 5.33, 27: 6.13, 85: 6.73}


def noise_lines(deck, first=r"^noise v\(rfout\) vp1 .*$", last=r"^\* STABILITY"):
    """The control lines of a deck from its noise analysis (or another first line) up
    to its stability sweep (or another last line)."""
    text = (ROOT / deck).read_text()
    start = re.search(first, text, re.MULTILINE)
    stop = re.search(last, text, re.MULTILINE)
    if not start or not stop or stop.start() < start.start():
        raise AssertionError(f"{deck} has no noise analysis before its stability sweep")
    return text[start.start():stop.start()]


# the mount's bonds, which its band cases alter, stand here on their own loops
BONDS = [f"lb_{name} bond_{name} link_{name} 0.5n\nrb_{name} link_{name} 0 1" for name in WIRES] + COUPLINGS_AND_BANK


def mount_lines():
    return wire_lists() + noise_lines("benches/mount.sp", r"^\* BAND CASES", r"^\* PAD IMPEDANCE")


def pad(tmp_path, temp_c, lines, extra=()):
    """The lines run on a 50 ohm pad of power loss 4 between two port sources."""
    deck = "\n".join([
        "* matched pad of 6.02 dB",
        f".temp {temp_c}",
        *extra,
        "r1 rfin mid 16.666667",
        "r2 mid 0 66.666667",
        "r3 mid rfout 16.666667",
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        f"set corner_temp = {temp_c}",
        lines,
        ".endc",
        ".end",
        "",
    ])
    return spice.values(spice.run(deck, tmp_path, "pad", minutes=1))


@pytest.mark.parametrize("temp_c, expected", PAD.items())
def test_lna_sp_reads_the_pad_at_each_temperature(tmp_path, temp_c, expected):
    found = pad(tmp_path, temp_c, noise_lines("benches/lna_sp.sp"))
    assert found["nf_db"] == pytest.approx(expected, abs=0.005)
    assert found["nf_sp_db"] == pytest.approx(expected, abs=0.005)
    # a pad's noise match is its power match
    assert found["nfmin_db"] == pytest.approx(expected, abs=0.005)
    assert found["gamma_opt_mag"] == pytest.approx(0, abs=1e-3)
    assert found["s21_min_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_the_pad_is_no_amplifier(tmp_path):
    # the sign of the noise excess: a lossy pad reads above 0 dB at any temperature
    found = pad(tmp_path, -40, noise_lines("benches/lna_sp.sp"))
    assert found["nf_db"] > 5 and found["nf_excess_db"] == pytest.approx(0, abs=0.005)


def test_a_deck_without_its_noise_analysis_is_refused(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text((ROOT / "benches/lna_sp.sp").read_text().replace("noise v(rfout) vp1", "noise v(rfout) vsrc"))
    with pytest.raises(AssertionError, match="no noise analysis"):
        noise_lines(garbled)


def test_rn_is_referred_to_290_kelvin(tmp_path):
    # a pad's noise resistance grows with its own temperature once referred to 290 K
    cold = pad(tmp_path, -40, noise_lines("benches/lna_sp.sp"))["rn_ohm"]
    hot = pad(tmp_path, 85, noise_lines("benches/lna_sp.sp"))["rn_ohm"]
    assert hot / cold == pytest.approx(358.15 / 233.15, rel=1e-3)


@pytest.mark.parametrize("temp_c, expected", PAD.items())
def test_mount_reads_the_pad_at_each_temperature(tmp_path, temp_c, expected):
    found = pad(tmp_path, temp_c, mount_lines(), BONDS)
    cases = [f"reference_{bond}_bank{scale}" for bond in (25, 75) for scale in (1, 2)]
    cases += [f"short_{bond}_bank1" for bond in (25, 75)]
    for case in cases:
        assert found[f"nf_db_{case}"] == pytest.approx(expected, abs=0.005)
        assert found[f"nf_sp_db_{case}"] == pytest.approx(expected, abs=0.005)
        assert found[f"nfmin_db_{case}"] == pytest.approx(expected, abs=0.005)
    for prefix in ("", "short_"):
        assert found[f"{prefix}nf_db"] == pytest.approx(expected, abs=0.005)
        assert found[f"{prefix}s21_min_db"] == pytest.approx(-6.0206, abs=1e-3)
