#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into instances with m.

Usage: python3 layout/merge_fingers.py IN.spice OUT.spice

Magic extracts each finger as its own transistor; ngspice then runs
hundreds of BSIM4 instances where the schematic has a few with m. Fingers
of one model, w and l whose terminals are the same nets (drain and source
in either order) become one instance with m = their count and the mean of
their junction areas and perimeters, so the total junction is unchanged;
mult = m too, since the kit's mismatch scales with sqrt(w l mult) and m
alone would give the whole group one finger's spread.
Every other line, the capacitors included, is copied as it is.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        mos = MOS.match(line.strip())
        if not mos:
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, rest = mos.groups()
        par = dict(PARAM.findall(rest))
        extra = set(par) - {"ad", "as", "pd", "ps", "w", "l", "m"}
        if extra:
            raise SystemExit(f"{name}: unexpected parameters {sorted(extra)}")
        m = number(par.get("m", "1"))
        if m != int(m):
            raise SystemExit(f"{name}: m={m} is not whole")
        key = (model, g, b, *sorted((d, s)), par["w"], par["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        grp = groups[key]
        grp["m"] += int(m)
        # areas follow their net: a finger may list drain and source the other way round
        swap = d != grp["d"]
        for p, q in (("ad", "as"), ("pd", "ps")):
            a, b_ = number(par.get(p, "0")) * m, number(par.get(q, "0")) * m
            grp[p] += b_ if swap else a
            grp[q] += a if swap else b_
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, g, b, _, _, w, l = item
        grp = groups[item]
        n = grp["m"]
        ad, as_, pd, ps = (grp[p] / n for p in ("ad", "as", "pd", "ps"))
        text.append(f"{grp['name']} {grp['d']} {g} {grp['s']} {b} {model} ad={ad:.6g} pd={pd:.6g}"
                    f" as={as_:.6g} ps={ps:.6g} w={w} l={l} m={n} mult={n}")
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as fh:
        lines = fh.readlines()
    text = merge(lines)
    if not any(t.startswith(".ends") for t in text):
        raise SystemExit(f"{sys.argv[1]}: no .ends (cut?)")
    with open(sys.argv[2], "w") as fh:
        fh.write("* " + sys.argv[1] + " with parallel fingers merged by layout/merge_fingers.py\n")
        fh.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
