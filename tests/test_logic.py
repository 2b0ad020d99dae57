import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import pytest

from tests.logic import run_logic

ROOT = run_logic.ROOT


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


def test_clean_design_passes(tmp_path, capsys):
    assert run_logic.main(["--out", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("patch, unknown_outputs", [
    # FBB of the sequencer, of the model and of the model with SLEEP undriven, right after reset
    ("reset_unknown_fbb.patch", 3),
    # CLAMP with SLEEP undriven after the first falling edge and after the first read
    ("reset_sleep_as_zero.patch", 2),
    # READY with SLEEP undriven right after reset and after the first falling edge
    ("reset_ready_known.patch", 2),
])
def test_planted_reset_fault_is_counted(tmp_path, capsys, patch, unknown_outputs):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases" / patch)], cwd=copy, check=True)
    assert run_logic.main(["--out", str(tmp_path / "run"), "--model", str(copy / "rtl/akimbo_ram_model.sv"),
                           "--sequencer", str(copy / "rtl/wake_seq.sv")]) == 0
    assert figures(capsys.readouterr().out)["unknown_outputs"] == unknown_outputs


def test_q_known_right_after_reset_is_counted(tmp_path, capsys):
    # a model that clears its output latch at reset gives four known Q bits where unknown is
    # designed, right after reset and after the first falling edge
    model = (ROOT / "rtl/akimbo_ram_model.sv").read_text()
    cleared = model.replace("    always @(negedge rst_n) begin\n        q <= 'x;", "    always @(negedge rst_n) begin\n        q <= '0;")
    assert cleared != model
    (tmp_path / "model.sv").write_text(cleared)
    assert run_logic.main(["--out", str(tmp_path / "run"), "--model", str(tmp_path / "model.sv")]) == 0
    assert figures(capsys.readouterr().out)["unknown_outputs"] == 8


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "wake_seq.sv"
    broken.write_text((ROOT / "rtl/wake_seq.sv").read_text().replace("endmodule", ""))
    assert run_logic.main(["--out", str(tmp_path / "run"), "--sequencer", str(broken)]) == 1


def test_missing_source_fails(tmp_path):
    assert run_logic.main(["--out", str(tmp_path / "run"), "--sequencer", str(tmp_path / "none.sv")]) == 1


def test_figure_counts_fail_lines():
    output = "PASS a\nFAIL b\nFAIL c\nPASS d\nfailures = 2\n"
    assert run_logic.figure(output, "failures") == 2


@pytest.mark.parametrize("output", [
    "PASS a\nPASS b\n",
    "PASS a\nfailures = 0\nfailures = 0\n",
    "PASS a\nFAIL b\nfailures = 0\n",
    "PASS a\nfailures = 1\n",
    "failures = 0\n",
    "PASS a\nfailures = 0\nPASS b\n",
    "PASS a\nfailures = x\n",
])
def test_figure_refuses_garbled_output(output):
    with pytest.raises(run_logic.RunError):
        run_logic.figure(output, "failures")
