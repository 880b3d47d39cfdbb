import argparse

import numpy as np
from scipy.optimize import minimize

Q = 10
F_FLOOR = 0.4e9
BAND = (0.4e9, 2.8e9)
REACTANCE_TOLERANCE = 0.02
NAMES = ("ind_l1", "ind_r1", "ind_l2", "ind_r2")
START = (0.06, 3.7, 0.93, 900.0)
TABLE_GHZ = (0.1, 0.4, 1.0, 1.7, 2.8, 5.0, 10.0)


def dc_resistance(inductance):
    return 2 * np.pi * F_FLOOR * inductance / Q


def intended(f, inductance):
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    return np.maximum(omega * inductance / Q, dc_resistance(inductance)) + 1j * omega * inductance


# LADDER
# rdc in series with two sections of an inductor across a resistor. Inductors
# are multiples of l and resistors multiples of rdc, so the ratios hold for
# every l. A series inductor ahead of the sections was tried and fitted to
# zero, so it was left out.
def ladder(f, inductance, ratios):
    l1, r1, l2, r2 = ratios
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rdc = dc_resistance(inductance)
    z = rdc + 0j * s
    for lk, rk in ((l1, r1), (l2, r2)):
        z = z + s * lk * inductance * rk * rdc / (rk * rdc + s * lk * inductance)
    return z


def errors(f, ratios):
    z = ladder(f, 1.0, ratios)
    reactance = z.imag / (2 * np.pi * np.asarray(f)) - 1
    quality = z.imag / z.real / Q - 1
    return reactance, quality


# FIT
# Minimax on a log scale: the reactance is held within its tolerance and the
# largest Q error is minimised. A resistor-inductor network cannot hold Q
# within 10 % across the band when its DC resistance is the 0.4 GHz loss,
# because each section's resistance rises at most with f squared.
def fit(points=80):
    f = np.geomspace(*BAND, points)

    def unpack(v):
        return np.exp(v[:-1]), v[-1]

    def limits(v):
        ratios, bound = unpack(v)
        reactance, quality = errors(f, ratios)
        return np.concatenate([bound - quality, bound + quality,
                               REACTANCE_TOLERANCE - reactance, REACTANCE_TOLERANCE + reactance])

    start = np.concatenate([np.log(START), [0.2]])
    bounds = [(np.log(1e-3), np.log(1e4))] * len(START) + [(0, 1)]
    result = minimize(lambda v: v[-1], start, method="SLSQP", bounds=bounds,
                      constraints=[{"type": "ineq", "fun": limits}],
                      options={"maxiter": 1000, "ftol": 1e-12})
    if not result.success:
        raise RuntimeError(f"inductor fit did not converge: {result.message}")
    return tuple(float(value) for value in unpack(result.x)[0])


def param_lines(ratios):
    return [f".param {name} = {value:.5g}" for name, value in zip(NAMES, ratios)]


def read_params(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 4 and words[0] == ".param" and words[1] in NAMES and words[2] == "=":
                found[words[1]] = float(words[3])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return tuple(found[name] for name in NAMES)


def table(ratios, inductance=3e-9):
    rows = ["| f (GHz) | R old | R new | X old | X new | Q old | Q new |",
            "|---|---|---|---|---|---|---|"]
    for ghz in TABLE_GHZ:
        old = complex(intended(ghz * 1e9, inductance))
        new = complex(ladder(ghz * 1e9, inductance, ratios))
        rows.append(f"| {ghz:g} | {old.real:.3f} | {new.real:.3f} | {old.imag:.2f} | {new.imag:.2f} "
                    f"| {old.imag / old.real:.2f} | {new.imag / new.real:.2f} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Fit the AC ladder of ind_q10 and compare it with Q = 10")
    parser.add_argument("--check", metavar="SPICE", help="compare the constants in this file instead of refitting")
    args = parser.parse_args()
    ratios = read_params(args.check) if args.check else fit()
    band = np.geomspace(*BAND, 200)
    reactance, quality = errors(band, ratios)
    print("\n".join(param_lines(ratios)))
    print(f"0.4 to 2.8 GHz: reactance {100 * reactance.min():+.2f} to {100 * reactance.max():+.2f} %, "
          f"Q {Q * (1 + quality.min()):.2f} to {Q * (1 + quality.max()):.2f}")
    print("\n".join(table(ratios)))


if __name__ == "__main__":
    main()
