import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import model, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLY = 1.8
RAMP = 20e-12


def pulses(time, edges):
    """A waveform at 0 or SUPPLY that steps at each (time, level) with a 20 ps ramp."""
    points_t, points_v = [0.0], [edges[0][1] if edges and edges[0][0] <= 0 else 0.0]
    level = points_v[0]
    for when, new in edges:
        if when <= 0:
            continue
        points_t += [when - RAMP / 2, when + RAMP / 2]
        points_v += [level, new * SUPPLY]
        level = new * SUPPLY
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def block_waves(reads, period=10e-9, t0=2e-9):
    """Two reads: each entry gives CLK to wordline, wordline to SAE and SAE to Q in seconds and Q's new level."""
    time = np.arange(0, t0 + 1.95 * period, 5e-12)
    clk, wordline, sae, q = [], [], [], []
    for index, (to_wordline, to_sae, to_q, level) in enumerate(reads):
        edge = t0 + index * period
        clk += [(edge, 1), (edge + period / 2, 0)]
        wordline += [(edge + to_wordline, 1), (edge + to_wordline + to_sae + 0.2e-9, 0)]
        sae += [(edge + to_wordline + to_sae, 1), (edge + to_wordline + to_sae + 0.6e-9, 0)]
        q += [(edge + to_wordline + to_sae + to_q, level)]
    return {"time": time, "clk": pulses(time, clk), "wl15": pulses(time, wordline), "sae": pulses(time, sae),
            "q": pulses(time, q), "vdd": np.full(time.size, SUPPLY)}


EDGES = [2e-9, 12e-9]


def test_block_delays_known_answer():
    waves = block_waves([(0.5e-9, 0.9e-9, 0.4e-9, 1), (0.5e-9, 0.9e-9, 0.4e-9, 0)])
    delays = model.block_delays(waves, EDGES, [1, 0], 10e-9)
    assert delays == pytest.approx((0.5e-9, 0.9e-9, 0.4e-9), abs=2e-12)


def test_block_delays_take_each_worst_in_either_order():
    first = (0.6e-9, 0.9e-9, 0.3e-9)
    second = (0.4e-9, 1.1e-9, 0.5e-9)
    for reads in ((first, second), (second, first)):
        waves = block_waves([(*reads[0], 1), (*reads[1], 0)])
        delays = model.block_delays(waves, EDGES, [1, 0], 10e-9)
        assert delays == pytest.approx((0.6e-9, 1.1e-9, 0.5e-9), abs=2e-12)


def test_block_delays_refuse_a_wrong_or_missing_q():
    waves = block_waves([(0.5e-9, 0.9e-9, 0.4e-9, 1), (0.5e-9, 0.9e-9, 0.4e-9, 0)])
    with pytest.raises(waveform.WaveformError, match="Q does not move"):
        model.block_delays(waves, EDGES, [0, 1], 10e-9)
    waves["q"] = np.zeros(waves["time"].size)
    with pytest.raises(waveform.WaveformError, match="Q does not move"):
        model.block_delays(waves, EDGES, [1, 0], 10e-9)


def test_block_delays_refuse_a_missing_wordline_or_sense_enable():
    waves = block_waves([(0.5e-9, 0.9e-9, 0.4e-9, 1), (0.5e-9, 0.9e-9, 0.4e-9, 0)])
    quiet = dict(waves, wl15=np.zeros(waves["time"].size))
    with pytest.raises(waveform.WaveformError, match="wordline"):
        model.block_delays(quiet, EDGES, [1, 0], 10e-9)
    quiet = dict(waves, sae=np.zeros(waves["time"].size))
    with pytest.raises(waveform.WaveformError, match="SAE"):
        model.block_delays(quiet, EDGES, [1, 0], 10e-9)
    with pytest.raises(waveform.WaveformError, match="no vector"):
        model.block_delays({key: value for key, value in waves.items() if key != "sae"}, EDGES, [1, 0], 10e-9)


