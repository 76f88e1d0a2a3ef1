#!/usr/bin/env python3
"""Write the README's Results section from a sign-off run.

Usage: python3 doc/results.py RUN [--schematic SCH] --commit C --date D --wall MIN --cpu MIN
       --verdict V --ref-s S --cpu-refs N --wall-refs N

RUN is the spec folder of a whole `signoff run signoff/alyon.toml` (its
table.md and values.csv); SCH, if given, the spec folder of a `signoff sim
... --schematic` run of the same commit's benches, shown in brackets. Replaces the README's
text from "## Results" up to the next "## " heading. The wall and CPU
minutes, the reference run and the budget figures are those .ci/run printed.
The planted faults come from the run's report.json (RUN/../report.json)
and from vco_core's (RUN/../../vco_core/report.json).
"""

import argparse
import json
import textwrap
import csv
import collections
import re
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# row, label, format
PER_CORNER = [
    ("coverage_low", "f_low GHz", "{:.4f}"),
    ("coverage_high", "f_high GHz", "{:.4f}"),
    ("coverage_overlap", "overlap MHz", "{:.1f}"),
    ("kvco_ratio", "Kvco ratio", "{:.3f}"),
    ("amplitude_min", "least amplitude V", "{:.3f}"),
    ("bank_switch_vmax", "bank switch max V", "{:.3f}"),
    ("bank_step_ratio", "bank step ratio, bit 1 over bit 0", "{:.3f}"),
    ("startup", "start-up ns", "{:.2f}"),
    ("duty", "duty %", "{:.2f}"),
    ("pushing", "pushing MHz/V", "{:.1f}"),
    ("cv_dcdv_min", "least dC/dVctrl fF/V", "{:.1f}"),
    ("vctrl_cin_max", "vctrl C at 1 MHz, greatest, pF", "{:.1f}"),
    ("core_gneg_ss_hot", "core conductance mS", "{:.2f}"),
    ("tail_vsd_ss_cold", "tail Vsd V", "{:.3f}"),
    ("supply_current", "supply current mA", "{:.2f}"),
    ("pd_current", "power-down current uA", "{:.3g}"),
    ("wake_time", "wake us", "{:.3f}"),
    ("phase_noise", "phase noise est. dBc/Hz", "{:.1f}"),
    ("model_freq", "model error, fitted, %", "{:.4f}"),
    ("model_committed_err", "model error, committed file, %", "{:.4f}"),
    ("model_kvco_ratio", "model Kvco ratio, 5 mV grid", "{:.3f}"),
]


def values(folder):
    """{row: {where: value}}; a bench that prints a figure many times at one
    corner (bank switch stress, a point at a time) gives its largest."""
    v = collections.defaultdict(dict)
    with open(Path(folder) / "values.csv") as fh:
        for r in csv.DictReader(fh):
            x = float(r["value"])
            old = v[r["row"]].get(r["where"])
            v[r["row"]][r["where"]] = x if old is None else max(old, x)
    return v


def printed(log, name):
    m = re.search(rf"^{name} = (\S+)", Path(log).read_text(), re.M) if Path(log).exists() else None
    return float(m.group(1)) if m else None


def bench_figures(run):
    """Figures the benches print beside their rows: standby current, and the
    vctrl pin's least capacitance at 1 MHz."""
    out = []
    off = {c: printed(Path(run) / "idd" / c / "post.log", "idd_standby_ma") for c in CORNERS}
    if all(v is not None for v in off.values()):
        out.append("Supply current in standby, en = 0 (bench idd): "
                   + ", ".join(f"{c} {v:.3f} mA" for c, v in off.items()) + ".")
    cmin = {c: printed(Path(run) / "cin" / c / "run.log", "cin_min_pf") for c in CORNERS}
    if all(v is not None for v in cmin.values()):
        out.append("vctrl pin at 1 MHz, least capacitance over Vctrl 0.3 to 1.4 V (bench cin): "
                   + ", ".join(f"{c} {v:.1f} pF" for c, v in cmin.items()) + ".")
    vref = {c: printed(Path(run) / "idd" / c / "run.log", "iref_pin_v") for c in CORNERS}
    vref = {c: v for c, v in vref.items() if v is not None}
    if vref:
        out.append("iref pin at the operating point, the sink's compliance (bench idd): "
                   + ", ".join(f"{c} {v:.3f} V" for c, v in vref.items()) + ".")
    return out


def flow_figures(run):
    """The controller's flow: slacks, violations and area as the flow bench printed them."""
    logs = sorted(Path(run).glob("flow/**/command.log"))
    if not logs:
        return []
    names = ("route_violations", "worst_slack_slow_ns", "worst_slack_fast_ns", "core_area_um2")
    counts = [f"{k}_violations_{c}" for c in ("slow", "fast") for k in ("slew", "cap", "fanout")]
    figs = {n: printed(logs[0], n) for n in names + tuple(counts)}
    if any(v is None for v in figs.values()):
        return []
    return [f"Controller through OpenROAD (bench flow): {figs['route_violations']:.0f} routing violations,"
            f" worst slack {figs['worst_slack_slow_ns']:.3f} ns slow and {figs['worst_slack_fast_ns']:.3f} ns"
            f" fast (setup and hold, 5% derate), slew, capacitance and fanout violations"
            f" {sum(figs[k] for k in counts):.0f} over both corners, core {figs['core_area_um2']:.0f} um2."]


