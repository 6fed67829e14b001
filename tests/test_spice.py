import pytest

from ganmatch import spice, trim_bench


def test_values_reads_name_number_lines():
    text = "Circuit: x\nic_q1 = 4.9e-03\nbest = 1.600000e+01\nnoise: 3 = 4\n"
    assert spice.values(text) == {"ic_q1": 4.9e-3, "best": 16.0}


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError):
        spice.value("best = 3\n", "ic_q1")


def test_nan_value_fails():
    with pytest.raises(spice.SpiceError):
        spice.value("ic_q1 = nan\n", "ic_q1")


def test_complex_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 1e9 0.5 -0.25 1e9 2 0\n 2e9 0.1 0.2 2e9 1 1\n")
    rows = spice.table(path, 2, complex_values=True)
    assert rows == [[1e9, 0.5 - 0.25j, 2 + 0j], [2e9, 0.1 + 0.2j, 1 + 1j]]


def test_real_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    assert spice.table(path, 2) == [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]]


@pytest.mark.parametrize("content", ["", " 1e9 0.5\n", " 1e9 abc 0 1e9 1 0\n"])
def test_garbled_table_fails(tmp_path, content):
    path = tmp_path / "t.txt"
    path.write_text(content)
    with pytest.raises(spice.SpiceError):
        spice.table(path, 2, complex_values=True)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "none.txt", 2)


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.op\n.end\n", tmp_path, "broken")


@pytest.mark.parametrize("currents", [[4.9e-3, 5.2e-3, 4.8e-3], [4.8e-3, 5.2e-3, 4.9e-3]])
def test_trim_error_takes_the_worst_either_order(currents):
    assert trim_bench.error_pct(currents, 5.0e-3) == pytest.approx(4.0)


def test_trim_error_sign_is_symmetric():
    assert trim_bench.error_pct([4.5e-3], 5.0e-3) == pytest.approx(10.0)
    assert trim_bench.error_pct([5.5e-3], 5.0e-3) == pytest.approx(10.0)


def test_trim_error_without_currents_fails():
    with pytest.raises(ValueError):
        trim_bench.error_pct([], 5.0e-3)


def test_trim_deviation_keeps_its_sign():
    assert trim_bench.deviation_pct(4.5e-3, 5.0e-3) == pytest.approx(-10.0)
    assert trim_bench.deviation_pct(5.5e-3, 5.0e-3) == pytest.approx(10.0)
    assert trim_bench.deviation_pct(10e-3, 5.0e-3) == pytest.approx(100.0)


@pytest.mark.parametrize("current, target", [(0.0, 5e-3), (5e-3, 0.0), (float("nan"), 5e-3), (-1e-3, 5e-3)])
def test_trim_deviation_of_garbled_input_fails(current, target):
    with pytest.raises(ValueError):
        trim_bench.deviation_pct(current, target)
