import numpy as np
import pytest

from measure import readback, waveform
from tests import synthetic

PERIOD = 10e-9


def bench(tmp_path, delays, words, toggles=True, initial=0b1111):
    """Reads at 20, 30, ... ns; bit b of read k crosses half supply delays[k][b] after the CLK edge."""
    time = synthetic.timeline(20e-9 + PERIOD * (len(words) + 1))
    clk = synthetic.clock(time, PERIOD, 20e-9)
    columns = {"time": time, "clk": clk}
    for bit in range(4):
        level = np.full_like(time, synthetic.VDD * ((initial >> bit) & 1))
        previous = (initial >> bit) & 1
        for index, word in enumerate(words):
            value = (word >> bit) & 1
            delay = delays[index][bit]
            if value != previous and delay is not None:
                edge = 20e-9 + PERIOD * index + delay - synthetic.EDGE / 2
                after = time >= edge
                level[after] = synthetic.ramp(time[after], edge, synthetic.VDD * previous, synthetic.VDD * value)
                previous = value
        columns[f"q{bit}"] = level
    columns["vdd"] = np.full_like(time, synthetic.VDD)
    columns["vpwb"] = np.full_like(time, 0.3)
    columns["vpw"] = 0.3 - 0.02 * (np.abs(time - 25e-9) < 1e-9)
    path = tmp_path / "readback.txt"
    synthetic.write(path, columns)
    reads_path = tmp_path / "reads"
    lines = [f"{20 + 10 * index:.3f} {word:04b} {int(toggles)}" for index, word in enumerate(words)]
    reads_path.write_text("\n".join(lines) + "\n")
    return waveform.load(path), readback.load_reads(reads_path)


def test_access_is_the_slowest_bit_of_the_slowest_read(tmp_path):
    # the clock edge at 50% lies 25 ps after the nominal time, so access = delay - 25 ps
    waves, reads = bench(tmp_path, [[1.0e-9, 1.2e-9, 1.1e-9, 1.0e-9], [2.0e-9, 1.5e-9, 1.5e-9, 1.5e-9]],
                         [0b0000, 0b1111])
    errors, access, accesses = readback.score(waves, reads, PERIOD)
    assert errors == 0
    assert access == pytest.approx(2.0e-9 - 25e-12, abs=3e-12)
    assert accesses[0] == pytest.approx(1.2e-9 - 25e-12, abs=3e-12)


def test_slowest_read_found_in_either_order(tmp_path):
    waves, reads = bench(tmp_path, [[1.5e-9] * 4, [3.0e-9] * 4], [0b0000, 0b1111])
    first = readback.score(waves, reads, PERIOD)[1]
    waves, reads = bench(tmp_path, [[3.0e-9] * 4, [1.5e-9] * 4], [0b0000, 0b1111])
    second = readback.score(waves, reads, PERIOD)[1]
    assert first == pytest.approx(second, abs=3e-12)
    assert first == pytest.approx(3.0e-9 - 25e-12, abs=3e-12)


def test_a_read_with_no_q_edge_is_an_error(tmp_path):
    # bit 2 never moves in the second read, so it keeps 0 where 1 is expected
    waves, reads = bench(tmp_path, [[1e-9] * 4, [1e-9, 1e-9, None, 1e-9]], [0b0000, 0b1111])
    errors, _, _ = readback.score(waves, reads, PERIOD)
    assert errors == 1


def test_wrong_level_counts_each_bit(tmp_path):
    waves, reads = bench(tmp_path, [[1e-9] * 4], [0b0000])
    reads = [(reads[0][0], [1, 1, 0, 0], True)]
    errors, _, _ = readback.score(waves, reads, PERIOD)
    assert errors == 2


