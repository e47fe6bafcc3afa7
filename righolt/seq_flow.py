"""The sequencer through the kit's stock OpenROAD flow, timed at the slow and fast Liberty corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "rtl" / "flow" / "config.mk"
TIMING = ROOT / "rtl" / "flow" / "timing.tcl"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TOOLS = ("make", "yosys", "openroad", "klayout")
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)\s*$", re.M)


class Failure(Exception):
    pass


def route_violations(log_text, report_text):
    """Violations left by detailed routing, from its log and its DRC report."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise Failure("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise Failure("the route log gives no violation count")
    count = int(counts[-1])

    # the report lists one 'violation type' line per violation
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed != count:
        raise Failure(f"the route log gives {count} violations and its DRC report lists {listed}")
    return count


def corner_slacks(text, corner):
    """Setup and hold slack of one corner's timing run."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise Failure(f"{corner}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise Failure(f"{corner}: cannot read {name} = {value}") from None
        # an unconstrained design reports an infinite slack
        if not abs(number) < 1e6:
            raise Failure(f"{corner}: {name} = {value}, nothing was timed")
        found[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise Failure(f"{corner}: no {name} in the timing report")
    return found


def worst(slacks):
    """Least setup and hold slack over every corner."""
    if not slacks:
        raise Failure("no corner was timed")
    return {
        name: min(corner[name] for corner in slacks.values())
        for name in ("setup_slack_ns", "hold_slack_ns")
    }


def run(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise Failure(f"{command[0]} exited with {result.returncode}, log {log}:\n" + "\n".join(tail))


def require(path):
    if not Path(path).is_file():
        raise Failure(f"missing {path}")
    return Path(path)


def flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise Failure("FLOW_HOME does not name the OpenROAD flow")
    if not pdk_root:
        raise Failure("PDK_ROOT is not set")
    for corner, name in LIBERTY.items():
        require(Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib", name))

    env = dict(os.environ, RIGHOLT_ROOT=str(ROOT), TMPDIR="/tmp")
    run(
        ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}"],
        work / "flow.log", env, work,
    )

    results = work / "results/sky130hd/righolt_seq/base"
    logs = work / "logs/sky130hd/righolt_seq/base"
    reports = work / "reports/sky130hd/righolt_seq/base"
    violations = route_violations(
        require(logs / "5_2_route.log").read_text(),
        require(reports / "5_route_drc.rpt").read_text(),
    )

    # one corner's Liberty in each session, as sign-off times them
    slacks = {}
    for corner, name in LIBERTY.items():
        corner_env = dict(
            env,
            SEQ_LIB=str(Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib", name)),
            SEQ_ODB=str(require(results / "6_final.odb")),
            SEQ_SDC=str(require(results / "6_final.sdc")),
            SEQ_SPEF=str(require(results / "6_final.spef")),
        )
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], log, corner_env, work)
        slacks[corner] = corner_slacks(log.read_text(), corner)
    return slacks, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder outside the project (default: a new one under /tmp)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES") or os.cpu_count() or 1))
    args = parser.parse_args(argv)

    for tool in TOOLS:
        if shutil.which(tool) is None:
            print(f"seq_flow: error: missing tool: {tool}", file=sys.stderr)
            return 1

    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="righolt_seq_flow_"))
    work = work.resolve()
    if work == ROOT or ROOT in work.parents:
        print(f"seq_flow: error: {work} lies inside the project", file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow folder {work}")

    try:
        slacks, violations = flow(work, args.cores)
    except Failure as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1

    for corner, figures in slacks.items():
        print(f"{corner} corner: setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns")
    for name, value in worst(slacks).items():
        print(f"{name} = {value:.3f}")
    print(f"violations = {violations}")

    # keep the logs beside the run's output, and a folder of our own only on failure
    out = os.environ.get("SIGNOFF_DIR")
    if out:
        for log in ["flow.log", "timing_slow.log", "timing_fast.log",
                    "logs/sky130hd/righolt_seq/base/5_2_route.log"]:
            shutil.copy(work / log, Path(out, Path(log).name))
    if not args.work:
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
