import math
import re
from pathlib import Path

import pytest

from ganmatch import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/large_signal.sp"
TONES_DECK = ROOT / "benches/large_signal_tones.sp"

# THERMAL VOLTAGE AT 27 C
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19

# CUBIC STAGE
# v = A x - B x^3 of the pad's voltage x, halved by the 50 ohm source and load.
# With 0.75 B / A = 100 per volt squared the gain falls as 1 - 10 P in milliwatts,
# and IIP3 is -10 dBm.
SLOPE = 20.0
CUBE = 8000 / 3


def control_lines(deck, first, last=r"^\.endc"):
    """The control lines of a deck from its first line given up to the end of its
    control section."""
    text = Path(deck).read_text()
    start = re.search(first, text, re.MULTILINE)
    stop = re.search(last, text, re.MULTILINE)
    if not start or not stop or stop.start() < start.start():
        raise AssertionError(f"{deck} has no lines from {first} to {last}")
    return text[start.start():stop.start()]


def deck_line(deck, name):
    """The element line of a deck that starts with name."""
    match = re.search(rf"^{name}\s.*$", Path(deck).read_text(), re.MULTILINE)
    if not match:
        raise AssertionError(f"{deck} has no element {name}")
    return match.group(0)


def cubic(tmp_path, sources, lines, base_gain=2.0, name="cubic"):
    """The lines run on the cubic stage behind the given sources, which drive
    node source. Q1's base is the pad times -base_gain and its emitter is grounded,
    and RFIN's pair are ideal diodes of 1e-16 A."""
    deck = "\n".join([
        "* cubic stage of 20 dB",
        ".temp 27",
        ".model ideal d is=1e-16 rs=10",
        ".subckt diodevdd_2kv vdd pad vss",
        "diodevdd_2kv pad vdd ideal",
        ".ends",
        ".subckt diodevss_2kv vdd pad vss",
        "diodevss_2kv vss pad ideal",
        ".ends",
        ".subckt probe rfin dvss dvdda",
        f"eb1 b1 0 rfin dvss {-base_gain}",
        "ve1 e1 0 dc 0",
        "xesd_in_p dvdda rfin dvss diodevdd_2kv",
        "xesd_in_n dvdda rfin dvss diodevss_2kv",
        ".ends",
        *sources,
        "rsource source rfin 50",
        "rterm rfin 0 50",
        "vdvss dvss 0 dc 0",
        "vdvdda dvdda 0 dc 1.8",
        # the cube as a product, because ngspice's ^ takes the magnitude of a negative base
        f"bstage drive 0 v = {SLOPE}*v(rfin) - {CUBE:.6f}*v(rfin)*v(rfin)*v(rfin)",
        "rdrive drive board_out 50",
        "rload board_out 0 50",
        "xdut rfin dvss dvdda probe",
        "vdio dio_fwd 0 dc 0",
        "edio dio_rev 0 0 dio_fwd 1",
        "xdio_vdd 0 dio_fwd 0 diodevdd_2kv",
        "xdio_vss 0 dio_rev 0 diodevss_2kv",
        ".control",
        lines,
        ".endc",
        ".end",
        "",
    ])
    return spice.values(spice.run(deck, tmp_path, name, minutes=1))


def one_tone(tmp_path, power, lines=None, base_gain=2.0, name="tone"):
    """The single-tone deck's control lines at one power, with its own power and
    tone sources."""
    sources = [f".param power = {power}", deck_line(DECK, "vpower"), deck_line(DECK, "rpower"),
               deck_line(DECK, "vtone")]
    if lines is None:
        lines = control_lines(DECK, r"^\* ESD CONDUCTION")
    return cubic(tmp_path, sources, lines, base_gain, name)


def milliwatts(dbm):
    return 10 ** (dbm / 10)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return one_tone(tmp_path_factory.mktemp("small"), -40)


@pytest.fixture(scope="module", params=[4, 6])
def top(request, tmp_path_factory):
    return request.param, one_tone(tmp_path_factory.mktemp(f"top{request.param}"), request.param)