def macro_waves(accesses, words, period=10e-9, first=30e-9):
    """Reads at first + k * period; accesses[k][bit] is CLK to that bit of Q in seconds."""
    time = np.arange(0, first + len(words) * period, 10e-12)
    clk = []
    bits = {bit: [(0.0, 1)] for bit in range(4)}
    for index, (delays, word) in enumerate(zip(accesses, words)):
        edge = first + index * period
        clk += [(edge, 1), (edge + period / 2, 0)]
        for bit in range(4):
            bits[bit].append((edge + delays[bit], (word >> bit) & 1))
    waves = {"time": time, "clk": pulses(time, clk), "vdd": np.full(time.size, SUPPLY)}
    waves.update({f"q{bit}": pulses(time, edges) for bit, edges in bits.items()})
    return waves


def test_macro_access_is_the_slowest_bit_of_the_slowest_read():
    reads = [(30e-9, [0, 0, 0, 0], True), (40e-9, [1, 1, 1, 1], True), (50e-9, [0, 0, 0, 0], True)]
    accesses = [(2.0e-9, 2.1e-9, 1.9e-9, 2.0e-9), (2.0e-9, 2.0e-9, 2.0e-9, 2.3e-9), (1.9e-9, 1.9e-9, 1.9e-9, 1.9e-9)]
    waves = macro_waves(accesses, [0b0000, 0b1111, 0b0000])
    assert model.macro_access(waves, reads, 10e-9) == pytest.approx(2.3e-9, abs=2e-12)
    waves = macro_waves(list(reversed(accesses)), [0b0000, 0b1111, 0b0000])
    assert model.macro_access(waves, reads, 10e-9) == pytest.approx(2.3e-9, abs=2e-12)


def test_macro_access_refuses_a_wrong_bit():
    reads = [(30e-9, [0, 0, 0, 0], True), (40e-9, [1, 1, 1, 1], True), (50e-9, [0, 0, 0, 0], True)]
    waves = macro_waves([(2e-9,) * 4] * 3, [0b0000, 0b1011, 0b0000])
    with pytest.raises(waveform.WaveformError, match="wrong"):
        model.macro_access(waves, reads, 10e-9)


def test_ready_delay_counts_from_the_falling_edge_before():
    time = np.arange(0, 40e-9, 10e-12)
    clk = pulses(time, [(10e-9, 1), (15e-9, 0), (20e-9, 1), (25e-9, 0), (30e-9, 1), (35e-9, 0)])
    waves = {"time": time, "clk": clk, "ready": pulses(time, [(25.7e-9, 1)]), "vdd": np.full(time.size, SUPPLY)}
    assert model.ready_delay(waves) == pytest.approx(0.7e-9, abs=2e-12)
    waves["ready"] = np.zeros(time.size)
    with pytest.raises(waveform.WaveformError, match="never rises"):
        model.ready_delay(waves)


def test_error_is_relative_to_the_transistors_in_either_direction():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)
    for model_ns, transistor_ns in ((2.0, 0.0), (0.0, 2.0), (-1.0, 2.0), (float("nan"), 2.0)):
        with pytest.raises(ValueError):
            model.error_pct(model_ns, transistor_ns)


MODEL_LOG = """access_full_ns = 1.9500
access_economy_ns = 4.3350
failures = 0
model_tb.sv:118: $finish called at 316500 (1ps)
"""


def test_model_log_known_answer():
    assert model.parse_model_log(MODEL_LOG) == {"full": 1.95, "economy": 4.335}


@pytest.mark.parametrize("log", [
    MODEL_LOG.replace("access_economy_ns = 4.3350\n", ""),
    MODEL_LOG.replace("4.3350", "x.3350"),
    MODEL_LOG.replace("4.3350", "nan"),
    MODEL_LOG.replace("failures = 0", "failures = 2"),
    MODEL_LOG.replace("failures = 0\n", ""),
    MODEL_LOG + "access_full_ns = 1.9500\n",
    "",
])
def test_model_log_refuses_missing_garbled_or_failing(log):
    with pytest.raises(model.BenchError):
        model.parse_model_log(log)


RUN_LOG = "Circuit: * model blocks\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def test_log_check():
    model.check_log(RUN_LOG, "blocks_full")
    with pytest.raises(model.BenchError, match="no circuit"):
        model.check_log("", "blocks_full")
    with pytest.raises(model.BenchError, match="unknown subckt"):
        model.check_log(RUN_LOG + "Error: unknown subckt: xslice\n", "blocks_full")
    with pytest.raises(model.BenchError, match="xslice.qlat"):
        model.check_log(RUN_LOG + "Warning : IC on non-existent node - xslice.qlat, ignored\n", "blocks_full")


