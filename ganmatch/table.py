"""The datasheet's electrical tables from a whole signoff run, as reStructuredText."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ganmatch.limits.toml"
CONFIG = ROOT / "signoff" / "ganmatch.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
RF_ROWS = ("nf", "s21", "s11", "stability")
VIEWS = ("schematic", "extracted")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_SIDES = (("nf_model_db", "model"), ("nf_transistors_db", None))  # None: the run's own view
FLOW_LIBRARIES = ("slow", "fast")  # the flow bench times each alone and prints both
# the noise match at 2.45 GHz that lna_sp prints beside the rows, with no limit
NOISE_FIGURES = (
    ("nf_sp_db", "NF from the sp analysis, referred to 290 K", "dB"),
    ("nfmin_db", "NFmin, referred to 290 K", "dB"),
    ("nf_excess_db", "NF - NFmin", "dB"),
    ("gamma_opt_mag", "Magnitude of Gamma_opt", ""),
    ("gamma_opt_deg", "Angle of Gamma_opt", "deg"),
    ("rn_ohm", "Rn, referred to 290 K", "ohm"),
)
NOT_RUN = "not run"
NOT_JUDGED = "\u2014"


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    corners: tuple
    samples: int
    statistic: str
    stretch: bool


@dataclass(frozen=True)
class Value:
    corner: str
    detail: str  # "", "sample 4", "ramp=1e-06" or "sigma of 20 samples"
    value: float
    unit: str


# READING

def read_specs(*paths):
    """Every [[spec]] row of the limits and the project's own config, in file order."""
    specs = []
    for path in paths:
        path = Path(path)
        try:
            entries = tomllib.loads(path.read_text()).get("spec", [])
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        for entry in entries:
            specs.append(spec_from(entry, path))
    names = [spec.name for spec in specs]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise TableError(f"rows defined twice: {', '.join(doubled)}")
    return specs


def spec_from(entry, path):
    name = entry.get("name")
    figure = entry.get("figure", "")
    if not name or "." not in figure:
        raise TableError(f"{path}: a [[spec]] row without a name or a bench.figure: {entry}")
    bounds = []
    for key in ("min", "max"):
        bound = entry.get(key)
        if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
            raise TableError(f"{path}: row {name}: {key} is not a number: {bound!r}")
        bounds.append(None if bound is None else float(bound))
    if bounds == [None, None]:
        raise TableError(f"{path}: row {name} has neither min nor max")
    samples = int(entry.get("samples", 0))
    corners = tuple(entry.get("corners", ("tt",) if samples else CORNERS))  # mismatch runs at tt unless told
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise TableError(f"{path}: row {name} names unknown corners {', '.join(unknown)}")
    bench, _, figure_name = figure.partition(".")
    return Spec(name=name, bench=bench, figure=figure_name, low=bounds[0], high=bounds[1],
                unit=entry.get("unit", ""), about=entry.get("about", name), corners=corners,
                samples=samples, statistic=entry.get("statistic", ""),
                stretch=bool(entry.get("stretch", False)))


def parse_where(text):
    """Corner and detail of a values.csv place: 'tt', 'tt sample 4', 'slow_hot ramp=1e-06',
    'tt, sigma of 20 samples'."""
    match = re.fullmatch(r"\s*(\w+)\s*,?\s*(.*?)\s*", text)
    if not match or match.group(1) not in CORNERS:
        raise TableError(f"unknown corner in {text!r}")
    return match.group(1), match.group(2)


