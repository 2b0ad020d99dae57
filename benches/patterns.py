#!/usr/bin/env python3
"""Writes the pin vectors and expected reads of the whole-macro benches into tests/cases/.

Every bench drives its pins from a d_source vector file through dac bridges and the kit's
buffers. A, D, WEN and CEN carry their inverted values from each falling edge of CLK and
their true values from 0.5 ns before the next rising edge, the setup that the ports allow.
The column-change bench holds A at the previous access's address until that setup instead, so
that the column left behind is the one accessed before.
"""
import argparse
import pathlib

PINS = ["clk", "cen", "wen", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0",
        "mode", "sleep", "wake1", "wake0", "rst_n"]
SETUP_NS = 0.5
RESET_ASSERT_NS = 0.3
RESET_RELEASE_NS = 1.0
SLEEP_RELEASE_NS = 1.5


def checker(row, column):
    return 0b1111 if (row + column) % 2 else 0b0000


def inverse(row, column):
    return checker(row, column) ^ 0b1111


def read_order(rows):
    """Columns 1, 0, 3, 2 in odd rows, so that every read inverts all four bits of Q."""
    for row in rows:
        for column in ((0, 1, 2, 3) if row % 2 == 0 else (1, 0, 3, 2)):
            yield row, column


class Stimulus:
    """Pin changes over time, one access per rising CLK edge."""

    def __init__(self, period_ns, mode, wake):
        self.period = period_ns
        self.initial = {pin: 0 for pin in PINS}
        self.initial.update(cen=1, wen=1, mode=mode, sleep=1, wake1=wake >> 1, wake0=wake & 1, rst_n=1)
        self.changes = []
        self.reads = []
        self.releases = []
        self.windows = {}
        self.words = {}
        self.stop_ns = 0.0

    def rising(self, cycle):
        return self.period * cycle

    def falling(self, cycle):
        return self.period * cycle + self.period / 2

    def set(self, time_ns, **pins):
        for pin, level in pins.items():
            self.changes.append((time_ns, len(self.changes), pin, level))

    def clock(self, first, last):
        """CLK pulses at rising edges first to last."""
        for cycle in range(first, last + 1):
            self.set(self.rising(cycle), clk=1)
            self.set(self.falling(cycle), clk=0)
        self.stop_ns = max(self.stop_ns, self.rising(last + 1))

    def access(self, cycle, write, row, column, data=0, expect=None, toggles=False, record=True,
               hold_address=False):
        """Inputs for the access at rising edge `cycle`: inverted from the falling edge before, true at
        setup; with hold_address, A keeps the address before until setup."""
        address = (row << 2) | column
        true = dict(cen=0, wen=0 if write else 1, **bits("a", address, 6), **bits("d", data, 4))
        early = {pin: 1 - level for pin, level in true.items() if not (hold_address and pin[0] == "a")}
        self.set(self.falling(cycle - 1), **early)
        self.set(self.rising(cycle) - SETUP_NS, **true)
        if not write and record:
            self.reads.append((self.rising(cycle), expect, toggles, row, column))

    def idle(self, cycle):
        self.set(self.falling(cycle - 1), cen=1, wen=1)

    def vectors(self):
        """d_source lines: time in seconds, then one level per pin in PINS order."""
        levels = dict(self.initial)
        rows = {0.0: dict(levels)}
        for time_ns, _, pin, level in sorted(self.changes):
            levels[pin] = level
            rows[time_ns] = dict(levels)
        lines = []
        for time_ns in sorted(rows):
            lines.append(f"{time_ns * 1e-9:.6e} " + " ".join(f"{rows[time_ns][pin]}s" for pin in PINS))
        return "\n".join(lines) + "\n"

    def expected_reads(self):
        lines = ["# edge_ns expected toggles row column"]
        for edge, expect, toggles, row, column in self.reads:
            lines.append(f"{edge:.3f} {expect:04b} {int(toggles)} {row} {column}")
        return "\n".join(lines) + "\n"


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def wake_from_reset(stimulus):
    """Reset pulsed low from 0.3 ns to 1 ns and SLEEP released at 1.5 ns. CLK first rises at cycle 1,
    so its first falling edge releases the macro, and with WAKE at 2 READY rises one edge later,
    ahead of cycle 3.

    RST_N starts high because the co-simulated logic sees its inputs start at 0, so a reset held
    low from time zero would reach it as no edge at all."""
    stimulus.set(RESET_ASSERT_NS, rst_n=0)
    stimulus.set(RESET_RELEASE_NS, rst_n=1)
    stimulus.set(SLEEP_RELEASE_NS, sleep=0)
    return 3


