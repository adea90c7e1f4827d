import json

import pytest

from prasubharmonic.flow_reports import (
    ReportError,
    drc_count,
    last_count,
    lyrdb_count,
    metric,
    section,
    single_count,
    worst_slacks,
)

# first router iteration on this design, stopped there
ROUTE_DRC = """violation type: Short
\tsrcs: net:_01_ net:trial\\[5\\]
\tbbox = (35.1200, 20.5000) - (35.2600, 20.6400) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_01_ net:trial\\[4\\]
\tbbox = (34.9850, 20.1600) - (35.1200, 20.3000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_01_ net:trial\\[4\\]
\tbbox = (34.9850, 20.1600) - (35.0450, 20.3000) on Layer met1
"""

SLACKS = """Startpoint: cmp (input port clocked by clk)
                                       23.0133   slack (MET)
worst slack max 9.4660
worst slack min 0.6366
"""


def test_drc_entries_counted():
    assert drc_count(ROUTE_DRC) == 3
    assert drc_count("") == 0


def test_drc_garbled_fails():
    with pytest.raises(ReportError):
        drc_count("Segmentation fault\n")
    with pytest.raises(ReportError):
        drc_count(ROUTE_DRC + "[ERROR DRT-0001] out of memory\n")


def test_slacks_read_each_way():
    assert worst_slacks(SLACKS) == (9.466, 0.6366)
    swapped = "worst slack min -0.0200\nworst slack max 12.5000\n"
    assert worst_slacks(swapped) == (12.5, -0.02)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst slack max 9.4660\n",
        "worst slack max INF\nworst slack min INF\n",
        "worst slack max 1e+30\nworst slack min 0.1\n",
        "worst slack max 9.4660\nworst slack max 9.1\nworst slack min 0.6\n",
        "worst slack max nine\nworst slack min 0.6\n",
    ],
)
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(ReportError):
        worst_slacks(text)


def test_last_count_takes_the_final_pass():
    log = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert last_count(log, r"Number of violations = (\d+)\.") == 0
    with pytest.raises(ReportError):
        last_count("routing aborted\n", r"Number of violations = (\d+)\.")


def test_metric_counts():
    text = json.dumps({"detailedroute__route__drc_errors": 2, "fraction": 0.5, "negative": -1})
    assert metric(text, "detailedroute__route__drc_errors") == 2
    for key in ("fraction", "negative", "absent"):
        with pytest.raises(ReportError):
            metric(text, key)
    with pytest.raises(ReportError):
        metric("{truncated", "detailedroute__route__drc_errors")


def test_section_bounds():
    text = "== check_setup\nWarning: There is 1 input port missing set_input_delay.\n== end check_setup\n"
    assert "missing" in section(text, "check_setup")
    assert section("== electrical\n== end electrical\n", "electrical") == ""
    with pytest.raises(ReportError):
        section("== check_setup\n", "check_setup")


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>npc.2</name></category></categories>
 <items>
  <item><category>'npc.2'</category><values><value>edge-pair: (0,0;0,1)/(1,0;1,1)</value></values></item>
  <item><category>'npc.2'</category><values><value>edge-pair: (5,0;5,1)/(6,0;6,1)</value></values></item>
 </items>
</report-database>
"""


def test_layout_drc_markers_counted():
    assert lyrdb_count(LYRDB) == 2
    assert lyrdb_count("<report-database><items>\n</items></report-database>") == 0


def test_layout_drc_garbled_fails():
    with pytest.raises(ReportError):
        lyrdb_count(LYRDB[: len(LYRDB) // 2])
    with pytest.raises(ReportError):
        lyrdb_count("<report-database><categories/></report-database>")


def test_single_count():
    assert single_count("3\n") == 3
    for text in ("", "3 4\n", "-1\n", "grep: no such file\n"):
        with pytest.raises(ReportError):
            single_count(text)
