#!/usr/bin/env python3
"""Write the datasheet's plots from a sign-off run.

Usage: python3 doc/plots.py SPEC --run LABEL [--out doc] [--layouts LABEL [--gds build/layout]]

SPEC is the spec folder of a `signoff run signoff/alyon.toml` (or of
`signoff sim` of the benches tune, startup and cin); LABEL names that run
and goes on every plot. Writes:
  tuning.png      f against Vctrl, four bands, at tt and the corners that
                  set the coverage edges (tune tables in tune/CORNER/command.log)
  kvco.png        |Kvco| on the 50 mV grid, a panel a band, every corner
  startup.png     v(outp) - v(outn) after enable, its envelope and t90, at
                  tt and the slowest corner, the slowest run of each
                  (startup/CORNER/startup_b*_v*.dat and post.log)
  vctrl_pin.png   vctrl pin capacitance and conductance at 1 MHz against
                  Vctrl, every corner (cin/CORNER/cin_table.txt)
With --layouts, also layout_vco_core.png and layout_var_net.png from
build/layout/*.gds (run `make layout` first), drawn with the kit's klayout
layer properties under $PDK_ROOT by klayout's Python module; its LABEL
names the layout's commit.
Only this script imports matplotlib: run it from a venv with numpy and matplotlib.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.core import envelope  # noqa: E402
from meas.startup import startup_run  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND_COLORS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
CORNER_STYLES = {"tt": "-", "ss_cold": (0, (1, 1)), "ss_hot": "--", "ff_cold": "-.",
                 "ff_hot": (0, (5, 1, 1, 1, 1, 1))}
COVER = (0.30, 1.40)
KVCO = (0.50, 1.20)
LIMITS_GHZ = (2.20, 2.60)
SIZE = (8.0, 5.0)
DPI = 100


def fail(msg):
    raise SystemExit(f"plots: {msg}")


def footnote(fig, run, extra=""):
    fig.text(0.01, 0.01, run + (f"; {extra}" if extra else ""), fontsize=7.5, color="0.3",
             ha="left", va="bottom")


def save(fig, path):
    from PIL import Image
    fig.canvas.draw()
    img = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba())
    plt.close(fig)
    # a palette keeps a line plot near 50 kB
    img.convert("RGB").quantize(colors=96, method=Image.Quantize.MEDIANCUT).save(path,
                                                                                optimize=True)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


def tune_tables(spec, corner):
    """{band: (vctrl, f GHz)} from the tables the tune post prints."""
    log = spec / "tune" / corner / "command.log"
    if not log.exists():
        fail(f"{log} missing")
    out, band, summary = {}, None, {}
    for line in log.read_text().splitlines():
        m = re.match(r"#\s+band (\d) \(b1b0 \d\d\)", line)
        if m:
            band = int(m.group(1))
            out[band] = ([], [])
            continue
        m = re.match(r"#\s+(\d\.\d\d)\s+(\d\.\d+)\s", line)
        if m and band is not None:
            out[band][0].append(float(m.group(1)))
            out[band][1].append(float(m.group(2)))
            continue
        m = re.match(r"#\s+\|Kvco\| over .*: min (\S+), max (\S+) MHz/V", line)
        if m and band is not None:
            summary[band] = (float(m.group(1).rstrip(",")), float(m.group(2)))
    # CI's grid has 19 points a band, make tune's 26
    if sorted(out) != [0, 1, 2, 3] or len({len(v[0]) for v in out.values()}) != 1 \
            or len(out[0][0]) not in (19, 26):
        fail(f"{log}: expected four bands of 19 or 26 points")
    tables = {b: (np.array(v), np.array(f)) for b, (v, f) in out.items()}
    # cross-check with the post's summary
    for b, (lo, hi) in summary.items():
        kmin, kmax = kvco_span(*tables[b])
        if abs(kmin - lo) > 0.1 or abs(kmax - hi) > 0.1:
            fail(f"{log}: band {b} |Kvco| {kmin:.2f}..{kmax:.2f} against the printed {lo}..{hi}")
    return tables


def kvco_grid(v, f):
    """Midpoints and |Kvco| MHz/V of the 50 mV steps."""
    dv = np.diff(v)
    ok = np.abs(dv - 0.05) < 1e-6
    return ((v[:-1] + v[1:]) / 2)[ok], (np.abs(np.diff(f)) * 1e3 / dv)[ok]


def kvco_span(v, f):
    vm, k = kvco_grid(v, f)
    sel = (vm > KVCO[0]) & (vm < KVCO[1])
    if sel.sum() != 14:
        fail("Kvco: expected 14 intervals in 0.5..1.2 V")
    return float(k[sel].min()), float(k[sel].max())


def in_cover(v):
    return (v >= COVER[0] - 1e-9) & (v <= COVER[1] + 1e-9)


def plot_tuning(run, out, tables):
    f_high = {c: max(f[in_cover(v)].max() for v, f in tables[c].values()) for c in tables}
    f_low = {c: min(f[in_cover(v)].min() for v, f in tables[c].values()) for c in tables}
    top = min(f_high, key=f_high.get)
    bottom = max(f_low, key=f_low.get)
    shown = list(dict.fromkeys(["tt", top, bottom]))
    fig, ax = plt.subplots(figsize=SIZE)
    for c in shown:
        for b, (v, f) in tables[c].items():
            ax.plot(v, f, color=BAND_COLORS[b], ls=CORNER_STYLES[c], lw=1.4)
    for y in LIMITS_GHZ:
        ax.axhline(y, color="k", lw=0.8)
        ax.text(1.52, y, f" {y:.2f} GHz", va="center", fontsize=8)
    ax.axvspan(0.2, COVER[0], color="0.92", zorder=0)
    ax.axvspan(COVER[1], 1.5, color="0.92", zorder=0)
    ax.set_xlim(0.2, 1.5)
    ax.set_xlabel("Vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.grid(True, lw=0.3)
    bands = [plt.Line2D([], [], color=BAND_COLORS[b], lw=2) for b in range(4)]
    lg = ax.legend(bands, [f"{b:02b}" for b in range(4)], loc="upper right", fontsize=7.5,
                   title="band b1 b0", title_fontsize=7.5, ncol=4)
    ax.add_artist(lg)
    lines = [plt.Line2D([], [], color="k", ls=CORNER_STYLES[c], lw=1.4) for c in shown]
    names = [c + (", top edge" if c == top else "") + (", bottom edge" if c == bottom else "")
             for c in shown]
    ax.legend(lines, names, loc="upper left", fontsize=7.5, title="corner", title_fontsize=7.5,
              ncol=3, handlelength=3)
    ax.set_ylim(top=ax.get_ylim()[1] + 0.15)
    ax.set_title("Tuning curves; coverage judged over Vctrl 0.3 to 1.4 V (unshaded)",
                 fontsize=10)
    fig.subplots_adjust(left=0.09, right=0.89, top=0.93, bottom=0.15)
    footnote(fig, run, f"least f_high {f_high[top]:.4f} GHz at {top}, greatest f_low"
             f" {f_low[bottom]:.4f} GHz at {bottom}")
    save(fig, out / "tuning.png")


def plot_kvco(run, out, tables):
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for b, ax in enumerate(axes.flat):
        for c in tables:
            vm, k = kvco_grid(*tables[c][b])
            ax.plot(vm, k, color=f"C{CORNERS.index(c)}", lw=1.3, marker=".", ms=3, label=c)
        ax.axvspan(*KVCO, color="0.9", zorder=0)
        spans = [kvco_span(*tables[c][b]) for c in tables]
        lo, hi = min(s[0] for s in spans), max(s[1] for s in spans)
        worst = max(s[1] / s[0] for s in spans)
        ax.set_title(f"band {b:02b}: {lo:.0f}-{hi:.0f} MHz/V in 0.5-1.2 V, max/min to"
                     f" {worst:.2f}", fontsize=8.5)
        ax.grid(True, lw=0.3)
        ax.set_xlim(0.2, 1.4)
        ax.tick_params(labelsize=8)
        if b % 2 == 0:
            ax.set_ylabel("|Kvco| (MHz/V)", fontsize=9)
        if b >= 2:
            ax.set_xlabel("Vctrl (V)", fontsize=9)
    axes[0, 0].legend(fontsize=7, ncol=2, loc="lower center")
    fig.suptitle("|Kvco| from 50 mV steps; ratio judged over 0.5 to 1.2 V (shaded)", fontsize=10)
    fig.subplots_adjust(left=0.09, right=0.98, top=0.89, bottom=0.14, hspace=0.3, wspace=0.18)
    footnote(fig, run)
    save(fig, out / "kvco.png")


def startup_post(spec, corner):
    """Settings and per-run table of the startup post's log."""
    log = spec / "startup" / corner / "post.log"
    if not log.exists():
        fail(f"{log} missing")
    text = log.read_text()
    m = re.search(r"enable at (\S+) ns, floor (\S+) V, tau (\S+) ns", text)
    if not m:
        fail(f"{log}: no settings line")
    t_en, floor, tau = (float(x.rstrip(",")) * s for x, s in zip(m.groups(), (1e-9, 1, 1e-9)))
    runs = {}
    for b, v, t90 in re.findall(r"^#\s+(\d)\s+(\d\.\d+)\s+(\d+\.\d+)\s.*ok$", text, re.M):
        runs[(int(b), float(v))] = float(t90)
    if not runs:
        fail(f"{log}: no runs")
    return t_en, floor, tau, runs


