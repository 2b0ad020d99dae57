import pytest

from measure import nodes

CLEAN = """
Circuit: akimbo-ram power

Initial Transient Solution
No. of Data Rows : 3225
"""

MISSING_LATCH = """Warning : IC on non-existent node - xram.xslice2.qlat, ignored
   Please check line .ic v(xram.xslice2.qlat)=0 v(xram.xslice2.qlat_b)={vsup}

Warning : Nodeset on non-existent node - xram.xslice2.qlat_b, ignored
   Please check line .nodeset v(xram.xslice2.qlat_b)=1.8
""" + CLEAN + """
Error: no such vector xram.xslice2.qlat
"""


def test_clean_log_names_nothing():
    assert nodes.missing_nodes(CLEAN) == []


def test_missing_latch_is_named_by_each_line():
    assert nodes.missing_nodes(MISSING_LATCH) == ["xram.xslice2.qlat", "xram.xslice2.qlat_b", "xram.xslice2.qlat"]


def test_failed_measure_on_a_missing_vector():
    assert nodes.missing_nodes("Error: no such vector as v(dl).\n") == ["v(dl)"]


@pytest.mark.parametrize("text, status", [(CLEAN, 0), (MISSING_LATCH, 1), ("ngspice: cannot open run.sp\n", 2)])
def test_exit_status(tmp_path, text, status):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert nodes.main(["--log", str(log)]) == status


def test_missing_log_fails(tmp_path):
    assert nodes.main(["--log", str(tmp_path / "run.log")]) == 2
