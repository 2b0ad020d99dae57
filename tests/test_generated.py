import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

ARRAY_FILES = [
    ([], "netlist/array.spice"),
    (["--columns", "4"], "netlist/array_slice.spice"),
    (["--ic", "inverse", "--path", "xram.xarray"], "tests/cases/array_ic_inverse.spice"),
    (["--ic", "checker", "--path", "xram.xarray"], "tests/cases/array_ic_checker.spice"),
    (["--saves", "--path", "xram.xarray"], "tests/cases/array_saves.spice"),
    (["--ic", "inverse", "--path", "xarray", "--columns", "4"], "tests/cases/array_ic_inverse_slice.spice"),
    (["--ic", "margins", "--path", "xarray", "--columns", "4"], "tests/cases/array_ic_margins_slice.spice"),
]


@pytest.mark.parametrize("arguments, committed", ARRAY_FILES)
def test_array_files_match_their_generator(arguments, committed):
    typed = subprocess.run([sys.executable, str(ROOT / "netlist" / "array.py"), *arguments],
                           check=True, capture_output=True, text=True).stdout
    assert typed == (ROOT / committed).read_text()


def test_bench_vectors_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "patterns.py"), "--out", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "tests" / "cases" / name).read_text(), name
