"""The sequencer's self-checking testbench and reset test in Icarus, on the RTL and on the mapped cells."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "righolt_seq.sv"
MAPPED = ROOT / "build" / "rtl" / "righolt_seq.v"
MAPPED_SOURCES = [RTL, ROOT / "rtl" / "synth.tcl"]
BENCH = ROOT / "benches" / "seq_tb.sv"
RESET = ROOT / "benches" / "seq_reset_tb.sv"

# the cells' functional models, one time unit on each flip-flop
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")
CHECKS = re.compile(r"\b(\d+) checks$", re.M)


class Failure(Exception):
    pass


def read_figures(text, names, source):
    """Figures printed once each by one simulation, with its count of checks."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise Failure(f"{source}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise Failure(f"{source}: cannot read {line.strip()!r}")
        found[name] = int(value)
    for name in names:
        if name not in found:
            raise Failure(f"{source}: no {name} printed")

    checks = CHECKS.findall(text)
    if len(checks) != 1 or int(checks[0]) == 0:
        raise Failure(f"{source}: no count of checks, or no check made")
    return found


def totals(runs):
    """Failed checks and unknown outputs summed over every run."""
    if not runs:
        raise Failure("no simulation ran")
    total = {"failures": 0, "unknown_outputs": 0}
    for figures in runs.values():
        for name, value in figures.items():
            total[name] += value
    return total


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Failure("PDK_ROOT is not set")
    folder = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise Failure(f"missing cell models {model}")
    return models


def simulate(name, bench, design, defines, out, figures):
    for path in [bench, *design]:
        if not Path(path).is_file():
            raise Failure(f"missing {path}")
    binary = out / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", *defines, "-o", str(binary), str(bench), *map(str, design)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise Failure(f"{name}: iverilog failed:\n{compiled.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=out)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failure(f"{name}: vvp exited with {result.returncode}")
    return read_figures(result.stdout, figures, name)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"seq_bench: error: missing tool: {tool}", file=sys.stderr)
            return 1
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    out.mkdir(parents=True, exist_ok=True)

    try:
        if not MAPPED.is_file():
            raise Failure(f"missing {MAPPED} (make rtl)")
        stale = [str(path) for path in MAPPED_SOURCES if path.stat().st_mtime > MAPPED.stat().st_mtime]
        if stale:
            raise Failure(f"{MAPPED} is older than {', '.join(stale)} (make rtl)")
        cells = [MAPPED, *cell_models()]

        runs = {
            "bench_rtl": simulate("bench_rtl", BENCH, [RTL], [], out, ["failures"]),
            "bench_cells": simulate("bench_cells", BENCH, cells, ["-DGATES", *CELL_DEFINES], out,
                                    ["failures"]),
            "reset_rtl": simulate("reset_rtl", RESET, [RTL], [], out,
                                  ["failures", "unknown_outputs"]),
            "reset_cells": simulate("reset_cells", RESET, cells, CELL_DEFINES, out,
                                    ["failures", "unknown_outputs"]),
        }
        total = totals(runs)
    except (Failure, OSError) as error:
        print(f"seq_bench: error: {error}", file=sys.stderr)
        return 1

    for name, figures in runs.items():
        print(name.replace("_", " on ") + ": "
              + ", ".join(f"{figure} {value}" for figure, value in figures.items()))
    print(f"failures = {total['failures']}")
    print(f"unknown_outputs = {total['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
