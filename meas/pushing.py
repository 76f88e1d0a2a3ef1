"""Frequency pushing per band.

Usage: python3 -m meas.pushing DIR --dv 0.05 --tau-ns T

Reads DIR/push_b{B}_lo.dat and DIR/push_b{B}_hi.dat (time, v(outp), v(outn);
supply vdd - dv/2 and vdd + dv/2) for B = 0..3; every file is required. Each
frequency is the settled one (meas.core rule, 1e-4). Pushing per band is
|f_hi - f_lo| / dv. Figure: pushing_mhz_v, the worst band.

Note: a settled frequency may still be off by up to 1e-4 (0.24 MHz at
2.4 GHz) before the drifts of the two runs cancel; the table prints each
run's projected remaining drift so the bound can be read.
"""

from __future__ import annotations

from . import cli
from .core import tank_point
from .wave import MeasError, read_wrdata

BANDS = (0, 1, 2, 3)


def measure(d, dv, tau):
    paths = {(b, s): d / f"push_b{b}_{s}.dat" for b in BANDS for s in ("lo", "hi")}
    missing = [str(p) for p in paths.values() if not p.is_file()]
    if missing:
        raise MeasError("missing: " + ", ".join(missing))
    pts, errors = {}, []
    for key, p in paths.items():
        try:
            pts[key] = tank_point(read_wrdata(p, ["v(outp)", "v(outn)"]), tau, what=str(p))
        except MeasError as exc:
            errors.append(str(exc))
    if errors:
        raise MeasError("\n".join(errors))
    push = {b: abs(pts[(b, "hi")].f - pts[(b, "lo")].f) / dv / 1e6 for b in BANDS}
    lines = [f"pushing, dv {dv * 1e3:g} mV, tau {tau * 1e9:g} ns",
             " band  f_lo GHz   f_hi GHz   MHz/V    proj ppm lo/hi"]
    for b in BANDS:
        lo, hi = pts[(b, "lo")], pts[(b, "hi")]
        lines.append(f" {b:4d}  {lo.f / 1e9:.6f}  {hi.f / 1e9:.6f}  {push[b]:7.2f}"
                     f"  {lo.settling.projected * 1e6:.2f}/{hi.settling.projected * 1e6:.2f}")
    worst = max(push, key=push.get)
    lines.append(f" worst band {worst}")
    cli.table(lines)
    return [("pushing_mhz_v", push[worst])]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.pushing", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--dv", type=cli.positive, required=True, help="supply step hi - lo, V")
        ap.add_argument("--tau-ns", type=cli.positive, required=True)
        a = ap.parse_args(argv)
        return measure(a.dir, a.dv, a.tau_ns * 1e-9)
    return cli.run("meas.pushing", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
