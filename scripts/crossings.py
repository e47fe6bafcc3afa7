import argparse
import sys

# crossings of the specification's ranges that the locked corners leave out;
# the locked ss_cold already has ss devices at 1.7 V and -40 C with high
# passives, so its crossing takes typical ones
CROSSINGS = [
    ("ss_cold_typical_rc", {"process": "ss", "vdd": 1.7, "temp": -40}),
    ("ff_hot_low_supply", {"process": "ff", "vdd": 1.7, "temp": 85, "res": "low", "cap": "low"}),
    ("ff_hot_high_rc", {"process": "ff", "vdd": 1.9, "temp": 85, "res": "high", "cap": "high"}),
    ("ss_cold_low_rc", {"process": "ss", "vdd": 1.7, "temp": -40, "res": "low", "cap": "low"}),
]


def value(item):
    return f'"{item}"' if isinstance(item, str) else repr(item)


def configuration():
    lines = [
        "# scratch configuration for the crossings; not a sign-off",
        'include = "signoff/righolt.toml"',
    ]
    for name, keys in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value(item)}" for key, item in keys.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/crossings.py")
    parser.add_argument("output", nargs="?")
    parser.add_argument("--names", action="store_true")
    args = parser.parse_args(argv)
    if args.names:
        print(" ".join(name for name, _ in CROSSINGS))
        return 0
    if not args.output:
        parser.error("give the output file or --names")
    with open(args.output, "w") as file:
        file.write(configuration())
    return 0


if __name__ == "__main__":
    sys.exit(main())
