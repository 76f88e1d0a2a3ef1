"""Start-up time to 90% of the final amplitude (review R9).

Usage: python3 -m meas.startup DIR --t-en-ns 5 --amp-floor-v A --tau-ns T
                                [--points B:V,B:V,...]

Reads DIR/startup_b{B}_v{V}.dat (time, v(outp), v(outn)); by default exactly
the architecture's four runs, bands 0 and 3 at Vctrl 0.3 and 1.4 V
(--points 0:0.3,0:1.4,3:0.3,3:1.4); a missing or extra run fails.

Per run, with vd = v(outp) - v(outn) and T its mean period over the last
20 ns (at least 10 regular cycles there, else it did not oscillate):
  envelope  half the peak-to-peak of vd over the 1.25 T before each stamp
            t_en + k T (meas.core.envelope); stamps k >= 2 see only vd after
            enable;
  final     mean envelope over the last 20 ns (the last round(20 ns / T)
            stamps), settled by meas.core's rule with tolerance 1e-2: three
            windows with ends max(tau, 20 ns) apart, all after enable;
  t90       first time the envelope reaches 0.9 final after enable (linear
            between stamps), less t_en; read a quarter to three quarters of
            a period late on a linear rise.
A run fails if: final < A (--amp-floor-v, differential, half the computed
amplitude); the final amplitude is not settled; the envelope at enable
(stamps k = 0 and 1, which hold the kick) is not below 0.1 final; the
envelope never reaches 0.9 final; or the run after enable is shorter than
3 t90. Figure: t90_ns, the worst run (per-run values in the table).
"""

from __future__ import annotations

import argparse

import numpy as np

from . import cli
from .core import (AMP_TOL, MeasError, check_density, check_periods, crossings, envelope,
                   settle_series)
from .wave import read_wrdata

DEFAULT_POINTS = "0:0.3,0:1.4,3:0.3,3:1.4"
FINAL_WINDOW = 20e-9
ENV_LENGTH = 1.25


def points_arg(text):
    out = set()
    for item in text.split(","):
        try:
            b, v = item.split(":")
            point = (int(b), float(v))
            if not np.isfinite(point[1]):
                raise ValueError
            out.add(point)
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad point '{item}' (want B:V, V a finite"
                                             f" number)") from None
    return out


def startup_run(t, vd, t_en, tau, floor, what="startup"):
    """Measure one run; returns a dict (t90 in s and the quantities behind it).

    Raises MeasError listing every check that failed.
    """
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    t_end = t[-1]
    if t_end - t_en < 3 * FINAL_WINDOW:
        raise MeasError(f"{what}: run ends {(t_end - t_en) * 1e9:.1f} ns after enable; too short")
    tc = crossings(t, vd)
    tc = tc[tc >= t_end - FINAL_WINDOW]
    if tc.size < 11:
        raise MeasError(f"{what}: {max(tc.size - 1, 0)} cycles of v(outp)-v(outn) in the last"
                        f" {FINAL_WINDOW * 1e9:g} ns: it does not oscillate")
    period = check_periods(tc, f"{what}, last {FINAL_WINDOW * 1e9:g} ns")
    if t[0] > t_en - ENV_LENGTH * period:
        raise MeasError(f"{what}: record starts at {t[0] * 1e9:.3f} ns, too late to see the"
                        f" envelope at enable ({t_en * 1e9:g} ns)")
    check_density(t, t_en - ENV_LENGTH * period, t_end, period, what)
    ks, stamps, env = envelope(t, vd, period, t_en, ENV_LENGTH)
    i0 = int(np.searchsorted(ks, 0))
    if ks[i0] != 0:
        raise MeasError(f"{what}: no envelope stamp at enable")
    nwin = max(1, round(FINAL_WINDOW / period))
    errors = []
    s = settle_series(stamps, env, nwin, tau, AMP_TOL, i0 + 2, f"{what}: final amplitude")
    final = s.value
    env_en = float(max(env[i0], env[i0 + 1]))
    res = {"final": final, "env_en": env_en, "settling": s, "period": period, "t90": None}
    if final < floor:
        errors.append(f"{what}: final amplitude {final:.4g} V is under the floor {floor:g} V"
                      f" (differential): it did not start")
    if not s.ok:
        errors.append(s.reason)
    if not env_en < 0.1 * final:
        errors.append(f"{what}: envelope at enable {env_en:.4g} V is not below 10% of the final"
                      f" {final:.4g} V")
    hit = np.nonzero(env[i0 + 1:] >= 0.9 * final)[0]
    if hit.size == 0:
        errors.append(f"{what}: the envelope never reaches 90% of the final {final:.4g} V")
    else:
        j = i0 + 1 + int(hit[0])
        e0, e1 = env[j - 1], env[j]
        tx = stamps[j - 1] + (0.9 * final - e0) / (e1 - e0) * period if e1 > e0 else stamps[j]
        res["t90"] = t90 = tx - t_en
        if t_end - t_en < 3 * t90:
            errors.append(f"{what}: run ends {(t_end - t_en) * 1e9:.1f} ns after enable, less than"
                          f" 3 x t90 = {3 * t90 * 1e9:.1f} ns")
    if errors:
        err = MeasError("\n".join(errors))
        err.result = res
        raise err
    return res


def measure(d, t_en, floor, tau, points):
    files = cli.band_volt_files(d, "startup", points)
    lines = [f"start-up, enable at {t_en * 1e9:g} ns, floor {floor:g} V, tau {tau * 1e9:g} ns",
             " band  Vctrl V  t90 ns   final V  at-enable V  spread %  proj %   result"]
    t90s, errors = [], []
    for key in sorted(files):
        res, status = None, "ok"
        try:
            rec = read_wrdata(files[key], ["v(outp)", "v(outn)"])
            res = startup_run(rec["time"], rec["v(outp)"] - rec["v(outn)"], t_en, tau, floor,
                              str(files[key]))
            t90s.append(res["t90"])
        except MeasError as exc:
            errors.append(str(exc))
            res, status = getattr(exc, "result", None), "FAIL"
        if res is None:
            lines.append(f" {key[0]:4d}  {key[1]:7.2f}  {'-':>6s}   {'-':>7s}  {'-':>11s}"
                         f"  {'-':>8s}  {'-':>6s}   FAIL")
        else:
            s = res["settling"]
            t90 = f"{res['t90'] * 1e9:6.2f}" if res["t90"] is not None else "     -"
            lines.append(f" {key[0]:4d}  {key[1]:7.2f}  {t90}   {res['final']:7.4f}"
                         f"  {res['env_en']:11.3g}  {s.spread * 100:8.3f}  {s.projected * 100:6.3f}"
                         f"   {status}")
    cli.table(lines)
    if errors:
        raise MeasError("\n".join(errors))
    return [("t90_ns", max(t90s) * 1e9)]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.startup", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--t-en-ns", type=cli.positive, required=True, help="enable time, ns")
        ap.add_argument("--amp-floor-v", type=cli.positive, required=True,
                        help="least final amplitude of v(outp)-v(outn), V")
        ap.add_argument("--tau-ns", type=cli.positive, required=True,
                        help="slowest bias time constant, ns")
        ap.add_argument("--points", type=points_arg, default=points_arg(DEFAULT_POINTS),
                        help=f"runs expected, B:V,... (default {DEFAULT_POINTS})")
        a = ap.parse_args(argv)
        return measure(a.dir, a.t_en_ns * 1e-9, a.amp_floor_v, a.tau_ns * 1e-9, a.points)
    return cli.run("meas.startup", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
