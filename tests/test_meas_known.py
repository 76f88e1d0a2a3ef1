"""Known-answer tests of meas/ on small synthetic records and tables."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from meas import idd, model, pushing, startup  # noqa: E402
from meas.core import (FREQ_TOL, IDD_TOL, Window, check_density, check_periods,  # noqa: E402
                       drift_test, settle_frequency, tank_point)
from meas.duty import duty_run  # noqa: E402
from meas.tune import band_figures, coverage  # noqa: E402
from meas.wave import MeasError  # noqa: E402
from test_model import write_table  # noqa: E402

COMMITTED_TT = ROOT / "model" / "alyon_vco_tt.svh"
F0 = 2.4e9
VDD = 1.8
CI_GRID = ((0.30, 0.40) + tuple(round(0.50 + 0.05 * k, 2) for k in range(15))
           + (1.30, 1.40))
FULL_GRID = tuple(round(0.20 + 0.05 * k, 2) for k in range(25)) + (1.50,)


def command(module, *args):
    """(exit code, stdout, stderr) of python3 -m module args, run from the root."""
    p = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


def assert_refused(result, *words):
    rc, out, err = result
    assert rc == 1, (rc, out, err)
    assert "Traceback" not in err, err
    assert not re.search(r"^\w+ = ", out, re.M), out
    for w in words:
        assert w in err, f"{w!r} not in stderr:\n{err}"


# records

def sine_record(f=F0, cycles=60, spc=64.0, rates=((0, 1.0),)):
    """(t, vd) of a unit sine with rising crossings at t_first + k/f, k = 0..cycles.

    ``rates`` lists (cycle, relative frequency) from that rising crossing on;
    the phase stays continuous.
    """
    t_first = 0.3137 / f
    t = np.arange(0.0, t_first + (cycles + 0.5) / f, 1 / (f * spc))
    phase = np.zeros(t.size)
    t_edge = t_first
    for i, (k, r) in enumerate(rates):
        sel = t >= t_edge if i else np.full(t.size, True)
        phase[sel] = 2 * math.pi * (k + f * r * (t[sel] - t_edge))
        if i + 1 < len(rates):
            t_edge += (rates[i + 1][0] - k) / (f * r)
    return t, np.sin(phase)


def tank_record(t, vd, amp_p, amp_n):
    """A tank record whose sides swing amp_p and amp_n (arrays or numbers) about 0.9 V."""
    return {"time": t, "v(outp)": 0.9 + amp_p * vd, "v(outn)": 0.9 - amp_n * vd}


def write_tank(path, t, vd, amp=0.4):
    rows = np.column_stack([t, 0.9 + amp * vd, 0.9 - amp * vd])
    np.savetxt(path, rows, fmt="%.12e", header="time v(outp) v(outn)", comments="")


def settled_windows(a, b, c):
    return [Window(k * 1e-8, (k + 1) * 1e-8, x, 0.0) for k, x in enumerate((a, b, c))]


# coverage and overlap at 0.30 and 1.40 V

def band_table(volts, top, kvco=200e6):
    """Frequencies falling at kvco from ``top`` at 0.30 V."""
    return top - kvco * (np.asarray(volts) - 0.30)


@pytest.mark.parametrize("volts", [CI_GRID, FULL_GRID], ids=["ci", "full"])
def test_coverage_edges_and_overlap_at_fixed_points(volts):
    volts = np.array(volts)
    tops = {0: 2.70e9, 1: 2.52e9, 2: 2.34e9, 3: 2.20e9}
    f = {b: band_table(volts, tops[b]) for b in tops}
    # outside 0.30..1.40 V the bands reach further, which coverage must ignore
    for v, b, df in ((0.20, 0, 90e6), (0.20, 3, 40e6), (1.50, 3, -80e6), (1.50, 0, -60e6)):
        k = np.nonzero(np.abs(volts - v) < 1e-9)[0]
        f[b][k] += df
    f_low, f_high, overlap = coverage(f, volts)
    assert f_high == tops[0]
    assert f_low == pytest.approx(tops[3] - 200e6 * 1.10, abs=1)
    # band k+1 at 0.30 V against band k at 1.40 V: 40, 40, 80 MHz, least 40
    expected = min(tops[b + 1] - (tops[b] - 200e6 * 1.10) for b in range(3))
    assert overlap == pytest.approx(expected, abs=1)
    assert overlap == pytest.approx(40e6, abs=1)


def test_overlap_is_the_least_pair():
    volts = np.array(CI_GRID)
    f = {b: band_table(volts, top) for b, top in
         ((0, 2.70e9), (1, 2.50e9), (2, 2.33e9), (3, 2.20e9))}
    # pairs: 20, 50, 90 MHz; the least is the first
    _, _, overlap = coverage(f, volts)
    assert overlap == pytest.approx(2.50e9 - (2.70e9 - 220e6), abs=1)
    f[2] = band_table(volts, 2.25e9)
    # pairs: 20, -30, 170 MHz; a gap is a negative overlap
    _, _, overlap = coverage(f, volts)
    assert overlap == pytest.approx(-30e6, abs=1)


# the monotonic check and the kvco ratio of one band

def falling_band(volts, kvco_by_step):
    """Frequencies from 2.6 GHz at the first point, each step falling at its |Kvco|."""
    f = [2.6e9]
    for i in range(len(volts) - 1):
        f.append(f[-1] - kvco_by_step[i] * (volts[i + 1] - volts[i]))
    return np.array(f)


def ci_band(top_step=None, bottom_step=None):
    volts = np.array(CI_GRID)
    kv = np.full(volts.size - 1, 200e6)
    if top_step is not None:
        kv[-1] = top_step
    if bottom_step is not None:
        kv[0] = bottom_step
    return volts, falling_band(volts, kv)


def test_band_rising_only_in_its_last_step_fails():
    volts, f = ci_band(top_step=-50e6)
    with pytest.raises(MeasError, match=r"non-monotonic.*1\.30 -> 1\.40 V"):
        band_figures(volts, f)


def test_band_flat_in_its_last_step_fails():
    volts, f = ci_band(top_step=0.0)
    assert f[-1] == f[-2]
    with pytest.raises(MeasError, match=r"1\.30 -> 1\.40 V"):
        band_figures(volts, f)


def test_band_rising_in_its_first_step_fails():
    volts, f = ci_band(bottom_step=-50e6)
    with pytest.raises(MeasError, match=r"0\.30 -> 0\.40 V"):
        band_figures(volts, f)


def test_band_flat_inside_fails():
    volts = np.array(CI_GRID)
    kv = np.full(volts.size - 1, 200e6)
    kv[6] = 0.0
    with pytest.raises(MeasError, match=r"0\.70 -> 0\.75 V"):
        band_figures(volts, falling_band(volts, kv))


def test_band_rising_outside_the_range_passes():
    volts = np.array(FULL_GRID)
    kv = np.full(volts.size - 1, 200e6)
    kv[0] = kv[-1] = -100e6
    band_figures(volts, falling_band(volts, kv))


def test_kvco_ratio_over_the_range_only():
    volts = np.array(CI_GRID)
    kv = np.full(volts.size - 1, 200e6)
    kv[[0, 1, -2, -1]] = (600e6, 50e6, 40e6, 700e6)    # outside 0.5..1.2 V
    inside = np.linspace(180e6, 250e6, 14)
    inside[[3, 9]] = inside[[9, 3]]
    kv[2:16] = inside
    kvs, ratio = band_figures(volts, falling_band(volts, kv))
    assert kvs == pytest.approx(-inside, rel=1e-9)
    assert ratio == pytest.approx(250 / 180, rel=1e-9)


def test_kvco_range_with_a_missing_point_fails():
    volts = np.array([v for v in CI_GRID if abs(v - 0.85) > 1e-9])
    f = falling_band(volts, np.full(volts.size - 1, 200e6))
    with pytest.raises(MeasError, match="13 Kvco intervals"):
        band_figures(volts, f)


# comparisons at their boundaries

def test_spread_exactly_at_tolerance_passes():
    tol = 2.0 ** -13
    s = drift_test(settled_windows(1 - tol, 1.0, 1.0), 1e-9, tol)
    assert s.spread == tol and s.ok, s.reason
    s = drift_test(settled_windows(1 - tol - 2.0 ** -40, 1.0, 1.0), 1e-9, tol)
    assert not s.ok and "spread" in s.reason


def test_period_exactly_at_spread_limit_passes():
    check_periods(np.cumsum([0.0, 4.0, 6.0, 5.0, 5.0]), "exact")
    with pytest.raises(MeasError, match="irregular"):
        check_periods(np.cumsum([0.0, 3.9, 6.1, 5.0, 5.0]), "over")


def test_time_step_exactly_a_sixteenth_passes():
    t = np.arange(0, 65) * 2.0 ** -4
    check_density(t, 0.5, 3.5, 1.0, "exact")
    t[30] += 2.0 ** -20
    with pytest.raises(MeasError, match="time step"):
        check_density(t, 0.5, 3.5, 1.0, "over")


def test_equal_neighbouring_frequencies_refused_by_the_model():
    table = {b: (np.array(CI_GRID), falling_band(CI_GRID, np.full(18, 200e6)) - b * 0.2e9)
             for b in range(4)}
    v, f = table[2]
    f[9] = f[8]
    with pytest.raises(MeasError, match=r"band 2: frequency does not fall.*0\.800 -> 0\.850 V"):
        model.check_table(table)


# least samples a period and least periods

@pytest.mark.parametrize("spc, ok", [(16.05, True), (15.95, False)])
def test_least_samples_a_period(spc, ok):
    t, vd = sine_record(cycles=60, spc=spc)
    if ok:
        s = settle_frequency(t, vd, 1e-12)
        assert s.ok and s.value == pytest.approx(F0, rel=5e-5)
    else:
        with pytest.raises(MeasError, match=r"time step .* more than 1/16 of the period"):
            settle_frequency(t, vd, 1e-12)


def test_least_periods_three_windows_of_twenty():
    t, vd = sine_record(cycles=60)
    s = settle_frequency(t, vd, 1e-12)
    assert s.ok and s.value == pytest.approx(F0, rel=1e-6)
    tc = s.crossings
    assert tc.size == 61
    for w, (i0, i1) in zip(s.windows, ((0, 20), (20, 40), (40, 60))):
        assert (w.t0, w.t1) == (tc[i0], tc[i1])
    t, vd = sine_record(cycles=59)
    with pytest.raises(MeasError, match="59 whole cycles.*at least 60"):
        settle_frequency(t, vd, 1e-12)


def test_windows_spaced_by_tau():
    # tau of 25.5 periods: window ends 26 cycles apart, 72 cycles needed
    t, vd = sine_record(cycles=72)
    s = settle_frequency(t, vd, 25.5 / F0)
    tc = s.crossings
    assert [w.t1 for w in s.windows] == [tc[20], tc[46], tc[72]]
    assert s.spacing == pytest.approx(26 / F0, rel=1e-6)
    t, vd = sine_record(cycles=71)
    with pytest.raises(MeasError, match="too short"):
        settle_frequency(t, vd, 25.5 / F0)


# the settling rule's spread

@pytest.mark.parametrize("spread, ok", [(0.99e-4, True), (1.01e-4, False)])
def test_drift_test_spread_around_the_frequency_tolerance(spread, ok):
    for a in (F0 * (1 - spread), F0 * (1 + spread)):
        s = drift_test(settled_windows(a, F0, F0), 1e-9, FREQ_TOL)
        assert s.spread == pytest.approx(spread, rel=1e-9)
        assert s.ok == ok, s.reason
        if not ok:
            assert "spread" in s.reason


@pytest.mark.parametrize("step, ok", [(0.99e-4, True), (1.01e-4, False)])
def test_frequency_step_around_the_tolerance(step, ok):
    t, vd = sine_record(cycles=60, rates=((0, 1 + step), (20, 1.0)))
    s = settle_frequency(t, vd, 1e-9)
    assert s.windows[0].value == pytest.approx(F0 * (1 + step), rel=1e-6)
    assert s.value == pytest.approx(F0, rel=1e-6)
    assert s.ok == ok, s.reason


# supply current

def idd_record(current, cycles=60):
    """Tank record with i(vdd) = -current(t) and a ripple that averages out per cycle."""
    t, vd = sine_record(cycles=cycles, spc=32.0)
    rec = tank_record(t, vd, 0.4, 0.4)
    rec["i(vdd)"] = -(current(t) + 1e-3 * vd)
    return rec


def test_idd_settled_current():
    i, s = idd.idd_run(idd_record(lambda t: np.full(t.size, 6.2e-3)), 1e-9)
    assert i == pytest.approx(6.2e-3, rel=1e-6) and s.ok


def test_idd_drifting_current_is_refused():
    def drift(t):
        return 6.2e-3 * (1 + 3e-3 * t / t[-1])
    with pytest.raises(MeasError, match="i\\(vdd\\) average not settled"):
        idd.idd_run(idd_record(drift), 1e-9)


@pytest.mark.parametrize("step, ok", [(0.9e-3, True), (1.1e-3, False)])
def test_idd_step_around_its_tolerance(step, ok):
    t_first_window_end = (0.3137 + 20) / F0

    def current(t):
        return np.where(t < t_first_window_end, 6.2e-3 * (1 + step), 6.2e-3)
    if ok:
        i, s = idd.idd_run(idd_record(current), 1e-9)
        assert i == pytest.approx(6.2e-3, rel=1e-5)
        assert s.spread == pytest.approx(step, rel=0.02) and s.tol == IDD_TOL
    else:
        with pytest.raises(MeasError, match="not settled"):
            idd.idd_run(idd_record(current), 1e-9)


def test_idd_source_not_delivering_is_refused():
    with pytest.raises(MeasError, match="not negative"):
        idd.idd_run(idd_record(lambda t: np.full(t.size, -1e-6)), 1e-9)


# amplitude from the last window

def test_tank_amplitude_is_the_last_windows():
    t, vd = sine_record(cycles=60)
    t_last = (0.3137 + 40) / F0 - 0.05 / F0
    amp_p = np.where(t < t_last, 0.50, 0.40)
    amp_n = np.where(t < t_last, 0.48, 0.38)
    p = tank_point(tank_record(t, vd, amp_p, amp_n), 1e-9)
    assert p.f == pytest.approx(F0, rel=1e-6)
    assert p.amp_p == pytest.approx(0.40, rel=1e-3)
    assert p.amp_n == pytest.approx(0.38, rel=1e-3)
    assert p.amp == pytest.approx(0.38, rel=1e-3)


# start-up

T_EN = 5e-9
RAMP = 10e-9


def startup_vd(env, t_end=90e-9, f=F0, spc=32.0):
    t = np.arange(0.0, t_end, 1 / (f * spc))
    return t, env(t) * np.sin(2 * math.pi * f * t + 0.4)


def ramp(amp, before=0.0, jump=0.0):
    """Envelope: ``before`` until enable, then from ``jump`` to amp linearly over RAMP."""
    def env(t):
        x = np.clip((t - T_EN) / RAMP, 0, 1)
        return np.where(t < T_EN, before, amp * (jump + (1 - jump) * x))
    return env


def test_startup_t90_of_a_linear_ramp():
    t, vd = startup_vd(ramp(0.8))
    r = startup.startup_run(t, vd, T_EN, 10e-9, 0.3)
    assert r["final"] == pytest.approx(0.8, rel=2e-3)
    # 90% of a 10 ns ramp, read a quarter to three quarters of a period late
    assert 0.9 * RAMP + 0.25 / F0 <= r["t90"] <= 0.9 * RAMP + 0.75 / F0


def test_startup_t90_past_a_bend_under_ninety_percent():
    def env(t):
        fast = 0.87 * np.clip((t - T_EN) / 5e-9, 0, 1)
        slow = 0.13 * np.clip((t - T_EN - 5e-9) / RAMP, 0, 1)
        return np.where(t < T_EN, 0.0, 0.8 * (fast + slow))
    t, vd = startup_vd(env)
    r = startup.startup_run(t, vd, T_EN, 10e-9, 0.3)
    t90 = 5e-9 + 0.03 / 0.13 * RAMP
    assert t90 + 0.25 / F0 <= r["t90"] <= t90 + 0.75 / F0


@pytest.mark.parametrize("floor, ok", [(0.79, True), (0.81, False)])
def test_startup_amplitude_floor(floor, ok):
    t, vd = startup_vd(ramp(0.8))
    if ok:
        startup.startup_run(t, vd, T_EN, 10e-9, floor)
    else:
        with pytest.raises(MeasError, match="under the floor"):
            startup.startup_run(t, vd, T_EN, 10e-9, floor)


@pytest.mark.parametrize("before, ok", [(0.08 * 0.8, True), (0.12 * 0.8, False)])
def test_startup_envelope_before_enable(before, ok):
    t, vd = startup_vd(ramp(0.8, before=before))
    if ok:
        startup.startup_run(t, vd, T_EN, 10e-9, 0.3)
    else:
        with pytest.raises(MeasError, match="envelope at enable .* not below 10%"):
            startup.startup_run(t, vd, T_EN, 10e-9, 0.3)


def test_startup_envelope_one_period_after_enable():
    t, vd = startup_vd(ramp(0.8, jump=0.15))
    with pytest.raises(MeasError, match="envelope at enable .* not below 10%"):
        startup.startup_run(t, vd, T_EN, 10e-9, 0.3)


def test_startup_run_under_three_final_windows_is_too_short():
    t, vd = startup_vd(ramp(0.8), t_end=T_EN + 59e-9)
    with pytest.raises(MeasError, match="run ends 59.0 ns after enable; too short"):
        startup.startup_run(t, vd, T_EN, 10e-9, 0.3)


def test_startup_nan_point_is_a_clear_error(tmp_path):
    r = command("meas.startup", tmp_path, "--t-en-ns", 5, "--amp-floor-v", 0.3,
                "--tau-ns", 10, "--points", "0:nan")
    assert r[0] == 2 and "bad point '0:nan'" in r[2] and "Traceback" not in r[2], r[2]


# pushing and its sign in the model

PUSH = {0: -16.0, 1: 12.0, 2: -30.0, 3: 8.0}
DV = 0.05


def test_pushing_signed_by_band_in_its_table(tmp_path, capsys):
    for b, k in PUSH.items():
        f = F0 - 0.1e9 * b
        for side, sign in (("lo", -0.5), ("hi", 0.5)):
            fs = f + sign * DV * k * 1e6
            t, vd = sine_record(f=fs, cycles=62, spc=20.0)
            write_tank(tmp_path / f"push_b{b}_{side}.dat", t, vd)
    figures = pushing.measure(tmp_path, DV, 1e-9)
    assert figures == [("pushing_mhz_v", pytest.approx(30.0, abs=0.05))]
    log = tmp_path / "post.log"
    log.write_text(capsys.readouterr().out)
    signed = model.pushing_by_band(log)
    assert signed == {b: pytest.approx(k, abs=0.05) for b, k in PUSH.items()}


def test_pushing_table_sign_read_by_the_model(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("# pushing, dv 50 mV, tau 2 ns\n"
                   "#  band  f_lo GHz   f_hi GHz   MHz/V    proj ppm lo/hi\n"
                   "#     0  2.400000  2.399000    20.00  0.00/0.00\n"
                   "#     1  2.300000  2.300500    10.00  0.00/0.00\n"
                   "#     2  2.200000  2.199250    15.00  0.00/0.00\n"
                   "#     3  2.100000  2.100000     0.00  0.00/0.00\n")
    assert model.pushing_by_band(log) == {0: pytest.approx(-20.0), 1: pytest.approx(10.0),
                                          2: pytest.approx(-15.0), 3: pytest.approx(0.0)}


def test_model_pushing_sign_in_icarus(tmp_path):
    p = model.read_svh(COMMITTED_TT)
    pts = [(b, 0.8, p["VDD0"] + s) for b in range(4) for s in (-DV / 2, DV / 2)]
    f = model.run_points(COMMITTED_TT, pts, tmp_path, cycles=256).reshape(4, 2)
    for b in range(4):
        k = (f[b, 1] - f[b, 0]) / DV / 1e6
        assert k == pytest.approx(p["KPUSH_B%d_MHZ_V" % b], abs=0.02)
        assert k < 0


# the model's error against a known table

SCALE = 1.01
BUMP = (1, 0.80, 5e-4)      # band, Vctrl, relative rise of one point


def committed_table():
    p = model.read_svh(COMMITTED_TT)
    v = np.array(CI_GRID)
    return {b: (v, model.freq(p, v, b) / SCALE) for b in range(4)}


def error_rows(out):
    """{(band, vctrl): (fit error %, committed error %)} from the model's table."""
    rows = {}
    for m in re.finditer(r"^#\s+(\d)\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+\s+([-+][0-9.]+)"
                         r"\s+[0-9.]+\s+([-+][0-9.]+)$", out, re.M):
        rows[(int(m.group(1)), float(m.group(2)))] = (float(m.group(3)), float(m.group(4)))
    return rows


