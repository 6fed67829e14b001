import csv
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
PARALLEL = 4
TIMEOUT_S = 2 * 3600

# slow_cold is the crossing at the locked 1.71 V; the others are the configuration's own
LOCKED_CROSSINGS = ["slow_cold"]

# longest first, so the last runs to start are short ones
BENCHES = [
    ("supplies", None),
    ("testmode", None),
    ("lna_sp", None),
    ("trim", None),
    ("startup", "ramp=1e-3"),
    ("startup", "ramp=1e-6"),
]
BLOCKS = {
    "lna_sp": "LNA",
    "trim": "bias and trim DAC",
    "testmode": "test mux",
    "startup": "PTAT reference",
    "supplies": "shifters and test mux",
}
AT_LABELS = {"ramp=1e-3": "1ms", "ramp=1e-6": "1us"}
# What the benches read; a change during the run would mix two designs in one table.
# The layout's sources stand for the GDS, which carries the time it was written.
SOURCES = ["circuits/*.sp", "layout/*.tcl", "layout/*.py", "ganmatch/*.py", "rtl/*.sv", "signoff/*.toml", "crossings/*.toml"]


class ConfigError(RuntimeError):
    pass


# CONFIGURATION

def load(path, seen=()):
    """Corners and spec rows of a configuration and everything it includes."""
    path = ROOT / path
    if path in seen:
        raise ConfigError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"cannot read {path}: {error}") from None
    corners, specs = [], []
    if "include" in data:
        corners, specs = load(data["include"], seen + (path,))
    return corners + data.get("corner", []), specs + data.get("spec", [])


def own_corners(path):
    data = tomllib.loads((ROOT / path).read_text())
    return [corner["name"] for corner in data.get("corner", [])]


def rows_for(specs, bench, corner):
    """Rows that judge this bench at this corner without mismatch."""
    found = []
    for spec in specs:
        if not spec["figure"].startswith(bench + "."):
            continue
        if spec.get("samples") or spec.get("stretch"):
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        found.append(spec)
    return found


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts)


def judge(spec, number):
    if number is None or not math.isfinite(number):
        return "failed"
    if "min" in spec and number < spec["min"]:
        return "missed"
    if "max" in spec and number > spec["max"]:
        return "missed"
    return "met"


def outcome(spec, number, code):
    """A miss stands even when signoff exits non-zero for it; anything else from a failed run fails."""
    result = judge(spec, number)
    return result if code == 0 or result == "missed" else "failed"


def digest():
    hasher = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            hasher.update(path.relative_to(ROOT).as_posix().encode())
            hasher.update(path.read_bytes())
    return hasher.hexdigest()[:12]


# RUNS

def folder_name(bench, corner, at):
    return "_".join([bench, corner] + ([AT_LABELS[at]] if at else []))


def command(bench, corner, at):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
             "--out", str(OUT / folder_name(bench, corner, at))]
    if at:
        words += ["--at", at]
    return words


def figures(text, bench, corner):
    """The 'name=number' figures on the line signoff prints for the run."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.+)$", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        return {}
    found = {}
    for item in match.group(1).split(","):
        name, _, number = item.strip().partition("=")
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found


def run(job):
    bench, corner, at = job
    words = command(bench, corner, at)
    log = ROOT / OUT / (folder_name(bench, corner, at) + ".log")
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        text = result.stdout + result.stderr
        code = result.returncode
    except subprocess.TimeoutExpired:
        text, code = f"timed out after {TIMEOUT_S} s\n", -1
    except OSError as error:
        text, code = f"cannot run signoff: {error}\n", -1
    log.write_text(" ".join(words) + "\n" + text + f"exit {code}\n")
    print(f"{'done' if code == 0 else 'FAILED'}: {folder_name(bench, corner, at)}", flush=True)
    return job, code, text


# TABLE

def main():
    corners, specs = load(CONFIG)
    known = {corner["name"] for corner in corners}
    crossings = LOCKED_CROSSINGS + own_corners(CONFIG)
    missing = [name for name in crossings if name not in known]
    if missing:
        raise ConfigError(f"{CONFIG} has no corner {', '.join(missing)}")

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    before = digest()
    jobs = [(bench, corner, at) for bench, at in BENCHES for corner in crossings]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(run, jobs))

    lines = []
    for (bench, corner, at), code, text in results:
        found = figures(text, bench, corner)
        rows = rows_for(specs, bench, corner)
        if not rows:
            raise ConfigError(f"no row judges {bench} at {corner}")
        for spec in rows:
            name = spec["figure"].split(".", 1)[1]
            number = found.get(name)
            lines.append({
                "block": BLOCKS[bench],
                "bench": bench if not at else f"{bench} {AT_LABELS[at]}",
                "crossing": corner,
                "figure": name,
                "limit": limit_text(spec),
                "value": "" if number is None else f"{number:g}",
                "result": outcome(spec, number, code),
                "command": " ".join(command(bench, corner, at)),
            })

    with open(ROOT / OUT / "crossings.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(lines[0]))
        writer.writeheader()
        writer.writerows(lines)
    widths = {key: max(len(key), *(len(line[key]) for line in lines)) for key in lines[0] if key != "command"}
    print("  ".join(key.ljust(width) for key, width in widths.items()))
    for line in lines:
        print("  ".join(line[key].ljust(width) for key, width in widths.items()))

    bad = [line for line in lines if line["result"] != "met"]
    print(f"{len(lines) - len(bad)} of {len(lines)} figures met, {sum(line['result'] == 'missed' for line in bad)} missed, "
          f"{sum(line['result'] == 'failed' for line in bad)} failed; {OUT / 'crossings.csv'}")
    after = digest()
    if after != before:
        print(f"the sources changed during the run ({before} before, {after} after), so the table mixes two designs")
        return 1
    print(f"sources {before}")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConfigError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
