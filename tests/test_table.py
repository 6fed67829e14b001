import subprocess
import sys

import pytest

from ganmatch import table

LIMITS = """
[[spec]]
name = "nf"
figure = "lna_sp.nf_db"
max = 3.3
unit = "dB"
about = "Noise figure"

[[spec]]
name = "s21"
figure = "lna_sp.s21_min_db"
min = 13
unit = "dB"
about = "S21"

[[spec]]
name = "s11"
figure = "lna_sp.s11_max_db"
max = -8
unit = "dB"
about = "S11"

[[spec]]
name = "stability"
figure = "lna_sp.mu_min"
min = 1
about = "Stability"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 2
unit = "us"
about = "Start-up"

[[spec]]
name = "idd"
figure = "whole.idd_ma"
max = 10
unit = "mA"
corners = ["tt"]
about = "Supply current"

[[spec]]
name = "testpin_mismatch"
figure = "testmode.error_pct"
max = 3
unit = "%"
samples = 3
about = "Test pin with mismatch"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Setup slack"
"""

OWN = """
[[spec]]
name = "testpin_sigma"
figure = "testmode.err_1v4_pct"
max = 0.75
unit = "%"
samples = 3
statistic = "sigma"
about = "Test pin sigma"
"""

RF_VALUES = {
    "nf": (1.126, 0.995, 1.58, 1.207, 0.798),
    "s21": (18.81, 17.65, 17.23, 18.61, 18.70),
    "s11": (-13.5, -12.1, -11.5, -12.5, -12.2),
    "stability": (1.0001, 1.2, 1.3, 1.4, 1.5),
}
UNITS = {"nf": "dB", "s21": "dB", "s11": "dB", "stability": ""}


def values_csv(extra=()):
    lines = ["row,where,value,unit,netlist"]
    for row, values in RF_VALUES.items():
        lines += [f"{row},{corner},{value},{UNITS[row]},schematic" for corner, value in zip(table.CORNERS, values)]
    for corner, settle in zip(table.CORNERS, (0.9, 0.8, 1.1, 0.7, 0.6)):
        lines += [f"startup,{corner} ramp=1e-06,{settle},us,schematic",
                  f"startup,{corner} ramp=0.001,{settle + 0.2 if corner == 'tt' else 0.0},us,schematic"]
    lines += ["testpin_mismatch,tt sample 1,0.4,%,schematic", "testpin_mismatch,tt sample 2,1.44,%,schematic",
              "testpin_mismatch,tt sample 3,0.9,%,schematic",
              'testpin_sigma,"tt, sigma of 3 samples",0.68,%,schematic',
              "flow_setup,tt,0.52,ns,schematic"]
    return "\n".join([*lines, *extra]) + "\n"


NOISE = {"nf_sp_db": (1.40, 1.26, 2.00, 1.49, 0.99), "nfmin_db": (1.18, 1.02, 1.71, 1.30, 0.80),
         "nf_excess_db": (0.22, 0.24, 0.29, 0.19, 0.19), "gamma_opt_mag": (0.34, 0.36, 0.38, 0.31, 0.30),
         "gamma_opt_deg": (-43.8, -40.1, -38.2, -45.0, -47.3), "rn_ohm": (12.1, 11.0, 15.2, 12.9, 10.4)}


def noise_log(index):
    return "".join(f"{name} = {values[index]}\n" for name, values in NOISE.items())


@pytest.fixture
def files(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(OWN)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values_csv())
    for index, corner in enumerate(table.CORNERS):
        folder = spec / "lna_sp" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("code = 16\n" + noise_log(index))
    return tmp_path


def specs(files):
    return {spec.name: spec for spec in table.read_specs(files / "limits.toml", files / "own.toml")}


def generate(files, *options):
    out = files / "out.rst"
    status = table.main([str(files / "run"), str(out), "--view", "extracted", "--run-name", "test run",
                         "--limits", str(files / "limits.toml"), "--config", str(files / "own.toml"), *options])
    return status, out.read_text() if status == 0 else ""


