import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from sutarc import measure, post
from sutarc.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"

F0 = 1.7e9
R0 = 50.0
OMEGA = 2 * np.pi * F0


# FILE WRITERS

def write_table(path, scale_name, scale, columns):
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    # Nine significant digits and padded names, as ngspice wrdata writes them
    header = " " + "".join(f"{name:<16}" for name in names)
    with open(path, "w") as handle:
        handle.write(header.rstrip() + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="% .8e", delimiter="  ")


def write_meta(path, values):
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} = {value!r}\n")


def write_touchstone(path, frequency, s):
    with open(path, "w") as handle:
        handle.write("!2-port S-parameter file\n# Hz S RI R 50\n")
        handle.write("!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22\n")
        for point, matrix in zip(frequency, s):
            terms = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            fields = " ".join(f"{term.real: .9e} {term.imag: .9e}" for term in terms)
            handle.write(f" {point:.9e} {fields}\n")


def figures(folder, kind, *files):
    return post.figures([kind, *files, "--dir", str(folder)])


def run_post(folder, *arguments, env_dir=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if env_dir:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "sutarc.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def assert_one_line_failure(completed):
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1


def parse_output(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# SWEEP SYNTHESIS
# Every step lasts PERIODS_PER_STEP periods. Its first periods hold a settling
# segment with other amplitudes, so a window placed one period early is caught.

PERIODS_PER_STEP = 24
STEP = PERIODS_PER_STEP / F0
SETTLE = 1.6  # amplitude and DC scale before the window


def sweep_time(steps, extra=(), seed=3, points=90):
    rng = np.random.default_rng(seed)
    end = steps * STEP
    spacing = 1 / (F0 * points)
    count = int(end / spacing * 1.1) + 10
    grid = np.cumsum(spacing * (0.3 + 1.4 * rng.random(count)))
    grid = grid[grid < end]
    ends = (np.arange(steps) + 1) * STEP
    starts = ends - measure.PERIODS / F0
    time = np.unique(np.concatenate([[0.0], grid, ends, starts, list(extra)]))
    return time


def step_index(time, steps):
    ends = (np.arange(steps) + 1) * STEP
    return np.minimum(np.searchsorted(ends, time, side="left"), steps - 1)


def window_mask(time, steps):
    index = step_index(time, steps)
    return time >= (index + 1) * STEP - measure.PERIODS / F0


def emf_amplitude(pav_dbm):
    return np.sqrt(8 * R0 * 1e-3 * 10 ** (np.asarray(pav_dbm) / 10))


def table_sweep(folder, pav_dbm, gain_db, phase_deg, pdc_w, spur_dbc,
                vds_spikes=None, headroom_dips=None, seed=3):
    """Waveforms that realise a per-step table of power, gain, phase, DC power and spur."""
    steps = len(pav_dbm)
    vds_spikes = vds_spikes or {"vds_n": [], "vds_p": []}
    headroom_dips = headroom_dips or {"hr_a": [], "hr_b": []}
    extra = [t for spikes in [*vds_spikes.values(), *headroom_dips.values()] for t, _ in spikes]
    time = sweep_time(steps, extra, seed=seed)
    index = step_index(time, steps)
    settle = np.where(window_mask(time, steps), 1.0, SETTLE)

    emf = emf_amplitude(pav_dbm)[index] * settle
    out_amplitude = emf_amplitude(np.asarray(pav_dbm) + np.asarray(gain_db)) / 2
    out = out_amplitude[index] * settle
    phase = np.radians(np.asarray(phase_deg))[index]
    spur = out * 10 ** (np.asarray(spur_dbc)[index] / 20)

    columns = {
        "vemf": emf * np.cos(OMEGA * time),
        "vout": out * np.cos(OMEGA * time + phase)
        + out * 0.05 * np.cos(2 * OMEGA * time + 0.4)
        + out * 0.02 * np.cos(3 * OMEGA * time - 1.1)
        + spur * np.cos(OMEGA * 21 / 16 * time + 0.7),
        "pdc": np.asarray(pdc_w)[index] * settle * (1 + 0.3 * np.cos(2 * OMEGA * time)),
    }
    for name, spikes in vds_spikes.items():
        sign = -1 if name.endswith("_p") else 1
        values = sign * (1.0 + 0.4 * np.cos(OMEGA * time))
        for when, value in spikes:
            values[time == when] = value
        columns[name] = values
    for name, dips in headroom_dips.items():
        values = 0.45 + 0.03 * np.cos(OMEGA * time)
        for when, value in dips:
            values[time == when] = value
        columns[name] = values

    write_table(folder / "pin.txt", "time", time, columns)
    write_meta(folder / "pin.meta", {"f0": F0, "r0": R0, "step": STEP, "steps": steps})
    return time


# Twelve steps of 2 dB with gain expansion before compression. The gain
# falls through 15.0 - 1 dB between steps 7 and 8, one third of the way.
PAV = -20.0 + 2.0 * np.arange(12)
GAIN = np.array([15.0, 15.0, 15.2, 15.4, 15.3, 14.9, 14.5, 14.2, 13.6, 12.8, 11.5, 10.0])
PDC = 0.05 + 0.004 * np.arange(12)
BASE_PHASE = 178.0
LAST = 8  # first step at or past the P1dB drive


def expected_crossing(pav_dbm, gain_db):
    threshold = gain_db[0] - 1
    index = next(k for k in range(1, len(gain_db)) if gain_db[k] <= threshold)
    fraction = (gain_db[index - 1] - threshold) / (gain_db[index - 1] - gain_db[index])
    pin = pav_dbm[index - 1] + fraction * (pav_dbm[index] - pav_dbm[index - 1])
    return index, fraction, pin, pin + threshold


def step_end(index):
    return (index + 1) * STEP


# WINDOWED SPECTRUM

def test_window_spectrum_on_uneven_grid():
    rng = np.random.default_rng(11)
    t_end = 30 / F0
    time = np.cumsum(rng.uniform(0.2, 1.8, 40000)) / (F0 * 100)
    time = np.unique(np.append(time, t_end - 16 / F0))
    inside = time >= t_end - 16 / F0
    amplitude = np.where(inside, 0.8, 1.3)
    values = 0.2 + amplitude * np.cos(OMEGA * time - 0.6) + 0.1 * np.cos(3 * OMEGA * time)
    spectrum = measure.window_spectrum(time, values, F0, t_end)
    assert spectrum[0].real == pytest.approx(0.2, abs=1e-4)
    assert abs(spectrum[16]) == pytest.approx(0.8, rel=1e-3)
    assert abs(spectrum[48]) == pytest.approx(0.1, rel=1e-2)
    reference = measure.window_spectrum(time, np.cos(OMEGA * time), F0, t_end)[16]
    assert np.degrees(np.angle(spectrum[16] / reference)) == pytest.approx(-np.degrees(0.6), abs=0.02)


def test_window_outside_data_is_refused():
    time = np.linspace(0, 10 / F0, 2000)
    with pytest.raises(MeasureError):
        measure.window_spectrum(time, np.cos(OMEGA * time), F0, 10 / F0)


# INPUT-POWER SWEEP

def test_sweep_phase_sign_and_unwrap(tmp_path):
    phase = BASE_PHASE + np.array([0, -1, -3, 1, 4, 6, 8, -2, 2, 3, 4, 5.0])
    table_sweep(tmp_path, PAV, GAIN, phase, PDC, np.full(12, -70.0))
    table = measure.read_table(tmp_path / "pin.txt", "time")
    sweep = measure.sweep_steps(table, F0, R0, STEP, 12)
    assert sweep["gain_db"] == pytest.approx(GAIN, abs=1e-3)
    assert measure.dbm(sweep["pav_w"]) == pytest.approx(PAV, abs=0.01)
    assert sweep["pdc_w"] == pytest.approx(PDC, rel=1e-4)
    # vout leads vemf by the table phase, which passes through 180 degrees
    assert sweep["phase_deg"] - sweep["phase_deg"][0] == pytest.approx(phase - phase[0], abs=0.01)
    assert np.mod(sweep["phase_deg"][0], 360) == pytest.approx(BASE_PHASE, abs=0.01)


@pytest.mark.parametrize("worst_inside", [True, False])
def test_pin_figures_from_table(tmp_path, worst_inside):
    # AM-PM: the worst deviation sits at step 3 in one case, at the interpolated P1dB drive in the other
    deviation = np.array([0, -0.5, -1.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 10.0, 20.0, 40.0])
    if not worst_inside:
        deviation[7], deviation[8] = 2.0, 8.0
    index, fraction, pin_x, pout_x = expected_crossing(PAV, GAIN)
    assert index == LAST
    table_sweep(tmp_path, PAV, GAIN, BASE_PHASE + deviation, PDC, np.full(12, -70.0))
    result = figures(tmp_path, "pin")

    assert result["gain_ss_db"] == pytest.approx(15.0, abs=1e-3)
    assert pout_x == pytest.approx(-6 + 2 / 3 + 14)
    assert result["op1db_dbm"] == pytest.approx(pout_x, abs=0.01)

    at_crossing = deviation[index - 1] + fraction * (deviation[index] - deviation[index - 1])
    expected = max(np.abs(deviation[:index]).max(), abs(at_crossing))
    assert expected == pytest.approx(3.0 if worst_inside else 4.0)
    assert result["ampm_dev_deg"] == pytest.approx(expected, abs=0.01)

    pdc = PDC[index - 1] + fraction * (PDC[index] - PDC[index - 1])
    pae = 100 * (10 ** (pout_x / 10) - 10 ** (pin_x / 10)) * 1e-3 / pdc
    assert result["pae_p1db_pct"] == pytest.approx(pae, rel=3e-3)


@pytest.mark.parametrize("worst_step", [2, LAST])
def test_worst_spur_over_steps_up_to_p1db(tmp_path, worst_step):
    spur = np.full(12, -70.0)
    spur[2], spur[LAST] = (-38.0, -45.0) if worst_step == 2 else (-45.0, -38.0)
    spur[LAST + 1] = -20.0  # past the P1dB step, ignored
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, spur)
    assert figures(tmp_path, "pin")["spur_dbc"] == pytest.approx(-38.0, abs=0.05)


@pytest.mark.parametrize("peak_column", ["vds_n", "vds_p"])
def test_vds_peak_up_to_end_of_p1db_step(tmp_path, peak_column):
    early = step_end(3) - 5.3 / F0
    end = step_end(LAST)
    later = end + 0.31 / F0
    other = "vds_p" if peak_column == "vds_n" else "vds_n"
    sign = {"vds_n": 1, "vds_p": -1}
    spikes = {name: [] for name in ("vds_n", "vds_p")}
    spikes[peak_column] = [(end, 2.9 * sign[peak_column])]
    spikes[other] = [(early, 2.6 * sign[other]), (later, 3.5 * sign[other])]
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0), vds_spikes=spikes)
    assert figures(tmp_path, "pin")["vds_peak_v"] == pytest.approx(2.9, abs=1e-6)


