"""Tests of the measurement code (meas/) on inputs the project writes itself.

The inputs are in tests/cases/, written by tests/gen_cases.py, whose closed
forms also give the expected figures. Run from the project root:
    python3 -m pytest tests/test_meas.py
The commands are run as signoff runs them (python3 -m meas.X), and their
stdout is held to the output contract: '#' table lines, then only the named
figures as `name = number`; on a failure no figure and a non-zero exit.
"""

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
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import gen_cases as g  # noqa: E402
from meas import (MeasError, drift_test, read_wrdata, settle_frequency,  # noqa: E402
                  window_frequency)
from meas.core import Window  # noqa: E402
from meas.startup import startup_run  # noqa: E402

K_BOLTZMANN = 1.380649e-23

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(module, *args):
    """Run python3 -m module args; return (exit code, figures, stdout, stderr)."""
    p = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    figs = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            assert m.group(1) not in figs, f"figure printed twice: {line}"
            figs[m.group(1)] = float(m.group(2))
        else:
            assert line.startswith("#") and "=" not in line, f"stray stdout line: {line!r}"
    return p.returncode, figs, p.stdout, p.stderr


def compose(tmp, base, overlay=None, drop=()):
    """Copy case `base` to tmp/run, put `overlay`'s files over it, delete `drop`."""
    d = tmp / "run"
    shutil.copytree(CASES / base, d)
    if overlay:
        for f in sorted((CASES / overlay).iterdir()):
            if f.name == "DROP":
                drop = tuple(drop) + tuple(f.read_text().split())
            else:
                shutil.copy(f, d / f.name)
    for name in drop:
        (d / name).unlink()
    return d


def assert_fails(result, *words):
    rc, figs, out, err = result
    assert rc != 0, out
    assert figs == {}, f"figures printed on a failure: {figs}"
    assert "FAIL" in err, err
    for w in words:
        assert w in err, f"{w!r} not in stderr:\n{err}"


def tune(d, tau=g.TUNE_TAU_NS, grid="full"):
    return run("meas.tune", d, "--tau-ns", tau, "--grid", grid)


TUNE_FIGS = {"f_low_ghz", "f_high_ghz", "overlap_mhz", "kvco_ratio", "amp_min_v"}


def check_tune(figs, overlay="tune"):
    """The tune files carry about 16.6 samples a period, about the least meas
    accepts (16): linear interpolation of the crossings then errs by up to
    about 1e-5 of a 20-cycle window's frequency (25 kHz), about 1% on a Kvco
    ratio built from 50-mV steps of 8 to 14 MHz. The tolerances below are set
    on that."""
    exp = g.tune_expected(overlay)
    assert set(figs) == TUNE_FIGS
    assert figs["f_low_ghz"] == pytest.approx(exp["f_low_ghz"], abs=5e-5)
    assert figs["f_high_ghz"] == pytest.approx(exp["f_high_ghz"], abs=5e-5)
    assert figs["overlap_mhz"] == pytest.approx(exp["overlap_mhz"], abs=0.1)
    assert figs["kvco_ratio"] == pytest.approx(exp["kvco_ratio"], rel=1.2e-2)
    assert figs["amp_min_v"] == pytest.approx(exp["amp_min_v"], rel=5e-3)


# ----------------------------------------------------------------------------
# the stored cases are what the generator writes

def test_cases_match_generator(tmp_path):
    g.generate(tmp_path)
    made = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*") if p.is_file())
    stored = sorted(p.relative_to(CASES) for p in CASES.rglob("*")
                    if p.is_file() and p.name != "README.md" and "refrun" not in p.parts)
    assert made == stored
    for rel in made:
        assert (tmp_path / rel).read_bytes() == (CASES / rel).read_bytes(), rel


# ----------------------------------------------------------------------------
# reading wrdata

NGSPICE45 = (" time            v(outp)         v(outn)         i(vdd)         \n"
             " 0.00000000e+00  9.00000000e-01  9.00000000e-01 -1.80000000e-03 \n"
             " 1.00000000e-13  9.00603186e-01  8.99396814e-01 -1.80000000e-03 \n"
             " 2.00000000e-13  9.01206370e-01  8.98793630e-01 -1.80000000e-03 \n")


def test_reads_ngspice45_header(tmp_path):
    f = tmp_path / "a.dat"
    f.write_text(NGSPICE45)
    r = read_wrdata(f, ["v(outp)", "v(outn)", "i(vdd)"])
    assert r["time"][2] == pytest.approx(2e-13)
    assert r["v(outn)"][1] == pytest.approx(0.899396814)
    assert r["i(vdd)"][0] == pytest.approx(-1.8e-3)
    f.write_text(NGSPICE45.replace("v(outp)", "outp   ").replace("i(vdd)", "vdd#branch"))
    r = read_wrdata(f, ["v(outp)", "i(vdd)"])
    assert r["v(outp)"][1] == pytest.approx(0.900603186)