def plot_startup(spec, run, out):
    posts = {c: startup_post(spec, c) for c in CORNERS if (spec / "startup" / c).exists()}
    if "tt" not in posts:
        fail("startup: no tt corner")
    slowest = max(posts, key=lambda c: max(posts[c][3].values()))
    shown = list(dict.fromkeys(["tt", slowest]))
    t_show = 2.5e-9 * max(max(posts[c][3].values()) for c in shown)
    fig, axes = plt.subplots(len(shown), 1, figsize=SIZE, sharex=True, squeeze=False)
    for ax, c in zip(axes[:, 0], shown):
        t_en, floor, tau, runs = posts[c]
        (b, v), t90_log = max(runs.items(), key=lambda kv: kv[1])
        path = spec / "startup" / c / f"startup_b{b}_v{v:g}.dat"
        rec = read_wrdata(path, ["v(outp)", "v(outn)"])
        t, vd = rec["time"], rec["v(outp)"] - rec["v(outn)"]
        res = startup_run(t, vd, t_en, tau, floor, str(path))
        t90 = res["t90"]
        if abs(t90 * 1e9 - t90_log) > 0.01:
            fail(f"{path}: t90 {t90 * 1e9:.3f} ns against the post's {t90_log} ns")
        _, stamps, env = envelope(t, vd, res["period"], t_en)
        t_end = t_en + t_show
        sel = t <= t_end
        ax.plot((t[sel] - t_en) * 1e9, vd[sel], color="0.65", lw=0.4)
        se = stamps <= t_end
        ax.plot((stamps[se] - t_en) * 1e9, env[se], color="tab:blue", lw=1.5, label="envelope")
        ax.plot((stamps[se] - t_en) * 1e9, -env[se], color="tab:blue", lw=1.5)
        ax.axhline(0.9 * res["final"], color="tab:red", lw=0.8, ls="--", label="90% of final")
        ax.axvline(t90 * 1e9, color="tab:red", lw=1.0)
        ax.text(t90 * 1e9, -1.1 * res["final"], f" t90 = {t90 * 1e9:.2f} ns", color="tab:red",
                fontsize=8, va="top")
        ax.set_xlim(-1, (t_end - t_en) * 1e9)
        ax.set_ylim(-1.75 * res["final"], 1.25 * res["final"])
        ax.set_ylabel("v(outp) - v(outn) (V)", fontsize=8.5)
        ax.tick_params(labelsize=8)
        ax.grid(True, lw=0.3)
        ax.set_title(f"{c}, band {b:02b}, Vctrl {v:.1f} V through the filter's last section:"
                     f" final {res['final']:.3f} V differential", fontsize=9)
    axes[0, 0].legend(fontsize=7.5, loc="lower right", ncol=2)
    axes[-1, 0].set_xlabel("time after enable (ns)", fontsize=9)
    fig.suptitle("Start-up after the enable edge, the slowest run at each corner shown",
                 fontsize=10)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.14, hspace=0.35)
    footnote(fig, run)
    save(fig, out / "startup.png")


