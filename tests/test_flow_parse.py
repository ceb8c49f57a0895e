import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

MEASURE = """Warning: an unrelated line from the session
worst slack max {setup}
worst slack min {hold}
[INFO ANT-0002] Found 0 net violations.
antenna violations {antennas}
unrouted nets 0
"""

ROUTE_REPORT = """violation type: Short
\tsrcs: net:alpha net:beta
\tbbox = (1.0000, 2.0000) - (1.2000, 2.1000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:gamma
\tbbox = (3.0000, 4.0000) - (3.1000, 4.2000) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = {last}.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>test</description>
 <top-cell>top</top-cell>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 <cells><cell><name>top</name></cell></cells>
 <items>{items}</items>
</report-database>
"""

ITEM = "<item><category>'m1.2'</category><cell>top</cell><values><value>box: (0,0;1,1)</value></values></item>"


# SLACK

def test_slack_known_answer():
    text = MEASURE.format(setup="1.2500", hold="0.0300", antennas=0)
    assert flow.worst_slacks(text) == (1.25, 0.03)


def test_slack_lines_in_either_order():
    text = "worst slack min -0.0420\nworst slack max 17.5\n"
    assert flow.worst_slacks(text) == (17.5, -0.042)


@pytest.mark.parametrize("slow, fast", [(("2.0", "0.30"), ("3.0", "0.12")),
                                        (("3.0", "0.12"), ("2.0", "0.30"))])
def test_worst_over_corners_in_both_orders(slow, fast):
    reports = {"slow": MEASURE.format(setup=slow[0], hold=slow[1], antennas=0),
               "fast": MEASURE.format(setup=fast[0], hold=fast[1], antennas=0)}
    slacks, worst = flow.timing(reports)
    assert worst == 0.12
    assert slacks["hold_slow"] == float(slow[1])
    assert slacks["setup_fast"] == float(fast[0])


def test_negative_setup_is_the_worst():
    reports = {"slow": MEASURE.format(setup="-0.5", hold="0.2", antennas=0),
               "fast": MEASURE.format(setup="4.0", hold="0.1", antennas=0)}
    assert flow.timing(reports)[1] == -0.5


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max 1.0\nworst slack min 0.1ns\n",
])
def test_missing_or_garbled_slack_raises(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(text)


# COUNTS

def test_count_known_answer():
    text = MEASURE.format(setup="1", hold="1", antennas=3)
    assert flow.count("antenna violations", text) == 3
    assert flow.count("unrouted nets", text) == 0


def test_missing_count_raises():
    with pytest.raises(flow.ReportError):
        flow.count("unrouted nets", "antenna violations 0\n")


# ROUTER DRC

def test_route_violations_known_answer():
    assert flow.route_violations(ROUTE_REPORT, ROUTE_LOG.format(last=2)) == 2


def test_clean_route_report_is_empty():
    assert flow.route_violations("", ROUTE_LOG.format(last=0)) == 0


@pytest.mark.parametrize("report, log", [
    (ROUTE_REPORT, ROUTE_LOG.format(last=0)),
    (ROUTE_REPORT, "no count here\n"),
    ("garbled text\n", ROUTE_LOG.format(last=0)),
    ("\tsrcs: net:alpha\n", ROUTE_LOG.format(last=0)),
])
def test_inconsistent_or_garbled_route_report_raises(report, log):
    with pytest.raises(flow.ReportError):
        flow.route_violations(report, log)


# GDS DRC

def test_drc_known_answer():
    assert flow.drc_violations(LYRDB.format(items=ITEM * 3)) == 3
    assert flow.drc_violations(LYRDB.format(items="")) == 0


@pytest.mark.parametrize("text", [
    "",
    LYRDB.format(items=ITEM)[:200],
    "<?xml version='1.0'?><other><items/></other>",
    LYRDB.format(items="").replace("<items></items>", ""),
])
def test_truncated_or_foreign_drc_report_raises(text):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "absent.rpt")
