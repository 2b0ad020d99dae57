#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run's spec/values.csv.

Usage: python3 doc/plots.py VALUES_CSV --run LABEL [--limits TOML] [--out DIR]

LABEL names the run in every title, and what it simulated, for example
"commit d30eede, extracted slice".
"""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(?P<group>\S.*?) sample (?P<sample>\d+)$")
MODES = {"mode=0": "full rate", "mode=1": "economy"}

# the project's own rows of the same figures at the corners where the nominal runs put their worst
EXTRA_ROWS = {"write_level": ["write_level_tt_economy"], "halfselect_disturb": ["disturb_ff_hot"]}


class ValuesError(ValueError):
    pass


def read_values(path):
    """Every line of values.csv as a dict with the value as a float."""
    with open(path, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: the header is not {','.join(HEADER)}")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ValuesError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        record = dict(zip(HEADER, line))
        try:
            record["value"] = float(record["value"])
        except ValueError as error:
            raise ValuesError(f"{path}:{number}: value {record['value']!r} is not a number") from error
        if not math.isfinite(record["value"]) or not record["row"] or not record["where"]:
            raise ValuesError(f"{path}:{number}: unreadable line {','.join(line)}")
        records.append(record)
    if not records:
        raise ValuesError(f"{path} holds no values")
    return records


def of_row(records, row):
    found = [record for record in records if record["row"] == row]
    if not found:
        raise ValuesError(f"no values of row {row}")
    return found


def by_corner(records, row):
    """One value per corner, in the run's order of corners."""
    values = {}
    for record in of_row(records, row):
        if record["where"] in values:
            raise ValuesError(f"row {row} has two values at {record['where']}")
        values[record["where"]] = record["value"]
    return values


def by_seed(records, row):
    """The values of each corner and mode, in the order of their samples."""
    groups = {}
    for record in of_row(records, row):
        match = SAMPLE.match(record["where"])
        if not match:
            raise ValuesError(f"row {row} has no sample in {record['where']!r}")
        samples = groups.setdefault(label(match["group"]), {})
        sample = int(match["sample"])
        if sample in samples:
            raise ValuesError(f"row {row} has sample {sample} twice at {match['group']}")
        samples[sample] = record["value"]
    return {group: [samples[key] for key in sorted(samples)] for group, samples in groups.items()}


def label(group):
    """'fs_hot mode=1 offset_search=0' reads 'fs_hot economy'."""
    words = group.split()
    return " ".join([words[0]] + [MODES[word] for word in words[1:] if word in MODES])


def limit(limits, row, bound):
    for spec in limits["spec"]:
        if spec["name"] == row:
            return spec[bound]
    raise ValuesError(f"the limits hold no row {row}")


def figure():
    plot, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, color="0.85")
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, metadata={"Software": None})
    plt.close(plot)


def access_plot(records, limits, run, path):
    plot, axes = figure()
    for row, name, marker in (("fullrate_access", "full rate", "o"), ("economy_access", "economy", "s")):
        values = by_corner(records, row)
        line, = axes.plot(list(values), list(values.values()), marker=marker, label=name)
        bound = limit(limits, row, "max")
        axes.axhline(bound, color=line.get_color(), linestyle="--", linewidth=1)
        axes.annotate(f"{name} limit {bound:g} ns", (0, bound), xytext=(2, 3), textcoords="offset points",
                      fontsize=8, color=line.get_color())
    axes.set_ylim(0, 15)
    axes.set_xlabel("corner")
    axes.set_ylabel("access time (ns)")
    axes.set_title(f"Access time ({run})",
                   fontsize=10)
    axes.legend(loc="upper right", ncols=2, fontsize=8)
    save(plot, path)


def seed_panel(axes, records, limits, row, bound_key, unit_label):
    groups = by_seed(records, row)
    for extra in EXTRA_ROWS[row]:
        if any(record["row"] == extra for record in records):
            groups.update(by_seed(records, extra))
    for position, (group, values) in enumerate(groups.items()):
        spread = [position + 0.3 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
        axes.plot(spread, values, linestyle="none", marker=".", markersize=4, color="C0")
    bound = limit(limits, row, bound_key)
    axes.axhline(bound, color="C3", linestyle="--", linewidth=1, label=f"limit {bound:g}%")
    axes.set_xticks(range(len(groups)), list(groups), rotation=30, ha="right", fontsize=7)
    axes.set_ylabel(unit_label)
    axes.legend(fontsize=7)
    return [row] + EXTRA_ROWS[row]


def margins_plot(records, limits, run, path):
    plot, (write, disturb) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for axes in (write, disturb):
        axes.grid(True, color="0.85")
    rows = seed_panel(write, records, limits, "write_level", "min", "write level (% of VDD)")
    rows += seed_panel(disturb, records, limits, "halfselect_disturb", "max", "half-select disturb (% of VDD)")
    write.set_ylim(top=100)
    disturb.set_ylim(bottom=0)
    plot.suptitle(f"Write level and disturb of every seed ({run})", fontsize=10)
    save(plot, path)


def seed_points(axes, groups):
    for position, (group, values) in enumerate(groups.items()):
        spread = [position + 0.3 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
        axes.plot(spread, values, linestyle="none", marker=".", markersize=4, color="C0")
    axes.set_xticks(range(len(groups)), list(groups), rotation=30, ha="right", fontsize=7)


def read_margin_plot(records, limits, run, path):
    plot, (margin, offset) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for axes in (margin, offset):
        axes.grid(True, color="0.85")
    seed_points(margin, by_seed(records, "read_margin_seeds"))
    bound = limit(limits, "read_margin", "min")
    margin.axhline(bound, color="C3", linestyle="--", linewidth=1, label=f"row {bound:g} mV (mean - 3 sigma)")
    margin.set_ylim(bottom=0)
    margin.set_ylabel("read margin (mV)")
    margin.legend(fontsize=7, loc="lower right")
    seed_points(offset, by_seed(records, "offset_seeds"))
    offset.axhline(0, color="0.4", linewidth=1)
    offset.set_ylabel("amplifier offset (mV)")
    plot.suptitle(f"Read margin and offset of each seed ({run})", fontsize=9)
    save(plot, path)


def wake_plot(records, limits, run, path):
    plot, axes = figure()
    values = by_corner(records, "wake_time")
    axes.plot(list(values), list(values.values()), marker="o")
    bound = limit(limits, "wake_time", "max")
    axes.axhline(bound, color="C3", linestyle="--", linewidth=1, label=f"limit {bound:g} ns")
    axes.set_ylim(bottom=0, top=bound * 1.15)
    axes.set_xlabel("corner")
    axes.set_ylabel("wake time (ns)")
    axes.set_title(f"Wake time at full rate ({run})", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    save(plot, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the run's name for the titles, such as its commit")
    parser.add_argument("--limits", default=ROOT / "signoff" / "akimbo_ram.limits.toml")
    parser.add_argument("--out", default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    records = read_values(arguments.values)
    with open(arguments.limits, "rb") as handle:
        limits = tomllib.load(handle)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    access_plot(records, limits, arguments.run, out / "access_time.png")
    margins_plot(records, limits, arguments.run, out / "margins_seeds.png")
    wake_plot(records, limits, arguments.run, out / "wake_time.png")
    read_margin_plot(records, limits, arguments.run, out / "read_margin_seeds.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValuesError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