@pytest.fixture
def project(tmp_path):
    """A small project: a listed cell, a level above that includes it and a file of its own, and a deck."""
    (tmp_path / "netlist").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "netlist" / "timing.spice").write_text(".subckt timing a b\n.ends\n")
    (tmp_path / "netlist" / "junction.spice").write_text(".subckt junction a\n.ends\n")
    (tmp_path / "netlist" / "top.spice").write_text(
        ".include timing.spice\n.include junction.spice\n.subckt top a\n.ends\n")
    (tmp_path / "benches" / "deck.sp").write_text(
        "title line\n.include ../netlist/top.spice\n.include ../netlist/junction.spice\n"
        ".param mode=0\n.model pins d_source(input_file=\"$ROOT/pins.vec\")\n.end\n")
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text("* cells\n.SUBCKT Timing a b\n.ends\n")
    return tmp_path


def test_expand_drops_listed_cells_and_writes_levels_once(project):
    cells = model.listed_cells(project / "cells.spice")
    assert cells == {"timing"}
    text = model.expand(project / "benches" / "deck.sp", cells, root=project, params={"mode": 1},
                        header=project / "header.spice", netlist=project / "cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title line", f".include {project / 'header.spice'}", f".include {project / 'cells.spice'}"]
    assert ".subckt timing a b" not in lines
    assert "* timing from the run's netlist" in lines
    assert lines.count(".subckt junction a") == 1
    assert lines.index(".subckt junction a") < lines.index(".subckt top a")
    assert ".param mode=1" in lines and ".param mode=0" not in lines
    assert f'.model pins d_source(input_file="{project}/pins.vec")' in lines


def test_expand_refuses_a_missing_file_or_parameter(project):
    deck = project / "benches" / "deck.sp"
    with pytest.raises(model.BenchError, match="sets no parameter"):
        model.expand(deck, cells=("timing",), root=project, params={"speed": 1})
    with pytest.raises(model.BenchError, match="does not exist"):
        model.expand(deck, cells=("timing",), root=project, header=project / "missing.spice")
    (project / "netlist" / "junction.spice").unlink()
    with pytest.raises(model.BenchError, match="does not exist"):
        model.expand(deck, cells=("timing",), root=project)
    with pytest.raises(model.BenchError, match="no subcircuit"):
        model.listed_cells(project / "header.spice")
    with pytest.raises(model.BenchError, match="cannot read"):
        model.listed_cells(project / "missing.spice")


def test_main_needs_the_run(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
    run = ["--dir", str(tmp_path), "--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "n.spice")]
    assert model.main(run) == 2
    assert model.main(run + ["--corner", "tt"]) == 1


def test_model_vectors_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "vectors.py"), "--out", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["model_economy.reads", "model_economy.vec", "model_economy_steps.spice",
                       "model_full.reads", "model_full.vec", "model_full_steps.spice"]
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "tests" / "cases" / name).read_text(), name


DELAYS = {"CLK_TO_WORDLINE_FULL_NS": 0.5, "WORDLINE_TO_SAE_FULL_NS": 0.9, "SAE_TO_Q_FULL_NS": 0.4,
          "CLK_TO_WORDLINE_ECONOMY_NS": 0.7, "WORDLINE_TO_SAE_ECONOMY_NS": 2.4, "SAE_TO_Q_ECONOMY_NS": 0.6,
          "READY_DELAY_NS": 0.5}


def test_model_access_is_the_sum_of_its_delays(tmp_path):
    access = model.run_model(DELAYS, tmp_path)
    assert access["full"] == pytest.approx(1.8, abs=0.002)
    assert access["economy"] == pytest.approx(3.7, abs=0.002)
    swapped = dict(DELAYS, SAE_TO_Q_FULL_NS=0.6, SAE_TO_Q_ECONOMY_NS=0.4)
    access = model.run_model(swapped, tmp_path)
    assert access["full"] == pytest.approx(2.0, abs=0.002)
    assert access["economy"] == pytest.approx(3.5, abs=0.002)


