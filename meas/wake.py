"""Wake from power-down: pd falling to the ladder taps settled, en low.

Usage: python3 -m meas.wake DIR --tol-mv T

Reads DIR/wake_op.txt (lines 'name value': tap1 tap2 ltop pb, the settled
bias from an operating point with pd low) and DIR/wake_tran.dat (time, pd,
the three taps, pb, lg, wk, iref) from a transient that starts in
power-down. pd must fall through vdd/2 exactly once; that time is t0. The
taps set where each varactor segment turns on, so a tap off by dV moves the
frequency by at most |Kvco| dV: T = 5 mV is 0.1% at 2.1 GHz with |Kvco|
up to 420 MHz/V.

Figures: wake_us, the last time after t0 at which any tap is more than T
from its settled value (linear between points), less t0; pd_tap_max_mv,
the highest tap 20 ns before t0 (power-down holds them at vss). Fails if a
file, a name or a number is missing, if pd does not fall once or falls
within 20 ns of the start, if the taps
end the run more than T/10 from their settled values, or if they are never
out of tolerance after t0 (the run did not start in power-down).
"""

from __future__ import annotations

import math

import numpy as np

from . import cli
from .wave import MeasError, read_wrdata

TAPS = ("tap1", "tap2", "ltop")
PRE = 20e-9
OP_NAMES = TAPS + ("pb",)
VECS = {"tap1": "xdut.xvar.tap1", "tap2": "xdut.xvar.tap2", "ltop": "xdut.ltop",
        "pb": "xdut.xmir.pb", "lg": "xdut.xmir.lg", "wk": "xdut.xmir.wk", "iref": "iref",
        "pd": "pd"}


def read_op(path):
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    vals = {}
    for k, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if len(f) != 2 or f[0] not in OP_NAMES:
            raise MeasError(f"{path}: line {k} is not 'name value' with a known name: {line!r}")
        if f[0] in vals:
            raise MeasError(f"{path}: {f[0]} given twice")
        try:
            v = float(f[1])
        except ValueError:
            raise MeasError(f"{path}: line {k}: {f[1]!r} is not a number") from None
        if not math.isfinite(v):
            raise MeasError(f"{path}: line {k}: {f[0]} is not finite")
        vals[f[0]] = v
    missing = [n for n in OP_NAMES if n not in vals]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    return vals


def last_out(t, err, tol, i0):
    """Time after index i0 at which err last falls to tol (linear); None if never above."""
    above = np.nonzero(err[i0:] > tol)[0]
    if above.size == 0:
        return None
    j = i0 + above[-1]
    if j + 1 >= t.size:
        return math.inf
    return t[j] + (t[j + 1] - t[j]) * (err[j] - tol) / (err[j] - err[j + 1])


def measure(d, tol):
    op = read_op(d / "wake_op.txt")
    p = d / "wake_tran.dat"
    if not p.is_file():
        raise MeasError(f"{p}: missing")
    rec = read_wrdata(p, list(VECS.values()))
    t = rec["time"]
    pd = rec["pd"]
    half = 0.5 * pd[0]
    if not pd[0] > 1.0:
        raise MeasError(f"{p}: pd starts at {pd[0]:.4g} V, not high")
    s = np.signbit(pd - half)
    flips = np.nonzero(s[1:] != s[:-1])[0]
    if flips.size != 1:
        raise MeasError(f"{p}: pd crosses vdd/2 {flips.size} times, not once")
    i = flips[0]
    t0 = t[i] + (t[i + 1] - t[i]) * (pd[i] - half) / (pd[i] - pd[i + 1])
    i0 = i + 1
    pre = np.nonzero(t <= t0 - PRE)[0]
    if pre.size == 0:
        raise MeasError(f"{p}: pd falls {(t0 - t[0]) * 1e9:.3g} ns after the start, under"
                        f" {PRE * 1e9:g} ns of power-down to read")
    ip = pre[-1]
    err = np.max([np.abs(rec[VECS[n]] - op[n]) for n in TAPS], axis=0)
    end = err[-1]
    if end > tol / 10:
        raise MeasError(f"{p}: the taps end {end * 1e3:.3g} mV from their settled values,"
                        f" over a tenth of the {tol * 1e3:g} mV tolerance: not settled by the run's end")
    tw = last_out(t, err, tol, i0)
    if tw is None:
        raise MeasError(f"{p}: the taps are never {tol * 1e3:g} mV out after pd falls:"
                        f" the run did not start in power-down")
    pd_tap = max(rec[VECS[n]][ip] for n in TAPS)
    pb_t = last_out(t, np.abs(rec[VECS["pb"]] - op["pb"]), 0.01, i0)
    wk = rec[VECS["wk"]]
    low = np.nonzero((t > t0) & (wk < 1.0))[0]
    lines = [f"settled bias, pd low: tap1 {op['tap1']:.4f} V, tap2 {op['tap2']:.4f} V,"
             f" ltop {op['ltop']:.4f} V, pb {op['pb']:.4f} V",
             f"pd falls at {t0 * 1e9:.2f} ns; 20 ns before, taps at most {pd_tap * 1e3:.3f} mV,"
             f" iref pin {rec['iref'][ip] * 1e3:.3f} mV",
             f"pb within 10 mV after {(pb_t - t0) * 1e6:.3f} us" if pb_t is not None else "pb never 10 mV out",
             f"bypass gate wk under 1.0 V after "
             + (f"{(t[low[0]] - t0) * 1e6:.3f} us" if low.size else "the run's end"),
             f"taps within {tol * 1e3:g} mV after {(tw - t0) * 1e6:.4f} us;"
             f" at the run's end {end * 1e3:.4f} mV"]
    cli.table(lines)
    return [("wake_us", (tw - t0) * 1e6), ("pd_tap_max_mv", pd_tap * 1e3)]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.wake", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--tol-mv", type=cli.positive, required=True)
        a = ap.parse_args(argv)
        return measure(a.dir, a.tol_mv * 1e-3)
    return cli.run("meas.wake", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