@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    """Two model checks of one table: the first writes its fit, the second finds it unmoved."""
    d = tmp_path_factory.mktemp("model")
    table = committed_table()
    b, v, rise = BUMP
    table[b][1][np.argmin(np.abs(table[b][0] - v))] *= 1 + rise
    write_table(d / "sweep.csv", table)
    target = d / "written.svh"
    shutil.copyfile(COMMITTED_TT, target)
    runs = []
    lines = []
    patch = pytest.MonkeyPatch()
    patch.setattr(model.cli, "table", lambda ls: lines.extend("# " + x for x in ls))
    try:
        for committed, source in ((COMMITTED_TT, "first"), (target, "second")):
            lines.clear()
            figures = dict(model.measure(d, 1.8, committed, target, source=source))
            runs.append((figures, "\n".join(lines), target.read_bytes()))
    finally:
        patch.undo()
    return runs


def test_committed_model_error_is_known(model_runs):
    figures, out, _ = model_runs[0]
    # every point 1% under the committed model but the raised one
    assert figures["model_committed_err_pct"] == pytest.approx(100 * (SCALE - 1), abs=2e-5)
    rows = error_rows(out)
    assert len(rows) == 4 * len(CI_GRID)
    b, v, rise = BUMP
    for key, (_, committed) in rows.items():
        expected = 100 * (SCALE / (1 + rise) - 1) if key == (b, v) else 100 * (SCALE - 1)
        assert committed == pytest.approx(expected, abs=2e-4), key


