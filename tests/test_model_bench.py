import math

import numpy as np
import pytest
from scipy.optimize import brentq

from sutarc import model_bench
from sutarc.measure import MeasureError
from test_measure import write_meta, write_table

F0 = 1.7e9
OMEGA = 2 * np.pi * F0
STEP = 50e-9
POINTS_PER_PERIOD = 64  # the decks write 9.19 ps steps

# Known laws: the driver from the EMF to X, the main stage from X to RFOUT
DRIVER_GAIN, DRIVER_C3 = 0.5 * np.exp(0.6j), -0.05 + 0.04j
MAIN_GAIN, MAIN_C3 = 5.0 * np.exp(1.6j), -1.2 - 0.2j
AMPLIFIER_DBM = np.array([-20, -5, -3, -2, -1, 0, 1, 2, 3, 4], dtype=float)
MAIN_EMF = np.concatenate([[2.5], 15 * 10 ** (2.2 * np.arange(7) / 20)])


def driver(emf):
    return DRIVER_GAIN * emf * (1 + DRIVER_C3 * np.abs(emf) ** 2)


def main(x):
    return MAIN_GAIN * x * (1 + MAIN_C3 * np.abs(x) ** 2)


def carrier(time, phasors):
    # A step's last sample closes its own window, as a settled circuit's would
    index = np.clip(np.ceil(time / STEP).astype(int) - 1, 0, len(phasors) - 1)
    values = np.asarray(phasors)[index]
    return np.abs(values) * np.sin(OMEGA * time + np.angle(values))


def write_run(folder, r0, columns_of_emf, emf, names):
    folder.mkdir(parents=True)
    steps = len(emf)
    time = np.linspace(0, steps * STEP, int(steps * STEP * F0 * POINTS_PER_PERIOD) + 1)
    phasors = columns_of_emf(np.asarray(emf, dtype=complex))
    write_table(folder / "sweep.txt", "time", time,
                {name: carrier(time, values) for name, values in zip(names, phasors)})
    write_meta(folder / "sweep.meta", {"f0": F0, "r0": r0, "step": STEP, "steps": steps})


def write_runs(folder, main_alone=main):
    """The amplifier's run on the known laws, and the main stage's run on main_alone."""
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (AMPLIFIER_DBM / 10))
    write_run(folder / "amplifier", 50.0, lambda e: (e, e, driver(e), main(driver(e))), emf,
              ["vemf", "vgate", "vx", "vout"])
    write_run(folder / "main", 1000.0, lambda e: (e, 0.01 * e, main_alone(0.01 * e)), MAIN_EMF,
              ["vemf", "vx", "vout"])
    return folder


@pytest.fixture
def runs(tmp_path):
    return write_runs(tmp_path)


def amplifier_gain_db(pav_dbm, main_law=main):
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pav_dbm / 10))
    return 20 * math.log10(2 * abs(main_law(driver(emf))) / emf)


def expected_op1db(main_law=main):
    threshold = amplifier_gain_db(-20, main_law) - 1
    pin = brentq(lambda level: amplifier_gain_db(level, main_law) - threshold, -20, 4)
    return pin + threshold


def stepped_op1db():
    """The transistors' P1dB as the sweep gives it: linear in dBm between the bracketing steps."""
    gain = np.array([amplifier_gain_db(level) for level in AMPLIFIER_DBM])
    threshold = gain[0] - 1
    index = int(np.argmax(gain <= threshold))
    fraction = (gain[index - 1] - threshold) / (gain[index - 1] - gain[index])
    pin = AMPLIFIER_DBM[index - 1] + fraction * (AMPLIFIER_DBM[index] - AMPLIFIER_DBM[index - 1])
    return pin + threshold


def test_model_of_known_laws_lands_on_their_p1db(runs):
    results = model_bench.figures(model_bench.block_sweeps(model_bench.read_runs(runs)))
    assert results["model_op1db_dbm"] == pytest.approx(expected_op1db(), abs=0.02)
    assert results["op1db_dbm"] == pytest.approx(expected_op1db(), abs=0.1)
    assert results["p1db_err_db"] < 0.1
    assert results["driver_fit_db"] < 0.01 and results["main_fit_db"] < 0.01
    assert results["driver_a3_per_v2"] == pytest.approx(DRIVER_C3.real, abs=0.01)
    assert results["main_a3_per_v2"] == pytest.approx(MAIN_C3.real * abs(DRIVER_GAIN) ** 2, rel=0.02)
    assert results["imd3_pout_total_dbm"] == pytest.approx(results["model_op1db_dbm"] - 6)
    assert -60 < results["imd3_dbc"] < -20


# The main stage driven alone compresses more or less than the one in the
# amplifier, so the model's P1dB lies below or above the transistors' by a
# known amount, and p1db_err_db is its size in both orders.
@pytest.mark.parametrize("scale, side", [(1.3, "below"), (0.75, "above")])
def test_model_apart_from_the_transistors(tmp_path, scale, side):
    def main_alone(x):
        return MAIN_GAIN * x * (1 + scale * MAIN_C3 * np.abs(x) ** 2)

    results = model_bench.figures(model_bench.block_sweeps(model_bench.read_runs(
        write_runs(tmp_path, main_alone))))
    model_op1db, transistor_op1db = expected_op1db(main_alone), stepped_op1db()
    assert (model_op1db < transistor_op1db) == (side == "below")
    assert abs(model_op1db - transistor_op1db) > 0.5
    assert results["model_op1db_dbm"] == pytest.approx(model_op1db, abs=0.02)
    assert results["op1db_dbm"] == pytest.approx(transistor_op1db, abs=0.01)
    assert results["p1db_err_db"] == pytest.approx(abs(model_op1db - transistor_op1db), abs=0.03)


def test_missing_sweep_fails(runs):
    (runs / "main" / "sweep.txt").unlink()
    with pytest.raises(MeasureError):
        model_bench.read_runs(runs)


def test_garbled_sweep_fails(runs):
    path = runs / "amplifier" / "sweep.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.block_sweeps(model_bench.read_runs(runs))


def test_core_gets_its_x_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* core\n.subckt sutarc_core IN FB D IREF_D IREF_M RANGE VDD VSS\nR1 IN x 1k\n.ends\n")
    core = model_bench.open_core(str(netlist), str(tmp_path))
    assert ".subckt sutarc_core IN FB D IREF_D IREF_M RANGE VDD VSS X\n" in open(core).read()


def test_core_without_its_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(MeasureError):
        model_bench.open_core(str(netlist), str(tmp_path))


def test_command_without_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--dir", str(tmp_path)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
