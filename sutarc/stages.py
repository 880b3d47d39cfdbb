import argparse
import math
import os
import re
import sys

from sutarc.measure import MeasureError

FREQUENCIES_MHZ = (400, 1700, 2800)
STAGES = ("input", "driver", "main", "driver_x", "coupling", "drain", "output")
CHAIN = ("input", "driver", "main")
CHAIN_SLACK_DB = 0.05
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    return figures


def stage_table(figures):
    table = {}
    for mhz in FREQUENCIES_MHZ:
        row = {}
        for stage in STAGES + ("s21_db",):
            name = f"{stage}_{mhz}mhz"
            if name not in figures:
                raise MeasureError(f"no figure {name}")
            value = figures[name]
            if not math.isfinite(value) or (stage != "s21_db" and value <= 0):
                raise MeasureError(f"{name} = {value} is not a voltage ratio")
            row[stage] = value

        # input, driver and main must multiply out to S21
        chain_db = 20 * math.log10(math.prod(row[stage] for stage in CHAIN))
        if abs(chain_db - row["s21_db"]) > CHAIN_SLACK_DB:
            raise MeasureError(f"{mhz} MHz: stages give {chain_db:.2f} dB, S21 is {row['s21_db']:.2f} dB")
        table[mhz] = row
    return table


def markdown(tables):
    corners = list(tables)
    lines = ["| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for mhz in FREQUENCIES_MHZ:
        for stage in STAGES + ("s21_db",):
            cells = [f"{tables[corner][mhz][stage]:.3g}" for corner in corners]
            lines.append(f"| {stage} at {mhz / 1000:.1f} GHz | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sutarc.stages")
    parser.add_argument("folder", help="the bench's run folder, one subfolder a corner")
    parser.add_argument("corners", help="comma-separated corner names")
    arguments = parser.parse_args(argv)
    try:
        tables = {}
        for corner in arguments.corners.split(","):
            path = os.path.join(arguments.folder, corner, "run.log")
            tables[corner] = stage_table(read_figures(path))
    except MeasureError as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    print(markdown(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