@pytest.mark.parametrize("lowest", ["hr_a", "hr_b"])
def test_headroom_least_over_columns_and_file(tmp_path, lowest):
    other = "hr_b" if lowest == "hr_a" else "hr_a"
    dips = {name: [] for name in ("hr_a", "hr_b")}
    dips[lowest] = [(step_end(10) + 3.2 / F0, 0.18)]
    dips[other] = [(step_end(1) - 2.7 / F0, 0.21)]
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0), headroom_dips=dips)
    assert figures(tmp_path, "pin")["iref_headroom_v"] == pytest.approx(0.18, abs=1e-6)


def describing_gain(amplitude, slope, limit):
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    fundamental = 2 * np.mean(limit * np.tanh(slope * amplitude * np.cos(theta) / limit) * np.cos(theta))
    return fundamental / amplitude


def test_tanh_amplifier_p1db(tmp_path):
    slope, limit = 3.0, 1.0
    pav = np.arange(-25.0, 6.0, 0.5)
    steps = len(pav)
    time = sweep_time(steps, seed=5)
    index = step_index(time, steps)
    emf = emf_amplitude(pav)[index] * np.cos(OMEGA * time)
    out = limit * np.tanh(slope * emf / limit)
    columns = {
        "vemf": emf,
        "vout": out,
        "pdc": np.full(time.shape, 0.12),
        "vds_m1": 1.5 + out,
        "hr_bias": np.full(time.shape, 0.3),
    }
    write_table(tmp_path / "pin.txt", "time", time, columns)
    write_meta(tmp_path / "pin.meta", {"f0": F0, "r0": R0, "step": STEP, "steps": steps})
    result = figures(tmp_path, "pin")

    first = emf_amplitude(pav[0])
    small = describing_gain(first, slope, limit)
    assert result["gain_ss_db"] == pytest.approx(20 * np.log10(2 * small), abs=1e-3)
    target = small * 10 ** (-1 / 20)
    drive = brentq(lambda amplitude: describing_gain(amplitude, slope, limit) - target, first, 10)
    pout = (target * drive) ** 2 / (2 * R0)
    assert result["op1db_dbm"] == pytest.approx(10 * np.log10(pout / 1e-3), abs=0.03)
    assert result["ampm_dev_deg"] < 0.01
    assert result["spur_dbc"] < -60


