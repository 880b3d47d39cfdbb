import os
import sys

from sutarc import measure
from sutarc.command import Parser, figures_main, finite, run_folder
from sutarc.measure import MeasureError

DEFAULT_FILES = {
    "pin": ["pin.meta", "pin.txt"],
    "func": ["func.meta", "func.txt"],
    "sp": ["sp.s2p"],
    "two_tone": ["two_tone.meta", "two_tone.txt"],
}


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


def two_tone(paths):
    meta = measure.read_meta(paths[0], ["f0", "spacing", "r0", "start", "window"])
    table = measure.read_table(paths[1], "time")
    return about(paths[1], measure.two_tone_figures, table, meta)


def sp(paths):
    network = measure.merge_networks([measure.read_touchstone(path) for path in paths])
    return about(" ".join(paths), measure.sp_figures, network)


def loop(paths):
    return measure.loop_figures([measure.read_table(path, "frequency") for path in paths])


KINDS = {"pin": pin, "func": func, "two_tone": two_tone, "sp": sp, "loop": loop}


def figures(argv):
    parser = Parser(prog="python3 -m sutarc.post")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("files", nargs="*")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_intermixed_args(argv)

    folder = run_folder(arguments.dir)

    names = arguments.files or DEFAULT_FILES.get(arguments.kind, [])
    if not names:
        raise MeasureError(f"{arguments.kind} needs at least one file")
    fixed = DEFAULT_FILES.get(arguments.kind)
    if arguments.kind in ("pin", "func", "two_tone") and len(names) != len(fixed):
        raise MeasureError(f"{arguments.kind} takes the files {' '.join(fixed)}")
    paths = [os.path.join(folder, name) for name in names]

    return finite(KINDS[arguments.kind](paths))


def main(argv=None):
    return figures_main("sutarc.post", lambda: figures(sys.argv[1:] if argv is None else argv))


if __name__ == "__main__":
    sys.exit(main())
