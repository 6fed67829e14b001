"""Datasheet curves from a whole signoff run and the make sweeps records."""

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from ganmatch import rf, spice, testbench

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
RAMPS = ("1e-06", "1e-05", "0.0001", "0.001")
CONFIG = testbench.ROOT / "signoff" / "ganmatch.toml"
LIMITS = testbench.ROOT / "signoff" / "ganmatch.limits.toml"
BAND_GHZ = (2.4, 2.5)
FREQUENCY_GHZ = 2.45
TESTPIN_LIMIT_PCT = 3.0

RF_COLUMNS = ("freq_ghz", "nf_db", "s21_db", "s11_db")
CODE_COLUMNS = ("code", "ic_model_ma", "ic_transistors_ma")
TEMPERATURE_COLUMNS = ("temp_c", "ic_model_ma", "ic_target_ma")
POWER_COLUMNS = ("pin_dbm", "gain_db", "fund_dbm", "im3_dbm")

COLORS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange", "fast_cold": "tab:green"}
RAMP_COLORS = dict(zip(RAMPS, ("tab:blue", "tab:green", "tab:orange", "tab:purple")))
FIGURE_SIZE = (6, 4)
DPI = 100


class CurveError(RuntimeError):
    pass


# READING

def read_sweep(path, columns, optional=()):
    """Rows of a make sweeps record: a '#' line, the header, then numbers. An empty
    field in an optional column (a code the transistors were not run at) reads nan."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing (make sweeps writes it)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise CurveError(f"{path}:1: expected a '#' comment line")
    if len(lines) < 2 or tuple(field.strip() for field in lines[1].split(",")) != tuple(columns):
        raise CurveError(f"{path}:2: expected the header {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(columns):
            raise CurveError(f"{path}:{number}: expected {len(columns)} fields, got {len(fields)}")
        try:
            row = tuple(math.nan if not field.strip() and name in optional else float(field)
                        for name, field in zip(columns, fields))
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number row: {line[:80]}") from None
        blank = [name in optional and not field.strip() for name, field in zip(columns, fields)]
        if not all(empty or math.isfinite(value) for empty, value in zip(blank, row)):
            raise CurveError(f"{path}:{number}: non-finite value: {line[:80]}")
        rows.append(row)
    if not rows:
        raise CurveError(f"{path} holds no rows")
    return rows


def log_value(path, name):
    """The number a bench printed as 'name = number', the last one where it printed several."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    found = [(number, match.group(1).strip()) for number, line in enumerate(lines, 1)
             if (match := pattern.match(line))]
    if not found:
        raise CurveError(f"{path} holds no '{name} = number'")
    number, text = found[-1]
    try:
        value = float(text)
    except ValueError:
        raise CurveError(f"{path}:{number}: {name} is not a number: {text[:40]!r}") from None
    if not math.isfinite(value):
        raise CurveError(f"{path}:{number}: {name} is {text}")
    return value


def corner_supplies(path=LIMITS):
    """VDDA of each corner, from the limits the run was judged against."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
        supplies = {corner["name"]: float(corner["vdd"]) for corner in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CurveError(f"cannot read the corners of {path}: {error}") from None
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise CurveError(f"{path} defines no corner {', '.join(missing)}")
    return supplies


def testpin_samples(path=CONFIG):
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
        count = next(int(spec["samples"]) for spec in specs if spec.get("name") == "testpin_sigma")
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, StopIteration):
        raise CurveError(f"{path} gives no sample count for testpin_sigma") from None
    if count < 2:
        raise CurveError(f"{path}: {count} test-pin samples give no sigma")
    return count


def read_s_parameters(run):
    """S-parameter rows (f, S11, S12, S21, S22) of the lna_sp bench at each corner, as its
    deck writes them from ngspice's sp analysis."""
    found = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "lna_sp" / corner
        if not folder.is_dir():
            raise CurveError(f"{folder} is missing")
        try:
            found[corner] = [tuple(row) for row in spice.table(folder / "s_parameters.txt", 4, complex_values=True)]
        except spice.SpiceError as error:
            raise CurveError(f"lna_sp at {corner}: {error}") from None
    return found


