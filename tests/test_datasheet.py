import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

from sutarc import datasheet, measure
from sutarc.measure import MeasureError
from test_measure import (GAIN, PAV, PDC, ROOT, SP_FREQUENCY, expected_crossing, sp_case, table_sweep,
                          write_touchstone)
from test_stages import known_ratios, write_log

CASES = ROOT / "tests" / "cases" / "datasheet"
PLOTS = ["sparams_hi.png", "sparams_lo.png", "stability.png", "power_hi.png", "power_lo.png", "ampm.png",
         "imd3.png", "band.png", "stages.png"]
EXTRACTED_CELLS = "* The cells of bench {}\n* sutarc_core, extracted by the project\n.subckt sutarc_core D\n"
SCHEMATIC_CELLS = "* The cells of bench {}\n* bias_d\n.subckt bias_d IREF_D VDD VSS\n"


def png_chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        chunks.setdefault(kind, []).append(data[offset + 8:offset + 8 + length])
        offset += 12 + length
    return chunks


def comment(path):
    texts = dict(body.split(b"\0", 1) for body in png_chunks(path).get(b"tEXt", []))
    return texts[b"Comment"].decode()


# SYNTHETIC RUNS

def sim_tree(root, pin_source):
    for band in datasheet.RANGES:
        for corner in datasheet.CORNERS:
            folder = root / "spec" / f"sp_{band}" / corner
            folder.mkdir(parents=True)
            s = sp_case(np.full(12, 12.0), np.full(12, -12.0), np.full(12, 2.0))
            write_touchstone(folder / "sp.s2p", SP_FREQUENCY, s)
            write_touchstone(folder / "sp_band_low.s2p", SP_FREQUENCY[3:4], s[3:4])
            write_touchstone(folder / "sp_band_high.s2p", SP_FREQUENCY[7:8], s[7:8])
            (folder / "cells.spice").write_text(EXTRACTED_CELLS.format(f"sp_{band}"))

            folder = root / "spec" / f"pin_{band}" / corner
            folder.mkdir(parents=True)
            for name in ("pin.txt", "pin.meta"):
                shutil.copy(pin_source / name, folder / name)
            (folder / "cells.spice").write_text(EXTRACTED_CELLS.format(f"pin_{band}"))


def stages_tree(root):
    for corner in datasheet.CORNERS:
        folder = root / "spec" / "stages" / corner
        folder.mkdir(parents=True)
        write_log(folder / "run.log", known_ratios())
        (folder / "cells.spice").write_text(EXTRACTED_CELLS.format("stages"))


@pytest.fixture(scope="module")
def pin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pin")
    table_sweep(folder, PAV, GAIN, np.full(12, 10.0) + np.arange(12), PDC, np.full(12, -70.0))
    return folder


@pytest.fixture
def inputs(tmp_path, pin_run):
    sim_tree(tmp_path / "sim", pin_run)
    stages_tree(tmp_path / "stages")
    shutil.copytree(CASES, tmp_path / "model")
    return tmp_path


def arguments(folder):
    return ["--sim", str(folder / "sim"), "--stages", str(folder / "stages"),
            "--model", str(folder / "model"), "--out", str(folder / "plots")]


# PAE AND POWER SWEEP

def test_pae_of_one_step():
    sweep = {"pav_w": np.array([1e-3, 2e-3]), "pout_w": np.array([11e-3, 40e-3]),
             "pdc_w": np.array([50e-3, 0.19])}
    assert datasheet.pae_pct(sweep) == pytest.approx([20.0, 20.0])


def test_pae_needs_positive_dc():
    sweep = {"pav_w": np.array([1e-3]), "pout_w": np.array([11e-3]), "pdc_w": np.array([0.0])}
    with pytest.raises(MeasureError, match="DC power"):
        datasheet.pae_pct(sweep)


def test_sweep_steps_and_p1db_from_pin_run(pin_run):
    sweep = datasheet.read_sweep(str(pin_run))
    pout_mw = 10 ** ((PAV + GAIN) / 10)
    expected = 100 * (pout_mw - 10 ** (PAV / 10)) * 1e-3 / PDC
    assert sweep["pae_pct"] == pytest.approx(expected, rel=2e-3)
    assert sweep["phase_deg"] - sweep["phase_deg"][0] == pytest.approx(np.arange(12.0), abs=0.01)
    _, _, pin_x, pout_x = expected_crossing(PAV, GAIN)
    assert sweep["p1db"].pout_dbm == pytest.approx(pout_x, abs=0.01)
    assert sweep["p1db"].pin_dbm == pytest.approx(pin_x, abs=0.01)


# MODEL FILES

def test_csv_columns_by_name():
    band = datasheet.read_csv(str(CASES / "band_ss_hot.csv"), datasheet.BAND_COLUMNS)
    assert band["frequency_ghz"] == pytest.approx([0.4, 1.7, 2.8])
    assert band["gain_db"] == pytest.approx([21.5, 12.0, 7.5])
    assert band["op1db_dbm"] == pytest.approx([11.8, 11.5, 10.9])
    power = datasheet.read_csv(str(CASES / "power_tt.csv"), datasheet.POWER_COLUMNS)
    assert list(power) == ["pav_dbm", "pout_dbm", "gain_db"]
    assert power["pout_dbm"] == pytest.approx([-5, 5, 14, 16])


