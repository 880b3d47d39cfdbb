import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

from sutarc import measure, sizing, sweep

# STUDY GRID
# Each point is a main-stage array (100 um cells), its idle density at every
# corner (the replica current is set by IREF_M, so the density holds over
# corners) and the load line at the drain at 1.7 GHz.
CELL_UM = 100.0
SEGMENT_A_SHARE = 14 / 32
REPLICA_UM = 16.0
MIRROR_UA_PER_UM = 1.25          # bias_m's PMOS mirror, 80 um per 100 uA
LOW_MIRROR_UM = 52.0             # Xlow per replica unit, both ranges
COUPLING_PF_PER_CELL = 22.2 / 14  # today's ratio, about 3.3 times the gate's input capacitance
FEED_OHM_CELLS = 750 * 14         # gate feed times cells: 18 ns with the coupling and gate
Z_2G8_OHM = 24.7                  # drain impedance kept at 2.8 GHz

CORNER = "ss_hot"
F0 = 1.7e9
F_EDGE = 2.8e9
RDRV = 37.0
CDRV = 1.8e-12
TSTEP = 60e-9
NSTEP = 22


def point_name(cells, density, r_load):
    return f"w{int(cells * CELL_UM)}_d{density:g}_r{r_load:g}"


# NETLISTS

def pa_main_text(cells):
    cells_a = int(round(cells * SEGMENT_A_SHARE))
    cells_b = cells - cells_a
    lines = [".subckt pa_main IN D VBA VBB VSS"]
    for label, count in (("A", cells_a), ("B", cells_b)):
        side = np.sqrt(COUPLING_PF_PER_CELL * count * 1e-12 / 4 / sizing.CMIM_AREA)
        feed_l = 5.6 * (FEED_OHM_CELLS / count) / 750
        lines += [
            f"XC{label} IN G{label} cap_cmim w={side:.2f}u l={side:.2f}u m=4",
            f"XR{label} VB{label} G{label} VSS rppd w=2u l={feed_l:.3f}u",
            f"XM{label} D G{label} VSS VSS sg13_hv_nmos w=100u l=0.45u ng=25 m={count}",
        ]
    lines.append(".ends pa_main")
    return "\n".join(lines) + "\n"