def table_rows(text):
    """Cells of every list-table row, keyed by the row name in double backquotes."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            name = line.rsplit("``", 2)[-2] if line.endswith("``)") else line[7:]
            rows[name] = current
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return rows


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


# WORST

def test_worst_of_a_max_row_in_both_orders(files):
    nf = specs(files)["nf"]
    low, high = table.Value("tt", "", 1.126, "dB"), table.Value("slow_hot", "", 1.58, "dB")
    assert table.worst(nf, [low, high]) == high
    assert table.worst(nf, [high, low]) == high


def test_worst_of_a_min_row_in_both_orders(files):
    s21 = specs(files)["s21"]
    low, high = table.Value("slow_hot", "", 17.23, "dB"), table.Value("tt", "", 18.81, "dB")
    assert table.worst(s21, [low, high]) == low
    assert table.worst(s21, [high, low]) == low


def test_worst_of_a_negative_max_row(files):
    s11 = specs(files)["s11"]
    low, high = table.Value("tt", "", -13.5, "dB"), table.Value("slow_hot", "", -11.5, "dB")
    assert table.worst(s11, [high, low]) == high
    assert table.worst(s11, [low, high]) == high


def test_startup_worst_over_ramps_at_each_corner(files):
    startup = specs(files)["startup"]
    values = table.read_values(files / "run" / "spec" / "values.csv")["startup"]
    at_corner = table.corner_worst(startup, values)
    assert at_corner["tt"].value == pytest.approx(1.1)
    assert at_corner["tt"].detail == "ramp=0.001"
    assert at_corner["slow_hot"].value == pytest.approx(1.1)
    assert at_corner["fast_cold"].value == pytest.approx(0.6)
    assert table.corner_worst(startup, values[::-1])["tt"].detail == "ramp=0.001"


# MARGIN

def test_margin_in_percent_of_the_limit(files):
    rows = specs(files)
    assert table.margin(rows["nf"], 1.58) == (pytest.approx(52.12, abs=0.01), True)
    assert table.margin_text(rows["nf"], 1.58) == "52%"
    assert table.margin(rows["s21"], 17.23) == (pytest.approx(32.54, abs=0.01), True)
    assert table.margin_text(rows["s21"], 17.23) == "33%"
    assert table.margin(rows["s11"], -11.5)[0] == pytest.approx(43.75)


def test_margin_negative_where_missed(files):
    rows = specs(files)
    assert table.margin(rows["nf"], 3.5)[0] == pytest.approx(-6.06, abs=0.01)
    assert table.margin(rows["s21"], 12.0)[0] == pytest.approx(-7.69, abs=0.01)
    assert table.margin(rows["s11"], -7.0)[0] == pytest.approx(-12.5)
    assert table.margin_text(rows["nf"], 3.5) == "-6.1%"


def test_margin_in_the_unit_where_the_limit_is_zero(files):
    setup = specs(files)["flow_setup"]
    assert table.margin(setup, 0.52) == (pytest.approx(0.52), False)
    assert table.margin_text(setup, -0.25) == "-0.25 ns"


# TABLES

def test_rf_table_cells(files):
    status, text = generate(files)
    assert status == 0
    nf = table_rows(text)["nf"]
    assert nf[1:4] == ["≤ 3.3", "dB", "not run / 1.126"]
    assert nf[-2:] == ["1.58 (slow_hot)", "52%"]
    s21 = table_rows(text)["s21"]
    assert s21[-2:] == ["17.23 (slow_hot)", "33%"]
    assert table_rows(text)["stability"][3] == "not run / 1.0001"  # not "1.000", which reads as the limit


def test_schematic_columns(files):
    for corner, nf in (("tt", 1.17), ("slow_hot", 1.64)):
        write_log(files / "schem" / corner / "spec" / "lna_sp" / corner,
                  f"code = 16\nnf_db = {nf}\ns21_min_db = 18.8\ns11_max_db = -13.1\nmu_min = 1.01\n")
    status, text = generate(files, "--schematic", str(files / "schem"))
    assert status == 0
    nf = table_rows(text)["nf"]
    assert nf[3] == "1.17 / 1.126"
    assert nf[4] == "not run / 0.995"
    assert nf[5] == "1.64 / 1.58"


def test_other_table_cells(files):
    status, text = generate(files)
    assert status == 0
    rows = table_rows(text)
    assert rows["startup"][3:8] == ["1.1", "0.8", "1.1", "0.7", "0.6"]
    assert rows["startup"][-1] == "extracted"
    assert rows["testpin_mismatch"][3] == "1.44"
    assert rows["testpin_mismatch"][8] == "1.44 (tt, sample 2)"
    assert rows["testpin_mismatch"][4] == "\u2014"
    assert list(rows).index("testpin_sigma") == list(rows).index("testpin_mismatch") + 1
    assert rows["flow_setup"][-2:] == ["0.52 ns", "routed"]
    assert "schematic" not in [cell for row in rows.values() for cell in row]


def test_slack_names_the_flow_library(files):
    write_log(files / "run" / "spec" / "flow" / "tt",
              "setup_slack_ns = 0.5200\nsetup_slack_slow_ns = 0.5200\nsetup_slack_fast_ns = 1.3100\n")
    status, text = generate(files)
    assert status == 0
    assert table_rows(text)["flow_setup"][8] == "0.52 (slow)"


def test_slack_without_a_flow_log_names_both_libraries(files):
    status, text = generate(files)
    assert status == 0
    assert table_rows(text)["flow_setup"][8] == "0.52 (slow and fast)"


def test_slack_not_in_the_flow_log_fails(files, capsys):
    write_log(files / "run" / "spec" / "flow" / "tt", "setup_slack_slow_ns = 0.9\nsetup_slack_fast_ns = 1.3\n")
    status, _ = generate(files)
    assert status == 1
    assert "no library in the flow log" in capsys.readouterr().err


def test_a_row_without_values_reads_not_run(files):
    status, text = generate(files)
    assert status == 0
    idd = table_rows(text)["idd"]
    assert idd[3] == "not run"
    assert idd[4:8] == ["\u2014"] * 4
    assert idd[8:10] == ["not run", "not run"]


def test_notes_name_the_run_and_view(files):
    status, text = generate(files)
    assert text.startswith(".. Generated by python3 -m ganmatch.table from the test run")
    assert "Values from the test run, extracted view." in text


# BAD INPUT

def test_garbled_value_fails(files, capsys):
    (files / "run" / "spec" / "values.csv").write_text(values_csv(["idd,tt,5.5x,mA,schematic"]))
    status, _ = generate(files)
    assert status == 1
    assert "idd at tt: not a number: '5.5x'" in capsys.readouterr().err


def test_unit_disagreeing_with_the_limits_fails(files, capsys):
    (files / "run" / "spec" / "values.csv").write_text(values_csv(["idd,tt,5.5,A,schematic"]))
    status, _ = generate(files)
    assert status == 1
    assert "unit 'A'" in capsys.readouterr().err


def test_garbled_schematic_log_fails(files, capsys):
    write_log(files / "schem" / "tt" / "spec" / "lna_sp" / "tt", "nf_db = nan\n")
    status, _ = generate(files, "--schematic", str(files / "schem"))
    assert status == 1
    assert "nf_db is nan" in capsys.readouterr().err


def test_empty_schematic_folder_fails(files, capsys):
    (files / "schem").mkdir()
    status, _ = generate(files, "--schematic", str(files / "schem"))
    assert status == 1
    assert "holds no lna_sp log" in capsys.readouterr().err


def test_missing_values_fail_the_command(files):
    (files / "run" / "spec" / "values.csv").unlink()
    result = subprocess.run([sys.executable, "-m", "ganmatch.table", str(files / "run"), str(files / "out.rst"),
                             "--view", "extracted", "--run-name", "test run", "--limits", str(files / "limits.toml"),
                             "--config", str(files / "own.toml")], capture_output=True, text=True, cwd=table.ROOT)
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
    assert not (files / "out.rst").exists()


def test_noise_match_from_the_deck_logs(files):
    status, text = generate(files)
    assert status == 0
    rows = table_rows(text)
    assert rows["nfmin_db"][1:] == ["dB", "1.18", "1.02", "1.71", "1.3", "0.8"]
    assert rows["gamma_opt_deg"][2] == "-43.8"
    assert rows["nf_excess_db"][4] == "0.29"


def test_noise_match_without_a_figure_fails(files, capsys):
    (files / "run" / "spec" / "lna_sp" / "slow_hot" / "run.log").write_text("nf_sp_db = 2.0\n")
    status, _ = generate(files)
    assert status == 1
    assert "holds no 'nfmin_db = number'" in capsys.readouterr().err


def test_noise_match_without_lna_sp_fails(files, capsys):
    import shutil
    shutil.rmtree(files / "run" / "spec" / "lna_sp")
    status, _ = generate(files)
    assert status == 1
    assert "holds no lna_sp log" in capsys.readouterr().err
