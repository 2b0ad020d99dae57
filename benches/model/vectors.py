#!/usr/bin/env python3
"""Writes the pin vectors, expected reads and forced time points of the model bench's whole-macro reads
into tests/cases/.

Each mode wakes from reset and reads three words of the checker background that the array's .ic
lines hold, so that every read inverts all four bits of Q."""
import argparse
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent


def load_patterns():
    spec = importlib.util.spec_from_file_location("patterns", ROOT / "benches" / "patterns.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


patterns = load_patterns()

# words (row, column) whose checker values alternate 0000, 1111, 0000 from Q's start at 1111
WORDS = [(0, 0), (0, 1), (1, 1)]


def reads(period_ns, mode, wake, first):
    stimulus = patterns.Stimulus(period_ns=period_ns, mode=mode, wake=wake)
    patterns.wake_from_reset(stimulus)
    cycle = first
    for row, column in WORDS:
        stimulus.access(cycle, False, row, column, expect=patterns.checker(row, column), toggles=True)
        cycle += 1
    stimulus.idle(cycle)
    stimulus.clock(1, cycle - 1)
    return stimulus


def full():
    """With WAKE at 2 the first access is at the third rising edge."""
    return reads(10.0, 0, 2, 3)


def economy():
    """With WAKE at 1 READY rises one falling edge earlier, so the first access is at the second."""
    return reads(40.0, 1, 1, 2)


WRITERS = {"model_full": full, "model_economy": economy}

# forced time points from 0.5 ns before each read's CLK edge until its Q has settled
WINDOWS_NS = {"model_full": (0.5, 3.0), "model_economy": (0.5, 7.0)}
SPACING_NS = 0.1


def time_points(name, stimulus):
    """A PWL source with a corner every SPACING_NS inside each read's window. Each corner is a
    breakpoint of ngspice, so no step inside the window exceeds the spacing."""
    before, after = WINDOWS_NS[name]
    corners = []
    level = 0
    for edge, *_ in stimulus.reads:
        count = int(round((before + after) / SPACING_NS))
        for index in range(count + 1):
            corners.append(f"{edge - before + index * SPACING_NS:.3f}n {level}m")
            level = 1 - level
    lines = [f"* time points of the {name} read, written by benches/model/vectors.py, do not edit",
             "vsteps steps 0 pwl("]
    lines += [f"+ {' '.join(corners[start:start + 8])}" for start in range(0, len(corners), 8)]
    lines += ["+ )", "rsteps steps 0 1meg", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, writer in WRITERS.items():
        stimulus = writer()
        header = f"* pin vectors of the {name} read, written by benches/model/vectors.py, do not edit\n"
        header += f"* pins: {' '.join(patterns.PINS)}\n* stop_ns {stimulus.stop_ns:g}\n"
        (out / f"{name}.vec").write_text(header + stimulus.vectors())
        (out / f"{name}.reads").write_text(
            f"# expected reads of the {name} read, written by benches/model/vectors.py, do not edit\n"
            + stimulus.expected_reads())
        (out / f"{name}_steps.spice").write_text(time_points(name, stimulus))


if __name__ == "__main__":
    main()