def test_no_compression_exits(tmp_path):
    table_sweep(tmp_path, PAV, np.full(12, 15.0) - 0.05 * np.arange(12), np.full(12, 10.0),
                PDC, np.full(12, -70.0))
    completed = run_post(tmp_path, "pin")
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "no compression" in completed.stderr


def test_pin_printed_through_command(tmp_path):
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0))
    completed = run_post(tmp_path, "pin")
    assert completed.returncode == 0, completed.stderr
    printed = parse_output(completed.stdout)
    assert list(printed) == ["gain_ss_db", "op1db_dbm", "ampm_dev_deg", "pae_p1db_pct",
                             "vds_peak_v", "spur_dbc", "iref_headroom_v"]
    assert printed["op1db_dbm"] == pytest.approx(8.6667, abs=0.01)


# SWEEPS THAT GIVE NO P1DB
# Each fails with one line that names the table and the reason.

def assert_pin_refused(folder, reason):
    completed = run_post(folder, "pin")
    assert_one_line_failure(completed)
    assert completed.stderr.startswith("sutarc.post: ")
    assert str(folder / "pin.txt") in completed.stderr
    assert reason in completed.stderr


def test_two_steps_are_too_few(tmp_path):
    # Flat, then 3 dB down: a figure could be read, but not from a small-signal sweep
    table_sweep(tmp_path, np.array([-20.0, 0.0]), np.array([15.0, 12.0]), np.full(2, 10.0),
                PDC[:2], np.full(2, -70.0))
    assert_pin_refused(tmp_path, f"at least {measure.MIN_STEPS}, not 2")


def test_four_steps_are_too_few(tmp_path):
    assert measure.MIN_STEPS == 5
    table_sweep(tmp_path, PAV[:4], np.array([15.0, 15.0, 14.5, 13.5]), np.full(4, 10.0),
                PDC[:4], np.full(4, -70.0))
    assert_pin_refused(tmp_path, "at least 5, not 4")


