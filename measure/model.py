"""Model bench: block runs give the real-number model its delays, Icarus runs the model, and short
reads of the whole macro give the transistors' access time at the same corner."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import nodes, readback, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model"
MODES = ("full", "economy")
MODE_NUMBER = {"full": 0, "economy": 1}

# the corners of the SAE match row; elsewhere the margins deck is left out to save its run time
MATCH_CORNERS = ("tt", "ss_cold", "ff_hot")

# signoff's own start-up lines for ngspice
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^(\s*\.param\s+)(\w+)(\s*=\s*)(\S+)(.*)$", re.IGNORECASE)
LOG_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def expand_path(text, root):
    """$ROOT is the project's root and other $NAMEs come from the environment; an unset one fails."""
    def replace(match):
        name = match.group(1)
        if name == "ROOT":
            return str(root)
        if name not in os.environ:
            raise BenchError(f"${name} is not set")
        return os.environ[name]
    return re.sub(r"\$(\w+)", replace, text)


def listed_cells(netlist):
    """Subcircuits that the run's netlist defines, by name in lower case."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the run's netlist: {error}") from error
    cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    if not cells:
        raise BenchError(f"{netlist} defines no subcircuit")
    return {cell.lower() for cell in cells}


def expand(deck, cells, root=ROOT, params=None, header=None, netlist=None):
    """The deck's text as a run sees it, the way signoff treats its plain decks: the run's models and
    cells come first, an .include of a listed cell's file is dropped, and every other file of the
    project is written in place, once, with the same rule for its own includes."""
    deck = pathlib.Path(deck)
    params = dict(params or {})
    seen = set()
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    out = [lines[0]]
    for path in (header, netlist):
        if path is not None:
            if not pathlib.Path(path).is_file():
                raise BenchError(f"{path} does not exist")
            out.append(f".include {path}")

    def walk(path, body):
        for line in body:
            match = INCLUDE.match(line)
            if match:
                target = expand_path(match.group(1).strip("\"'"), root)
                included = pathlib.Path(target)
                if not included.is_absolute():
                    included = (path.parent / included).resolve()
                if not included.is_file():
                    raise BenchError(f"{path}: {target} does not exist")
                if included.suffix == ".spice" and included.stem in cells and included.parent == root / "netlist":
                    out.append(f"* {included.stem} from the run's netlist")
                elif root in included.parents:
                    if included not in seen:
                        seen.add(included)
                        walk(included, included.read_text().splitlines())
                else:
                    out.append(f".include {included}")
                continue
            match = PARAM.match(line)
            if match and match.group(2).lower() in params:
                value = params.pop(match.group(2).lower())
                line = f"{match.group(1)}{match.group(2)}{match.group(3)}{value}{match.group(5)}"
            out.append(line.replace("$ROOT", str(root)))

    walk(deck.resolve(), lines[1:])
    if params:
        raise BenchError(f"{deck} sets no parameter {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"


def check_log(text, name):
    """A run fails on an error line, on a node that the log names as missing, or when it never ran."""
    if "Circuit:" not in text:
        raise BenchError(f"{name}: the log holds no circuit, so ngspice did not read the deck")
    error = LOG_ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise BenchError(f"{name}: {line}")
    missing = nodes.missing_nodes(text)
    if missing:
        raise BenchError(f"{name}: names {', '.join(missing)}, which the circuit does not have")


def run_deck(text, name, directory):
    """Runs a deck in the run's folder and returns its log."""
    directory = pathlib.Path(directory)
    (directory / f"{name}.sp").write_text(text)
    with open(directory / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (directory / f"{name}.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}")
    check_log(text, name)
    return text


def simulate(text, name, directory, output):
    """Runs a deck in the run's folder and returns the waveforms that it wrote to output."""
    directory = pathlib.Path(directory)
    (directory / output).unlink(missing_ok=True)
    run_deck(text, name, directory)
    return waveform.load(directory / output)


def block_delays(waves, edges, expected, period):
    """Worst CLK to wordline, wordline to SAE and SAE to Q over the reads, in seconds, all at half
    supply. edges are the reads' nominal rising CLK edges and expected Q's level after each."""
    time = waves["time"]
    clk, wordline, sae, q = (waveform.signal(waves, name) for name in ("clk", "wl15", "sae", "q"))
    half = float(np.median(waveform.signal(waves, "vdd"))) / 2
    worst = np.zeros(3)
    for edge, level in zip(edges, expected):
        start = waveform.crossings(time, clk, half, edge - period / 4, edge + period / 4, direction=+1)
        if start.size != 1:
            raise waveform.WaveformError(f"no single rising CLK edge near {edge * 1e9:.3f} ns")
        stop = edge + period * 0.9
        opened = waveform.crossings(time, wordline, half, start[0], stop, direction=+1)
        fired = waveform.crossings(time, sae, half, start[0], stop, direction=+1)
        if opened.size != 1 or fired.size != 1 or fired[0] < opened[0]:
            raise waveform.WaveformError(f"no single wordline pulse followed by SAE after {edge * 1e9:.3f} ns")
        moved = waveform.crossings(time, q, half, fired[0], stop, direction=+1 if level else -1)
        if moved.size != 1 or int(waveform.value_at(time, q, stop) > half) != level:
            raise waveform.WaveformError(f"Q does not move to {level} after SAE at {fired[0] * 1e9:.3f} ns")
        delays = np.array([opened[0] - start[0], fired[0] - opened[0], moved[0] - fired[0]])
        worst = np.maximum(worst, delays)
    return tuple(float(delay) for delay in worst)


def read_rows(path):
    """Row of each expected read, the fourth field of a line of a .reads file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            row = int(fields[3])
            if not 0 <= row < 16:
                raise ValueError(line)
        except (IndexError, ValueError) as error:
            raise waveform.WaveformError(f"{path}:{number}: no row in {line!r}") from error
        rows.append(row)
    if not rows:
        raise waveform.WaveformError(f"{path} lists no reads")
    return rows


def sae_delays(waves, edges, rows, period):
    """Slowest CLK to SAE and slowest selected wordline to SAE over the macro's reads, in seconds,
    all at half supply. edges are the reads' nominal rising CLK edges and rows their rows."""
    time = waves["time"]
    clk, sae = waveform.signal(waves, "clk"), waveform.signal(waves, "xram.sae")
    half = float(np.median(waveform.signal(waves, "vdd"))) / 2
    worst = np.zeros(2)
    for edge, row in zip(edges, rows, strict=True):
        start = waveform.crossings(time, clk, half, edge - period / 4, edge + period / 4, direction=+1)
        if start.size != 1:
            raise waveform.WaveformError(f"no single rising CLK edge near {edge * 1e9:.3f} ns")
        stop = edge + period * 0.9
        wordline = waveform.signal(waves, f"xram.wl{row}")
        opened = waveform.crossings(time, wordline, half, start[0], stop, direction=+1)
        fired = waveform.crossings(time, sae, half, start[0], stop, direction=+1)
        if opened.size != 1 or fired.size != 1 or fired[0] < opened[0]:
            raise waveform.WaveformError(f"no single pulse of wordline {row} followed by SAE after {edge * 1e9:.3f} ns")
        worst = np.maximum(worst, [fired[0] - start[0], fired[0] - opened[0]])
    return tuple(float(delay) for delay in worst)


MARGINS_FIGURE = re.compile(r"^(wl_to_sae_ns|clk_to_sae_ns)\s*=\s*(\S+)\s*$", re.MULTILINE)


def log_figures(pattern, text, bench):
    """Figures of the form name = value that a bench printed once each."""
    figures = {}
    for name, value in pattern.findall(text):
        if name in figures:
            raise BenchError(f"the {bench} bench printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"the {bench} bench printed {name} = {value}") from None
    return figures


def parse_margins_log(text):
    """CLK to SAE and wordline to SAE of the margins bench's log, in seconds."""
    figures = {name: value * 1e-9 for name, value in log_figures(MARGINS_FIGURE, text, "margins").items()}
    for name in ("clk_to_sae_ns", "wl_to_sae_ns"):
        if name not in figures or not figures[name] > 0 or not np.isfinite(figures[name]):
            raise BenchError(f"the margins bench printed no usable {name}")
    return figures["clk_to_sae_ns"], figures["wl_to_sae_ns"]


def sae_match(bench, macro):
    """Largest difference, bench minus macro, over the modes and in either direction, in the
    input's unit. Each argument maps a mode to a delay."""
    if set(bench) != set(macro) or not bench:
        raise ValueError(f"modes differ: {sorted(bench)} against {sorted(macro)}")
    differences = [bench[mode] - macro[mode] for mode in bench]
    if not all(np.isfinite(differences)):
        raise ValueError(f"delays must be finite: {bench} against {macro}")
    return max(abs(difference) for difference in differences)


def macro_access(waves, reads, period):
    """Slowest CLK to Q over the reads, in seconds. Every bit must be right and must move."""
    errors, access, accesses = readback.score(waves, reads, period)
    if errors:
        raise waveform.WaveformError(f"{errors} bits read back wrong")
    if access is None or len(accesses) != len(reads):
        raise waveform.WaveformError("a read left Q unmoved")
    return access


def ready_delay(waves):
    """Falling CLK edge to READY at half supply, at READY's first rise, in seconds."""
    time = waves["time"]
    clk, ready = waveform.signal(waves, "clk"), waveform.signal(waves, "ready")
    half = float(np.median(waveform.signal(waves, "vdd"))) / 2
    raised = waveform.crossings(time, ready, half, direction=+1)
    if raised.size == 0:
        raise waveform.WaveformError("READY never rises")
    falls = waveform.crossings(time, clk, half, stop=raised[0], direction=-1)
    if falls.size == 0:
        raise waveform.WaveformError("READY rises before any falling CLK edge")
    return float(raised[0] - falls[-1])


def error_pct(model, transistors):
    if not transistors > 0 or not model > 0:
        raise ValueError(f"access times must be positive: model {model}, transistors {transistors}")
    return abs(model - transistors) / transistors * 100


SOURCES = (BENCH / "model_tb.sv", ROOT / "rtl" / "akimbo_ram_corners.sv", ROOT / "rtl" / "akimbo_ram_model.sv",
           ROOT / "rtl" / "wake_seq.sv")


def run_model(parameters, directory, sources=SOURCES, corner=None):
    """Compiles the model with its bench in Icarus and returns the access time of each mode in ns.
    With a corner, the model runs with its own parameter set for that corner instead."""
    directory = pathlib.Path(directory)
    if corner is None:
        name = "model"
        overrides = [f"-Pmodel_bench.{name}={value:.6f}" for name, value in parameters.items()]
    else:
        name = "model_shipped"
        overrides = ["-DSHIPPED", f'-Pmodel_bench.CORNER="{corner}"']
    compiled = directory / f"{name}.vvp"
    steps = (["iverilog", "-g2012", "-s", "model_bench", *overrides, "-o", str(compiled), *map(str, sources)],
             ["vvp", "-n", str(compiled)])
    with open(directory / f"{name}.log", "w") as log:
        for step in steps:
            status = subprocess.run(step, cwd=directory, stdout=log, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise BenchError(f"{step[0]} exited with {status} ({name}.log)")
    return parse_model_log((directory / f"{name}.log").read_text(errors="replace"))


MODEL_FIGURE = re.compile(r"^(access_full_ns|access_economy_ns|failures)\s*=\s*(\S+)\s*$", re.MULTILINE)


def parse_model_log(text):
    figures = log_figures(MODEL_FIGURE, text, "model")
    for name in ("access_full_ns", "access_economy_ns", "failures"):
        if name not in figures or not np.isfinite(figures[name]):
            raise BenchError(f"the model bench printed no {name}")
    if figures["failures"] != 0:
        raise BenchError(f"the model bench failed {figures['failures']:g} checks (model.log)")
    return {"full": figures["access_full_ns"], "economy": figures["access_economy_ns"]}


def blocks(mode, directory, header, netlist):
    text = expand(BENCH / "blocks.sp", listed_cells(netlist), params={"mode": MODE_NUMBER[mode]},
                  header=header, netlist=netlist)
    waves = simulate(text, f"blocks_{mode}", directory, "blocks.txt")
    period = 10e-9 if mode == "full" else 40e-9
    return block_delays(waves, [2e-9, 2e-9 + period], [1, 0], period)


def transistors(mode, directory, header, netlist):
    """The whole macro's slowest access of the mode, its slowest CLK to SAE and wordline to SAE,
    and its waveforms."""
    text = expand(BENCH / f"read_{mode}.sp", listed_cells(netlist), header=header, netlist=netlist)
    waves = simulate(text, f"read_{mode}", directory, f"read_{mode}.txt")
    cases = ROOT / "tests" / "cases" / f"model_{mode}.reads"
    reads = readback.load_reads(cases)
    period = 10e-9 if mode == "full" else 40e-9
    sense = sae_delays(waves, [read[0] for read in reads], read_rows(cases), period)
    return macro_access(waves, reads, period), sense, waves


def margins(mode, directory, header, netlist):
    """CLK to SAE and wordline to SAE of the margins bench, nominal and without its offset search."""
    text = expand(ROOT / "benches" / "margins.sp", listed_cells(netlist),
                  params={"mode": MODE_NUMBER[mode], "offset_search": 0}, header=header, netlist=netlist)
    return parse_margins_log(run_deck(text, f"margins_{mode}", directory))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist and args.corner):
        print("model: the run's folder, header, netlist and corner must be given", file=sys.stderr)
        return 2
    directory = pathlib.Path(args.dir)
    (directory / ".spiceinit").write_text(SPICEINIT)
    try:
        parameters = {}
        for mode in MODES:
            delays = blocks(mode, directory, args.header, args.netlist)
            for name, delay in zip(("CLK_TO_WORDLINE", "WORDLINE_TO_SAE", "SAE_TO_Q"), delays):
                parameters[f"{name}_{mode.upper()}_NS"] = delay * 1e9
        reference, macro, bench = {}, {}, {}
        for mode in MODES:
            access, macro[mode], waves = transistors(mode, directory, args.header, args.netlist)
            reference[mode] = access * 1e9
            if mode == "full":
                parameters["READY_DELAY_NS"] = ready_delay(waves) * 1e9
            if args.corner in MATCH_CORNERS:
                bench[mode] = margins(mode, directory, args.header, args.netlist)
        model = run_model(parameters, directory)
        shipped = run_model({}, directory, corner=args.corner)
        if bench:
            clk_match = sae_match({mode: bench[mode][0] for mode in MODES}, {mode: macro[mode][0] for mode in MODES})
            wordline_match = sae_match({mode: bench[mode][1] for mode in MODES}, {mode: macro[mode][1] for mode in MODES})
    except (BenchError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.4f}")
    for mode in MODES:
        print(f"model_{mode}_ns = {model[mode]:.4f}")
        print(f"transistor_{mode}_ns = {reference[mode]:.4f}")
    worst = max(error_pct(model[mode], reference[mode]) for mode in MODES)
    print(f"access_error_pct = {worst:.3f}")

    # the model as shipped: its committed parameter set for this corner
    for mode in MODES:
        print(f"shipped_{mode}_ns = {shipped[mode]:.4f}")
    worst = max(error_pct(shipped[mode], reference[mode]) for mode in MODES)
    print(f"shipped_error_pct = {worst:.3f}")

    if not bench:
        print(f"margins deck left out at {args.corner}, where the SAE match row does not run")
        return 0
    for mode in MODES:
        for index, name in enumerate(("clk", "wordline")):
            print(f"sae_{name}_margins_{mode}_ns = {bench[mode][index] * 1e9:.4f}")
            print(f"sae_{name}_macro_{mode}_ns = {macro[mode][index] * 1e9:.4f}")
    print(f"sae_clk_match_ps = {clk_match * 1e12:.1f}")
    print(f"sae_match_ps = {wordline_match * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
