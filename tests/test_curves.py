import math
import shutil
from pathlib import Path

import pytest

from ganmatch import curves

SWEEPS = Path(__file__).parent / "cases" / "sweeps"
FREQUENCIES = (1e8, 2.45e9, 1e10)


def write_wrdata(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def make_run(root, samples=20, errors=None, model=False):
    """A signoff run folder with a few rows per file."""
    spec = root / "spec"
    for corner in curves.CORNERS:
        # S11 0.1, S12 0.01, S21 8 and S22 -0.1j, as the sp analysis writes them
        folder = spec / "lna_sp" / corner
        write_wrdata(folder / "s_parameters.txt",
                     [(f, 0.1, 0.0, f, 0.01, 0.0, f, 8.0, 0.0, f, 0.0, -0.1) for f in FREQUENCIES])
    for corner in ("tt", "slow_hot"):
        for ramp in curves.RAMPS:
            seconds = float(ramp)
            times = (0.0, 0.5 * seconds, seconds, seconds + 1e-6, seconds + 5e-6)
            write_wrdata(spec / "startup" / f"{corner}_ramp_{ramp}" / "startup.txt",
                         [(t, 2e-4 * min(1.0, t / seconds)) for t in times])
    errors = errors or [(-1) ** sample * 0.1 * sample for sample in range(1, samples + 1)]
    for sample, error in enumerate(errors, 1):
        log = spec / "testmode" / f"tt_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"err_1v4_pct = {error:.3f}\nerr_1v6_pct = 9.999\n")
    if model:
        for index, corner in enumerate(curves.CORNERS):
            log = spec / "model" / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"code = 16\nnf_transistors_db = {1.0 + index / 10:.4f}\n")
    return root


def test_sweep_read_back_exactly():
    rows = curves.read_sweep(SWEEPS / "ic_temp.csv", curves.TEMPERATURE_COLUMNS)
    assert rows == [(-40.0, 3.9, 3.918), (0.0, 4.6, 4.592), (27.0, 5.045, 5.043), (85.0, 6.05, 6.01)]


def test_sweep_keeps_signs():
    rows = curves.read_sweep(SWEEPS / "power.csv", curves.POWER_COLUMNS)
    assert rows[0] == (-40.0, 18.8, -21.2, -76.4)


def test_every_sweep_of_the_cases_reads():
    sweeps = curves.read_sweeps(SWEEPS)
    assert set(sweeps["rf"]) == set(curves.CORNERS)
    assert sweeps["code"]["tt"][2] == (16.0, 5.037, 5.058)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_sweep(tmp_path / "power.csv", curves.POWER_COLUMNS)


@pytest.mark.parametrize("text, message", [
    ("# c\npin_dbm,gain_db,fund_dbm,im3_dbm\n-40,18.8,abc,-76.4\n", "not a number"),
    ("# c\npin_dbm,gain_db,fund_dbm,im3_dbm\n-40,18.8,-21.2\n", "expected 4 fields"),
    ("# c\npin_dbm,gain_db,fund_dbm,im3_dbm\n-40,18.8,nan,-76.4\n", "non-finite"),
    ("# c\npin_dbm,gain_db,fund_dbm,im3_dbm\n", "no rows"),
    ("# c\npin_dbm,fund_dbm,gain_db,im3_dbm\n-40,18.8,-21.2,-76.4\n", "header"),
    ("pin_dbm,gain_db,fund_dbm,im3_dbm\n-40,18.8,-21.2,-76.4\n", "comment"),
    ("", "comment"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "power.csv"
    path.write_text(text)
    with pytest.raises(curves.CurveError, match=message):
        curves.read_sweep(path, curves.POWER_COLUMNS)


def test_log_value_keeps_sign(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("error_pct = 1.439\nerr_1v4_pct = -1.439\n")
    assert curves.log_value(path, "err_1v4_pct") == -1.439


@pytest.mark.parametrize("text", ["err_1v4_pct = 0.7x\n", "err_1v4_pct =\n", "err_1v4_pct = nan\n", "err_1v6_pct = 0.7\n", ""])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.log_value(path, "err_1v4_pct")


def test_missing_log_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.log_value(tmp_path / "command.log", "err_1v4_pct")


def test_testpin_samples_in_order_with_signs(tmp_path):
    run = make_run(tmp_path, samples=3, errors=[0.5, -1.25, 2.0])
    assert curves.read_testpin(run, 3) == [0.5, -1.25, 2.0]


def test_missing_testpin_sample_fails(tmp_path):
    run = make_run(tmp_path, samples=3, errors=[0.5, -1.25, 2.0])
    shutil.rmtree(run / "spec" / "testmode" / "tt_sample_2")
    with pytest.raises(curves.CurveError, match="tt_sample_2"):
        curves.read_testpin(run, 3)


def test_sigma_of_a_known_list():
    assert curves.sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7))
    assert curves.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))


