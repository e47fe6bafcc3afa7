import argparse
import math
import os
import subprocess
import sys
from types import SimpleNamespace

import numpy as np

from righolt import measure, model, post

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = ("fast", "slow")

# pair sweep on the gates, beyond the full-scale k * 0.8 V with room for the
# loop's error at the start of a track phase
PAIR_SPAN = 0.4
PAIR_STEP = 0.005
DRIVE_SPAN = 0.9
DRIVE_STEP = 0.05
RAMP_CLOCKS = 32
SLOPE_WINDOW = 2e-9
NOISE_BAND = (1e4, 1e10)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class Failure(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"{name} is not set")
    return value


def includes(header, netlist, root):
    cells = os.path.join(environment("PDK_ROOT"), KIT_CELLS)
    return f""".include {header}
.include {netlist}
.include {root}/circuits/righolt.spice
.include {cells}
.include {root}/benches/fixture.spice
"""


# the analog blocks wired as in righolt_analog, with the sequencer's settled
# outputs; the feedback plates can be broken by ld and cd as in the loop
# bench, and the floating gates take their DC point from noiseless resistors
# in the ratio of their capacitors
LOOP = """.subckt model_loop INP INN VCM IBIAS CLK FAST HX VDD INJP INJN OUTP OUTN PHI HOLD CAPP CAPN
+ params: ld=1n cd=1e-18
Xbias IBIAS FAST 0 0 VBN VFG VDD 0 righolt_bias
Xfgate INP INN FBP FBN VCM VFG 0 VDD VDD FG1P FG1N FG2P FG2N FGCM FGREF VDD 0 righolt_fgate
Xstage1 FG1P FG1N FG2P FG2N VBN FAST A B Y VDD 0 righolt_stage1
Xstage2 A B Y PHI PHINO VDD VDD CMC VBN FAST OUTP OUTN VDD 0 righolt_stage2
Xcmfb FGCM FGREF VBN FAST VDD PHI OUTP OUTN A B CMC VDD 0 righolt_cmfb
Xclkgen CLK 0 PHI PHIB PHINO PHINOB HOLD CLKQ VDD 0 righolt_clkgen
Cw_outp OUTP 0 30f
Cw_outn OUTN 0 30f
Cw_a A 0 10f
Cw_b B 0 10f
Cw_phi PHI 0 10f
Cw_phino PHINO 0 10f
Cw_vfg VFG 0 30f
Cw_cmc CMC 0 10f
Lbp OUTP FBP {ld}
Lbn OUTN FBN {ld}
Cip FBP INJP {cd}
Cin FBN INJN {cd}
Rg1p FG1P VFG 1g noisy=0
Rg1n FG1N VFG 1g noisy=0
Rg2p FG2P VFG 1g noisy=0
Rg2n FG2N VFG 1g noisy=0
Rgcm FGCM VFG 1g noisy=0
Rgrf FGREF VFG 1g noisy=0
Rp1p INP FG1P 3g noisy=0
Rp1n INN FG1N 3g noisy=0
Rp2p FBN FG2P 3g noisy=0
Rp2n FBP FG2N 3g noisy=0
Rpcp FBP FGCM 2g noisy=0
Rpcn FBN FGCM 2g noisy=0
Rprf VCM FGREF 1g noisy=0
Xload OUTP OUTN CAPP CAPN HX VDD 0 righolt_nextstage
.ends model_loop
"""


def copy(name, clock, inputs, hx, inject=("0", "0"), params=""):
    """One model_loop with its own bias current, references and source resistors."""
    p, n = inputs
    return f"""Ib{name} VREF IB{name} 10u
Rb{name} VREF IB{name} 10meg
Rcm{name} VCMS VCM{name} 1k
Rclk{name} {clock} CLK{name} 50
Rfs{name} FASTS FAST{name} 50
Rip{name} {p} INP{name} 50
Rin{name} {n} INN{name} 50
X{name} INP{name} INN{name} VCM{name} IB{name} CLK{name} FAST{name} {hx} VDD {inject[0]} {inject[1]}
+ OP{name} ON{name} PHI{name} HOLD{name} CAPP{name} CAPN{name} model_loop {params}
"""


