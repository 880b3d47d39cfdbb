import pytest

from sutarc.merge import MergeError, flatten, main, merge, read_subckts

FINGERS = """* cell, extracted by Magic
.subckt cell D G VSS
X0 D G VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X1 VSS G D VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X2 D G VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X4 D xa_n VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X5 D G VSS VSS rppd w=2u l=5.6u
X6 D G VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
Cw0 D G 6.7e-15
.ends cell
"""

SCHEMATIC = """.include leaf.spice
.subckt cell D G VSS
XM D G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=2   ; two cells of two fingers
XA D G VSS leaf
.ends cell
"""

LEAF = """.subckt leaf D G VSS
XR G N VSS rppd w=2u l=5u
XM D N VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
.ends leaf
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words[6:])


@pytest.fixture
def devices(tmp_path, monkeypatch):
    (tmp_path / "leaf.spice").write_text(LEAF)
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    monkeypatch.chdir(tmp_path)
    return flatten(read_subckts("cell.spice", str(tmp_path)), "cell")


def test_schematic_is_flattened_with_extracted_names(devices):
    assert [d["nets"] for d in devices] == [["d", "g", "vss", "vss"], ["d", "xa_n", "vss", "vss"]]
    assert devices[0]["ng"] == 2


def test_fingers_come_back_as_the_drawn_cells(devices):
    text, before, after, notes = merge(FINGERS, devices)
    assert (before, after, notes) == (6, 2, [])
    first = instances(text)[0]
    assert first[:6] == ["X0", "D", "G", "VSS", "VSS", "sg13_hv_nmos"]
    p = params(first)
    assert (p["ng"], p["m"]) == ("2", "2")
    assert float(p["w"].rstrip("u")) == pytest.approx(8)
    # per cell; X1 is drawn the other way round, so its as is a drain area
    assert float(p["ad"]) == pytest.approx(0.76e-12 * 4 / 2)
    assert float(p["as"]) == pytest.approx((1.36e-12 + 0.76e-12 * 3) / 2)
    assert float(p["ps"]) == pytest.approx((8.68e-6 + 4.38e-6 * 3) / 2)
    assert p["pre_layout"] == "0"


def test_other_gate_stays_apart_and_dummy_goes(devices):
    text, _, _, _ = merge(FINGERS, devices)
    assert [words[0] for words in instances(text)] == ["X0", "X4", "X5"]
    assert params(instances(text)[1])["ng"] == "1"
    assert "Cw0 D G 6.7e-15" in text
    assert "X3 " not in text


def test_group_without_its_cell_is_one_instance_with_a_note(devices):
    # a finger moved to another gate leaves three on G, not a whole number of cells
    text, _, _, notes = merge(FINGERS.replace("X6 D G VSS", "X6 D G2 VSS"), devices)
    assert [note.split()[0] for note in notes] == ["X0", "X6"]
    odd = instances(merge(FINGERS.replace("X2 D G", "X2 D G2"), devices)[0])[0]
    assert (params(odd)["ng"], params(odd).get("m")) == ("3", None)


def test_garbled_finger_fails():
    with pytest.raises(MergeError):
        merge("X0 D G VSS VSS sg13_hv_nmos w=4u l=0.45u junk\n")
    with pytest.raises(MergeError):
        merge("X0 D G VSS VSS sg13_hv_nmos l=0.45u\n")
    with pytest.raises(MergeError):
        merge("X0 D G VSS VSS sg13_hv_nmos w=4x l=0.45u\n")


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "empty.spice").write_text(".subckt cell A B\nR1 A B 1k\n.ends cell\n")
    with pytest.raises(SystemExit):
        main(["empty.spice", "empty.spice", "cell", "out.spice"])
    with pytest.raises(SystemExit):
        main(["empty.spice", "missing.spice", "cell", "out.spice"])
    with pytest.raises(SystemExit):
        main(["empty.spice", "empty.spice", "other", "out.spice"])