def decibels(rows, index):
    try:
        return [rf.db20(row[index]) for row in rows]
    except rf.RfError as error:
        raise CurveError(str(error)) from None


def read_startup(folder):
    """Reference current (t, i) of one startup run."""
    try:
        return [(row[0], row[1]) for row in spice.table(Path(folder) / "startup.txt", 1)]
    except spice.SpiceError as error:
        raise CurveError(str(error)) from None


def origin(ramp, vdd, passing=1.71):
    """When VDDA passes 1.71 V, or the end of the ramp where it never does, as the
    startup deck takes t0."""
    if not ramp > 0 or not vdd > 0:
        raise CurveError(f"ramp {ramp!r} s and supply {vdd!r} V must be positive")
    return ramp * min(passing, vdd) / vdd


def from_origin(rows, t0):
    """The points at and after t0, with t0 as the new time origin."""
    shifted = [(t - t0, current) for t, current in rows if t >= t0]
    if len(shifted) < 2:
        raise CurveError(f"the waveform ends before {t0 * 1e6:g} us")
    return shifted


def read_startups(run, corner, vdd):
    """The ramps of one corner: {ramp: [(t - t0, i)]}."""
    curves = {}
    for ramp in RAMPS:
        folder = Path(run) / "spec" / "startup" / f"{corner}_ramp_{ramp}"
        if not folder.is_dir():
            raise CurveError(f"{folder} is missing")
        curves[ramp] = from_origin(read_startup(folder), origin(float(ramp), vdd))
    return curves


def read_testpin(run, samples):
    """Signed test-pin error at 1.4 V of every mismatch sample at tt, in percent."""
    folder = Path(run) / "spec" / "testmode"
    return [log_value(folder / f"tt_sample_{sample}" / "run.log", "err_1v4_pct") for sample in range(1, samples + 1)]