def test_crossing_needs_four_steps_below_it(tmp_path):
    # 10 dB steps keep the first step small-signal by the third-order rule,
    # but the gain is 1 dB down by step 4 (0 dBm), so only three lie below it
    pav = np.array([-30.0, -20.0, -10.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    gain = np.array([15.0, 15.0, 14.99, 13.5, 12.5, 11.5, 10.5, 9.5, 8.5, 7.5, 6.5, 5.5])
    table_sweep(tmp_path, pav, gain, np.full(12, 10.0), PDC, np.full(12, -70.0))
    assert_pin_refused(tmp_path, "1 dB down by step 4")
    assert_pin_refused(tmp_path, "at least 4 steps must lie below the crossing")


COMPRESSED_FROM_THE_START = {
    # The first step lies past compression: 1.3 dB down at the second step
    "past compression": np.array([15.0, 13.7, 13.2, 12.6, 12.0, 11.4, 10.8, 10.2, 9.6, 9.0, 8.4, 7.8]),
    # 0.15 dB down a step before a flat region: the first step is 0.26 dB
    # compressed by the third-order rule, more than the 0.1 dB allowed
    "falls before flat": np.array([15.0, 14.85, 14.7, 14.55, 14.55, 14.55, 14.5, 14.3, 13.8, 13.0, 12.0, 10.0]),
}


@pytest.mark.parametrize("case", sorted(COMPRESSED_FROM_THE_START))
def test_sweep_compressed_from_its_first_step_is_refused(tmp_path, case):
    gain = COMPRESSED_FROM_THE_START[case]
    table_sweep(tmp_path, PAV, gain, np.full(12, 10.0), PDC, np.full(12, -70.0))
    assert_pin_refused(tmp_path, "no small-signal reference: the gain falls")


def cubic_gain_db(pav_dbm, p1db_in_dbm):
    """Gain in dB of out = in (1 - k |in|^2), with k set so the gain is 1 dB down at p1db_in_dbm."""
    drop = 1 - 10 ** (-1 / 20)
    ratio = 1 - drop * 10 ** ((np.asarray(pav_dbm) - p1db_in_dbm) / 10)
    return 15.0 + 20 * np.log10(ratio)


@pytest.mark.parametrize("levels", ["even", "coarse then fine"])
def test_small_signal_sweep_of_any_schedule(tmp_path, levels):
    # A third-order law falls from its first step too, but only as its power
    # grows: the first step is within 0.1 dB of the small-signal gain. The
    # crossing is at -1 dBm of input, 1 dB of gain below the -20 dBm step.
    if levels == "even":
        pav = PAV
    else:
        pav = np.array([-20.0, -10.0, -6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 1.0])
    true_gain = cubic_gain_db(pav, -1.0)
    table_sweep(tmp_path, pav, true_gain, np.full(12, 10.0), PDC, np.full(12, -70.0))
    completed = run_post(tmp_path, "pin")
    assert completed.returncode == 0, completed.stderr
    _, _, _, pout_x = expected_crossing(pav, true_gain)
    assert parse_output(completed.stdout)["op1db_dbm"] == pytest.approx(pout_x, abs=0.01)


@pytest.mark.parametrize("steps", [11, 13])
def test_meta_steps_must_agree_with_the_table(tmp_path, steps):
    # Eleven steps read without this check, and the twelfth step's drive went unseen
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0))
    write_meta(tmp_path / "pin.meta", {"f0": F0, "r0": R0, "step": STEP, "steps": steps})
    assert_pin_refused(tmp_path, f"but the meta gives {steps} steps")


def test_meta_step_must_agree_with_the_table(tmp_path):
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0))
    write_meta(tmp_path / "pin.meta", {"f0": F0, "r0": R0, "step": STEP * 0.98, "steps": 12})
    assert_pin_refused(tmp_path, "steps disagrees with the table")


def test_table_span_within_one_sample_passes(tmp_path):
    # One more sample past the last step's end, as a simulator may write
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0))
    path = tmp_path / "pin.txt"
    lines = path.read_text().splitlines()
    time = measure.read_table(path, "time").scale
    fields = lines[-1].split()
    fields[0] = f"{time[-1] + 0.5 * np.diff(time).max():.8e}"
    path.write_text("\n".join(lines + [" " + "  ".join(fields)]) + "\n")
    completed = run_post(tmp_path, "pin")
    assert completed.returncode == 0, completed.stderr
    assert parse_output(completed.stdout)["op1db_dbm"] == pytest.approx(8.6667, abs=0.01)


# SINGLE CARRIER

def test_func_gain_uses_window_before_tend(tmp_path):
    tend = 40 / F0
    time = sweep_time(2, seed=9)  # 48 periods of data, past tend
    inside = (time >= tend - 16 / F0) & (time <= tend)
    emf = 0.3 * np.cos(OMEGA * time)
    out = np.where(inside, 1.2, 2.0) * np.cos(OMEGA * time - 2.0)
    write_table(tmp_path / "func.txt", "time", time, {"vemf": emf, "vout": out})
    write_meta(tmp_path / "func.meta", {"f0": F0, "r0": R0, "tend": tend})
    gain = 10 * np.log10((1.2 ** 2 / (2 * R0)) / (0.3 ** 2 / (8 * R0)))
    assert figures(tmp_path, "func")["gain_db"] == pytest.approx(gain, abs=1e-3)


# TWO TONES
# Tones 1 MHz apart about 1.7 GHz on the deck's 9.19 ps grid, with 100 ns of
# settling at other amplitudes ahead of the 1 us window.

TONE_STEP = 9.19e-12
TONE_META = {"f0": F0, "spacing": 1e6, "r0": R0, "start": 100e-9, "window": 1e-6}


def tone_omegas(meta):
    f0, spacing = meta["f0"], meta["spacing"]
    return [2 * np.pi * f0 + 2 * np.pi * spacing * k for k in (-0.5, 0.5, -1.5, 1.5)]


