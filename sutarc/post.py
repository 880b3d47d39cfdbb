import argparse
import math
import os
import sys

from sutarc import measure
from sutarc.measure import MeasureError

DEFAULT_FILES = {
    "pin": ["pin.meta", "pin.txt"],
    "func": ["func.meta", "func.txt"],
    "sp": ["sp.s2p"],
}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def about(path, compute, *arguments):
    try:
        return compute(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def pin(paths):
    meta = measure.read_meta(paths[0], ["f0", "r0", "step", "steps"])
    table = measure.read_table(paths[1], "time")
    return about(paths[1], measure.pin_figures, table, meta)


def func(paths):
    meta = measure.read_meta(paths[0], ["f0", "r0", "tend"])
    table = measure.read_table(paths[1], "time")
    return about(paths[1], measure.func_figures, table, meta)


def sp(paths):
    network = measure.merge_networks([measure.read_touchstone(path) for path in paths])
    return about(" ".join(paths), measure.sp_figures, network)


def loop(paths):
    return measure.loop_figures([measure.read_table(path, "frequency") for path in paths])


KINDS = {"pin": pin, "func": func, "sp": sp, "loop": loop}


def figures(argv):
    parser = Parser(prog="python3 -m sutarc.post")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("files", nargs="*")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_intermixed_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")

    names = arguments.files or DEFAULT_FILES.get(arguments.kind, [])
    if not names:
        raise MeasureError(f"{arguments.kind} needs at least one file")
    fixed = DEFAULT_FILES.get(arguments.kind)
    if arguments.kind in ("pin", "func") and len(names) != len(fixed):
        raise MeasureError(f"{arguments.kind} takes the files {' '.join(fixed)}")
    paths = [os.path.join(folder, name) for name in names]

    results = KINDS[arguments.kind](paths)
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return results


def main(argv=None):
    try:
        results = figures(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"sutarc.post: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Every failure must end in status 2 with one line, never a traceback
        detail = str(error).splitlines()[0] if str(error) else ""
        print(f"sutarc.post: {type(error).__name__}: {detail}", file=sys.stderr)
        return 2
    for name, value in results.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
