"""Tuning curves: coverage, overlap, Kvco ratio and amplitude of the four bands.

Usage: python3 -m meas.tune DIR --tau-ns T [--grid ci|full] [--table FILE]

Reads DIR/tune_b{B}_v{V}.dat (time, v(outp), v(outn)) for band codes B = 0..3
(b1b0 as an integer, 0 the highest band) and every Vctrl of the grid; a
missing, repeated or off-grid point fails. Grid ci (the default, 19 points a
band): 0.30, 0.40, 0.50 to 1.20 V in 50 mV steps, 1.30, 1.40. Grid full (26
points, the specification's sweep): 0.20 to 1.40 V in 50 mV steps and 1.50.
Each point's frequency is taken only once settled (meas.core: three
20-cycle windows spaced max(tau, 20 cycles), agreement and
projected drift within 1e-4); amplitude per side is half the peak-to-peak of
v(outp) and of v(outn) over the last window. With --table FILE the
frequencies go to FILE (band, vctrl_v, f_hz) for the model's fit (meas.model).

Fails on a band whose frequency does not fall strictly at every grid step
from 0.30 to 1.40 V. Figures:
  f_low_ghz    lowest frequency of the four bands, Vctrl 0.3..1.4 V
  f_high_ghz   highest frequency of the four bands, Vctrl 0.3..1.4 V
  overlap_mhz  min over k of f(band k+1, 0.3 V) - f(band k, 1.4 V)
  kvco_ratio   worst band's max/min |Kvco| over the 14 50-mV intervals in 0.5..1.2 V
  amp_min_v    least amplitude per side over every point
"""

from __future__ import annotations

import numpy as np

from . import cli
from .core import tank_point
from .wave import MeasError, read_wrdata

BANDS = (0, 1, 2, 3)
GRIDS = {
    "ci": (0.30, 0.40) + tuple(round(0.50 + 0.05 * k, 2) for k in range(15)) + (1.30, 1.40),
    "full": tuple(round(0.20 + 0.05 * k, 2) for k in range(25)) + (1.50,),
}
GRID = GRIDS["ci"]
COVER = (0.30, 1.40)        # coverage, overlap and monotonic check
KVCO = (0.50, 1.20)         # Kvco ratio range


def _in(v, lo_hi):
    return (v >= lo_hi[0] - 1e-9) & (v <= lo_hi[1] + 1e-9)


def band_figures(volts, freqs):
    """Check one band and return (kvco list Hz/V over the Kvco range, ratio).

    ``volts`` ascending. Raises MeasError if f does not fall strictly at every
    step inside 0.30..1.40 V.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    c = _in(volts, COVER)
    vc, fc = volts[c], freqs[c]
    bad = np.nonzero(np.diff(fc) >= 0)[0]
    if bad.size:
        lines = [f"Vctrl {vc[i]:.2f} -> {vc[i + 1]:.2f} V: {fc[i] / 1e9:.5f} ->"
                 f" {fc[i + 1] / 1e9:.5f} GHz" for i in bad]
        raise MeasError("frequency does not fall strictly (non-monotonic band): "
                        + "; ".join(lines))
    k = _in(volts, KVCO)
    kv = np.diff(freqs[k]) / np.diff(volts[k])
    if kv.size != 14:
        raise MeasError(f"{kv.size} Kvco intervals in {KVCO[0]}..{KVCO[1]} V, expected 14")
    a = np.abs(kv)
    return kv, float(a.max() / a.min())


def coverage(f_by_band, volts):
    """(f_low, f_high, overlap) in Hz from {band: freqs over ``volts``}."""
    volts = np.asarray(volts, dtype=float)
    c = _in(volts, COVER)
    i03 = int(np.argmin(np.abs(volts - COVER[0])))
    i14 = int(np.argmin(np.abs(volts - COVER[1])))
    allf = np.concatenate([np.asarray(f_by_band[b])[c] for b in BANDS])
    overlap = min(f_by_band[b + 1][i03] - f_by_band[b][i14] for b in BANDS[:-1])
    return float(allf.min()), float(allf.max()), float(overlap)


def measure(d, tau, table=None, grid=GRID):
    files = cli.band_volt_files(d, "tune", {(b, v) for b in BANDS for v in grid})
    points, errors = {}, []
    for key in sorted(files):
        try:
            rec = read_wrdata(files[key], ["v(outp)", "v(outn)"])
            points[key] = tank_point(rec, tau, what=str(files[key]))
        except MeasError as exc:
            errors.append(str(exc))
    if errors:
        raise MeasError("\n".join(errors))

    volts = np.array(grid)
    f_by_band, ratios, failures = {}, {}, []
    for b in BANDS:
        f = np.array([points[(b, v)].f for v in grid])
        f_by_band[b] = f
        lines = [f"band {b} (b1b0 {b:02b}), tau {tau * 1e9:g} ns",
                 " Vctrl V   f GHz      Kvco MHz/V  amp_p V  amp_n V  spread ppm  proj ppm"]
        for i, v in enumerate(grid):
            p = points[(b, v)]
            kv = "" if i == 0 else f"{(f[i] - f[i - 1]) / (v - grid[i - 1]) / 1e6:9.1f}"
            lines.append(f" {v:5.2f}     {p.f / 1e9:.6f}  {kv:>10s}  {p.amp_p:7.4f}"
                         f"  {p.amp_n:7.4f}  {p.settling.spread * 1e6:10.2f}"
                         f"  {p.settling.projected * 1e6:8.2f}")
        try:
            kvs, ratios[b] = band_figures(volts, f)
            a = np.abs(kvs) / 1e6
            lines.append(f" |Kvco| over {KVCO[0]}..{KVCO[1]} V: min {a.min():.1f},"
                         f" max {a.max():.1f} MHz/V, ratio {ratios[b]:.4f}")
        except MeasError as exc:
            failures.append(f"band {b}: {exc}")
            lines.append(f" FAIL: {exc}")
        cli.table(lines + [""])
    if failures:
        raise MeasError("\n".join(failures))
    if table:
        with open(table, "w") as out:
            out.write("band,vctrl_v,f_hz\n")
            for b in BANDS:
                for v, f in zip(grid, f_by_band[b]):
                    out.write(f"{b},{v:.2f},{f:.6f}\n")

    f_low, f_high, overlap = coverage(f_by_band, volts)
    amp_min = min(p.amp for p in points.values())
    worst = max(ratios, key=ratios.get)
    cli.table([f"worst Kvco ratio: band {worst}; least amplitude per side {amp_min:.4f} V"])
    return [("f_low_ghz", f_low / 1e9), ("f_high_ghz", f_high / 1e9),
            ("overlap_mhz", overlap / 1e6), ("kvco_ratio", ratios[worst]),
            ("amp_min_v", amp_min)]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.tune", __doc__)
        ap.add_argument("dir", type=cli.directory, help="run folder with tune_b{B}_v{V}.dat")
        ap.add_argument("--tau-ns", type=cli.positive, required=True,
                        help="slowest bias time constant of the design, ns")
        ap.add_argument("--grid", choices=sorted(GRIDS), default="ci",
                        help="sweep grid: ci (19 points a band) or full (26)")
        ap.add_argument("--table", help="also write the frequencies here (band,vctrl_v,f_hz)")
        a = ap.parse_args(argv)
        return measure(a.dir, a.tau_ns * 1e-9, a.table, GRIDS[a.grid])
    return cli.run("meas.tune", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
