"""Slew, capacitance and fanout violations from one corner's sta log of flow/flow.sh.

Usage: python3 flow/check_types.py STA_LOG

The log holds, between marker lines, report_check_types with every check's
worst pin ("sta: check_types"), the same with -violators ("sta: violators"),
and OpenSTA's own counts ("sta: counts slew N cap N fanout N"). Prints the
three counts. Fails on a missing block or section, a line it does not read,
a check without a limit (no worst pin), or counts that disagree with the
violators listed.
"""

import re
import sys

KINDS = {"max slew": "slew", "max capacitance": "cap", "max fanout": "fanout"}
HEADER = re.compile(r"^Pin\s+Limit\s+\S+\s+Slack$")
NUM = r"-?\d+(?:\.\d+)?"
ROW = re.compile(rf"^\S+\s+{NUM}\s+{NUM}\s+{NUM} \((MET|VIOLATED)\)$")
COUNTS = re.compile(r"^sta: counts slew (\d+) cap (\d+) fanout (\d+)$")


def block(lines, name):
    try:
        a, b = lines.index(f"sta: {name}"), lines.index(f"sta: {name} done")
    except ValueError:
        raise ValueError(f"no {name} block") from None
    return [line for line in lines[a + 1:b] if line.strip()]


def sections(lines):
    """{section: [MET or VIOLATED for each row]}"""
    out, rows, i = {}, None, 0
    while i < len(lines):
        line = lines[i]
        if line in KINDS:
            if line in out:
                raise ValueError(f"{line} twice")
            if i + 2 >= len(lines) or not HEADER.match(lines[i + 1]) or not re.fullmatch(r"-+", lines[i + 2]):
                raise ValueError(f"{line}: no table header")
            rows = out[line] = []
            i += 3
            continue
        m = ROW.match(line)
        if rows is None or not m:
            raise ValueError(f"unread line: {line!r}")
        rows.append(m.group(1))
        i += 1
    return out


def counts(text):
    lines = text.splitlines()
    worst = sections(block(lines, "check_types"))
    listed = sections(block(lines, "violators"))
    for kind in KINDS:
        if len(worst.get(kind, [])) != 1:
            raise ValueError(f"{kind}: no worst pin (no limit?)")
    if any(s != "VIOLATED" for rows in listed.values() for s in rows):
        raise ValueError("a met row among the violators")
    found = [m for m in map(COUNTS.match, lines) if m]
    if len(found) != 1:
        raise ValueError("no single counts line")
    sta = dict(zip(KINDS.values(), map(int, found[0].groups())))
    for kind, short in KINDS.items():
        n = len(listed.get(kind, []))
        if n != sta[short]:
            raise ValueError(f"{kind}: {n} violators listed, sta counts {sta[short]}")
        if (n > 0) != (worst[kind][0] == "VIOLATED"):
            raise ValueError(f"{kind}: worst pin {worst[kind][0]} with {n} violators")
    return sta["slew"], sta["cap"], sta["fanout"]


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as fh:
            n = counts(fh.read())
    except (OSError, ValueError) as e:
        print(f"check_types: {argv[1]}: {e}", file=sys.stderr)
        return 1
    print(*n)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
