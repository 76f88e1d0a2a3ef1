"""Supply current per band.

Usage: python3 -m meas.idd DIR --tau-ns T

Reads DIR/idd_b{B}.dat (time, v(outp), v(outn), i(vdd)) for B = 0..3; every
file is required. ngspice's i(vdd) is negative when the source delivers
current. The average of i(vdd) is taken over whole cycles of
v(outp) - v(outn) (between rising zero crossings): three windows of 20 whole
cycles with ends max(tau, 20 cycles) apart must agree, and the projected
remaining drift must stay, within 1e-3 (meas.core rule); the value is the
last window's, i.e. the last 20 whole cycles. A run whose average i(vdd) is
not negative fails (source not delivering: check its orientation). Figure:
idd_ma, the worst band (largest current), positive.
"""

from __future__ import annotations

from . import cli
from .core import IDD_TOL, crossings, settle_cycle_mean
from .wave import MeasError, read_wrdata

BANDS = (0, 1, 2, 3)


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


def measure(d, tau):
    paths = {b: d / f"idd_b{b}.dat" for b in BANDS}
    missing = [str(p) for p in paths.values() if not p.is_file()]
    if missing:
        raise MeasError("missing: " + ", ".join(missing))
    res, errors = {}, []
    for b, p in paths.items():
        try:
            res[b] = idd_run(read_wrdata(p, ["v(outp)", "v(outn)", "i(vdd)"]), tau, str(p))
        except MeasError as exc:
            errors.append(str(exc))
    if errors:
        raise MeasError("\n".join(errors))
    lines = [f"supply current over the last 20 whole cycles, tau {tau * 1e9:g} ns",
             " band  idd mA    spread ppm  proj ppm"]
    for b in BANDS:
        i, s = res[b]
        lines.append(f" {b:4d}  {i * 1e3:8.4f}  {s.spread * 1e6:10.1f}  {s.projected * 1e6:8.1f}")
    worst = max(res, key=lambda b: res[b][0])
    lines.append(f" worst band {worst}")
    cli.table(lines)
    return [("idd_ma", res[worst][0] * 1e3)]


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
