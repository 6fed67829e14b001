import math
from pathlib import Path

import pytest

from ganmatch import large_signal
from ganmatch.large_signal import LargeSignalError

# CUBIC STAGE, AS IN THE DECK'S TEST
# The gain falls as 1 - 10 P in milliwatts, from 20 dB.
SMALL_DB = 20.0


def gain_db(power_dbm):
    return SMALL_DB + 20 * math.log10(1 - 10 * 10 ** (power_dbm / 10))


def emf(power_dbm):
    return math.sqrt(0.4 * 10 ** (power_dbm / 10))


# IDEAL DIODES
# Each diode passes 1e-16 A times exp(V / 26 mV): 1 uA at 0.599 V.
THERMAL_V = 0.026
SATURATION_A = 1e-16


def junction_v(current_a):
    return THERMAL_V * math.log(current_a / SATURATION_A)


MICROAMP_V = junction_v(1e-6)


def step_lines(power, reverse_per_emf=1.0, margin_at=None, vdd_margin_at=None):
    """A single-tone run's figures: Q1's reverse peak in proportion to the EMF, and
    the diode to VSS (or to VDDA) reaching its voltage at 1 uA at the EMF margin_at
    (or vdd_margin_at), far below it when None."""
    gain = gain_db(power) if power < -10 else SMALL_DB - 30
    vss_peak = MICROAMP_V - 0.5 if margin_at is None else MICROAMP_V + emf(power) - margin_at
    vdd_peak = MICROAMP_V - 0.5 if vdd_margin_at is None else MICROAMP_V + emf(power) - vdd_margin_at
    figures = {"power_dbm": power, "gain_db": gain, "vbe_forward_v": 0.5 * emf(power),
               "vbe_reverse_v": reverse_per_emf * emf(power), "pad_peak_v": emf(power) / 2,
               "esd_vdd_peak_v": vdd_peak, "esd_vss_peak_v": vss_peak}
    for diode in ("vdd", "vss"):
        for decade in range(-12, -1):
            figures[f"esd_{diode}_v_em{-decade}"] = junction_v(10 ** decade)
    return figures


