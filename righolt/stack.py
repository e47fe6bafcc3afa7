"""Drain-source margin over VDSAT of the first stage's stack at full scale."""

import argparse
import os
import re
import subprocess
import sys

# the full-scale pattern: each pair's gates at VFG +- k * 0.4 V, opposite
# signs on the input and feedback pairs, as in closed-loop tracking
SWING = 0.4
NFET = "sky130_fd_pr__nfet_01v8"


class Failure(Exception):
    pass


def subckt_devices(text, name):
    """Instances of one subcircuit as (instance, nodes, model), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    ports = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports = fields[2:]
            continue
        if ports is None:
            continue
        if fields[0].lower() == ".ends":
            return ports, devices
        if fields[0][0] in "xX":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                raise Failure(f"{name}: cannot read instance line: {line}")
            devices.append((fields[0].lower(), words[:-1], words[-1]))
    if ports is None:
        raise Failure(f"no subcircuit {name}")
    raise Failure(f"{name}: no .ends")


def stack_devices(devices, drains=("A", "B"), tail_gate="VBN"):
    """nfets with a channel terminal at A or B, and every nfet gated by VBN."""
    chosen = []
    for instance, nodes, model in devices:
        if model != NFET:
            continue
        if len(nodes) != 4:
            raise Failure(f"{instance}: {len(nodes)} terminals on an nfet")
        drain, gate, source, _ = nodes
        if drain == source:
            continue
        if drain in drains or source in drains or gate == tail_gate:
            chosen.append(instance)
    return chosen


def deck(header, netlist, root, stage1, cmfb, k, fast, sign):
    probes = [f"@m.xs1.{name}.m{NFET}" for name in stage1] + [f"@m.xcm.{name}.m{NFET}" for name in cmfb]
    prints = "\n".join(f"print {probe}[vds] {probe}[vdsat]" for probe in probes)
    swing = sign * k * SWING
    return f"""* righolt stack at the full-scale pattern
.include {header}
.include {netlist}
.include {root}/circuits/righolt_bias.spice
.include {root}/circuits/righolt_cmfb.spice
.param fast={fast}
Vdd VDD 0 {{vdd}}
Vref VREF 0 {{vdd}}
Ibias VREF IBIAS 10u
Rbias VREF IBIAS 10meg
Vfast FAST 0 {{fast*vdd}}
Vpd PD 0 0
Vrst FGRST 0 0
Vsel SEL 0 {{vdd}}
Xbias IBIAS FAST PD FGRST VBN VFG VDD 0 righolt_bias
Bg1p FG1P 0 v = v(vfg) + {swing}
Bg1n FG1N 0 v = v(vfg) - {swing}
Bg2p FG2P 0 v = v(vfg) - {swing}
Bg2n FG2N 0 v = v(vfg) + {swing}
Xs1 FG1P FG1N FG2P FG2N VBN FAST A B Y VDD 0 righolt_stage1
Xcm VFG VFG VBN FAST SEL 0 OUTP OUTN A B CMC VDD 0 righolt_cmfb
Vop OUTP 0 0.9
Von OUTN 0 0.9
.control
set num_threads=1
op
print v(a) v(vfg)
{prints}
.endc
.end
"""


def margins(text, names):
    """Margins in mV from ngspice's printed vds and vdsat of each named probe."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(@\S+)\[(vds|vdsat)\]\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[(match.group(1).lower(), match.group(2))] = float(match.group(3))
            except ValueError:
                raise Failure(f"not a number: {line.strip()}")
    result = {}
    for name, probe in names:
        try:
            vds, vdsat = values[(probe.lower(), "vds")], values[(probe.lower(), "vdsat")]
        except KeyError:
            raise Failure(f"no vds or vdsat printed for {name}")
        result[name] = (abs(vds) - vdsat) * 1000
    return result


def smallest(found):
    """The (margin, name, sign) with the least margin; found must not be empty."""
    if not found:
        raise Failure("no margin to judge")
    return min(found, key=lambda item: item[0])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="righolt.stack")
    parser.add_argument("--k", type=float, default=0.27, help="divider coupling of the pairs' gates")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        fast = environment("SIGNOFF_FAST")
        try:
            with open(netlist) as file:
                _, stage1_all = subckt_devices(file.read(), "righolt_stage1")
            with open(os.path.join(root, "circuits", "righolt_cmfb.spice")) as file:
                _, cmfb_all = subckt_devices(file.read(), "righolt_cmfb")
        except OSError as error:
            raise Failure(str(error))
        stage1 = stack_devices(stage1_all)
        cmfb = stack_devices(cmfb_all, tail_gate=None)
        if not stage1 or not cmfb:
            raise Failure("no stack devices found")
        names = [(f"xstage1.{name}", f"@m.xs1.{name}.m{NFET}") for name in stage1]
        names += [(f"xcmfb.{name}", f"@m.xcm.{name}.m{NFET}") for name in cmfb]

        found = []
        for sign in (1, -1):
            path = os.path.join(folder, f"stack_{'pos' if sign > 0 else 'neg'}.sp")
            with open(path, "w") as file:
                file.write(deck(header, netlist, root, stage1, cmfb, args.k, fast, sign))
            run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
            with open(path[:-3] + ".log", "w") as file:
                file.write(run.stdout + run.stderr)
            if run.returncode != 0 or "rror" in run.stdout + run.stderr:
                raise Failure(f"ngspice failed on {path}")
            found += [(margin, name, sign) for name, margin in margins(run.stdout, names).items()]
        margin, name, sign = smallest(found)
    except Failure as error:
        print(f"stack: {error}", file=sys.stderr)
        return 1

    print(f"stack limited by {name} at the {'positive' if sign > 0 else 'negative'} full-scale peak")
    print(f"stack_margin_mv = {margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