def bias_m_text(density, cells, source="ip/bias_m.spice"):
    # Each replica is made of 16 um units, and each unit takes its mirror
    # current at the density. The low range keeps segment A's idle current,
    # so Xlow follows A's width.
    text = open(source).read()

    def width(name):
        found = re.search(rf"^{name} \S+ \S+ \S+ \S+ sg13_hv_\w+ w=([0-9.]+)u", text, re.M)
        if not found:
            raise ValueError(f"{name} not found in bias_m")
        return float(found.group(1))

    units_a = width("Xreplica") / REPLICA_UM
    units_b = width("Xreplica_b") / REPLICA_UM
    low_um = LOW_MIRROR_UM * units_a * 14 / int(round(cells * SEGMENT_A_SHARE))
    high_um = units_a * density * REPLICA_UM / MIRROR_UA_PER_UM - low_um
    high_b_um = units_b * density * REPLICA_UM / MIRROR_UA_PER_UM
    if high_um < 1:
        raise ValueError(f"density {density} uA/um is below the low range's mirror")
    for name, um in (("Xlow", low_um), ("Xhigh", high_um), ("Xhigh_b", high_b_um)):
        text, count = re.subn(rf"^({name} \S+ \S+ \S+ \S+ sg13_hv_pmos w=)[0-9.]+u( l=\S+ ng=\S+)( m=\S+)?",
                              rf"\g<1>{um:.2f}u\g<2>", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{name} not found in bias_m")
    return text


def out_match_text(width_um, r_load, z_edge=Z_2G8_OHM, choke=sizing.L_CHOKE):
    base = {"width_um": width_um, "choke": choke,
            "cb": sizing.C_BLOCK_COUNT * sizing.cmim_value(sizing.C_BLOCK_SIDE_UM)}
    targets = {F0: complex(r_load, -r_load / 14), F_EDGE: complex(z_edge, 0)}
    ladder = sizing.fit_ladder(base, targets)
    lines = [".subckt out_match D RFOUT VSS fa=1.7e9"]
    nodes = ["D", "M1", "M2"]
    for k, (ls, cp) in enumerate(zip(ladder["ls"], ladder["cp"]), start=1):
        side = sizing.cmim_side(cp)
        lines += [f"XLS{k} {nodes[k - 1]} {nodes[k]} ind_q10 l={ls * 1e9:.4f}n fa={{fa}}",
                  f"XCP{k} {nodes[k]} VSS cap_cmim w={side:.2f}u l={side:.2f}u"]
    side = sizing.C_BLOCK_SIDE_UM
    lines += [f"XCB M2 RFOUT cap_cmim w={side}u l={side}u m={sizing.C_BLOCK_COUNT}",
              ".ends out_match"]
    return "\n".join(lines) + "\n", ladder


DECK = """Sutarc main-stage study point {name}
.include benches/board.spice
.include ip/ind_q10.spice
.include ip/choke.spice
.include {folder}/out_match.spice

.param f0={f0} tstep={tstep} nstep={nstep} rdrv={rdrv} cdrv={cdrv} drive_db={drive_db}
.func pdbm(k) {{k < 8 ? -20 + 2*k : -5 + (k - 8)}}
.func vpeak(p) {{2*sqrt(2*rdrv*1e-3*pow(10, p/10))}}
.csparam f0={{f0}}
.csparam rdrv={{rdrv}}
.csparam tstep={{tstep}}
.csparam nstep={{nstep}}
.csparam tstop={{tstep*nstep}}

VDD VDD 0 {{vdd}}
VBRD VBRD 0 {{vdd}}
XIRM IRM VBRD 0 iref_mirror
VRNG RANGE 0 {{vdd}}
BS EMF 0 V = vpeak(pdbm(floor(time/tstep)) + drive_db) * sin(2*pi*f0*time)
IAC 0 X DC 0 AC 1

XBM IRM RANGE RANGE_B VBA VBB VDD 0 bias_m
RDRV EMF X {{rdrv}}
CDRV X 0 {{cdrv}}
XPA X D VBA VBB 0 pa_main
XCH VDD D choke fa={{f0}}
XOUT D RFOUT 0 out_match fa={{f0}}
RL RFOUT 0 50

.option method=gear reltol=1e-4 interp
.save v(emf) v(x) v(rfout) v(d) i(vdd)
.control
set num_threads=1
op
print i(vdd)
ac lin 1 1.7e9 1.7e9
print v(x) v(rfout)
ac lin 1 2.8e9 2.8e9
print v(x) v(rfout)
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vgate = v(x)
let vout = v(rfout)
let vdrain = v(d)
let idd = -i(vdd)
wrdata sweep.txt vemf vgate vout vdrain idd
echo "f0 = $&f0" > sweep.meta
echo "r0 = $&rdrv" >> sweep.meta
echo "step = $&tstep" >> sweep.meta
echo "steps = $&nstep" >> sweep.meta
.endc
.end
"""

CONFIG = """include = "signoff/sutarc.limits.toml"

[library]
cells = ["bias_m", "pa_main"]
schematic = "{folder}/{{cell}}.spice"

[[bench]]
name = "point"
deck = "{folder}/point.sp"
"""


def write_point(root, cells, density, r_load, drive_db):
    name = point_name(cells, density, r_load)
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "pa_main.spice"), "w") as handle:
        handle.write(pa_main_text(cells))
    with open(os.path.join(folder, "bias_m.spice"), "w") as handle:
        handle.write(bias_m_text(density, cells))
    text, ladder = out_match_text(cells * CELL_UM, r_load)
    with open(os.path.join(folder, "out_match.spice"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "point.sp"), "w") as handle:
        handle.write(DECK.format(name=name, folder=folder, f0=F0, tstep=TSTEP, nstep=NSTEP,
                                 rdrv=RDRV, cdrv=CDRV, drive_db=drive_db))
    with open(os.path.join(folder, "config.toml"), "w") as handle:
        handle.write(CONFIG.format(folder=folder))
    return name, folder