def write_two_tone(folder, meta, emf_tone, carriers, products, stop=None):
    """EMF of two equal tones, output of two carriers and their IM3 products with harmonics."""
    stop = meta["start"] + meta["window"] if stop is None else stop
    time = np.append(np.arange(0, stop, TONE_STEP), stop)
    settle = np.where(time < meta["start"], 1.4, 1.0)
    lower, upper, low_product, high_product = tone_omegas(meta)
    emf = emf_tone * settle * (np.sin(lower * time) + np.sin(upper * time))
    out = settle * (
        carriers[0] * np.cos(lower * time + 0.3) + carriers[1] * np.cos(upper * time - 0.8)
        + products[0] * np.cos(low_product * time + 1.9) + products[1] * np.cos(high_product * time - 2.4)
        + 0.05 * carriers[0] * np.cos(3 * lower * time) + 0.04 * carriers[1] * np.cos(3 * upper * time + 1.0)
        + 0.03 * carriers[0] * np.cos((lower + upper) * time + 0.5) + 0.002)
    write_table(folder / "two_tone.txt", "time", time, {"vemf": emf, "vout": out})
    write_meta(folder / "two_tone.meta", meta)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-31.0, -35.0), (-35.0, -31.0)])
def test_two_tone_figures(tmp_path, low_dbc, high_dbc):
    # Unequal carriers, so that each product must be held against its nearer one
    carriers = (1.0, 0.8)
    products = (carriers[0] * 10 ** (low_dbc / 20), carriers[1] * 10 ** (high_dbc / 20))
    emf_tone = emf_amplitude(-10.5)
    write_two_tone(tmp_path, TONE_META, emf_tone, carriers, products)
    result = figures(tmp_path, "two_tone")

    assert result["imd3_low_dbc"] == pytest.approx(low_dbc, abs=0.05)
    assert result["imd3_high_dbc"] == pytest.approx(high_dbc, abs=0.05)
    assert result["imd3_dbc"] == pytest.approx(-31.0, abs=0.05)
    pout = (carriers[0] ** 2 + carriers[1] ** 2) / (2 * R0)
    assert result["pout_total_dbm"] == pytest.approx(measure.dbm(pout), abs=0.01)
    assert result["pav_tone_dbm"] == pytest.approx(-10.5, abs=0.01)
    assert result["gain_db"] == pytest.approx(measure.dbm(pout) + 10.5 - 10 * np.log10(2), abs=0.01)


def test_two_tone_reads_ngspice_wrdata():
    # tests/cases/measure/two_tone_cubic.sp: tones of 0.2 and 0.25 V, 100 MHz
    # apart, through 2 (v - 0.3 v^3)
    first, second, gain, cube = 0.2, 0.25, 2.0, 0.3
    carrier_low = gain * (first - cube * (0.75 * first ** 3 + 1.5 * first * second ** 2))
    carrier_high = gain * (second - cube * (0.75 * second ** 3 + 1.5 * second * first ** 2))
    product_low = gain * cube * 0.75 * first ** 2 * second
    product_high = gain * cube * 0.75 * first * second ** 2
    result = figures(CASES, "two_tone", "two_tone_cubic.meta", "two_tone_cubic.txt")
    assert result["imd3_low_dbc"] == pytest.approx(20 * np.log10(product_low / carrier_low), abs=0.05)
    assert result["imd3_high_dbc"] == pytest.approx(20 * np.log10(product_high / carrier_high), abs=0.05)
    pav = (first ** 2 + second ** 2) / (8 * R0) / 2
    assert result["pav_tone_dbm"] == pytest.approx(measure.dbm(pav), abs=0.02)
    pout = (carrier_low ** 2 + carrier_high ** 2) / (2 * R0)
    assert result["pout_total_dbm"] == pytest.approx(measure.dbm(pout), abs=0.02)


SHORT_META = {"f0": F0, "spacing": 100e6, "r0": R0, "start": 2e-9, "window": 10e-9}


def short_two_tone(folder):
    write_two_tone(folder, SHORT_META, 0.2, (1.0, 1.0), (0.03, 0.03))


def test_two_tone_command_succeeds(tmp_path):
    short_two_tone(tmp_path)
    completed = run_post(tmp_path, "two_tone")
    assert completed.returncode == 0, completed.stderr
    printed = parse_output(completed.stdout)
    assert list(printed) == ["pout_total_dbm", "pav_tone_dbm", "imd3_low_dbc", "imd3_high_dbc",
                             "imd3_dbc", "gain_db"]
    assert printed["imd3_dbc"] == pytest.approx(20 * np.log10(0.03), abs=0.05)


TWO_TONE_FAULTS = {
    "window past the data": lambda folder: write_meta(
        folder / "two_tone.meta", {**SHORT_META, "start": 3e-9}),
    "window before the data": lambda folder: write_meta(
        folder / "two_tone.meta", {**SHORT_META, "start": -1e-9}),
    "window not whole beats": lambda folder: write_meta(
        folder / "two_tone.meta", {**SHORT_META, "window": 9.5e-9}),
    "missing data file": lambda folder: (folder / "two_tone.txt").unlink(),
    "missing meta file": lambda folder: (folder / "two_tone.meta").unlink(),
    "missing column": lambda folder: (folder / "two_tone.txt").write_text(
        (folder / "two_tone.txt").read_text().replace("vemf", "vin", 1)),
    "missing key": lambda folder: write_meta(
        folder / "two_tone.meta", {key: SHORT_META[key] for key in ("f0", "r0", "start", "window")}),
    "garbled line": lambda folder: replace_field(folder / "two_tone.txt", 200, 2, "0.1x"),
    "no carrier": lambda folder: write_two_tone(folder, SHORT_META, 0.0, (1.0, 1.0), (0.03, 0.03)),
}