@pytest.mark.parametrize("text, words", [
    (NGSPICE45.split("\n", 1)[1], "wr_vecnames"),                        # no header
    (" time v(outp) time v(outn)\n 0 1 0 1\n 1 2 1 2\n 2 3 2 3\n", "wr_singlescale"),
    (" time v(outp)\n 0 1\n 1 2\n 2 3\n", "v(outn) not in header"),
    (NGSPICE45 + " 3.0e-13 9.0e-01\n", "unreadable"),                      # short last row
    (NGSPICE45 + " 3.0e-13 nan 9.0e-01 -1.8e-3\n", "not finite"),
    (NGSPICE45 + " 2.0e-13 9.0e-01 9.0e-01 -1.8e-3\n", "does not increase"),
])
def test_bad_files_fail(tmp_path, text, words):
    f = tmp_path / "a.dat"
    f.write_text(text)
    with pytest.raises(MeasError, match=re.escape(words)):
        read_wrdata(f, ["v(outp)", "v(outn)", "i(vdd)"])


# ----------------------------------------------------------------------------
# tune: a set Kvco law peaking inside 0.5..1.2 V; worst band last (base),
# first and in the middle (overlays); least amplitude in the middle on outn
# (base), first and last on outp (overlays)

def worst_band(overlay):
    ratios = g.tune_expected(overlay)["ratios"]
    return max(ratios, key=ratios.get)


def test_tune_set_kvco_worst_band_last():
    r = tune(CASES / "tune")
    assert r[0] == 0, r[3]
    check_tune(r[1])
    assert worst_band("tune") == 3


def test_tune_set_kvco_worst_band_first(tmp_path):
    r = tune(compose(tmp_path, "tune", "tune_worst_b0"))
    assert r[0] == 0, r[3]
    check_tune(r[1], "tune_worst_b0")
    assert worst_band("tune_worst_b0") == 0


def test_tune_set_kvco_worst_band_middle(tmp_path):
    r = tune(compose(tmp_path, "tune", "tune_worst_b2"))
    assert r[0] == 0, r[3]
    check_tune(r[1], "tune_worst_b2")
    assert worst_band("tune_worst_b2") == 2


@pytest.mark.parametrize("overlay", ["tune", *g.TUNE_WORST])
def test_tune_laws_peak_inside_the_range(overlay):
    """The laws themselves: in every band the largest and smallest |Kvco| lie
    inside 0.5..1.2 V, not at its first or last interval; both orders occur;
    the worst band's first and last intervals give a ratio far from its own."""
    bands = g.tune_bands(overlay)
    order = set()
    for b, p in bands.items():
        k = g.tune_kvco(p)
        assert k.size == 14 and np.all(k > 0)
        i_max, i_min = int(np.argmax(k)), int(np.argmin(k))
        assert 0 < i_max < 13 and 0 < i_min < 13, (b, i_max, i_min)
        order.add(i_max < i_min)
    assert order == {True, False}
    k = g.tune_kvco(bands[worst_band(overlay)])
    assert max(k[0], k[-1]) / min(k[0], k[-1]) < 0.9 * k.max() / k.min()


def test_tune_laws_peak_just_outside_the_range():
    """Band 1's largest |Kvco| of 0.55..1.25 V is at 1.20-1.25 V, band 2's
    smallest of 0.45..1.15 V at 0.45-0.50 V: a Kvco range off by one step
    gives a worst ratio other than the set one."""
    def k_over(p, lo, hi):
        v = [x for x in g.GRID if lo - 1e-9 <= x <= hi + 1e-9]
        return np.array([(g.tune_f(p, v[i]) - g.tune_f(p, v[i + 1])) / 0.05
                         for i in range(len(v) - 1)])
    worst = g.tune_expected()["kvco_ratio"]
    k1 = k_over(g.TUNE[1], 0.55, 1.25)
    assert np.argmax(k1) == 13 and k1.max() / k1.min() > 1.05 * worst
    k2 = k_over(g.TUNE[2], 0.45, 1.15)
    assert np.argmin(k2) == 0 and k2.max() / k2.min() > 1.05 * worst


@pytest.mark.parametrize("overlay", list(g.AMP_LEAST))
def test_tune_least_amplitude_any_point_either_side(tmp_path, overlay):
    b, v, side, amp = g.AMP_LEAST[overlay]
    d = CASES / "tune" if overlay == "tune" else compose(tmp_path, "tune", overlay)
    r = tune(d)
    assert r[0] == 0, r[3]
    check_tune(r[1], overlay)
    assert r[1]["amp_min_v"] == pytest.approx(amp, rel=5e-3)
    ap, an = g.tune_amp(b, v, overlay)
    assert (ap < an) == (side == "p")


