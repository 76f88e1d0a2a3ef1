"""The real-number model (model/alyon_vco.sv) fitted to a tuning sweep and run in Icarus.

Usage:
  python3 -m meas.model DIR --corner C [--vdd V]                  (the tune bench)
  python3 -m meas.model DIR --corner C [--vdd V] [--temp T] --model-check
        [--startup DIR] [--pushing DIR] [--cin DIR] [--source TEXT]

DIR holds sweep.csv (band, vctrl_v, f_hz), written by meas.tune from the
tune bench's sweep. The model's tank is

    f = 1 / (2 pi sqrt(L C / 2)),   C(V, b) = C0_b + sum_k DC_bk / (1 + exp(-(V - VON_k) / W_k))

with L the 2 nH inductor and C per side; four segments k share their turn-on
VON_k and width W_k over the bands, and every C0_b and DC_bk >= 0, so C rises
and f falls monotonically with V. The fit takes every sweep point (least
squares of the relative error in C, non-negative swings, Levenberg-Marquardt
on VON and W from three starts).

The fitted parameters go to DIR/fit.svh; then the model runs in Icarus
(benches/model_points.sv) at every sweep point from 0.3 to 1.4 V in every
band, fit points included, once with the fit and once with the committed
parameter file, each frequency taken from clk_p edges. Figures:
  model_err_pct            max |f_model - f_transistor| / f_transistor, fitted model
  model_committed_err_pct  the same for the committed parameter file
  model_kvco_ratio         fitted model: worst band's max/min |Kvco| over 0.5 to
                           1.2 V on a 5 mV grid, from clk_p edges
With --model-check the fit is written over the committed file (or, at a
supply or temperature other than the corner's, to build/model/), with the
start-up time, pushing and pin capacitance read from the startup, pushing and
cin benches' run folders at the same corner (without them, the committed
file's values are kept). The file is left as it is, header included, when no
parameter moved by more than one unit of its seventh (last printed)
significant digit.

Fails on a table whose last row has no end of line, with a number that is
not finite, a missing band, bands on different Vctrl points (a table cut
after whole rows), a repeated point, a band whose frequency does not fall
strictly, a band of fewer than MIN_POINTS points, a missing committed file, or
an Icarus run that fails or prints fewer points than asked.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import cli
from .tune import COVER, KVCO
from .wave import MeasError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "alyon_vco.sv"
POINTS_BENCH = ROOT / "benches" / "model_points.sv"

BANDS = (0, 1, 2, 3)
SEGMENTS = 4
# fewest points a band: five linear terms a band, eight shared
MIN_POINTS = 10
# the top cell's inductor
L_NH = 2.0
KVCO_STEP = 0.005
# bounds of the nonlinear parameters, V
VON_RANGE = (-0.2, 1.7)
W_RANGE = (0.03, 0.43)
# starts: lowest and highest turn-on (spread evenly), width, V
STARTS = ((0.30, 1.20, 0.12), (0.20, 1.40, 0.08), (0.40, 1.10, 0.20))
# significant digits of a parameter file
DIGITS = 7


def read_table(path):
    """{band: (vctrl array, f array)} from a csv of band,vctrl_v,f_hz (header first)."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no tuning table")
    rows = []
    text = path.read_text()
    lines = text.splitlines()
    if not lines or lines[0].split(",") != ["band", "vctrl_v", "f_hz"]:
        raise MeasError(f"{path}: first line must be band,vctrl_v,f_hz")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: last row has no end of line (table cut while written?)")
    for n, line in enumerate(lines[1:], 2):
        parts = line.split(",")
        try:
            if len(parts) != 3:
                raise ValueError
            rows.append((int(parts[0]), float(parts[1]), float(parts[2])))
        except ValueError:
            raise MeasError(f"{path}:{n}: not band,vctrl_v,f_hz: {line!r}") from None
        if not (np.isfinite(rows[-1][1]) and np.isfinite(rows[-1][2])):
            raise MeasError(f"{path}:{n}: vctrl_v or f_hz is not a finite number: {line!r}")
    table = {}
    for b in sorted({r[0] for r in rows}):
        pts = sorted((v, f) for bb, v, f in rows if bb == b)
        table[b] = (np.array([p[0] for p in pts]), np.array([p[1] for p in pts]))
    return table