@pytest.mark.parametrize("fault", sorted(TWO_TONE_FAULTS))
def test_two_tone_faulty_input_exits_2(tmp_path, fault):
    short_two_tone(tmp_path)
    TWO_TONE_FAULTS[fault](tmp_path)
    assert_one_line_failure(run_post(tmp_path, "two_tone"))


# S-PARAMETERS

SP_FREQUENCY = np.array([0.05, 0.1, 0.2, 0.4, 0.9, 1.7, 2.2, 2.8, 3.5, 6.0, 10.0, 12.0]) * 1e9


def sp_case(gain_db, s11_db, k_target=None):
    """Matrices with chosen |S21|, |S11|; S12 is set so that K takes k_target where given."""
    count = len(SP_FREQUENCY)
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * np.linspace(0.3, 2.5, count))
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20) * np.exp(1j * 0.4)
    s[:, 1, 1] = 0.3 * np.exp(-1j * 0.9)
    s[:, 0, 1] = 0.01 * np.exp(1j * 0.2)
    if k_target is not None:
        for point, target in enumerate(k_target):
            s[point, 0, 1] = brentq(lambda size: textbook_k(s[point], size) - target, 1e-6, 0.5) \
                * np.exp(1j * 0.2)
    return s


def textbook_k(matrix, s12_size=None):
    s11, s21, s22 = matrix[0, 0], matrix[1, 0], matrix[1, 1]
    s12 = matrix[0, 1] if s12_size is None else s12_size * np.exp(1j * 0.2)
    delta = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_sp_band_extremes(tmp_path, order):
    #            0.05 0.1  0.2  0.4  0.9  1.7  2.2  2.8  3.5  6    10   12 GHz
    gain = np.array([2, 5, 6, 11.5, 13, 14, 13, 12.5, 4, 3, 2, 1.0])
    s11 = np.array([-1, -2, -3, -9, -12, -15, -11, -10, -2, -1, -1, -0.5])
    k = np.array([0.6, 1.6, 1.4, 2, 2.5, 3, 2.5, 2, 1.8, 1.5, 1.3, 0.7])
    if order == "high_first":
        gain[3], gain[7] = 12.5, 11.5
        s11[3], s11[7] = -10, -9
        k[1], k[10] = 1.3, 1.6
    s = sp_case(gain, s11, k)
    write_touchstone(tmp_path / "sp.s2p", SP_FREQUENCY, s)
    result = figures(tmp_path, "sp")
    assert result["gain_min_db"] == pytest.approx(11.5, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-9.0, abs=1e-6)
    assert result["k_min"] == pytest.approx(1.3, abs=1e-6)
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    assert result["delta_max"] == pytest.approx(delta[1:11].max(), rel=1e-6)


@pytest.mark.parametrize("worst", [2, 9])
def test_sp_delta_max_both_orders(tmp_path, worst):
    s = sp_case(np.full(12, 12.0), np.full(12, -12.0))
    s[:, 1, 1] = 0.2
    s[worst, 1, 1] = 0.9  # raises |S11 S22 - S12 S21| at one frequency
    s[0, 1, 1] = s[11, 1, 1] = 2.0  # outside 0.1 to 10 GHz
    write_touchstone(tmp_path / "sp.s2p", SP_FREQUENCY, s)
    delta = np.abs(s[worst, 0, 0] * 0.9 - s[worst, 0, 1] * s[worst, 1, 0])
    assert figures(tmp_path, "sp")["delta_max"] == pytest.approx(delta, rel=1e-6)


def test_sp_potentially_unstable(tmp_path):
    s = sp_case(np.full(12, 12.0), np.full(12, -12.0))
    s[6] = [[0.9, 0.2], [3.0, 0.9]]
    write_touchstone(tmp_path / "sp.s2p", SP_FREQUENCY, s)
    delta = 0.81 - 0.6
    k = (1 - 0.81 - 0.81 + delta ** 2) / (2 * 0.6)
    result = figures(tmp_path, "sp")
    assert result["k_min"] == pytest.approx(k, abs=1e-6)
    assert result["k_min"] < 1


def test_skrf_k_matches_textbook():
    rng = np.random.default_rng(2)
    s = (rng.normal(size=(50, 2, 2)) + 1j * rng.normal(size=(50, 2, 2))) * 0.5
    network = skrf.Network(frequency=np.linspace(1e8, 1e10, 50), s=s, f_unit="Hz", z0=50)
    expected = [textbook_k(matrix) for matrix in s]
    assert network.stability == pytest.approx(expected, rel=1e-12)
    delta = [abs(np.linalg.det(matrix)) for matrix in s]
    assert measure.stability_delta(s) == pytest.approx(delta, rel=1e-12)


