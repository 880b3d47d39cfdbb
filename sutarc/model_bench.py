import os
import re
import subprocess
import sys

import numpy as np

from sutarc import measure
from sutarc.command import Parser, figures_main, finite, run_folder
from sutarc.measure import MeasureError
from sutarc.model import Model, fit_law, residuals
from sutarc.sweep import Block, block_steps

CORE_PORTS = ".subckt sutarc_core IN FB D IREF_D IREF_M RANGE VDD VSS"
DECKS = {"amplifier": "benches/model_amplifier.inc", "main": "benches/model_main.inc"}
META_KEYS = ["f0", "r0", "step", "steps"]
BACKOFF_DB = 6.0  # total two-tone output below the model's P1dB
ERROR_LINE = re.compile(r"^\s*(error|.*timestep too small|.*simulation interrupted)", re.IGNORECASE)

DRIVER = Block("driver", "vemf", "vemf", "vx")
MAIN = Block("main", "vemf", "vx", "vout")
AMPLIFIER = Block("amplifier", "vemf", "vemf", "vout")


# DECKS
# The core comes from signoff as sutarc_core. Its node X is added to the
# port list so that the main stage can be driven alone.

def open_core(netlist_path, folder):
    if not os.path.isfile(netlist_path):
        raise MeasureError(f"{netlist_path}: missing")
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip().lower() == CORE_PORTS.lower()]
    if len(heads) != 1:
        raise MeasureError(f"{netlist_path}: expected one line '{CORE_PORTS}', found {len(heads)}")
    lines[heads[0]] = lines[heads[0]].rstrip() + " X"
    path = os.path.join(folder, "core.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def write_deck(name, folder, header, core):
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"Sutarc model bench: {name}\n")
        handle.write(f".include {header}\n.include {core}\n")
        handle.write(f".control\ncd {folder}\n.endc\n")
        handle.write(f".include {DECKS[name]}\n.end\n")
    return deck


def simulate(name, root, header, core):
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    deck = write_deck(name, folder, header, core)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        status = subprocess.call(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        errors = [line.strip() for line in log if ERROR_LINE.match(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise MeasureError(f"{name} run failed ({log_path}): {detail}")
    meta = measure.read_meta(os.path.join(folder, "sweep.meta"), META_KEYS)
    table = measure.read_table(os.path.join(folder, "sweep.txt"), "time")
    return meta, table


def steps(meta, table, block):
    try:
        return block_steps(table, block, meta["f0"], meta["r0"], meta["step"], meta["steps"])
    except MeasureError as error:
        raise MeasureError(f"{block.label} sweep: {error}") from None


# FIGURES

def transistor_p1db(sweep, r0):
    pav = measure.watts(sweep["pav_dbm"])
    pout = sweep["out_amp"] ** 2 / (2 * r0)
    crossing = measure.compression_point({"gain_db": 10 * np.log10(pout / pav), "pav_w": pav})
    return crossing, float(measure.dbm(pout[0]) - sweep["pav_dbm"][0])


def block_sweeps(runs):
    amplifier_meta, amplifier_table = runs["amplifier"]
    main_meta, main_table = runs["main"]
    return {
        "driver": steps(amplifier_meta, amplifier_table, DRIVER),
        "main": steps(main_meta, main_table, MAIN),
        "amplifier": steps(amplifier_meta, amplifier_table, AMPLIFIER),
        "r0": amplifier_meta["r0"],
    }


def fitted(sweeps):
    driver = fit_law(sweeps["driver"]["in_v"], sweeps["driver"]["ratio"])
    main = fit_law(sweeps["main"]["in_v"], sweeps["main"]["ratio"])
    return Model(driver, main, r0=sweeps["r0"])


def read_runs(folder):
    return {name: (measure.read_meta(os.path.join(folder, name, "sweep.meta"), META_KEYS),
                   measure.read_table(os.path.join(folder, name, "sweep.txt"), "time"))
            for name in DECKS}


def figures(sweeps):
    model = fitted(sweeps)
    driver, main, r0 = model.driver, model.main, model.r0
    driver_sweep, main_sweep, amplifier_sweep = sweeps["driver"], sweeps["main"], sweeps["amplifier"]

    crossing, gain_ss = transistor_p1db(amplifier_sweep, r0)
    model_pin, model_pout = model.p1db(amplifier_sweep["pav_dbm"][0])
    model_gain = model.sweep(amplifier_sweep["pav_dbm"][:1])["gain_db"][0]

    total = model_pout - BACKOFF_DB
    tone_dbm, imd3 = model.two_tone_at(total)

    driver_fit = residuals(driver, driver_sweep["in_v"], driver_sweep["ratio"])
    main_fit = residuals(main, main_sweep["in_v"], main_sweep["ratio"])
    x_ref = abs(driver.amplitude(driver_sweep["in_v"][0]))
    return {
        "p1db_err_db": abs(model_pout - crossing.pout_dbm),
        "op1db_dbm": crossing.pout_dbm,
        "model_op1db_dbm": model_pout,
        "model_ip1db_dbm": model_pin,
        "gain_ss_db": gain_ss,
        "model_gain_ss_db": model_gain,
        "imd3_dbc": imd3,
        "imd3_pav_tone_dbm": tone_dbm,
        "imd3_pout_total_dbm": total,
        "driver_fit_db": driver_fit[0],
        "driver_fit_deg": driver_fit[1],
        "main_fit_db": main_fit[0],
        "main_fit_deg": main_fit[1],
        # Third-order terms against the first, the main stage's referred to the EMF
        "driver_a3_per_v2": driver.coefficient(3) / driver.coefficient(1),
        "main_a3_per_v2": main.coefficient(3) / main.coefficient(1) * (x_ref / driver_sweep["in_v"][0]) ** 2,
    }


# COMMAND

def run(argv):
    parser = Parser(prog="python3 -m sutarc.model_bench")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)

    folder = os.path.abspath(run_folder(arguments.dir))
    if not arguments.header or not arguments.netlist:
        raise MeasureError("no header or netlist: set SIGNOFF_HEADER and SIGNOFF_NETLIST")
    if not os.path.isfile(arguments.header):
        raise MeasureError(f"{arguments.header}: missing")
    core = open_core(arguments.netlist, folder)
    runs = {name: simulate(name, folder, os.path.abspath(arguments.header), core) for name in DECKS}

    return finite(figures(block_sweeps(runs)))


def main(argv=None):
    return figures_main("sutarc.model_bench", lambda: run(sys.argv[1:] if argv is None else argv))


if __name__ == "__main__":
    sys.exit(main())