def sources(vdd, fast):
    return f""".param fast={fast}
Vdd VDD 0 {vdd}
Vref VREF 0 {vdd}
Vcm VCMS 0 0.9
Vfast FASTS 0 {{fast*vdd}}
"""


def pair_deck(head, vdd, fast):
    points = int(round(2 * PAIR_SPAN / PAIR_STEP))
    return f"""* righolt model: transfer curve of one input pair
{head}
.param fast={fast}
Vdd VDD 0 {vdd}
Vref VREF 0 {vdd}
Ibias VREF IBIAS 10u
Rbias VREF IBIAS 10meg
Vfast FAST 0 {{fast*vdd}}
Vpd PD 0 0
Vrst FGRST 0 0
Vsel SEL 0 {vdd}
Vd VD 0 0
Xbias IBIAS FAST PD FGRST VBN VFG VDD 0 righolt_bias
Bg1p FG1P 0 v = v(vfg) + v(vd)/2
Bg1n FG1N 0 v = v(vfg) - v(vd)/2
Bg2 FG2 0 v = v(vfg)
Xs1 FG1P FG1N FG2 FG2 VBN FAST A B Y VDD 0 righolt_stage1
Xcm VFG VFG VBN FAST SEL 0 OUTP OUTN A B CMC VDD 0 righolt_cmfb
Vop OUTP 0 0.9
Von OUTN 0 0.9
* A and B held on Y, so the sources carry the pair's differential current
Va A Y 0
Vb B Y 0
.options klu
.control
set num_threads=1
dc vd {-PAIR_SPAN} {PAIR_SPAN} {2 * PAIR_SPAN / points}
let pair = i(vb) - i(va)
set wr_singlescale
set wr_vecnames
wrdata pair.dat pair
.endc
.end
"""


def gain_deck(head, vdd, fast):
    return f"""* righolt model: loop gain
{head}
{LOOP}
{sources(vdd, fast)}
Vclk CLKS 0 {vdd}
Vinjp INJP 0 dc 0 ac 0.5
Vinjn INJN 0 dc 0 ac 0.5 180

* tracking loop broken at the feedback plates
{copy("ol", "CLKS", ("VCMS", "VCMS"), "0", ("INJP", "INJN"), "ld=1e6 cd=1")}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let t = -(v(opol)-v(onol))/(v(xol.fbp)-v(xol.fbn))
let t_re = real(t)
let t_im = imag(t)
wrdata gain.dat t_re t_im
.endc
.end
"""


def loop_deck(head, vdd, fast):
    low, high = NOISE_BAND
    return f"""* righolt model: closed loop, noise and output drive
{head}
{LOOP}
{sources(vdd, fast)}
Vclk CLKS 0 {vdd}
Vd VD 0 dc 0 ac 1
Ep SP VCMS VD 0 0.5
En SN VCMS VD 0 -0.5

* closed loop in track, next stage's switch open
{copy("cl", "CLKS", ("SP", "SN"), "0")}
* no klu, because ngspice runs no .noise with it
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let kin = (v(xcl.fg1p)-v(xcl.fg1n))/(v(inpcl)-v(inncl))
let kfb = (v(xcl.fg2n)-v(xcl.fg2p))/(v(opcl)-v(oncl))
let kin_re = real(kin)
let kfb_re = real(kfb)
wrdata ac.dat kin_re kfb_re
noise v(opcl,oncl) vd dec 20 {low:g} {high:g}
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
setplot noise2
print onoise_total
dc vd {-DRIVE_SPAN} {DRIVE_SPAN} {DRIVE_STEP}
let out = v(opcl)-v(oncl)
let drive = v(xcl.b)-v(xcl.a)
wrdata drive.dat out drive
.endc
.end
"""


