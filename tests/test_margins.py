import pathlib
import re

import pytest

from measure import margins

ROOT = pathlib.Path(__file__).resolve().parent.parent

CLEAN = """Circuit: * run at fs, 1.62 v, 85 c
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
disturb_pct = 1.0818483333e+01
errors = 0.0000000000e+00
sae_diff_mv = 1.1468000000e+03
read_margin_mv = 1.3808546870e+03
"""

NO_SEARCH = """disturb_pct = 1.0818483333e+01
errors = 0.0000000000e+00
sae_diff_mv = 1.1468000000e+03
offset search left out
"""

MISSING = """Warning : IC on non-existent node - xslice.qlat, ignored
Warning : Nodeset on non-existent node - xslice.dl, ignored
   Please check line .nodeset v(xslice.dl)=1
disturb_pct = 1.0818483333e+01
sae_diff_mv = 1.1468000000e+03
read_margin_mv = 1.3808546870e+03
"""


def test_clean_log_passes():
    assert margins.ignored_nodes(CLEAN) == []
    margins.check(CLEAN)


def test_ignored_nodes_are_named_in_order():
    assert margins.ignored_nodes(MISSING) == ["xslice.qlat", "xslice.dl"]
    swapped = "\n".join(reversed(MISSING.splitlines()[:2])) + "\nread_margin_mv = 1\n"
    assert margins.ignored_nodes(swapped) == ["xslice.dl", "xslice.qlat"]
    with pytest.raises(margins.LogError, match="xslice.qlat"):
        margins.check(MISSING)


def test_unfinished_or_empty_log_fails():
    with pytest.raises(margins.LogError):
        margins.check("")
    with pytest.raises(margins.LogError):
        margins.check(CLEAN.replace("read_margin_mv", "read_margin"))
    with pytest.raises(margins.LogError):
        margins.check(CLEAN.replace("disturb_pct", "disturb"))


def test_differential_at_sae_must_be_a_number():
    with pytest.raises(margins.LogError, match="sae_diff_mv"):
        margins.check(CLEAN.replace("sae_diff_mv = 1.1468000000e+03\n", ""))
    with pytest.raises(margins.LogError, match="sae_diff_mv"):
        margins.check(CLEAN.replace("1.1468000000e+03", "nan(ind)x"))
    with pytest.raises(margins.LogError, match="sae_diff_mv"):
        margins.check(CLEAN.replace("1.1468000000e+03", "nan"))
    with pytest.raises(margins.LogError, match="sae_diff_mv"):
        margins.check(NO_SEARCH.replace("sae_diff_mv", "sae_diff"))


def test_search_left_out_needs_its_line():
    margins.check(NO_SEARCH)
    with pytest.raises(margins.LogError, match="read_margin_mv"):
        margins.check(NO_SEARCH.replace("offset search left out", ""))


def test_missing_log_fails(tmp_path):
    assert margins.main(["--log", str(tmp_path / "run.log")]) == 2
    (tmp_path / "run.log").write_text(MISSING)
    assert margins.main(["--log", str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(CLEAN)
    assert margins.main(["--log", str(tmp_path / "run.log")]) == 0


def control_wires(path, names):
    """Capacitors from a named net to vss at the top level of a file, in fF, keyed by net."""
    found = {}
    depth = 0
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword.startswith("c") and len(words) == 4 and words[2] == "vss" and words[1] in names:
            value = re.fullmatch(r"([0-9.]+)f", words[3].lower())
            assert value, line
            found[words[1]] = float(value.group(1))
    return found


# wire of one drawn slice on each control net, from its extraction; wlen does not cross the slices
SLICE_WIRE_FF = {"wlen": 0.0, "pch_b": 5.85, "sae": 15.5, "wden": 2.15, "fbb": 4.0,
                 **{f"cs{index}": 0.84 for index in range(4)}, **{f"cs_b{index}": 0.84 for index in range(4)}}


def test_bench_control_wires_match_the_macro():
    # the bench's one slice is drawn, the other three are loads: each control net carries the
    # macro's wire beyond the slices and the wire of three slices; its fbb is its static-high net
    nets = ["wlen", "pch_b", "sae", "wden", "cs0", "cs1", "cs2", "cs3", "cs_b0", "cs_b1", "cs_b2", "cs_b3"]
    macro_text = (ROOT / "netlist/akimbo_ram.spice").read_text()
    body = macro_text[macro_text.index(".subckt akimbo_ram"):]
    macro = {}
    for line in body.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("c") and words[2] == "vss":
            macro[words[1]] = float(words[3].rstrip("f"))
    bench = control_wires("benches/margins.sp", nets + ["high"])
    assert set(nets) <= set(macro), sorted(macro)
    for net in nets:
        assert bench[net] == pytest.approx(macro[net] + 3 * SLICE_WIRE_FF[net]), net
    assert bench["high"] == pytest.approx(macro["fbb"] + 3 * SLICE_WIRE_FF["fbb"])


def test_bench_takes_its_initial_conditions_from_the_generator():
    deck = (ROOT / "benches/margins.sp").read_text()
    assert ".include ../tests/cases/array_ic_margins_slice.spice" in deck
    assert not re.search(r"^\.ic v\(xarray\.", deck, re.MULTILINE)
