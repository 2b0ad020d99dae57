"""Words left behind by writes that change column, read from the array's storage nodes at the end of
the run, and the timing of the column selects against the write enable."""
import argparse
import os
import sys

import numpy as np

from . import waveform
from .readback import BITS, word_bits


def load_words(path):
    """Words that the bench scores: (row, column, expected bits 0 to 3, left behind)."""
    words = []
    for number, line in waveform.data_lines(path):
        fields = line.split()
        try:
            row, column, bits, left = int(fields[0]), int(fields[1]), word_bits(fields[2]), int(fields[3])
            if len(fields) != 4 or left not in (0, 1):
                raise ValueError(line)
        except (IndexError, ValueError) as error:
            raise waveform.WaveformError(f"{path}:{number}: unreadable word line {line!r}") from error
        words.append((row, column, bits, bool(left)))
    if not any(left for *_, left in words):
        raise waveform.WaveformError(f"{path} lists no word left behind")
    return words


def left_behind(waves, words, path="xram.xarray"):
    """Bits wrong in the words left behind at the run's end, and the least level of those bits in the
    expected direction, as a share of the supply (under 50% is a wrong bit)."""
    supply = float(waveform.signal(waves, "vdd")[-1])
    errors, least = 0, 100.0
    for row, column, expected, left in words:
        if not left:
            continue
        for bit in range(BITS):
            level = float(waveform.signal(waves, f"{path}.xr{row}c{4 * bit + column}.q")[-1]) / supply
            share = 100 * (level if expected[bit] else 1 - level)
            errors += int(share < 50)
            least = min(least, share)
    return errors, least


def select_timing(waves, period):
    """The longest span with two or more column selects above half supply, and the least lead of a
    deselect on WDEN: over the writes that see a column select fall within a quarter period of
    their CLK edge, the time from that fall to WDEN's rise, both at half supply (negative where
    WDEN rose first). In seconds."""
    time = waves["time"]
    half = float(np.median(waveform.signal(waves, "vdd"))) / 2
    selects = [waveform.signal(waves, f"cs{column}") for column in range(4)]
    wden = waveform.signal(waves, "wden")
    high = sum((select > half).astype(int) for select in selects) >= 2
    edges = np.diff(np.concatenate(([0], high.astype(int), [0])))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    overlap = max((time[stop] - time[start] for start, stop in zip(starts, stops)), default=0.0)
    leads = []
    for edge in waveform.crossings(time, waveform.signal(waves, "clk"), half, direction=+1):
        written = waveform.crossings(time, wden, half, edge, edge + period / 2, direction=+1)
        if written.size == 0:
            continue
        for select in selects:
            for fall in waveform.crossings(time, select, half, edge - period / 4, edge + period / 4, direction=-1):
                leads.append(written[0] - fall)
    if not leads:
        raise waveform.WaveformError("no write in the run changes column")
    return overlap, min(leads)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--words", required=True)
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--waves", default=None, help="default: $SIGNOFF_DIR/columns.txt")
    args = parser.parse_args(argv)
    path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "columns.txt")
    try:
        waves = waveform.load(path)
        errors, least = left_behind(waves, load_words(args.words))
        overlap, lead = select_timing(waves, args.period_ns * 1e-9)
    except waveform.WaveformError as error:
        print(f"columns: {error}", file=sys.stderr)
        return 2
    print(f"errors = {errors}")
    print(f"least_level_pct = {least:.1f}")
    print(f"select_overlap_ns = {overlap * 1e9:.4f}")
    print(f"deselect_lead_ns = {lead * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
