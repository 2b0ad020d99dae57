#!/usr/bin/env python3
"""Types out the 16 x 16 cell array and the storage-node initial conditions.

Usage:
    python3 netlist/array.py                       > netlist/array.spice
    python3 netlist/array.py --columns 4           > netlist/array_slice.spice
    python3 netlist/array.py --ic PATTERN --path P > tests/cases/array_ic_PATTERN.spice
    python3 netlist/array.py --saves --path P      > tests/cases/array_saves.spice

PATTERN is checker (cell at row r, column c holds (r + c) mod 2), inverse, zeros or margins
(inverse, but for row 14, column 3, which holds 1).
P is the instance path of the array in the bench, e.g. xram.xarray.
"""
import argparse
import sys

ROWS = 16
COLUMNS = 16

# wire and well estimates, from a 2.4 um x 3.6 um cell
BITLINE_WIRE_FF = 6.0      # 16 cells x 3.6 um of metal 1 at about 0.1 ff/um
WORDLINE_WIRE_FF = 4.0     # 16 cells x 2.4 um of poly and metal at about 0.1 ff/um
WELL_JUNCTION_UM2 = 1330   # p-well over deep n-well, 38.4 um x 57.6 um less the n-well strips
WELL_PERIMETER_UM = 192
DNW_AREA_UM2 = 2600        # deep n-well under the array, with its 2 um surround
DNW_PERIMETER_UM = 204


def cell_value(pattern, row, column):
    parity = (row + column) % 2
    if pattern == "checker":
        return parity
    if pattern == "inverse":
        return 1 - parity
    if pattern == "zeros":
        return 0
    if pattern == "margins":
        # the margins bench reads a 0 from row 15, column 3, whose neighbours in columns 0 to 2
        # hold 0, 1, 0, and a 1 from row 14, column 3, whose neighbours hold 1, 0, 1: on the drawn
        # slice the unselected bitlines couple into the data lines, and these neighbours take the
        # most from each read (note on the margins bench's data pattern)
        return 1 if (row, column) == (14, 3) else 1 - parity
    raise ValueError(f"unknown background {pattern!r}")


def array_netlist(columns=COLUMNS):
    """The whole array, or with fewer columns the part of it under one bit slice.

    The part carries the wordline wire and well of its own columns only; the bench that uses it
    loads the wordlines and the well as the rest of the array does."""
    share = columns / COLUMNS
    name = "array" if columns == COLUMNS else "array_slice"
    bitlines = " ".join(f"bl{c} blb{c}" for c in range(columns))
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    option = "" if columns == COLUMNS else f" --columns {columns}"
    lines = [
        f"* {ROWS} x {columns} cell array with bitline, wordline and well loads",
        f"* typed out by netlist/array.py{option}, do not edit",
        ".include bitcell.spice",
        ".include well_junction.spice",
        f".subckt {name} {bitlines} {wordlines} vpw vdd vss vsup=1.8",
    ]
    for row in range(ROWS):
        for column in range(columns):
            lines.append(f"xr{row}c{column} bl{column} blb{column} wl{row} vpw vdd vss bitcell")
    lines.append("")
    lines.append(f"* bitline wire, {BITLINE_WIRE_FF:g} ff each")
    for column in range(columns):
        lines.append(f"cbl{column} bl{column} vss {BITLINE_WIRE_FF:g}f")
        lines.append(f"cblb{column} blb{column} vss {BITLINE_WIRE_FF:g}f")
    wire = WORDLINE_WIRE_FF * share
    lines.append(f"* wordline wire, {wire:g} ff each")
    for row in range(ROWS):
        lines.append(f"cwl{row} wl{row} vss {wire:g}f")
    lines.append("")
    lines.append("* p-well to deep n-well as its capacitance at bias, and deep n-well to substrate; the cell nmos")
    lines.append("* junctions are in their ad and as")
    lines.append(f"xdwell vpw vdd well_junction area={WELL_JUNCTION_UM2 * share:g} perim={WELL_PERIMETER_UM * share:g} vsup={{vsup}}")
    lines.append(f"xddnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area={DNW_AREA_UM2 * share:g} perim={DNW_PERIMETER_UM * share:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def initial_conditions(pattern, path, columns=COLUMNS):
    option = "" if columns == COLUMNS else f" --columns {columns}"
    lines = [
        f"* storage nodes of the array from the {pattern} background",
        f"* typed out by netlist/array.py --ic {pattern} --path {path}{option}, do not edit",
    ]
    # one node a cell: the other follows through its inverter, and each .ic costs the initial
    # solution a pass over every node of the circuit at every iteration
    for row in range(ROWS):
        for column in range(columns):
            level = "{vsup}" if cell_value(pattern, row, column) else "0"
            lines.append(f".ic v({path}.xr{row}c{column}.q)={level}")
    return "\n".join(lines) + "\n"


def saves(path, columns=COLUMNS):
    option = "" if columns == COLUMNS else f" --columns {columns}"
    lines = [
        "* storage nodes of the array kept by the simulator",
        f"* typed out by netlist/array.py --saves --path {path}{option}, do not edit",
    ]
    for row in range(ROWS):
        cells = " ".join(f"v({path}.xr{row}c{column}.q) v({path}.xr{row}c{column}.qb)" for column in range(columns))
        lines.append(f".save {cells}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--ic", choices=["checker", "inverse", "zeros", "margins"])
    parser.add_argument("--saves", action="store_true")
    parser.add_argument("--path", default="xram.xarray")
    parser.add_argument("--columns", type=int, default=COLUMNS)
    args = parser.parse_args(argv)
    if args.ic:
        sys.stdout.write(initial_conditions(args.ic, args.path, args.columns))
    elif args.saves:
        sys.stdout.write(saves(args.path, args.columns))
    else:
        sys.stdout.write(array_netlist(args.columns))


if __name__ == "__main__":
    main()