def test_model_error_sign(model_runs):
    figures, out, _ = model_runs[0]
    rows = error_rows(out)
    b, v, rise = BUMP
    # the fit cannot follow the raised point: it lies under it there
    fit_error = rows[(b, v)][0]
    assert -100 * rise < fit_error < -0.2 * 100 * rise
    assert figures["model_err_pct"] == pytest.approx(-fit_error, abs=1e-4)


def test_model_check_writes_a_moved_fit(model_runs):
    _, out, text = model_runs[0]
    assert text != COMMITTED_TT.read_bytes()
    assert b"fitted to: first" in text
    assert "parameters moved beyond their printed digits" in out


def test_model_check_leaves_an_unmoved_file(model_runs):
    first, second = model_runs
    assert second[2] == first[2]
    assert "unchanged" in second[1]
    # the committed file is now the fit itself
    assert second[0]["model_committed_err_pct"] == pytest.approx(second[0]["model_err_pct"],
                                                                 abs=1e-4)


def test_parameter_file_kept_within_its_printed_digits(tmp_path):
    target = tmp_path / "alyon_vco_tt.svh"
    shutil.copyfile(COMMITTED_TT, target)
    before = target.read_bytes()
    p = model.read_svh(target)
    header = ["other header"]
    for n in p:
        p[n] *= 1 + 4e-8
    assert model.update_svh(p, target, header) == []
    assert target.read_bytes() == before
    p["VON_S3"] = model.read_svh(target)["VON_S3"] + 3e-6
    assert model.update_svh(p, target, header) == ["VON_S3"]
    after = model.read_svh(target)
    assert after["VON_S3"] == pytest.approx(p["VON_S3"], abs=1e-7)
    assert target.read_text().startswith("// other header\n")


