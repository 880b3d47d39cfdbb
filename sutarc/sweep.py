import os
import sys
from dataclasses import dataclass

import numpy as np

from sutarc import measure
from sutarc.command import Parser, finite, guarded, print_figures, run_folder
from sutarc.measure import PERIODS, MeasureError

META_KEYS = ["f0", "r0", "step", "steps"]
FIT_WINDOW_DB = 1.0  # steps whose gain stays this close to the first enter the cubic fit


@dataclass
class Block:
    label: str
    emf: str
    input: str
    output: str


def parse_block(text):
    parts = text.split(":")
    if len(parts) != 4 or not all(parts):
        raise MeasureError(f"block {text!r} must read label:emf:input:output")
    return Block(*parts)


# PER-STEP PHASORS

def block_steps(table, block, f0, r0, step, steps):
    if steps < 2 or steps != int(steps):
        raise MeasureError("steps must be a whole number of at least 2")
    if step < PERIODS / f0 * (1 - 1e-9):
        raise MeasureError(f"a step is shorter than {PERIODS} periods of f0")
    if r0 <= 0:
        raise MeasureError("source resistance must be positive")
    measure.check_span(table, step, steps)
    steps = int(steps)
    time = table.scale
    columns = [table.column(name) for name in (block.emf, block.input, block.output)]

    emf = np.empty(steps, dtype=complex)
    vin = np.empty(steps, dtype=complex)
    out = np.empty(steps, dtype=complex)
    for index in range(steps):
        t_end = (index + 1) * step
        emf[index], vin[index], out[index] = (
            measure.window_spectrum(time, values, f0, t_end)[PERIODS] for values in columns)
    for name, values in ((block.emf, emf), (block.input, vin), (block.output, out)):
        if np.any(values == 0):
            raise MeasureError(f"{block.label}: no fundamental in {name}")

    pav = np.abs(emf) ** 2 / (8 * r0)
    if np.any(np.diff(pav) <= 0):
        raise MeasureError(f"{block.label}: available input power does not rise from step to step")

    # Phases are taken against the source EMF, so the carrier's own phase drops out
    ratio = out / vin
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    return {
        "pav_dbm": measure.dbm(pav),
        "in_v": np.abs(vin),
        "in_deg": np.degrees(np.angle(vin / emf)),
        "out_amp": np.abs(out),
        "out_deg": np.degrees(np.angle(out / emf)),
        "gain_db": gain - gain[0],
        "phase_deg": phase - phase[0],
        "ratio": ratio,
    }


# THIRD-ORDER TERM

def cubic_term(sweep, window_db=FIT_WINDOW_DB):
    """c3 of out/in = g1 (1 + c3 |v_in|^2), fitted over the steps within window_db of the first."""
    inside = np.abs(sweep["gain_db"]) <= window_db
    last = len(inside) if inside.all() else int(np.argmin(inside))
    if last < 3:
        raise MeasureError("fewer than three steps inside the fit window")
    amplitude = sweep["in_v"][:last]
    ratio = sweep["ratio"][:last]
    basis = np.column_stack([np.ones(last), amplitude**2])
    solution, *_ = np.linalg.lstsq(basis.astype(complex), ratio, rcond=None)
    g1, g3 = solution
    if g1 == 0:
        raise MeasureError("no linear term")
    return g3 / g1, float(amplitude[-1])


def block_figures(sweep, label):
    c3, amplitude = cubic_term(sweep)
    return {
        f"{label}_gain_max_db": float(sweep["gain_db"].max()),
        f"{label}_gain_min_db": float(sweep["gain_db"].min()),
        f"{label}_gain_last_db": float(sweep["gain_db"][-1]),
        f"{label}_phase_max_deg": float(sweep["phase_deg"].max()),
        f"{label}_phase_min_deg": float(sweep["phase_deg"].min()),
        f"{label}_c3_re": float(c3.real),
        f"{label}_c3_im": float(c3.imag),
        f"{label}_fit_in_v": amplitude,
    }


# TABLE

COLUMNS = ["Pav (dBm)", "|in| (V)", "in (deg)", "|out|", "out (deg)", "gain (dB)", "phase (deg)"]


def format_table(sweep, label):
    lines = [f"### {label}", "", "| " + " | ".join(COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for index in range(len(sweep["pav_dbm"])):
        fields = [
            f"{sweep['pav_dbm'][index]:.1f}",
            f"{sweep['in_v'][index]:.4f}",
            f"{sweep['in_deg'][index]:.2f}",
            f"{sweep['out_amp'][index]:.4g}",
            f"{sweep['out_deg'][index]:.2f}",
            f"{sweep['gain_db'][index]:+.3f}",
            f"{sweep['phase_deg'][index]:+.2f}",
        ]
        lines.append("| " + " | ".join(fields) + " |")
    return "\n".join(lines) + "\n"


# COMMAND

def run(argv):
    parser = Parser(prog="python3 -m sutarc.sweep")
    parser.add_argument("meta")
    parser.add_argument("data")
    parser.add_argument("blocks", nargs="+", help="label:emf:input:output")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--tables", help="file in the run folder that takes the tables")
    arguments = parser.parse_intermixed_args(argv)

    folder = run_folder(arguments.dir)
    blocks = [parse_block(text) for text in arguments.blocks]

    meta_path = os.path.join(folder, arguments.meta)
    data_path = os.path.join(folder, arguments.data)
    meta = measure.read_meta(meta_path, META_KEYS)
    table = measure.read_table(data_path, "time")

    results, tables = {}, []
    for block in blocks:
        try:
            sweep = block_steps(table, block, meta["f0"], meta["r0"], meta["step"], meta["steps"])
            results.update(block_figures(sweep, block.label))
        except MeasureError as error:
            raise MeasureError(f"{data_path}: {error}") from None
        tables.append(format_table(sweep, block.label))
    finite(results)

    text = "\n".join(tables)
    if arguments.tables:
        with open(os.path.join(folder, arguments.tables), "w") as handle:
            handle.write(text)
    return results, text


def main(argv=None):
    outcome = guarded("sutarc.sweep", lambda: run(sys.argv[1:] if argv is None else argv))
    if outcome is None:
        return 2
    results, text = outcome
    print(text)
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
