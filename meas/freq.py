"""Settled frequency and amplitude of one tank record (a diagnostic; no signoff row).

Usage: python3 -m meas.freq FILE --tau-ns T

FILE holds time, v(outp), v(outn). Prints the three settling windows, then
f_ghz (settled frequency) and amp_v (least amplitude per side). Fails like
meas.tune does on one point.
"""

from __future__ import annotations

from pathlib import Path

from . import cli
from .core import tank_point
from .wave import read_wrdata


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.freq", __doc__)
        ap.add_argument("file", type=Path)
        ap.add_argument("--tau-ns", type=cli.positive, required=True)
        a = ap.parse_args(argv)
        rec = read_wrdata(a.file, ["v(outp)", "v(outn)"])
        p = tank_point(rec, a.tau_ns * 1e-9, what=str(a.file))
        s = p.settling
        cli.table([f"{a.file}: windows (ns, GHz)"]
                  + [f" {w.t0 * 1e9:9.3f} .. {w.t1 * 1e9:9.3f}  {w.value / 1e9:.7f}"
                     for w in s.windows]
                  + [f" spread {s.spread * 1e6:.2f} ppm, projected drift"
                     f" {s.projected * 1e6:.2f} ppm"
                     f" (decay ratio {s.rho:.4g} from the {s.rho_source})",
                     f" amplitude per side {p.amp_p:.4f} / {p.amp_n:.4f} V"])
        return [("f_ghz", p.f / 1e9), ("amp_v", p.amp)]
    return cli.run("meas.freq", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