def cin_table(spec, corner):
    path = spec / "cin" / corner / "cin_table.txt"
    if not path.exists():
        fail(f"{path} missing")
    rows = path.read_text().split("\n")
    if rows[0].split() != ["vctrl_v", "band", "g_1mhz_us", "c_1mhz_pf", "c_100khz_pf",
                           "c_10mhz_pf"]:
        fail(f"{path}: unexpected header")
    a = np.array([[float(x) for x in r.split()] for r in rows[1:] if r.strip()])
    if a.ndim != 2 or a.shape[1] != 6:
        fail(f"{path}: unreadable rows")
    return a


def plot_vctrl_pin(spec, run, out):
    fig, (axc, axg) = plt.subplots(1, 2, figsize=SIZE)
    spread = 0.0
    for c in CORNERS:
        a = cin_table(spec, c)
        bands = sorted(set(a[:, 1].astype(int)))
        for b in bands:
            r = a[a[:, 1] == b]
            ls = "-" if b == bands[0] else "none"
            mk = None if b == bands[0] else "o"
            kw = dict(color=f"C{CORNERS.index(c)}", ls=ls, marker=mk, ms=3, mfc="none", lw=1.4)
            axc.plot(r[:, 0], r[:, 3], label=c if b == bands[0] else None, **kw)
            axg.plot(r[:, 0], r[:, 2], **kw)
        if len(bands) > 1:
            r0, r1 = a[a[:, 1] == bands[0]], a[a[:, 1] == bands[-1]]
            spread = max(spread, float(np.abs(r0[:, 3] - r1[:, 3]).max()))
    axc.set_title("capacitance at 1 MHz", fontsize=9)
    axc.set_ylabel("C (pF)", fontsize=9)
    axg.set_title("conductance at 1 MHz", fontsize=9)
    axg.set_ylabel("G (uS)", fontsize=9)
    for ax in (axc, axg):
        ax.set_xlabel("Vctrl (V)", fontsize=9)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    axc.legend(fontsize=8, loc="upper left")
    fig.suptitle(f"vctrl pin admittance, small signal, oscillator not running; lines band 00,"
                 f" circles band 11 (apart by {spread:.1g} pF at most)", fontsize=9.5)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.88, bottom=0.15, wspace=0.25)
    footnote(fig, run)
    save(fig, out / "vctrl_pin.png")


