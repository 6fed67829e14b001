import pytest

from ganmatch import spice, testbench


def test_failed_simulation_exits_1(capsys):
    def main():
        raise spice.SpiceError("ngspice exited with 1")

    with pytest.raises(SystemExit) as stop:
        testbench.run(main, "bench")
    assert stop.value.code == 1
    assert "bench: ngspice exited with 1" in capsys.readouterr().err


def test_good_run_exits_0():
    with pytest.raises(SystemExit) as stop:
        testbench.run(lambda: 0, "bench")
    assert stop.value.code == 0


def test_unexpected_error_is_not_swallowed():
    def main():
        raise KeyError("bug")

    with pytest.raises(KeyError):
        testbench.run(main, "bench")


def lna(count):
    units = "\n".join(f"xq1_{index:03d} casc b1 e1 vss npn13G2" for index in range(1, count + 1))
    return f".subckt lna b1 e1 ed c2 vcas b3 vcas_t c4 vss casc rep re3_01\n{units}\n.ends lna\n"


def test_q1_devices_names_the_inner_transistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(lna(100))
    devices = testbench.q1_devices(netlist)
    assert len(devices) == 100
    assert devices[0] == "q.xdut.xcore.xlna.xq1_001.qnpn13g2"


@pytest.mark.parametrize("text", [lna(99), lna(50), ".subckt coil a b\n.ends coil\n"])
def test_q1_devices_rejects_a_wrong_netlist(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(testbench.BenchError):
        testbench.q1_devices(netlist)


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(testbench.BenchError):
        testbench.environment()


def extracted_core(count):
    units = "\n".join(f"X{index + 200} casc b1 e1 vss npn13g2 nx=1" for index in range(count))
    return (".subckt core vdda vss vbp b1 e1 c2\n"
            f"{units}\n"
            "X7 c2 vcas casc vss npn13g2 nx=1\n"
            "X8 vb xmirror_base qref_emitter vss npn13g2 nx=1\n"
            "X9 vb xmirror_base qref_emitter vss npn13g2 nx=1\n"
            "X10 vss vss vss vss npn13g2 nx=1\n"
            "Cw0 b1 e1 3.1e-14\n"
            ".ends core\n")


def test_q1_devices_in_the_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_core(100) + lna(100))
    devices = testbench.q1_devices(netlist)
    assert len(devices) == 100
    assert devices[0] == "q.xdut.xcore.x200.qnpn13g2"
    assert "q.xdut.xcore.x7.qnpn13g2" not in devices


def test_q1_devices_rejects_a_short_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_core(99))
    with pytest.raises(testbench.BenchError):
        testbench.q1_devices(netlist)


def test_q1_devices_in_the_core_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    core = ".subckt core vdda vss b1 e1\nxlna b1 e1 ed c2 vcas fb3 vcas_t c4 vss lna\n.ends core\n"
    netlist.write_text(core + lna(100))
    assert testbench.q1_devices(netlist)[-1] == "q.xdut.xcore.xlna.xq1_100.qnpn13g2"