def test_sigma_of_one_sample_fails():
    with pytest.raises(curves.CurveError):
        curves.sigma([1.0])


@pytest.mark.parametrize("values, expected", [
    ([0.5, -2.0, 1.5], -2.0),
    ([1.5, -2.0, 0.5], -2.0),
    ([2.0, -1.0], 2.0),
    ([-1.0, 2.0], 2.0),
])
def test_worst_sample_either_order(values, expected):
    assert curves.worst(values) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_intercept_from_the_lowest_power_either_order(order):
    # IM3 80 dB under the tone at -40 dBm in puts IIP3 at 0 dBm and OIP3 at 20 dBm;
    # the compressed row alone would give -5 dBm
    rows = [(-40.0, 20.0, -20.0, -100.0), (-10.0, 15.0, 5.0, -5.0)][::order]
    assert curves.intercept(rows) == pytest.approx((0.0, 20.0))


def test_intercept_of_the_cases():
    rows = curves.read_sweep(SWEEPS / "power.csv", curves.POWER_COLUMNS)
    assert curves.intercept(rows) == pytest.approx((-12.4, 6.4))


def test_intercept_with_im3_above_the_tone_fails():
    with pytest.raises(curves.CurveError):
        curves.intercept([(-40.0, 20.0, -20.0, -10.0)])


def test_origin_known_answers():
    # typical and fast supplies pass 1.71 V during the ramp, slow ones only at its end
    assert curves.origin(1e-3, 1.80) == pytest.approx(0.95e-3)
    assert curves.origin(1e-3, 1.89) == pytest.approx(1e-3 * 1.71 / 1.89)
    assert curves.origin(1e-6, 1.71) == pytest.approx(1e-6)


@pytest.mark.parametrize("ramp, vdd", [(0.0, 1.8), (-1e-6, 1.8), (1e-6, 0.0)])
def test_origin_rejects_nonsense(ramp, vdd):
    with pytest.raises(curves.CurveError):
        curves.origin(ramp, vdd)


def test_origin_shift_of_a_known_ramp():
    # 1 us ramp to 1.8 V passes 1.71 V at 0.95 us
    rows = [(0.0, 0.0), (0.5e-6, 1.0), (1.0e-6, 2.0), (2.0e-6, 3.0)]
    shifted = curves.from_origin(rows, 0.95e-6)
    assert [t for t, _ in shifted] == pytest.approx([0.05e-6, 1.05e-6])
    assert [i for _, i in shifted] == [2.0, 3.0]


def test_startup_read_from_t0(tmp_path):
    run = make_run(tmp_path)
    fast = curves.read_startups(run, "tt", 1.8)["1e-06"]
    assert fast[0] == (pytest.approx(0.05e-6), pytest.approx(2e-4))
    assert fast[-1][0] == pytest.approx(5.05e-6)
    # at 1.71 V the ramp's end is t0
    slow = curves.read_startups(run, "slow_hot", 1.71)["0.001"]
    assert slow[0][0] == pytest.approx(0.0, abs=1e-12)
    assert slow[-1][0] == pytest.approx(5e-6)


def test_waveform_ending_before_t0_fails():
    with pytest.raises(curves.CurveError):
        curves.from_origin([(0.0, 0.0), (0.5e-6, 1.0)], 0.95e-6)


