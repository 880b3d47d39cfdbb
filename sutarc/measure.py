import io
import math
import os
import re
from dataclasses import dataclass

import numpy as np
import skrf

PERIODS = 16  # periods in every measurement window
POINTS_PER_PERIOD = 128
SP_BAND = (0.4e9, 2.8e9)
STABILITY_BAND = (0.1e9, 10e9)
LOOP_BAND = (0.1e9, 10e9)
FREQUENCY_SLACK = 1.0  # Hz


class MeasureError(Exception):
    pass


# FILE READERS

@dataclass
class Table:
    path: str
    scale_name: str
    scale: np.ndarray
    columns: dict

    def column(self, name, complex_ok=False):
        if name not in self.columns:
            raise MeasureError(f"no column {name}")
        values = self.columns[name]
        if np.iscomplexobj(values) and not complex_ok:
            raise MeasureError(f"column {name} is complex, expected real")
        return values

    def prefixed(self, prefix):
        names = [name for name in self.columns if name.startswith(prefix)]
        if not names:
            raise MeasureError(f"no column named {prefix}*")
        return {name: self.column(name) for name in names}


def _check_readable(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    if os.path.getsize(path) == 0:
        raise MeasureError(f"{path}: empty")


def read_table(path, scale_name):
    _check_readable(path)
    with open(path) as handle:
        header = handle.readline().split()
        body = handle.read()
    if not header or header[0] != scale_name:
        raise MeasureError(f"{path}: header must start with {scale_name}")

    names = header[1:]
    groups = []  # (name, first column, column count)
    index = 0
    while index < len(names):
        name = names[index]
        span = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        groups.append((name, index + 1, span))
        index += span
    seen = [name for name, _, _ in groups]
    if len(set(seen)) != len(seen):
        raise MeasureError(f"{path}: repeated column name in header")

    if not body.strip():
        raise MeasureError(f"{path}: no data rows")
    width = len(header)
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError as error:
        detail = str(error).splitlines()[0].split(";")[0]
        raise MeasureError(f"{path}: garbled data ({detail})") from None
    if data.shape[1] != width:
        raise MeasureError(f"{path}: rows have {data.shape[1]} fields, header names {width}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value in data")

    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {scale_name} is not increasing")
    columns = {}
    for name, first, span in groups:
        if span == 2:
            columns[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            columns[name] = data[:, first]
    return Table(path, scale_name, scale, columns)


META_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where} is not finite")
    return value


def read_meta(path, keys):
    _check_readable(path)
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = META_LINE.match(line)
            if not match:
                raise MeasureError(f"{path}: line {number} is not 'key = value'")
            key, text = match.groups()
            if key not in keys:
                continue
            if key in found:
                raise MeasureError(f"{path}: key {key} given twice")
            found[key] = finite_number(text, f"{path}: key {key}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{path}: missing key {', '.join(missing)}")
    return found


def read_touchstone(path):
    _check_readable(path)
    try:
        network = skrf.Network(path)
    except Exception as error:
        detail = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise MeasureError(f"{path}: unreadable Touchstone file ({detail})") from None
    if network.nports != 2:
        raise MeasureError(f"{path}: expected 2 ports, found {network.nports}")
    if not np.allclose(network.z0, 50.0):
        raise MeasureError(f"{path}: reference impedance is not 50 ohm")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.f)):
        raise MeasureError(f"{path}: non-finite value in data")
    return network


def merge_networks(networks):
    """One network from sweeps run apart, sorted by frequency; a point given twice must agree."""
    frequency = np.concatenate([network.f for network in networks])
    s = np.concatenate([network.s for network in networks])
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    repeated = np.nonzero(np.diff(frequency) <= FREQUENCY_SLACK)[0]
    if len(repeated) and not np.allclose(s[repeated], s[repeated + 1], rtol=1e-6, atol=1e-9):
        raise MeasureError(f"files disagree at {frequency[repeated[0]]:.6g} Hz")
    keep = np.ones(len(frequency), dtype=bool)
    keep[repeated + 1] = False
    return skrf.Network(frequency=frequency[keep], s=s[keep], f_unit="Hz", z0=50)


# WINDOWED SPECTRUM

