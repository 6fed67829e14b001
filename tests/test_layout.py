import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from circuits import generate

ROOT = Path(__file__).resolve().parent.parent
STRIPS = ROOT / "layout" / "strips.tcl"

# Magic's commands as far as layout/core.tcl uses them: each placed cell is printed, nothing is drawn.
MAGIC = """
proc box {how args} {
    if {$how eq "position"} { set ::at [lmap value $args {string map {um {}} $value}] }
    return {0 0 0 0}
}
proc getcell {cell args} { puts "PLACE $cell [join $::at]" }
foreach command {paint label gds cellname load select edit} { proc $command {args} {} }
proc quit {args} { exit 0 }
namespace eval magic {
    proc gencell_makecell {device args} { return [join [list [namespace tail $device] {*}$args] _] }
}
source [lindex $argv 0]
"""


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


# DRAWN CORE WITHOUT MAGIC

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Cells placed by layout/core.tcl, as {cell: [(x, y)]}, and its LAYOUT lines."""
    folder = tmp_path_factory.mktemp("layout")
    (folder / "magic.tcl").write_text(MAGIC)
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = subprocess.run(["tclsh", "magic.tcl", str(ROOT / "layout" / "core.tcl")], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    places = defaultdict(list)
    reports = []
    for line in run.stdout.splitlines():
        if line.startswith("PLACE "):
            _, cell, x, y = line.split()
            places[cell].append((float(x), float(y)))
        elif line.startswith("LAYOUT "):
            reports.append(line[len("LAYOUT "):])
    return places, reports


def report(reports, pattern):
    found = [match for line in reports if (match := re.fullmatch(pattern, line))]
    assert len(found) == 1, reports
    return found[0]


def test_dac_sources_fill_a_ring_of_dummies(drawn):
    places, reports = drawn
    sources = places["sg13_hv_pmos_w_8_l_4_guard_0"]
    xs = sorted({x for x, y in sources})
    ys = sorted({y for x, y in sources})
    assert (len(ys), len(xs), len(sources)) == (10, 12, generate.DAC_PLACES)
    assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([5.92] * 11)
    assert [b - a for a, b in zip(ys, ys[1:])] == pytest.approx([10.84] * 9)

    units = generate.FIXED_UNITS + 2 ** generate.BITS - 1
    match = report(reports, r"DAC sources: 10 by 12 places, (\d+) units, (\d+) dummies")
    assert int(match[1]) == units == 79
    # the ring, and the one place that the mirrored pairs leave over
    assert int(match[2]) == 2 * (10 + 12) - 4 + 1 == generate.DAC_PLACES - units


def test_resistor_rows_end_in_dummies(drawn):
    places, reports = drawn
    rows = defaultdict(list)
    for cell in places:
        if cell.startswith("rppd_"):
            for x, y in places[cell]:
                rows[cell, y].append(x)
    feed = report(reports, rf"feed row: (\d+) segments at ([\d.]+) um, {generate.FEED_ROW_DUMMIES} end dummies")
    emitters = report(reports, rf"emitter rows: (\d+) and (\d+) segments at ([\d.]+) um, {generate.RE_ROW_DUMMIES} end dummies")
    assert int(feed[1]) == 4 + generate.REFERENCE_SEGMENTS + generate.REPLICA_FEED_SEGMENTS
    assert int(emitters[1]) + int(emitters[2]) == (generate.RE_SIDE ** 2 + generate.REPLICA_SEGMENTS
                                                   + generate.REFERENCE_SEGMENTS)

    drawn_rows = []
    for xs in rows.values():
        xs.sort()
        steps = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
        assert len(steps) == 1, xs
        drawn_rows.append((len(xs), steps.pop()))
    pitch = float(emitters[3])
    assert sorted(drawn_rows) == sorted([(int(feed[1]) + 2, float(feed[2])),
                                         (int(emitters[1]) + 2, pitch), (int(emitters[2]) + 2, pitch)])