def test_model_bench_fails_a_read_past_the_cycle(tmp_path):
    with pytest.raises(model.BenchError, match="failed"):
        model.run_model(dict(DELAYS, WORDLINE_TO_SAE_FULL_NS=12.0), tmp_path)
    with pytest.raises(model.BenchError, match="exited"):
        model.run_model(DELAYS, tmp_path, sources=(tmp_path / "missing.sv",))


def top_level_capacitors(path):
    """Capacitors from a net to vss outside any subcircuit, in fF, keyed by net."""
    found, depth = {}, 0
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            depth += 1
        elif words[0].lower() == ".ends":
            depth -= 1
        elif depth == 0 and words[0].lower().startswith("c") and len(words) >= 4 and words[2] == "vss":
            found[words[1]] = float(words[3].lower().rstrip("f"))
    return found


def test_block_run_loads_follow_the_margins_bench():
    # both benches simulate bit 0 with the other three slices as loads, so their wires must agree
    blocks = top_level_capacitors("benches/model/blocks.sp")
    margins = top_level_capacitors("benches/margins.sp")
    assert blocks == margins
    assert {"wlen", "pch_b", "sae", "wden", "high", "q"} <= set(blocks)


def sense_waves(reads, rows, period=40e-9, first=80e-9):
    """Reads at first + k * period; each entry gives CLK to wordline and wordline to SAE in seconds."""
    time = np.arange(0, first + len(reads) * period, 5e-12)
    clk, sae = [], []
    wordlines = {0: [], 1: []}
    for index, ((to_wordline, to_sae), row) in enumerate(zip(reads, rows)):
        edge = first + index * period
        clk += [(edge, 1), (edge + period / 2, 0)]
        wordlines[row] += [(edge + to_wordline, 1), (edge + to_wordline + to_sae + 0.1e-9, 0)]
        sae += [(edge + to_wordline + to_sae, 1), (edge + to_wordline + to_sae + 0.6e-9, 0)]
    waves = {"time": time, "clk": pulses(time, clk), "xram.sae": pulses(time, sae), "vdd": np.full(time.size, SUPPLY)}
    waves.update({f"xram.wl{row}": pulses(time, edges) for row, edges in wordlines.items()})
    return waves


SENSE_EDGES = [80e-9, 120e-9, 160e-9]


def test_sae_delays_known_answer():
    waves = sense_waves([(1.0e-9, 2.4e-9)] * 3, [0, 0, 1])
    clk_to_sae, wordline_to_sae = model.sae_delays(waves, SENSE_EDGES, [0, 0, 1], 40e-9)
    assert clk_to_sae == pytest.approx(3.4e-9, abs=2e-12)
    assert wordline_to_sae == pytest.approx(2.4e-9, abs=2e-12)


def test_sae_delays_take_each_worst_in_either_order():
    reads = [(1.1e-9, 2.3e-9), (0.9e-9, 2.45e-9), (1.0e-9, 2.4e-9)]
    for order in (reads, list(reversed(reads))):
        waves = sense_waves(order, [0, 0, 1])
        clk_to_sae, wordline_to_sae = model.sae_delays(waves, SENSE_EDGES, [0, 0, 1], 40e-9)
        assert clk_to_sae == pytest.approx(3.4e-9, abs=2e-12)
        assert wordline_to_sae == pytest.approx(2.45e-9, abs=2e-12)


def test_sae_delays_follow_the_row_of_each_read():
    waves = sense_waves([(1.0e-9, 2.4e-9)] * 3, [0, 0, 1])
    with pytest.raises(waveform.WaveformError, match="wordline 1"):
        model.sae_delays(waves, SENSE_EDGES, [0, 1, 1], 40e-9)
    with pytest.raises(waveform.WaveformError, match="no vector"):
        model.sae_delays(waves, SENSE_EDGES, [0, 0, 2], 40e-9)
    with pytest.raises(ValueError):
        model.sae_delays(waves, SENSE_EDGES, [0, 0], 40e-9)