def window_spectrum(time, values, f0, t_end):
    """Amplitude phasors over the last PERIODS periods before t_end, with f0 in bin PERIODS."""
    count = PERIODS * POINTS_PER_PERIOD
    t_start = t_end - PERIODS / f0
    slack = 1e-3 / f0
    if t_start < time[0] - slack or t_end > time[-1] + slack:
        raise MeasureError(
            f"window {t_start:.6g} to {t_end:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    grid = t_start + np.arange(count) * (t_end - t_start) / count
    samples = np.interp(grid, time, values)
    spectrum = np.fft.rfft(samples) / count
    spectrum[1:] *= 2
    return spectrum


# INPUT-POWER SWEEP

def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def watts(level_dbm):
    return 1e-3 * 10 ** (np.asarray(level_dbm) / 10)


def check_span(table, step, steps):
    """The table must last steps x step, within one sample, or the meta and the deck disagree."""
    time = table.scale
    if len(time) < 2:
        raise MeasureError("the table holds fewer than two samples")
    sample = np.diff(time).max()
    span = time[-1] - time[0]
    expected = steps * step
    if abs(span - expected) > sample * (1 + 1e-6):
        raise MeasureError(
            f"the table spans {span:.6g} s but the meta gives {steps:g} steps of {step:.6g} s "
            f"({expected:.6g} s); steps disagrees with the table")


# A power sweep needs a small-signal first step and room below its crossing.
# At least four steps lie below the 1 dB crossing: the reference and three
# more, which show that the reference is small-signal and carry the AM-PM
# deviation and the spur search (the pin benches have 22 steps, 13 or 14 of
# them below P1dB at tt and ss_hot on the extracted core). So a sweep has at
# least five steps, the fifth past the crossing.
MIN_STEPS_BELOW = 4
MIN_STEPS = MIN_STEPS_BELOW + 1
# The first step counts as small-signal while it is itself compressed by at
# most a tenth of the 1 dB criterion. For a third-order law the gain's fall
# in dB grows with input power, so a fall d from the first step (power P0)
# to step k (power Pk) puts the first step d P0 / (Pk - P0) dB below the
# small-signal gain. Working from the measured powers, this holds for any
# schedule of levels. pin_hi and pin_lo at tt and ss_hot put their first
# step about 0.01 dB below the small-signal gain by this rule.
SMALL_SIGNAL_DB = 0.1


def sweep_steps(table, f0, r0, step, steps, min_steps=2):
    if steps < min_steps or steps != int(steps):
        raise MeasureError(f"steps must be a whole number of at least {min_steps}, not {steps:g}")
    if step < PERIODS / f0 * (1 - 1e-9):
        raise MeasureError(f"a step is shorter than {PERIODS} periods of f0")
    check_span(table, step, steps)
    steps = int(steps)
    time = table.scale
    vemf = table.column("vemf")
    vout = table.column("vout")
    pdc = table.column("pdc")

    pav = np.empty(steps)
    pout = np.empty(steps)
    phase = np.empty(steps)
    pdc_mean = np.empty(steps)
    spur = np.empty(steps)
    for index in range(steps):
        t_end = (index + 1) * step
        emf_spectrum = window_spectrum(time, vemf, f0, t_end)
        out_spectrum = window_spectrum(time, vout, f0, t_end)
        emf1 = emf_spectrum[PERIODS]
        out1 = out_spectrum[PERIODS]
        if emf1 == 0 or out1 == 0:
            raise MeasureError(f"step {index + 1}: no fundamental in vemf or vout")
        pav[index] = abs(emf1) ** 2 / (8 * r0)
        pout[index] = abs(out1) ** 2 / (2 * r0)
        phase[index] = np.angle(out1 / emf1)
        pdc_mean[index] = window_spectrum(time, pdc, f0, t_end)[0].real

        bins = np.arange(len(out_spectrum))
        others = np.abs(out_spectrum[(bins % PERIODS) != 0])
        spur[index] = 20 * np.log10(others.max() / abs(out1))

    if np.any(np.diff(pav) <= 0):
        raise MeasureError("available input power does not rise from step to step")
    return {
        "pav_w": pav,
        "pout_w": pout,
        "gain_db": 10 * np.log10(pout / pav),
        "phase_deg": np.degrees(np.unwrap(phase)),
        "pdc_w": pdc_mean,
        "spur_dbc": spur,
    }


@dataclass
class Crossing:
    index: int  # first step at or past the crossing
    fraction: float  # position between step index - 1 and step index
    pin_dbm: float
    pout_dbm: float


def compression_point(sweep, drop_db=1.0):
    gain = sweep["gain_db"]
    threshold = gain[0] - drop_db
    below = np.nonzero(gain[1:] <= threshold)[0]
    if len(below) == 0:
        raise MeasureError("no compression in the sweep")
    index = int(below[0]) + 1
    fraction = (gain[index - 1] - threshold) / (gain[index - 1] - gain[index])
    pin = dbm(sweep["pav_w"])
    pin_dbm = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return Crossing(index, fraction, pin_dbm, pin_dbm + threshold)


def check_reference(sweep, crossing):
    """The first step must be small-signal, with MIN_STEPS_BELOW steps below the crossing."""
    gain, pav = sweep["gain_db"], sweep["pav_w"]
    pin = dbm(pav)
    for index in range(1, crossing.index + 1):
        fall = gain[0] - gain[index]
        compressed = fall * pav[0] / (pav[index] - pav[0])
        if compressed > SMALL_SIGNAL_DB:
            raise MeasureError(
                f"no small-signal reference: the gain falls {fall:.3g} dB from the first step "
                f"({pin[0]:.2f} dBm) to step {index + 1} ({pin[index]:.2f} dBm), so the first step "
                f"is itself about {compressed:.2g} dB compressed, more than {SMALL_SIGNAL_DB:g} dB")
    if crossing.index < MIN_STEPS_BELOW:
        raise MeasureError(
            f"the gain is 1 dB down by step {crossing.index + 1} ({pin[crossing.index]:.2f} dBm); "
            f"at least {MIN_STEPS_BELOW} steps must lie below the crossing")


def _at_crossing(values, crossing):
    low = values[crossing.index - 1]
    return low + crossing.fraction * (values[crossing.index] - low)


def pin_figures(table, meta):
    f0, r0, step = meta["f0"], meta["r0"], meta["step"]
    vds = table.prefixed("vds_")
    headroom = table.prefixed("hr_")
    sweep = sweep_steps(table, f0, r0, step, meta["steps"], MIN_STEPS)
    crossing = compression_point(sweep)
    check_reference(sweep, crossing)
    last = crossing.index

    phase = sweep["phase_deg"]
    deviation = np.abs(phase[:last] - phase[0]).max()
    deviation = max(deviation, abs(_at_crossing(phase, crossing) - phase[0]))

    # Pout and Pav at the crossing come from the dB interpolation, and PDC is interpolated in watts
    pdc = _at_crossing(sweep["pdc_w"], crossing)
    if pdc <= 0:
        raise MeasureError("DC power at the P1dB drive is not positive")
    pae = 100 * (watts(crossing.pout_dbm) - watts(crossing.pin_dbm)) / pdc

    # Keep the sample at the step end itself, which wrdata rounds to nine digits
    t_stop = (last + 1) * step
    upto = table.scale <= t_stop * (1 + 1e-8)
    vds_peak = max(np.abs(values[upto]).max() for values in vds.values())

    return {
        "gain_ss_db": sweep["gain_db"][0],
        "op1db_dbm": crossing.pout_dbm,
        "ampm_dev_deg": deviation,
        "pae_p1db_pct": pae,
        "vds_peak_v": vds_peak,
        "spur_dbc": sweep["spur_dbc"][: last + 1].max(),
        "iref_headroom_v": min(values.min() for values in headroom.values()),
    }


# SINGLE CARRIER

def func_figures(table, meta):
    f0, r0 = meta["f0"], meta["r0"]
    emf1 = window_spectrum(table.scale, table.column("vemf"), f0, meta["tend"])[PERIODS]
    out1 = window_spectrum(table.scale, table.column("vout"), f0, meta["tend"])[PERIODS]
    if emf1 == 0 or out1 == 0:
        raise MeasureError("no fundamental in vemf or vout")
    pav = abs(emf1) ** 2 / (8 * r0)
    pout = abs(out1) ** 2 / (2 * r0)
    return {"gain_db": 10 * np.log10(pout / pav)}


# S-PARAMETERS

def _band(frequency, band):
    return (frequency >= band[0] - FREQUENCY_SLACK) & (frequency <= band[1] + FREQUENCY_SLACK)


def stability_delta(s):
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def sp_figures(network):
    frequency = network.f
    for edge in SP_BAND:
        if not np.any(np.abs(frequency - edge) <= FREQUENCY_SLACK):
            raise MeasureError(f"no point at {edge:.6g} Hz")
    if frequency.min() > STABILITY_BAND[0] + FREQUENCY_SLACK or \
            frequency.max() < STABILITY_BAND[1] - FREQUENCY_SLACK:
        raise MeasureError(
            f"data span {frequency.min():.6g} to {frequency.max():.6g} Hz "
            f"does not cover {STABILITY_BAND[0]:.6g} to {STABILITY_BAND[1]:.6g} Hz")

    s = network.s
    in_band = _band(frequency, SP_BAND)
    wide = _band(frequency, STABILITY_BAND)
    return {
        "gain_min_db": (20 * np.log10(np.abs(s[in_band, 1, 0]))).min(),
        "s11_max_db": (20 * np.log10(np.abs(s[in_band, 0, 0]))).max(),
        "k_min": network.stability[wide].min(),
        "delta_max": stability_delta(s)[wide].max(),
    }


# LOOP GAIN

def phase_margins(frequency, loop_gain, band=LOOP_BAND):
    """Phase margin at every falling unity crossing inside band, or [180] if |L| stays below 1."""
    if len(frequency) < 2:
        raise MeasureError("too few points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    slack = 1e-6 * band[1]
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] - slack:
        raise MeasureError(
            f"data span {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
            f"does not cover {band[0]:.6g} to {band[1]:.6g} Hz")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    # Reject a loop gain with the wrong sign convention, because its margin would read near 360
    start = np.degrees(np.angle(loop_gain[0]))
    if abs(start) >= 90:
        raise MeasureError(f"loop gain phase starts at {start:.1f} deg, not near 0")

    level = 20 * np.log10(magnitude)
    margin = 180 + np.degrees(np.unwrap(np.angle(loop_gain)))

    margins = []
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
        if band[0] <= crossing <= band[1]:
            margins.append(margin[index] + fraction * (margin[index + 1] - margin[index]))
    if margins:
        return margins

    inside = (frequency >= band[0]) & (frequency <= band[1])
    edges = np.interp(band, frequency, magnitude)
    if max(magnitude[inside].max(initial=0.0), edges.max()) < 1:
        return [180.0]
    raise MeasureError("loop gain does not fall through 1 inside the band")


def loop_figures(tables):
    worst = []
    for table in tables:
        try:
            loop_gain = table.column("lg", complex_ok=True)
            if not np.iscomplexobj(loop_gain):
                raise MeasureError("lg is not complex")
            worst.append(min(phase_margins(table.scale, loop_gain)))
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {error}") from None
    return {"loop_pm_deg": min(worst)}


# TWO TONES

def tone_phasors(time, values, frequencies, start, window, f0):
    """Amplitude phasors at exact frequencies over start to start + window."""
    t_end = start + window
    slack = 1e-3 / f0
    if start < time[0] - slack or t_end > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} to {t_end:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # Integrate on the simulator's own points, because resampling them
    # linearly first would take 0.007 dB off a 1.7 GHz carrier at 9.19 ps.
    inside = (time > start) & (time < t_end)
    grid = np.concatenate([[start], time[inside], [t_end]])
    samples = np.interp(grid, time, values)
    width = np.diff(grid)
    phasors = []
    for frequency in frequencies:
        product = samples * np.exp(-2j * np.pi * frequency * (grid - start))
        phasors.append(np.sum(width * (product[1:] + product[:-1])) / window)
    return np.array(phasors)


def two_tone_figures(table, meta):
    f0, spacing, r0 = meta["f0"], meta["spacing"], meta["r0"]
    start, window = meta["start"], meta["window"]
    if r0 <= 0 or spacing <= 0 or window <= 0:
        raise MeasureError("r0, spacing and window must be positive")
    if f0 <= 2 * spacing:
        raise MeasureError("f0 must be more than twice the tone spacing")
    beats = window * spacing
    if abs(beats - round(beats)) > 1e-6 or round(beats) < 1:
        raise MeasureError(f"window holds {beats:.6g} beat periods, not a whole number")

    # Order: lower tone, upper tone, 2 f1 - f2, 2 f2 - f1
    frequencies = [f0 - spacing / 2, f0 + spacing / 2, f0 - 1.5 * spacing, f0 + 1.5 * spacing]
    emf = tone_phasors(table.scale, table.column("vemf"), frequencies, start, window, f0)
    out = tone_phasors(table.scale, table.column("vout"), frequencies, start, window, f0)
    for name, phasors in (("vemf", emf), ("vout", out)):
        if phasors[0] == 0 or phasors[1] == 0:
            raise MeasureError(f"no carrier in {name}")

    pav = np.abs(emf[:2]) ** 2 / (8 * r0)
    pout = np.abs(out[:2]) ** 2 / (2 * r0)
    low = 20 * np.log10(abs(out[2]) / abs(out[0]))
    high = 20 * np.log10(abs(out[3]) / abs(out[1]))
    return {
        "pout_total_dbm": dbm(pout.sum()),
        "pav_tone_dbm": dbm(pav.mean()),
        "imd3_low_dbc": low,
        "imd3_high_dbc": high,
        "imd3_dbc": max(low, high),
        "gain_db": 10 * np.log10(pout.sum() / pav.sum()),
    }
