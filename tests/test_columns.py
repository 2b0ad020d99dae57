import numpy as np
import pytest

from measure import columns, waveform
from tests import synthetic


def cells(tmp_path, levels, selects, wden):
    """A run whose storage nodes end at `levels` {(row, column, bit): volts}, with the column
    selects and WDEN high over the given spans in ns."""
    time = synthetic.timeline(20e-9)
    data = {"time": time, "vdd": np.full_like(time, synthetic.VDD),
            "clk": synthetic.clock(time, 10e-9, 5e-9 - synthetic.EDGE / 2)}
    for column in range(4):
        data[f"cs{column}"] = np.zeros_like(time)
    for column, start, stop in selects:
        data[f"cs{column}"][(time >= start * 1e-9) & (time < stop * 1e-9)] = synthetic.VDD
    data["wden"] = np.zeros_like(time)
    for start, stop in wden:
        data["wden"][(time >= start * 1e-9) & (time < stop * 1e-9)] = synthetic.VDD
    for (row, column, bit), level in levels.items():
        data[f"xram.xarray.xr{row}c{4 * bit + column}.q"] = np.full_like(time, level)
    path = tmp_path / "columns.txt"
    synthetic.write(path, data)
    return waveform.load(path)


def words_file(tmp_path, lines):
    path = tmp_path / "words"
    path.write_text("# row column expected left_behind\n" + "".join(line + "\n" for line in lines))
    return columns.load_words(path)


def test_a_flipped_bit_of_a_word_left_behind_is_counted(tmp_path):
    words = words_file(tmp_path, ["2 0 0101 1", "2 1 1010 0"])
    levels = {(2, 0, bit): synthetic.VDD * ((0b0101 >> bit) & 1) for bit in range(4)}
    levels[(2, 0, 1)] = 1.7
    levels.update({(2, 1, bit): 0.0 for bit in range(4)})
    waves = cells(tmp_path, levels, [], [])
    errors, least = columns.left_behind(waves, words)
    assert errors == 1
    assert least == pytest.approx(100 * (1 - 1.7 / synthetic.VDD), abs=1e-6)


def test_a_word_not_left_behind_is_not_scored(tmp_path):
    words = words_file(tmp_path, ["2 0 1111 1", "2 1 1111 0"])
    levels = {(2, 0, bit): synthetic.VDD for bit in range(4)}
    levels.update({(2, 1, bit): 0.0 for bit in range(4)})
    errors, least = columns.left_behind(cells(tmp_path, levels, [], []), words)
    assert (errors, least) == (0, pytest.approx(100.0))


def test_a_words_file_without_a_word_left_behind_is_refused(tmp_path):
    with pytest.raises(waveform.WaveformError):
        words_file(tmp_path, ["2 1 1111 0"])


def test_a_missing_storage_node_is_an_error(tmp_path):
    words = words_file(tmp_path, ["3 0 1111 1"])
    with pytest.raises(waveform.WaveformError):
        columns.left_behind(cells(tmp_path, {}, [], []), words)


def test_select_overlap_and_the_deselect_lead_on_wden(tmp_path):
    # column 0 selected until 6 ns, column 1 from 5 ns; CLK rises at 5 ns and WDEN at 5.4 ns, so
    # column 0 falls 0.6 ns after WDEN has risen
    waves = cells(tmp_path, {}, [(0, 1, 6), (1, 5, 20)], [(5.4, 8)])
    overlap, lead = columns.select_timing(waves, 10e-9)
    assert overlap == pytest.approx(1e-9, abs=10e-12)
    assert lead == pytest.approx(-0.6e-9, abs=10e-12)


def test_a_deselect_ahead_of_wden_leads_by_the_gap(tmp_path):
    waves = cells(tmp_path, {}, [(0, 1, 5.1), (1, 5.3, 20)], [(5.4, 8)])
    overlap, lead = columns.select_timing(waves, 10e-9)
    assert overlap == 0.0
    assert lead == pytest.approx(0.3e-9, abs=10e-12)


def test_a_run_without_a_write_that_changes_column_is_an_error(tmp_path):
    waves = cells(tmp_path, {}, [(0, 1, 20)], [(5.4, 8)])
    with pytest.raises(waveform.WaveformError):
        columns.select_timing(waves, 10e-9)
