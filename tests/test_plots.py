import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"
VALUES = HEADER + """fullrate_access,tt,2.0031,ns,schematic
fullrate_access,ss_cold,3.0049,ns,schematic
wake_time,tt,26.39,ns,layout
read_margin,"fs_hot mode=0, 3sigma of 30 samples",1118.17,mV,schematic
write_level,fs_hot mode=1 sample 2,97.5,%,schematic
write_level,fs_hot mode=1 sample 1,99.25,%,schematic
write_level,fs_hot mode=0 sample 10,88.0,%,schematic
write_level,fs_hot mode=0 sample 9,91.0,%,schematic
write_level_tt_economy,tt mode=1 offset_search=0 sample 1,98.5,%,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read_as_numbers_with_quoted_places(tmp_path):
    records = plots.read_values(write(tmp_path, VALUES))
    assert len(records) == 9
    assert records[3] == {"row": "read_margin", "where": "fs_hot mode=0, 3sigma of 30 samples",
                          "value": 1118.17, "unit": "mV", "netlist": "schematic"}


def test_corner_values_keep_the_run_order(tmp_path):
    records = plots.read_values(write(tmp_path, VALUES))
    values = plots.by_corner(records, "fullrate_access")
    assert list(values.items()) == [("tt", 2.0031), ("ss_cold", 3.0049)]


def test_seeds_are_grouped_by_corner_and_mode_in_sample_order(tmp_path):
    records = plots.read_values(write(tmp_path, VALUES))
    groups = plots.by_seed(records, "write_level")
    assert groups == {"fs_hot economy": [99.25, 97.5], "fs_hot full rate": [91.0, 88.0]}
    assert plots.by_seed(records, "write_level_tt_economy") == {"tt economy": [98.5]}


def run_values(seed_rows):
    text = HEADER + "".join(
        f"{row},{corner},{value},ns,schematic\n"
        for row, value in (("fullrate_access", 2.5), ("economy_access", 6.0), ("wake_time", 27.0))
        for corner in ("tt", "ss_cold"))
    return text + "".join(f"{row},fs_hot mode={mode} sample {seed},{value},%,schematic\n"
                          for row, value in seed_rows for mode in (0, 1) for seed in (1, 2, 3))


def test_plots_are_written_with_the_run_in_their_titles(tmp_path):
    text = run_values((("write_level", 99.0), ("halfselect_disturb", 10.0),
                       ("read_margin_seeds", 1100.0), ("offset_seeds", 12.0)))
    out = tmp_path / "out"
    assert plots.main([str(write(tmp_path, text)), "--run", "commit abc1234", "--out", str(out)]) == 0
    for name in ("access_time", "margins_seeds", "wake_time", "read_margin_seeds"):
        assert (out / f"{name}.png").stat().st_size > 5000


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value,unit\nwake_time,tt,26.4,ns\n",
    HEADER + "wake_time,tt,26.4,ns\n",
    HEADER + "wake_time,tt,fast,ns,schematic\n",
    HEADER + "wake_time,tt,nan,ns,schematic\n",
    HEADER + ",tt,26.4,ns,schematic\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(plots.ValuesError):
        plots.read_values(write(tmp_path, text))


@pytest.mark.parametrize("text, row", [
    (VALUES, "economy_access"),
    (VALUES + "fullrate_access,tt,2.1,ns,schematic\n", "fullrate_access"),
])
def test_missing_or_doubled_corner_fails(tmp_path, text, row):
    with pytest.raises(plots.ValuesError):
        plots.by_corner(plots.read_values(write(tmp_path, text)), row)


@pytest.mark.parametrize("line", [
    "write_level,fs_hot mode=1,97.0,%,schematic\n",
    "write_level,fs_hot mode=1 sample 1,97.0,%,schematic\n",
])
def test_seed_row_without_or_with_a_doubled_sample_fails(tmp_path, line):
    with pytest.raises(plots.ValuesError):
        plots.by_seed(plots.read_values(write(tmp_path, VALUES + line)), "write_level")


def test_run_without_the_seed_rows_fails(tmp_path):
    text = run_values((("write_level", 99.0), ("halfselect_disturb", 10.0)))
    with pytest.raises(plots.ValuesError, match="read_margin_seeds"):
        plots.main([str(write(tmp_path, text)), "--run", "commit abc1234", "--out", str(tmp_path / "out")])