def test_tune_table_for_people():
    out = tune(CASES / "tune")[2]
    for b in range(4):
        assert f"# band {b} (b1b0 {b:02b})" in out
    assert out.count("Kvco MHz/V") == 4


def test_tune_non_monotonic_band_fails(tmp_path):
    # band 0 rises 5 and 5 MHz over 0.30 -> 0.35 -> 0.40 V, then falls
    r = tune(compose(tmp_path, "tune", "tune_nonmono_b0"))
    assert_fails(r, "band 0", "non-monotonic", "0.30 -> 0.35", "0.35 -> 0.40")
    assert "0.40 -> 0.45" not in r[3]


def test_tune_missing_grid_point_fails(tmp_path):
    assert_fails(tune(compose(tmp_path, "tune", "tune_missing_b2")), "tune_b2_v1.25.dat: missing")


@pytest.mark.parametrize("band, volt", [(0, 0.2), (1, 1.5), (3, 0.3)])
def test_tune_every_point_is_required(tmp_path, band, volt):
    assert_fails(tune(compose(tmp_path, "tune", drop=[f"tune_b{band}_v{volt:g}.dat"])), "missing")


def test_tune_off_grid_or_repeated_point_fails(tmp_path):
    d = compose(tmp_path, "tune")
    shutil.copy(d / "tune_b1_v0.8.dat", d / "tune_b1_v0.80.dat")
    assert_fails(tune(d), "same point")
    (d / "tune_b1_v0.80.dat").rename(d / "tune_b1_v0.82.dat")
    assert_fails(tune(d), "not an expected point")


def test_tune_file_cut_inside_its_last_number_fails(tmp_path):
    # the last row still has all its fields, its last number is short
    d = compose(tmp_path, "tune")
    f = d / "tune_b2_v0.6.dat"
    f.write_text(f.read_text()[:-3])
    assert_fails(tune(d), "tune_b2_v0.6.dat", "no end of line")


@pytest.mark.parametrize("overlay, words", [
    ("tune_cut_b1", "unreadable"),           # file cut inside a row
    ("tune_short_b1", "too short"),          # run ended early (whole rows)
    ("tune_nan_b0", "not finite"),
    ("tune_timeback_b3", "does not increase"),
])
def test_tune_truncated_or_corrupt_point_fails(tmp_path, overlay, words):
    assert_fails(tune(compose(tmp_path, "tune", overlay)), words)


def test_tune_slowly_settling_point_fails(tmp_path):
    assert_fails(tune(compose(tmp_path, "tune", "tune_slow_b2")), "tune_b2_v0.8.dat", "not settled")


def test_tune_tau_is_required():
    rc, figs, _, err = run("meas.tune", CASES / "tune")
    assert rc != 0 and figs == {} and "--tau-ns" in err


# ----------------------------------------------------------------------------
# the second review's case 2: tau = 1 us, 1.2% error at the end of the record

def vd_record(path=CASES / "slow_chirp" / "slow_chirp.dat"):
    """(time, v(outp) - v(outn)) of a stored record."""
    r = read_wrdata(path, ["v(outp)", "v(outn)"])
    return r["time"], r["v(outp)"] - r["v(outn)"]


def test_slow_chirp_is_the_review_case():
    """Two adjacent 20-cycle windows at the end agree within 1e-4: the old rule passed it."""
    t, vd = vd_record()
    fa, fb = window_frequency(t, vd, -41), window_frequency(t, vd, -21)
    assert abs(fb - fa) / fb < 1e-4
    assert fb == pytest.approx(g.SLOW["f_inf"] * (1 + g.SLOW["err"]), rel=2e-4)


def test_slow_chirp_short_record_fails():
    assert_fails(run("meas.freq", CASES / "slow_chirp" / "slow_chirp.dat", "--tau-ns", 1000),
                 "too short", "tau 1000 ns")


@pytest.mark.parametrize("tau_ns", [5, 0.1])
def test_slow_chirp_understated_tau_fails(tau_ns):
    assert_fails(run("meas.freq", CASES / "slow_chirp" / "slow_chirp.dat", "--tau-ns", tau_ns),
                 "not settled")


def test_slow_chirp_long_record_fails():
    t, p, n = g.slow_chirp(t_end=3.2e-6)                 # 3.2 us, windows 1 us apart
    s = settle_frequency(t, p - n, 1e-6)
    assert not s.ok and "spread" in s.reason
    with pytest.raises(MeasError, match="not settled"):
        s.require()