def check_table(table):
    errors = []
    first = None
    for b in BANDS:
        if b not in table:
            errors.append(f"band {b} (b1b0 {b:02b}) is missing from the tuning table")
            continue
        v, f = table[b]
        if not np.all(np.isfinite(v)):
            errors.append(f"band {b}: a Vctrl point is not a finite number")
            continue
        # a table cut after whole rows leaves its last band short
        if first is None:
            first = b
        elif v.size != table[first][0].size or np.any(np.abs(v - table[first][0]) > 1e-6):
            errors.append(f"band {b}: Vctrl points differ from band {first}'s ({v.size} against"
                          f" {table[first][0].size}; table cut?)")
        if v.size < MIN_POINTS:
            errors.append(f"band {b}: {v.size} points, the fit needs at least {MIN_POINTS}")
            continue
        if np.any(np.diff(v) < 1e-9):
            errors.append(f"band {b}: a Vctrl point is repeated")
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            errors.append(f"band {b}: a frequency is not a positive number")
            continue
        bad = np.nonzero(np.diff(f) >= 0)[0]
        if bad.size:
            errors.append(f"band {b}: frequency does not fall strictly (non-monotonic band) at "
                          + ", ".join(f"{v[i]:.3f} -> {v[i + 1]:.3f} V" for i in bad))
    extra = sorted(set(table) - set(BANDS))
    if extra:
        errors.append(f"bands {extra} are not band codes 0 to 3")
    if errors:
        raise MeasError("\n".join(errors))


def c_per_side(f):
    """Tank capacitance per side, F, from f = 1 / (2 pi sqrt(L C / 2))."""
    return 2.0 / (L_NH * 1e-9 * (2 * np.pi * np.asarray(f)) ** 2)


def freq(p, v, b):
    """The model's equation in Python (the fit's own; figures come from Icarus)."""
    c = p["C0_B%d_PF" % b] + sum(p["DC_B%d_S%d_PF" % (b, k)] / (1 + np.exp(-(np.asarray(v) - p["VON_S%d" % k]) / p["W_S%d" % k]))
                                 for k in range(1, SEGMENTS + 1))
    return 1 / (2 * np.pi * np.sqrt(L_NH * 1e-9 * c * 1e-12 / 2))


def _nnls(a, y, iters=100):
    """Least squares with x >= 0 (Lawson and Hanson)."""
    n = a.shape[1]
    act = np.zeros(n, bool)
    x = np.zeros(n)
    w = a.T @ (y - a @ x)
    for _ in range(iters):
        if act.all() or w[~act].max() <= 1e-12 * max(np.abs(w).max(), 1e-300):
            break
        act[np.argmax(np.where(act, -np.inf, w))] = True
        while True:
            z = np.zeros(n)
            z[act] = np.linalg.lstsq(a[:, act], y, rcond=None)[0]
            if (z[act] > 0).all():
                x = z
                break
            q = act & (z <= 0)
            x = x + np.min(x[q] / (x[q] - z[q])) * (z - x)
            act &= x > 1e-15
            x[~act] = 0
        w = a.T @ (y - a @ x)
    return x


def _sig(x):
    return 1 / (1 + np.exp(-x))


def _unpack(u):
    von = VON_RANGE[0] + (VON_RANGE[1] - VON_RANGE[0]) * _sig(u[:SEGMENTS])
    w = W_RANGE[0] + (W_RANGE[1] - W_RANGE[0]) * _sig(u[SEGMENTS:])
    return von, w


def _pack(von, w):
    def logit(p):
        return np.log(p / (1 - p))
    return np.concatenate([logit((von - VON_RANGE[0]) / (VON_RANGE[1] - VON_RANGE[0])),
                           logit((w - W_RANGE[0]) / (W_RANGE[1] - W_RANGE[0]))])


def _inner(u, data):
    """Relative residuals in C and the linear coefficients for given VON, W."""
    von, w = _unpack(u)
    res, coef = [], {}
    for b, (v, c) in data.items():
        a = np.column_stack([np.ones_like(v)] + [_sig((v - von[k]) / w[k]) for k in range(SEGMENTS)])
        a = a / c[:, None]
        coef[b] = _nnls(a, np.ones_like(c))
        res.append(a @ coef[b] - 1)
    return np.concatenate(res), coef