def triangle(tclk):
    """Corners of a triangle between the full-scale levels, at the sine's largest slope and at half of it."""
    fastest = 2 * math.pi * model.BIN / model.POINTS / tclk * 0.8
    points, time, level, rising = [(0.0, 0.0)], 0.0, 0.0, True
    for slope, until in ((fastest, RAMP_CLOCKS / 2 * tclk), (fastest / 2, (RAMP_CLOCKS + 1) * tclk)):
        while time < until:
            target = 0.8 if rising else -0.8
            time += abs(target - level) / slope
            level = target
            rising = not rising
            points.append((time, level))
    return points


def slew_deck(head, vdd, fast, tclk):
    return f"""* righolt model: full-scale steps while tracking
{head}
{LOOP}
{sources(vdd, fast)}
Vtrk CLKT 0 {vdd}
Vstep VS 0 pwl(0 -0.8 {tclk:.4e} -0.8 {tclk + 0.2e-9:.4e} 0.8 {3 * tclk:.4e} 0.8 {3 * tclk + 0.2e-9:.4e} -0.8)
Esp SSP VCMS VS 0 0.5
Esn SSN VCMS VS 0 -0.5
{copy("tk", "CLKT", ("SSP", "SSN"), "0")}
.save v(optk) v(ontk)
.options klu
.tran 0.1n {5 * tclk:.4e} 0 {tclk / 500:.4e}
.control
set num_threads=1
run
let track = v(optk)-v(ontk)
set wr_singlescale
set wr_vecnames
wrdata slew.dat track
.endc
.end
"""


def hold_deck(head, vdd, fast, tclk):
    pwl = " ".join(f"{time:.5e} {level}" for time, level in triangle(tclk))
    return f"""* righolt model: held samples of a triangle
{head}
{LOOP}
{sources(vdd, fast)}
Vclk CLKS 0 pulse({vdd} 0 {tclk / 2:.4e} 0.2n 0.2n {tclk / 2 - 0.2e-9:.4e} {tclk:.4e})
Vlevel VL 0 pwl({pwl})
Elp LP VCMS VL 0 0.5
Eln LN VCMS VL 0 -0.5
{copy("ck", "CLKS", ("LP", "LN"), "HOLDCK")}
.save v(phick) v(holdck) v(cappck) v(capnck) v(opck) v(onck)
.options klu
.tran 0.1n {RAMP_CLOCKS * tclk + 5e-9:.4e} 0 {tclk / 500:.4e}
.control
set num_threads=1
run
let phi = v(phick)
let hold = v(holdck)
let cap = v(cappck)-v(capnck)
let out = v(opck)-v(onck)
set wr_singlescale
set wr_vecnames
wrdata hold.dat phi hold cap out
.endc
.end
"""


def read_columns(path):
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise Failure(f"{path}: fewer than 2 rows")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise Failure(f"{path}: not a number")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise Failure(f"{path}: ragged or non-finite rows")
    return {name: data[:, index] for index, name in enumerate(names)}


def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as file:
        file.write(output)
    if result.returncode != 0 or "rror" in output or "aborted" in output:
        raise Failure(f"ngspice failed on {path}")
    return output


def crossing(frequency, magnitude_db):
    """Frequency of the first falling 0 dB crossing, interpolated on log f."""
    above = magnitude_db > 0
    index = np.flatnonzero(above[:-1] & ~above[1:])
    if len(index) == 0:
        raise Failure("loop gain never falls through 0 dB")
    i = index[0]
    fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    return float(np.exp(np.log(frequency[i]) + fraction * np.log(frequency[i + 1] / frequency[i])))


def margin(phase_deg):
    return 180 - abs(phase_deg - 360 * math.floor((phase_deg + 180) / 360))


def loop_figures(table, at=1e6):
    frequency = table["frequency"]
    gain = table["t_re"] + 1j * table["t_im"]
    magnitude_db = 20 * np.log10(np.abs(gain))
    fu = crossing(frequency, magnitude_db)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return {
        "t0_db": float(np.interp(np.log(1e4), np.log(frequency), magnitude_db)),
        "fu_hz": fu,
        "pm_deg": margin(float(np.interp(np.log(fu), np.log(frequency), phase))),
        "k_in": float(np.interp(np.log(at), np.log(frequency), table["kin_re"])),
        "k_fb": float(np.interp(np.log(at), np.log(frequency), table["kfb_re"])),
    }