def test_settled_chirp_passes():
    """Control: the same law 5e-6 from final at the end settles (3.2 us record,
    16.6 samples a period: interpolation noise up to about 1.4e-5 a window)."""
    t, p, n = g.slow_chirp(t_end=3.2e-6, err=5e-6)
    s = settle_frequency(t, p - n, 1e-6)
    assert s.ok, s.reason
    assert s.value == pytest.approx(g.SLOW["f_inf"], rel=2e-5)


def test_understated_tau_caught_by_projection():
    """tau 1 us but 10 ns stated: windows agree (spread < 1e-4), the projected drift fails."""
    # 64 samples a period, so that interpolation noise (its sigma sets the
    # significance of the drift) stays well under the 3e-5 steps
    t, p, n = g.slow_chirp(t_end=60e-9, err=3e-3, spc=64)
    s = settle_frequency(t, p - n, 10e-9)
    assert s.spread < 1e-4
    assert not s.ok and s.rho_source == "data" and "projected" in s.reason


def test_drift_test_ignores_noise():
    rng = np.random.default_rng(1)
    for _ in range(200):
        v = 2.4e9 * (1 + 1e-6 * rng.standard_normal(3))
        w = [Window(k * 1e-8, (k + 1) * 1e-8, x, 2.4e9 * 1e-6) for k, x in enumerate(v)]
        assert drift_test(w, 1e-8, 1e-4).ok


# ----------------------------------------------------------------------------
# duty: a clock with a set duty cycle, worse output first (p) and last (n)

def duty(case):
    return run("meas.duty", CASES / case, "--vdd", g.DUTY_VDD, "--target-ghz", 2.4,
               "--tol-mhz", 5, "--tau-ns", g.DUTY_TAU_NS)


@pytest.mark.parametrize("case", ["duty_p_worse", "duty_n_worse"])
def test_duty_set_duty_cycle(case):
    f, dp, dn = g.DUTY[case]
    rc, figs, out, err = duty(case)
    assert rc == 0, err
    assert set(figs) == {"duty_pct", "duty_p_pct", "duty_n_pct", "f_mhz"}
    assert figs["duty_p_pct"] == pytest.approx(100 * dp, abs=0.01)
    assert figs["duty_n_pct"] == pytest.approx(100 * dn, abs=0.01)
    worse = dp if abs(dp - 0.5) >= abs(dn - 0.5) else dn
    assert figs["duty_pct"] == pytest.approx(100 * worse, abs=0.01)
    assert figs["f_mhz"] == pytest.approx(f / 1e6, abs=0.01)


def test_duty_worse_output_in_both_orders():
    assert abs(g.DUTY["duty_p_worse"][1] - 0.5) > abs(g.DUTY["duty_p_worse"][2] - 0.5)
    assert abs(g.DUTY["duty_n_worse"][2] - 0.5) > abs(g.DUTY["duty_n_worse"][1] - 0.5)


def test_duty_off_target_fails():
    assert_fails(duty("duty_off_target"), "outside 2400.000 +- 5 MHz")


def test_duty_truncated_fails():
    assert_fails(duty("duty_cut"), "unreadable")


def test_duty_clock_not_at_tank_frequency_fails():
    """clk_p at half the tank frequency, clk_n 0.3% fast: each output is held
    to the tank on its own."""
    c = g.DUTY_CLK_OFF
    r = duty("duty_clk_off")
    assert_fails(r, "v(clk_p) runs at", "v(clk_n) runs at", "missed or extra edges")
    for col, rate in (("v(clk_p)", c["p_rate"]), ("v(clk_n)", c["n_rate"])):
        m = re.search(re.escape(col) + r" runs at ([\d.]+) MHz, the tank at ([\d.]+) MHz", r[3])
        assert m, r[3]
        assert float(m.group(2)) == pytest.approx(c["f"] / 1e6, abs=0.01)
        assert float(m.group(1)) == pytest.approx(rate * c["f"] / 1e6, rel=1e-4)


def test_duty_coarse_clock_edge_fails(tmp_path):
    """32.6 samples a period: the tank is measurable, the clock edges are not."""
    f, dp, dn = g.DUTY["duty_p_worse"]
    g.write_duty(tmp_path / "duty.dat", f, dp, dn, spc=32.618034)
    r = run("meas.duty", tmp_path, "--vdd", g.DUTY_VDD, "--target-ghz", 2.4, "--tol-mhz", 5,
            "--tau-ns", g.DUTY_TAU_NS)
    assert_fails(r, "v(clk_p) crosses vdd/2 inside", "v(clk_n) crosses vdd/2 inside")


# ----------------------------------------------------------------------------
# start-up (review R9)

def startup(d, tau=g.STARTUP_TAU_NS):
    return run("meas.startup", d, "--t-en-ns", g.T_EN * 1e9, "--amp-floor-v", g.STARTUP_FLOOR,
               "--tau-ns", tau)