def write_run(folder, figures, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("Circuit: stand-in\n" + extra + "\n".join(lines) + "\n")


def write_corner(root, corner, powers=large_signal.POWERS_DBM, **kwargs):
    for power in powers:
        write_run(root / corner / "steps" / "spec" / "large_signal" / f"{corner}_power_{float(power)}",
                  step_lines(power, **kwargs))
    write_run(root / corner / "tones" / "spec" / "large_signal_tones" / corner,
              {"iip3_gain_db": 19.9, "im3_dbc": -40.0, "iip3_dbm": -10.0})


@pytest.fixture
def corners(tmp_path):
    for corner in large_signal.CORNERS:
        write_corner(tmp_path, corner)
    return tmp_path


# COMPRESSION

@pytest.mark.parametrize("powers, gains, expected", [
    # 0.2 and 1.6 dB down, 1 dB apart: four sevenths of the way
    ([-40, -30, -22, -21, -19], [20.0, 20.0, 19.8, 18.4, 17.0], -22 + 4 / 7),
    # 0.9 and 1.3 dB down, then 2 dB apart: a quarter of the way
    ([-40, -30, -21, -20, -18], [20.0, 19.95, 19.5, 19.1, 18.7], -20 + 2 * 0.25),
    # gain expansion before the drop
    ([-40, -30, -28, -26], [20.0, 20.3, 19.5, 18.0], -28 + 2 / 3),
])
def test_compression_is_interpolated(powers, gains, expected):
    ip1db, op1db = large_signal.compression(powers, gains)
    assert ip1db == pytest.approx(expected, abs=1e-9)
    assert op1db == pytest.approx(expected + gains[0] - 1, abs=1e-9)


def test_no_compression_is_an_error():
    with pytest.raises(LargeSignalError, match="within 1 dB"):
        large_signal.compression([-40, -30, -20, 6], [20.0, 20.0, 19.5, 19.2])


def test_compression_of_the_cubic_stage(corners):
    found = large_signal.corner_figures(corners, "tt")
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) / 10)
    assert found["gain_db"] == pytest.approx(gain_db(-40))
    assert found["gain_power_dbm"] == -40
    # the 1 dB grid leaves the interpolation within 0.02 dB of the law
    assert found["ip1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert found["op1db_dbm"] == pytest.approx(found["ip1db_dbm"] + found["gain_db"] - 1)
    assert found["iip3_dbm"] == -10.0


# RATING

def test_rating_by_the_base(tmp_path):
    # Q1's reverse peak is the EMF, so BVEBO is met at 1 V of EMF, +3.98 dBm
    for corner in large_signal.CORNERS:
        write_corner(tmp_path, corner, margin_at=1.2)
    found = large_signal.corner_figures(tmp_path, "tt")
    assert found["rating_vbe_dbm"] == pytest.approx(10 * math.log10(1 / 0.4), abs=1e-9)
    assert found["rating_esd_dbm"] == pytest.approx(10 * math.log10(1.2 ** 2 / 0.4), abs=1e-9)
    assert found["rating_dbm"] == found["rating_vbe_dbm"]
    assert found["rating_limit"] == 1


def test_rating_by_the_diode(tmp_path):
    # the diodes' margin crosses first, at 0.8 V of EMF
    for corner in large_signal.CORNERS:
        write_corner(tmp_path, corner, margin_at=0.8)
    found = large_signal.corner_figures(tmp_path, "slow_hot")
    assert found["rating_dbm"] == pytest.approx(10 * math.log10(0.8 ** 2 / 0.4), abs=1e-9)
    assert found["rating_limit"] == 2


def test_rating_by_the_diode_to_vdda(tmp_path):
    # the diode to VDDA crosses at 0.9 V of EMF, before the one to VSS at 1.2 V
    for corner in large_signal.CORNERS:
        write_corner(tmp_path, corner, margin_at=1.2, vdd_margin_at=0.9)
    found = large_signal.corner_figures(tmp_path, "tt")
    assert found["rating_esd_dbm"] == pytest.approx(10 * math.log10(0.9 ** 2 / 0.4), abs=1e-9)
    assert found["rating_limit"] == 2


def test_diode_current_at_its_peak():
    table = [junction_v(10 ** decade) for decade in range(-12, -1)]
    for current in (3e-12, 1e-9, 2.5e-6, 7e-3):
        assert large_signal.diode_current(table, junction_v(current)) == pytest.approx(current, rel=1e-9)
    # below and above the table, from its end pairs
    assert large_signal.diode_current(table, junction_v(1e-13)) == pytest.approx(1e-13, rel=1e-9)
    assert large_signal.diode_current(table, junction_v(1e-1)) == pytest.approx(1e-1, rel=1e-9)


def test_the_larger_diode_sets_the_margin_and_current():
    step = step_lines(0)
    step["esd_vss_peak_v"], step["esd_vdd_peak_v"] = MICROAMP_V - 0.1, MICROAMP_V + 0.02
    margin, current = large_signal.diodes(step)
    assert margin == pytest.approx(0.02)
    assert current == pytest.approx(1e-6 * math.exp(0.02 / THERMAL_V))
    step["esd_vss_peak_v"], step["esd_vdd_peak_v"] = step["esd_vdd_peak_v"], step["esd_vss_peak_v"]
    assert large_signal.diodes(step) == pytest.approx((margin, current))


def test_a_garbled_diode_table_is_refused():
    step = step_lines(0)
    step["esd_vss_v_em7"] = step["esd_vss_v_em8"]
    with pytest.raises(LargeSignalError, match="does not rise"):
        large_signal.diodes(step)


def test_rating_by_neither(tmp_path):
    for corner in large_signal.CORNERS:
        write_corner(tmp_path, corner, reverse_per_emf=0.2)
    found = large_signal.corner_figures(tmp_path, "fast_cold")
    assert "rating_vbe_dbm" not in found and "rating_esd_dbm" not in found
    assert found["rating_dbm"] == 6 and found["rating_limit"] == 0


def test_a_limit_reached_at_the_lowest_power_is_an_error():
    with pytest.raises(LargeSignalError, match="already at -40"):
        large_signal.crossing([-40, -30], [1.2, 1.5], 1.0)


def test_crossing_is_interpolated_on_the_emf():
    # 0.5 and 1.5 at EMFs of 1 and 2 V: the limit 1.0 lies at 1.5 V
    powers = [10 * math.log10(1 / 0.4), 10 * math.log10(4 / 0.4)]
    assert large_signal.crossing(powers, [0.5, 1.5], 1.0) == pytest.approx(10 * math.log10(2.25 / 0.4))
    assert large_signal.crossing(powers, [0.5, 0.9], 1.0) is None


def test_top_of_the_sweep(corners):
    found = large_signal.corner_figures(corners, "tt")
    for top in (4, 6):
        assert found[f"vbe_reverse_{top}dbm_v"] == pytest.approx(emf(top))
        assert found[f"pad_peak_{top}dbm_v"] == pytest.approx(emf(top) / 2)
        assert found[f"gain_{top}dbm_db"] == SMALL_DB - 30
        assert found[f"esd_current_{top}dbm_a"] == pytest.approx(1e-6 * math.exp(-0.5 / THERMAL_V))


# GARBLED OR MISSING RUNS

def test_a_missing_power_is_refused(tmp_path):
    write_corner(tmp_path, "tt", powers=[power for power in large_signal.POWERS_DBM if power != -20])
    with pytest.raises(LargeSignalError, match="not"):
        large_signal.corner_figures(tmp_path, "tt")


def test_a_stray_power_is_refused(tmp_path):
    write_corner(tmp_path, "tt", powers=[*large_signal.POWERS_DBM, 8])
    with pytest.raises(LargeSignalError, match="not"):
        large_signal.corner_figures(tmp_path, "tt")


def test_an_error_line_is_refused(corners):
    run = corners / "tt" / "steps" / "spec" / "large_signal" / "tt_power_0.0"
    write_run(run, step_lines(0), extra="error: the transient at 0 dBm stopped at 2e-08 s\n")
    with pytest.raises(LargeSignalError, match="transient at 0 dBm stopped"):
        large_signal.corner_figures(corners, "tt")


def test_a_missing_figure_is_refused(corners):
    run = corners / "tt" / "steps" / "spec" / "large_signal" / "tt_power_2.0"
    figures = step_lines(2)
    del figures["vbe_reverse_v"]
    write_run(run, figures)
    with pytest.raises(LargeSignalError, match="holds no vbe_reverse_v"):
        large_signal.corner_figures(corners, "tt")


def test_a_nan_figure_is_refused(corners):
    run = corners / "tt" / "steps" / "spec" / "large_signal" / "tt_power_2.0"
    write_run(run, {**step_lines(2), "gain_db": "nan"})
    with pytest.raises(LargeSignalError, match="gain_db is nan"):
        large_signal.corner_figures(corners, "tt")


def test_missing_tones_are_refused(corners):
    (corners / "slow_hot" / "tones" / "spec" / "large_signal_tones" / "slow_hot" / "run.log").unlink()
    with pytest.raises(LargeSignalError, match="missing"):
        large_signal.corner_figures(corners, "slow_hot")


# COMMAND LINE

def test_the_powers_and_corners(capsys):
    assert large_signal.main(["powers"]) == 0
    powers = [int(word) for word in capsys.readouterr().out.strip().split(",")]
    assert powers[0] == -40 and powers[-1] == 6 and 4 in powers
    assert all(later > earlier for earlier, later in zip(powers, powers[1:]))
    assert large_signal.main(["corners"]) == 0
    assert capsys.readouterr().out.split() == list(large_signal.CORNERS)


def test_every_corner_is_printed(corners, capsys):
    assert large_signal.main([str(corners)]) == 0
    out = capsys.readouterr().out
    for corner in large_signal.CORNERS:
        assert f"{corner} ip1db_dbm = " in out


def test_a_missing_corner_fails(corners, capsys):
    for path in sorted((corners / "fast_cold").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    assert large_signal.main([str(corners)]) == 1
    assert "fast_cold" in capsys.readouterr().err


def test_a_missing_folder_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        large_signal.main([str(tmp_path / "nowhere")])
    assert stop.value.code == 2
