import subprocess
import sys

import numpy as np
import pytest

from sutarc import measure, sweep
from sutarc.measure import MeasureError
from test_measure import ROOT, write_meta, write_table

F0 = 1.7e9
OMEGA = 2 * np.pi * F0
STEP = 20 / F0
R0 = 37.0
BLOCK = sweep.Block("stage", "vemf", "vin", "vout")


def step_grid(steps):
    return np.linspace(0, steps * STEP, steps * 20 * 64 + 1)


def emf_levels(steps):
    return 0.05 * 10 ** (np.arange(steps) / 10)


def stepwise(time, values):
    index = np.minimum((time / STEP).astype(int), len(values) - 1)
    return np.asarray(values)[index]


def phasor_table(tmp_path, steps, ratio_of_amplitude, input_gain=0.4, input_deg=-20.0):
    """A block whose out/in is ratio_of_amplitude(|v_in|), given as one phasor a step."""
    time = step_grid(steps)
    emf_amp = emf_levels(steps)
    vin_amp = input_gain * emf_amp
    ratio = ratio_of_amplitude(vin_amp)
    shift = np.radians(input_deg)
    columns = {
        "vemf": stepwise(time, emf_amp) * np.sin(OMEGA * time),
        "vin": stepwise(time, vin_amp) * np.sin(OMEGA * time + shift),
        "vout": stepwise(time, vin_amp * np.abs(ratio)) * np.sin(OMEGA * time + shift + stepwise(time, np.angle(ratio))),
    }
    path = tmp_path / "sweep.txt"
    write_table(path, "time", time, columns)
    return measure.read_table(path, "time"), vin_amp


def test_gain_and_phase_against_first_step(tmp_path):
    # Out/in grows 1 % a step in amplitude and lags 0.5 degree a step
    steps = 8
    table, vin_amp = phasor_table(
        tmp_path, steps,
        lambda a: (1 + 0.01 * np.arange(steps)) * np.exp(-1j * np.radians(0.5) * np.arange(steps)))
    result = sweep.block_steps(table, BLOCK, F0, R0, STEP, steps)
    np.testing.assert_allclose(result["gain_db"], 20 * np.log10(1 + 0.01 * np.arange(steps)), atol=2e-3)
    np.testing.assert_allclose(result["phase_deg"], -0.5 * np.arange(steps), atol=0.02)
    np.testing.assert_allclose(result["in_v"], vin_amp, rtol=2e-3)
    np.testing.assert_allclose(result["in_deg"], -20.0, atol=0.05)
    expected_pav = measure.dbm(emf_levels(steps) ** 2 / (8 * R0))
    np.testing.assert_allclose(result["pav_dbm"], expected_pav, atol=0.01)


def test_cubic_term_of_complex_law(tmp_path):
    c3 = -0.8 + 0.3j
    table, _ = phasor_table(tmp_path, 10, lambda a: 2.5 * (1 + c3 * a**2))
    result = sweep.block_steps(table, BLOCK, F0, R0, STEP, 10)
    fitted, _ = sweep.cubic_term(result)
    assert fitted.real == pytest.approx(c3.real, rel=0.02)
    assert fitted.imag == pytest.approx(c3.imag, rel=0.02)


@pytest.mark.parametrize("a3", [-0.6, 0.6])
def test_cubic_term_of_memoryless_polynomial(tmp_path, a3):
    # y = x + a3 x^3 has a fundamental of A (1 + 3/4 a3 A^2), so expansion reads positive
    steps = 10
    time = step_grid(steps)
    emf = stepwise(time, emf_levels(steps)) * np.sin(OMEGA * time)
    vin = 0.4 * emf
    path = tmp_path / "sweep.txt"
    write_table(path, "time", time, {"vemf": emf, "vin": vin, "vout": vin + a3 * vin**3})
    result = sweep.block_steps(measure.read_table(path, "time"), BLOCK, F0, R0, STEP, steps)
    fitted, _ = sweep.cubic_term(result)
    assert fitted.real == pytest.approx(0.75 * a3, rel=0.02)
    assert abs(fitted.imag) < 1e-3
    assert np.sign(result["gain_db"][-1]) == np.sign(a3)


