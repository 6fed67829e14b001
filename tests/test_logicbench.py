"""The register reaches d_cosim by a name that ngspice's lowercasing leaves intact."""

import pytest

from ganmatch import logicbench, testbench


def test_deck_names_the_register_without_a_folder():
    lines = logicbench.logic_lines(logicbench.tester(1.2), 1.2)
    cosim = [line for line in lines if "d_cosim" in line]
    assert cosim == ['.model ctrl d_cosim(simulation="ivlng" sim_args=["ctrl.vvp"])']


def test_stage_copies_the_register_into_a_folder_with_capitals(tmp_path, monkeypatch):
    built = tmp_path / "Build" / "ctrl.vvp"
    built.parent.mkdir()
    built.write_text("#! vvp image\n")
    monkeypatch.setattr(logicbench, "VVP", built)
    folder = tmp_path / "Run.AbC"
    logicbench.stage(folder)
    assert (folder / "ctrl.vvp").read_text() == "#! vvp image\n"


def test_stage_fails_without_the_built_register(tmp_path, monkeypatch):
    monkeypatch.setattr(logicbench, "VVP", tmp_path / "ctrl.vvp")
    with pytest.raises(testbench.BenchError, match="make build"):
        logicbench.stage(tmp_path / "run")


def test_relay_opens_until_connect():
    lines = logicbench.relay_lines("atest", "pin", 1.2e-6, 0.2e-6)
    assert lines[0] == "vconnect connect 0 pwl(0 0 1.2e-06 0 1.4e-06 1)"
    assert lines[1].startswith("bconnect pin atest i = v(pin, atest)")


@pytest.mark.parametrize("connect, edge", [(0, 1e-7), (1e-6, 0), (-1e-6, 1e-7)])
def test_relay_without_a_time_fails(connect, edge):
    with pytest.raises(ValueError):
        logicbench.relay_lines("atest", "pin", connect, edge)