def test_garbled_startup_fails(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "startup" / "tt_ramp_1e-05" / "startup.txt"
    path.write_text(path.read_text() + " 2.0e-05 x\n")
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.read_startups(run, "tt", 1.8)


def test_missing_ramp_fails(tmp_path):
    run = make_run(tmp_path)
    shutil.rmtree(run / "spec" / "startup" / "tt_ramp_0.0001")
    with pytest.raises(curves.CurveError, match="tt_ramp_0.0001"):
        curves.read_startups(run, "tt", 1.8)


def test_s_parameters_known_answer(tmp_path):
    found = curves.read_s_parameters(make_run(tmp_path))
    assert curves.decibels(found["slow_hot"], 3) == pytest.approx([20 * math.log10(8)] * 3)
    assert curves.decibels(found["slow_hot"], 1) == pytest.approx([-20.0] * 3)
    assert curves.decibels(found["slow_hot"], 2) == pytest.approx([-40.0] * 3)
    assert found["tt"][0][4] == pytest.approx(-0.1j)


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path)
    shutil.rmtree(run / "spec" / "lna_sp" / "fast_cold")
    with pytest.raises(curves.CurveError, match="fast_cold"):
        curves.read_s_parameters(run)


def test_transistor_nf_is_optional_but_whole(tmp_path):
    assert curves.read_nf_transistors(make_run(tmp_path / "plain")) is None
    run = make_run(tmp_path / "model", model=True)
    assert curves.read_nf_transistors(run)["slow_hot"] == 1.2
    shutil.rmtree(run / "spec" / "model" / "fast_hot")
    with pytest.raises(curves.CurveError, match="fast_hot"):
        curves.read_nf_transistors(run)


def test_project_corners_and_samples():
    supplies = curves.corner_supplies()
    assert supplies["tt"] == 1.8
    assert supplies["slow_hot"] == 1.71
    assert curves.testpin_samples() == 20


@pytest.mark.parametrize("model", [False, True])
def test_every_plot_is_written_and_small(tmp_path, model):
    run = make_run(tmp_path / "run", model=model)
    out = tmp_path / "out"
    assert curves.main([str(run), str(SWEEPS), str(out)]) == 0
    names = ["s_parameters", "nf_frequency", "ic_code", "ic_temperature", "startup", "testpin_mismatch", "compression"]
    for name in names:
        size = (out / f"{name}.png").stat().st_size
        assert 5_000 < size < 80_000, name


def test_missing_sweep_writes_no_plot(tmp_path, capsys):
    sweeps = tmp_path / "sweeps"
    shutil.copytree(SWEEPS, sweeps)
    (sweeps / "rf_slow_cold.csv").unlink()
    out = tmp_path / "out"
    assert curves.main([str(make_run(tmp_path / "run")), str(sweeps), str(out)]) == 1
    assert "rf_slow_cold.csv is missing" in capsys.readouterr().err
    assert not out.exists()


def test_too_few_testpin_samples_fail(tmp_path, capsys):
    run = make_run(tmp_path / "run", samples=19)
    assert curves.main([str(run), str(SWEEPS), str(tmp_path / "out")]) == 1
    assert "tt_sample_20" in capsys.readouterr().err


def test_read_sweep_takes_a_blank_optional_field_as_nan(tmp_path):
    path = tmp_path / "ic_code_tt.csv"
    path.write_text("# made here\ncode,ic_model_ma,ic_transistors_ma\n0,3.5,3.49\n1,3.6,\n")
    rows = curves.read_sweep(path, curves.CODE_COLUMNS, optional=("ic_transistors_ma",))
    assert rows[0] == (0.0, 3.5, 3.49)
    assert math.isnan(rows[1][2])


def test_read_sweep_refuses_a_blank_required_field(tmp_path):
    path = tmp_path / "ic_code_tt.csv"
    path.write_text("# made here\ncode,ic_model_ma,ic_transistors_ma\n0,,3.49\n")
    with pytest.raises(curves.CurveError):
        curves.read_sweep(path, curves.CODE_COLUMNS, optional=("ic_transistors_ma",))
