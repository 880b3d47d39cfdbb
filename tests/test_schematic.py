from pathlib import Path

import pytest

from sutarc.schematic import Schematic, SchematicError

CASES = Path(__file__).parent / "cases" / "schematic"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def sch():
    return Schematic(str(CASES))


def test_sizes_come_in_micrometres(sch):
    cell = sch.take("leaf", "XM")
    assert (cell.pcell, cell.w, cell.l, cell.ng, cell.m) == ("nmosHV", 100.0, 0.45, 25, 14)
    assert cell.finger == pytest.approx(4.0)
    feed = sch.take("leaf", "XR")
    assert (feed.pcell, feed.w, feed.l, feed.ng, feed.m) == ("rppd", 2.0, 5.6, 1, 1)
    assert sch.take("top", "XP").nets == ("D", "G", "VDD", "VDD")


def test_devices_between_two_nets_come_in_name_order(sch):
    caps = sch.take_all("leaf", "cap_cmim", ("D", "N"))
    assert [(c.name, c.w) for c in caps] == [("XCA", 52.5), ("XCB", 70.0)]
    assert sch.take_all("leaf", "cap_cmim", ("D", "N")) == []


def test_devices_never_taken_are_listed_through_the_hierarchy(sch):
    sch.take("top", "XL")
    sch.take("leaf", "XM")
    assert sorted(d.name for d in sch.left_out("top")) == ["XCA", "XCB", "XP", "XR"]
    for name in ("XR", "XCA", "XCB"):
        sch.take("leaf", name)
    sch.take("top", "XP")
    assert sch.left_out("top") == []


def test_missing_or_repeated_device_fails(sch):
    with pytest.raises(SchematicError, match="no device XQ"):
        sch.take("leaf", "XQ")
    sch.take("leaf", "XR")
    with pytest.raises(SchematicError, match="placed twice"):
        sch.take("leaf", "XR")
    with pytest.raises(SchematicError, match="no subcircuit"):
        sch.cell("absent")


@pytest.mark.parametrize("cell, message", [
    ("garbled", "cannot read the value '10x'"),
    ("resistor", "not an instance the drawing can place"),
    ("foreign", "npn13g2, which the kit's PCells do not draw"),
    ("halfcell", "m=2.5 is not a whole count"),
])
def test_a_line_the_drawing_cannot_place_fails(sch, cell, message):
    with pytest.raises(SchematicError, match=message):
        sch.cell(cell)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SchematicError, match="no"):
        Schematic(str(tmp_path))


def test_every_device_of_the_drawn_core_is_read():
    sch = Schematic(str(ROOT / "ip"))
    for block in sch.cell("sutarc_core").values():
        for device in sch.cell(block.model).values():
            assert device.pcell in ("nmosHV", "pmosHV", "rppd", "cmim")
            assert device.w > 0 and device.l > 0
