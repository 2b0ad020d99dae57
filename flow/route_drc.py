"""Router DRC count of the detailed router's last iteration. The router leaves its report empty when
it ends clean, so the count is taken from its log and its metrics, which must agree with each other
and with the report."""
import argparse
import json
import pathlib
import re
import sys

METRIC = "detailedroute__route__drc_errors"
LOG_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\s*$", re.MULTILINE)
REPORT_ENTRY = re.compile(r"^\s*violation type\s*:", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def from_log(text):
    """The count of the last 'Number of violations = N.' line."""
    found = LOG_LINE.findall(text)
    if not found:
        raise ReportError("the route log has no 'Number of violations' line")
    match = re.fullmatch(r"(\d+)\.?", found[-1])
    if not match:
        raise ReportError(f"the route log's last count reads '{found[-1]}'")
    return int(match.group(1))


def from_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON: {error}") from None
    value = metrics.get(METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"the route metrics hold no count {METRIC}")
    return value


def from_report(text):
    """Entries of the DRC report; a report with text but no entry is not one that can be read."""
    entries = len(REPORT_ENTRY.findall(text))
    if entries == 0 and text.strip():
        raise ReportError("the DRC report holds text but no 'violation type' entry")
    return entries


def count(log, metrics, report):
    counts = {"log": from_log(log), "metrics": from_metrics(metrics), "report": from_report(report)}
    if len(set(counts.values())) != 1:
        raise ReportError("the router's counts disagree: " + ", ".join(f"{k} {v}" for k, v in counts.items()))
    return counts["log"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="5_2_route.log")
    parser.add_argument("metrics", help="5_2_route.json")
    parser.add_argument("report", help="5_route_drc.rpt")
    args = parser.parse_args(argv)
    try:
        texts = [pathlib.Path(path).read_text(errors="replace") for path in (args.log, args.metrics, args.report)]
        print(count(*texts))
    except (OSError, ReportError) as error:
        print(f"route_drc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
