"""What every meas command shares: argument types, file discovery, output.

Output contract (signoff parses stdout): the only ``name = number`` lines are
the judged figures, printed last and only when every check passed. Tables
for people are printed before them, every line starting with '#', with no
'=' in them. On a failed check the reason goes to stderr, no figure is
printed, and the exit status is 1 (argument errors: 2, from argparse).
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from .wave import MeasError

VOLT_RE = r"(\d+(?:\.\d*)?|\.\d+)"


def positive(text):
    """argparse type: a finite number > 0."""
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if not (math.isfinite(v) and v > 0):
        raise argparse.ArgumentTypeError(f"must be a positive number: {text}")
    return v


def directory(text):
    p = Path(text)
    if not p.is_dir():
        raise argparse.ArgumentTypeError(f"not a directory: {text}")
    return p


def parser(prog, doc):
    return argparse.ArgumentParser(prog=f"python3 -m {prog}", description=doc.split("\n\n")[0],
                                   formatter_class=argparse.RawDescriptionHelpFormatter)


def table(lines):
    """Print table lines for people: each starts with '#', '=' is replaced."""
    for line in lines:
        print("# " + line.replace("=", ":"))


def run(prog, body, argv=None):
    """Run ``body(argv)``, which prints its tables and returns [(name, value)].

    Prints the figures only if body returned normally and every value is
    finite; otherwise prints the reason to stderr and returns 1.
    """
    try:
        figures = body(argv)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasError(f"figure {name} is not finite ({value})")
    except MeasError as exc:
        sys.stdout.flush()
        for line in str(exc).splitlines():
            print(f"{prog}: FAIL: {line}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def band_volt_files(d: Path, prefix: str, expected: set):
    """Map (band, Vctrl) -> path for files d/{prefix}_b{B}_v{V}.dat.

    V is parsed as a float and matched to the expected points within 1 uV.
    Fails on a missing expected point, a duplicate, an unexpected point, or
    a file named like {prefix}_* that does not parse.
    """
    pat = re.compile(rf"^{re.escape(prefix)}_b(\d+)_v{VOLT_RE}\.dat$")
    found = {}
    errors = []
    for p in sorted(d.iterdir()):
        if not p.name.startswith(prefix + "_"):
            continue
        m = pat.match(p.name)
        if not m:
            errors.append(f"{p}: name not of the form {prefix}_b<band>_v<vctrl>.dat")
            continue
        band, v = int(m.group(1)), float(m.group(2))
        key = next(((b, ve) for (b, ve) in expected if b == band and abs(ve - v) < 1e-6), None)
        if key is None:
            errors.append(f"{p}: band {band}, Vctrl {v:g} V is not an expected point")
            continue
        if key in found:
            errors.append(f"{p}: same point as {found[key].name}")
            continue
        found[key] = p
    for key in sorted(expected):
        if key not in found:
            errors.append(f"{d}/{prefix}_b{key[0]}_v{key[1]:g}.dat: missing (band {key[0]},"
                          f" Vctrl {key[1]:g} V)")
    if errors:
        raise MeasError("\n".join(errors))
    return found