def simulate(folder):
    command = ["signoff", "sim", os.path.join(folder, "config.toml"), "point",
               "--corner", CORNER, "-j", "1", "--out", os.path.join(folder, "run")]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return os.path.join(folder, "run", "spec", "point", CORNER)


# FIGURES

def ac_values(log_text):
    # ngspice prints v(x) and v(rfout) at 1.7 and 2.8 GHz as complex pairs
    number = r"([-0-9.e+]+),([-0-9.e+]+)"
    vx = re.findall(r"^v\(x\) = " + number, log_text, re.M)
    vo = re.findall(r"^v\(rfout\) = " + number, log_text, re.M)
    if len(vx) != 2 or len(vo) != 2:
        raise measure.MeasureError("AC print of v(x) and v(rfout) not found")
    return [(complex(float(x[0]), float(x[1])), complex(float(o[0]), float(o[1])))
            for x, o in zip(vx, vo)]


def figures(run, cells, density, r_load):
    meta = measure.read_meta(os.path.join(run, "sweep.meta"), sweep.META_KEYS)
    table = measure.read_table(os.path.join(run, "sweep.txt"), "time")
    block = sweep.Block("main", "vemf", "vemf", "vout")
    steps = sweep.block_steps(table, block, meta["f0"], meta["r0"], meta["step"], meta["steps"])
    gate = sweep.block_steps(table, sweep.Block("gate", "vemf", "vemf", "vgate"),
                             meta["f0"], meta["r0"], meta["step"], meta["steps"])
    drain = sweep.block_steps(table, sweep.Block("drain", "vemf", "vemf", "vdrain"),
                              meta["f0"], meta["r0"], meta["step"], meta["steps"])
    # the stage's P1dB is read as pin_hi reads it, from the EMF to the 50 ohm load
    pav = measure.watts(steps["pav_dbm"])
    gain = 10 * np.log10(steps["out_amp"] ** 2 / (2 * 50) / pav)
    crossing = measure.compression_point({"pav_w": pav, "gain_db": gain})
    k, share, p1db = crossing.index, crossing.fraction, crossing.pout_dbm
    vgate = gate["out_amp"][k - 1] + share * (gate["out_amp"][k] - gate["out_amp"][k - 1])
    vdrain = drain["out_amp"][k - 1] + share * (drain["out_amp"][k] - drain["out_amp"][k - 1])

    # supply current of each step, averaged over its window
    time, idd = table.scale, table.column("idd")
    step = meta["step"]
    idc = np.array([idd[(time > (n + 1) * step - measure.PERIODS / F0) & (time <= (n + 1) * step)].mean()
                    for n in range(int(meta["steps"]))])
    idc_p1db = idc[k - 1] + share * (idc[k] - idc[k - 1])

    log_text = open(os.path.join(run, "run.log")).read()
    (vx17, vo17), (vx28, vo28) = ac_values(log_text)
    c_in = {}
    for f, vx in ((F0, vx17), (F_EDGE, vx28)):
        y_in = 1 / vx - 1 / RDRV - 2j * np.pi * f * CDRV
        c_in[f] = y_in.imag / (2 * np.pi * f)
    vdd = 1.35
    return {
        "width_um": cells * CELL_UM,
        "density": density,
        "r_load": r_load,
        "idle_ma": idc[0] * 1e3,
        "p1db_dbm": p1db,
        "gain_peak_db": gain.max() - gain[0],
        "vgate_pk": vgate,
        "vdrain_pk": vdrain,
        "cin_1g7_pf": c_in[F0] * 1e12,
        "cin_2g8_pf": c_in[F_EDGE] * 1e12,
        "irf_ma": 2 * np.pi * F0 * c_in[F0] * vgate * 1e3,
        "main_gain_2g8": abs(vo28 / vx28),
        "main_gain_1g7": abs(vo17 / vx17),
        "idc_p1db_ma": idc_p1db * 1e3,
        "drain_eff_pct": 100 * 10 ** (p1db / 10) * 1e-3 / (vdd * idc_p1db),
    }


