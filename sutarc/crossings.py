import csv
import os
import re
import sys
import textwrap

from sutarc.command import Parser, guarded
from sutarc.measure import MeasureError, finite_number

PROG = "python3 -m sutarc.crossings"
CROSSINGS = ("x_ss_bcs", "x_ff_wcs", "x_ff_hot_low", "x_sf", "x_fs")
POWER_CORNERS = ("x_ss_bcs", "x_ff_wcs")
OVERDRIVE_CORNERS = ("ff_cold", "x_ff_wcs")
RANGE_MID_CORNERS = ("tt", "ss_cold", "ff_cold")
RANGE_SWITCH_CORNERS = ("ss_cold", "ff_cold")
SHORT_BENCHES = ("func", "idle", "sp_hi", "sp_lo", "bpd_loop")
POWER_BENCHES = ("pin_hi", "pin_lo")
SOURCE_KEYS = ("command", "commit", "changes", "date")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to)=.*)?\s*$")
EXTRACTED = re.compile(r"^\* sutarc_core, extracted by ", re.M)
LIBRARY = re.compile(r"^\.lib\s+\S*corner(MOShv|RES|CAP)\.lib\s+(\w+)\s*$", re.M | re.I)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.M | re.I)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.M | re.I)
DRIVE = re.compile(r"^\.param\s.*\bpav_dbm\s*=\s*([-+0-9.eE]+)", re.M | re.I)
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


# RUN OUTPUTS