def test_small_signal_gain(small):
    # -40 dBm is 1e-4 mW into the stage. Linearize's interpolation reads up to 0.04 dB low.
    assert small["power_dbm"] == -40
    assert small["gain_db"] == pytest.approx(20 * math.log10(SLOPE / 2 * (1 - 1e-3)) - 0.02, abs=0.02)


def test_diode_table(small):
    # an ideal diode of 1e-16 A at every decade from 1 nA to 10 mA; below 1 nA
    # ngspice's gmin of 1e-12 S beside the junction adds to its current
    for decade in range(-9, -1):
        expected = THERMAL_V * math.log(10 ** decade / 1e-16 + 1)
        assert small[f"esd_vss_v_em{-decade}"] == pytest.approx(expected, abs=2e-3)
        assert small[f"esd_vdd_v_em{-decade}"] == pytest.approx(expected, abs=2e-3)


def test_peaks(top):
    # the pad carries half the EMF, and Q1's base twice the pad; the diode to
    # VDDA sits 1.8 V under the pad, the one to VSS reads the pad's negative peak
    power, found = top
    pad = math.sqrt(0.4 * milliwatts(power)) / 2
    assert found["power_dbm"] == power
    assert found["pad_peak_v"] == pytest.approx(pad, rel=2e-3)
    assert found["vbe_forward_v"] == pytest.approx(2 * pad, rel=2e-3)
    assert found["vbe_reverse_v"] == pytest.approx(2 * pad, rel=2e-3)
    assert found["esd_vss_peak_v"] == pytest.approx(pad, rel=2e-3)
    assert found["esd_vdd_peak_v"] == pytest.approx(pad - 1.8, abs=2e-3)


def test_peaks_follow_the_base(tmp_path):
    # with the base at 1.5 times the pad, Q1's peaks are 0.75 times those at twice
    found = one_tone(tmp_path, 4, base_gain=1.5, name="base")
    pad = math.sqrt(0.4 * milliwatts(4)) / 2
    assert found["vbe_reverse_v"] == pytest.approx(1.5 * pad, rel=2e-3)
    assert found["pad_peak_v"] == pytest.approx(pad, rel=2e-3)


def test_a_short_transient_gives_no_figures(tmp_path):
    lines = control_lines(DECK, r"^\* ESD CONDUCTION")
    tran = "tran $&sample $&t_stop $&lead $&step_limit"
    assert tran in lines, "the deck's transient has moved"
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        one_tone(tmp_path, -40, lines=lines.replace(tran, "tran $&sample 22n $&lead $&step_limit"), name="short")
    log = (tmp_path / "short.log").read_text()
    assert "error: the transient at -40 dBm stopped" in log
    assert "gain_db =" not in log


def test_a_run_without_its_power_is_refused(tmp_path):
    sources = [deck_line(DECK, "vpower"), deck_line(DECK, "rpower"), deck_line(DECK, "vtone")]
    with pytest.raises(spice.SpiceError):
        cubic(tmp_path, sources, control_lines(DECK, r"^\* ESD CONDUCTION"), name="no_power")


def test_intercept(tmp_path):
    # each tone 10 mV at the pad: fundamental A x - 2.25 B x^3, product 0.75 B x^3
    sources = [deck_line(TONES_DECK, "vtone_low"), deck_line(TONES_DECK, "vtone_high")]
    found = cubic(tmp_path, sources, control_lines(TONES_DECK, r"^\* TONES"), name="tones")
    tone = 0.01
    fundamental = SLOPE * tone - 2.25 * CUBE * tone ** 3
    product = 0.75 * CUBE * tone ** 3
    assert found["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(fundamental / product), abs=0.1)
    assert found["iip3_gain_db"] == pytest.approx(20 * math.log10(fundamental / 2 / tone) - 0.02, abs=0.02)
    assert found["im3_dbc"] == pytest.approx(20 * math.log10(product / fundamental), abs=0.1)
