#!/usr/bin/env python3
"""Writes the synthetic test inputs of tests/test_meas.py into tests/cases/.

Usage: python3 tests/gen_cases.py   (deterministic: the same bytes every run)

Every file is an ngspice-45-style wrdata file (header of vector names, one
row per time point, or one row per frequency for .noise) whose waveform
follows a closed-form law given here, so the expected figures are known
without the measurement code. The tests read the parameters (TUNE, PUSH,
DUTY, STARTUP, IDD, PNOISE and their overlays) and the expected figures
(the *_expected functions) from this module.

A directory named X_<what>_b<B> (or X_<what>_<file>) is an overlay: the
tests copy the base set X, then put these files over it (or delete the file
named in its DROP).
Tank waveforms: v(outp) = 0.9 + ap sin(phi), v(outn) = 0.9 - an sin(phi),
sampled uniformly at about SPC samples a period (meas needs at least 16).
"""

from __future__ import annotations

import math
import shutil
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
VCM = 0.9
# samples per period of the highest frequency in a file: 16 plus the golden
# ratio's fraction, so the sampling phase never repeats (meas needs >= 16)
SPC = 16.618034
GRID = [round(0.20 + 0.05 * k, 2) for k in range(25)] + [1.50]
KVCO_GRID = [v for v in GRID if 0.5 - 1e-9 <= v <= 1.2 + 1e-9]     # 14 intervals
COVER_GRID = [v for v in GRID if 0.3 - 1e-9 <= v <= 1.4 + 1e-9]


# ----------------------------------------------------------------------------
# writing

def vname(v):
    """Vctrl as the benches write it in file names: 0.2, 0.25, 1.5."""
    return f"{v:g}"


