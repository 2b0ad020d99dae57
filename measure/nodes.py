"""Fails a run whose log shows that a node named by the bench is not in the circuit.

ngspice only warns when an .ic or .nodeset names a node that does not exist, and goes on with the
node left free, so a renamed node would lose its initial condition without a word."""
import argparse
import os
import re
import sys

MISSING = (
    re.compile(r"\b(?:IC|Nodeset) on non-existent node - ([^\s,]+)"),
    re.compile(r"\bno such vector(?: as)? (\S+?)\.?$"),
)


def missing_nodes(text):
    """Names of the nodes and vectors that the log reports missing, in order of appearance."""
    names = []
    for line in text.splitlines():
        for pattern in MISSING:
            match = pattern.search(line)
            if match:
                names.append(match.group(1))
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="the simulator's log (default: run.log in the run's folder)")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 2
    if "Circuit:" not in text:
        print(f"nodes: {path} holds no circuit, so the simulator did not read the deck", file=sys.stderr)
        return 2
    names = missing_nodes(text)
    for name in names:
        print(f"nodes: {path} names {name}, which the circuit does not have", file=sys.stderr)
    return 1 if names else 0


if __name__ == "__main__":
    sys.exit(main())
