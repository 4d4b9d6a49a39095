"""Post scripts of the whole-IP benches: read the waveforms a deck wrote in
its run folder and print the bench's figures as `name = number` lines.

Run from the project's root as `python3 -m nyatank.post BENCH`; the folder is
$SIGNOFF_DIR (or the current folder). Every figure comes from nyatank.measure,
which refuses anything but a sustained oscillation (design review R8). A
missing file or a failed measurement prints no figure and exits non-zero.
"""

import os
import sys

from nyatank import measure

KVCO_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
BOUNDARY_CODES = tuple(c for k in range(1, 8) for c in (8 * k - 1, 8 * k))


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def tank(name):
    """(time, differential tank voltage, common mode) from a wrdata file."""
    data = measure.read_wrdata(os.path.join(folder(), name))
    p, n = column(data, "tank_p"), column(data, "tank_n")
    return data["time"], p - n, (p + n) / 2


def column(data, suffix):
    """The one column whose name ends in suffix (optionally inside v())."""
    found = [k for k in data if k.rstrip(")").endswith(suffix)]
    if len(found) != 1:
        raise measure.MeasureError(f"expected one column ending in {suffix}, found {found}")
    return data[found[0]]


def freq(name):
    t, vd, _ = tank(name)
    return measure.frequency(t, vd)


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def bench_range():
    say("f_code0_ghz", freq("range_code0.txt") / 1e9)
    say("f_code63_ghz", freq("range_code63.txt") / 1e9)


BENCHES = {"range": bench_range}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nyatank.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except measure.MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