def fullrate():
    """Wake, the checkerboard written to all 64 words, then read back so that every read inverts Q."""
    stimulus = Stimulus(period_ns=10.0, mode=0, wake=2)
    cycle = wake_from_reset(stimulus)
    words = [(row, column) for row in range(16) for column in range(4)]
    for row, column in words:
        stimulus.access(cycle, True, row, column, checker(row, column))
        cycle += 1
    for row, column in read_order(range(16)):
        stimulus.access(cycle, False, row, column, expect=checker(row, column), toggles=True)
        cycle += 1
    stimulus.idle(cycle)
    stimulus.clock(1, cycle)
    return stimulus


def addressing():
    """Each row's number written to its column 0 word and distinct words across row 6, then all
    read back, so that two addresses sharing a word or two swapped data bits show as errors."""
    stimulus = Stimulus(period_ns=10.0, mode=0, wake=2)
    cycle = wake_from_reset(stimulus)
    tagged = {(row, 0): row for row in range(16)}
    tagged.update({(6, 1): 0b1001, (6, 2): 0b0011, (6, 3): 0b1100})
    for (row, column), value in tagged.items():
        stimulus.access(cycle, True, row, column, value)
        cycle += 1
    for (row, column), value in tagged.items():
        stimulus.access(cycle, False, row, column, expect=value)
        cycle += 1
    stimulus.idle(cycle)
    stimulus.clock(1, cycle)
    return stimulus


def economy():
    stimulus = Stimulus(period_ns=40.0, mode=1, wake=1)
    cycle = wake_from_reset(stimulus) - 1
    rows = range(8)
    for row in rows:
        for column in range(4):
            stimulus.access(cycle, True, row, column, inverse(row, column))
            cycle += 1
    for row, column in read_order(rows):
        stimulus.access(cycle, False, row, column, expect=inverse(row, column), toggles=True)
        cycle += 1
    stimulus.idle(cycle)
    stimulus.clock(1, cycle)
    return stimulus


def wake():
    """Three wakes at 100 MHz, each followed by a read that must invert Q: after 200 ns of sleep
    released 0.6 ns after a rising edge, the same released 0.6 ns after a falling edge, and a
    sleep entered at one falling edge and released 0.6 ns after it."""
    stimulus = Stimulus(period_ns=10.0, mode=0, wake=2)
    cycle = wake_from_reset(stimulus)
    stimulus.access(cycle, True, 0, 0, 0b0101)
    stimulus.access(cycle + 1, True, 0, 1, 0b1010)
    stimulus.access(cycle + 2, False, 0, 1, expect=0b1010, toggles=True)
    cycle += 3
    for release in ("rising", "falling", "short"):
        entry = stimulus.falling(cycle - 1)
        stimulus.set(entry - 2.0, sleep=1)
        if release == "short":
            released, first = entry + 0.6, cycle + 2
        elif release == "rising":
            asleep = cycle + 20
            released, first = stimulus.rising(asleep) + 0.6, asleep + 2
        else:
            asleep = cycle + 20
            released, first = stimulus.falling(asleep) + 0.6, asleep + 3
        stimulus.set(released, sleep=0)
        stimulus.releases.append(released)
        for held in range(cycle, first - 2):
            stimulus.idle(held)

        # the read is requested at the two edges before READY too, which must ignore it
        for requested in range(max(cycle, first - 2), first):
            stimulus.access(requested, False, 0, 0, record=False)
        stimulus.access(first, False, 0, 0, expect=0b0101, toggles=True)
        stimulus.access(first + 1, False, 0, 1, expect=0b1010, toggles=True)
        cycle = first + 2
    stimulus.idle(cycle)
    stimulus.clock(1, cycle)
    return stimulus


def standby():
    """Sleep entered at the falling edge after the last access, with CLK stopped low at once;
    then CLK runs again while the macro stays asleep."""
    stimulus = Stimulus(period_ns=10.0, mode=0, wake=2)
    cycle = wake_from_reset(stimulus)
    stimulus.access(cycle, True, 0, 0, 0b0101)
    stimulus.access(cycle + 1, True, 1, 1, 0b1010)
    stimulus.access(cycle + 2, False, 0, 0, expect=0b0101, toggles=True)
    last = cycle + 2
    stimulus.idle(last + 1)
    stimulus.set(stimulus.rising(last) + 2.0, sleep=1)
    stimulus.clock(1, last)
    restart = last + 16
    stimulus.clock(restart, restart + 8)
    stimulus.windows["window_ns"] = (stimulus.rising(restart) - 55.0, stimulus.rising(restart) - 5.0)
    stimulus.windows["clocked_window_ns"] = (stimulus.rising(restart + 4), stimulus.rising(restart + 9))
    return stimulus