def _levmar(u, data, iters=300):
    r, _ = _inner(u, data)
    cost, lam = r @ r, 1e-2
    for _ in range(iters):
        jac = np.empty((r.size, u.size))
        for j in range(u.size):
            du = np.zeros_like(u)
            du[j] = 1e-6
            jac[:, j] = (_inner(u + du, data)[0] - r) / 1e-6
        g, h = jac.T @ r, jac.T @ jac
        moved = False
        while lam < 1e10:
            step = np.linalg.solve(h + lam * (np.diag(np.diag(h)) + 1e-9 * np.eye(u.size)), -g)
            r2, _ = _inner(u + step, data)
            if r2 @ r2 < cost:
                u, r, cost = u + step, r2, r2 @ r2
                lam = max(lam / 3, 1e-9)
                moved = True
                break
            lam *= 4
        if not moved or np.abs(step).max() < 1e-9:
            break
    return u, cost


def fit(table):
    """Fitted frequency parameters {name: value} from a checked table."""
    check_table(table)
    data = {b: (table[b][0], c_per_side(table[b][1]) * 1e12) for b in BANDS}
    best = None
    for lo, hi, w0 in STARTS:
        u, cost = _levmar(_pack(np.linspace(lo, hi, SEGMENTS), np.full(SEGMENTS, w0)), data)
        if best is None or cost < best[1]:
            best = (u, cost)
    von, w = _unpack(best[0])
    _, coef = _inner(best[0], data)
    order = np.argsort(von)
    p = {"L_NH": L_NH}
    for b in BANDS:
        p["C0_B%d_PF" % b] = float(coef[b][0])
    for k, s in enumerate(order, 1):
        p["VON_S%d" % k] = float(von[s])
        p["W_S%d" % k] = float(w[s])
        for b in BANDS:
            p["DC_B%d_S%d_PF" % (b, k)] = float(coef[b][1 + s])
    return p


# ---- parameter files

ORDER = (["L_NH"] + ["C0_B%d_PF" % b for b in BANDS]
         + [n % k for k in range(1, SEGMENTS + 1) for n in ("VON_S%d", "W_S%d")]
         + ["DC_B%d_S%d_PF" % (b, k) for b in BANDS for k in range(1, SEGMENTS + 1)]
         + ["VDD0"] + ["KPUSH_B%d_MHZ_V" % b for b in BANDS]
         + ["T_START_NS", "C_IN_PF", "IREF_MIN_A"])


def read_svh(path):
    """{name: value} from a parameter file of lines .NAME(value),"""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no parameter file")
    p = {}
    for line in path.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("//"):
            continue
        m = re.fullmatch(r"\.(\w+)\(([-+0-9.eE]+)\),?", s)
        if not m:
            raise MeasError(f"{path}: not a parameter line: {line!r}")
        p[m.group(1)] = float(m.group(2))
    missing = [n for n in ORDER if n not in p]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    return p


