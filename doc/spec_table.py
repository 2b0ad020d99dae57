#!/usr/bin/env python3
"""Writes signoff's spec/table.md of a run as a reStructuredText list-table, for the run records.

Usage: python3 doc/spec_table.py build/signoff/akimbo_ram/spec/table.md
"""
import sys


def rows(text):
    table = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("|") or set(line) <= set("|-: "):
            continue
        table.append([cell.strip() for cell in line.strip("|").split("|")])
    if len(table) < 2:
        raise ValueError("no table with a header and a row")
    width = len(table[0])
    if any(len(row) != width for row in table):
        raise ValueError("rows of unequal width")
    return table


def list_table(table):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1], encoding="utf-8") as handle:
        sys.stdout.write(list_table(rows(handle.read())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
