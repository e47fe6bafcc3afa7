import argparse
import csv
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CLOCK_HZ = {"fast": 10e6, "slow": 2e6}
RECORD = 64
BIN = 7
DROOP_TIMES = ["1ms", "1s", "1000s"]
VCM = 0.9
CM_LOST = 0.1


class Failure(Exception):
    pass


# configuration

def read_config(path, seen=None):
    seen = seen or set()
    path = Path(path)
    if path.resolve() in seen:
        raise Failure(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")

    config = {"spec": [], "bench": [], "corner": []}
    include = data.get("include")
    if include:
        # include paths are relative to the project's root
        parent = read_config(path.parents[1] / include, seen)
        for key in config:
            config[key] += parent[key]
    for key in config:
        config[key] += data.get(key, [])
    return config


def bench_option(config, bench, option):
    for entry in config["bench"]:
        if entry["name"] == bench:
            words = shlex.split(entry.get("post", ""))
            if option in words and words.index(option) + 1 < len(words):
                return float(words[words.index(option) + 1])
    raise Failure(f"bench {bench} has no {option} in its post step")


def corner_vdd(config, name):
    for corner in config["corner"]:
        if corner["name"] == name:
            return float(corner["vdd"])
    raise Failure(f"no corner named {name}")


# figures and margins

def read_values(path):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Failure(f"cannot read {path}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise Failure(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise Failure(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise Failure(f"{path}:{number}: value {text!r} is not a number")
        if not math.isfinite(value) or not row or not where:
            raise Failure(f"{path}:{number}: incomplete row")
        values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise Failure(f"{path}: no figures")
    return values


def margin(value, low=None, high=None):
    if low is None and high is None:
        raise Failure("a row without min or max has no margin")
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def worst(values, low=None, high=None):
    if not values:
        raise Failure("no values to pick the worst from")
    return min(values, key=lambda entry: margin(entry["value"], low, high))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    else:
        text = f"at most {number(high)}{unit}"
    if row.get("statistic"):
        text += f" ({row['statistic'].replace('3sigma', '3 sigma')})"
    return text


def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def signed(value):
    return ("+" if value >= 0 else "") + number(value)


def where_text(where):
    base, _, statistic = where.partition(", ")
    words = base.split()
    parts = [words[0]]
    for word in words[1:]:
        if word == "fast=1":
            parts.append("fast")
        elif word == "fast=0":
            parts.append("slow")
        elif word.startswith("fast="):
            raise Failure(f"range {word!r} is neither fast nor slow")
        elif word == "sample":
            continue
        else:
            parts.append(f"sample {word}")
    if statistic:
        parts.append(statistic.replace("3sigma", "3 sigma"))
    return ", ".join(parts)


# where the figures were simulated

def run_folders(run, bench, where):
    base, _, statistic = where.partition(", ")
    name = base.replace("=", "_").replace(" ", "_")
    folder = run / "spec" / bench
    if statistic:
        match = re.fullmatch(r"\S+ of (\d+) samples", statistic)
        if not match:
            raise Failure(f"unknown statistic {statistic!r} at {where}")
        found = sorted(folder.glob(f"{name}_sample_*"))
        if len(found) != int(match.group(1)):
            raise Failure(f"{folder}: {len(found)} runs for {where}, {match.group(1)} expected")
        return found
    if not (folder / name).is_dir():
        raise Failure(f"no run folder {folder / name} for {where}")
    return [folder / name]


def extracted_cells(netlist):
    try:
        with open(netlist) as file:
            text = file.read()
    except OSError as error:
        raise Failure(f"cannot read {netlist}: {error}")
    return sorted(set(re.findall(r"^\* (\S+), extracted by ", text, flags=re.MULTILINE)))


def source_of(run, row, where):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    cells = set()
    for folder in run_folders(run, bench, where):
        found = extracted_cells(folder / "cells.spice")
        if cells and set(found) != cells:
            raise Failure(f"{folder}: extracted cells differ between runs of {where}")
        cells = set(found)
    return f"extracted {', '.join(sorted(cells))}" if cells else "schematic"


# the row table

def spec_items(report):
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise Failure("report.json has no spec check")
    return {item["name"]: item for item in items}


def row_results(run, config, values, report):
    items = spec_items(report)
    figures = report.get("figures", {})
    results = []
    for row in config["spec"]:
        low, high = row.get("min"), row.get("max")
        entries = [value for value in values if value["row"] == row["name"]]
        result = {"row": row, "lines": [], "worst": None}
        if not entries:
            item = items.get(row["name"])
            if item and item["status"] == "pass":
                raise Failure(f"row {row['name']} passed in the report but has no figure")
            result["reason"] = item["text"] if item else "no figure in the run"
            results.append(result)
            continue

        # one line per corner and range, every value of that run on it
        wheres = list(dict.fromkeys(entry["where"] for entry in entries))
        for where in wheres:
            group = [entry for entry in entries if entry["where"] == where]
            bad = worst(group, low, high)
            result["lines"].append({
                "where": where,
                "values": [entry["value"] for entry in group],
                "margin": margin(bad["value"], low, high),
                "source": source_of(run, row, where),
            })
        result["worst"] = worst(entries, low, high)
        result["margin"] = margin(result["worst"]["value"], low, high)

        # the datasheet must not disagree with the sign-off's own verdict
        expected = figures.get(f"spec.{row['name']}")
        if expected is not None and not math.isclose(expected, result["worst"]["value"], rel_tol=1e-6, abs_tol=1e-9):
            raise Failure(f"row {row['name']}: worst {result['worst']['value']} but the report gives {expected}")
        item = items.get(row["name"])
        if item and item["status"] in ("pass", "fail") and (item["status"] == "pass") != (result["margin"] >= 0):
            raise Failure(f"row {row['name']}: margin {result['margin']} but the report says {item['status']}")
        results.append(result)
    return results


def status(result):
    stretch = " (stretch)" if result["row"].get("stretch") else ""
    if result["worst"] is None:
        return "not measured" + stretch
    return ("met" if result["margin"] >= 0 else "missed") + stretch


def line_status(line, row):
    stretch = " (stretch)" if row.get("stretch") else ""
    return ("met" if line["margin"] >= 0 else "missed") + stretch


def unit_of(row):
    return f" {row['unit']}" if row.get("unit") else ""


# the locked rows say "within 0.1%" without saying of what, and their
# benches hold one input level and one step direction
READING = {
    "settling": "1 mV, which is 0.1% of 1 V, from the held value, timed from PHI's rise "
                "on the step bench's rising step from -0.5 V to +0.5 V differential",
    "wake": "1 mV, which is 0.1% of 1 V, from the settled held value, with +0.5 V differential at the input",
}


def about_text(row):
    reading = READING.get(row["name"])
    return f"{row['about']} ({reading})" if reading else row["about"]


def summary_table(results):
    lines = [
        "| Row | Limit | Worst figure | Where | Margin | Status | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        row = result["row"]
        if result["worst"] is None:
            lines.append(f"| {about_text(row)} | {limit_text(row)} | not measured ({result['reason']}) | | | {status(result)} | |")
            continue
        sources = sorted(set(line["source"] for line in result["lines"]))
        lines.append(
            f"| {about_text(row)} | {limit_text(row)} | {number(result['worst']['value'])}{unit_of(row)} "
            f"| {where_text(result['worst']['where'])} | {signed(result['margin'])}{unit_of(row)} | {status(result)} "
            f"| {'; '.join(sources)} |"
        )
    return lines


def corner_table(results):
    lines = [
        "| Row | Where | Figure | Limit | Margin | Status | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        row = result["row"]
        for line in result["lines"]:
            figure = ", ".join(number(value) for value in line["values"]) + unit_of(row)
            lines.append(
                f"| {row['name']} | {where_text(line['where'])} | {figure} | {limit_text(row)} "
                f"| {signed(line['margin'])}{unit_of(row)} | {line_status(line, row)} | {line['source']} |"
            )
    return lines


# the run's checkout

def git(root, *args, binary=False):
    result = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    if result.returncode != 0:
        raise Failure(f"git {' '.join(args)} in {root}: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode().strip()


def identify(root, inputs, depth=200):
    tracked, generated = {}, []
    for path, digest in inputs.items():
        normal = os.path.normpath(path)
        (generated.append(normal) if normal.startswith("build/") else tracked.__setitem__(normal, digest))
    if not tracked:
        raise Failure("report.json lists no input files of the checkout")

    head = git(root, "rev-parse", "HEAD")
    digests = {}

    def matches(commit):
        listing = git(root, "ls-tree", "-r", commit, "--", *tracked)
        blobs = {}
        for entry in listing.splitlines():
            meta, path = entry.split("\t", 1)
            blobs[path] = meta.split()[2]
        different = []
        for path, digest in tracked.items():
            blob = blobs.get(path)
            if blob and blob not in digests:
                digests[blob] = hashlib.sha256(git(root, "cat-file", "blob", blob, binary=True)).hexdigest()
            if not blob or digests[blob] != digest:
                different.append(path)
        return different

    for commit in git(root, "rev-list", f"--max-count={depth}", "HEAD").split():
        if not matches(commit):
            return {"commit": commit, "head": head, "clean": True, "tracked": len(tracked),
                    "generated": sorted(generated), "different": []}
    return {"commit": head, "head": head, "clean": False, "tracked": len(tracked),
            "generated": sorted(generated), "different": matches(head)}


def checkout_of(run):
    run = Path(run).resolve()
    if run.parent.name == "signoff" and run.parents[1].name == "build":
        return run.parents[2]
    raise Failure(f"{run} is not a build/signoff/NAME folder of a checkout; give --checkout")


def run_text(identity, report):
    short = identity["commit"][:7]
    text = (
        f"The figures come from a whole sign-off run (signoff {report.get('version', '?')}, "
        f"verdict {report.get('verdict', '?')}) of commit {short}. "
    )
    if identity["clean"]:
        text += f"Its {identity['tracked']} input files that git tracks match that commit exactly, so the checkout was clean"
        if identity["commit"] != identity["head"]:
            text += f" (the checkout has since moved to {identity['head'][:7]})"
        text += ". "
    else:
        text += (
            f"Its inputs match no recent commit, so the checkout was modified. "
            f"These files differ from {short}: {', '.join(identity['different'])}. "
        )
    if identity["generated"]:
        text += f"The generated inputs ({', '.join(identity['generated'])}) were built in that checkout."
    return text


# the floating gates at DC

def printed_figures(log):
    try:
        with open(log) as file:
            text = file.read()
    except OSError as error:
        raise Failure(f"cannot read {log}: {error}")
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", text, flags=re.MULTILINE):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            raise Failure(f"{log}: {name} = {value} is not a number")
    return figures


def single(run, name):
    # a name printed twice with two values is ambiguous
    found = run["figures"].get(name)
    if not found:
        raise Failure(f"{run['folder']}: no {name} in run.log")
    if any(value != found[0] for value in found):
        raise Failure(f"{run['folder']}: {name} printed with different values")
    return found[0]


def read_stamp(folder):
    try:
        lines = (Path(folder) / "checkout.txt").read_text().splitlines()
    except OSError as error:
        raise Failure(f"no checkout stamp in {folder}: {error}")
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0]):
        raise Failure(f"{folder}/checkout.txt does not start with a commit")
    return {"commit": lines[0], "changed": [line for line in lines[1:] if line.strip()]}


def scratch_runs(folder, bench):
    found = sorted(Path(folder).glob(f"*/spec/{bench}/*/run.log"))
    if not found:
        raise Failure(f"no {bench} run under {folder}")
    runs = []
    for log in found:
        runs.append({
            "name": log.parent.name,
            "folder": log.parent,
            "stamp": read_stamp(log.parents[3]),
            "figures": printed_figures(log),
        })
    return runs


def droop_lines(runs):
    lines = [
        "| Corner | Range | Held level | Within 0.1% for | Drift after 1 ms | 1 s | 1000 s | Output common mode after 1000 s |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        corner, bench_range = corner_range(run["name"])
        drifts = " | ".join(f"{signed(single(run, f'drift_mv_{time}'))} mV" for time in DROOP_TIMES)
        lines.append(
            f"| {corner} | {bench_range} | {single(run, 'held_v'):.4f} V | {duration(single(run, 'droop_s'))} "
            f"| {drifts} | {final_cm(run):.3f} V |"
        )
    return lines


def final_cm(run):
    return single(run, "held_cm_v") + single(run, "cm_drift_mv_1000s") / 1e3


def droop_summary(runs):
    shortest = min(runs, key=lambda run: single(run, "droop_s"))
    text = (
        f"A held level stays within 0.1% for {duration(single(shortest, 'droop_s'))} at "
        f"{', '.join(corner_range(shortest['name']))} range, the shortest of these runs."
    )
    lost = [run for run in runs if abs(final_cm(run) - VCM) > CM_LOST]
    if lost:
        names = [" ".join(corner_range(run["name"])) for run in lost]
        names = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        text += (
            f" In the {'run' if len(lost) == 1 else 'runs'} at {names} the output common mode ends more than "
            f"{CM_LOST * 1e3:.0f} mV from VCM after 1000 s. "
            "An input must not be held constant for longer than the time within 0.1%."
        )
    return text


def missing_corners(runs, corners):
    done = set(corner_range(run["name"])[0] for run in runs)
    missing = [corner for corner in corners if corner not in done]
    if not missing:
        return ""
    return f" No droop run was made at {', '.join(missing)}."


def corner_range(name):
    match = re.fullmatch(r"(\w+?)_fast_([01])(\.0)?", name)
    if not match:
        raise Failure(f"run folder {name} does not name a corner and range")
    return match.group(1), "fast" if match.group(2) == "1" else "slow"


def duration(seconds):
    if seconds >= 1:
        return f"{seconds:.3g} s"
    if seconds >= 1e-3:
        return f"{seconds * 1e3:.3g} ms"
    return f"{seconds * 1e6:.3g} us"


def stamp_text(stamps):
    commits = sorted(set(stamp["commit"][:7] for stamp in stamps))
    changed = sorted(set(line for stamp in stamps for line in stamp["changed"]))
    text = f"commit {', '.join(commits)}"
    if changed:
        return text + f" with uncommitted changes ({'; '.join(changed)})"
    return text + ", clean"


# the model

def model_figures(command, mode, corner, fin):
    argv = shlex.split(command) + ["--mode", mode, "--corner", corner, "--fin", repr(fin)]
    try:
        result = subprocess.run(argv, capture_output=True, text=True, cwd=ROOT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"model {' '.join(argv)}: {error}")
    if result.returncode != 0:
        raise Failure(f"model {' '.join(argv)} exited {result.returncode}: {result.stderr.strip()[-300:]}")

    figures = {}
    for line in result.stdout.splitlines():
        # the model says on a note line that its noise is an estimate
        if not line.strip() or line.startswith("note: "):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.+?)\s*", line)
        if not match:
            raise Failure(f"model printed a line that is not name = value: {line!r}")
        figures[match.group(1)] = match.group(2)
    values = {}
    for name in ("sfdr_db", "noise_uv"):
        if name not in figures:
            raise Failure(f"model {mode} {corner} printed no {name}")
        try:
            values[name] = float(figures[name].split()[0])
        except ValueError:
            raise Failure(f"model {mode} {corner}: {name} = {figures[name]} is not a number")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise Failure(f"model {mode} {corner}: {name} = {values[name]} is not a positive figure")
    return values


def fin_of(mode):
    return BIN / RECORD * CLOCK_HZ[mode]


def model_lines(command, corners):
    lines = [
        "| Corner | SFDR, slow range | SFDR, fast range | Noise, slow range (estimate) | Noise, fast range (estimate) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        slow = model_figures(command, "slow", corner, fin_of("slow"))
        fast = model_figures(command, "fast", corner, fin_of("fast"))
        lines.append(
            f"| {corner} | {slow['sfdr_db']:.1f} dBc | {fast['sfdr_db']:.1f} dBc "
            f"| {slow['noise_uv']:.0f} uVrms | {fast['noise_uv']:.0f} uVrms |"
        )
    return lines


# the README's parts

def readme_parts(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    intro = re.search(r"^# \w+\n\n(.+?)\n\n```", text, flags=re.DOTALL | re.MULTILINE)
    pins = re.search(r"^## Pins\n\n(\|.+?)\n\n", text, flags=re.DOTALL | re.MULTILINE)
    if not intro or not pins:
        raise Failure(f"{path}: no introduction or no Pins table")
    return " ".join(intro.group(1).split()), pins.group(1)


# the document

def read_report(run):
    run = Path(run)
    if not run.is_dir():
        raise Failure(f"no sign-off run in {run}: run make test (or signoff run signoff/righolt.toml), or give RUN=folder")
    try:
        with open(run / "report.json") as file:
            report = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise Failure(f"cannot read {run / 'report.json'}: {error}")
    if not isinstance(report, dict) or "inputs" not in report:
        raise Failure(f"{run / 'report.json'} has no inputs")
    return report


def build(args):
    import sheet_plots

    run = Path(args.run)
    report = read_report(run)
    checkout = Path(args.checkout) if args.checkout else checkout_of(run)
    config = read_config(checkout / "signoff" / f"{run.name}.toml")
    values = read_values(run / "spec" / "values.csv")
    results = row_results(run, config, values, report)
    identity = identify(checkout, report["inputs"])
    commit = identity["commit"][:7]
    intro, pins = readme_parts(ROOT / "README.md")
    droops = scratch_runs(args.droop, "droop")
    loops = scratch_runs(args.loop, "loop_ac")
    corners = [corner["name"] for corner in config["corner"]]
    model = None if args.model == "none" else model_lines(args.model, corners)

    out = Path(args.out)
    pictures = out.parent
    plots = sheet_plots.Plots(run, config, values, pictures)
    spectrum = plots.spectrum(f"sign-off run of {commit}, sfdr bench at tt")
    step = plots.step(f"sign-off run of {commit}, step bench at tt")
    wake = plots.wake(f"sign-off run of {commit}, wake bench at tt")
    loop = plots.loop(loops, "loop_ac run at tt, " + stamp_text([run["stamp"] for run in loops]))
    droop = plots.droop(droops, "droop bench, " + stamp_text([run["stamp"] for run in droops]))

    text = [
        f"<!-- Generated by `{args.command}` (scripts/datasheet.py); edit the generator and rerun it, not this file. -->",
        "# Righolt datasheet",
        "",
        intro,
        "",
        "## Pins",
        "",
        pins,
        "",
        "## Performance",
        "",
        run_text(identity, report),
        "",
        source_paragraph(results, values),
        "",
        "The margin is the distance to the nearer limit, positive when the figure meets it. "
        "A row with a 3 sigma statistic shows the mean minus and plus three sigma of its mismatch samples.",
        "",
        "### Summary",
        "",
        *summary_table(results),
        "",
        *reading_text(),
        "### Every corner and range",
        "",
        "Where one run prints a figure more than once, every value is listed and the worst sets the margin. "
        "The loop bench prints the tracking-loop margin with the next stage's switch open and then closed, "
        "and the common-mode margin for both of these and for hold.",
        "",
        *corner_table(results),
        "",
        "## Floating gates at DC",
        "",
        "Each input gate is a capacitive divider whose DC level is held only by pseudo-resistors, "
        "one unit to VFG and three from its own plate. "
        "A level held at the input for longer than their time constant therefore drifts at the output, "
        "as each gate moves from the capacitive division towards the level that the pseudo-resistors "
        "and the leakage of its switches set. "
        "The sign-off benches last a few microseconds and cannot show this.",
        "",
        "The droop bench (benches/droop.sp) wakes the IP with +0.8 V differential at the input, "
        "stops CLK high after 20 clocks so that the loop tracks continuously, and runs on to 1000 s. "
        "The time within 0.1% is measured from the level tracked 10 us into the run. "
        "A held sample is the tracked level at the end of a track phase, so it drifts in the same way, "
        "apart from a constant pedestal. "
        "The run uses a gmin of 1e-15 S, because the default of 1e-12 S across every junction outweighs "
        "the pseudo-resistors and sets the drift itself, and Gear integration. "
        "Where the time within 0.1% is seconds long it depends on the integration method by up to a factor of two, "
        "so it gives an order of magnitude (design failures, Held levels at DC). "
        f"The figures come from `make datasheet` runs of {stamp_text([run['stamp'] for run in droops])}, "
        f"through `signoff sim` on a scratch configuration, with {runs_source(droops)}.",
        "",
        *droop_lines(droops),
        "",
        droop_summary(droops) + missing_corners(droops, corners),
        "",
        f"![Drift of the held level]({droop})",
        "",
        "## Model",
        "",
    ]
    if model is None:
        text += [
            "The Python model is not built, so this section holds no figures yet. "
            "It will give the slow range's SFDR and the estimated integrated output noise at every corner.",
            "",
        ]
    else:
        text += [
            f"The Python model (`{args.model}`) gives the slow range's SFDR at bin {BIN} of a {RECORD}-sample "
            f"record ({fin_of('slow') / 1e3:.2f} kHz at 2 MHz) and the integrated output noise, "
            "which is an estimate from .noise, because ngspice has no periodic noise analysis. "
            f"The fast range is at {fin_of('fast') / 1e6:.5g} MHz. The model was run on the checkout of this datasheet.",
            "",
            *model,
            "",
        ]
    text += [
        "## Plots",
        "",
        "### Output spectrum",
        "",
        f"The last {RECORD} held samples marked valid by READY in the sfdr run at tt (sign-off run of {commit}, "
        f"{source_text(run, 'sfdr', 'tt')}), at the next stage's capacitors. "
        f"The SFDR of this record is {plots.sfdr:.1f} dBc.",
        "",
        f"![Output spectrum at tt]({spectrum})",
        "",
        "### Step response",
        "",
        "The differential output for the rising 1 V step of the step bench (-0.5 V to +0.5 V differential) "
        f"at tt (sign-off run of {commit}, {source_text(run, 'step', 'tt')}). "
        "The band is 1 mV either side of the held value.",
        "",
        f"![Step response at tt]({step})",
        "",
        "### Wake-up",
        "",
        f"The next stage's differential sample, the output common mode and READY after the release of PD "
        f"in the wake bench at tt, with +0.5 V differential at the input (sign-off run of {commit}, "
        f"{source_text(run, 'wake', 'tt')}). "
        "The dashed line marks the wake figure, from which the held output stays within 1 mV of its settled value.",
        "",
        f"![Wake-up at tt]({wake})",
        "",
        "### Loop gain",
        "",
        "The sign-off's loop bench keeps no AC data, so a copy of its deck that writes the tracking loop's "
        "gain T was run at tt in both ranges "
        f"(`make datasheet`, {stamp_text([run['stamp'] for run in loops])}, {runs_source(loops)}). "
        f"{plots.loop_text}",
        "",
        f"![Tracking loop gain at tt]({loop})",
        "",
        "### Layout",
        "",
        "The first stage (righolt_stage1) as drawn by layout/righolt_stage1.tcl, pictured by `make layout-png`.",
        "",
        "![First stage layout](layout.png)",
        "",
    ]
    out.write_text("\n".join(text))


def reading_text():
    return [
        "A falling step, which the step bench does not run, settles more slowly at the hot corners "
        "and comes close to the 45 ns limit with ss devices at 1.9 V and 85 C. No run here gives its figure.",
        "",
        "The wake figure is the end of the first hold phase that READY marks and after which every held sample "
        "stays within 1 mV of the settled value, so it never comes before READY. "
        "With a full-scale input READY marks held samples more than 1 mV off at ss_cold, "
        "after the first release and after FAST is lowered with the clock at 2 MHz and raised again "
        "with it at 10 MHz, and with ff devices at 1.7 V and 85 C. "
        "This error follows the output common mode after READY and grows with the input level. "
        "At ss_cold with a full-scale input the held output also enters the 1 mV band only after READY, "
        "so the wake time there is longer than the wake row gives. "
        "Only the fullscale bench wakes the IP with a full-scale input, in the slow range and against 20 mV, "
        "so no run here gives these cases a figure.",
        "",
    ]


def source_paragraph(results, values):
    by_source = {}
    for result in results:
        for line in result["lines"]:
            by_source.setdefault(line["source"], set()).add(result["row"]["name"])
    text = "The source of each figure is read from the netlist that its run simulated."
    for source, rows in sorted(by_source.items()):
        if source.startswith("extracted"):
            cells = source.removeprefix("extracted ")
            text += f" The runs of {len(rows)} rows took {cells} from its extracted layout and the other blocks as schematics."
        elif source == "model":
            text += f" The rows {', '.join(sorted(rows))} come from the model."
        else:
            text += f" The runs of {', '.join(sorted(rows))} are {source} alone."
    labelled = {(value["row"], value["where"]): value["netlist"] for value in values}
    wrong = sorted(set(
        result["row"]["name"] for result in results for line in result["lines"]
        if line["source"].startswith("extracted") and labelled.get((result["row"]["name"], line["where"])) == "schematic"
    ))
    if wrong:
        text += (
            f" The sign-off's own table labels {len(wrong)} rows as simulated on the schematic, "
            "although their runs took the extracted layout."
        )
    return text


def runs_source(runs):
    found = set(tuple(extracted_cells(run["folder"] / "cells.spice")) for run in runs)
    if len(found) != 1:
        raise Failure("the scratch runs simulated different netlists")
    cells = found.pop()
    return f"{', '.join(cells)} extracted" if cells else "every block as a schematic"


def source_text(run, bench, where):
    cells = extracted_cells(run_folders(run, bench, where)[0] / "cells.spice")
    return f"{', '.join(cells)} extracted" if cells else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet.py")
    parser.add_argument("--run", default="build/signoff/righolt")
    parser.add_argument("--checkout", help="the checkout the run was made in (default: three levels up)")
    parser.add_argument("--droop", default="build/datasheet/droop")
    parser.add_argument("--loop", default="build/datasheet/loop")
    parser.add_argument("--model", default="python3 -m righolt.model",
                        help="the model's command, or none to mark its section as not built")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--command", default="make datasheet")
    args = parser.parse_args(argv)
    try:
        build(args)
    except Failure as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
