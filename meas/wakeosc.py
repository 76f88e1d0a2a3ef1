"""Oscillating wake: pd falling, then en, to the frequency within 0.1%.

Usage: python3 -m meas.wakeosc DIR --t-pd-ns 50

Reads DIR/wakeosc_d{D}.dat (time, v(outp), v(outn)), en raised D ns after pd
falls at --t-pd-ns, and DIR/wakeosc_ref.dat, the same band and vctrl started
by en from standby. The reference frequency is that of the reference run's
last 20 whole cycles. In each wake run the frequency is taken over 10 whole
cycles at every rising crossing of v(outp) - v(outn); the run is within
tolerance from the end of the last window more than 1e-3 off the reference.
Its last 20 cycles must agree with the reference within 1e-4, or it fails.
Prints, per run, that time from pd falling and from en; figure
wake_osc_us, the time from pd falling in the run with en raised at once
(D = 0, which must be present). Not a CI bench: make wake-osc runs it.
"""

from __future__ import annotations

import re

import numpy as np

from . import cli
from .core import crossings
from .wave import MeasError, read_wrdata

TOL = 1e-3
FINAL_TOL = 1e-4
WIN = 10
FINAL = 20


def last_cycles_f(tc, n):
    if tc.size < n + 1:
        raise MeasError(f"only {tc.size - 1} whole cycles")
    return n / (tc[-1] - tc[-1 - n])


def measure(d, t_pd):
    ref = read_wrdata(d / "wakeosc_ref.dat", ["v(outp)", "v(outn)"])
    f_ref = last_cycles_f(crossings(ref["time"], ref["v(outp)"] - ref["v(outn)"]), FINAL)
    runs = sorted((int(m.group(1)), p) for p in d.iterdir()
                  if (m := re.match(r"^wakeosc_d(\d+)\.dat$", p.name)))
    if not runs:
        raise MeasError(f"{d}: no wakeosc_d*.dat")
    lines = [f"reference from standby {f_ref * 1e-9:.6f} GHz",
             " en after pd ns  ok after pd us  ok after en ns"]
    first = None
    for dly, p in runs:
        rec = read_wrdata(p, ["v(outp)", "v(outn)"])
        tc = crossings(rec["time"], rec["v(outp)"] - rec["v(outn)"])
        f_end = last_cycles_f(tc, FINAL)
        if abs(f_end / f_ref - 1) > FINAL_TOL:
            raise MeasError(f"{p}: ends at {f_end * 1e-9:.6f} GHz, not within {FINAL_TOL:g}"
                            f" of the reference")
        f = WIN / (tc[WIN:] - tc[:-WIN])
        bad = np.nonzero(np.abs(f / f_ref - 1) > TOL)[0]
        t_ok = tc[bad[-1] + WIN] if bad.size else tc[WIN]
        t_en = t_pd + dly * 1e-9
        lines.append(f" {dly:13d}  {(t_ok - t_pd) * 1e6:13.4f}  {(t_ok - t_en) * 1e9:14.2f}")
        if dly == 0:
            first = t_ok - t_pd
    cli.table(lines)
    if first is None:
        raise MeasError(f"{d}: no run with en raised at once (wakeosc_d0.dat)")
    return [("wake_osc_us", first * 1e6)]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.wakeosc", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--t-pd-ns", type=cli.positive, required=True)
        a = ap.parse_args(argv)
        return measure(a.dir, a.t_pd_ns * 1e-9)
    return cli.run("meas.wakeosc", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