# the model's input table

def test_model_table_with_nan_vctrl_is_refused(tmp_path):
    write_table(tmp_path / "sweep.csv", committed_table())
    text = (tmp_path / "sweep.csv").read_text().replace("2,0.60,", "2,nan,")
    (tmp_path / "sweep.csv").write_text(text)
    with pytest.raises(MeasError, match="not a finite number"):
        model.read_table(tmp_path / "sweep.csv")
    assert_refused(command("meas.model", tmp_path, "--corner", "tt"), "not a finite number")


def test_model_table_with_nan_frequency_is_refused(tmp_path):
    write_table(tmp_path / "sweep.csv", committed_table())
    lines = (tmp_path / "sweep.csv").read_text().splitlines(True)
    lines[7] = "0,0.75,nan\n"
    (tmp_path / "sweep.csv").write_text("".join(lines))
    assert_refused(command("meas.model", tmp_path, "--corner", "tt"), "not a finite number")


def test_model_table_with_a_repeated_point_is_refused(tmp_path):
    write_table(tmp_path / "sweep.csv", committed_table())
    lines = (tmp_path / "sweep.csv").read_text().splitlines(True)
    lines.insert(30, lines[29])
    (tmp_path / "sweep.csv").write_text("".join(lines))
    table = model.read_table(tmp_path / "sweep.csv")
    with pytest.raises(MeasError, match="band 1: a Vctrl point is repeated"):
        model.check_table(table)
    assert_refused(command("meas.model", tmp_path, "--corner", "tt"), "repeated")


