"""Signal functions on numpy arrays, shared by every alyon-tank measurement.

Frequency
    Rising zero crossings of vd = v(outp) - v(outn), linearly interpolated
    between samples; a window's frequency is its whole cycles divided by the
    time from its first to its last rising crossing.

Settling rule (frequency, amplitude, supply current; review R8 and its second
review). The caller gives tau, the slowest bias time constant of the design.
The quantity is measured in three windows A, B, C of ``nwin`` items each
(frequency and current: 20 whole cycles; start-up amplitude: the envelope
stamps in 20 ns). C holds the last whole items of the record; B and A end K
and 2K items earlier, with K = max(nwin, ceil(tau / item length)): the windows
never overlap and their ends are at least tau apart (for frequency, at the
final period). The record must hold all three (A may not start before the
first usable item), else the measurement fails as too short: for frequency
that is 2 max(tau, 20 T) + 20 T after the first rising crossing, e.g. 210 ns
for tau = 100 ns. Then, with
values a, b, c and d1 = (b - a)/|c|, d2 = (c - b)/|c|:

1. agreement: (max - min)/|c| <= tol;
2. projected remaining drift after C, assuming an exponential approach with
   per-spacing ratio rho:  P = |d2| rho / (1 - rho) <= tol  (P infinite when
   rho >= 1). rho is exp(-spacing / tau) from the stated tau, unless d2 is
   significant, that is |d2| > max(4 sigma(d2), tol / 20), and |d2 / d1| is
   larger: then the slower decay seen in the data replaces the stated one
   (it catches a tau that was stated too short). sigma(d2) comes from the
   scatter inside the windows (period jitter, envelope ripple), so settled
   numerical noise does not fail the test. With spacing >= tau and the
   stated rho, P <= 0.58 |d2|, so rule 2 adds to rule 1 only when the data
   show a slower decay than tau.

   tol is 1e-4 for frequency, 1e-2 for the start-up amplitude and 1e-3 for
   the supply current. The value taken is window C's.

Every window must also be whole: each period within 20% of the window's
mean, and at least 16 samples per period (max time step <= T/16, i.e. the
bench's tmax <= 23 ps at 2.72 GHz); a linear-interpolation crossing error of
a sine at 16 samples per period is at most 0.016 (2 pi/16)^3 rad, 1.5e-5 of a
20-cycle window (measured on tests/cases at 16.6 samples: about 1e-5, which
is about 1% on a Kvco ratio from 50-mV steps; it falls as the cube of the
step, so a bench tmax of 5 ps makes it negligible). sigma(d2) takes the
crossing errors as independent, so at that least density drifts under about
4e-5 per spacing count as noise for the data's decay ratio (the stated tau
still bounds them); at 64 samples a period, under 5e-6.
Samples between the windows are not used, beyond the whole-record checks of
meas.wave (finite values, time strictly increasing).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .wave import MeasError

WINDOW_CYCLES = 20            # cycles per frequency / current window
FREQ_TOL = 1e-4               # relative, frequency settling
AMP_TOL = 1e-2                # relative, start-up final amplitude settling
IDD_TOL = 1e-3                # relative, supply current settling
MIN_SAMPLES_PER_PERIOD = 16   # max time step T/16 inside every window
PERIOD_SPREAD = 0.2           # each period within +-20% of its window's mean
NOISE_SIGMAS = 4.0            # significance of d2 in units of its sigma
NOISE_FLOOR = 0.05            # ... and at least this fraction of tol


# ----------------------------------------------------------------------------
# crossings, extremes, integrals

def crossings(t, x, level=0.0, edge="rising", steps=False):
    """Interpolated times where ``x`` crosses ``level``.

    rising: x - level goes from < 0 to >= 0; falling: from >= 0 to < 0.
    With ``steps=True`` also returns the width of the sample step holding
    each crossing.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(x, dtype=float) - level
    if edge == "rising":
        i = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    elif edge == "falling":
        i = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    else:
        raise ValueError(edge)
    y0, y1 = y[i], y[i + 1]
    tc = t[i] + (t[i + 1] - t[i]) * (-y0) / (y1 - y0)
    if steps:
        return tc, t[i + 1] - t[i]
    return tc


