"""Build and run the logic bench and the reset test in Icarus, and print their figures."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
TIMEOUT_S = 300

RUNS = {
    "logic_tb": ("tests/logic/logic_tb.sv", "failures"),
    "reset_tb": ("tests/logic/reset_tb.sv", "unknown_outputs"),
}


class RunError(Exception):
    pass


def figure(output, name):
    """Return the count that a run printed last as 'name = N', after checking its FAIL lines."""
    lines = output.splitlines()
    pattern = re.compile(rf"^{name} = (\d+)$")
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise RunError(f"expected one '{name} = N' line, found {len(found)}")
    if any(line.strip() for line in lines[found[0] + 1:]):
        raise RunError(f"output continues after '{name} = N'")
    value = int(pattern.match(lines[found[0]]).group(1))
    checks = [line for line in lines if line.startswith(("PASS ", "FAIL "))]
    failed = sum(line.startswith("FAIL ") for line in checks)
    if not checks:
        raise RunError("no PASS or FAIL line before the figure")
    if failed != value:
        raise RunError(f"{name} = {value} but {failed} FAIL lines")
    return value


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise RunError(f"{what}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{what}: no end within {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise RunError(f"{what} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="rtl/akimbo_ram_corners.sv")
    parser.add_argument("--model", default="rtl/akimbo_ram_model.sv")
    parser.add_argument("--sequencer", default="rtl/wake_seq.sv")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)

    try:
        figures = []
        for bench, (source, name) in RUNS.items():
            image = out / f"{bench}.vvp"
            image.unlink(missing_ok=True)
            run([IVERILOG, "-g2012", "-Wall", "-o", str(image), source, args.corners, args.model, args.sequencer],
                f"iverilog {bench}")
            result = run([VVP, "-n", str(image)], f"vvp {bench}")
            if result.stderr.strip():
                raise RunError(f"vvp {bench} wrote to stderr\n{result.stderr}")
            (out / f"{bench}.log").write_text(result.stdout)
            lines = [line for line in result.stdout.splitlines() if not line.startswith(f"{name} = ")]
            print("\n".join(lines))
            figures.append((name, figure(result.stdout, name)))
    except RunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