def read_nf_transistors(run):
    """The transistors' NF at each corner from the model bench, or None where the run has no model bench."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        return None
    return {corner: log_value(folder / corner / "command.log", "nf_transistors_db") for corner in CORNERS}


def read_sweeps(folder):
    folder = Path(folder)
    return {
        "rf": {corner: read_sweep(folder / f"rf_{corner}.csv", RF_COLUMNS) for corner in CORNERS},
        "code": {corner: read_sweep(folder / f"ic_code_{corner}.csv", CODE_COLUMNS, optional=("ic_transistors_ma",))
                 for corner in CORNERS},
        "temperature": read_sweep(folder / "ic_temp.csv", TEMPERATURE_COLUMNS),
        "power": read_sweep(folder / "power.csv", POWER_COLUMNS),
    }


# FIGURES

def sigma(values):
    """One sigma of signed samples (n - 1 in the denominator)."""
    if len(values) < 2:
        raise CurveError(f"{len(values)} samples give no sigma")
    return statistics.stdev(values)


def worst(values):
    """The sample farthest from zero, sign kept."""
    if not values:
        raise CurveError("no samples")
    return max(values, key=abs)


def intercept(rows):
    """Input and output third-order intercepts extrapolated from the lowest input power."""
    pin, _, fund, im3 = min(rows, key=lambda row: row[0])
    if not fund > im3:
        raise CurveError(f"IM3 ({im3:g} dBm) is not below the fundamental ({fund:g} dBm) at {pin:g} dBm")
    iip3 = pin + (fund - im3) / 2
    return iip3, fund + (iip3 - pin)


# PLOTS

def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, **options)
    for axis in (axes if rows > 1 else [axes]):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    return figure, axes


def save(figure, path, note=None):
    if note:
        figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04 if note else 0, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_s_parameters(curves, path):
    figure, (top, bottom) = new_figure(2, sharex=True)
    for corner, rows in curves.items():
        frequency = [row[0] / 1e9 for row in rows]
        top.plot(frequency, decibels(rows, 3), color=COLORS[corner], linewidth=1, label=corner)
        bottom.plot(frequency, decibels(rows, 1), color=COLORS[corner], linewidth=1)
    for axis in (top, bottom):
        axis.axvspan(*BAND_GHZ, color="0.85")
    bottom.set_xscale("log")
    bottom.set_xlim(0.1, 10)
    bottom.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10], ["0.1", "0.2", "0.5", "1", "2", "5", "10"])
    bottom.set_xlabel("frequency (GHz)", fontsize=9)
    top.set_ylabel("S21 (dB)", fontsize=9)
    bottom.set_ylabel("S11 (dB)", fontsize=9)
    top.set_title("S21 and S11, extracted core, signoff run (band 2.4 to 2.5 GHz shaded)", fontsize=9)
    top.legend(fontsize=7, ncol=5, loc="lower center")
    save(figure, path)


def plot_nf(sweeps, transistors, path):
    figure, axis = new_figure()
    for corner, rows in sweeps.items():
        axis.plot([row[0] for row in rows], [row[1] for row in rows], color=COLORS[corner], linewidth=1, label=corner)
        if transistors is not None:
            axis.plot([FREQUENCY_GHZ], [transistors[corner]], "o", color=COLORS[corner], markeredgecolor="black", markersize=5)
    axis.axvspan(*BAND_GHZ, color="0.9")
    axis.set_xlim(2.0, 3.0)
    axis.set_xlabel("frequency (GHz)", fontsize=9)
    axis.set_ylabel("noise figure from 50 ohm (dB)", fontsize=9)
    axis.set_title("Noise figure, Verilog-A model (lines), make sweeps", fontsize=9)
    handles, labels = axis.get_legend_handles_labels()
    if transistors is not None:
        handles.append(Line2D([], [], marker="o", linestyle="", color="0.6", markeredgecolor="black"))
        labels.append("transistors, signoff run")
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.3 * (high - low))
    axis.legend(handles, labels, fontsize=7, ncol=3, loc="upper center")
    note = None if transistors is not None else "No transistor markers: the signoff run holds no model bench (spec/model)."
    save(figure, path, note)


def plot_ic_code(sweeps, path):
    figure, axis = new_figure()
    for corner, rows in sweeps.items():
        codes = [row[0] for row in rows]
        axis.plot(codes, [row[1] for row in rows], color=COLORS[corner], linewidth=1, label=corner)
        axis.plot(codes, [row[2] for row in rows], "o", color=COLORS[corner], markersize=3, fillstyle="none")
    axis.set_xlabel("trim code", fontsize=9)
    axis.set_ylabel("Q1 collector current (mA)", fontsize=9)
    axis.set_title("Q1 current against trim code, make sweeps", fontsize=9)
    handles, labels = axis.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.5", linewidth=1),
                Line2D([], [], marker="o", linestyle="", color="0.5", markersize=3, fillstyle="none")]
    labels += ["Verilog-A model", "transistors, extracted core"]
    axis.legend(handles, labels, fontsize=7)
    save(figure, path)


def plot_ic_temperature(rows, path):
    figure, axis = new_figure()
    temperature = [row[0] for row in rows]
    axis.plot(temperature, [row[1] for row in rows], color="black", linewidth=1, label="Verilog-A model")
    axis.plot(temperature, [row[2] for row in rows], color="tab:red", linewidth=1, linestyle="--", label="PTAT target")
    axis.set_xlabel("temperature (°C)", fontsize=9)
    axis.set_ylabel("Q1 collector current (mA)", fontsize=9)
    axis.set_title("Q1 current against temperature, tt code, Verilog-A model, make sweeps", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, path)


def ramp_label(ramp):
    seconds = float(ramp)
    return f"{seconds * 1e6:g} µs" if seconds < 1e-3 else f"{seconds * 1e3:g} ms"


def plot_startup(corners, path):
    figure, axis = new_figure()
    styles = {"tt": "-", "slow_hot": "--"}
    for corner, curves in corners.items():
        for ramp, rows in curves.items():
            axis.plot([t * 1e6 for t, _ in rows], [current * 1e6 for _, current in rows], color=RAMP_COLORS[ramp],
                      linestyle=styles[corner], linewidth=1, label=f"{corner}, ramp {ramp_label(ramp)}")
    axis.set_xlim(left=0)
    axis.set_xlabel("time from t0 (µs)", fontsize=9)
    axis.set_ylabel("reference current (µA)", fontsize=9)
    axis.set_title("Reference current after a supply ramp, extracted core, signoff run", fontsize=9)
    axis.legend(fontsize=7, ncol=2 if len(corners) > 1 else 1)
    save(figure, path, "t0: VDDA passes 1.71 V, or the ramp ends where VDD is 1.71 V.")


def plot_testpin(errors, path):
    figure, axis = new_figure()
    samples = range(1, len(errors) + 1)
    axis.vlines(samples, 0, errors, color="tab:blue", linewidth=1)
    axis.plot(samples, errors, "o", color="tab:blue", markersize=4, label="sample")
    for limit in (-TESTPIN_LIMIT_PCT, TESTPIN_LIMIT_PCT):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_ylim(-1.2 * TESTPIN_LIMIT_PCT, 1.2 * TESTPIN_LIMIT_PCT)
    axis.set_xticks(list(samples))
    axis.set_xlabel("mismatch sample at tt", fontsize=9)
    axis.set_ylabel("test-pin error at 1.4 V (%)", fontsize=9)
    extreme = worst(errors)
    axis.set_title(f"Test-pin error with mismatch, {len(errors)} samples: sigma {sigma(errors):.3f} %, "
                   f"worst {extreme:+.3f} %\nextracted core, signoff run (limits +-{TESTPIN_LIMIT_PCT:g} % dashed)",
                   fontsize=9)
    save(figure, path)


def plot_compression(rows, path):
    figure, (top, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    rows = sorted(rows)
    pin = [row[0] for row in rows]
    top.plot(pin, [row[1] for row in rows], "o-", color="black", markersize=3, linewidth=1)
    top.set_ylabel("gain (dB)", fontsize=9)

    iip3, oip3 = intercept(rows)
    span = [pin[0], max(pin[-1], iip3)]
    bottom.plot(pin, [row[2] for row in rows], "o-", color="tab:blue", markersize=3, linewidth=1, label="fundamental")
    bottom.plot(pin, [row[3] for row in rows], "o-", color="tab:red", markersize=3, linewidth=1, label="IM3")
    bottom.plot(span, [oip3 + p - iip3 for p in span], ":", color="tab:blue", linewidth=1)
    bottom.plot(span, [oip3 + 3 * (p - iip3) for p in span], ":", color="tab:red", linewidth=1)
    bottom.plot([iip3], [oip3], "kx", markersize=7, label=f"IIP3 {iip3:.1f} dBm, from the lowest power")
    bottom.set_ylim(bottom=min(row[3] for row in rows) - 5, top=oip3 + 10)
    bottom.set_xlabel("input power per tone (dBm)", fontsize=9)
    bottom.set_ylabel("output per tone (dBm)", fontsize=9)
    bottom.legend(fontsize=7, loc="lower right")
    top.set_title("Two tones at tt, Verilog-A model, make sweeps", fontsize=9)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="whole signoff run folder (build/signoff/ganmatch)")
    parser.add_argument("sweeps", type=Path, help="make sweeps records (doc/sweeps)")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    args = parser.parse_args(argv)

    # every input is read before the first PNG is written
    try:
        if not (args.run / "spec").is_dir():
            raise CurveError(f"{args.run / 'spec'} is missing: not a signoff run folder")
        supplies = corner_supplies()
        s_parameters = read_s_parameters(args.run)
        nf_transistors = read_nf_transistors(args.run)
        startups = {"tt": read_startups(args.run, "tt", supplies["tt"])}
        if any((args.run / "spec" / "startup").glob("slow_hot_ramp_*")):
            startups["slow_hot"] = read_startups(args.run, "slow_hot", supplies["slow_hot"])
        errors = read_testpin(args.run, testpin_samples())
        sweeps = read_sweeps(args.sweeps)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_s_parameters(s_parameters, args.out / "s_parameters.png")
        plot_nf(sweeps["rf"], nf_transistors, args.out / "nf_frequency.png")
        plot_ic_code(sweeps["code"], args.out / "ic_code.png")
        plot_ic_temperature(sweeps["temperature"], args.out / "ic_temperature.png")
        plot_startup(startups, args.out / "startup.png")
        plot_testpin(errors, args.out / "testpin_mismatch.png")
        plot_compression(sweeps["power"], args.out / "compression.png")
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