@pytest.mark.parametrize("cut", [3, 1])
def test_model_table_cut_inside_its_last_number_fails(tmp_path, cut):
    write_table(tmp_path / "sweep.csv", committed_table())
    text = (tmp_path / "sweep.csv").read_text()
    (tmp_path / "sweep.csv").write_text(text[:-cut])
    assert_refused(command("meas.model", tmp_path, "--corner", "tt"), "no end of line")


@pytest.mark.parametrize("rows", [1, 5, len(CI_GRID) + 2])
def test_model_table_cut_after_whole_rows_fails(tmp_path, rows):
    write_table(tmp_path / "sweep.csv", committed_table())
    lines = (tmp_path / "sweep.csv").read_text().splitlines(True)
    (tmp_path / "sweep.csv").write_text("".join(lines[:-rows]))
    band = 3 if rows < len(CI_GRID) else 2
    assert_refused(command("meas.model", tmp_path, "--corner", "tt"), f"band {band}")


# duty tolerance

def duty_record(f, cycles=62, spc=40.618034):
    t, vd = sine_record(f=f, cycles=cycles, spc=spc)
    rec = tank_record(t, vd, 0.4, 0.4)
    clock = VDD / 2 * (1 + np.clip(vd / 0.3, -1, 1))
    rec["v(clk_p)"], rec["v(clk_n)"] = clock, VDD - clock
    return rec