def test_sp_reads_ngspice_touchstone():
    # tests/cases/measure/rc_tee.s2p: ngspice wrs2p of 10 ohm, 1 pF to ground, 20 ohm
    result = figures(CASES, "sp", "rc_tee.s2p")
    frequency = np.linspace(0.1e9, 10e9, 100)
    shunt = 1 / (2j * np.pi * frequency * 1e-12)
    z = np.zeros((100, 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 1] = 10 + shunt, 20 + shunt
    z[:, 0, 1] = z[:, 1, 0] = shunt
    s = skrf.network.z2s(z, z0=50)
    band = (frequency > 0.39e9) & (frequency < 2.81e9)
    assert result["gain_min_db"] == pytest.approx((20 * np.log10(np.abs(s[band, 1, 0]))).min(), abs=1e-4)
    assert result["s11_max_db"] == pytest.approx((20 * np.log10(np.abs(s[band, 0, 0]))).max(), abs=1e-4)
    assert result["k_min"] == pytest.approx(min(textbook_k(matrix) for matrix in s), abs=1e-4)


@pytest.mark.parametrize("drop", [3, 7])
def test_sp_without_band_edge_point_exits(tmp_path, drop):
    s = sp_case(np.full(12, 12.0), np.full(12, -12.0))
    keep = np.arange(12) != drop
    write_touchstone(tmp_path / "sp.s2p", SP_FREQUENCY[keep], s[keep])
    completed = run_post(tmp_path, "sp")
    assert completed.returncode == 2 and completed.stdout == ""


def test_sp_short_span_exits(tmp_path):
    s = sp_case(np.full(12, 12.0), np.full(12, -12.0))
    write_touchstone(tmp_path / "sp.s2p", SP_FREQUENCY[2:10], s[2:10])
    with pytest.raises(MeasureError, match="does not cover"):
        figures(tmp_path, "sp")


# LOOP GAIN

LOOP_FREQUENCY = np.logspace(6, 11, 501)


def poles(gain, *corners):
    def loop_gain(frequency):
        value = gain * np.ones_like(np.asarray(frequency, dtype=complex))
        for corner in corners:
            value = value / (1 + 1j * np.asarray(frequency) / corner)
        return value
    return loop_gain


def with_peak(base, centre, height, quality=4.0):
    def loop_gain(frequency):
        ratio = 1j * np.asarray(frequency) / centre
        zero = 1 + ratio / quality + ratio ** 2
        pole = 1 + ratio / (quality * height) + ratio ** 2
        return base(frequency) * zero / pole
    return loop_gain


def exact_margins(loop_gain, band=(0.1e9, 10e9)):
    dense = np.logspace(6, 11, 20001)
    level = np.abs(loop_gain(dense)) - 1
    phase = 180 + np.degrees(np.unwrap(np.angle(loop_gain(dense))))
    margins = []
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        crossing = brentq(lambda f: abs(loop_gain(f)) - 1, dense[index], dense[index + 1])
        if band[0] <= crossing <= band[1]:
            margins.append(np.interp(crossing, dense, phase))
    return margins


def write_loop(folder, name, loop_gain):
    write_table(folder / name, "frequency", LOOP_FREQUENCY, {"lg": loop_gain(LOOP_FREQUENCY)})
    return name


def test_loop_two_pole_margin(tmp_path):
    loop_gain = poles(300.0, 3e6, 0.3e9)
    (expected,) = exact_margins(loop_gain)
    result = figures(tmp_path, "loop", write_loop(tmp_path, "lg.txt", loop_gain))
    assert result["loop_pm_deg"] == pytest.approx(expected, abs=0.1)
    assert 20 < expected < 40


def test_loop_negative_margin_stays_unwrapped(tmp_path):
    loop_gain = poles(1000.0, 1e7, 1e8, 3e8)
    (expected,) = exact_margins(loop_gain)
    assert expected < -20
    result = figures(tmp_path, "loop", write_loop(tmp_path, "lg.txt", loop_gain))
    assert result["loop_pm_deg"] == pytest.approx(expected, abs=0.2)


def test_loop_least_over_crossings(tmp_path):
    loop_gain = with_peak(poles(100.0, 1e7), 3e9, 5.0)
    expected = exact_margins(loop_gain)
    assert len(expected) == 2 and expected[0] != pytest.approx(expected[1], abs=5)
    result = figures(tmp_path, "loop", write_loop(tmp_path, "lg.txt", loop_gain))
    assert result["loop_pm_deg"] == pytest.approx(min(expected), abs=1.0)


def test_loop_crossing_above_band_ignored(tmp_path):
    loop_gain = with_peak(poles(200.0, 1e7), 20e9, 20.0)
    assert len(exact_margins(loop_gain, band=(0.1e9, 100e9))) == 2
    (expected,) = exact_margins(loop_gain)
    result = figures(tmp_path, "loop", write_loop(tmp_path, "lg.txt", loop_gain))
    assert result["loop_pm_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_loop_least_over_files(tmp_path, order):
    names = [write_loop(tmp_path, "wide.txt", poles(300.0, 3e6, 20e9)),
             write_loop(tmp_path, "narrow.txt", poles(300.0, 3e6, 2e9))]
    if order:
        names.reverse()
    expected = min(exact_margins(poles(300.0, 3e6, 2e9)) + exact_margins(poles(300.0, 3e6, 20e9)))
    assert figures(tmp_path, "loop", *names)["loop_pm_deg"] == pytest.approx(expected, abs=0.1)


def test_loop_below_unity_in_band_reads_180(tmp_path):
    name = write_loop(tmp_path, "lg.txt", poles(5.0, 1e7))  # crosses 1 near 49 MHz
    assert figures(tmp_path, "loop", name)["loop_pm_deg"] == 180


def test_loop_above_unity_in_band_exits(tmp_path):
    name = write_loop(tmp_path, "lg.txt", poles(1e5, 1e9))
    completed = run_post(tmp_path, "loop", name)
    assert completed.returncode == 2 and completed.stdout == ""


def test_loop_with_wrong_sign_exits(tmp_path):
    name = write_loop(tmp_path, "lg.txt", lambda f: -poles(300.0, 3e6, 2e9)(f))
    with pytest.raises(MeasureError, match="not near 0"):
        figures(tmp_path, "loop", name)


def test_loop_reads_ngspice_wrdata():
    # tests/cases/measure/loop_two_pole.txt: ngspice wrdata of 100 / ((1 + jf/10 MHz)(1 + jf/2 GHz))
    (expected,) = exact_margins(poles(100.0, 1e7, 2e9))
    assert figures(CASES, "loop", "loop_two_pole.txt")["loop_pm_deg"] == pytest.approx(expected, abs=0.05)


# FAULTY INPUT

def good_func(folder):
    time = np.linspace(0, 20 / F0, 3000)
    write_table(folder / "func.txt", "time", time,
                {"vemf": 0.3 * np.cos(OMEGA * time), "vout": 1.2 * np.cos(OMEGA * time)})
    write_meta(folder / "func.meta", {"f0": F0, "r0": R0, "tend": 20 / F0})


def test_func_command_succeeds(tmp_path):
    good_func(tmp_path)
    completed = run_post(tmp_path, "func")
    assert completed.returncode == 0, completed.stderr
    assert parse_output(completed.stdout)["gain_db"] == pytest.approx(18.0618, abs=1e-3)


def replace_field(path, number, field, text):
    lines = path.read_text().splitlines()
    fields = lines[number].split()
    fields[field] = text
    lines[number] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


FAULTS = {
    "missing data file": lambda folder: (folder / "func.txt").unlink(),
    "missing meta file": lambda folder: (folder / "func.meta").unlink(),
    "empty data file": lambda folder: (folder / "func.txt").write_text(""),
    "garbled line": lambda folder: replace_field(folder / "func.txt", 500, 1, "0.1x"),
    "nan field": lambda folder: replace_field(folder / "func.txt", 500, 2, "nan"),
    "garbled meta line": lambda folder: (folder / "func.meta").write_text(
        (folder / "func.meta").read_text() + "tend 1e-8\n"),
    "truncated last line": lambda folder: (folder / "func.txt").write_text(
        (folder / "func.txt").read_text()[:-30]),
    "missing column": lambda folder: (folder / "func.txt").write_text(
        (folder / "func.txt").read_text().replace("vout", "vo2t", 1)),
    "missing key": lambda folder: write_meta(folder / "func.meta", {"f0": F0, "r0": R0}),
    "key not a number": lambda folder: write_meta(
        folder / "func.meta", {"f0": F0, "r0": "fifty", "tend": 20 / F0}),
    "window past the data": lambda folder: write_meta(
        folder / "func.meta", {"f0": F0, "r0": R0, "tend": 25 / F0}),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_faulty_input_exits_2(tmp_path, fault):
    good_func(tmp_path)
    FAULTS[fault](tmp_path)
    assert_one_line_failure(run_post(tmp_path, "func"))


def test_pin_missing_column_exits_2(tmp_path):
    table_sweep(tmp_path, PAV, GAIN, np.full(12, 10.0), PDC, np.full(12, -70.0))
    text = (tmp_path / "pin.txt").read_text()
    (tmp_path / "pin.txt").write_text(text.replace("hr_a", "xx_a", 1).replace("hr_b", "xx_b", 1))
    completed = run_post(tmp_path, "pin")
    assert completed.returncode == 2 and "hr_" in completed.stderr


def test_no_run_folder_exits_2(tmp_path):
    good_func(tmp_path)
    completed = run_post(tmp_path, "func", env_dir=False)
    assert completed.returncode == 2 and completed.stdout == ""
    completed = run_post(tmp_path, "func", "--dir", str(tmp_path), env_dir=False)
    assert completed.returncode == 0, completed.stderr


def test_garbled_touchstone_exits_2(tmp_path):
    (tmp_path / "sp.s2p").write_text("# Hz S RI R 50\n 1e9 0.1 0.2 zz\n")
    completed = run_post(tmp_path, "sp")
    assert completed.returncode == 2
    assert len(completed.stderr.strip().splitlines()) == 1


# MERGED S-PARAMETER SWEEPS

def test_sp_band_edges_from_separate_files(tmp_path):
    s = sp_case(np.full(12, 12.0), np.full(12, -12.0))
    s[3, 1, 0] *= 10 ** (-1.5 / 20)  # 0.4 GHz edge 1.5 dB down, only in its own file
    edges = np.isin(np.arange(12), [3, 7])
    write_touchstone(tmp_path / "sweep.s2p", SP_FREQUENCY[~edges], s[~edges])
    write_touchstone(tmp_path / "low.s2p", SP_FREQUENCY[[3]], s[[3]])
    write_touchstone(tmp_path / "high.s2p", SP_FREQUENCY[[7]], s[[7]])
    result = figures(tmp_path, "sp", "sweep.s2p", "low.s2p", "high.s2p")
    assert result["gain_min_db"] == pytest.approx(10.5, abs=1e-6)
    completed = run_post(tmp_path, "sp", "sweep.s2p", "low.s2p")
    assert completed.returncode == 2 and completed.stdout == ""


def test_sp_files_that_disagree_exit(tmp_path):
    s = sp_case(np.full(12, 12.0), np.full(12, -12.0))
    write_touchstone(tmp_path / "sweep.s2p", SP_FREQUENCY, s)
    other = s[[3]].copy()
    other[0, 1, 0] *= 0.5
    write_touchstone(tmp_path / "low.s2p", SP_FREQUENCY[[3]], other)
    completed = run_post(tmp_path, "sp", "sweep.s2p", "low.s2p")
    assert completed.returncode == 2 and completed.stdout == ""