def read_values(path):
    """Rows of signoff's values.csv by row name, each a list of Value."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing: is this a finished signoff run folder?")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}:1: expected the header {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
        row, where, text, unit, _netlist = fields  # signoff writes "schematic" here for every view
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {row} at {where}: not a number: {text[:40]!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {row} at {where} is {text}")
        try:
            corner, detail = parse_where(where)
        except TableError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        found.setdefault(row, []).append(Value(corner, detail, value, unit))
    return found


def read_log(path):
    """Every 'name = number' line of a bench log. A value that is not a number is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}:{number}: {match.group(1)} is not a number: {match.group(2)[:40]!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    return found


def read_corner_logs(root, bench):
    """Figures of one bench at each corner, from root/<corner>/spec/<bench>/<corner> or
    root/spec/<bench>/<corner>: a command's command.log or a deck's run.log. A corner
    without a log is left out."""
    logs = {}
    for corner in CORNERS:
        for folder in (Path(root) / corner / "spec" / bench / corner, Path(root) / "spec" / bench / corner):
            log = next((folder / name for name in ("command.log", "run.log") if (folder / name).is_file()), None)
            if log is not None:
                logs[corner] = read_log(log)
                break
    return logs


def log_figure(logs, corner, name, root):
    """One figure of a corner's log, None where that corner did not run."""
    if corner not in logs:
        return None
    if name not in logs[corner]:
        raise TableError(f"the {corner} log under {root} holds no '{name} = number'")
    return logs[corner][name]


# WORST AND MARGIN

def margin(spec, value):
    """Distance of a value inside its limits: in percent of the limit, or in the row's
    unit where the limit is zero. Negative where the limit is missed."""
    found = []
    for bound, sign in ((spec.low, 1), (spec.high, -1)):
        if bound is None:
            continue
        distance = sign * (value - bound)
        found.append((distance / abs(bound) * 100, True) if bound != 0 else (distance, False))
    return min(found, key=lambda item: item[0])


def worst(spec, values):
    """The value nearest to or furthest past the limits, None where there is none."""
    if not values:
        return None
    return min(values, key=lambda value: margin(spec, value.value)[0])


def corner_worst(spec, values):
    """The worst value at each corner (over ramps, over samples)."""
    by_corner = {}
    for value in values:
        by_corner.setdefault(value.corner, []).append(value)
    return {corner: worst(spec, found) for corner, found in by_corner.items()}


def check_units(spec, values):
    for value in values:
        if value.unit != spec.unit:
            raise TableError(f"row {spec.name} at {value.corner}: unit {value.unit!r} in the run, {spec.unit!r} in the limits")


def source(spec, view):
    if spec.bench == "logic":
        return "RTL"
    if spec.bench == "flow":
        return "routed"
    if spec.bench == "model":
        return f"model against {view}"
    return view


def ordered(specs):
    """Rows in file order with the stretch rows last, each sigma row right after its mismatch row."""
    names = {spec.name for spec in specs}
    sigma = {spec.name.removesuffix("_sigma"): spec for spec in specs if spec.statistic == "sigma"}
    rows = []
    for spec in sorted(specs, key=lambda spec: spec.stretch):
        if spec.statistic == "sigma" and f"{spec.name.removesuffix('_sigma')}_mismatch" in names:
            continue
        rows.append(spec)
        if spec.name.endswith("_mismatch") and spec.name.removesuffix("_mismatch") in sigma:
            rows.append(sigma[spec.name.removesuffix("_mismatch")])
    return rows


# FORMATTING

def number(value, limit=None):
    """Four significant digits, more where four would read as exactly the limit."""
    for digits in (4, 5, 6):
        text = f"{value:.{digits}g}"
        if limit is None or value == limit or text != f"{limit:.{digits}g}":
            break
    return "0" if float(text) == 0 else text


def limit_text(spec):
    parts = []
    if spec.low is not None:
        parts.append(f"\u2265 {number(spec.low)}")
    if spec.high is not None:
        parts.append(f"\u2264 {number(spec.high)}")
    return ", ".join(parts)


def nearest_limit(spec, value):
    if spec.low is None:
        return spec.high
    if spec.high is None:
        return spec.low
    return spec.low if abs(value - spec.low) < abs(value - spec.high) else spec.high


def value_text(spec, value):
    if value is None:
        return NOT_RUN
    return number(value, nearest_limit(spec, value))


def margin_text(spec, value):
    if value is None:
        return NOT_RUN
    distance, percent = margin(spec, value)
    if percent:
        text = f"{distance:.0f}" if abs(distance) >= 10 else f"{distance:.2g}"
        return f"{'0' if float(text) == 0 else text}%"
    return f"{number(distance)} {spec.unit}".strip()


def detail_text(detail):
    ramp = re.fullmatch(r"ramp=(\S+)", detail)
    if ramp:
        try:
            return f"{float(ramp.group(1)) * 1e6:g} us ramp"
        except ValueError:
            return detail
    return detail


def worst_text(spec, value, corner=None):
    if value is None:
        return NOT_RUN
    place = ", ".join(part for part in (corner or value.corner, detail_text(value.detail)) if part)
    return f"{value_text(spec, value.value)} ({place})"


def flow_library(spec, value, logs):
    """The flow's library at which a slack row's worst value was timed. signoff files
    the flow bench under tt, which names no corner of the register's timing."""
    if value is None or spec.bench != "flow" or not spec.figure.endswith("_slack_ns"):
        return None
    log = logs.get(value.corner)
    if log is None:
        return " and ".join(FLOW_LIBRARIES)
    side = spec.figure.removesuffix("_slack_ns")
    found = [library for library in FLOW_LIBRARIES
             if math.isclose(log.get(f"{side}_slack_{library}_ns", math.nan), value.value, abs_tol=5e-4)]
    if not found:
        raise TableError(f"row {spec.name}: no library in the flow log gives {value.value}")
    return found[0]


def row_title(spec):
    return f"{spec.about} (``{spec.name}``)"


# TABLES

def rf_rows(specs, values, view, schematic_logs, schematic_root):
    """Table 1 cells: limit, unit, each corner as schematic / run view, worst, margin."""
    rows = []
    for name in RF_ROWS:
        spec = next((spec for spec in specs if spec.name == name), None)
        if spec is None:
            raise TableError(f"the limits define no row {name}")
        found = values.get(name, [])
        check_units(spec, found)
        at_corner = corner_worst(spec, found)
        cells = []
        for corner in CORNERS:
            ours = at_corner.get(corner)
            ours = value_text(spec, ours.value if ours else None)
            if view == "schematic":
                cells.append(ours)
                continue
            theirs = log_figure(schematic_logs, corner, spec.figure, schematic_root) if spec.bench == "lna_sp" else None
            cells.append(f"{value_text(spec, theirs)} / {ours}")
        found_worst = worst(spec, found)
        rows.append([row_title(spec), limit_text(spec), spec.unit, *cells, worst_text(spec, found_worst),
                     margin_text(spec, found_worst.value if found_worst else None)])
    return rows


def other_rows(specs, values, view, model_logs, run, flow_logs=None):
    """Table 2 cells: limit, unit, the worst at each corner, worst, margin, source."""
    rows = []
    for spec in ordered([spec for spec in specs if spec.name not in RF_ROWS]):
        found = values.get(spec.name, [])
        check_units(spec, found)
        at_corner = corner_worst(spec, found)
        cells = []
        for corner in CORNERS:
            if corner in at_corner:
                cells.append(value_text(spec, at_corner[corner].value))
            else:
                cells.append(NOT_RUN if corner in spec.corners else NOT_JUDGED)
        found_worst = worst(spec, found)
        library = flow_library(spec, found_worst, flow_logs or {})
        rows.append([row_title(spec), limit_text(spec), spec.unit, *cells, worst_text(spec, found_worst, library),
                     margin_text(spec, found_worst.value if found_worst else None), source(spec, view)])
        if spec.bench == "model":
            rows += model_side_rows(spec, model_logs, view, run)
    return rows


def model_side_rows(spec, logs, view, run):
    """The two sides the model row compares, from the model bench's logs, without a limit."""
    rows = []
    for figure, side in MODEL_SIDES:
        side = side or view
        cells = []
        for corner in CORNERS:
            if corner not in spec.corners:
                cells.append(NOT_JUDGED)
                continue
            value = log_figure(logs, corner, figure, run)
            cells.append(NOT_RUN if value is None else number(value))
        title = f"NF at 2.45 GHz, {'model' if side == 'model' else 'transistors'} (``{figure}``)"
        rows.append([title, NOT_JUDGED, spec.unit, *cells, NOT_JUDGED, NOT_JUDGED, side])
    return rows


def noise_rows(logs, root):
    """The noise match at each corner from lna_sp's logs, one row a figure."""
    if not logs:
        raise TableError(f"{root} holds no lna_sp log at any corner")
    rows = []
    for figure, title, unit in NOISE_FIGURES:
        cells = []
        for corner in CORNERS:
            value = log_figure(logs, corner, figure, root)
            cells.append(NOT_RUN if value is None else number(value))
        rows.append([f"{title} (``{figure}``)", unit, *cells])
    return rows


# RESTRUCTUREDTEXT

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        if len(row) != len(header):
            raise TableError(f"a row of '{title}' has {len(row)} cells, the header {len(header)}")
        for index, cell in enumerate(row):
            if re.fullmatch(r"[^\w\s]+", cell) and cell.isascii():
                cell = "\\" + cell  # a lone "%" would read as a transition
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines


def render(run_name, run, view, rf, other, schematic_given, noise=()):
    schematic = ("schematic values from signoff sim of lna_sp on the schematic" if schematic_given
                 else "the schematic was not run")
    if view == "schematic":
        rf_note = f"Values from the {run_name}, {view} view."
    else:
        rf_note = (f"Values from the {run_name}. Each corner gives the schematic value, then the {view} one "
                   f"({schematic}). Worst and margin are of the {view} view.")
    other_note = (f"Values from the {run_name}, {view} view. Each corner gives its worst ramp or sample, "
                  f"and a dash marks a corner at which the row is not judged.")
    lines = [f".. Generated by python3 -m ganmatch.table from the {run_name} ({run}). Do not edit.", ""]
    lines += list_table("RF characteristics at the five corners",
                        ["Parameter", "Limit", "Unit", *CORNERS, "Worst", "Margin"], rf,
                        [26, 7, 5, 9, 9, 9, 9, 9, 10, 7])
    lines += ["", rf_note, ""]
    if noise:
        lines += list_table("Noise match at 2.45 GHz", ["Parameter", "Unit", *CORNERS], list(noise),
                            [40, 6, 10, 10, 10, 10, 10])
        lines += ["", f"Values from lna_sp in the {run_name}, {view} view, from ngspice's sp analysis with "
                  "port sources. They gate nothing.", ""]
    lines += list_table("Bias, test mode, model and logic",
                        ["Parameter", "Limit", "Unit", *CORNERS, "Worst", "Margin", "Source"], other,
                        [26, 6, 4, 6, 6, 6, 6, 6, 12, 6, 8])
    lines += ["", other_note, ""]
    return "\n".join(lines)


def build(run, view, run_name, schematic=None, limits=LIMITS, config=CONFIG):
    run = Path(run)
    if view == "schematic" and schematic is not None:
        raise TableError("the run is the schematic view, so --schematic has nothing to add")
    if schematic is not None and not Path(schematic).is_dir():
        raise TableError(f"{schematic} is not a folder")
    specs = read_specs(limits, config)
    values = read_values(run / "spec" / "values.csv")
    schematic_logs = read_corner_logs(schematic, "lna_sp") if schematic is not None else {}
    if schematic is not None and not schematic_logs:
        raise TableError(f"{schematic} holds no lna_sp log at any corner")
    model_logs = read_corner_logs(run, "model")
    flow_logs = read_corner_logs(run, "flow")
    rf = rf_rows(specs, values, view, schematic_logs, schematic)
    other = other_rows(specs, values, view, model_logs, run, flow_logs)
    noise = noise_rows(read_corner_logs(run, "lna_sp"), run)
    return render(run_name, run, view, rf, other, schematic is not None, noise)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganmatch.table", description=__doc__)
    parser.add_argument("run", type=Path, help="whole signoff run folder")
    parser.add_argument("out", type=Path, help="reStructuredText file to write")
    parser.add_argument("--view", required=True, choices=VIEWS, help="view of the core in the run folder")
    parser.add_argument("--run-name", required=True, help="what the run is, for the notes under the tables")
    parser.add_argument("--schematic", type=Path, help="folder of signoff sim runs of lna_sp, one per corner")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        text = build(args.run, args.view, args.run_name, args.schematic, args.limits, args.config)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
