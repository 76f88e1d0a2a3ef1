"""Reading ngspice ``wrdata`` files and checking that a record is whole.

Format (ngspice 45, with ``set wr_singlescale`` and ``set wr_vecnames``): one
header line of vector names, then one row per time point, columns separated
by blanks, for example::

     time            v(outp)         v(outn)         i(vdd)
     0.00000000e+00  9.00000000e-01  9.00000000e-01 -1.80000000e-03

Names are written as the deck wrote them: ``v(outp)`` or ``outp``,
``i(vdd)`` or ``vdd#branch``; both spellings are accepted, case-insensitive.
Eight decimals are written by default (``set numdgt=12`` gives more, which
long runs with tiny steps may need so that time stays strictly increasing).

Anything else fails with :class:`MeasError`: no header, a repeated ``time``
column (``wr_singlescale`` not set), a missing vector, a row with a different
number of fields or a last row without its end of line (a file cut while
written), a number that does not parse, a NaN or infinity, or a time that
does not strictly increase.
"""

from __future__ import annotations

import warnings
from pathlib import Path

import numpy as np


class MeasError(Exception):
    """A measurement that cannot be made; the CLI prints it and exits non-zero."""


def _aliases(name: str) -> list[str]:
    """Spellings under which ngspice may have written the vector ``name``."""
    name = name.lower()
    out = [name]
    if name.startswith("v(") and name.endswith(")"):
        out.append(name[2:-1])
    if name.startswith("i(") and name.endswith(")"):
        out.append(name[2:-1] + "#branch")
    return out


def read_wrdata(path, names) -> dict[str, np.ndarray]:
    """Read a wrdata file and return ``{name: column}`` for ``time`` and ``names``.

    ``names`` are canonical spellings, e.g. ``["v(outp)", "v(outn)"]``. The
    record is checked with :func:`check_record` before it is returned.
    """
    path = Path(path)
    try:
        with path.open("r") as fh:
            header = fh.readline()
    except OSError as exc:
        raise MeasError(f"{path}: cannot read: {exc.strerror}") from None
    cols = [c.lower() for c in header.split()]
    if not cols:
        raise MeasError(f"{path}: empty file (no header line)")
    try:
        float(cols[0])
        raise MeasError(f"{path}: first line is data, not vector names (set wr_vecnames)")
    except ValueError:
        pass
    if cols[0] != "time":
        raise MeasError(f"{path}: first column is '{cols[0]}', expected 'time'")
    if cols.count("time") != 1:
        raise MeasError(f"{path}: 'time' appears {cols.count('time')} times (set wr_singlescale)")
    if len(set(cols)) != len(cols):
        raise MeasError(f"{path}: repeated vector names in header: {header.strip()}")
    index = {}
    for want in names:
        hits = [cols.index(a) for a in _aliases(want) if a in cols]
        if len(hits) != 1:
            raise MeasError(f"{path}: vector {want} not in header (found: {' '.join(cols)})")
        index[want] = hits[0]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float)
    except UserWarning:
        raise MeasError(f"{path}: no data rows") from None
    except ValueError as exc:
        why = str(exc).split("; use `usecols`")[0]
        raise MeasError(f"{path}: unreadable data (file cut or corrupt?): {why}") from None
    if data.shape[1] != len(cols):
        raise MeasError(f"{path}: {data.shape[1]} data columns but {len(cols)} names in header")
    if not ends_with_newline(path):
        raise MeasError(f"{path}: last row has no end of line (file cut while written?)")
    out = {"time": data[:, 0]}
    for want, k in index.items():
        out[want] = data[:, k]
    check_record(out, str(path))
    return out


def ends_with_newline(path) -> bool:
    """True if the file's last byte is a newline (ngspice ends every row with one)."""
    with Path(path).open("rb") as fh:
        fh.seek(0, 2)
        if fh.tell() == 0:
            return False
        fh.seek(-1, 2)
        return fh.read(1) == b"\n"


def check_record(rec: dict[str, np.ndarray], what: str = "record") -> None:
    """Fail unless every column is finite and time strictly increases.

    Rows are reported 1-based among the data rows (header excluded).
    """
    t = np.asarray(rec["time"], dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise MeasError(f"{what}: fewer than 3 time points")
    for name, col in rec.items():
        col = np.asarray(col)
        if col.shape != t.shape:
            raise MeasError(f"{what}: column {name} has {col.size} points, time has {t.size}")
        bad = np.nonzero(~np.isfinite(col))[0]
        if bad.size:
            raise MeasError(f"{what}: {name} is not finite (NaN or inf) at data row {bad[0] + 1}"
                            f" (t = {t[bad[0]]:.6g} s); {bad.size} such rows")
    dt = np.diff(t)
    bad = np.nonzero(dt <= 0)[0]
    if bad.size:
        i = bad[0]
        raise MeasError(f"{what}: time does not increase at data row {i + 2}"
                        f" ({t[i]:.9g} -> {t[i + 1]:.9g} s); a second run appended, or too few"
                        f" digits for the step (set numdgt=12)")
