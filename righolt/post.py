import argparse
import os
import sys

import numpy as np

from righolt import measure

SFDR_POINTS = 64
# the wake figures are taken against the last held sample, so a record whose
# last ten ready samples still move by more than this has not settled
SETTLED_SAMPLES = 10
SETTLED_MV = 0.1


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


def read_table(path):
    try:
        with open(path) as file:
            lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")
    if not lines or lines[0][1][0] != "time":
        raise Failure(f"{path}: header does not start with time")
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise Failure(f"{path}: repeated column name in the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise Failure(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise Failure(f"{path}:{number}: not a number")
    data = np.array(rows).reshape(-1, len(names))
    if len(data) < 2:
        raise Failure(f"{path}: fewer than 2 rows")
    if not np.all(np.isfinite(data)):
        raise Failure(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise Failure(f"{path}: time runs backwards")
    return dict(zip(names, data.T))


def columns(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise Failure(f"missing column {', '.join(missing)}")
    return [table[name] for name in names]


def supply(args):
    text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise Failure("no supply voltage (--vdd or SIGNOFF_VDD)")
    try:
        vdd = float(text)
    except ValueError:
        raise Failure(f"supply voltage {text!r} is not a number")
    if not vdd > 0:
        raise Failure(f"supply voltage {vdd} is not positive")
    return vdd


def samples_of(table, vdd, with_level=False):
    t, cap, hold, ready = columns(table, "time", "cap", "hold", "ready")
    ind = columns(table, "ind")[0] if with_level else None
    return measure.held_samples(t, cap, hold, ready, vdd, ind)


def sfdr(table, args):
    values = measure.ready_values(samples_of(table, supply(args)))
    if len(values) < SFDR_POINTS:
        raise Failure(f"{len(values)} ready samples, {SFDR_POINTS} needed")
    record = values[-SFDR_POINTS:]
    return [
        ("sfdr_dbc", measure.sfdr_dbc(record, args.bin)),
        ("hd2_dbc", measure.harmonic_dbc(record, 2, args.bin)),
        ("hd3_dbc", measure.harmonic_dbc(record, 3, args.bin)),
        ("spur_bin", measure.spur_bin(record, args.bin)),
    ]


def first_after(t, x, level, direction, time, what):
    found = measure.edges(t, x, level, direction)
    found = found[found > time]
    if len(found) == 0:
        raise Failure(f"no {direction} of {what} after {time} s")
    return found[0]


def step(table, args):
    vdd = supply(args)
    t, outd, phi, hold, outcm = columns(table, "time", "outd", "phi", "hold", "outcm")
    samples = samples_of(table, vdd)

    rises = measure.edges(t, phi, vdd / 2, "rise")
    rises = rises[rises > args.after]
    if len(rises) == 0:
        raise Failure(f"no rising edge of phi after {args.after} s")
    t0 = rises[0]
    falls = measure.edges(t, phi, vdd / 2, "fall")
    falls = falls[falls > t0]
    if len(falls) == 0:
        raise Failure(f"track phase from {t0} s does not end")
    t1 = falls[0]
    later = [s for s in samples if s.time > t1]
    if not later:
        raise Failure(f"no held sample after {t1} s")

    value, settled = measure.settle_ns(t, outd, t0, t1, later[0].value)
    if not settled:
        print(f"note: output still outside the band at the end of tracking ({t1} s)", file=sys.stderr)

    # the hold phase that takes the sample judged above
    rise = first_after(t, hold, vdd / 2, "rise", t1, "hold")
    fall = later[0].time
    if fall < rise:
        raise Failure(f"sample at {fall} s comes before hold rises at {rise} s")
    return [
        ("settle_ns", value),
        ("settled", int(settled)),
        ("cm_end_mv", measure.cm_offset_mv(t, outcm, t1, args.vcm)),
        ("hold_recovery_ns", measure.hold_recovery_ns(t, outd, rise, fall)),
    ]


def wake(table, args):
    if args.release is None:
        raise Failure("wake needs --release")
    vdd = supply(args)
    t, outcm, clkq = columns(table, "time", "outcm", "clkq")
    samples = samples_of(table, vdd)
    if args.restart is None:
        return release_figures(t, outcm, clkq, vdd, args.vcm, samples, args.release)

    if not args.restart > args.release:
        raise Failure(f"restart at {args.restart} s does not follow the release at {args.release} s")

    # judge the first release only until PD rises again, because HOLD can
    # pulse as PD rises (ss corners) and leave a stray sample that is not ready
    pd = columns(table, "pd")[0]
    end = first_after(t, pd, vdd / 2, "rise", args.release, "PD")
    if end >= args.restart:
        raise Failure(f"PD does not rise between the releases at {args.release} and {args.restart} s")
    first = [s for s in samples if s.time < end]
    return release_figures(t, outcm, clkq, vdd, args.vcm, first, args.release) + [
        (f"restart_{name}", value)
        for name, value in release_figures(t, outcm, clkq, vdd, args.vcm, samples, args.restart)
    ]


def release_figures(t, outcm, clkq, vdd, vcm, samples, release):
    # only the samples after this release
    samples = [s for s in samples if s.time > release]

    # an output that still creeps at the end would make the wake time short
    span = measure.last_span_mv(samples, SETTLED_SAMPLES)
    if span is None:
        raise Failure(f"fewer than {SETTLED_SAMPLES} ready samples after the release at {release} s, "
                      "so the record cannot show a settled output")
    if span > SETTLED_MV:
        raise Failure(f"the held output moves by {span:.3f} mV over the last {SETTLED_SAMPLES} ready samples "
                      f"after the release at {release} s, more than {SETTLED_MV} mV: the record ends before it settles")

    # the input plates return on edge 4, the fourth rising edge of CLKQ after
    # the release, and the outputs must be centred by then
    edge3 = measure.nth_rise(t, clkq, vdd / 2, release, 3)
    edge4 = measure.nth_rise(t, clkq, vdd / 2, release, 4)
    return [
        ("wake_ns", measure.wake_ns(samples, release)),
        ("ready_bad_samples", measure.ready_bad(samples)),
        ("cm_edge4_mv", measure.cm_edge_mv(t, outcm, samples, edge4, edge4 - edge3, vcm)),
        ("cm_error_mv", measure.cm_error_mv(t, outcm, samples, vcm)),
    ]


def func(table, args):
    error, count = measure.func_error(samples_of(table, supply(args), with_level=True))
    return [("error_mv", error), ("samples", count)]


def range_change(table, args):
    if args.release is None:
        raise Failure("range needs --release")
    vdd = supply(args)
    t, outp, outn, fast = columns(table, "time", "outp", "outn", "fast")
    samples = samples_of(table, vdd, with_level=True)

    changes = np.sort(np.concatenate([measure.edges(t, fast, vdd / 2, direction) for direction in ("rise", "fall")]))
    changes = changes[changes > args.release]
    if len(changes) == 0:
        raise Failure(f"FAST does not change after {args.release} s")

    # a static gain error of a few mV is allowed by the function rows, so
    # READY is judged against the level that each range settles to
    bad = measure.segment_bad(samples, np.concatenate([[args.release], changes]))

    low, high = measure.extremes(t, [outp, outn], args.release)
    return [
        ("range_bad_samples", bad),
        ("level_bad_samples", measure.level_bad(samples)),
        ("ready_samples", len(measure.ready_values(samples))),
        ("out_min_v", low),
        ("out_max_v", high),
    ]


def fullscale(table, args):
    if not args.levels:
        raise Failure("fullscale needs --levels")
    samples = samples_of(table, supply(args), with_level=True)
    error, count = measure.level_errors_mv(samples, args.levels)
    return [("fullscale_error_mv", error), ("samples", count)]


def offset(table, args):
    return [("offset_mv", measure.offset_mv(samples_of(table, supply(args))))]


BENCHES = {
    "sfdr": sfdr,
    "step": step,
    "wake": wake,
    "func": func,
    "offset": offset,
    "range": range_change,
    "fullscale": fullscale,
}


def levels(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels {text!r} are not numbers separated by commas")


def parse(argv):
    parser = Parser(prog="python3 -m righolt.post")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--data", default="run.dat")
    parser.add_argument("--vdd")
    parser.add_argument("--after", type=float, default=0.0)
    parser.add_argument("--release", type=float)
    parser.add_argument("--restart", type=float)
    parser.add_argument("--vcm", type=float, default=0.9)
    parser.add_argument("--bin", type=int)
    parser.add_argument("--levels", type=levels)
    return parser.parse_args(argv)


def main(argv=None):
    try:
        args = parse(argv)
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
        figures = BENCHES[args.bench](read_table(path), args)
    except (Failure, ValueError) as error:
        print(f"righolt.post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
