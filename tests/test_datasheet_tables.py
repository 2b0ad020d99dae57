import importlib.util
import pathlib
import sys

import pytest

FOLDER = pathlib.Path(__file__).resolve().parent.parent / "doc"
sys.path.insert(0, str(FOLDER))
spec = importlib.util.spec_from_file_location("datasheet_tables", FOLDER / "datasheet_tables.py")
datasheet_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_tables)

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def test_margin_of_a_maximum_and_a_minimum():
    assert datasheet_tables.margin("at most 4.5", "3.0049") == "1.495"
    assert datasheet_tables.margin("at least 40", "1019") == "979"
    assert datasheet_tables.margin("at most 0.6", "0.7") == "-0.1"


def test_margin_of_a_window_is_the_nearer_bound_in_either_order():
    assert datasheet_tables.margin("at least 0.21, at most 5", "0.69262") == "0.4826"
    assert datasheet_tables.margin("at most 5, at least 0.21", "4.9") == "0.1"


def test_margin_of_an_unmeasured_row_is_empty():
    assert datasheet_tables.margin("at most 10", "") == ""


def test_unknown_row_text_fails():
    table = [HEADER, ["No such row", "at most 1", "0", "ns", "tt", "0", "0", "met"]]
    with pytest.raises(ValueError, match="No such row"):
        datasheet_tables.electrical(table, {}, "run")


def test_every_locked_and_project_row_has_its_bench_source():
    rows = datasheet_tables.specs(datasheet_tables.ROOT / "signoff/akimbo_ram.toml")
    benches = {row["figure"].split(".")[0] for row in rows if "." in row["figure"]}
    assert benches <= set(datasheet_tables.SOURCE), sorted(benches - set(datasheet_tables.SOURCE))


def test_open_items_list_each_pending_row():
    text = datasheet_tables.open_items("cpu_budget  over by 3%\nakimbo_ram:spec:x  not built\n")
    assert text == "* ``cpu_budget``: over by 3%\n* ``akimbo_ram:spec:x``: not built\n"
    assert datasheet_tables.open_items("\n") == "Nothing is open.\n"
