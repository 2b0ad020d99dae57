import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import pytest

from flow import route_drc

LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 6 violations.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 441 um.
"""

ENTRY = """violation type: Short
\tsrcs: net12 net15
\tbbox = ( 10.5, 20.3 ) - ( 10.6, 20.5 ) on Layer met1
"""


def metrics(value):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 7, route_drc.METRIC: value})


def test_clean_route_reads_zero():
    assert route_drc.count(LOG.format(last=0), metrics(0), "") == 0


def test_last_iteration_counts_not_the_first():
    # 7 in the first iteration and 2 in the last, and the reverse
    assert route_drc.count(LOG.format(last=2), metrics(2), ENTRY * 2) == 2
    reverse = LOG.replace("= 7.", "= {first}.").format(first=2, last=7)
    assert route_drc.count(reverse, metrics(7), ENTRY * 7) == 7


@pytest.mark.parametrize("log, metric, report", [
    # the log's count line is missing, renamed or garbled
    (LOG.format(last=0).replace("[INFO DRT-0199]", "[INFO DRT-0000]"), metrics(0), ""),
    ("", metrics(0), ""),
    (LOG.format(last="none"), metrics(0), ""),
    # the metric is missing or not a count
    (LOG.format(last=0), json.dumps({"other": 0}), ""),
    (LOG.format(last=0), json.dumps({route_drc.METRIC: "0"}), ""),
    (LOG.format(last=0), "{", ""),
    # a report whose entries are worded otherwise reads as no count, not as zero
    (LOG.format(last=0), metrics(0), ENTRY.replace("violation type", "marker")),
    # the three disagree
    (LOG.format(last=0), metrics(0), ENTRY),
    (LOG.format(last=1), metrics(0), ENTRY),
])
def test_missing_or_garbled_input_fails(log, metric, report):
    with pytest.raises(route_drc.ReportError):
        route_drc.count(log, metric, report)


def test_missing_file_fails(tmp_path):
    (tmp_path / "route.log").write_text(LOG.format(last=0))
    (tmp_path / "route.json").write_text(metrics(0))
    files = [str(tmp_path / name) for name in ("route.log", "route.json", "drc.rpt")]
    assert route_drc.main(files) == 1
    (tmp_path / "drc.rpt").write_text("")
    assert route_drc.main(files) == 0