def integrated_noise_uv(frequency, density):
    # trapezoids on log f, since the points are spaced by decades
    power = density**2 * frequency
    return float(np.sqrt(np.sum(np.diff(np.log(frequency)) * (power[1:] + power[:-1]) / 2)) * 1e6)


def slew_v_per_us(t, v):
    slope = np.diff(v) / np.diff(t)
    return float(slope.max()) * 1e-6, float(-slope.min()) * 1e-6


def held_samples(table, vdd, count):
    """Output and its slope where each track phase ends, and the sample the next stage holds after it."""
    t = table["time"]
    falls = measure.edges(t, table["phi"], vdd / 2, "fall")
    rises = measure.edges(t, table["phi"], vdd / 2, "rise")
    ends = measure.edges(t, table["hold"], vdd / 2, "fall")
    if len(falls) != count:
        raise Failure(f"{len(falls)} track phases, {count} expected")
    tracked, slopes, held = [], [], []
    for fall in falls:
        after = ends[ends > fall]
        if len(after) == 0:
            raise Failure(f"no hold phase ends after {fall} s")
        tracked.append(float(np.interp(fall, t, table["out"])))
        earlier = float(np.interp(fall - SLOPE_WINDOW, t, table["out"]))
        slopes.append((tracked[-1] - earlier) / SLOPE_WINDOW * 1e-6)
        held.append(float(np.interp(after[0] + measure.HOLD_OFFSET, t, table["cap"])))
    whole = [fall - rise for rise, fall in zip(rises, falls[1:])]
    if not whole:
        raise Failure("no whole track phase found")
    return tracked, slopes, held, float(np.mean(whole)) * 1e9


def clock_period(range_name):
    return 1 / model.CLOCK_HZ[range_name]


def characterise(folder, header, netlist, root, vdd, range_name):
    fast = 1 if range_name == "fast" else 0
    tclk = clock_period(range_name)
    head = includes(header, netlist, root)

    run(folder, "pair", pair_deck(head, vdd, fast))
    pair = read_columns(os.path.join(folder, "pair.dat"))
    run(folder, "gain", gain_deck(head, vdd, fast))
    run(folder, "loop", loop_deck(head, vdd, fast))
    loop = loop_figures(read_columns(os.path.join(folder, "gain.dat")) | read_columns(os.path.join(folder, "ac.dat")))
    noise = read_columns(os.path.join(folder, "noise.dat"))
    drive = read_columns(os.path.join(folder, "drive.dat"))
    run(folder, "slew", slew_deck(head, vdd, fast, tclk))
    slew = read_columns(os.path.join(folder, "slew.dat"))
    run(folder, "hold", hold_deck(head, vdd, fast, tclk))
    tracked, slopes, held, track_ns = held_samples(read_columns(os.path.join(folder, "hold.dat")), vdd, RAMP_CLOCKS)

    rise, fall = slew_v_per_us(slew["time"], slew["track"])
    parameters = {
        "pair_volts": pair["v-sweep"].tolist(),
        "pair_amps": pair["pair"].tolist(),
        "drive_out_volts": drive["out"].tolist(),
        "drive_volts": drive["drive"].tolist(),
        "slew_rise_v_per_us": rise,
        "slew_fall_v_per_us": fall,
        "track_ns": track_ns,
        "tracked_volts": tracked,
        "tracked_v_per_us": slopes,
        "held_volts": held,
        "noise_uv": integrated_noise_uv(noise["frequency"], noise["density"]),
    }
    parameters.update(loop)
    return parameters


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(float(value))