def startup_t90s(overlay="startup"):
    t90 = {k: v[2] for k, v in g.STARTUP.items()}
    if overlay in g.STARTUP_WORST:
        key, t = g.STARTUP_WORST[overlay]
        t90[key] = t
    return t90


@pytest.mark.parametrize("overlay, position", [("startup", 2), ("startup_worst_b0", 0),
                                               ("startup_worst_b3", 3)])
def test_startup_t90_worst_run(tmp_path, overlay, position):
    d = CASES / "startup" if overlay == "startup" else compose(tmp_path, "startup", overlay)
    rc, figs, out, err = startup(d)
    assert rc == 0, err
    t90 = startup_t90s(overlay)
    worst = max(t90.values())
    assert sorted(t90, key=t90.get)[-1] == sorted(t90)[position]      # where the worst run sits
    assert set(figs) == {"t90_ns"}
    # the envelope is read up to about half a period late
    assert worst * 1e9 - 0.05 <= figs["t90_ns"] <= worst * 1e9 + 0.6
    # and no other run is within that reach of the worst
    assert sorted(t90.values())[-2] * 1e9 + 0.6 < worst * 1e9 - 0.05


@pytest.mark.parametrize("key", sorted(g.STARTUP))
def test_startup_t90_each_run(key):
    f, a, t90 = g.STARTUP[key]
    t, vd = vd_record(CASES / "startup" / f"startup_b{key[0]}_v{key[1]:g}.dat")
    r = startup_run(t, vd, g.T_EN, g.STARTUP_TAU_NS * 1e-9, g.STARTUP_FLOOR)
    assert t90 - 0.05e-9 <= r["t90"] <= t90 + 0.6e-9
    assert r["final"] == pytest.approx(a, rel=2e-3)


def test_startup_never_starting_fails(tmp_path):
    # stored at 4 digits, the decayed 1 mV is exactly 0 V long before the end
    rc, figs, out, err = r = startup(compose(tmp_path, "startup", "startup_never_b3"))
    assert_fails(r, "startup_b3_v1.4.dat", "does not oscillate")
    assert "t90" not in out.replace("t90 ns", "")        # only the table's column title


def test_startup_never_starting_unquantised():
    """The same 1 mV decaying from t = 0, in full precision: crossings remain
    down to 1e-27 V, so the floor and the envelope-at-enable checks must fail it."""
    f = g.STARTUP[(3, 1.4)][0]
    t = g.uniform_time(110e-9, f)
    vd = g.KICK * np.exp(-t / 2e-9) * np.sin(2 * math.pi * f * t + math.pi / 2)
    with pytest.raises(MeasError) as e:
        startup_run(t, vd, g.T_EN, g.STARTUP_TAU_NS * 1e-9, g.STARTUP_FLOOR)
    assert "under the floor" in str(e.value) and "not below 10%" in str(e.value)
    assert e.value.result["final"] < 1e-20


def test_startup_small_oscillation_fails_floor():
    """Starts, but settles at 0.2 V against a 0.3 V floor."""
    f = 2.4e9
    t = g.uniform_time(g.STARTUP_T_END, f)
    vd = g.startup_env(t, 0.2, 20e-9) * np.sin(2 * math.pi * f * t)
    with pytest.raises(MeasError, match="under the floor"):
        startup_run(t, vd, g.T_EN, g.STARTUP_TAU_NS * 1e-9, g.STARTUP_FLOOR)


def test_startup_amplitude_still_moving_fails(tmp_path):
    # 5% with a 300 ns time constant: windows 20 ns apart agree within 1%, the projection fails
    assert_fails(startup(compose(tmp_path, "startup", "startup_slow_b0")),
                 "startup_b0_v0.3.dat", "projected remaining drift")


def test_startup_short_run_fails():
    t, vd = vd_record(CASES / "startup" / "startup_b3_v0.3.dat")
    keep = t <= 60e-9                                   # under 3 final windows after enable
    with pytest.raises(MeasError, match="too short"):
        startup_run(t[keep], vd[keep], g.T_EN, g.STARTUP_TAU_NS * 1e-9, g.STARTUP_FLOOR)


def late_start(t_end):
    c = g.STARTUP_LATE
    t, env, phase = g.startup_record(c["f"], c["a_fin"], c["t90"], t_end, c["kick"])
    return startup_run(t, env * np.sin(phase), g.T_EN, g.STARTUP_TAU_NS * 1e-9, g.STARTUP_FLOOR)


def test_startup_run_shorter_than_3_t90_fails():
    """t90 40 ns, the run 115 ns after enable: every other check passes."""
    c = g.STARTUP_LATE
    with pytest.raises(MeasError) as e:
        late_start(c["t_end"])
    msg = str(e.value)
    assert len(msg.splitlines()) == 1, msg                 # the only reason
    assert re.search(r"run ends 115\.0 ns after enable, less than 3 x t90 = 12[0-9]\.\d ns",
                     msg), msg
    res = e.value.result
    assert res["settling"].ok
    assert c["t90"] - 0.05e-9 <= res["t90"] <= c["t90"] + 0.6e-9