def _span(t, t0, t1):
    """Index range [i0, i1) of the samples with t0 <= t <= t1."""
    return int(np.searchsorted(t, t0, "left")), int(np.searchsorted(t, t1, "right"))


def _vertex(t, y, j):
    """Parabola through samples j-1, j, j+1: value at its vertex, if inside."""
    x0, x2 = t[j - 1] - t[j], t[j + 1] - t[j]
    e0, e2 = y[j - 1] - y[j], y[j + 1] - y[j]
    det = x0 * x2 * (x0 - x2)
    if det == 0:
        return y[j]
    a = (e0 * x2 - e2 * x0) / det
    b = (e2 * x0 * x0 - e0 * x2 * x2) / det
    if a == 0:
        return y[j]
    xv = -b / (2 * a)
    if not (x0 <= xv <= x2):
        return y[j]
    return y[j] - b * b / (4 * a)


def extreme(t, y, i0, i1, sign=1):
    """Largest (sign=1) or smallest (sign=-1) value of y[i0:i1], refined by a
    parabola through the extreme sample and its neighbours when both lie in
    the range."""
    if i1 - i0 < 1:
        raise MeasError("no samples in the window")
    j = i0 + int(np.argmax(sign * y[i0:i1]))
    if i0 < j < i1 - 1:
        v = _vertex(t, y, j)
        # a parabola of a real extreme moves the sample outward only
        return v if sign * v >= sign * y[j] else y[j]
    return y[j]


def half_pp(t, y, t0, t1):
    """Half the peak-to-peak of y over t0..t1 (refined extremes)."""
    i0, i1 = _span(t, t0, t1)
    if i1 - i0 < 3:
        raise MeasError(f"fewer than 3 samples between {t0:.6g} and {t1:.6g} s")
    return 0.5 * (extreme(t, y, i0, i1, 1) - extreme(t, y, i0, i1, -1))


