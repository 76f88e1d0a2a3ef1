"""Cut one stepped transient into one record a hold.

Usage: python3 -m meas.split RECORD SCHEDULE PREFIX

RECORD is an ngspice wrdata file (time first); SCHEDULE a csv with the
header ``vctrl_v,t_start_s,t_end_s`` and one row a hold, in time order. Each
hold's rows, t_start <= time <= t_end, go to PREFIX_v{vctrl:.2f}.dat under
RECORD's own header, so meas.tune reads every point as a record of its own.
Fails on a schedule that is empty, overlapping, out of order, repeats a
Vctrl, ends after the record, or leaves a hold with fewer than two rows.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import cli
from .wave import MeasError, read_wrdata


def read_schedule(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise MeasError(f"{path}: cannot read: {exc.strerror}") from None
    if not lines or lines[0].strip() != "vctrl_v,t_start_s,t_end_s":
        raise MeasError(f"{path}: header is not vctrl_v,t_start_s,t_end_s")
    if not path.read_text().endswith("\n"):
        raise MeasError(f"{path}: last line has no end of line (file cut)")
    holds = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            v, t0, t1 = (float(x) for x in fields)
        except ValueError:
            raise MeasError(f"{path}:{n}: not three numbers: {line!r}") from None
        if len(fields) != 3 or not all(math.isfinite(x) for x in (v, t0, t1)):
            raise MeasError(f"{path}:{n}: not three finite numbers: {line!r}")
        if t1 <= t0:
            raise MeasError(f"{path}:{n}: hold ends at or before its start")
        if holds and t0 < holds[-1][2]:
            raise MeasError(f"{path}:{n}: hold starts before the previous one ends")
        if any(abs(v - h[0]) < 1e-6 for h in holds):
            raise MeasError(f"{path}:{n}: Vctrl {v:g} V held twice")
        holds.append((v, t0, t1))
    if not holds:
        raise MeasError(f"{path}: no holds")
    return holds


def split(record, schedule, prefix):
    holds = read_schedule(schedule)
    t = read_wrdata(record, [])["time"]
    if holds[-1][2] > t[-1] * (1 + 1e-9):
        raise MeasError(f"{record}: ends at {t[-1] * 1e9:.3f} ns, before the last hold's end"
                        f" at {holds[-1][2] * 1e9:.3f} ns")
    with open(record) as fh:
        header = fh.readline()
        rows = fh.readlines()
    written = []
    for v, t0, t1 in holds:
        i0 = int(np.searchsorted(t, t0 * (1 - 1e-12), "left"))
        i1 = int(np.searchsorted(t, t1 * (1 + 1e-12), "right"))
        if i1 - i0 < 2:
            raise MeasError(f"{record}: fewer than two rows in the hold at Vctrl {v:g} V")
        out = Path(f"{prefix}_v{v:.2f}.dat")
        with out.open("w") as fh:
            fh.write(header)
            fh.writelines(rows[i0:i1])
        written.append(out)
    return written


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.split", __doc__)
        ap.add_argument("record")
        ap.add_argument("schedule")
        ap.add_argument("prefix")
        a = ap.parse_args(argv)
        files = split(a.record, a.schedule, a.prefix)
        cli.table([f"{len(files)} holds from {a.record}"])
        return []
    return cli.run("meas.split", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
