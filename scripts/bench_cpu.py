import argparse
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
SIMULATORS = {"ngspice"}


def descends(pid, root, parents):
    """Whether pid is root or one of its descendants, by the parent of each process."""
    seen = set()
    while pid not in seen:
        if pid == root:
            return True
        seen.add(pid)
        pid = parents.get(pid)
        if pid is None:
            return False
    return False


def simulators(root):
    """CPU seconds and working folder of every simulator below process root, by pid and start time."""
    parents, candidates = {}, {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"/proc/{entry.name}/stat") as file:
                # the command name may hold spaces, so the fields are counted after its ')'
                name, rest = file.read().split(" (", 1)[1].rsplit(")", 1)
            fields = rest.split()
            parents[int(entry.name)] = int(fields[1])
            if name in SIMULATORS:
                candidates[int(entry.name)] = (fields, os.readlink(f"/proc/{entry.name}/cwd"))
        except (OSError, ValueError, IndexError):
            continue
    found = {}
    for pid, (fields, cwd) in candidates.items():
        # a simulator that another command started on this machine is not CI's
        if descends(pid, root, parents):
            found[(pid, fields[19])] = (cwd, (int(fields[11]) + int(fields[12])) / TICKS)
    return found


def watch(args):
    # a process is charged with the last CPU time seen before it ended, so
    # each run loses at most one polling interval
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    seen = {}
    with open(args.log, "a") as log:
        while not stopped:
            current = simulators(args.under)
            for key in set(seen) - set(current):
                cwd, cpu = seen.pop(key)
                log.write(f"{cpu:.2f}\t{cwd}\n")
                log.flush()
            seen.update(current)
            time.sleep(args.interval)
        for cwd, cpu in seen.values():
            log.write(f"{cpu:.2f}\t{cwd}\n")
    return 0


def bench_of(cwd):
    """The configuration and bench of a sign-off run folder, such as righolt/spec/offset/tt_fast_1.0_sample_6."""
    parts = Path(cwd).parts
    if "spec" not in parts:
        return f"elsewhere {cwd}"
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 == len(parts):
        return f"elsewhere {cwd}"
    if "faults" in parts:
        # a planted fault runs in righolt/faults/NAME/run/spec/BENCH/...
        at = parts.index("faults")
        if 0 < at < len(parts) - 2:
            return f"{parts[at - 1]} fault {parts[at + 1]} {parts[index + 1]}"
    return f"{parts[index - 1]} {parts[index + 1]}"


def report(args):
    totals = defaultdict(float)
    runs = defaultdict(int)
    try:
        with open(args.log) as file:
            lines = [line.rstrip("\n").split("\t", 1) for line in file if line.strip()]
    except OSError as error:
        print(f"bench_cpu: cannot read {args.log}: {error}", file=sys.stderr)
        return 1
    for number, fields in enumerate(lines, 1):
        try:
            cpu, cwd = float(fields[0]), fields[1]
        except (IndexError, ValueError):
            print(f"bench_cpu: {args.log}:{number}: not a CPU time and a folder", file=sys.stderr)
            return 1
        key = bench_of(cwd)
        totals[key] += cpu
        runs[key] += 1
    if not totals:
        print(f"bench_cpu: {args.log} names no simulator run", file=sys.stderr)
        return 1

    print(f"{'configuration and bench':40} {'runs':>5} {'CPU min':>8} {'s per run':>10}")
    for key in sorted(totals, key=totals.get, reverse=True):
        print(f"{key[:40]:40} {runs[key]:5d} {totals[key] / 60:8.1f} {totals[key] / runs[key]:10.0f}")
    print(f"{'all simulator runs':40} {sum(runs.values()):5d} {sum(totals.values()) / 60:8.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/bench_cpu.py")
    commands = parser.add_subparsers(dest="command", required=True)
    watcher = commands.add_parser("watch", help="log each ngspice run's CPU time until SIGTERM")
    watcher.add_argument("log")
    watcher.add_argument("--under", type=int, required=True, help="count only simulators below this process")
    watcher.add_argument("--interval", type=float, default=0.2)
    reporter = commands.add_parser("report", help="CPU time by configuration and bench")
    reporter.add_argument("log")
    args = parser.parse_args(argv)
    return watch(args) if args.command == "watch" else report(args)


if __name__ == "__main__":
    sys.exit(main())