def power():
    """20 cycles of writes and reads in turn, with the data alternating so that Q moves on every read."""
    stimulus = Stimulus(period_ns=10.0, mode=0, wake=2)
    first = wake_from_reset(stimulus)
    for word in range(10):
        data = 0b0101 if word % 2 == 0 else 0b1010
        row, column = divmod(word, 4)
        stimulus.access(first + 2 * word, True, row, column, data)
        stimulus.access(first + 2 * word + 1, False, row, column, expect=data, toggles=True)
    last = first + 19
    stimulus.idle(last + 1)
    stimulus.clock(1, last + 1)
    stimulus.windows["window_ns"] = (stimulus.rising(first), stimulus.rising(last + 1))
    return stimulus


# each row's order of columns: read the first, then write the other three in turn, so that every
# ordered pair of columns is one write's change of column once (a read before a write in four of
# them, a write before a write in the other eight)
COLUMN_PATHS = ((0, 1, 2, 3), (1, 3, 0, 2), (2, 0, 3, 1), (3, 2, 1, 0))
COLUMN_ROWS = (2, 5, 10, 13)


def column_change(mode):
    """Writes that follow an access to another column of the same row, whose word holds other data,
    with A held at the address before until the setup time.

    The array starts as the checkerboard. In each row the path's first word x is read, and the next
    three words are written with the inverse of x, x and the inverse of x in turn, so that every
    word left behind holds the inverse of the data written next. None of the words is written
    again, so the cells' final levels show whether a write also reached the word left behind."""
    period, wake = (10.0, 2) if mode == 0 else (40.0, 1)
    stimulus = Stimulus(period_ns=period, mode=mode, wake=wake)
    cycle = wake_from_reset(stimulus) - mode
    for row, path in zip(COLUMN_ROWS, COLUMN_PATHS):
        first, written = path[0], path[1:]
        kept = checker(row, first)
        stimulus.access(cycle, False, row, first, record=False, hold_address=True)
        stimulus.words[(row, first)] = (kept, True)
        cycle += 1
        for step, column in enumerate(written):
            data = kept ^ (0b1111 if step % 2 == 0 else 0)
            stimulus.access(cycle, True, row, column, data, hold_address=True)
            stimulus.words[(row, column)] = (data, step < len(written) - 1)
            cycle += 1
    stimulus.idle(cycle)
    stimulus.clock(1, cycle - 1)
    return stimulus


def cell_saves(stimulus, path="xram.xarray"):
    """.save lines for the storage nodes of the words that the bench scores; bit b of word column c
    lies in the array's column 4 b + c, under slice b."""
    nodes = [f"v({path}.xr{row}c{4 * bit + column}.q)" for row, column in sorted(stimulus.words) for bit in range(4)]
    return "".join(f".save {' '.join(nodes[start:start + 4])}\n" for start in range(0, len(nodes), 4))


WRITERS = {"fullrate": fullrate, "addressing": addressing, "economy": economy, "wake": wake, "standby": standby, "power": power,
           "column_change_full": lambda: column_change(0), "column_change_economy": lambda: column_change(1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, writer in WRITERS.items():
        stimulus = writer()
        header = f"* pin vectors of the {name} bench, written by benches/patterns.py, do not edit\n"
        header += f"* pins: {' '.join(PINS)}\n* stop_ns {stimulus.stop_ns:g}\n"
        (out / f"{name}.vec").write_text(header + stimulus.vectors())
        if stimulus.reads:
            (out / f"{name}.reads").write_text(
                f"# expected reads of the {name} bench, written by benches/patterns.py, do not edit\n"
                + "".join(f"# release_ns {time:.3f}\n" for time in stimulus.releases)
                + "".join(f"# {name} {start:.3f} {stop:.3f}\n" for name, (start, stop) in stimulus.windows.items())
                + stimulus.expected_reads())
        if stimulus.words:
            (out / f"{name}_saves.spice").write_text(
                f"* storage nodes that the {name} bench scores, written by benches/patterns.py, do not edit\n"
                + cell_saves(stimulus))
            (out / f"{name}.words").write_text(
                f"# words at the end of the {name} bench, written by benches/patterns.py, do not edit\n"
                "# row column expected left_behind\n"
                + "".join(f"{row} {column} {value:04b} {int(left)}\n"
                          for (row, column), (value, left) in sorted(stimulus.words.items())))


if __name__ == "__main__":
    main()