def fault_text(run):
    """The planted faults as signoff judged them in the run."""
    report = json.loads((Path(run).parent / "report.json").read_text())
    items = report["checks"]["faults"]["items"]
    caught = [f"{i['name']} ({i['text'].split(': ', 1)[0].replace('caught by spec:', '')}: "
              f"{i['text'].split(': ', 1)[1].split(' (')[0]})" for i in items if i["status"] == "pass"]
    missed = [i["name"] for i in items if i["status"] != "pass"]
    text = "Planted faults of the whole oscillator, each caught in this run: " + ", ".join(caught) + "."
    if missed:
        text += " Not caught: " + ", ".join(missed) + "."
    core = Path(run).parent.parent / "vco_core" / "report.json"
    if core.exists():
        for i in json.loads(core.read_text())["checks"]["faults"]["items"]:
            how = i["text"].split(": ", 1)[0].replace("caught by ", "")
            text += (f" In vco_core's analog configuration {i['name']} was "
                     + (f"caught by {how}." if i["status"] == "pass" else "not caught."))
    return "\n".join(textwrap.wrap(text + (
        " Beside the"
        " whole oscillator, `make test` runs the unit tests and the analog configurations"
        " of vco_core and var_net (DRC in the kit's KLayout deck and Magic, LVS in netgen,"
        " extraction and each block's row), and fails if any of them fails. The stretch"
        " targets missed are printed and gate nothing."), 74))


def section(a):
    table = (Path(a.run) / "table.md").read_text().strip().splitlines()
    # signoff calls a netlist with any schematic block "schematic"; here
    # vco_core and var_net are extracted in every row
    table = [re.sub(r"\b(met|missed) on the schematic", r"\1", line) for line in table]
    ext = values(a.run)
    sch = values(a.schematic) if a.schematic else {}
    mism = sorted(ext.get("duty_mismatch", {}).values())
    out = [
        "## Results",
        "",
        f"Written by doc/results.py from the clean-clone `.ci/run` of commit {a.commit}",
        f"({a.date}): verdict {a.verdict}, {a.wall} minutes of wall time and {a.cpu}",
        f"CPU-minutes on 8 cores: {a.cpu_refs} reference runs of {a.ref_s} CPU-s against CI's",
        f"budget of 600{' (not met: signoff/pending, ci-budget)' if float(a.cpu_refs) > 600 else ''}, and {a.wall_refs} of wall time",
        f"against 124{' (not met)' if float(a.wall_refs) > 124 else ''}. Every row ran with vco_core and var_net",
        "extracted (Magic, wiring capacitance) and tail_mirror, band_bank and",
        "clk_buf from their schematics; signoff's status column says \"on the",
        "schematic\" for any netlist with a schematic block, which is left out",
        "here. Rows with one corner name it in their reason.",
        "",
    ] + table + [""] + ([
        "Per corner: the extracted core from the same run, and in brackets",
        f"the schematic of every block (`signoff sim signoff/alyon.toml BENCHES",
        f"--schematic` on commit {a.commit}, the same benches):",
    ] if a.schematic else ["Per corner, from the same run (extracted core):"]) + [
        "",
        "| figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for row, label, fmt in PER_CORNER:
        if row not in ext:
            continue
        cells = []
        for c in CORNERS:
            if c not in ext[row]:
                cells.append("")
                continue
            s = fmt.format(ext[row][c])
            if c in sch.get(row, {}):
                s += " (" + fmt.format(sch[row][c]) + ")"
            cells.append(s)
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    if mism:
        out += ["", f"Duty over the 10 fixed-seed mismatch samples at tt, extracted core:"
                f" {mism[0]:.2f} to {mism[-1]:.2f} %."]
    extra = bench_figures(a.run) + flow_figures(a.run)
    if extra:
        out += [""] + extra
    out += ["", fault_text(a.run)]
    out += ["", "Open rows and their reasons: signoff/pending, which CI prints.", "", ""]
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run")
    ap.add_argument("--schematic")
    for k in ("commit", "date", "wall", "cpu", "verdict", "ref-s", "cpu-refs", "wall-refs"):
        ap.add_argument("--" + k, required=True)
    ap.add_argument("--readme", default="README.md")
    a = ap.parse_args()
    text = Path(a.readme).read_text()
    start = text.index("## Results")
    end = text.index("\n## ", start + 3) + 1
    Path(a.readme).write_text(text[:start] + section(a) + text[end:])


if __name__ == "__main__":
    main()
