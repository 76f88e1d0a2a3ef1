#!/usr/bin/env python3
"""Writes the synthetic test inputs of tests/test_meas.py into tests/cases/.

Usage: python3 tests/gen_cases.py   (deterministic: the same bytes every run)

Every file is an ngspice-45-style wrdata file (header of vector names, one
row per time point) whose waveform follows a closed-form law given here, so
the expected figures are known without the measurement code. The tests read
the parameters (TUNE, PUSH, DUTY, STARTUP, IDD) and the expected figures
(the *_expected functions) from this module.

A directory named X_<what>_b<B> is an overlay: the tests copy the base set X,
then put these files over it (or delete the file named in its DROP).
Tank waveforms: v(outp) = 0.9 + ap sin(phi), v(outn) = 0.9 - an sin(phi),
sampled uniformly at SPC samples a period (meas needs at least 16).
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


def uniform_time(t_end, f_max, spc=SPC, t0=0.0):
    dt = 1.0 / (f_max * spc)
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


def steady(path, f, cycles=62, ap=0.42, an=0.41, phi0=0.37, extra_fn=None, spc=SPC):
    """A settled tank at frequency f for ``cycles`` periods."""
    t = uniform_time(cycles / f, f, spc)
    phase = 2 * math.pi * f * t + phi0
    write_tank(path, t, phase, ap, an, extra_fn(t, phase) if extra_fn else None)


# ----------------------------------------------------------------------------
# tune: f(V) = f(0.5) - integral from 0.5 to V of K(u) du, K linear in V, so
# the 50-mV finite differences equal K at the interval midpoints; over
# 0.5..1.2 V the midpoints are 0.525..1.175 V, K(0.525) = kmin and
# K(1.175) = kmin * ratio: the Kvco ratio is `ratio` exactly.

TUNE_TAU_NS = 2.0
TUNE = {  # band: f at 0.5 V (Hz), |Kvco| at 0.525 V (Hz/V), Kvco ratio; worst band last
    0: dict(f05=2.695e9, kmin=180e6, ratio=1.30),
    1: dict(f05=2.530e9, kmin=200e6, ratio=1.45),
    2: dict(f05=2.370e9, kmin=190e6, ratio=1.38),
    3: dict(f05=2.220e9, kmin=170e6, ratio=1.52),
}
TUNE_WORST_B0 = dict(f05=2.695e9, kmin=160e6, ratio=1.90)      # worst band first
NONMONO = {0.30: 2.700e9, 0.35: 2.705e9, 0.40: 2.710e9, 0.45: 2.700e9, 0.50: 2.690e9}
AMP_MIN = (2, 1.50, 0.331)          # band, Vctrl, v(outn) amplitude: the least of all points


def tune_f(p, v):
    s = p["kmin"] * (p["ratio"] - 1) / 0.65
    k_int = p["kmin"] * (v - 0.5) + 0.5 * s * ((v - 0.525) ** 2 - (0.5 - 0.525) ** 2)
    return p["f05"] - k_int


def tune_amp(b, v):
    ap = 0.40 + 0.03 * math.cos(3 * v + b)
    an = ap - 0.01
    if (b, v) == AMP_MIN[:2]:
        an = AMP_MIN[2]
    return ap, an


def tune_expected(bands):
    cover = [v for v in GRID if 0.3 - 1e-9 <= v <= 1.4 + 1e-9]
    fs = [tune_f(bands[b], v) for b in bands for v in cover]
    return dict(
        f_low_ghz=min(fs) / 1e9,
        f_high_ghz=max(fs) / 1e9,
        overlap_mhz=min(tune_f(bands[b + 1], 0.3) - tune_f(bands[b], 1.4) for b in range(3)) / 1e6,
        kvco_ratio=max(bands[b]["ratio"] for b in bands),
        amp_min_v=min(min(tune_amp(b, v)) for b in bands for v in GRID),
    )


def tune_file(d, b, v, f, **kw):
    ap, an = tune_amp(b, v)
    steady(d / f"tune_b{b}_v{vname(v)}.dat", f, ap=ap, an=an, phi0=0.1 + 0.7 * b + 3.1 * v, **kw)


# ----------------------------------------------------------------------------
# slowly settling chirp (second review, case 2): f(t) = f_inf (1 + err
# exp(-(t - t_end)/tau)), falling towards f_inf = 2.4 GHz; the error is `err`
# (1.2%, 29 MHz) at the end of the record and larger before.

SLOW = dict(f_inf=2.4e9, err=0.012, tau=1e-6, t_end=200e-9)


def slow_chirp(t_end=SLOW["t_end"], tau=SLOW["tau"], err=SLOW["err"], f_inf=SLOW["f_inf"],
               spc=SPC, ap=0.42, an=0.41):
    """(t, v(outp), v(outn)) of the slow chirp, error `err` at t_end."""
    t = uniform_time(t_end, f_inf * (1 + err * math.exp(t_end / tau)), spc)   # f at t = 0
    phase = 2 * math.pi * f_inf * (t - err * tau * np.exp(-(t - t_end) / tau)) + 0.2
    p, n = tank_cols(phase, ap, an)
    return t, p, n


# ----------------------------------------------------------------------------
# duty: tank at f; clock outputs are trapezoids (25 ps edges) locked to the
# tank phase, high for `duty` of each period, crossing vdd/2 exactly at the
# set instants.

DUTY_VDD = 1.8
DUTY_TAU_NS = 2.0
DUTY = {  # case: tank f (Hz), duty of clk_p, duty of clk_n
    "duty_p_worse": (2.4012e9, 0.460, 0.525),
    "duty_n_worse": (2.3987e9, 0.510, 0.458),
    "duty_off_target": (2.4300e9, 0.500, 0.500),
}


def clock(phase, duty, delay, vdd=DUTY_VDD, edge_cycles=0.06):
    u = np.mod(phase / (2 * math.pi) - delay, 1.0)          # 0 at the rising crossing
    c = duty / 2
    dist = duty / 2 - np.abs(np.mod(u - c + 0.5, 1.0) - 0.5)  # > 0 while high
    return vdd * np.clip(0.5 + dist / edge_cycles, 0.0, 1.0)


def write_duty(path, f, dp, dn, cycles=64):
    t = uniform_time(cycles / f, f, 48.0)
    phase = 2 * math.pi * f * t + 0.3
    cp = clock(phase, dp, 0.12)
    cn = clock(phase, dn, 0.62)
    write_tank(path, t, phase, 0.40, 0.40, [("v(clk_p)", cp), ("v(clk_n)", cn)])


# ----------------------------------------------------------------------------
# start-up: logistic envelope from a 1 mV kick at enable to the final
# amplitude; t90 = ln(9 (A/a0 - 1)) / sigma exactly. The frequency moves by
# 0.2% while the amplitude grows (a real tank's does too).

T_EN = 5e-9
STARTUP_TAU_NS = 10.0
STARTUP_FLOOR = 0.3
STARTUP_T_END = 110e-9
STARTUP = {  # (band, Vctrl): (f Hz, final differential amplitude V, t90 s)
    (0, 0.3): (2.72e9, 0.80, 14e-9),
    (0, 1.4): (2.49e9, 0.86, 18e-9),
    (3, 0.3): (2.26e9, 0.90, 22e-9),
    (3, 1.4): (2.05e9, 0.95, 19e-9),
}
KICK = 1e-3


def startup_env(t, a_fin, t90, a0=KICK):
    sigma = math.log(9 * (a_fin / a0 - 1)) / t90
    x = np.clip(t - T_EN, 0, None)
    env = a_fin / (1 + (a_fin / a0 - 1) * np.exp(-sigma * x))
    return np.where(t >= T_EN, env, 0.0)


def phase_of(t, f_of_t, phi0=0.25):
    f = f_of_t(t)
    return phi0 + 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))


def write_startup(path, f, a_fin, t90, env_scale=None):
    t = uniform_time(STARTUP_T_END, f * 1.002, SPC)
    env = startup_env(t, a_fin, t90)
    if env_scale is not None:
        env = env * env_scale(t)
    phase = phase_of(t, lambda tt: f * (1 + 0.002 * (1 - startup_env(tt, a_fin, t90) / a_fin)))
    write_tank(path, t, phase, env / 2, env / 2)


def write_never(path, f):
    """Review R9: 1 mV imbalance at t = 0, decaying (2 ns), nothing starts."""
    t = uniform_time(STARTUP_T_END, f, SPC)
    v = KICK * np.exp(-t / 2e-9)
    write_tank(path, t, 2 * math.pi * f * t + math.pi / 2, v / 2, v / 2)


# ----------------------------------------------------------------------------
# pushing: lo and hi runs at each band's 0.8 V frequency; worst band last in
# the base set, first in the overlay.

PUSH_DV = 0.05
PUSH_TAU_NS = 2.0
PUSH = {0: 20.0, 1: -30.0, 2: 25.0, 3: 45.0}      # MHz/V, signed (measure takes |.|)
PUSH_WORST_B0 = 55.0


def write_push(d, b, mhz_v):
    f0 = tune_f(TUNE[b], 0.8)
    for side, sgn in (("lo", -0.5), ("hi", 0.5)):
        steady(d / f"push_b{b}_{side}.dat", f0 + sgn * PUSH_DV * mhz_v * 1e6,
               phi0=0.5 + b)


# ----------------------------------------------------------------------------
# supply current: i(vdd) = -(I + 3 mA sin(2 phi + 0.3) + 1 mA sin(phi)):
# over whole cycles the average is -I exactly.

IDD_TAU_NS = 2.0
IDD = {0: 6.10e-3, 1: 6.45e-3, 2: 6.30e-3, 3: 6.62e-3}


def write_idd(path, f, i_avg):
    def extra(t, phase):
        return [("i(vdd)", -(i_avg + 3e-3 * np.sin(2 * phase + 0.3) + 1e-3 * np.sin(phase)))]
    steady(path, f, extra_fn=extra)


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

CASE_DIRS = ["tune", "tune_worst_b0", "tune_nonmono_b0", "tune_missing_b2", "tune_slow_b2",
             "tune_cut_b1", "tune_short_b1", "tune_nan_b0", "tune_timeback_b3", "slow_chirp",
             *DUTY, "duty_cut", "startup", "startup_never_b3", "startup_slow_b0", "push",
             "push_worst_b0", "idd", "idd_sign_b1"]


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
    for v in GRID:
        tune_file(root / "tune_worst_b0", 0, v, tune_f(TUNE_WORST_B0, v))
    for v, f in NONMONO.items():
        tune_file(root / "tune_nonmono_b0", 0, v, f)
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
    cut_mid_row(root / "duty_p_worse" / "duty.dat", root / "duty_cut" / "duty.dat", 0.5)

    # start-up
    for (b, v), (f, a, t90) in STARTUP.items():
        write_startup(root / "startup" / f"startup_b{b}_v{vname(v)}.dat", f, a, t90)
    write_never(root / "startup_never_b3" / "startup_b3_v1.4.dat", STARTUP[(3, 1.4)][0])
    f, a, t90 = STARTUP[(0, 0.3)]
    write_startup(root / "startup_slow_b0" / "startup_b0_v0.3.dat", f, a, t90,
                  env_scale=lambda tt: 1 - 0.05 * np.exp(-np.clip(tt - T_EN, 0, None) / 300e-9))

    # pushing
    for b, mhz_v in PUSH.items():
        write_push(root / "push", b, mhz_v)
    write_push(root / "push_worst_b0", 0, PUSH_WORST_B0)

    # supply current
    for b, i in IDD.items():
        write_idd(root / "idd" / f"idd_b{b}.dat", tune_f(TUNE[b], 0.8), i)
    f = tune_f(TUNE[1], 0.8)
    write_idd(root / "idd_sign_b1" / "idd_b1.dat", f, -IDD[1])


if __name__ == "__main__":
    generate()
    total = sum(p.stat().st_size for p in CASES.rglob("*") if p.is_file())
    print(f"wrote {CASES} ({total / 1e6:.2f} MB)")
