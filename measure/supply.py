"""Supply current and power of the macro, and the count of balanced storage nodes at the start."""
import argparse
import os
import re
import sys

import numpy as np

from . import waveform

STORAGE = re.compile(r"(^|\.)x(r\d+c\d+)\.(q|qb)\)?$|\.(qlat|qlat_b)\)?$")
SUPPLIES = ("vdd", "vpwb")


def supply_currents(waves, start, stop):
    """Average current delivered by each supply over [start, stop], in amperes."""
    time = waves["time"]
    currents = {}
    for name in SUPPLIES:
        current = waveform.signal(waves, f"i_{name}")
        currents[name] = -waveform.average(time, current, start, stop)
    return currents


def supply_power(waves, start, stop):
    """Average power delivered by the supplies over [start, stop], in watts."""
    time = waves["time"]
    total = 0.0
    for name in SUPPLIES:
        voltage = waveform.signal(waves, name)
        current = waveform.signal(waves, f"i_{name}")
        total += -waveform.average(time, voltage * current, start, stop)
    return total


def balanced_nodes(waves, when, expected, low=0.2, high=0.8):
    """Storage nodes between 20% and 80% of VDD at time `when`, of the `expected` number saved."""
    time = waves["time"]
    supply = waveform.value_at(time, waveform.signal(waves, "vdd"), when)
    nodes = [name for name in waves if STORAGE.search(name)]
    if len(nodes) != expected:
        raise waveform.WaveformError(f"{len(nodes)} storage nodes in the start waveform, not {expected}")
    count = 0
    for name in nodes:
        level = waveform.value_at(time, waves[name], when) / supply
        count += int(low < level < high)
    return count, len(nodes)


def load_windows(path):
    """Averaging windows from the bench's case file, as '# NAME START_NS STOP_NS' lines."""
    windows = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read {path}: {error}") from error
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0] == "#" and fields[1].endswith("window_ns"):
            try:
                windows[fields[1]] = (float(fields[2]) * 1e-9, float(fields[3]) * 1e-9)
            except ValueError as error:
                raise waveform.WaveformError(f"{path}: unreadable window line {line!r}") from error
    if "window_ns" not in windows:
        raise waveform.WaveformError(f"{path} gives no averaging window")
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["standby", "power"])
    parser.add_argument("--case", required=True, help="the bench's .reads file with its windows")
    parser.add_argument("--start-ns", type=float, default=1.0, help="when the storage nodes are counted")
    parser.add_argument("--storage-nodes", type=int, required=True,
                        help="how many storage nodes the bench saves (cells and output latches)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        windows = load_windows(args.case)
        waves = waveform.load(os.path.join(folder, "supply.txt"))
        start = waveform.load(os.path.join(folder, "start.txt"))
        count, total = balanced_nodes(start, args.start_ns * 1e-9, args.storage_nodes)
        if args.figure == "standby":
            currents = supply_currents(waves, *windows["window_ns"])
            figures = {"current_ua": sum(abs(value) for value in currents.values()) * 1e6}
            figures.update({f"{name}_current_ua": value * 1e6 for name, value in currents.items()})
            figures["well_mv"] = waveform.average(waves["time"], waveform.signal(waves, "vpw"),
                                                  *windows["window_ns"]) * 1e3
            if "clocked_window_ns" in windows:
                clocked = supply_currents(waves, *windows["clocked_window_ns"])
                figures["clocked_current_ua"] = sum(abs(value) for value in clocked.values()) * 1e6
        else:
            figures = {"power_mw": supply_power(waves, *windows["window_ns"]) * 1e3}
    except waveform.WaveformError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2
    print(f"balanced_nodes = {count}")
    print(f"storage_nodes = {total}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