def test_well_dip_is_below_the_bias(tmp_path):
    waves, reads = bench(tmp_path, [[1e-9] * 4], [0b0000])
    assert readback.well_dip(waves, 0.0) == pytest.approx(0.02, abs=1e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.load(tmp_path / "absent.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time clk q0\n0 0 0\n1e-9 0.9 oops\n")
    with pytest.raises(waveform.WaveformError):
        waveform.load(path)


def test_garbled_reads_fail(tmp_path):
    path = tmp_path / "reads"
    path.write_text("20.0 01x1 1\n")
    with pytest.raises(waveform.WaveformError):
        readback.load_reads(path)


def test_main_fails_without_waveform(tmp_path, capsys):
    reads = tmp_path / "reads"
    reads.write_text("20.0 0000 1\n")
    assert readback.main(["--reads", str(reads), "--waves", str(tmp_path / "none.txt"), "--period-ns", "10"]) == 2


def test_clk_to_sae_is_the_slowest_read(tmp_path):
    waves, reads = bench(tmp_path, [[1e-9] * 4, [1e-9] * 4], [0b0000, 0b1111])
    time = waves["time"]
    sae = np.zeros_like(time)
    for start in (20e-9 + 0.8e-9, 30e-9 + 1.1e-9):
        sae = np.maximum(sae, synthetic.ramp(time, start, 0.0, synthetic.VDD) - synthetic.ramp(time, start + 2e-9, 0.0, synthetic.VDD))
    waves["sae"] = sae
    # the clock crosses 25 ps after its nominal edge and so does sae after its start
    assert readback.sense_delay(waves, reads, PERIOD) == pytest.approx(1.1e-9, abs=3e-12)


def test_reads_that_never_invert_q_give_errors_alone(tmp_path, capsys):
    waves, _ = bench(tmp_path, [[1e-9] * 4], [0b0000])
    time = waves["time"]
    columns = dict(waves)
    columns["sae"] = synthetic.ramp(time, 20.8e-9, 0.0, synthetic.VDD) - synthetic.ramp(time, 22.8e-9, 0.0, synthetic.VDD)
    path = tmp_path / "waves.txt"
    synthetic.write(path, columns)
    reads = tmp_path / "reads"
    reads.write_text("20.000 0000 0\n")
    assert readback.main(["--reads", str(reads), "--waves", str(path), "--period-ns", "10"]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed and "access_ns" not in printed


def differential_bench(tmp_path, drops):
    """Two reads, 0000 at 20 ns and 1111 at 30 ns, SAE rising at 21 and 31 ns. drops[k][b] is how far
    the falling data line of bit b has fallen by read k's SAE, falling linearly over 1 ns before it."""
    waves, reads = bench(tmp_path, [[1e-9] * 4, [1e-9] * 4], [0b0000, 0b1111])
    time = waves["time"]
    sae = np.zeros_like(time)
    for start in (21e-9, 31e-9):
        sae = np.maximum(sae, synthetic.ramp(time, start - synthetic.EDGE / 2, 0.0, synthetic.VDD)
                         - synthetic.ramp(time, start + 1e-9, 0.0, synthetic.VDD))
    waves["sae"] = sae
    for bit in range(4):
        dl = np.full_like(time, synthetic.VDD)
        dlb = np.full_like(time, synthetic.VDD)
        for index, start in enumerate((20e-9, 30e-9)):
            falling = dlb if index else dl
            fall = synthetic.ramp(time, start, 0.0, drops[index][bit], edge=1e-9)
            window = (time >= start) & (time < start + 2e-9)
            falling[window] -= fall[window]
        waves[f"dl{bit}"] = dl
        waves[f"dlb{bit}"] = dlb
    return waves, reads


def test_differential_at_sae_in_the_reading_direction(tmp_path):
    waves, reads = differential_bench(tmp_path, [[0.20, 0.25, 0.30, 0.35], [0.40, 0.15, 0.45, 0.50]])
    table = readback.sense_differential(waves, reads, PERIOD)
    assert table[0] == pytest.approx([0.20, 0.25, 0.30, 0.35], abs=2e-3)
    assert table[1] == pytest.approx([0.40, 0.15, 0.45, 0.50], abs=2e-3)


def test_differential_against_the_stored_value_is_negative(tmp_path):
    waves, reads = differential_bench(tmp_path, [[0.2] * 4, [0.3] * 4])
    reads = [(edge, [1 - bit for bit in expected], toggles) for edge, expected, toggles in reads]
    table = readback.sense_differential(waves, reads, PERIOD)
    assert table[0] == pytest.approx([-0.2] * 4, abs=2e-3)
    assert table[1] == pytest.approx([-0.3] * 4, abs=2e-3)


def test_least_differential_is_printed_in_either_order(tmp_path, capsys):
    printed = []
    for drops in ([[0.3] * 4, [0.12, 0.3, 0.3, 0.3]], [[0.12, 0.3, 0.3, 0.3], [0.3] * 4]):
        waves, _ = differential_bench(tmp_path, drops)
        path = tmp_path / "waves.txt"
        synthetic.write(path, waves)
        reads = tmp_path / "reads"
        reads.write_text("20.000 0000 1\n30.000 1111 1\n")
        assert readback.main(["--reads", str(reads), "--waves", str(path), "--period-ns", "10", "--differential"]) == 0
        out = capsys.readouterr().out
        printed.append((float(out.split("sae_diff_mv = ")[1].split()[0]),
                        float(out.split("sae_diff_max_mv = ")[1].split()[0])))
        assert out.count("differential at SAE") == 2
    for least, most in printed:
        assert least == pytest.approx(120, abs=2)
        assert most == pytest.approx(300, abs=2)


def test_differential_needs_the_data_lines(tmp_path):
    waves, reads = differential_bench(tmp_path, [[0.2] * 4, [0.2] * 4])
    del waves["dlb2"]
    with pytest.raises(waveform.WaveformError):
        readback.sense_differential(waves, reads, PERIOD)
