import subprocess
from pathlib import Path

import pytest

STRIPS = Path(__file__).resolve().parent.parent / "layout" / "strips.tcl"


def tcl(expression):
    """Evaluate one expression with the layout's strip arithmetic loaded; None if Tcl raised."""
    script = f"source {{{STRIPS}}}\nif {{[catch {{{expression}}} result]}} {{ puts ERROR:$result; exit 3 }}\nputs $result\n"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    if run.returncode == 3:
        return None
    assert run.returncode == 0, run.stderr
    return float(run.stdout)


def test_single_layer_strip():
    # 44 um by 0.45 um of Metal4 at 88 mohm per square
    assert tcl("strips::ohms metal4 44 0.45") == pytest.approx(0.088 * 44 / 0.45)


def test_stacked_layers_conduct_in_parallel():
    assert tcl("strips::ohms {metal3 metal4 metal5} 60 10") == pytest.approx(0.088 * 6 / 3)
    assert tcl("strips::ohms {metal1 metal2} 10 1") == pytest.approx(1 / (1 / 1.1 + 1 / 0.88))


def test_width_inverts_resistance():
    width = tcl("strips::width metal4 44 8.0")
    assert width == pytest.approx(0.088 * 44 / 8.0)
    assert tcl(f"strips::ohms metal4 44 {width}") == pytest.approx(8.0)


def test_snap_never_narrows():
    assert tcl("strips::snap 0.3991") == pytest.approx(0.4)
    assert tcl("strips::snap 0.4") == pytest.approx(0.4)


@pytest.mark.parametrize("expression", [
    "strips::ohms metal4 abc 0.45",
    "strips::ohms metal4 44 0",
    "strips::ohms metal4 44 -1",
    "strips::ohms metal9 44 0.45",
    "strips::ohms {} 44 0.45",
    "strips::ohms metal4 44",
    "strips::width metal4 44 0",
    "strips::width poly 44 1",
])
def test_garbled_or_missing_input_fails(expression):
    assert tcl(expression) is None


def test_length_for_a_ratio():
    # 50 times 0.2 ohm of Metal4 at 0.45 um wide
    length = tcl("strips::length metal4 0.45 10.0")
    assert length == pytest.approx(10.0 * 0.45 / 0.088)
    assert tcl(f"strips::ohms metal4 {length} 0.45") == pytest.approx(10.0)
    assert tcl("strips::nearest 51.1327") == pytest.approx(51.135)
    assert tcl("strips::length metal4 0.45 abc") is None
