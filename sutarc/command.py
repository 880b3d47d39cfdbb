import argparse
import math
import os
import sys

from sutarc.measure import MeasureError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def guarded(prog, work):
    # Every failure must end in status 2 with one line, never a traceback
    try:
        return work()
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
    except Exception as error:
        detail = str(error).splitlines()[0] if str(error) else ""
        print(f"{prog}: {type(error).__name__}: {detail}", file=sys.stderr)
    return None


def finite(results):
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return results


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {float(value):.6g}")


def figures_main(prog, work):
    """Run work, print its figures and return the exit status."""
    results = guarded(prog, work)
    if results is None:
        return 2
    print_figures(results)
    return 0
