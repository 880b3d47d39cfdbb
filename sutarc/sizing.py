import numpy as np

# SPECIFICATION AND BUDGETS
F0 = 1.7e9
F_BAND = (0.4e9, 1.7e9, 2.8e9)
R_OUT = 50.0
Q_IND = 10.0
F_LOSS_FLOOR = 0.4e9
VDD_SS = 1.35
VDD_FF = 1.65
KNEE = 0.35
CHOKE_DROP = 0.15
COMPRESSION_DB = 1.5
LOSS_BUDGET_DB = 1.3
VDS_LIMIT = 3.3
SWING_FF = 1.1
IQ_HIGH = 40e-3
IQ_LOW = 9e-3
IPK_LOW = 85e-3

# DESIGN CHOICES
R_LOAD = 18.0
L_CHOKE = 3e-9         # 0.75 ohm DC; 7.5 ohm at 0.4 GHz, where the gain is in surplus
CELL_UM = 100.0         # one 25-finger cell of 4 um fingers
CELLS_A = 14            # segment A, 44% of the width
CELLS_B = 18
FINGER_UM = 4.0
REPLICA_UM = 16.0
C_BLOCK_SIDE_UM = 66.0  # three devices in parallel
C_BLOCK_COUNT = 3
CMIM_AREA = 1.5e-15     # F/um^2
CMIM_PERIMETER = 40e-18  # F/um
CMIM_SERIES = 0.055

# KIT CHARACTERISATION
# DC sweep of sg13_hv_nmos w=16u l=0.45u ng=4, mos_ss at 85 C, Vgs 0.70 to
# 1.70 V. Columns: Vgs (V), then uA/um at Vds = Vgs (the diode replica),
# Vds = 1.3 V (main stage at idle) and Vds = 0.35 V (knee).
DENSITY_SS_HOT = np.array([
    (0.70, 0.983, 1.196, 0.863),
    (0.75, 1.962, 2.280, 1.723),
    (0.80, 3.440, 3.860, 3.025),
    (0.85, 5.470, 5.978, 4.803),
    (0.90, 8.075, 8.652, 7.062),
    (0.95, 11.263, 11.882, 9.777),
    (1.00, 15.025, 15.657, 12.906),
    (1.05, 19.342, 19.956, 16.394),
    (1.10, 24.189, 24.753, 20.183),
    (1.15, 29.538, 30.017, 24.216),
    (1.20, 35.356, 35.714, 28.438),
    (1.25, 41.612, 41.810, 32.801),
    (1.30, 48.272, 48.272, 37.265),
    (1.35, 55.307, 55.067, 41.793),
    (1.40, 62.686, 62.164, 46.356),
    (1.45, 70.381, 69.532, 50.930),
    (1.50, 78.366, 77.144, 55.495),
    (1.55, 86.618, 84.973, 60.034),
    (1.60, 95.114, 92.995, 64.535),
    (1.65, 103.833, 101.188, 68.987),
    (1.70, 112.657, 109.459, 73.412),
])

# Drain capacitance, Im(Y22)/w at 1.7 GHz of sg13_hv_nmos w=4u l=0.45u
# m=1626 with the gate held at its idle Vgs (40 mA) and Vds at the corner
# supply. Capacitor scale is the cap_cmim corner (wcs 1.1, bcs 0.9).
CORNERS = {
    "tt": {"cd_per_um": 0.6317e-15, "cap_scale": 1.0},
    "ss_hot": {"cd_per_um": 0.6567e-15, "cap_scale": 1.1},
    "ff_cold": {"cd_per_um": 0.6077e-15, "cap_scale": 0.9},
}

# Density in uA/um at which the third-order transconductance of the unit
# finger (w=16u l=0.45u ng=4, Vds = 1.3 V) changes sign, from a DC sweep at
# each corner. Below it the transfer curve expands with drive.
GM3_ZERO_DENSITY = {"tt": 7.48, "ss_hot": 7.30, "ss_cold": 5.73, "ff_cold": 7.56}

# Re(Y22) of the same run at ss_hot. The output conductance takes about 7% of
# the fundamental current, so it is added to the current the width must carry.
GDS_PER_UM_SS_HOT = 1.256e-6


# ELEMENTS
def ind_q10(inductance, f):
    loss = 2 * np.pi * max(f, F_LOSS_FLOOR) * inductance / Q_IND
    return loss + 2j * np.pi * f * inductance


def cmim(capacitance, f, count=1):
    return CMIM_SERIES / count + 1 / (2j * np.pi * f * capacitance)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def cmim_value(side_um):
    return CMIM_AREA * side_um**2 + CMIM_PERIMETER * 4 * side_um