def test_fit_stops_at_first_step_outside_window(tmp_path):
    steps = 10
    table, vin_amp = phasor_table(tmp_path, steps, lambda a: 1 - 12 * a**2)
    result = sweep.block_steps(table, BLOCK, F0, R0, STEP, steps)
    _, amplitude = sweep.cubic_term(result)
    inside = np.abs(result["gain_db"]) <= sweep.FIT_WINDOW_DB
    assert not inside.all()
    assert amplitude == pytest.approx(vin_amp[np.argmin(inside) - 1], rel=2e-3)


def test_too_few_steps_in_window_fails(tmp_path):
    table, _ = phasor_table(tmp_path, 6, lambda a: 1 - 400 * a**2)
    result = sweep.block_steps(table, BLOCK, F0, R0, STEP, 6)
    with pytest.raises(MeasureError, match="fewer than three"):
        sweep.cubic_term(result)


def test_falling_drive_is_refused(tmp_path):
    steps = 6
    time = step_grid(steps)
    emf = stepwise(time, emf_levels(steps)[::-1]) * np.sin(OMEGA * time)
    path = tmp_path / "sweep.txt"
    write_table(path, "time", time, {"vemf": emf, "vin": emf, "vout": emf})
    with pytest.raises(MeasureError, match="does not rise"):
        sweep.block_steps(measure.read_table(path, "time"), BLOCK, F0, R0, STEP, steps)


def test_silent_output_is_refused(tmp_path):
    steps = 4
    time = step_grid(steps)
    emf = stepwise(time, emf_levels(steps)) * np.sin(OMEGA * time)
    path = tmp_path / "sweep.txt"
    write_table(path, "time", time, {"vemf": emf, "vin": emf, "vout": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="no fundamental in vout"):
        sweep.block_steps(measure.read_table(path, "time"), BLOCK, F0, R0, STEP, steps)


@pytest.mark.parametrize("text", ["stage:vemf:vin", "stage::vin:vout", "a:b:c:d:e"])
def test_block_spec_must_have_four_names(text):
    with pytest.raises(MeasureError):
        sweep.parse_block(text)


def command(folder, *arguments):
    return subprocess.run(
        [sys.executable, "-m", "sutarc.sweep", *arguments, "--dir", str(folder)],
        cwd=ROOT, capture_output=True, text=True)


def write_run(tmp_path, steps=6):
    table, _ = phasor_table(tmp_path, steps, lambda a: 3 * (1 + 0.5 * a**2))
    write_meta(tmp_path / "sweep.meta", {"f0": F0, "r0": R0, "step": STEP, "steps": steps})


def test_command_prints_table_and_figures(tmp_path):
    write_run(tmp_path)
    done = command(tmp_path, "sweep.meta", "sweep.txt", "stage:vemf:vin:vout", "--tables", "sweep.md")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["stage_c3_re"]) == pytest.approx(0.5, rel=0.02)
    assert float(figures["stage_gain_max_db"]) > 0
    assert "| Pav (dBm) |" in (tmp_path / "sweep.md").read_text()


@pytest.mark.parametrize("fault", ["missing_column", "garbled_meta", "no_data"])
def test_faulty_input_exits_2(tmp_path, fault):
    write_run(tmp_path)
    block = "stage:vemf:vin:vout"
    if fault == "missing_column":
        block = "stage:vemf:vin:vdrain"
    elif fault == "garbled_meta":
        (tmp_path / "sweep.meta").write_text("f0 = 1.7e9\nr0 = fifty\n")
    else:
        (tmp_path / "sweep.txt").unlink()
    done = command(tmp_path, "sweep.meta", "sweep.txt", block)
    assert done.returncode == 2
    assert done.stderr.startswith("sutarc.sweep:")
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("steps", [5, 7])
def test_meta_steps_must_agree_with_the_table(tmp_path, steps):
    # Six steps written; five read without complaint before this check
    write_run(tmp_path, steps=6)
    write_meta(tmp_path / "sweep.meta", {"f0": F0, "r0": R0, "step": STEP, "steps": steps})
    done = command(tmp_path, "sweep.meta", "sweep.txt", "stage:vemf:vin:vout")
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith(f"sutarc.sweep: {tmp_path / 'sweep.txt'}: ")
    assert f"the meta gives {steps} steps" in done.stderr


def test_block_steps_checks_the_span(tmp_path):
    table, _ = phasor_table(tmp_path, 6, lambda a: 3 * (1 + 0.5 * a**2))
    with pytest.raises(MeasureError, match="steps disagrees with the table"):
        sweep.block_steps(table, BLOCK, F0, R0, STEP, 5)
