import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the loop bench measures its margins in ngspice and keeps no AC data, so the
# datasheet's copy writes T and the whole common-mode loop gain of each state
# after the lines that compute them
AC_ANCHOR = "    let ph_$loop = 180/pi*cph($loop)\n  end\n"
AC_WRITE = "  wrdata loop_{$state}.dat db_t ph_t db_tw ph_tw\n"


def loop_ac_deck(text, deck_dir):
    if text.count(AC_ANCHOR) != 1:
        raise ValueError("benches/loop.sp: the lines that compute the loop gains were not found once")
    text = text.replace(AC_ANCHOR, AC_ANCHOR + "  set wr_singlescale\n  set wr_vecnames\n" + AC_WRITE)

    # includes are relative to the deck, which moves
    benches = ROOT / "benches"

    def moved(match):
        target = (benches / match.group(2)).resolve()
        return match.group(1) + str(Path(*[".."] * len(deck_dir.relative_to(ROOT).parts), target.relative_to(ROOT)))

    return re.sub(r"^(\.include\s+)(\S+)$", moved, text, flags=re.MULTILINE)


def configuration(deck):
    return "\n".join([
        "# scratch configuration for the datasheet's own runs; not a sign-off",
        'include = "signoff/righolt.toml"',
        "",
        "[[bench]]",
        'name = "droop"',
        'deck = "benches/droop.sp"',
        "",
        "[[bench]]",
        'name = "loop_ac"',
        f'deck = "{deck.relative_to(ROOT)}"',
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/sheet_benches.py")
    parser.add_argument("folder", help="scratch folder under build/")
    args = parser.parse_args(argv)

    folder = (ROOT / args.folder).resolve()
    if ROOT / "build" not in folder.parents and folder != ROOT / "build":
        parser.error(f"{args.folder} is not under build/")
    folder.mkdir(parents=True, exist_ok=True)

    deck = folder / "loop_ac.sp"
    try:
        text = (ROOT / "benches" / "loop.sp").read_text()
        deck.write_text(loop_ac_deck(text, folder))
    except (OSError, ValueError) as error:
        print(f"sheet_benches: {error}", file=sys.stderr)
        return 1
    (folder / "benches.toml").write_text(configuration(deck))
    return 0


if __name__ == "__main__":
    sys.exit(main())
