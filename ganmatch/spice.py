"""Running ngspice from the command benches and reading what it prints."""

import math
import os
import re
import subprocess
from pathlib import Path

FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
    r"transient op started|no convergence",
    re.IGNORECASE | re.MULTILINE,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def run(deck, folder, name, minutes=20):
    """Write a deck to folder/name.sp, run it in batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes, env=os.environ.copy())
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SpiceError(f"{name}: {bad[0]} (see {log})")
    return text


def values(text):
    """Every 'name = number' line, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def value(text, name):
    found = values(text)
    if name not in found:
        raise SpiceError(f"ngspice printed no '{name} = number'")
    number = found[name]
    if not math.isfinite(number):
        raise SpiceError(f"{name} is {number}")
    return number


def table(path, columns, complex_values=False):
    """Rows of a wrdata file: the scale, then each vector's value (wrdata repeats the
    scale before each vector, and writes a complex value as real and imaginary parts)."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number row: {line[:80]}") from None
        width = 3 if complex_values else 2
        if len(numbers) != width * columns:
            raise SpiceError(f"{path}:{number}: expected {width * columns} fields, got {len(numbers)}")
        if complex_values:
            rows.append([numbers[0]] + [complex(numbers[i + 1], numbers[i + 2]) for i in range(0, len(numbers), 3)])
        else:
            rows.append([numbers[0]] + numbers[1::2])
    if not rows:
        raise SpiceError(f"{path} holds no rows")
    return rows