def read_text(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def number(path, name, text):
    return finite_number(text, f"{path}: {name} = {text}")


class Bench:
    def __init__(self, root, group, bench, corner):
        # A run given --at is named after its corner and parameters (ff_cold_pav_dbm_0.57)
        runs = os.path.join(root, f"{group}.{corner}", "spec", bench)
        found = sorted(name for name in os.listdir(runs) if name == corner or name.startswith(corner + "_")) \
            if os.path.isdir(runs) else []
        if len(found) != 1:
            raise MeasureError(f"{runs}: {'no run' if not found else 'more than one run'} at {corner}")
        self.folder = os.path.join(runs, found[0])
        cells = os.path.join(self.folder, "cells.spice")
        if not EXTRACTED.search(read_text(cells)):
            raise MeasureError(f"{cells}: not the extracted sutarc_core")
        self.figures = {}
        for name in ("run.log", "post.log"):
            path = os.path.join(self.folder, name)
            if name == "post.log" and not os.path.exists(path):
                continue
            for line in read_text(path).splitlines():
                match = FIGURE.match(line)
                if match:
                    self.figures[match.group(1)] = (path, match.group(2))

    def __getitem__(self, name):
        if name not in self.figures:
            raise MeasureError(f"{self.folder}: no figure {name}")
        path, text = self.figures[name]
        return number(path, name, text)

    def deck(self):
        return read_text(os.path.join(self.folder, "run.sp"))

    def drive(self):
        # signoff sets a --at parameter after the deck's own line, and the last one holds
        found = DRIVE.findall(self.deck())
        if not found:
            raise MeasureError(f"{self.folder}/run.sp: no pav_dbm")
        return number(f"{self.folder}/run.sp", "pav_dbm", found[-1])


def read_source(root):
    path = os.path.join(root, "source.txt")
    source = {}
    for line in read_text(path).splitlines():
        key, _, value = line.partition("=")
        if value.strip():
            source[key.strip()] = value.strip()
    missing = [key for key in SOURCE_KEYS if key not in source]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if source["changes"] not in ("none", "uncommitted"):
        raise MeasureError(f"{path}: changes = {source['changes']} is neither none nor uncommitted")
    return source


def read_rows(root, run):
    spec = os.path.join(root, run, "spec")
    table_path = os.path.join(spec, "table.md")
    lines = read_text(table_path).splitlines()
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_COLUMNS:
        raise MeasureError(f"{table_path}: not a signoff table")
    entries = []
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(TABLE_COLUMNS):
            raise MeasureError(f"{table_path}: unparsed line {line!r}")
        entries.append(dict(zip(TABLE_COLUMNS, cells)))

    values_path = os.path.join(spec, "values.csv")
    names = []
    records = list(csv.reader(read_text(values_path).splitlines()))
    if not records or records[0] != VALUES_COLUMNS:
        raise MeasureError(f"{values_path}: not a signoff values file")
    for fields in records[1:]:
        if len(fields) != len(VALUES_COLUMNS):
            raise MeasureError(f"{values_path}: unparsed line {','.join(fields)!r}")
        if fields[4] == "schematic":
            raise MeasureError(f"{values_path}: {fields[0]} was judged on the schematic")
        if fields[0] not in names:
            names.append(fields[0])
    if len(names) != len(entries):
        raise MeasureError(f"{table_path}: {len(entries)} rows, but {values_path} names {len(names)}")

    rows = []
    for name, entry in zip(names, entries):
        status = entry["Status"].removesuffix(" (stretch)")
        if status not in ("met", "missed"):
            raise MeasureError(f"{table_path}: {name} is {entry['Status']}")
        worst = number(table_path, name, entry["Worst"])
        rows.append({"name": name, "limit": entry["Limit"], "worst": worst, "unit": entry["Unit"],
                     "where": entry["Where"], "missed": status == "missed"})
    return rows


def corner_of(bench, corner):
    deck = bench.deck()
    libraries = {kind.lower(): section.lower() for kind, section in LIBRARY.findall(deck)}
    temperature = TEMPERATURE.search(deck)
    supply = SUPPLY.search(deck)
    if set(libraries) != {"moshv", "res", "cap"} or not temperature or not supply:
        raise MeasureError(f"{bench.folder}/run.sp: no process, passives, temperature or supply for {corner}")
    return {
        "process": libraries["moshv"].removeprefix("mos_"),
        "res": libraries["res"].removeprefix("res_"),
        "cap": libraries["cap"].removeprefix("cap_"),
        "vdd": number(bench.folder, "vdd", supply.group(1)),
        "temp": number(bench.folder, "temp", temperature.group(1)),
    }


# TEXT

def fixed(value, digits=2):
    return f"{value:.{digits}f}"


def tenths(value):
    return fixed(value, 1)


def thousandths(value):
    return fixed(value, 3)


def significant(value, digits=2):
    return f"{value:.{digits}g}"


def current(microamps):
    amps = abs(microamps) * 1e-6
    for unit, scale in (("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12), ("fA", 1e-15)):
        if amps >= scale or unit == "fA":
            return f"{float(f'{amps / scale:.2g}'):g} {unit}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 76)


def document(blocks):
    return "\n\n".join(blocks) + "\n"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def listing(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def misses(rows):
    missed = [row for row in rows if row["missed"]]
    if not missed:
        return "Every row judged in these runs is met."
    words = []
    for row in missed:
        value = " ".join(filter(None, (significant(row["worst"], 4), row["unit"])))
        words.append(f"{row['name']} at {row['where']} ({value}, {row['limit']})")
    return f"These rows miss: {listing(words)}."


# DOCUMENT

def generate(root):
    source = read_source(root)
    short = {(bench, corner): Bench(root, "short", bench, corner) for bench in SHORT_BENCHES for corner in CROSSINGS}
    power = {(bench, corner): Bench(root, "power", bench, corner) for bench in POWER_BENCHES for corner in POWER_CORNERS}
    p1db = Bench(root, "p1db", "pin_hi", "ff_cold")
    overdrive = {corner: Bench(root, "overdrive", "overdrive", corner) for corner in OVERDRIVE_CORNERS}
    range_mid = {corner: Bench(root, "range_mid", "range_mid", corner) for corner in RANGE_MID_CORNERS}
    range_switch = {corner: Bench(root, "range_switch", "range_switch", corner) for corner in RANGE_SWITCH_CORNERS}

    # Every run's table is read, so that a row not measured fails here too
    short_rows = [row for corner in CROSSINGS for row in read_rows(root, f"short.{corner}")]
    power_rows = [row for corner in POWER_CORNERS for row in read_rows(root, f"power.{corner}")]
    p1db_rows = read_rows(root, "p1db.ff_cold")
    for group, corners in (("overdrive", OVERDRIVE_CORNERS), ("range_mid", RANGE_MID_CORNERS),
                           ("range_switch", RANGE_SWITCH_CORNERS)):
        for corner in corners:
            read_rows(root, f"{group}.{corner}")

    # The drive levels are read from the decks as they ran
    levels = {corner: bench.drive() for corner, bench in overdrive.items()}
    if len(set(levels.values())) != 1:
        raise MeasureError(f"{root}: the overdrive runs were driven at different levels {levels}")
    level = levels[OVERDRIVE_CORNERS[0]]
    p1db_input = p1db["op1db_dbm"] - p1db["gain_ss_db"] + 1
    if abs(level - (p1db_input + 3)) > 0.01:
        raise MeasureError(f"{root}: overdrive ran at {level} dBm, not 3 dB above the P1dB input {p1db_input:.2f} dBm")

    def figure_row(label, runs, corners, *parts):
        cells = [" / ".join(text(runs[bench, corner][name]) for bench, name, text in parts) for corner in corners]
        return [label] + cells

    corners = {corner: corner_of(short["func", corner], corner) for corner in CROSSINGS}
    corner_table = table(["Corner", "Process", "VDD", "Temp", "res", "cap"], [
        [corner, found["process"], f"{found['vdd']:g} V", f"{found['temp']:g} C", found["res"], found["cap"]]
        for corner, found in corners.items()])

    short_table = table(["Figure"] + list(CROSSINGS), [
        figure_row("func gain (dB)", short, CROSSINGS, ("func", "gain_db", fixed)),
        figure_row("sp_hi least gain, 0.4 to 2.8 GHz (dB)", short, CROSSINGS, ("sp_hi", "gain_min_db", fixed)),
        figure_row("sp_hi greatest S11 (dB)", short, CROSSINGS, ("sp_hi", "s11_max_db", fixed)),
        figure_row("sp_hi least K / greatest delta", short, CROSSINGS,
                   ("sp_hi", "k_min", tenths), ("sp_hi", "delta_max", thousandths)),
        figure_row("sp_lo least K / greatest delta", short, CROSSINGS,
                   ("sp_lo", "k_min", tenths), ("sp_lo", "delta_max", thousandths)),
        figure_row("bpd_loop phase margin (deg)", short, CROSSINGS, ("bpd_loop", "loop_pm_deg", tenths)),
        figure_row("idle pq_hi / pq_lo (mW)", short, CROSSINGS,
                   ("idle", "pq_hi_mw", tenths), ("idle", "pq_lo_mw", tenths)),
        figure_row("idle output RMS after the supply kick (mV)", short, CROSSINGS, ("idle", "vout_rms_mv", significant)),
        figure_row("idle reference-pin headroom (V)", short, CROSSINGS, ("idle", "iref_headroom_v", fixed)),
    ])
    margin = min((short["bpd_loop", corner]["loop_pm_deg"], corner) for corner in CROSSINGS)
    quiescent = max((short["idle", corner]["pq_lo_mw"], corner) for corner in CROSSINGS)

    power_table = table(["Figure"] + list(POWER_CORNERS), [
        figure_row("pin_hi output P1dB (dBm)", power, POWER_CORNERS, ("pin_hi", "op1db_dbm", fixed)),
        figure_row("pin_hi PAE at P1dB (%)", power, POWER_CORNERS, ("pin_hi", "pae_p1db_pct", fixed)),
        figure_row("pin_hi AM-PM deviation (deg)", power, POWER_CORNERS, ("pin_hi", "ampm_dev_deg", fixed)),
        figure_row("pin_hi peak Vds (V)", power, POWER_CORNERS, ("pin_hi", "vds_peak_v", fixed)),
        figure_row("pin_lo output P1dB (dBm)", power, POWER_CORNERS, ("pin_lo", "op1db_dbm", fixed)),
        figure_row("pin_lo peak Vds (V)", power, POWER_CORNERS, ("pin_lo", "vds_peak_v", fixed)),
        figure_row("spurs, high / low range (dBc)", power, POWER_CORNERS,
                   ("pin_hi", "spur_dbc", tenths), ("pin_lo", "spur_dbc", tenths)),
    ])

    overdrive_table = table(["Corner", "Output (dBm)", "Peak Vds (V)", "Main drain", "Driver NMOS", "Driver PMOS"], [
        [corner, fixed(bench["pout_dbm"]), fixed(bench["vds_peak_v"]), fixed(bench["main_max"]),
         fixed(bench["driver_n_max"]), fixed(bench["driver_p_max"])]
        for corner, bench in overdrive.items()])
    peak = max((bench["vds_peak_v"], corner) for corner, bench in overdrive.items())

    range_mid_table = table(["Corner", "Quiescent power (mW)", "RANGE pin current", "Output RMS (mV)"], [
        [corner, fixed(bench["pq_mid_mw"], 1), current(bench["i_range_ua"]), significant(bench["vout_mid_mv"])]
        for corner, bench in range_mid.items()])
    mid_powers = sorted((bench["pq_mid_mw"], corner) for corner, bench in range_mid.items())

    range_switch_table = table(["Corner", "Settled 1 us after high to low (dB)", "Settled 1 us after low to high (dB)",
                                "Repeat (dB)", "High over low (dB)", "Drain maximum (V)"], [
        [corner, significant(bench["settle_lo_db"]), significant(bench["settle_hi_db"]),
         significant(bench["repeat_hi_db"]), fixed(bench["range_step_db"]), fixed(bench["drain_max_v"])]
        for corner, bench in range_switch.items()])
    switch_levels = {bench.drive() for bench in range_switch.values()}
    if len(switch_levels) != 1:
        raise MeasureError(f"{root}: the range_switch runs were driven at different levels {sorted(switch_levels)}")
    switch_level = switch_levels.pop()
    settle = max(max(bench["settle_lo_db"], bench["settle_hi_db"]) for bench in range_switch.values())
    repeat = max(bench["repeat_hi_db"] for bench in range_switch.values())

    commit = source["commit"] + (" with uncommitted changes" if source["changes"] == "uncommitted" else "")
    vds_limit = next((row["limit"] for row in p1db_rows if row["name"] == "vds_hi"), None)
    if vds_limit is None:
        raise MeasureError(f"{root}/p1db.ff_cold/spec/table.md: no row vds_hi")

    return document([
        f"<!-- Generated by {PROG} from the outputs of make crossings. Rerun make crossings rather than editing it. -->",
        "# Crossings",
        paragraph(f"""Each block's shortest bench was run once outside CI at the crossings that
            the supply, temperature and process ranges allow, with RANGE held at half the supply, RANGE
            switched under RF and the high range driven 3 dB past P1dB. Every figure here is from the
            extracted core of the drawn layout (Magic's netlist of sutarc_core with its fingers joined back
            into the drawn cells), made by `{source['command']}` on {source['date']} at commit {commit},
            with no mismatch samples. The benches are those of `signoff/sutarc.toml`, run through the
            design configuration `benches/design.toml`."""),
        "## Corners",
        corner_table,
        "## Short benches",
        short_table,
        paragraph(f"""{misses(short_rows)} `signoff sim` judges every row at the corners it is given,
            so the rows that the specification sets at the typical corner alone (the quiescent rows and
            function_tt) are judged here at each crossing too. The driver's loop keeps at least
            {fixed(margin[0], 1)} deg of phase margin (at {margin[1]}), and the low range draws at most
            {fixed(quiescent[0], 1)} mW (at {quiescent[1]})."""),
        "## Power sweeps",
        power_table,
        paragraph(misses(power_rows)),
        "## Overdrive",
        paragraph(f"""The high range was held for 200 ns at 3 dB past its P1dB drive. pin_hi at ff_cold
            reaches its output P1dB of {fixed(p1db['op1db_dbm'])} dBm at {fixed(p1db_input)} dBm
            available, so the overdrive runs were driven at {fixed(level)} dBm."""),
        overdrive_table,
        paragraph(f"""The greatest peak drain-source voltage is {fixed(peak[0])} V (at {peak[1]}), where
            vds_hi allows {vds_limit} V at P1dB drive."""),
        "## RANGE at half the supply",
        paragraph("RANGE was held at VDD/2 by the bench, with no RF, for 2.5 us from a supply ramp."),
        range_mid_table,
        paragraph(f"""With the pin at VDD/2 the amplifier draws from {fixed(mid_powers[0][0], 1)} mW (at
            {mid_powers[0][1]}) to {fixed(mid_powers[-1][0], 1)} mW (at {mid_powers[-1][1]}). This
            includes the current of the RANGE inverters with their inputs at mid-supply, which the bench
            does not separate."""),
        "## RANGE switched under RF",
        paragraph(f"""1.7 GHz at {switch_level:g} dBm available was applied throughout, with RANGE driven
            by the bench's hv inverter from high to low at 1.5 us and back at 3.5 us. Each edge is judged
            by the output RMS in the 50 ns window 1 us after it, against the last 50 ns of the same range.
            Repeat compares the high range after its return with the high range before the first
            edge."""),
        range_switch_table,
        paragraph(f"""Both ranges settle within {significant(settle)} dB of their final output 1 us after
            each edge, and the high range comes back within {significant(repeat)} dB of where it started.
            This bench measures the output's RMS, not its spectrum, so oscillation under steady drive is
            judged by the spur rows of pin_hi and pin_lo."""),
    ])


def main(argv=None):
    parser = Parser(prog=PROG)
    parser.add_argument("folder", help="the crossings' build folder (build/crossings)")
    parser.add_argument("--out", help="write the document here rather than to the standard output")

    def work():
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
        text = generate(arguments.folder)
        if arguments.out:
            with open(arguments.out + ".part", "w") as handle:
                handle.write(text)
            os.replace(arguments.out + ".part", arguments.out)
        else:
            sys.stdout.write(text)
        return True

    return 0 if guarded("crossings", work) else 2


if __name__ == "__main__":
    sys.exit(main())
