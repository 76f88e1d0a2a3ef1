"""Tests of the model's fit and check (meas/model.py) on tables the model makes itself.

A known parameter set (KNOWN, four segments well apart) runs in Icarus at the
tune bench's grid; the fit must give the same parameters back and the model
with them the same frequencies. Tables with a missing band, a non-monotonic
band or too few points must fail with a message that names the fault.
Run from the project root: python3 -m pytest tests/test_model.py
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from meas import model as m  # noqa: E402
from meas.wave import MeasError  # noqa: E402
from test_meas import run  # noqa: E402

GRID = tuple(round(0.20 + 0.05 * k, 2) for k in range(25)) + (1.50,)

KNOWN = {
    "L_NH": 2.0,
    "C0_B0_PF": 3.30, "C0_B1_PF": 3.85, "C0_B2_PF": 4.40, "C0_B3_PF": 4.95,
    "VON_S1": 0.35, "W_S1": 0.10, "VON_S2": 0.62, "W_S2": 0.15,
    "VON_S3": 0.95, "W_S3": 0.12, "VON_S4": 1.30, "W_S4": 0.18,
    "VDD0": 1.8, "T_START_NS": 7.0, "C_IN_PF": 25.0, "IREF_MIN_A": 25e-6,
}
for _b in range(4):
    for _k, _dc in enumerate((0.15, 0.30, 0.35, 0.12), 1):
        KNOWN["DC_B%d_S%d_PF" % (_b, _k)] = _dc * (1 + 0.1 * _b) if _k != 4 else _dc
    KNOWN["KPUSH_B%d_MHZ_V" % _b] = -10.0 - _b

@pytest.fixture(scope="module")
def known_table(tmp_path_factory):
    """The table of KNOWN, as the model in Icarus gives it at the tune grid."""
    d = tmp_path_factory.mktemp("known")
    m.write_svh(KNOWN, d / "known.svh", ["test parameter set"])
    pts = [(b, v, 1.8) for b in range(4) for v in GRID]
    f = m.run_points(d / "known.svh", pts, d / "icarus", cycles=256)
    return {b: (np.array(GRID), f[b * len(GRID):(b + 1) * len(GRID)]) for b in range(4)}


def write_table(path, table):
    with open(path, "w") as out:
        out.write("band,vctrl_v,f_hz\n")
        for b, (v, f) in table.items():
            for vi, fi in zip(v, f):
                out.write(f"{b},{vi:.2f},{fi:.6f}\n")


def test_icarus_frequency_is_the_equation(known_table):
    for b in range(4):
        v, f = known_table[b]
        assert np.allclose(f, m.freq(KNOWN, v, b), rtol=2e-7)


def test_fit_recovers_known_parameters(known_table):
    p = m.fit(known_table)
    for k in range(1, 5):
        assert p["VON_S%d" % k] == pytest.approx(KNOWN["VON_S%d" % k], abs=0.005)
        assert p["W_S%d" % k] == pytest.approx(KNOWN["W_S%d" % k], rel=0.03)
    for b in range(4):
        assert p["C0_B%d_PF" % b] == pytest.approx(KNOWN["C0_B%d_PF" % b], rel=0.002)
        for k in range(1, 5):
            assert p["DC_B%d_S%d_PF" % (b, k)] == pytest.approx(KNOWN["DC_B%d_S%d_PF" % (b, k)],
                                                               rel=0.03)


def test_command_on_the_models_own_table(known_table, tmp_path):
    write_table(tmp_path / "sweep.csv", known_table)
    rc, figs, out, err = run("meas.model", tmp_path, "--corner", "tt")
    assert rc == 0, err
    assert figs["model_err_pct"] < 0.001
    ratios = []
    for b in range(4):
        v = np.arange(0.5, 1.2 + 1e-9, 0.001)
        k = np.abs(np.diff(m.freq(KNOWN, v, b)))
        ratios.append(k.max() / k.min())
    assert figs["model_kvco_ratio"] == pytest.approx(max(ratios), rel=0.01)
    assert set(figs) == {"model_err_pct", "model_committed_err_pct", "model_kvco_ratio"}


def test_missing_band_fails(known_table, tmp_path):
    t = dict(known_table)
    del t[2]
    with pytest.raises(MeasError, match=r"band 2 \(b1b0 10\) is missing"):
        m.fit(t)
    write_table(tmp_path / "sweep.csv", t)
    rc, figs, out, err = run("meas.model", tmp_path, "--corner", "tt")
    assert rc != 0 and figs == {} and "band 2 (b1b0 10) is missing" in err


def test_non_monotonic_band_fails(known_table):
    t = dict(known_table)
    v, f = t[1]
    f = f.copy()
    f[10] = f[9] + 1e6
    t[1] = (v, f)
    with pytest.raises(MeasError, match=r"band 1: frequency does not fall strictly.*0\.650 -> 0\.700 V"):
        m.fit(t)


def test_too_few_points_fails(known_table):
    t = dict(known_table)
    v, f = t[3]
    t[3] = (v[::3], f[::3])
    with pytest.raises(MeasError, match=r"band 3: 9 points, the fit needs at least 10"):
        m.fit(t)


def test_table_that_does_not_parse_fails(tmp_path):
    (tmp_path / "sweep.csv").write_text("band,vctrl_v,f_hz\n0,0.30,2.7e9\n0,0.35\n")
    with pytest.raises(MeasError, match="not band,vctrl_v,f_hz"):
        m.read_table(tmp_path / "sweep.csv")


def test_committed_files_are_whole():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        p = m.read_svh(ROOT / "model" / f"alyon_vco_{corner}.svh")
        assert p["VDD0"] == pytest.approx(m.corner_conditions(corner)[0])


def test_tune_writes_the_table_the_fit_reads(tmp_path):
    rc, figs, out, err = run("meas.tune", ROOT / "tests" / "cases" / "tune", "--tau-ns", "2",
                             "--grid", "full", "--table", tmp_path / "sweep.csv")
    assert rc == 0, err
    t = m.read_table(tmp_path / "sweep.csv")
    m.check_table(t)
    assert sorted(t) == [0, 1, 2, 3] and all(t[b][0].size == 26 for b in t)