COLUMNS = [("width_um", "{:.0f}"), ("density", "{:.1f}"), ("r_load", "{:.0f}"),
           ("idle_ma", "{:.1f}"), ("p1db_dbm", "{:.2f}"), ("gain_peak_db", "{:+.2f}"),
           ("vgate_pk", "{:.3f}"), ("vdrain_pk", "{:.3f}"), ("cin_1g7_pf", "{:.2f}"),
           ("cin_2g8_pf", "{:.2f}"), ("irf_ma", "{:.1f}"), ("main_gain_1g7", "{:.2f}"),
           ("main_gain_2g8", "{:.2f}"), ("idc_p1db_ma", "{:.1f}"), ("drain_eff_pct", "{:.1f}")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sutarc.study")
    parser.add_argument("--root", default="build/study")
    parser.add_argument("--cells", default="32,48,64")
    parser.add_argument("--density", default="12.5,9,6")
    parser.add_argument("--load", default="14,11,8")
    parser.add_argument("--drive-db", type=float, default=9)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read runs already in the root")
    arguments = parser.parse_args(argv)

    points = [(int(c), float(d), float(r)) for c in arguments.cells.split(",")
              for d in arguments.density.split(",") for r in arguments.load.split(",")]
    written = {point: write_point(arguments.root, *point, arguments.drive_db)[1] for point in points}
    runs = {}
    if arguments.reuse:
        runs = {point: os.path.join(folder, "run", "spec", "point", CORNER)
                for point, folder in written.items()}
    else:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {pool.submit(simulate, folder): point for point, folder in written.items()}
            for future in concurrent.futures.as_completed(futures):
                runs[futures[future]] = future.result()

    print("| " + " | ".join(name for name, _ in COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    failed = 0
    for point in points:
        try:
            row = figures(runs[point], *point)
        except (measure.MeasureError, OSError) as error:
            print(f"| {point_name(*point)} | failed: {error} |")
            failed += 1
            continue
        print("| " + " | ".join(form.format(row[name]) for name, form in COLUMNS) + " |")
    return 1 if failed else 0




# WHOLE AMPLIFIER
# A point of the array with the driver scaled by k (every bpd instance's
# multiplier, so the driver keeps its densities and level shift), run as the
# sign-off benches run on the schematic: pin_hi and sp_hi at ss_hot, idle at tt.
AMP_CONFIG = """include = "signoff/sutarc.limits.toml"

[library]
cells = ["sutarc_core"]
schematic = "ip/{cell}.spice"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "sp_hi"
deck = "benches/sp_hi.sp"
post = "python3 -m sutarc.post sp sp.s2p sp_band_low.s2p sp_band_high.s2p"

[[bench]]
name = "pin_hi"
deck = "benches/pin_hi.sp"
post = "python3 -m sutarc.post pin"
"""


def scaled_bpd(k, source="ip/bpd.spice"):
    lines = []
    for line in open(source).read().splitlines():
        if line.startswith("X"):
            body, _, comment = line.partition(";")
            match = re.search(r"\bm=([0-9.]+)", body)
            if match:
                body = body.replace(match.group(0), f"m={float(match.group(1)) * k:g}")
            else:
                body = body.rstrip() + f" m={k:g}"
            line = body.rstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def amp_name(cells, density, r_load, k, z_edge=Z_2G8_OHM, choke_nh=sizing.L_CHOKE * 1e9):
    name = point_name(cells, density, r_load) + f"_k{k:g}"
    if z_edge != Z_2G8_OHM:
        name += f"_z{z_edge:g}"
    if choke_nh != sizing.L_CHOKE * 1e9:
        name += f"_l{choke_nh:g}"
    return name


def write_amplifier(root, cells, density, r_load, k, z_edge=Z_2G8_OHM, choke_nh=sizing.L_CHOKE * 1e9):
    folder = os.path.join(root, "amp", amp_name(cells, density, r_load, k, z_edge, choke_nh))
    if os.path.exists(folder):
        subprocess.run(["rm", "-rf", folder], check=True)
    os.makedirs(os.path.join(folder, "signoff"))
    subprocess.run(["cp", "-r", "ip", "benches", folder], check=True)
    subprocess.run(["cp", "signoff/sutarc.limits.toml", os.path.join(folder, "signoff")], check=True)
    os.symlink(os.path.abspath("sutarc"), os.path.join(folder, "sutarc"))
    with open(os.path.join(folder, "ip", "pa_main.spice"), "w") as handle:
        handle.write(pa_main_text(cells))
    with open(os.path.join(folder, "ip", "bias_m.spice"), "w") as handle:
        handle.write(bias_m_text(density, cells))
    with open(os.path.join(folder, "ip", "out_match.spice"), "w") as handle:
        handle.write(out_match_text(cells * CELL_UM, r_load, z_edge, choke_nh * 1e-9)[0])
    with open(os.path.join(folder, "ip", "choke.spice"), "w") as handle:
        handle.write(re.sub(r"l=[0-9.]+n", f"l={choke_nh:g}n", open("ip/choke.spice").read()))
    with open(os.path.join(folder, "ip", "bpd.spice"), "w") as handle:
        handle.write(scaled_bpd(k))
    with open(os.path.join(folder, "config.toml"), "w") as handle:
        handle.write(AMP_CONFIG)
    return folder


def simulate_amplifier(folder):
    runs = [("pin_hi", "ss_hot"), ("sp_hi", "ss_hot"), ("idle", "tt")]
    figures = {}
    for bench, corner in runs:
        result = subprocess.run(["signoff", "sim", "config.toml", bench, "--corner", corner,
                                 "--samples", "0", "-j", "1", "--out", f"run_{bench}"],
                                cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PYTHONPATH=os.path.abspath(".")))
        with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        for name, value in re.findall(r"\b(\w+)=([-0-9.e+]+)", result.stdout):
            figures[f"{bench}.{name}"] = float(value)
    return figures


AMP_COLUMNS = [("pin_hi.op1db_dbm", "{:.2f}"), ("pin_hi.gain_ss_db", "{:.2f}"),
               ("pin_hi.pae_p1db_pct", "{:.1f}"), ("pin_hi.ampm_dev_deg", "{:.2f}"),
               ("sp_hi.gain_min_db", "{:.2f}"), ("sp_hi.s11_max_db", "{:.2f}"),
               ("sp_hi.k_min", "{:.2f}"), ("idle.pq_hi_mw", "{:.1f}"), ("idle.pq_lo_mw", "{:.1f}")]


def amplifier_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sutarc.study amplifier")
    parser.add_argument("points", nargs="+", help="cells:density:load:k")
    parser.add_argument("--root", default="build/study")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    points = [tuple(float(x) for x in text.split(":")) for text in arguments.points]
    points = [(int(p[0]),) + p[1:] for p in points]
    folders = {point: write_amplifier(arguments.root, *point) for point in points}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(points, pool.map(simulate_amplifier, [folders[p] for p in points])))
    print("| point | " + " | ".join(name for name, _ in AMP_COLUMNS) + " |")
    print("|" + "---|" * (len(AMP_COLUMNS) + 1))
    for point in points:
        row = results[point]
        fields = [form.format(row[name]) if name in row else "missing" for name, form in AMP_COLUMNS]
        print(f"| {amp_name(*point)} | " + " | ".join(fields) + " |")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["amplifier"]:
        sys.exit(amplifier_main(sys.argv[2:]))
    sys.exit(main())