@pytest.mark.parametrize("text, message", [
    ("pout_total_dbm,imd3\n1,-40\n2,-35\n", "no column imd3_dbc"),
    ("pout_total_dbm,imd3_dbc\n1,-40\n2,-3x5\n", "line 3 is not numbers"),
    ("pout_total_dbm,imd3_dbc\n1,-40\n2\n", "line 3 has 1 fields"),
    ("pout_total_dbm,imd3_dbc\n1,nan\n", "non-finite"),
    ("pout_total_dbm,imd3_dbc\n2,-40\n1,-45\n", "does not rise"),
    ("# only a comment\npout_total_dbm,imd3_dbc\n", "no data rows"),
    ("\n# nothing\n", "empty"),
])
def test_garbled_csv_fails(tmp_path, text, message):
    path = tmp_path / "imd3_tt.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_csv(str(path), datasheet.IMD3_COLUMNS)


def test_csv_gaps_only_where_allowed(tmp_path):
    path = tmp_path / "band_tt.csv"
    path.write_text("frequency_ghz,gain_db,op1db_dbm\n0.4,20,12\n1.7,15,nan\n2.8,10,11\n")
    band = datasheet.read_csv(str(path), datasheet.BAND_COLUMNS, datasheet.BAND_GAPS)
    assert band["op1db_dbm"] == pytest.approx([12, np.nan, 11], nan_ok=True)
    with pytest.raises(MeasureError, match="op1db_dbm holds a non-finite value"):
        datasheet.read_csv(str(path), datasheet.BAND_COLUMNS)
    path.write_text("frequency_ghz,gain_db,op1db_dbm\n0.4,20,nan\n1.7,nan,12\n")
    with pytest.raises(MeasureError, match="gain_db holds a non-finite value"):
        datasheet.read_csv(str(path), datasheet.BAND_COLUMNS, datasheet.BAND_GAPS)
    path.write_text("frequency_ghz,gain_db,op1db_dbm\n0.4,20,nan\n1.7,15,nan\n")
    with pytest.raises(MeasureError, match="op1db_dbm holds no number"):
        datasheet.read_csv(str(path), datasheet.BAND_COLUMNS, datasheet.BAND_GAPS)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        datasheet.read_csv(str(tmp_path / "band_tt.csv"), datasheet.BAND_COLUMNS)


# NETLIST SOURCE

def test_source_from_cells(tmp_path):
    extracted, schematic = tmp_path / "a", tmp_path / "b"
    for folder, text in ((extracted, EXTRACTED_CELLS), (schematic, SCHEMATIC_CELLS)):
        folder.mkdir()
        (folder / "cells.spice").write_text(text.format("sp_hi"))
    assert datasheet.one_source([str(extracted)]) == "extracted core"
    assert datasheet.one_source([str(schematic)]) == "schematic"
    with pytest.raises(MeasureError, match="mix extracted core and schematic"):
        datasheet.one_source([str(extracted), str(schematic)])
    with pytest.raises(MeasureError, match="missing"):
        datasheet.one_source([str(tmp_path)])


# WHOLE COMMAND

def test_every_plot_drawn_and_stamped(inputs, capsys):
    band = "frequency_ghz,gain_db,op1db_dbm\n0.4,24,13\n1.7,15,nan\n2.8,10,12\n"
    (inputs / "model" / "band_tt.csv").write_text(band)
    assert datasheet.main(arguments(inputs)) == 0
    printed = capsys.readouterr().out.split()
    assert printed == [str(inputs / "plots" / name) for name in PLOTS]
    for name in PLOTS:
        path = inputs / "plots" / name
        width, height = struct.unpack(">II", png_chunks(path)[b"IHDR"][0][:8])
        assert (width, height) == (640, 420)
        text = comment(path)
        assert text.startswith("Generated by python3 -m sutarc.datasheet")
        assert ("model's" in text) == (name in ("imd3.png", "band.png", "power_hi.png"))
        assert ("extracted core" in text) == (name not in ("imd3.png", "band.png"))


def test_schematic_runs_are_named_so(inputs):
    for cells in (inputs / "sim" / "spec").glob("*/*/cells.spice"):
        cells.write_text(SCHEMATIC_CELLS.format("bench"))
    assert datasheet.main(arguments(inputs)) == 0
    assert "pin_lo at tt and ss_hot, schematic" in comment(inputs / "plots" / "power_lo.png")
    assert "extracted core" in comment(inputs / "plots" / "stages.png")


@pytest.mark.parametrize("remove", ["model/band_ss_hot.csv", "sim/spec/pin_lo/ss_hot/pin.txt",
                                    "sim/spec/sp_hi/tt/sp_band_high.s2p", "stages/spec/stages/tt/run.log"])
def test_missing_input_fails_before_any_plot(inputs, capsys, remove):
    (inputs / remove).unlink()
    assert datasheet.main(arguments(inputs)) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and remove.split("/")[-1] in error
    assert not (inputs / "plots").exists()


def test_command_line_without_arguments():
    completed = subprocess.run([sys.executable, "-m", "sutarc.datasheet"], cwd=ROOT, capture_output=True,
                               text=True, timeout=60)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert completed.stderr.count("\n") == 1 and "required" in completed.stderr
