"""Tests of the flow bench's reading of report_check_types (flow/check_types.py).

Logs in the form flow/flow.sh writes them, with OpenROAD's tables as this
machine's OpenROAD prints them. Run from the project root:
python3 -m pytest tests/test_flow.py
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import check_types as ct  # noqa: E402

SLEW = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
{pin}                                   1.50    {v}    {s} ({st})
"""
FANOUT = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
{pin}                                  10     {v}      {s} ({st})
"""
CAP = """max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
{pin}                                   0.02    {v}    {s} ({st})
"""


def log(worst, violators, counts):
    return "\n".join(["sta: check_setup", "sta: check_setup done", "sta: check_types", worst,
                      "sta: check_types done", "sta: violators", violators, "sta: violators done",
                      "sta: counts slew %d cap %d fanout %d" % counts, "sta: setup 4.0 hold 0.5", ""])


MET = (SLEW.format(pin="_104_/B_N", v="0.80", s="0.70", st="MET")
       + "\n" + FANOUT.format(pin="_103_/Y", v=10, s=0, st="MET")
       + "\n" + CAP.format(pin="_090_/Y", v="0.01", s="0.01", st="MET"))


def test_clean_report():
    assert ct.counts(log(MET, "", (0, 0, 0))) == (0, 0, 0)


def test_violators_counted_in_each_section():
    worst = (SLEW.format(pin="a/Y", v="1.80", s="-0.30", st="VIOLATED")
             + "\n" + FANOUT.format(pin="b/X", v=26, s=-16, st="VIOLATED")
             + "\n" + CAP.format(pin="_090_/Y", v="0.01", s="0.01", st="MET"))
    fan = FANOUT.format(pin="b/X", v=26, s=-16, st="VIOLATED").rstrip("\n")
    fan += "\nc/X                                      10     15     -5 (VIOLATED)\n"
    violators = SLEW.format(pin="a/Y", v="1.80", s="-0.30", st="VIOLATED") + "\n" + fan
    assert ct.counts(log(worst, violators, (1, 0, 2))) == (1, 0, 2)


def test_missing_section_fails():
    # no fanout limit: the section is absent and the count would read zero
    worst = (SLEW.format(pin="_104_/B_N", v="0.80", s="0.70", st="MET")
             + "\n" + CAP.format(pin="_090_/Y", v="0.01", s="0.01", st="MET"))
    with pytest.raises(ValueError, match="max fanout: no worst pin"):
        ct.counts(log(worst, "", (0, 0, 0)))


def test_missing_block_fails():
    text = log(MET, "", (0, 0, 0)).replace("sta: violators done\n", "")
    with pytest.raises(ValueError, match="no violators block"):
        ct.counts(text)


def test_unread_line_fails():
    worst = MET.replace("_090_/Y                                   0.02    0.01    0.01 (MET)",
                        "_090_/Y   0.02    0.01    0.01 MET")
    assert worst != MET
    with pytest.raises(ValueError, match="unread line"):
        ct.counts(log(worst, "", (0, 0, 0)))


def test_counts_that_disagree_fail():
    violators = FANOUT.format(pin="b/X", v=26, s=-16, st="VIOLATED")
    worst = MET.replace("_103_/Y                                  10     10      0 (MET)",
                        "b/X                                  10     26      -16 (VIOLATED)")
    assert worst != MET
    with pytest.raises(ValueError, match="1 violators listed, sta counts 2"):
        ct.counts(log(worst, violators, (0, 0, 2)))


def test_worst_met_with_violators_listed_fails():
    violators = CAP.format(pin="x/Y", v="0.03", s="-0.01", st="VIOLATED")
    with pytest.raises(ValueError, match="worst pin MET with 1 violators"):
        ct.counts(log(MET, violators, (0, 1, 0)))


def test_command_fails_on_a_missing_log(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "check_types.py"), str(tmp_path / "none.log")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == "" and "none.log" in r.stderr