def test_startup_run_longer_than_3_t90_passes():
    """Control: the same start-up in a run 125 ns after enable."""
    c = g.STARTUP_LATE
    res = late_start(c["t_end_long"])
    assert c["t90"] - 0.05e-9 <= res["t90"] <= c["t90"] + 0.6e-9
    assert 3 * res["t90"] < c["t_end_long"] - g.T_EN


def test_startup_missing_run_fails(tmp_path):
    assert_fails(startup(compose(tmp_path, "startup", drop=["startup_b0_v1.4.dat"])), "missing")


# ----------------------------------------------------------------------------
# pushing: worst band last (base) and first (overlay)

def pushing(d):
    return run("meas.pushing", d, "--dv", g.PUSH_DV, "--tau-ns", g.PUSH_TAU_NS)


def test_pushing_worst_band_last():
    rc, figs, out, err = pushing(CASES / "push")
    assert rc == 0, err
    assert max(g.PUSH, key=lambda b: abs(g.PUSH[b])) == 3
    assert figs == {"pushing_mhz_v": pytest.approx(45.0, abs=0.05)}


@pytest.mark.parametrize("overlay", list(g.PUSH_WORST))
def test_pushing_worst_band_first_or_middle(tmp_path, overlay):
    b, mhz_v = g.PUSH_WORST[overlay]
    assert abs(mhz_v) > max(abs(v) for v in g.PUSH.values())
    rc, figs, out, err = pushing(compose(tmp_path, "push", overlay))
    assert rc == 0, err
    assert figs == {"pushing_mhz_v": pytest.approx(abs(mhz_v), abs=0.05)}


def test_pushing_missing_run_fails(tmp_path):
    assert_fails(pushing(compose(tmp_path, "push", drop=["push_b2_hi.dat"])), "push_b2_hi.dat")


# ----------------------------------------------------------------------------
# supply current

@pytest.mark.parametrize("overlay, band", [("idd", 3), ("idd_worst_b0", 0), ("idd_worst_b2", 2)])
def test_idd_worst_band(tmp_path, overlay, band):
    idd = dict(g.IDD)
    if overlay in g.IDD_WORST:
        b, i = g.IDD_WORST[overlay]
        idd[b] = i
    assert max(idd, key=idd.get) == band
    d = CASES / "idd" if overlay == "idd" else compose(tmp_path, "idd", overlay)
    rc, figs, out, err = run("meas.idd", d, "--tau-ns", g.IDD_TAU_NS)
    assert rc == 0, err
    assert figs["idd_ma"] == pytest.approx(max(idd.values()) * 1e3, abs=1e-3)
    assert set(figs) == {"idd_ma", "idd_standby_ma", "idd_pd_ua"}


def test_idd_source_not_delivering_fails(tmp_path):
    assert_fails(run("meas.idd", compose(tmp_path, "idd", "idd_sign_b1"), "--tau-ns", g.IDD_TAU_NS),
                 "idd_b1.dat", "not negative")


@pytest.mark.parametrize("overlay, en0", [(None, g.IDD_MODES["pd_en0"]),
                                          ("idd_pd_en0_worse", g.IDD_PD_EN0_WORSE)])
def test_idd_standby_and_power_down(tmp_path, overlay, en0):
    d = compose(tmp_path, "idd", overlay)
    rc, figs, out, err = run("meas.idd", d, "--tau-ns", g.IDD_TAU_NS)
    assert rc == 0, err
    assert figs["idd_standby_ma"] == pytest.approx(g.IDD_MODES["standby"] * 1e3, rel=1e-6)
    assert figs["idd_pd_ua"] == pytest.approx(max(en0, g.IDD_MODES["pd_en1"]) * 1e6, rel=1e-4)


def test_idd_power_down_drifting_fails(tmp_path):
    assert_fails(run("meas.idd", compose(tmp_path, "idd", "idd_pd_drift"), "--tau-ns", g.IDD_TAU_NS),
                 "idd_pd_en1.dat", "not settled")


def test_idd_power_down_file_missing_fails(tmp_path):
    assert_fails(run("meas.idd", compose(tmp_path, "idd", "idd_pd_missing"), "--tau-ns", g.IDD_TAU_NS),
                 "idd_pd_en0.dat", "missing")


# ----------------------------------------------------------------------------
# wake from power-down

def wake(d):
    return run("meas.wake", d, "--tol-mv", g.WAKE["tol_mv"])