def test_sae_delays_refuse_a_missing_sense_enable():
    waves = sense_waves([(1.0e-9, 2.4e-9)] * 3, [0, 0, 1])
    quiet = dict(waves, **{"xram.sae": np.zeros(waves["time"].size)})
    with pytest.raises(waveform.WaveformError, match="SAE"):
        model.sae_delays(quiet, SENSE_EDGES, [0, 0, 1], 40e-9)
    with pytest.raises(waveform.WaveformError, match="no vector"):
        model.sae_delays({key: value for key, value in waves.items() if key != "xram.sae"}, SENSE_EDGES, [0, 0, 1], 40e-9)


def test_read_rows_known_answer_and_garbled(tmp_path):
    path = tmp_path / "case.reads"
    path.write_text("# edge_ns expected toggles row column\n80.000 0000 1 0 0\n120.000 1111 1 0 1\n160.000 0000 1 1 1\n")
    assert model.read_rows(path) == [0, 0, 1]
    path.write_text("80.000 0000 1\n")
    with pytest.raises(waveform.WaveformError, match="no row"):
        model.read_rows(path)
    path.write_text("80.000 0000 1 sixteen 0\n")
    with pytest.raises(waveform.WaveformError, match="no row"):
        model.read_rows(path)
    path.write_text("80.000 0000 1 16 0\n")
    with pytest.raises(waveform.WaveformError, match="no row"):
        model.read_rows(path)
    path.write_text("# nothing\n")
    with pytest.raises(waveform.WaveformError, match="no reads"):
        model.read_rows(path)
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        model.read_rows(tmp_path / "missing.reads")


def test_model_reads_name_their_rows():
    for mode in model.MODES:
        rows = model.read_rows(ROOT / "tests" / "cases" / f"model_{mode}.reads")
        deck = (ROOT / "benches" / "model" / f"read_{mode}.sp").read_text()
        for row in rows:
            assert f"xram.wl{row}" in deck.split("wrdata")[1], (mode, row)


MARGINS_LOG = """write_level_pct = 9.9024000000e+01
errors = 0.0000000000e+00
sae_diff_mv = 1.1468000000e+03
wl_to_sae_ns = 2.4386000000e+00
clk_to_sae_ns = 3.3940000000e+00
offset search left out
"""


def test_margins_log_known_answer():
    clk_to_sae, wordline_to_sae = model.parse_margins_log(MARGINS_LOG)
    assert clk_to_sae == pytest.approx(3.394e-9)
    assert wordline_to_sae == pytest.approx(2.4386e-9)


def test_margins_log_missing_or_garbled_fails():
    with pytest.raises(model.BenchError, match="wl_to_sae_ns"):
        model.parse_margins_log(MARGINS_LOG.replace("wl_to_sae_ns", "wl_sae_ns"))
    with pytest.raises(model.BenchError, match="clk_to_sae_ns"):
        model.parse_margins_log(MARGINS_LOG.replace("3.3940000000e+00", "3.39.4"))
    with pytest.raises(model.BenchError, match="clk_to_sae_ns"):
        model.parse_margins_log(MARGINS_LOG.replace("3.3940000000e+00", "nan"))
    with pytest.raises(model.BenchError, match="twice"):
        model.parse_margins_log(MARGINS_LOG + "wl_to_sae_ns = 2.4\n")
    with pytest.raises(model.BenchError):
        model.parse_margins_log("")


def test_sae_match_is_the_largest_difference_either_way():
    assert model.sae_match({"full": 0.98, "economy": 2.44}, {"full": 1.00, "economy": 2.43}) == pytest.approx(0.02)
    assert model.sae_match({"full": 1.00, "economy": 2.43}, {"full": 0.98, "economy": 2.44}) == pytest.approx(0.02)
    assert model.sae_match({"full": 1.0, "economy": 2.3}, {"full": 1.0, "economy": 2.4}) == pytest.approx(0.1)
    assert model.sae_match({"full": 1.0, "economy": 2.5}, {"full": 1.0, "economy": 2.4}) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        model.sae_match({"full": 1.0}, {"full": 1.0, "economy": 2.4})
    with pytest.raises(ValueError):
        model.sae_match({"full": float("nan")}, {"full": 1.0})
    with pytest.raises(ValueError):
        model.sae_match({}, {})