@pytest.mark.parametrize("target", [2.4000e9, 2.4024e9], ids=["under", "over"])
@pytest.mark.parametrize("tol, ok", [(1.25e6, True), (1.15e6, False)])
def test_duty_target_tolerance_either_side(target, tol, ok):
    rec = duty_record(2.4012e9)
    if ok:
        r = duty_run(rec, VDD, target, tol, 2e-9)
        assert r["f"] == pytest.approx(2.4012e9, rel=1e-6)
        assert r["p"] == pytest.approx(0.5, abs=1e-3) and r["n"] == pytest.approx(0.5, abs=1e-3)
    else:
        with pytest.raises(MeasError, match="outside"):
            duty_run(rec, VDD, target, tol, 2e-9)


def test_duty_target_exactly_at_tolerance_passes():
    rec = duty_record(2.4012e9)
    f = duty_run(rec, VDD, 2.4e9, 5e6, 2e-9)["f"]
    duty_run(rec, VDD, 2.4e9, abs(f - 2.4e9), 2e-9)
    with pytest.raises(MeasError, match="outside"):
        duty_run(rec, VDD, 2.4e9, abs(f - 2.4e9) * (1 - 1e-9), 2e-9)


def test_duty_tolerance_must_be_positive(tmp_path):
    rc, out, err = command("meas.duty", tmp_path, "--vdd", 1.8, "--target-ghz", 2.4,
                           "--tol-mhz", 0, "--tau-ns", 2)
    assert rc == 2 and "must be a positive number" in err and "Traceback" not in err