def plot_layouts(gds_dir, run, out):
    import klayout.db as kdb
    import klayout.lay as klay
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.exists():
        fail("the kit's sky130A.lyp not found under $PDK_ROOT")
    w, h = int(SIZE[0] * DPI), int(SIZE[1] * DPI) - 60
    for cell in ("vco_core", "var_net"):
        gds = gds_dir / f"{cell}.gds"
        if not gds.exists():
            fail(f"{gds} missing: make layout")
        ly = kdb.Layout()
        ly.read(str(gds))
        top = ly.top_cell()
        box = top.dbbox()
        view = klay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(lyp))
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        # room for the port labels at the edge
        view.zoom_box(box.enlarged(0.08 * box.width(), 0.04 * box.height()))
        tmp = out / f".{cell}.tmp.png"
        view.save_image(str(tmp), w, h)
        img = plt.imread(tmp)
        tmp.unlink()
        fig = plt.figure(figsize=SIZE, dpi=DPI)
        fig.figimage(img, xo=0, yo=28)
        fig.suptitle(f"{cell} as drawn: {box.width():.1f} x {box.height():.1f} um"
                     f" (bounding box)", fontsize=10, y=0.985)
        footnote(fig, run)
        save(fig, out / f"layout_{cell}.png")


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("spec", type=Path, help="spec folder of a sign-off run")
    ap.add_argument("--run", required=True, help="names the run on every plot")
    ap.add_argument("--out", type=Path, default=ROOT / "doc")
    ap.add_argument("--layouts", metavar="LABEL",
                    help="also draw the gds of --gds; LABEL names their commit")
    ap.add_argument("--gds", type=Path, default=ROOT / "build" / "layout")
    a = ap.parse_args()
    if not a.spec.is_dir():
        fail(f"{a.spec} is not a folder")
    tables = {c: tune_tables(a.spec, c) for c in CORNERS if (a.spec / "tune" / c).exists()}
    if "tt" not in tables:
        fail("tune: no tt corner")
    plot_tuning(a.run, a.out, tables)
    plot_kvco(a.run, a.out, tables)
    plot_startup(a.spec, a.run, a.out)
    plot_vctrl_pin(a.spec, a.run, a.out)
    if a.layouts:
        plot_layouts(a.gds, a.layouts, a.out)


if __name__ == "__main__":
    main()
