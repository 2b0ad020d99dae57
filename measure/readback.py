"""Read-back errors and access time of a write-then-read bench."""
import argparse
import os
import sys

import numpy as np

from . import waveform

BITS = 4


def word_bits(word):
    """Bits 0 to 3 of a word written as four binary digits, bit 3 first."""
    if len(word) != BITS or set(word) - {"0", "1"}:
        raise ValueError(word)
    return [int(word[BITS - 1 - bit]) for bit in range(BITS)]


def load_reads(path):
    """Expected reads: rising-edge time in ns, expected word as four binary digits (bit 3 first), toggle flag."""
    reads = []
    for number, line in waveform.data_lines(path):
        fields = line.split()
        try:
            edge_ns, bits, toggles = float(fields[0]), word_bits(fields[1]), int(fields[2])
            if toggles not in (0, 1):
                raise ValueError(line)
        except (IndexError, ValueError) as error:
            raise waveform.WaveformError(f"{path}:{number}: unreadable read line {line!r}") from error
        reads.append((edge_ns * 1e-9, bits, bool(toggles)))
    if not reads:
        raise waveform.WaveformError(f"{path} lists no reads")
    return reads


def score(waves, reads, period):
    """Returns (bit errors, slowest access in seconds or None, per-read access list).

    A bit is wrong if Q holds the wrong level at the end of its cycle, or if a read that must
    invert Q shows no crossing of that bit in its cycle.
    """
    time = waves["time"]
    clk = waveform.signal(waves, "clk")
    supply = float(np.median(waveform.signal(waves, "vdd")))
    half = supply / 2
    errors = 0
    accesses = []
    for edge, expected, toggles in reads:
        clk_edges = waveform.crossings(time, clk, half, edge - period / 4, edge + period / 4, direction=+1)
        if clk_edges.size != 1:
            raise waveform.WaveformError(f"no single rising CLK edge near {edge * 1e9:.3f} ns")
        start = clk_edges[0]
        stop = edge + period * 0.95
        slowest = None
        for bit in range(BITS):
            q = waveform.signal(waves, f"q{bit}")
            level = int(waveform.value_at(time, q, stop) > half)
            edges = waveform.crossings(time, q, half, start, stop)
            wrong = level != expected[bit] or (toggles and edges.size == 0)
            errors += int(wrong)
            if toggles and edges.size:
                delay = edges[-1] - start
                slowest = delay if slowest is None else max(slowest, delay)
        if toggles and slowest is not None:
            accesses.append(slowest)
    return errors, (max(accesses) if accesses else None), accesses


def sense_delay(waves, reads, period):
    """Slowest CLK to SAE delay over the reads, both at half supply, in seconds."""
    time = waves["time"]
    clk = waveform.signal(waves, "clk")
    sae = waveform.signal(waves, "sae")
    half = float(np.median(waveform.signal(waves, "vdd"))) / 2
    delays = []
    for edge, _, _ in reads:
        start = waveform.crossings(time, clk, half, edge - period / 4, edge + period / 4, direction=+1)
        fired = waveform.crossings(time, sae, half, edge, edge + period / 2, direction=+1)
        if start.size != 1 or fired.size != 1:
            raise waveform.WaveformError(f"no single SAE pulse after the CLK edge at {edge * 1e9:.3f} ns")
        delays.append(fired[0] - start[0])
    return max(delays)


def sense_differential(waves, reads, period):
    """Data-line differential at SAE's rise, at half supply, in the reading direction.

    Returns one list a read of the four bits' differentials in volts. A 1 is read with DLB
    falling, so its differential is DL - DLB, and a 0 the reverse. The bench must have written
    dl0, dlb0 to dl3, dlb3.
    """
    time = waves["time"]
    sae = waveform.signal(waves, "sae")
    half = float(np.median(waveform.signal(waves, "vdd"))) / 2
    lines = [(waveform.signal(waves, f"dl{bit}"), waveform.signal(waves, f"dlb{bit}")) for bit in range(BITS)]
    table = []
    for edge, expected, _ in reads:
        fired = waveform.crossings(time, sae, half, edge, edge + period / 2, direction=+1)
        if fired.size != 1:
            raise waveform.WaveformError(f"no single SAE pulse after the CLK edge at {edge * 1e9:.3f} ns")
        row = []
        for bit, (dl, dlb) in enumerate(lines):
            difference = waveform.value_at(time, dl, fired[0]) - waveform.value_at(time, dlb, fired[0])
            row.append(difference if expected[bit] else -difference)
        table.append(row)
    return table


def well_dip(waves, start):
    """Largest drop of the well below the bias pin VPWB from start on, in volts."""
    time = waves["time"]
    well = waveform.signal(waves, "vpw")
    bias = waveform.signal(waves, "vpwb")
    after = time >= start
    if not np.any(after):
        raise waveform.WaveformError("no well samples after the first access")
    return float(np.max(bias[after] - well[after]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reads", required=True)
    parser.add_argument("--waves", default=None, help="default: $SIGNOFF_DIR/readback.txt")
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--differential", action="store_true",
                        help="also print each read's data-line differential at SAE and the least of them")
    args = parser.parse_args(argv)
    path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "readback.txt")
    try:
        waves = waveform.load(path)
        reads = load_reads(args.reads)
        errors, access, _ = score(waves, reads, args.period_ns * 1e-9)
        dip = well_dip(waves, reads[0][0])
        sense = sense_delay(waves, reads, args.period_ns * 1e-9)
        table = sense_differential(waves, reads, args.period_ns * 1e-9) if args.differential else None
    except waveform.WaveformError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2
    print(f"errors = {errors}")
    print(f"vpw_dip_mv = {dip * 1e3:.2f}")
    print(f"clk_to_sae_ns = {sense * 1e9:.4f}")
    if table is not None:
        for (edge, _, _), row in zip(reads, table):
            bits = " ".join(f"{value * 1e3:7.1f}" for value in row)
            print(f"read at {edge * 1e9:9.3f} ns, differential at SAE of bits 0 to 3 (mV): {bits}")
        print(f"sae_diff_mv = {min(min(row) for row in table) * 1e3:.1f}")
        print(f"sae_diff_max_mv = {max(max(row) for row in table) * 1e3:.1f}")
    if not any(toggles for _, _, toggles in reads):
        return 0
    if access is None:
        print("readback: no read inverted Q, so no access time can be measured", file=sys.stderr)
        return 1
    print(f"access_ns = {access * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