def test_wake_slowest_tap_in_the_middle():
    rc, figs, out, err = wake(CASES / "wake")
    assert rc == 0, err
    assert figs["wake_us"] == pytest.approx(g.wake_expected_us() - 0.0, abs=2e-3)
    assert figs["pd_tap_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert set(figs) == {"wake_us", "pd_tap_max_mv"}


@pytest.mark.parametrize("overlay, words", [("wake_slow_end", ["not settled"]),
                                            ("wake_pd_twice", ["3 times"]),
                                            ("wake_op_missing", ["wake_op.txt", "missing"])])
def test_wake_refuses(tmp_path, overlay, words):
    assert_fails(wake(compose(tmp_path, "wake", overlay)), *words)


# ----------------------------------------------------------------------------
# phase-noise estimate: each term against the formulas of meas.pnoise's
# docstring, evaluated here from the generator's inputs

PN_TEMP_C = 27.0


def pnoise(d, temp_c=PN_TEMP_C):
    return run("meas.pnoise", d, "--tau-ns", g.PNOISE_TAU_NS, "--temp-c", temp_c)


def pnoise_by_hand(temp_c):
    """(tank, gates, taps) in dBc/Hz at 1 MHz: Leeson with F = 2, Q = 12 and
    2 nH differential; the gate and tap FM terms with the largest densities."""
    pn, fm, q, l_diff, f_noise = g.PNOISE, 1e6, 12.0, 2e-9, 2.0
    f0, kvco = pn["f0"], pn["kvco"]
    amp_d = 2 * min(pn["ap"], pn["an"])
    r_p = q * 2 * math.pi * f0 * l_diff
    p_s = amp_d ** 2 / (2 * r_p)
    tank = 2 * f_noise * K_BOLTZMANN * (temp_c + 273.15) / p_s * (f0 / (2 * q * fm)) ** 2
    gates = kvco ** 2 * max(pn["gates"]) ** 2 / 2 / (2 * fm ** 2)
    taps = kvco ** 2 * max(pn["taps"]) ** 2 / (2 * fm ** 2)
    return tuple(10 * math.log10(x) for x in (tank, gates, taps))


@pytest.mark.parametrize("temp_c", [PN_TEMP_C, 125.0])
def test_pnoise_terms_by_hand(temp_c):
    rc, figs, out, err = pnoise(CASES / "pnoise", temp_c)
    assert rc == 0, err
    assert set(figs) == {"pn_tank_dbc", "pn_gates_dbc", "pn_taps_dbc", "pn_f0_ghz", "pn_1mhz_dbc"}
    tank, gates, taps = pnoise_by_hand(temp_c)
    # f0 and Kvco from 20-cycle windows at 16.6 samples a period: Kvco from a
    # 10.5 MHz difference errs by up to about 0.7% (0.06 dB); the amplitude
    # comes from 4-digit samples. A wrong factor of sqrt(2) is 1.5 dB.
    assert figs["pn_f0_ghz"] == pytest.approx(g.PNOISE["f0"] / 1e9, abs=5e-5)
    assert figs["pn_tank_dbc"] == pytest.approx(tank, abs=0.1)
    assert figs["pn_gates_dbc"] == pytest.approx(gates, abs=0.1)
    assert figs["pn_taps_dbc"] == pytest.approx(taps, abs=0.1)
    total = 10 * math.log10(sum(10 ** (x / 10) for x in (tank, gates, taps)))
    assert figs["pn_1mhz_dbc"] == pytest.approx(total, abs=0.1)


def test_pnoise_terms_are_comparable():
    """No term hides under the others in the sum (all within 6 dB), and the
    largest densities are neither the first nor the last of their kind."""
    terms = pnoise_by_hand(PN_TEMP_C)
    assert max(terms) - min(terms) < 6
    for dens in (g.PNOISE["gates"], g.PNOISE["taps"]):
        k = dens.index(max(dens))
        assert 0 < k < len(dens) - 1


PN_BAD = {
    "pnoise_freq_t2": "pn_noise_t2.dat: not a positive density at 1 MHz: 1e+07 Hz",
    "pnoise_garbled_g1": "pn_noise_g1.dat: unparsed line",
    "pnoise_cut_g2": "pn_noise_g2.dat: last row has no end of line",
    "pnoise_rows_g3": "pn_noise_g3.dat: expected one row of frequency and density, found 2",
    "pnoise_nohead_t1": "pn_noise_t1.dat: header is '1.0000000000e+06 2.7000000000e-09'",
    "pnoise_vector_t3": "pn_noise_t3.dat: header is 'frequency inoise_spectrum'",
    "pnoise_nan_g0": "pn_noise_g0.dat: not a positive density at 1 MHz: 1e+06 Hz, nan",
}


@pytest.mark.parametrize("overlay", list(PN_BAD))
def test_pnoise_bad_noise_file_fails(tmp_path, overlay):
    assert_fails(pnoise(compose(tmp_path, "pnoise", overlay)), PN_BAD[overlay])


@pytest.mark.parametrize("name", ["pn_noise_g3.dat", "pn_noise_t1.dat", "pn_v0.825.dat"])
def test_pnoise_missing_file_fails(tmp_path, name):
    assert_fails(pnoise(compose(tmp_path, "pnoise", drop=[name])), name, "cannot read")


# ----------------------------------------------------------------------------
# CI's grid and the stepped sweep's cut into holds

CI_GRID = (0.30, 0.40) + tuple(round(0.50 + 0.05 * k, 2) for k in range(15)) + (1.30, 1.40)


def ci_subset(tmp_path):
    d = tmp_path / "ci"
    d.mkdir()
    for f in (CASES / "tune").iterdir():
        v = float(f.stem.split("_v")[1])
        if any(abs(v - x) < 1e-6 for x in CI_GRID):
            shutil.copy(f, d / f.name)
    return d


def test_tune_ci_grid_keeps_edges_overlap_and_kvco(tmp_path):
    full = tune(CASES / "tune")
    ci = tune(ci_subset(tmp_path), grid="ci")
    assert full[0] == 0 and ci[0] == 0, ci[3]
    for name in ("f_low_ghz", "f_high_ghz", "overlap_mhz", "kvco_ratio"):
        assert ci[1][name] == full[1][name], name
    assert ci[1]["amp_min_v"] >= full[1]["amp_min_v"]


def test_tune_ci_grid_refuses_a_full_grid_point(tmp_path):
    d = ci_subset(tmp_path)
    shutil.copy(CASES / "tune" / "tune_b0_v0.35.dat", d)
    assert_fails(tune(d, grid="ci"), "not an expected point")


def test_tune_ci_grid_needs_every_point(tmp_path):
    d = ci_subset(tmp_path)
    (d / "tune_b3_v1.3.dat").unlink()
    assert_fails(tune(d, grid="ci"), "missing")


def stepped(tmp_path, holds, t_end=None):
    """A record of 1 ps rows to t_end and its schedule of (vctrl, t0, t1)."""
    t_end = t_end if t_end is not None else holds[-1][2]
    t = np.arange(0, round(t_end / 1e-12) + 1) * 1e-12
    rec = tmp_path / "tune_band.dat"
    rec.write_text(" time outp outn\n" + "".join(f" {x:.8e} {math.sin(x * 1e10):.4e}"
                                                  f" {-math.sin(x * 1e10):.4e}\n" for x in t))
    sch = tmp_path / "schedule.csv"
    sch.write_text("vctrl_v,t_start_s,t_end_s\n" + "".join(f"{v},{a},{b}\n" for v, a, b in holds))
    return rec, sch


def test_split_cuts_each_hold(tmp_path):
    rec, sch = stepped(tmp_path, [(0.3, 0, 100e-12), (0.4, 100.5e-12, 150e-12), (0.5, 150.5e-12, 300e-12)])
    rc, figs, out, err = run("meas.split", rec, sch, tmp_path / "tune_b2")
    assert rc == 0, err
    rows = {v: (tmp_path / f"tune_b2_v{v}.dat").read_text().splitlines() for v in ("0.30", "0.40", "0.50")}
    assert [len(r) - 1 for r in rows.values()] == [101, 50, 150]
    assert rows["0.40"][0] == " time outp outn"
    assert float(rows["0.40"][1].split()[0]) == pytest.approx(101e-12)
    assert float(rows["0.50"][-1].split()[0]) == pytest.approx(300e-12)


@pytest.mark.parametrize("holds, t_end, words", [
    ([(0.3, 0, 100e-12), (0.4, 90e-12, 150e-12)], None, "before the previous one ends"),
    ([(0.3, 0, 100e-12), (0.3, 100e-12, 150e-12)], None, "held twice"),
    ([(0.3, 0, 100e-12), (0.4, 100e-12, 150e-12)], 120e-12, "before the last hold's end"),
    ([(0.3, 50e-12, 40e-12)], 100e-12, "at or before its start"),
    ([(0.3, 0, 100e-12), (0.4, 100.2e-12, 100.8e-12)], None, "fewer than two rows"),
])
def test_split_refuses_a_bad_schedule(tmp_path, holds, t_end, words):
    rec, sch = stepped(tmp_path, holds, t_end)
    assert_fails(run("meas.split", rec, sch, tmp_path / "tune_b0"), words)


def test_split_refuses_a_cut_schedule(tmp_path):
    rec, sch = stepped(tmp_path, [(0.3, 0, 100e-12)])
    sch.write_text(sch.read_text()[:-1])
    assert_fails(run("meas.split", rec, sch, tmp_path / "tune_b0"), "file cut")
