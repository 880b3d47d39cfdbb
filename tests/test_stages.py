import math

import pytest

from sutarc import stages
from sutarc.measure import MeasureError


def write_log(path, ratios):
    lines = ["Doing analysis at TEMP = 85.000000", "No. of Data Rows : 1"]
    for mhz, row in ratios.items():
        for stage, value in row.items():
            lines.append(f"{stage}_{mhz}mhz = {value}")
        product = row["input"] * row["driver"] * row["main"]
        lines.append(f"s21_db_{mhz}mhz = {20 * math.log10(product)}")
    path.write_text("\n".join(lines) + "\n")


def known_ratios():
    ratios = {}
    for index, mhz in enumerate(stages.FREQUENCIES_MHZ):
        ratios[mhz] = {stage: 0.5 + index + position / 10
                       for position, stage in enumerate(stages.STAGES)}
    return ratios


def test_table_keeps_each_stage(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, known_ratios())
    table = stages.stage_table(stages.read_figures(log))
    assert table[2800]["input"] == pytest.approx(2.5)
    assert table[2800]["driver"] == pytest.approx(2.6)
    assert table[400]["output"] == pytest.approx(1.1)
    assert table[1700]["s21_db"] == pytest.approx(20 * math.log10(1.5 * 1.6 * 1.7))


def test_chain_that_does_not_multiply_out_fails(tmp_path):
    ratios = known_ratios()
    log = tmp_path / "run.log"
    write_log(log, ratios)
    text = log.read_text().replace("driver_1700mhz = 1.6", "driver_1700mhz = 3.2")
    log.write_text(text)
    with pytest.raises(MeasureError, match="1700 MHz"):
        stages.stage_table(stages.read_figures(log))


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, known_ratios())
    log.write_text(log.read_text().replace("main_400mhz", "mane_400mhz"))
    with pytest.raises(MeasureError, match="main_400mhz"):
        stages.stage_table(stages.read_figures(log))


def test_garbled_and_absent_logs_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("input_400mhz = nan\n")
    with pytest.raises(MeasureError):
        stages.stage_table(stages.read_figures(log))
    log.write_text("input_400mhz = 1.2x\n")
    with pytest.raises(MeasureError, match="not a number"):
        stages.read_figures(log)
    with pytest.raises(MeasureError, match="missing"):
        stages.read_figures(tmp_path / "absent.log")


def test_command_exits_non_zero_without_runs(tmp_path, capsys):
    assert stages.main([str(tmp_path), "tt,ss_hot"]) == 1
    corner = tmp_path / "tt"
    corner.mkdir()
    write_log(corner / "run.log", known_ratios())
    assert stages.main([str(tmp_path), "tt"]) == 0
    assert "| driver at 2.8 GHz | 2.6 |" in capsys.readouterr().out