def cmim_side(capacitance):
    a, b = CMIM_AREA, 4 * CMIM_PERIMETER
    return (-b + np.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def db(x):
    return 10 * np.log10(x)


# LOAD LINE
def drain_swing(vdd):
    return vdd - CHOKE_DROP - KNEE


def saturated_power(v1, r_load):
    return v1**2 / (2 * r_load)


def dbm(p):
    return db(p / 1e-3)


def l_match(r_low, r_high, f):
    q = np.sqrt(r_high / r_low - 1)
    w = 2 * np.pi * f
    return q, q * r_low / w, q / (r_high * w)


# CLASS-AB CURRENT
def truncated_cosine(iq, amplitude):
    theta = np.linspace(-np.pi, np.pi, 3600, endpoint=False)
    i = np.maximum(iq + amplitude * np.cos(theta), 0)
    return (np.mean(i), 2 * np.mean(i * np.cos(theta)),
            2 * np.mean(i * np.cos(2 * theta)),
            2 * np.mean(i * np.cos(3 * theta)), i.max())


def class_ab(iq, i1):
    low, high = 0.0, 5 * i1
    for _ in range(60):
        amplitude = (low + high) / 2
        if truncated_cosine(iq, amplitude)[1] < i1:
            low = amplitude
        else:
            high = amplitude
    idc, i1, i2, i3, ipk = truncated_cosine(iq, amplitude)
    return {"idc": idc, "i1": i1, "i2": i2, "i3": i3, "ipk": ipk}


# MAIN STAGE WIDTH
def idle_vgs(density):
    vgs, diode = DENSITY_SS_HOT[:, 0], DENSITY_SS_HOT[:, 1]
    return np.interp(np.log(density), np.log(diode), vgs)


def knee_density(vgs):
    return np.interp(vgs, DENSITY_SS_HOT[:, 0], DENSITY_SS_HOT[:, 3])


def knee_current(width, iq, swing):
    vgs = idle_vgs(iq / width * 1e6)
    return knee_density(vgs + swing) * width * 1e-6, vgs


def swing_for_peak(width, iq, ipk):
    low, high = 0.0, DENSITY_SS_HOT[-1, 0] - idle_vgs(iq / width * 1e6)
    for _ in range(60):
        swing = (low + high) / 2
        if knee_current(width, iq, swing)[0] < ipk:
            low = swing
        else:
            high = swing
    return swing, knee_current(width, iq, swing)[1]


def main_stage_swing(v1, iq, width):
    harmonics = class_ab(iq, v1 / R_LOAD + v1 * GDS_PER_UM_SS_HOT * width)
    swing, vgs = swing_for_peak(width, iq, harmonics["ipk"])
    return swing, vgs, harmonics


def even_fingers(width_um):
    n = int(np.ceil(width_um / FINGER_UM))
    return n + n % 2


# OUTPUT NETWORK
# The ladder is fitted at ss_hot, where the load line is set. At 1.7 GHz the
# drain sees the load line, with the small capacitive part that the
# whole-amplifier fit of gain and S11 left. At 2.8 GHz it sees 24.7 ohm, so
# the transfer rises toward the band edge, where the driver gives least.
LADDER_CORNER = "ss_hot"
LADDER_TARGETS = {1.7e9: 18.0 - 1.286j, 2.8e9: 24.7 + 0.0j}


def shunt_branches(f, parts, corner):
    cd = CORNERS[corner]["cd_per_um"] * parts["width_um"]
    return [ind_q10(parts["choke"], f), 1 / (2j * np.pi * f * cd)]


def ladder_impedances(f, parts, corner):
    # from the 50 ohm side back to the drain: the impedance into each series arm
    scale = CORNERS[corner]["cap_scale"]
    z = R_OUT + cmim(parts["cb"] * scale, f, C_BLOCK_COUNT)
    arms = []
    for ls, cp in reversed(list(zip(parts["ls"], parts["cp"]))):
        z = parallel(z, cmim(cp * scale, f))
        z = ind_q10(ls, f) + z
        arms.append(z)
    return arms[::-1]


def network(f, parts, corner):
    arms = ladder_impedances(f, parts, corner)
    outside = shunt_branches(f, parts, corner)
    z_drain = parallel(arms[0], *outside)

    # fixed 1 A fundamental drain current, carried down the ladder
    v = z_drain
    p_match = 0.5 * abs(v) ** 2 * np.real(1 / arms[0])
    p_choke = 0.5 * abs(v) ** 2 * np.real(1 / outside[0])
    scale = CORNERS[corner]["cap_scale"]
    for k, ls in enumerate(parts["ls"]):
        v = v - v / arms[k] * ind_q10(ls, f)
    z_out = R_OUT + cmim(parts["cb"] * scale, f, C_BLOCK_COUNT)
    p_load = 0.5 * abs(v / z_out) ** 2 * R_OUT
    return {
        "z_drain": z_drain,
        "transfer_db": db(2 * p_load / R_LOAD),
        "loss_db": db(p_match / p_load),
        "loss_choke_db": db((p_match + p_choke) / p_load),
    }


def l_sections(r_low, sections, f):
    # lossless cascade with equal ratios: the starting point of the fit
    ratio = (R_OUT / r_low) ** (1 / sections)
    ls, cp, r = [], [], r_low
    for _ in range(sections):
        q, l_arm, c_arm = l_match(r, r * ratio, f)
        ls.append(l_arm)
        cp.append(c_arm)
        r *= ratio
    return ls, cp


def fit_ladder(parts, targets, corner=LADDER_CORNER):
    ls, cp = l_sections(R_LOAD, 2, F0)
    x = np.log(np.array(ls + cp))

    def trial(values):
        v = np.exp(values)
        return dict(parts, ls=list(v[:2]), cp=list(v[2:]))

    def error(values):
        e = []
        for f, z_wanted in targets.items():
            z = network(f, trial(values), corner)["z_drain"]
            e += [z.real - z_wanted.real, z.imag - z_wanted.imag]
        return np.array(e)

    for _ in range(60):
        e = error(x)
        jacobian = np.empty((4, 4))
        for k in range(4):
            step = x.copy()
            step[k] += 1e-5
            jacobian[:, k] = (error(step) - e) / 1e-5
        x = x - np.clip(np.linalg.solve(jacobian, e), -0.3, 0.3)
    if np.max(np.abs(error(x))) > 1e-3:
        raise RuntimeError("ladder fit did not converge")
    return trial(x)


def fit_l_match(parts, corner="tt"):
    # the first cut's one-section L-match onto 9 ohm, for comparison
    outside = shunt_branches(F0, parts, corner)
    z_wanted = 1 / (1 / R_LOAD - sum(1 / z for z in outside))
    q, _, c_start = l_match(z_wanted.real, R_OUT, F0)
    l_start = (q * z_wanted.real + z_wanted.imag) / (2 * np.pi * F0)
    x = np.array([l_start, c_start])

    def error(values):
        trial = dict(parts, ls=[values[0]], cp=[values[1]])
        z = network(F0, trial, corner)["z_drain"]
        return np.array([z.real - R_LOAD, z.imag])

    for _ in range(30):
        e = error(x)
        jacobian = np.empty((2, 2))
        for k in range(2):
            step = x.copy()
            step[k] *= 1.0001
            jacobian[:, k] = (error(step) - e) / (x[k] * 1e-4)
        x = x - np.linalg.solve(jacobian, e)
    return dict(parts, ls=[x[0]], cp=[x[1]])


def vds_peak(parts, harmonics, v1, vdd, corner="ff_cold"):
    z2 = network(2 * F0, parts, corner)["z_drain"]
    z3 = network(3 * F0, parts, corner)["z_drain"]
    bound = vdd + v1 + abs(z2) * harmonics["i2"]

    # fundamental held at v1, harmonics through the network's own impedance
    theta = np.linspace(0, 2 * np.pi, 3600, endpoint=False)
    wave = (vdd - v1 * np.cos(theta)
            - np.real(z2 * harmonics["i2"] * np.exp(2j * theta))
            - np.real(z3 * harmonics["i3"] * np.exp(3j * theta)))
    return z2, bound, wave.max()


def evaluate(parts, harmonics_ff):
    z2, bound, waveform = vds_peak(parts, harmonics_ff, SWING_FF, VDD_FF)
    result = {"z2": z2, "vds_bound": bound, "vds_waveform": waveform}
    for f in F_BAND:
        result[f] = network(f, parts, "ss_hot")
    return result


# REPORT
def show(name, value, digits=3):
    if isinstance(value, complex):
        print(f"{name} = {value.real:.2f}{value.imag:+.2f}j")
    elif isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}g}")