def integral(t, y, a, b):
    """Integral of the linear interpolant of y from a to b (arrays allowed)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))

    def prim(x):
        x = np.asarray(x, dtype=float)
        k = np.clip(np.searchsorted(t, x, "right") - 1, 0, t.size - 2)
        yx = np.interp(x, t, y)
        return cum[k] + 0.5 * (y[k] + yx) * (x - t[k])

    return prim(b) - prim(a)


def check_density(t, t0, t1, period, what):
    """Fail unless every sample step touching t0..t1 is at most period/16."""
    i0, i1 = _span(t, t0, t1)
    i0, i1 = max(i0 - 1, 0), min(i1 + 1, t.size)
    if i1 - i0 < 2:
        raise MeasError(f"{what}: no samples between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    h = float(np.max(np.diff(t[i0:i1])))
    if h > period / MIN_SAMPLES_PER_PERIOD:
        raise MeasError(f"{what}: time step {h * 1e12:.1f} ps between {t0 * 1e9:.2f} and"
                        f" {t1 * 1e9:.2f} ns is more than 1/{MIN_SAMPLES_PER_PERIOD} of the"
                        f" period ({period * 1e12:.1f} ps); set the bench's tmax to at most"
                        f" {period / MIN_SAMPLES_PER_PERIOD * 1e12:.1f} ps")


def check_periods(tc, what):
    """Fail unless every period of the crossings ``tc`` is within 20% of their mean."""
    p = np.diff(tc)
    pm = float(np.mean(p))
    k = int(np.argmax(np.abs(p - pm)))
    if abs(p[k] - pm) > PERIOD_SPREAD * pm:
        raise MeasError(f"{what}: irregular zero crossings near {tc[k] * 1e9:.3f} ns (period"
                        f" {p[k] * 1e12:.1f} ps against a mean of {pm * 1e12:.1f} ps): a glitch,"
                        f" a gap or a missed cycle")
    return pm


def _detrended_std(p):
    n = p.size
    if n < 3:
        return 0.0
    x = np.arange(n, dtype=float)
    c = np.polyfit(x, p, 1)
    return float(np.std(p - np.polyval(c, x), ddof=2))


# ----------------------------------------------------------------------------
# the settling rule

@dataclass
class Window:
    """One settling window: its time span, value and the sigma of that value."""
    t0: float
    t1: float
    value: float
    sigma: float


@dataclass
class Settling:
    """Outcome of the settling rule (see the module docstring)."""
    what: str
    windows: list
    spacing: float           # smaller of the two window-end spacings, s
    tau: float
    tol: float
    spread: float            # (max - min)/|c|
    d1: float
    d2: float
    threshold: float         # significance threshold for d2 (relative)
    rho: float
    rho_source: str          # "tau" or "data"
    projected: float         # projected remaining drift (relative)
    ok: bool = field(default=False)
    reason: str = ""

    @property
    def value(self):
        return self.windows[-1].value

    def require(self):
        """Return the settled value or raise MeasError with the reason."""
        if not self.ok:
            raise MeasError(self.reason)
        return self.value


def drift_test(windows, tau, tol, what="value") -> Settling:
    """Apply rules 1 and 2 of the module docstring to three windows A, B, C."""
    a, b, c = (w.value for w in windows)
    scale = abs(c)
    if scale == 0:
        raise MeasError(f"{what}: final window value is zero")
    spacing = min(windows[1].t1 - windows[0].t1, windows[2].t1 - windows[1].t1)
    spread = (max(a, b, c) - min(a, b, c)) / scale
    d1, d2 = (b - a) / scale, (c - b) / scale
    sd2 = math.hypot(windows[1].sigma, windows[2].sigma) / scale
    thr = max(NOISE_SIGMAS * sd2, NOISE_FLOOR * tol)
    rho = math.exp(-spacing / tau)
    src = "tau"
    if abs(d2) > thr:
        ratio = abs(d2 / d1) if d1 != 0 else math.inf
        if ratio > rho:
            rho, src = ratio, "data"
    projected = math.inf if rho >= 1 else abs(d2) * rho / (1 - rho)
    s = Settling(what, list(windows), spacing, tau, tol, spread, d1, d2, thr, rho, src, projected)
    span = (f"windows ending at {windows[0].t1 * 1e9:.2f}, {windows[1].t1 * 1e9:.2f},"
            f" {windows[2].t1 * 1e9:.2f} ns: {a:.7g}, {b:.7g}, {c:.7g}")
    if spread > tol:
        s.reason = (f"{what} not settled: {span}; spread {spread:.3g} relative exceeds"
                    f" {tol:g} (tau {tau * 1e9:g} ns)")
    elif projected > tol:
        s.reason = (f"{what} not settled: {span}; projected remaining drift {projected:.3g}"
                    f" relative exceeds {tol:g} (decay ratio {rho:.4g} per"
                    f" {spacing * 1e9:.2f} ns from the {src}; tau {tau * 1e9:g} ns)")
    else:
        s.ok = True
    return s


def settle_indexed(n_items, item_len, nwin, tau, tol, first, window_fn, what,
                   unit="cycles") -> Settling:
    """Place windows A, B, C over items 0..n_items-1 and apply :func:`drift_test`.

    Window C is items [n_items - nwin, n_items); B and A end K and 2K items
    earlier, K = max(nwin, ceil(tau / item_len)). Fails (raises) when A would
    start before item ``first``. ``window_fn(i0, i1)`` returns the Window of
    items i0..i1-1.
    """
    if tau <= 0:
        raise MeasError(f"{what}: tau must be positive")
    k = max(nwin, math.ceil(tau / item_len - 1e-9))
    need = first + 2 * k + nwin
    if n_items < need:
        raise MeasError(
            f"{what}: record too short for the settling test: three windows of {nwin} {unit}"
            f" ({nwin * item_len * 1e9:.2f} ns) with ends {k} {unit} ({k * item_len * 1e9:.2f} ns,"
            f" >= tau {tau * 1e9:g} ns) apart need {2 * k + nwin} {unit}"
            f" ({(2 * k + nwin) * item_len * 1e9:.1f} ns); the record holds {n_items - first}"
            f" ({(n_items - first) * item_len * 1e9:.1f} ns)")
    wins = [window_fn(end - nwin, end) for end in (n_items - 2 * k, n_items - k, n_items)]
    return drift_test(wins, tau, tol, what)


# ----------------------------------------------------------------------------
# frequency and amplitude of a tank record

def settle_frequency(t, vd, tau, tol=FREQ_TOL, ncyc=WINDOW_CYCLES, what="frequency") -> Settling:
    """Settling of the frequency of ``vd`` (Hz); see the module docstring.

    Raises MeasError when the record cannot hold the test (too few cycles,
    too short for tau, irregular, undersampled); returns the Settling, whose
    ``ok`` says whether the rule passed.
    """
    t = np.asarray(t, dtype=float)
    tc = crossings(t, vd)
    m = tc.size - 1
    if m < 3 * ncyc:
        raise MeasError(f"{what}: {max(m, 0)} whole cycles of v(outp)-v(outn); at least"
                        f" {3 * ncyc} are needed (not oscillating, or record too short)")
    period = (tc[m] - tc[m - ncyc]) / ncyc

    def window(i0, i1):
        seg = tc[i0:i1 + 1]
        pm = check_periods(seg, what)
        check_density(t, seg[0], seg[-1], pm, what)
        f = ncyc / (seg[-1] - seg[0])
        sigma = f * _detrended_std(np.diff(seg)) / (pm * ncyc)
        return Window(seg[0], seg[-1], f, sigma)

    s = settle_indexed(m, period, ncyc, tau, tol, 0, window, what)
    s.crossings = tc
    return s


def window_frequency(t, vd, i0, ncyc=WINDOW_CYCLES):
    """Frequency over the ``ncyc`` whole cycles starting at rising crossing i0
    (negative i0 counts from the end, -1 being the last crossing)."""
    tc = crossings(t, vd)
    if i0 < 0:
        i0 += tc.size
    return ncyc / (tc[i0 + ncyc] - tc[i0])


def side_amplitudes(t, outp, outn, t0, t1):
    """Half peak-to-peak of v(outp) and of v(outn) over t0..t1."""
    return half_pp(t, outp, t0, t1), half_pp(t, outn, t0, t1)


@dataclass
class TankPoint:
    """A settled tank record: frequency (Hz) and amplitude per side (V)."""
    f: float
    amp_p: float
    amp_n: float
    settling: Settling

    @property
    def amp(self):
        return min(self.amp_p, self.amp_n)


def tank_point(rec, tau, tol=FREQ_TOL, what="tank") -> TankPoint:
    """Settled frequency and amplitude per side of a record with time, v(outp), v(outn).

    Raises MeasError if the frequency is not settled.
    """
    t, p, n = rec["time"], rec["v(outp)"], rec["v(outn)"]
    s = settle_frequency(t, p - n, tau, tol, what=what)
    f = s.require()
    w = s.windows[-1]
    ap, an = side_amplitudes(t, p, n, w.t0, w.t1)
    return TankPoint(f, ap, an, s)


# ----------------------------------------------------------------------------
# envelope (start-up), duty, cycle averages

def envelope(t, vd, period, t_ref, length=1.25):
    """Envelope of ``vd``: half peak-to-peak over a sliding window of
    ``length`` periods, stamped at the window's end, stamps at t_ref + k*period
    for every k whose window lies inside the record (k may be negative).

    A stamp carries the largest swing seen in the ``length`` periods before it,
    so a rising envelope is read at most about half a period late.
    """
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    w = length * period
    k0 = math.ceil((t[0] + w - t_ref) / period - 1e-9)
    k1 = math.floor((t[-1] - t_ref) / period + 1e-9)
    ks = np.arange(k0, k1 + 1)
    stamps = t_ref + ks * period
    env = np.empty(stamps.size)
    for j, te in enumerate(stamps):
        i0, i1 = _span(t, te - w, te)
        if i1 - i0 < 3:
            raise MeasError(f"envelope: fewer than 3 samples in {te * 1e9 - w * 1e9:.2f}.."
                            f"{te * 1e9:.2f} ns")
        env[j] = 0.5 * (extreme(t, vd, i0, i1, 1) - extreme(t, vd, i0, i1, -1))
    return ks, stamps, env


def settle_series(stamps, values, nwin, tau, tol, first, what) -> Settling:
    """Settling of the mean of an evenly stamped series (e.g. the envelope)."""
    step = (stamps[-1] - stamps[0]) / (stamps.size - 1)

    def window(i0, i1):
        v = values[i0:i1]
        sig = float(np.std(v, ddof=1) / math.sqrt(v.size)) if v.size > 1 else 0.0
        return Window(stamps[i0], stamps[i1 - 1], float(np.mean(v)), sig)

    return settle_indexed(stamps.size, step, nwin, tau, tol, first, window, what,
                          unit="stamps")


def duty_cycle(t, v, level, t0, t1, what="clock"):
    """Duty of ``v`` (time above ``level`` over whole periods) between t0 and t1.

    Uses the rising crossings r0..rn inside t0..t1 and exactly one falling
    crossing between each pair; returns (duty fraction, frequency Hz, number
    of periods, widest sample step holding a used crossing).
    """
    t = np.asarray(t, dtype=float)
    r, hr = crossings(t, v, level, "rising", steps=True)
    fl, hf = crossings(t, v, level, "falling", steps=True)
    keep = (r >= t0) & (r <= t1)
    r, hr = r[keep], hr[keep]
    if r.size < 2:
        raise MeasError(f"{what}: fewer than 2 rising crossings of {level:g} V between"
                        f" {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns (not switching)")
    keep = (fl > r[0]) & (fl < r[-1])
    fl, hf = fl[keep], hf[keep]
    # exactly one falling crossing in each period
    pos = np.searchsorted(r, fl)
    counts = np.bincount(pos - 1, minlength=r.size - 1)
    if fl.size != r.size - 1 or np.any(counts != 1):
        k = int(np.argmax(counts != 1)) if np.any(counts != 1) else 0
        raise MeasError(f"{what}: {fl.size} falling crossings for {r.size - 1} periods"
                        f" (first bad period at {r[k] * 1e9:.3f} ns): glitches or chatter"
                        f" around {level:g} V")
    high = float(np.sum(fl - r[:-1]))
    span = float(r[-1] - r[0])
    n = r.size - 1
    return high / span, n / span, n, float(max(np.max(hr), np.max(hf)))


def settle_cycle_mean(t, y, tc, tau, tol=IDD_TOL, ncyc=WINDOW_CYCLES, what="average") -> Settling:
    """Settling of the average of y over windows of ``ncyc`` whole cycles
    (cycle boundaries: the crossing times ``tc``); window value: the average
    over its whole span, sigma from the scatter of its per-cycle averages."""
    t = np.asarray(t, dtype=float)
    tc = np.asarray(tc, dtype=float)
    m = tc.size - 1
    if m < 3 * ncyc:
        raise MeasError(f"{what}: {max(m, 0)} whole cycles; at least {3 * ncyc} are needed")
    period = (tc[m] - tc[m - ncyc]) / ncyc

    def window(i0, i1):
        seg = tc[i0:i1 + 1]
        pm = check_periods(seg, what)
        check_density(t, seg[0], seg[-1], pm, what)
        per, whole = cycle_average(t, y, seg)
        return Window(seg[0], seg[-1], whole, float(np.std(per, ddof=1) / math.sqrt(per.size)))

    return settle_indexed(m, period, ncyc, tau, tol, 0, window, what)


def cycle_average(t, y, tc):
    """Average of y over each interval between consecutive times tc, and over
    the whole span: (per-interval averages, whole-span average)."""
    tc = np.asarray(tc, dtype=float)
    per = integral(t, y, tc[:-1], tc[1:]) / np.diff(tc)
    whole = float(integral(t, y, tc[0], tc[-1]) / (tc[-1] - tc[0]))
    return per, whole
