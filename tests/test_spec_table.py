import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "doc" / "spec_table.py"
spec = importlib.util.spec_from_file_location("spec_table", PATH)
spec_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spec_table)

TABLE = """| Row | Limit | Worst |
|---|---|---|
| Power | at most 0.6 | 0.36 |
| Wake | at most 30 | 27.1 |
"""


def test_rows_keep_their_order_and_cells():
    assert spec_table.rows(TABLE) == [["Row", "Limit", "Worst"], ["Power", "at most 0.6", "0.36"],
                                      ["Wake", "at most 30", "27.1"]]


def test_list_table_has_a_header_and_every_cell():
    text = spec_table.list_table(spec_table.rows(TABLE))
    assert ":header-rows: 1" in text
    assert "   * - Wake\n     - at most 30\n     - 27.1\n" in text


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n", TABLE + "| Extra |\n"])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        spec_table.rows(text)
