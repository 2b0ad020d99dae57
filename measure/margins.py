"""Checks the ngspice log of the margins bench for its figures and for initial conditions that went nowhere.

ngspice only warns when an .ic or .nodeset names a node that does not exist, and the run goes on
from a balanced latch or a floating hold, so the bench fails on that warning instead.
"""
import argparse
import math
import os
import re
import sys

IGNORED = re.compile(r"^\s*warning\s*:\s*(ic|nodeset) on non-existent node - (\S+), ignored", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^disturb_pct\s*=", re.MULTILINE)
DIFFERENTIAL = re.compile(r"^sae_diff_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
MARGIN = re.compile(r"^read_margin_mv\s*=", re.MULTILINE)
NO_SEARCH = re.compile(r"^offset search left out$", re.MULTILINE)


class LogError(ValueError):
    pass


def ignored_nodes(text):
    """Nodes whose .ic or .nodeset ngspice ignored, in the order of the log."""
    return [match.group(2) for match in IGNORED.finditer(text)]


def check(text):
    if not FIGURE.search(text):
        raise LogError("the log holds no disturb_pct figure, so the run did not finish")
    differential = DIFFERENTIAL.search(text)
    if not differential:
        raise LogError("the log holds no sae_diff_mv figure")
    try:
        value = float(differential.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise LogError(f"sae_diff_mv = {differential.group(1)} is not a number")
    if not MARGIN.search(text) and not NO_SEARCH.search(text):
        raise LogError("the log holds no read_margin_mv figure, and the offset search was not left out")
    nodes = ignored_nodes(text)
    if nodes:
        raise LogError(f"initial conditions on missing nodes: {', '.join(nodes)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default=None, help="default: $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as handle:
            check(handle.read())
    except OSError as error:
        print(f"margins: cannot read {path}: {error}", file=sys.stderr)
        return 2
    except LogError as error:
        print(f"margins: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