def show_option(name, result):
    show(f"{name}.z2_ff_cold_ohm", complex(result["z2"]))
    show(f"{name}.z2_abs_ohm", abs(result["z2"]))
    show(f"{name}.vds_peak_bound_v", result["vds_bound"])
    show(f"{name}.vds_peak_waveform_v", result["vds_waveform"])
    for f in F_BAND:
        show(f"{name}.transfer_{f / 1e9:.1f}ghz_ss_hot_db", result[f]["transfer_db"])
    show(f"{name}.loss_1.7ghz_ss_hot_db", result[F0]["loss_db"])


def main():
    v1 = drain_swing(VDD_SS)
    p_sat = saturated_power(v1, R_LOAD)
    q, l_ideal, c_ideal = l_match(R_LOAD, R_OUT, F0)
    show("v1_v", v1)
    show("r_load_ohm", R_LOAD)
    show("p_sat_dbm", dbm(p_sat))
    show("p1db_budget_dbm", dbm(p_sat) - COMPRESSION_DB - LOSS_BUDGET_DB)
    show("match_q", q)
    show("match_ls_lossless_nh", l_ideal * 1e9)
    show("match_cp_lossless_pf", c_ideal * 1e12)

    width_a = CELLS_A * CELL_UM
    width_total = (CELLS_A + CELLS_B) * CELL_UM
    swing_high, vgs_high, high = main_stage_swing(v1, IQ_HIGH, width_total)
    swing_low, vgs_low = swing_for_peak(width_a, IQ_LOW, IPK_LOW)
    show("i1_load_ma", v1 / R_LOAD * 1e3)
    show("i1_with_gds_ma", high["i1"] * 1e3)
    show("ipk_high_ma", high["ipk"] * 1e3)
    show("idc_full_swing_ma", high["idc"] * 1e3)
    r_choke = 2 * np.pi * F_LOSS_FLOOR * L_CHOKE / Q_IND
    show("choke_nh", L_CHOKE * 1e9)
    show("choke_x_0.4ghz_ohm", 2 * np.pi * 0.4e9 * L_CHOKE)
    show("choke_rdc_ohm", r_choke)
    show("choke_drop_v", r_choke * high["idc"])

    show("width_um", width_total, 5)
    show("cells", CELLS_A + CELLS_B)
    show("vgs_idle_high_ss_hot_v", vgs_high)
    show("gate_swing_high_ss_hot_v", swing_high)
    show("vgs_idle_low_ss_hot_v", vgs_low)
    show("gate_swing_low_ss_hot_v", swing_low)
    show("segment_a_um", width_a, 5)
    show("segment_b_um", width_total - width_a, 5)
    show("segment_a_cells", CELLS_A)
    show("segment_b_cells", CELLS_B)
    show("segment_a_fraction", width_a / width_total)
    show("replica_high_ua", IQ_HIGH * REPLICA_UM / width_total * 1e6)
    show("replica_low_ua", IQ_LOW * REPLICA_UM / width_a * 1e6)
    show("mirror_ratio_high", width_total / REPLICA_UM, 4)
    density_high = IQ_HIGH / width_total * 1e6
    for corner, density in GM3_ZERO_DENSITY.items():
        show(f"gm3_zero_{corner}_ua_per_um", density)
        show(f"density_over_gm3_zero_{corner}", density_high / density)
    show("mirror_ratio_low", width_a / REPLICA_UM, 4)
    for corner in CORNERS:
        show(f"cd_{corner}_pf", CORNERS[corner]["cd_per_um"] * width_total * 1e12)

    # second harmonic at ff_cold with the same idle current
    ff = class_ab(IQ_HIGH, SWING_FF / R_LOAD)
    show("i2_ff_cold_ma", ff["i2"] * 1e3)
    show("z2_limit_ohm", (VDS_LIMIT - VDD_FF - SWING_FF) / ff["i2"])

    base = {"width_um": width_total, "choke": L_CHOKE,
            "cb": C_BLOCK_COUNT * cmim_value(C_BLOCK_SIDE_UM)}
    show_option("one_section", evaluate(fit_l_match(base), ff))
    chosen = fit_ladder(base, LADDER_TARGETS)
    show_option("ladder", evaluate(chosen, ff))
    for k, (ls, cp) in enumerate(zip(chosen["ls"], chosen["cp"]), start=1):
        show(f"ls{k}_nh", ls * 1e9, 4)
        show(f"cp{k}_pf", cp * 1e12, 4)
        show(f"cp{k}_side_um", cmim_side(cp), 4)
    show("cb_pf", chosen["cb"] * 1e12)
    for corner in CORNERS:
        for f in (F0, F_BAND[2], 2 * F0, 3 * F0):
            z = network(f, chosen, corner)["z_drain"]
            show(f"z_drain_{corner}_{f / 1e9:.1f}ghz_ohm", complex(z))
    loss = network(F0, chosen, "ss_hot")["loss_choke_db"]
    show("loss_with_choke_ss_hot_db", loss)
    show("p1db_estimate_dbm", dbm(p_sat) - COMPRESSION_DB - loss)


if __name__ == "__main__":
    main()