def toml_section(name, parameters):
    lines = [f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def transistor_record(folder, header, netlist, root):
    """Start the sfdr bench's circuit and stimulus on this corner's netlists."""
    try:
        with open(os.path.join(root, "benches", "sfdr.sp")) as file:
            text = file.read()
        # the sequencer runs as RTL through d_cosim, as in the sfdr bench
        with open(os.path.join(root, "benches", "seq_rtl.spice")) as file:
            seq = file.read().replace("$ROOT", root)
    except OSError as error:
        raise Failure(str(error))
    vvp = os.path.join(root, "build", "rtl", "righolt_seq.vvp")
    if not os.path.exists(vvp):
        raise Failure(f"{vvp} is missing (make rtl)")
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
    deck = "\n".join(["* righolt model: transistor sfdr record", includes(header, netlist, root) + seq] + body)
    path = os.path.join(folder, "record.sp")
    with open(path, "w") as file:
        file.write(deck + "\n")
    log = open(os.path.join(folder, "record.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, cwd=folder), log


def record_sfdr(folder, process, log, vdd):
    process.wait()
    log.close()
    with open(log.name) as file:
        output = file.read()
    if process.returncode != 0 or "rror" in output or "aborted" in output:
        raise Failure(f"ngspice failed on {folder}/record.sp")
    table = post.read_table(os.path.join(folder, "run.dat"))
    figures = dict(post.sfdr(table, SimpleNamespace(bin=model.BIN, vdd=str(vdd))))
    return figures["sfdr_dbc"]


def bench(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    root = os.getcwd()

    record = None
    if corner == "tt" or args.record:
        record = transistor_record(folder, header, netlist, root)
    try:
        parameters = characterise(folder, header, netlist, root, vdd, "fast")
    except Failure:
        if record:
            record[0].kill()
            record[0].wait()
        raise
    with open(os.path.join(folder, "parameters.toml"), "w") as file:
        file.write(toml_section(f"{corner}.fast", parameters))

    figures = model.TrackAndHold(parameters, "fast").figures()
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(model.NOTE)
    if record:
        transistor = record_sfdr(folder, *record, vdd)
        print(f"transistor_sfdr_dbc = {transistor:.3f}")
        print(f"sfdr_error_db = {abs(transistor - figures['sfdr_db']):.3f}")


def parameters(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    found = characterise(folder, header, netlist, os.getcwd(), vdd, args.range)
    with open(os.path.join(folder, "parameters.toml"), "w") as file:
        file.write(toml_section(f"{corner}.{args.range}", found))
    for name in ("t0_db", "fu_hz", "pm_deg", "noise_uv"):
        print(f"{name} = {found[name]:.4g}")


CONFIGURATION = """# scratch configuration for make model; not a sign-off
include = "signoff/righolt.toml"
"""


def configuration(args):
    lines = [CONFIGURATION]
    for range_name in RANGES:
        lines += [
            "[[bench]]",
            f'name = "parameters_{range_name}"',
            f'command = "python3 -m righolt.characterise parameters --range {range_name}"',
            f"cell = {toml_value(list(model.CELLS))}".replace("'", '"'),
            "",
        ]
    with open(args.output, "w") as file:
        file.write("\n".join(lines))


def collect(args):
    sections = []
    for corner in CORNERS:
        for range_name in RANGES:
            path = os.path.join(args.folder, f"{corner}.{range_name}", "spec", f"parameters_{range_name}", corner, "parameters.toml")
            try:
                with open(path) as file:
                    sections.append(file.read())
            except OSError as error:
                raise Failure(f"no parameters for {corner} {range_name}: {error}")
    with open(args.output, "w") as file:
        file.write(f"# {model.GENERATED}\n\n" + "\n".join(sections))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m righolt.characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    signoff_bench = commands.add_parser("bench")
    signoff_bench.add_argument("--record", action="store_true", help="run the transistor record at any corner")
    signoff_bench.set_defaults(action=bench)
    one = commands.add_parser("parameters")
    one.add_argument("--range", choices=RANGES, required=True)
    one.set_defaults(action=parameters)
    scratch = commands.add_parser("config")
    scratch.add_argument("output")
    scratch.set_defaults(action=configuration)
    table = commands.add_parser("collect")
    table.add_argument("folder")
    table.add_argument("output")
    table.set_defaults(action=collect)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (Failure, model.Failure, post.Failure, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
