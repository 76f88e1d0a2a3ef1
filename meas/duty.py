"""Buffer duty cycle at the target frequency.

Usage: python3 -m meas.duty DIR --vdd X --target-ghz 2.4 --tol-mhz 5 --tau-ns T

Reads DIR/duty.dat (time, v(outp), v(outn), v(clk_p), v(clk_n)). The tank
frequency (v(outp) - v(outn)) must be settled (meas.core rule, 1e-4, three
20-cycle windows max(tau, 20 cycles) apart) and within target +- tol, else
the run fails. Duty of each output: time above vdd/2 over the whole periods
whose rising vdd/2 crossings lie in the settled span (start of the first
window to the end of the last), crossings interpolated linearly. Each output
must run at the tank frequency (within 1e-3: no missed or extra edges) and
every crossing used must sit in a sample step of at most 1/40 of the period
(bench tmax <= 10 ps at 2.4 GHz), else the run fails.

Figures: duty_pct (the output farther from 50%), duty_p_pct, duty_n_pct,
f_mhz (settled tank frequency).
"""

from __future__ import annotations

import numpy as np

from . import cli
from .core import duty_cycle, settle_frequency
from .wave import MeasError, read_wrdata

EDGE_STEPS = 40        # max sample step at a clock crossing: period / 40
FOLLOW_TOL = 1e-3      # clock frequency against tank frequency


def duty_run(rec, vdd, target, tol, tau, what="duty.dat"):
    """Return {'f', 'p', 'n', 'span', ...}; duties as fractions. Raises MeasError."""
    t = rec["time"]
    s = settle_frequency(t, rec["v(outp)"] - rec["v(outn)"], tau, what=f"{what}: tank frequency")
    f = s.require()
    if abs(f - target) > tol:
        raise MeasError(f"{what}: tank frequency {f / 1e6:.3f} MHz is outside"
                        f" {target / 1e6:.3f} +- {tol / 1e6:g} MHz")
    t0, t1 = s.windows[0].t0, s.windows[-1].t1
    out = {"f": f, "span": (t0, t1)}
    errors = []
    for side, col in (("p", "v(clk_p)"), ("n", "v(clk_n)")):
        try:
            duty, fclk, n, h = duty_cycle(t, rec[col], vdd / 2, t0, t1, f"{what}: {col}")
            if abs(fclk - f) > FOLLOW_TOL * f:
                raise MeasError(f"{what}: {col} runs at {fclk / 1e6:.3f} MHz, the tank at"
                                f" {f / 1e6:.3f} MHz (missed or extra edges)")
            if h > 1 / (f * EDGE_STEPS):
                raise MeasError(f"{what}: {col} crosses vdd/2 inside a {h * 1e12:.1f} ps step,"
                                f" more than 1/{EDGE_STEPS} period; set tmax to at most"
                                f" {1e12 / (f * EDGE_STEPS):.1f} ps")
            out[side], out[side + "_periods"] = duty, n
        except MeasError as exc:
            errors.append(str(exc))
    if errors:
        raise MeasError("\n".join(errors))
    return out


def measure(d, vdd, target, tol, tau):
    rec = read_wrdata(d / "duty.dat", ["v(outp)", "v(outn)", "v(clk_p)", "v(clk_n)"])
    r = duty_run(rec, vdd, target, tol, tau, str(d / "duty.dat"))
    p, n = 100 * r["p"], 100 * r["n"]
    worst = p if abs(p - 50) >= abs(n - 50) else n
    cli.table([f"duty at {r['f'] / 1e6:.3f} MHz (target {target / 1e6:g} +- {tol / 1e6:g} MHz),"
               f" threshold {vdd / 2:g} V, {r['span'][0] * 1e9:.2f}..{r['span'][1] * 1e9:.2f} ns",
               f" clk_p {p:.3f} % over {r['p_periods']} periods",
               f" clk_n {n:.3f} % over {r['n_periods']} periods"])
    return [("duty_pct", worst), ("duty_p_pct", p), ("duty_n_pct", n), ("f_mhz", r["f"] / 1e6)]


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.duty", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--vdd", type=cli.positive, required=True, help="supply, V")
        ap.add_argument("--target-ghz", type=cli.positive, required=True)
        ap.add_argument("--tol-mhz", type=cli.positive, required=True)
        ap.add_argument("--tau-ns", type=cli.positive, required=True)
        a = ap.parse_args(argv)
        return measure(a.dir, a.vdd, a.target_ghz * 1e9, a.tol_mhz * 1e6, a.tau_ns * 1e-9)
    return cli.run("meas.duty", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
