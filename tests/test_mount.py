import math
import re
from pathlib import Path

import pytest

from ganmatch import design, mount, rf, spice, waves
from ganmatch.size import BOLTZMANN, KELVIN

ROOT = Path(__file__).resolve().parent.parent
WIDE = [0.1e9 + 0.1e9 * k for k in range(200)]
BAND = [2.4e9 + 0.01e9 * k for k in range(11)]


def write_two_port(folder, case, s11, s21, s12, s22, frequencies=BAND):
    """Files as the deck writes them, unit sources behind 50 ohm at each port."""
    def row(frequency, a, b):
        return f"{frequency:.10e} {a.real:.10e} {a.imag:.10e} {frequency:.10e} {b.real:.10e} {b.imag:.10e}"
    forward = [row(f, (1 + s11) / 2, s21 / 2) for f in frequencies]
    reverse = [row(f, s12 / 2, (1 + s22) / 2) for f in frequencies]
    (folder / f"forward_{case}").write_text("\n".join(forward) + "\n")
    (folder / f"reverse_{case}").write_text("\n".join(reverse) + "\n")


def write_noise(folder, case, density):
    (folder / f"noise_{case}").write_text(f"2.45e9 {density:.10e}\n")


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_matched_pad_known_answers(tmp_path, temp_c):
    # a matched 6 dB pad at the corner temperature: S21 -6.02 dB, mu 4, NF 10 log(1 + 3T/290)
    write_two_port(tmp_path, "025", 1e-6 + 0j, 0.5 + 0j, 0.5 + 0j, 1e-6 + 0j)
    kelvin = temp_c + KELVIN
    write_noise(tmp_path, "025", math.sqrt(4 * BOLTZMANN * kelvin * design.SOURCE_OHM * 4))
    figures = mount.band_figures(tmp_path, "025", temp_c)
    assert figures["s21_min_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1 + 3 * kelvin / 290), abs=1e-6)
    assert figures["s11_max_db"] < -100


def test_reflection_reads_as_s11(tmp_path):
    write_two_port(tmp_path, "075", 0.5 + 0j, 4 + 0j, 0.01 + 0j, 0.1 + 0j)
    write_noise(tmp_path, "075", 2e-9)
    figures = mount.band_figures(tmp_path, "075", 27.0)
    assert figures["s11_max_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(12.0412, abs=1e-3)


@pytest.mark.parametrize("pick, name, expected", [(max, "nf_db", ("b", 2.0)), (min, "s21_min_db", ("a", 13.5))])
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(pick, name, expected, order):
    values = {"a": {"nf_db": 1.0, "s21_min_db": 13.5}, "b": {"nf_db": 2.0, "s21_min_db": 15.0}}
    figures = {key: values[key] for key in order}
    value, case = mount.worst(figures, name, pick)
    assert (case, value) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        mount.worst({}, "nf_db", max)


def test_missing_case_fails(tmp_path):
    write_two_port(tmp_path, "025", 0j, 0.5 + 0j, 0.5 + 0j, 0j)
    with pytest.raises(spice.SpiceError):
        mount.band_figures(tmp_path, "025", 27.0)


def test_garbled_noise_fails(tmp_path):
    write_two_port(tmp_path, "025", 0j, 0.5 + 0j, 0.5 + 0j, 0j)
    (tmp_path / "noise_025").write_text("2.45e9 nan-ish\n")
    with pytest.raises(spice.SpiceError):
        mount.band_figures(tmp_path, "025", 27.0)


def ring(times, decay, frequency=0.8e9, start=1e-9, offset=0.0, drift=0.0):
    values = []
    for t in times:
        if t < start:
            values.append(offset)
        else:
            age = t - start
            values.append(offset + drift * age + 1e-3 * math.exp(-decay * age) * math.sin(2 * math.pi * frequency * age))
    return values


TIMES = [k * 5e-12 for k in range(1801)]


def test_ring_ratio_of_a_damped_ring():
    # amplitude falls as exp(-decay t): from the first window to the last, 5.9 ns apart
    decay = 2e8
    ratio = waves.ring_ratio(TIMES, ring(TIMES, decay), mount.FIRST_WINDOW, mount.LAST_WINDOW)
    expected = math.exp(-decay * (mount.LAST_WINDOW[0] - mount.FIRST_WINDOW[0]))
    assert ratio == pytest.approx(expected, rel=0.15)


def test_growing_ring_reads_above_one():
    ratio = waves.ring_ratio(TIMES, ring(TIMES, -1e8), mount.FIRST_WINDOW, mount.LAST_WINDOW)
    assert ratio > 1.5


def test_windows_swapped_give_the_inverse():
    values = ring(TIMES, 2e8, offset=0.7)
    forward = waves.ring_ratio(TIMES, values, mount.FIRST_WINDOW, mount.LAST_WINDOW)
    backward = waves.ring_ratio(TIMES, values, mount.LAST_WINDOW, mount.FIRST_WINDOW)
    assert forward * backward == pytest.approx(1.0)


def test_no_swing_fails():
    with pytest.raises(waves.WaveError):
        waves.ring_ratio(TIMES, [0.3] * len(TIMES), mount.FIRST_WINDOW, mount.LAST_WINDOW)


def test_kick_file_takes_the_larger_ratio(tmp_path):
    tank = ring(TIMES, 2e8)
    base = ring(TIMES, 5e7)
    lines = [f"{t:.10e} {a:.10e} {t:.10e} {b:.10e}" for t, a, b in zip(TIMES, tank, base)]
    (tmp_path / "kick_1").write_text("\n".join(lines) + "\n")
    expected = waves.ring_ratio(TIMES, base, mount.FIRST_WINDOW, mount.LAST_WINDOW)
    assert mount.kick_ratio(tmp_path, "1") == pytest.approx(expected)


def test_missing_kick_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        mount.kick_ratio(tmp_path, "2")


def test_deck_target_is_make_size_current():
    deck = (ROOT / "benches" / "mount.sp").read_text()
    match = re.search(r"^set target = (\S+)$", deck, re.MULTILINE)
    assert match, "the mount deck sets no target"
    assert float(match.group(1)) == pytest.approx(design.target_current_27c(), rel=2e-4)


def test_stability_of_a_pad_and_of_a_reflecting_port(tmp_path):
    write_two_port(tmp_path, "000", 1e-6 + 0j, 0.5 + 0j, 0.5 + 0j, 1e-6 + 0j, WIDE)
    assert mount.stability_figures(tmp_path, "000")["mu_min"] == pytest.approx(4.0, rel=1e-4)
    # an active two-port whose input reflects more than it takes
    write_two_port(tmp_path, "100", 1.2 + 0j, 3 + 0j, 0.2 + 0j, 0.5 + 0j, WIDE)
    assert mount.stability_figures(tmp_path, "100")["mu_min"] < 1


def test_band_case_off_the_band_fails(tmp_path):
    write_two_port(tmp_path, "025", 0.1 + 0j, 3 + 0j, 0.01 + 0j, 0.1 + 0j, [1e9, 1.5e9])
    write_noise(tmp_path, "025", 2e-9)
    with pytest.raises(rf.RfError):
        mount.band_figures(tmp_path, "025", 27.0)


def test_band_case_needs_no_reverse_sweep(tmp_path):
    write_two_port(tmp_path, "075", 0.5 + 0j, 4 + 0j, 0.01 + 0j, 0.1 + 0j)
    (tmp_path / "reverse_075").unlink()
    write_noise(tmp_path, "075", 2e-9)
    assert mount.band_figures(tmp_path, "075", 27.0)["s11_max_db"] == pytest.approx(-6.0206, abs=1e-3)