def write_wrdata(path, names, cols, tfmt="%.8g", vfmt="%.4g"):
    """Write columns under a header laid out as ngspice 45 writes it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    header = " " + "".join(f"{n:<16s}" for n in ["time"] + names)
    data = np.column_stack(cols)
    fmt = [" " + tfmt] + [" " + vfmt] * len(names)
    np.savetxt(path, data, fmt=fmt, delimiter="", header=header.rstrip(), comments="")


def uniform_time(t_end, f_max, spc=SPC, t0=0.0, round_step=True):
    dt = 1.0 / (f_max * spc)
    if round_step:
        # down to 3 digits, so that the times print in fewer characters
        unit = 10.0 ** (math.floor(math.log10(dt)) - 2)
        dt = math.floor(dt / unit) * unit
    n = int(math.floor((t_end - t0) / dt)) + 1
    return t0 + dt * np.arange(n)


def tank_cols(phase, ap, an):
    s = np.sin(phase)
    return VCM + ap * s, VCM - an * s


def write_tank(path, t, phase, ap, an, extra=None):
    p, n = tank_cols(phase, ap, an)
    names, cols = ["v(outp)", "v(outn)"], [t, p, n]
    for name, col in (extra or []):
        names.append(name)
        cols.append(col)
    write_wrdata(path, names, cols)


def steady(path, f, cycles=62, ap=0.42, an=0.41, phi0=0.37, extra_fn=None, spc=SPC,
           round_step=True):
    """A settled tank at frequency f for ``cycles`` periods."""
    t = uniform_time(cycles / f, f, spc, round_step=round_step)
    phase = 2 * math.pi * f * t + phi0
    write_tank(path, t, phase, ap, an, extra_fn(t, phase) if extra_fn else None)


# ----------------------------------------------------------------------------
# tune: |Kvco|(V) = k0 (1 + b x + wiggles), x = (V - 0.85)/0.35, and
# f(V) = f(0.5) - integral of |Kvco| from 0.5 to V. A wiggle (h, c, r) is
# h sin(pi (V - c + r)/r) over c-r..c+r and zero elsewhere: one whole period,
# so it peaks at c - r/2 (h > 0), dips at c + r/2 and leaves f unchanged
# outside its span. Over 0.5..1.2 V the largest and smallest 50-mV |Kvco|
# lie inside the range, largest first in bands 0 and 2, smallest first in
# bands 1 and 3; band 1's wiggle near 1.3 V and band 2's near 0.4 V make
# the intervals just outside the range larger and smaller than any inside.

TUNE_TAU_NS = 2.0
TUNE = {  # band: f at 0.5 V (Hz), k0 (Hz/V), slope b, wiggles (h, c, r); worst band last
    0: dict(f05=2.695e9, k0=210e6, b=0.10, wig=[(0.17, 0.85, 0.35)]),
    1: dict(f05=2.530e9, k0=230e6, b=-0.05, wig=[(-0.20, 0.85, 0.35), (0.70, 1.30, 0.10)]),
    2: dict(f05=2.370e9, k0=220e6, b=0.05, wig=[(0.15, 0.85, 0.35), (0.50, 0.40, 0.10)]),
    3: dict(f05=2.220e9, k0=200e6, b=0.08, wig=[(-0.16, 0.85, 0.35)]),
}
# overlays: one band gets one more wiggle, which moves only the three points
# inside its span, and becomes the worst band (first, then in the middle)
TUNE_WORST = {
    "tune_worst_b0": (0, (0.30, 0.80, 0.10)),
    "tune_worst_b2": (2, (-0.32, 0.95, 0.10)),
}
# the least amplitude per side: band, Vctrl, side, V; in the middle of the
# set on outn (base), first on outp and last on outp (overlays)
AMP_LEAST = {
    "tune": (2, 1.50, "n", 0.331),
    "tune_amp_b0": (0, 0.20, "p", 0.327),
    "tune_amp_b3": (3, 1.50, "p", 0.324),
}
# band 0 rises over 0.30 -> 0.35 -> 0.40 V (Hz above its f at 0.30 V), then falls
NONMONO = {0.35: 5e6, 0.40: 10e6}


def wiggle_integral(v, h, c, r):
    if not c - r < v < c + r:
        return 0.0
    return h * r / math.pi * (1 - math.cos(math.pi * (v - c + r) / r))


def tune_f(p, v):
    def prim(u):
        return u + 0.5 * p["b"] / 0.35 * (u - 0.85) ** 2 + sum(
            wiggle_integral(u, *w) for w in p["wig"])
    return p["f05"] - p["k0"] * (prim(v) - prim(0.5))


def tune_kvco(p):
    """|Kvco| (Hz/V) over the 14 50-mV intervals of 0.5..1.2 V."""
    f = [tune_f(p, v) for v in KVCO_GRID]
    return np.array([(f[i] - f[i + 1]) / (KVCO_GRID[i + 1] - KVCO_GRID[i])
                     for i in range(len(f) - 1)])


def tune_bands(overlay="tune"):
    """Band laws of the base set, or of the base with a TUNE_WORST overlay."""
    bands = {b: dict(p) for b, p in TUNE.items()}
    if overlay in TUNE_WORST:
        b, w = TUNE_WORST[overlay]
        bands[b] = dict(bands[b], wig=bands[b]["wig"] + [w])
    return bands


def tune_amp(b, v, overlay="tune"):
    ap = 0.40 + 0.03 * math.cos(3 * v + b)
    an = ap - 0.01
    for case in ("tune", overlay):
        if case in AMP_LEAST and AMP_LEAST[case][:2] == (b, v):
            if AMP_LEAST[case][2] == "p":
                ap = AMP_LEAST[case][3]
            else:
                an = AMP_LEAST[case][3]
    return ap, an


def tune_expected(overlay="tune"):
    bands = tune_bands(overlay)
    fs = [tune_f(bands[b], v) for b in bands for v in COVER_GRID]
    ratios = {b: float(tune_kvco(p).max() / tune_kvco(p).min()) for b, p in bands.items()}
    return dict(
        f_low_ghz=min(fs) / 1e9,
        f_high_ghz=max(fs) / 1e9,
        overlap_mhz=min(tune_f(bands[b + 1], 0.3) - tune_f(bands[b], 1.4) for b in range(3)) / 1e6,
        kvco_ratio=max(ratios.values()),
        amp_min_v=min(min(tune_amp(b, v, overlay)) for b in bands for v in GRID),
        ratios=ratios,
    )


def tune_file(d, b, v, f, overlay="tune", **kw):
    ap, an = tune_amp(b, v, overlay)
    steady(d / f"tune_b{b}_v{vname(v)}.dat", f, ap=ap, an=an, phi0=0.1 + 0.7 * b + 3.1 * v, **kw)


# ----------------------------------------------------------------------------
# slowly settling chirp (second review, case 2): f(t) = f_inf (1 + err
# exp(-(t - t_end)/tau)), falling towards f_inf = 2.4 GHz; the error is `err`
# (1.2%, 29 MHz) at the end of the record and larger before.

SLOW = dict(f_inf=2.4e9, err=0.012, tau=1e-6, t_end=200e-9)


def slow_chirp(t_end=SLOW["t_end"], tau=SLOW["tau"], err=SLOW["err"], f_inf=SLOW["f_inf"],
               spc=SPC, ap=0.42, an=0.41):
    """(t, v(outp), v(outn)) of the slow chirp, error `err` at t_end."""
    t = uniform_time(t_end, f_inf * (1 + err * math.exp(t_end / tau)), spc,   # f at t = 0
                     round_step=False)
    phase = 2 * math.pi * f_inf * (t - err * tau * np.exp(-(t - t_end) / tau)) + 0.2
    p, n = tank_cols(phase, ap, an)
    return t, p, n


# ----------------------------------------------------------------------------
# duty: tank at f; clock outputs are trapezoids (edges 0.06 of their period)
# locked to the tank phase, high for `duty` of each period, crossing vdd/2
# exactly at the set instants. DUTY_SPC puts both samples around every
# crossing on the edge, so linear interpolation finds it exactly; meas.duty
# needs a step of at most 1/40 period there.

DUTY_VDD = 1.8
DUTY_TAU_NS = 2.0
DUTY_SPC = 40.618034
DUTY = {  # case: tank f (Hz), duty of clk_p, duty of clk_n
    "duty_p_worse": (2.4012e9, 0.460, 0.525),
    "duty_n_worse": (2.3987e9, 0.510, 0.458),
    "duty_off_target": (2.4300e9, 0.500, 0.500),
}
# clocks not at the tank frequency: clk_p at half of it (missed edges),
# clk_n 0.3% fast (meas allows 0.1%)
DUTY_CLK_OFF = dict(f=2.4004e9, p_rate=0.5, n_rate=1.003)


def clock(phase, duty, delay, vdd=DUTY_VDD, edge_cycles=0.06):
    u = np.mod(phase / (2 * math.pi) - delay, 1.0)          # 0 at the rising crossing
    c = duty / 2
    dist = duty / 2 - np.abs(np.mod(u - c + 0.5, 1.0) - 0.5)  # > 0 while high
    return vdd * np.clip(0.5 + dist / edge_cycles, 0.0, 1.0)


def write_duty(path, f, dp, dn, cycles=62, spc=DUTY_SPC, p_rate=1.0, n_rate=1.0):
    t = uniform_time(cycles / f, f, spc)
    phase = 2 * math.pi * f * t + 0.3
    cp = clock(p_rate * phase, dp, 0.12)
    cn = clock(n_rate * phase, dn, 0.62)
    write_tank(path, t, phase, 0.40, 0.40, [("v(clk_p)", cp), ("v(clk_n)", cn)])


# ----------------------------------------------------------------------------
# start-up: logistic envelope from a kick at enable (1 mV) to the final
# amplitude; t90 = ln(9 (A/a0 - 1)) / sigma exactly. The frequency moves by
# 0.2% while the amplitude grows (a real tank's does too).

T_EN = 5e-9
STARTUP_TAU_NS = 10.0
STARTUP_FLOOR = 0.3
STARTUP_T_END = 85e-9
STARTUP = {  # (band, Vctrl): (f Hz, final differential amplitude V, t90 s); worst third
    (0, 0.3): (2.72e9, 0.80, 8e-9),
    (0, 1.4): (2.49e9, 0.86, 10e-9),
    (3, 0.3): (2.26e9, 0.90, 12e-9),
    (3, 1.4): (2.05e9, 0.95, 9e-9),
}
STARTUP_WORST = {  # overlay: run and its t90; worst first, worst last
    "startup_worst_b0": ((0, 0.3), 14e-9),
    "startup_worst_b3": ((3, 1.4), 13e-9),
}
# a late start: t90 40 ns from a 1 uV kick, 15 ns before the first settling
# window opens, in a run of 115 ns after enable, shorter than 3 x t90
STARTUP_LATE = dict(f=2.26e9, a_fin=0.90, t90=40e-9, kick=1e-6, t_end=120e-9,
                    t_end_long=130e-9)
KICK = 1e-3


def startup_env(t, a_fin, t90, a0=KICK):
    sigma = math.log(9 * (a_fin / a0 - 1)) / t90
    x = np.clip(t - T_EN, 0, None)
    env = a_fin / (1 + (a_fin / a0 - 1) * np.exp(-sigma * x))
    return np.where(t >= T_EN, env, 0.0)


def phase_of(t, f_of_t, phi0=0.25):
    f = f_of_t(t)
    return phi0 + 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))


def startup_record(f, a_fin, t90, t_end=STARTUP_T_END, kick=KICK, env_scale=None):
    """(t, vd envelope, phase) of one start-up run."""
    t = uniform_time(t_end, f * 1.002, SPC)
    env = startup_env(t, a_fin, t90, kick)
    if env_scale is not None:
        env = env * env_scale(t)
    phase = phase_of(t, lambda tt: f * (1 + 0.002 * (1 - startup_env(tt, a_fin, t90, kick)
                                                     / a_fin)))
    return t, env, phase


def write_startup(path, f, a_fin, t90, env_scale=None):
    t, env, phase = startup_record(f, a_fin, t90, env_scale=env_scale)
    write_tank(path, t, phase, env / 2, env / 2)


def write_never(path, f):
    """Review R9: 1 mV imbalance at t = 0, decaying (2 ns), nothing starts."""
    t = uniform_time(STARTUP_T_END, f, SPC)
    v = KICK * np.exp(-t / 2e-9)
    write_tank(path, t, 2 * math.pi * f * t + math.pi / 2, v / 2, v / 2)


# ----------------------------------------------------------------------------
# pushing: lo and hi runs at each band's 0.8 V frequency; worst band last in
# the base set, first and in the middle in the overlays. The two runs of a
# band share the sampling phase, so their interpolation errors cancel.

PUSH_DV = 0.05
PUSH_TAU_NS = 2.0
PUSH = {0: 20.0, 1: -30.0, 2: 25.0, 3: 45.0}      # MHz/V, signed (measure takes |.|)
PUSH_WORST = {"push_worst_b0": (0, 55.0), "push_worst_b2": (2, -50.0)}


def write_push(d, b, mhz_v):
    f0 = tune_f(TUNE[b], 0.8)
    for side, sgn in (("lo", -0.5), ("hi", 0.5)):
        steady(d / f"push_b{b}_{side}.dat", f0 + sgn * PUSH_DV * mhz_v * 1e6,
               phi0=0.5 + b, round_step=False)


# ----------------------------------------------------------------------------
# supply current: i(vdd) = -(I + 3 mA sin(2 phi + 0.3) + 1 mA sin(phi)):
# over whole cycles the average is -I exactly. Worst band last in the base
# set, first and in the middle in the overlays.

IDD_TAU_NS = 2.0
IDD = {0: 6.10e-3, 1: 6.45e-3, 2: 6.30e-3, 3: 6.62e-3}
IDD_WORST = {"idd_worst_b0": (0, 6.90e-3), "idd_worst_b2": (2, 6.80e-3)}


def write_idd(path, f, i_avg):
    def extra(t, phase):
        return [("i(vdd)", -(i_avg + 3e-3 * np.sin(2 * phase + 0.3) + 1e-3 * np.sin(phase)))]
    steady(path, f, extra_fn=extra)


# standby and power-down: i(vdd) = -(I + ripple), the ripple 40 whole periods
# over the run, so that each quarter averages to I exactly; the larger
# power-down current second in the base set, first in the overlay
IDD_MODES = {"standby": 1.41e-3, "pd_en0": 2.2e-8, "pd_en1": 3.1e-8}
IDD_PD_EN0_WORSE = 4.4e-8
IDD_PIN_V = 3.0e-4


def write_still(path, i_avg, ripple, pin=True, drift=0.0, t_end=200e-9, n=401):
    t = np.linspace(0.0, t_end, n)
    i = i_avg + ripple * np.sin(2 * np.pi * 40 * t / t_end) + drift * t / t_end
    names, cols = ["i(vdd)"], [t, -i]
    if pin:
        names.append("v(iref)")
        cols.append(np.full(t.size, IDD_PIN_V))
    write_wrdata(path, names, cols, vfmt="%.10g")


def write_idd_modes(d):
    write_still(d / "idd_standby.dat", IDD_MODES["standby"], 2e-6, pin=False)
    write_still(d / "idd_pd_en0.dat", IDD_MODES["pd_en0"], 5e-9)
    write_still(d / "idd_pd_en1.dat", IDD_MODES["pd_en1"], 5e-9)


# ----------------------------------------------------------------------------
# wake: each tap k settles as V_k (1 - a_k exp(-(t - t0) / tau_k)) after pd
# falls through vdd/2 at t0 (linear fall over 2 ns centred there); the taps
# start at 0 (a_k = 1). The last to enter the tolerance is tap2, in the
# middle: wake = tau_2 ln(V_2 / tol). pb settles with its own tau.

WAKE = dict(vdd=1.8, t0=60e-9, t_end=4e-6, n=4001, tol_mv=5.0,
            op={"tap1": 0.44, "tap2": 0.54, "ltop": 0.76, "pb": 0.68},
            tau={"tap1": 90e-9, "tap2": 150e-9, "ltop": 80e-9, "pb": 60e-9})


def wake_expected_us():
    w = WAKE
    return max(w["tau"][k] * math.log(w["op"][k] / (w["tol_mv"] * 1e-3))
               for k in ("tap1", "tap2", "ltop")) * 1e6


def write_wake(d, tau_scale=None, pd_pulse=False):
    w = WAKE
    t = np.linspace(0.0, w["t_end"], w["n"])
    pd = np.clip(0.5 - (t - w["t0"]) / 2e-9, 0.0, 1.0) * w["vdd"]
    if pd_pulse:
        pd = np.where((t > 2e-6) & (t < 2.1e-6), w["vdd"], pd)
    cols, names = [t, pd], ["pd"]
    after = np.clip(t - w["t0"], 0.0, None)
    for k, vec in (("tap1", "xdut.xvar.tap1"), ("tap2", "xdut.xvar.tap2"),
                   ("ltop", "xdut.ltop"), ("pb", "xdut.xmir.pb")):
        tau = w["tau"][k] * ((tau_scale or {}).get(k, 1.0))
        if k == "pb":
            v = w["vdd"] + (w["op"][k] - w["vdd"]) * (1 - np.exp(-after / tau))
        else:
            v = w["op"][k] * (1 - np.exp(-after / tau))
        names.append(vec)
        cols.append(v)
    names += ["xdut.xmir.lg", "xdut.xmir.wk", "iref"]
    cols += [cols[-1] - 0.2, w["vdd"] * np.exp(-after / 3.6e-6), np.full(t.size, 1e-4)]
    write_wrdata(d / "wake_tran.dat", names, cols, vfmt="%.10g")
    (d / "wake_op.txt").write_text("".join(f"{k} {v}\n" for k, v in w["op"].items()))


# ----------------------------------------------------------------------------
# phase-noise estimate: three settled tank records at Vctrl 0.775, 0.8 and
# 0.825 V (f0 at 0.8 V, f falling with |Kvco|), and the .noise outputs, one
# row at 1 MHz each, as ngspice 45 writes them. The largest gate density is
# segment 2's and the largest tap density tap 2's (neither first nor last).

PNOISE_TAU_NS = 2.0
PNOISE = dict(f0=2.4003e9, kvco=210e6, ap=0.462, an=0.455,
              gates=(3.1e-9, 4.0e-9, 4.8e-9, 4.3e-9),      # g0..g3, V/sqrt(Hz)
              taps=(2.7e-9, 3.4e-9, 3.0e-9))               # t1..t3


def noise_text(rows, names=("frequency", "onoise_spectrum"), header=True):
    head = "".join(f" {n:<16s} " for n in names) + "\n" if header else ""
    return head + "".join("".join(f" {x:.10e} " for x in row) + "\n" for row in rows)


def pnoise_files():
    """{file name: text} of the noise outputs."""
    out = {f"pn_noise_g{k}.dat": noise_text([(1e6, v)]) for k, v in enumerate(PNOISE["gates"])}
    out.update({f"pn_noise_t{k + 1}.dat": noise_text([(1e6, v)])
                for k, v in enumerate(PNOISE["taps"])})
    return out


def pnoise_bad():
    """{overlay: (file name, text)}: noise outputs that must fail."""
    good = pnoise_files()
    cut = good["pn_noise_g2.dat"]
    return {
        "pnoise_freq_t2": ("pn_noise_t2.dat", noise_text([(10e6, PNOISE["taps"][1])])),
        "pnoise_garbled_g1": ("pn_noise_g1.dat", good["pn_noise_g1.dat"].replace(
            "4.0000000000e-09", "4.0000O00000e-09")),
        "pnoise_cut_g2": ("pn_noise_g2.dat", cut[:cut.rindex("e-09") + 3]),   # ends "4.8...e-0"
        "pnoise_rows_g3": ("pn_noise_g3.dat", noise_text([(1e6, 4.3e-9), (10e6, 1.2e-9)])),
        "pnoise_nohead_t1": ("pn_noise_t1.dat", noise_text([(1e6, 2.7e-9)], header=False)),
        "pnoise_vector_t3": ("pn_noise_t3.dat", noise_text([(1e6, 3.0e-9)],
                                                           ("frequency", "inoise_spectrum"))),
        "pnoise_nan_g0": ("pn_noise_g0.dat", good["pn_noise_g0.dat"].replace("3.1000000000e-09",
                                                                             "nan")),
    }


# ----------------------------------------------------------------------------
# defects made from good files

def cut_mid_row(src, dst, frac):
    """Copy src, cut inside a row at about `frac` of its bytes (a file cut while written)."""
    text = src.read_text()
    k = int(len(text) * frac)
    k = text.index("\n", k) + 9           # a few characters into the next row
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:k])


def cut_rows(src, dst, frac):
    """Copy src, keeping whole rows up to about `frac` of them (a run ended early)."""
    lines = src.read_text().splitlines(keepends=True)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("".join(lines[: 1 + int((len(lines) - 1) * frac)]))


def with_nan(src, dst, row):
    lines = src.read_text().splitlines(keepends=True)
    f = lines[row].split()
    f[1] = "nan"
    lines[row] = " " + "  ".join(f) + "\n"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("".join(lines))


def with_time_back(src, dst, row):
    """Rows from `row` on are followed again by rows from row-50 (a second run appended)."""
    lines = src.read_text().splitlines(keepends=True)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("".join(lines[:row] + lines[row - 50:]))


# ----------------------------------------------------------------------------

CASE_DIRS = ["tune", *TUNE_WORST, *list(AMP_LEAST)[1:], "tune_nonmono_b0", "tune_missing_b2",
             "tune_slow_b2", "tune_cut_b1", "tune_short_b1", "tune_nan_b0", "tune_timeback_b3",
             "slow_chirp", *DUTY, "duty_clk_off", "duty_cut", "startup", *STARTUP_WORST,
             "startup_never_b3", "startup_slow_b0", "push", *PUSH_WORST, "idd", *IDD_WORST,
             "idd_sign_b1", "idd_pd_en0_worse", "idd_pd_drift", "idd_pd_missing", "pnoise",
             *pnoise_bad(), "wake", "wake_slow_end", "wake_pd_twice", "wake_op_missing"]


def generate(root=CASES):
    for name in CASE_DIRS:              # only the directories written here
        if (root / name).exists():
            shutil.rmtree(root / name)
    root.mkdir(parents=True, exist_ok=True)

    # tune sets
    base = root / "tune"
    for b, p in TUNE.items():
        for v in GRID:
            tune_file(base, b, v, tune_f(p, v))
    for case, (b, w) in TUNE_WORST.items():
        p = tune_bands(case)[b]
        moved = [v for v in GRID if abs(tune_f(p, v) - tune_f(TUNE[b], v)) > 1.0]
        assert moved == [v for v in GRID if w[1] - w[2] < v < w[1] + w[2]], (case, moved)
        for v in moved:
            tune_file(root / case, b, v, tune_f(p, v))
    for case, (b, v, _, _) in list(AMP_LEAST.items())[1:]:
        tune_file(root / case, b, v, tune_f(TUNE[b], v), overlay=case)
    for v, df in NONMONO.items():
        tune_file(root / "tune_nonmono_b0", 0, v, tune_f(TUNE[0], 0.30) + df)
    (root / "tune_missing_b2").mkdir()
    (root / "tune_missing_b2" / "DROP").write_text("tune_b2_v1.25.dat\n")
    f = tune_f(TUNE[2], 0.8)
    t, p, n = slow_chirp(t_end=64 / f, f_inf=f, ap=tune_amp(2, 0.8)[0], an=tune_amp(2, 0.8)[1])
    write_wrdata(root / "tune_slow_b2" / "tune_b2_v0.8.dat", ["v(outp)", "v(outn)"], [t, p, n])
    cut_mid_row(base / "tune_b1_v0.8.dat", root / "tune_cut_b1" / "tune_b1_v0.8.dat", 0.6)
    cut_rows(base / "tune_b1_v0.8.dat", root / "tune_short_b1" / "tune_b1_v0.8.dat", 0.6)
    with_nan(base / "tune_b0_v1.dat", root / "tune_nan_b0" / "tune_b0_v1.dat", 700)
    with_time_back(base / "tune_b3_v0.5.dat", root / "tune_timeback_b3" / "tune_b3_v0.5.dat", 900)

    # the review's slow chirp, 200 ns at 2.4 GHz
    t, p, n = slow_chirp()
    write_wrdata(root / "slow_chirp" / "slow_chirp.dat", ["v(outp)", "v(outn)"], [t, p, n])

    # duty
    for case, (f, dp, dn) in DUTY.items():
        write_duty(root / case / "duty.dat", f, dp, dn)
    c = DUTY_CLK_OFF
    write_duty(root / "duty_clk_off" / "duty.dat", c["f"], 0.5, 0.5, p_rate=c["p_rate"],
               n_rate=c["n_rate"])
    cut_mid_row(root / "duty_p_worse" / "duty.dat", root / "duty_cut" / "duty.dat", 0.5)

    # start-up
    for (b, v), (f, a, t90) in STARTUP.items():
        write_startup(root / "startup" / f"startup_b{b}_v{vname(v)}.dat", f, a, t90)
    for case, ((b, v), t90) in STARTUP_WORST.items():
        f, a, _ = STARTUP[(b, v)]
        write_startup(root / case / f"startup_b{b}_v{vname(v)}.dat", f, a, t90)
    write_never(root / "startup_never_b3" / "startup_b3_v1.4.dat", STARTUP[(3, 1.4)][0])
    f, a, t90 = STARTUP[(0, 0.3)]
    write_startup(root / "startup_slow_b0" / "startup_b0_v0.3.dat", f, a, t90,
                  env_scale=lambda tt: 1 - 0.05 * np.exp(-np.clip(tt - T_EN, 0, None) / 300e-9))

    # pushing
    for b, mhz_v in PUSH.items():
        write_push(root / "push", b, mhz_v)
    for case, (b, mhz_v) in PUSH_WORST.items():
        write_push(root / case, b, mhz_v)

    # supply current
    for b, i in IDD.items():
        write_idd(root / "idd" / f"idd_b{b}.dat", tune_f(TUNE[b], 0.8), i)
    for case, (b, i) in IDD_WORST.items():
        write_idd(root / case / f"idd_b{b}.dat", tune_f(TUNE[b], 0.8), i)
    f = tune_f(TUNE[1], 0.8)
    write_idd(root / "idd_sign_b1" / "idd_b1.dat", f, -IDD[1])
    write_idd_modes(root / "idd")
    write_still(root / "idd_pd_en0_worse" / "idd_pd_en0.dat", IDD_PD_EN0_WORSE, 5e-9)
    write_still(root / "idd_pd_drift" / "idd_pd_en1.dat", IDD_MODES["pd_en1"], 0.0, drift=2e-8)
    (root / "idd_pd_missing").mkdir()
    (root / "idd_pd_missing" / "DROP").write_text("idd_pd_en0.dat\n")

    # wake
    write_wake(root / "wake")
    (root / "wake_slow_end").mkdir()
    write_wake(root / "wake_slow_end", tau_scale={"ltop": 12.0})
    (root / "wake_pd_twice").mkdir()
    write_wake(root / "wake_pd_twice", pd_pulse=True)
    (root / "wake_op_missing").mkdir()
    (root / "wake_op_missing" / "DROP").write_text("wake_op.txt\n")

    # phase-noise estimate
    pn = PNOISE
    for v in (0.775, 0.8, 0.825):
        steady(root / "pnoise" / f"pn_v{vname(v)}.dat", pn["f0"] - pn["kvco"] * (v - 0.8),
               ap=pn["ap"], an=pn["an"], phi0=1.1 + 5 * v)
    for name, text in pnoise_files().items():
        (root / "pnoise" / name).write_text(text)
    for case, (name, text) in pnoise_bad().items():
        (root / case).mkdir()
        (root / case / name).write_text(text)


if __name__ == "__main__":
    generate()
    total = sum(p.stat().st_size for p in CASES.rglob("*") if p.is_file())
    print(f"wrote {CASES} ({total / 1e6:.2f} MB)")