def write_svh(p, path, header):
    lines = [f"// {h}" for h in header]
    names = [n for n in ORDER if n in p]
    for i, n in enumerate(names):
        lines.append(f".{n}({p[n]:.{DIGITS}g})" + ("," if i < len(names) - 1 else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def moved(p, old):
    """Names in ``p`` more than one unit of the last printed digit away from ``old``."""
    out = []
    for n in ORDER:
        a, b = p[n], old.get(n)
        if b is None:
            out.append(n)
            continue
        scale = max(abs(a), abs(b))
        if scale > 0 and abs(a - b) > 10.0 ** (np.floor(np.log10(scale)) - DIGITS + 1):
            out.append(n)
    return out


def update_svh(p, path, header):
    """Write ``p`` to ``path`` unless the file there already holds it to its printed digits.

    An unmoved file keeps its bytes and its header, so that a check of the
    committed model leaves the tree clean. Returns the names that moved (all
    of them for a new or unreadable file).
    """
    try:
        changed = moved(p, read_svh(path))
    except MeasError:
        changed = list(ORDER)
    if changed:
        write_svh(p, path, header)
    return changed


# ---- the model in Icarus

def run_points(svh, points, work, cycles=64):
    """Frequencies of the model at [(band, vctrl, supply)], from its clk_p edges."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasError(f"{tool} is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(svh, work / "params.svh")
    (work / "points.txt").write_text("".join(f"{b} {v:.6f} {s:.6f}\n" for b, v, s in points))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(work / "sim.vvp"),
                            str(MODEL), str(POINTS_BENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasError(f"iverilog failed on {svh}:\n{build.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", "sim.vvp", f"+cycles={cycles}"], cwd=work, capture_output=True, text=True)
    if sim.returncode != 0:
        raise MeasError(f"vvp failed on {svh}:\n{sim.stderr.strip()}")
    got = []
    for line in sim.stdout.splitlines():
        if line.startswith("point "):
            _, b, v, f = line.split()
            got.append((int(b), float(v), float(f)))
    if len(got) != len(points) or any(g[0] != p[0] or abs(g[1] - p[1]) > 1e-6
                                       for g, p in zip(got, points)):
        raise MeasError(f"the model printed {len(got)} points of {len(points)} asked ({work})")
    return np.array([g[2] for g in got])


def kvco_ratio(f_by_band, grid):
    ratios = {}
    for b, f in f_by_band.items():
        k = np.abs(np.diff(f) / np.diff(grid))
        ratios[b] = float(k.max() / k.min())
    return ratios


# ---- other benches' figures for the shipped file

def _figure(path, name):
    m = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", Path(path).read_text(), re.M)
    if not m:
        raise MeasError(f"{path}: no {name}")
    return float(m[-1])


def pushing_by_band(path):
    """Signed df/dVDD, MHz/V, by band, from meas.pushing's table."""
    text = Path(path).read_text()
    m = re.search(r"pushing, dv ([0-9.]+) mV", text)
    if not m:
        raise MeasError(f"{path}: no pushing table")
    dv = float(m.group(1)) * 1e-3
    out = {}
    for b, lo, hi in re.findall(r"^#\s+(\d)\s+([0-9.]+)\s+([0-9.]+)\s", text, re.M):
        out[int(b)] = (float(hi) - float(lo)) * 1e3 / dv
    if sorted(out) != list(BANDS):
        raise MeasError(f"{path}: pushing table without every band")
    return out


def _one(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    return path


def measure(d, vdd, committed, write=None, startup=None, pushing=None, cin=None, source=None):
    table = read_table(d / "sweep.csv")
    p = fit(table)
    shipped = read_svh(committed)
    for n in ORDER:
        p.setdefault(n, shipped[n])
    p["VDD0"] = vdd
    cli.table([f"fit over {sum(table[b][0].size for b in BANDS)} sweep points, L {L_NH} nH",
               " band  C0 pF   " + "  ".join(f"DC_S{k} pF" for k in range(1, SEGMENTS + 1))]
              + [f"  {b}    {p['C0_B%d_PF' % b]:.4f}  "
                 + "  ".join(f"{p['DC_B%d_S%d_PF' % (b, k)]:8.4f}" for k in range(1, SEGMENTS + 1))
                 for b in BANDS]
              + [" segment  VON V   W V"]
              + [f"  S{k}      {p['VON_S%d' % k]:.4f}  {p['W_S%d' % k]:.4f}"
                 for k in range(1, SEGMENTS + 1)])
    write_svh(p, d / "fit.svh", ["fit of meas.model to this run's sweep"])

    pts = [(b, float(v), vdd) for b in BANDS for v in table[b][0]
           if COVER[0] - 1e-9 <= v <= COVER[1] + 1e-9]
    f_tr = np.array([table[b][1][np.argmin(np.abs(table[b][0] - v))] for b, v, _ in pts])
    f_fit = run_points(d / "fit.svh", pts, d / "icarus_fit")
    f_com = run_points(committed, pts, d / "icarus_committed")
    e_fit = (f_fit - f_tr) / f_tr * 100
    e_com = (f_com - f_tr) / f_tr * 100
    lines = [f"model against the transistors, {len(pts)} points, committed file {committed}",
             " band  Vctrl V  f_tr GHz   f_fit GHz  err %    f_committed GHz  err %"]
    for i, (b, v, _) in enumerate(pts):
        lines.append(f"  {b}    {v:5.2f}    {f_tr[i] / 1e9:.6f}  {f_fit[i] / 1e9:.6f}  {e_fit[i]:+.4f}"
                     f"  {f_com[i] / 1e9:.6f}         {e_com[i]:+.4f}")
    cli.table(lines)

    grid = np.round(np.arange(KVCO[0], KVCO[1] + KVCO_STEP / 2, KVCO_STEP), 6)
    kpts = [(b, float(v), vdd) for b in BANDS for v in grid]
    fk = run_points(d / "fit.svh", kpts, d / "icarus_kvco", cycles=256).reshape(len(BANDS), grid.size)
    ratios = kvco_ratio({b: fk[i] for i, b in enumerate(BANDS)}, grid)
    cli.table([f"fitted model, |Kvco| max/min over {KVCO[0]} to {KVCO[1]} V, {KVCO_STEP * 1e3:g} mV grid: "
               + ", ".join(f"band {b} {r:.4f}" for b, r in ratios.items())])

    if write:
        if startup:
            p["T_START_NS"] = _figure(_one(startup, "post.log"), "t90_ns")
        if pushing:
            for b, k in pushing_by_band(_one(pushing, "post.log")).items():
                p["KPUSH_B%d_MHZ_V" % b] = k
        if cin:
            p["C_IN_PF"] = _figure(_one(cin, "run.log"), "cin_max_pf")
        changed = update_svh(p, write, ["generated by python3 -m meas.model --model-check, the last step of make model-check; do not edit",
                                        f"fitted to: {source or d}"])
        if changed:
            cli.table([f"wrote {write}: {len(changed)} parameters moved beyond their printed digits"])
        else:
            cli.table([f"{write} unchanged: no parameter moved beyond its printed digits"])

    return [("model_err_pct", float(np.abs(e_fit).max())),
            ("model_committed_err_pct", float(np.abs(e_com).max())),
            ("model_kvco_ratio", max(ratios.values()))]


def corner_conditions(name, limits=ROOT / "signoff" / "alyon.limits.toml"):
    """(vdd, temp) of a corner of the specification."""
    import tomllib
    with open(limits, "rb") as fh:
        corners = {c["name"]: c for c in tomllib.load(fh)["corner"]}
    if name not in corners:
        raise MeasError(f"no corner {name} in {limits}")
    return float(corners[name]["vdd"]), float(corners[name]["temp"])


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.model", __doc__)
        ap.add_argument("dir", type=cli.directory, help="run folder with sweep.csv")
        ap.add_argument("--corner", required=True, help="corner name of the sweep")
        ap.add_argument("--vdd", type=cli.positive, help="the sweep's supply, V (default: the corner's)")
        ap.add_argument("--temp", type=float, help="the sweep's temperature, C (default: the corner's)")
        ap.add_argument("--model-check", action="store_true",
                        help="also write the fit with the benches' figures (make model-check)")
        ap.add_argument("--startup", type=cli.directory, help="startup bench run folder")
        ap.add_argument("--pushing", type=cli.directory, help="pushing bench run folder")
        ap.add_argument("--cin", type=cli.directory, help="cin bench run folder")
        ap.add_argument("--source", help="what the written file was fitted to")
        a = ap.parse_args(argv)
        vdd0, temp0 = corner_conditions(a.corner)
        vdd = vdd0 if a.vdd is None else a.vdd
        temp = temp0 if a.temp is None else a.temp
        committed = ROOT / "model" / f"alyon_vco_{a.corner}.svh"
        write = None
        if a.model_check:
            if abs(vdd - vdd0) < 1e-6 and abs(temp - temp0) < 1e-6:
                write = committed
            else:
                write = ROOT / "build" / "model" / f"alyon_vco_{a.corner}_{vdd:g}V_{temp:g}C.svh"
                write.parent.mkdir(parents=True, exist_ok=True)
        return measure(a.dir, vdd, committed, write, a.startup, a.pushing, a.cin, a.source)
    return cli.run("meas.model", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
