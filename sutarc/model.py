import math
from dataclasses import dataclass

import numpy as np

from sutarc.measure import MeasureError, dbm, watts

R0 = 50.0  # source and load, ohm
REFERENCE_DBM = -20.0  # small-signal step of every power sweep
AM_ORDER = 7  # highest odd power of an AM-AM law
PM_ORDER = 6  # highest even power of an AM-PM law
GRID_DB = 0.01  # input step of the P1dB search
TONE_POINTS = 1024  # samples over one two-tone envelope period
SEARCH_STEPS = 60  # bisections of the two-tone level


class NoCompression(MeasureError):
    pass


# BLOCK LAW
# A block maps the complex envelope v of its input (volts peak) to
#   y = A(|v|) exp(j (arg v + Phi(|v|)))
#   A(a)   = b1 a + b3 a^3 + ... + b7 a^7
#   Phi(a) = p0 + p2 a^2 + p4 a^4 + p6 a^6
# The coefficients are kept against a / scale, and the law holds up to the
# largest input of its sweep.

@dataclass
class Law:
    am: np.ndarray  # b1, b3, ... of the scaled amplitude
    pm: np.ndarray  # p0, p2, ... in radians
    scale: float
    limit: float

    def amplitude(self, a):
        u = np.asarray(a, dtype=float) / self.scale
        return sum(b * u ** (2 * k + 1) for k, b in enumerate(self.am))

    def phase(self, a):
        u = np.asarray(a, dtype=float) / self.scale
        return sum(p * u ** (2 * k) for k, p in enumerate(self.pm))

    def coefficient(self, order):
        """b_order in volts^(1 - order), e.g. b3 in 1/V^2."""
        if order % 2 == 0 or order > 2 * len(self.am) - 1:
            raise MeasureError(f"the AM-AM law has no term of order {order}")
        return self.am[(order - 1) // 2] / self.scale**order

    def __call__(self, v):
        v = np.asarray(v, dtype=complex)
        a = np.abs(v)
        if np.any(a > self.limit * (1 + 1e-9)):
            raise MeasureError(f"input {a.max():.4g} V lies past the fitted {self.limit:.4g} V")
        unit = np.where(a > 0, v / np.where(a > 0, a, 1), 1)
        return self.amplitude(a) * unit * np.exp(1j * self.phase(a))


def fit_law(amplitude, ratio, am_order=AM_ORDER, pm_order=PM_ORDER):
    """Law from a sweep: input amplitudes and the complex ratio output / input at each."""
    amplitude = np.asarray(amplitude, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if amplitude.ndim != 1 or amplitude.shape != ratio.shape:
        raise MeasureError("a law needs one amplitude and one ratio a step")
    if am_order % 2 == 0 or pm_order % 2:
        raise MeasureError("the AM-AM order must be odd and the AM-PM order even")
    am_terms, pm_terms = (am_order + 1) // 2, pm_order // 2 + 1
    if len(amplitude) < max(am_terms, pm_terms) + 1:
        raise MeasureError(f"{len(amplitude)} steps are too few for the law's terms")
    if not np.all(np.isfinite(amplitude)) or not np.all(np.isfinite(ratio)):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise MeasureError("input amplitudes must be positive and rising")
    if np.any(ratio == 0):
        raise MeasureError("a step has no output")

    scale = amplitude[-1]
    u = amplitude / scale
    gain = np.abs(ratio)

    # Gain residuals are weighted by the gain, so every step counts in dB
    basis = np.column_stack([u ** (2 * k) for k in range(am_terms)])
    am, *_ = np.linalg.lstsq(basis / (gain[:, None] * scale), np.ones_like(gain), rcond=None)

    phase = np.unwrap(np.angle(ratio))
    basis = np.column_stack([u ** (2 * k) for k in range(pm_terms)])
    pm, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    return Law(am, pm, scale, scale)


def residuals(law, amplitude, ratio):
    """Largest misfit of a law against its sweep, in dB and degrees."""
    model = law(amplitude) / np.asarray(amplitude)
    ratio = np.asarray(ratio, dtype=complex)
    gain_db = 20 * np.log10(np.abs(model) / np.abs(ratio))
    phase_deg = np.degrees(np.angle(model / ratio))
    return float(np.abs(gain_db).max()), float(np.abs(phase_deg).max())


# AMPLIFIER
# The driver maps the source EMF to X and the main stage maps X to RFOUT.
# Away from 1.7 GHz each stage is a linear response ahead of its own law:
#   x   = F_driver(h_driver(f) * emf)
#   out = F_main(h_main(f) * x)
# where h is the stage's small-signal gain at f over its gain at 1.7 GHz, so
# each stage compresses with its own output swing.

@dataclass
class Model:
    driver: Law
    main: Law
    driver_shape: complex = 1.0
    main_shape: complex = 1.0
    r0: float = R0

    def at(self, driver_shape, main_shape):
        return Model(self.driver, self.main, complex(driver_shape), complex(main_shape), self.r0)

    def output(self, emf):
        x = self.driver(self.driver_shape * np.asarray(emf, dtype=complex))
        return self.main(self.main_shape * x)

    def emf(self, pav_dbm):
        return np.sqrt(8 * self.r0 * watts(pav_dbm))

    def top_dbm(self):
        """Highest available input at which both laws hold."""
        emf = np.geomspace(1e-4, self.driver.limit / abs(self.driver_shape), 4001)
        inside = np.abs(self.main_shape * self.driver(self.driver_shape * emf)) <= self.main.limit
        if not inside[0]:
            raise MeasureError("the main stage's law does not reach the driver's small-signal output")
        last = len(inside) if inside.all() else int(np.argmin(inside))
        return float(dbm(emf[last - 1] ** 2 / (8 * self.r0)))

    def sweep(self, pav_dbm):
        emf = self.emf(pav_dbm)
        out = self.output(emf)
        pout = dbm(np.abs(out) ** 2 / (2 * self.r0))
        phase = np.degrees(np.unwrap(np.angle(out / emf)))
        return {"pav_dbm": np.asarray(pav_dbm, dtype=float), "pout_dbm": pout,
                "gain_db": pout - pav_dbm, "phase_deg": phase}

    def p1db(self, reference_dbm=REFERENCE_DBM):
        """Available input and output power where the gain is 1 dB below its value at reference_dbm."""
        levels = np.arange(reference_dbm, self.top_dbm(), GRID_DB)
        if len(levels) < 2:
            raise MeasureError("the laws do not reach the reference level")
        gain = self.sweep(levels)["gain_db"]
        threshold = gain[0] - 1
        below = np.nonzero(gain[1:] <= threshold)[0]
        if len(below) == 0:
            raise NoCompression("the model does not compress by 1 dB within its laws' range")
        index = int(below[0]) + 1
        fraction = (gain[index - 1] - threshold) / (gain[index - 1] - gain[index])
        pin = levels[index - 1] + fraction * GRID_DB
        return float(pin), float(pin + threshold)

    # TWO TONES
    # Equal tones a apart in frequency give the envelope 2 emf cos(pi a t),
    # whose period holds the carriers in bins -1 and 1 and the third-order
    # products in bins -3 and 3.

    def two_tone(self, emf_tone):
        t = np.arange(TONE_POINTS) / TONE_POINTS
        envelope = emf_tone * (np.exp(-2j * np.pi * t) + np.exp(2j * np.pi * t))
        spectrum = np.fft.fft(self.output(envelope)) / TONE_POINTS
        carriers = np.abs(spectrum[[-1, 1]])
        products = np.abs(spectrum[[-3, 3]])
        pout = np.sum(carriers**2) / (2 * self.r0)
        imd3 = 20 * np.log10(np.max(products / carriers))
        return float(dbm(pout)), float(imd3)

    def two_tone_at(self, pout_total_dbm):
        """Available power a tone, and IMD3 in dBc, at a total two-tone output."""
        low = self.emf(REFERENCE_DBM - 40)
        high = self.emf(self.top_dbm()) / 2  # the envelope peaks at twice a tone
        if self.two_tone(high)[0] < pout_total_dbm:
            raise MeasureError(f"the laws do not reach {pout_total_dbm:.2f} dBm of two-tone output")
        if self.two_tone(low)[0] > pout_total_dbm:
            raise MeasureError(f"{pout_total_dbm:.2f} dBm of two-tone output lies below the search")
        for _ in range(SEARCH_STEPS):
            middle = math.sqrt(low * high)
            if self.two_tone(middle)[0] < pout_total_dbm:
                low = middle
            else:
                high = middle
        emf = math.sqrt(low * high)
        return float(dbm(emf**2 / (8 * self.r0))), self.two_tone(emf)[1]
