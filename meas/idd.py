"""Supply current per band, in standby and in power-down.

Usage: python3 -m meas.idd DIR --tau-ns T

Reads DIR/idd_b{B}.dat (time, v(outp), v(outn), i(vdd)) for B = 0..3, and
DIR/idd_standby.dat (time, i(vdd)), DIR/idd_pd_en0.dat and idd_pd_en1.dat
(time, i(vdd), v(iref)); every file is required. ngspice's i(vdd) is negative when the source delivers
current. The average of i(vdd) is taken over whole cycles of
v(outp) - v(outn) (between rising zero crossings): three windows of 20 whole
cycles with ends max(tau, 20 cycles) apart must agree, and the projected
remaining drift must stay, within 1e-3 (meas.core rule); the value is the
last window's, i.e. the last 20 whole cycles. A run whose average i(vdd) is
not negative fails (source not delivering: check its orientation). Figure:
idd_ma, the worst band (largest current), positive.

Standby and power-down hold no oscillation: the current is the time average
of -i(vdd) over the last quarter of the run, and the quarter before it must
agree within 1e-3 of it or 1 nA, whichever is larger. Figures:
idd_standby_ma, and idd_pd_ua, the larger of power-down with en low and
with en high. A power-down current below -1 nA (vdd taking current) fails.
"""

from __future__ import annotations

import numpy as np

from . import cli
from .core import IDD_TOL, crossings, settle_cycle_mean
from .wave import MeasError, read_wrdata

BANDS = (0, 1, 2, 3)
MODES = ("standby", "pd_en0", "pd_en1")
STILL_ABS = 1e-9


def idd_run(rec, tau, what="idd"):
    """Settled supply current in A (positive when delivered). Raises MeasError."""
    t = rec["time"]
    tc = crossings(t, rec["v(outp)"] - rec["v(outn)"])
    s = settle_cycle_mean(t, rec["i(vdd)"], tc, tau, IDD_TOL, what=f"{what}: i(vdd) average")
    i = s.require()
    if i >= 0:
        raise MeasError(f"{what}: average i(vdd) is {i * 1e3:.4g} mA, not negative: the source"
                        f" does not deliver current (orientation?)")
    return -i, s


def still_run(rec, what):
    """Average supply current of a run without oscillation, A (positive delivered)."""
    t, i = rec["time"], -rec["i(vdd)"]
    span = t[-1] - t[0]
    q = [t[0] + span * k / 4 for k in (2, 3, 4)]
    a = cycle_free_mean(t, i, q[0], q[1])
    b = cycle_free_mean(t, i, q[1], q[2])
    if abs(a - b) > max(IDD_TOL * abs(b), STILL_ABS):
        raise MeasError(f"{what}: current not settled: {a * 1e6:.6g} uA then {b * 1e6:.6g} uA"
                        f" over the last two quarters")
    if b < -STILL_ABS:
        raise MeasError(f"{what}: average current {b * 1e6:.4g} uA flows into vdd")
    return b


def cycle_free_mean(t, y, a, b):
    """Time average of y over [a, b], trapezoidal between the points inside."""
    k = (t >= a) & (t <= b)
    if np.count_nonzero(k) < 3:
        raise MeasError(f"fewer than 3 points between {a:.4g} and {b:.4g} s")
    return float(np.trapezoid(y[k], t[k]) / (t[k][-1] - t[k][0]))


def measure(d, tau):
    paths = {b: d / f"idd_b{b}.dat" for b in BANDS}
    paths.update({m: d / f"idd_{m}.dat" for m in MODES})
    missing = [str(p) for p in paths.values() if not p.is_file()]
    if missing:
        raise MeasError("missing: " + ", ".join(missing))
    res, errors = {}, []
    pin = {}
    for b, p in paths.items():
        try:
            if b in BANDS:
                res[b] = idd_run(read_wrdata(p, ["v(outp)", "v(outn)", "i(vdd)"]), tau, str(p))
            elif b == "standby":
                res[b] = still_run(read_wrdata(p, ["i(vdd)"]), str(p))
            else:
                rec = read_wrdata(p, ["i(vdd)", "v(iref)"])
                res[b] = still_run(rec, str(p))
                pin[b] = rec["v(iref)"][-1]
        except MeasError as exc:
            errors.append(str(exc))
    if errors:
        raise MeasError("\n".join(errors))
    lines = [f"supply current over the last 20 whole cycles, tau {tau * 1e9:g} ns",
             " band  idd mA    spread ppm  proj ppm"]
    for b in BANDS:
        i, s = res[b]
        lines.append(f" {b:4d}  {i * 1e3:8.4f}  {s.spread * 1e6:10.1f}  {s.projected * 1e6:8.1f}")
    worst = max(BANDS, key=lambda b: res[b][0])
    lines.append(f" worst band {worst}")
    pd = max(res["pd_en0"], res["pd_en1"])
    lines += [f"standby (en low) {res['standby'] * 1e3:.4f} mA",
              f"power-down, en low {res['pd_en0'] * 1e6:.4f} uA, en high {res['pd_en1'] * 1e6:.4f} uA;"
              f" iref pin {pin['pd_en0'] * 1e3:.2f} and {pin['pd_en1'] * 1e3:.2f} mV"]
    cli.table(lines)
    return [("idd_ma", res[worst][0] * 1e3), ("idd_standby_ma", res["standby"] * 1e3),
            ("idd_pd_ua", pd * 1e6)]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.idd", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--tau-ns", type=cli.positive, required=True)
        a = ap.parse_args(argv)
        return measure(a.dir, a.tau_ns * 1e-9)
    return cli.run("meas.idd", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
