from pathlib import Path

import pytest

from hiltor import extraction

CASES = Path(__file__).parent / "cases" / "extraction"


def lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("*")}


def test_schematic_devices_on_drawn_nets():
    text = extraction.own_extraction(CASES / "schematic.spice", CASES / "magic.spice", "top")
    devices = lines(text)
    # the merged HBT comes back as the schematic's two, each with its own parameters
    assert "nx=5" in devices["Xpair_XQa"] and "selft" not in devices["Xpair_XQa"]
    assert "selft=0" in devices["Xpair_XQb"]
    # the inner net Magic could not name takes the schematic's name, in devices and wiring
    assert devices["Xpair_XQs"].split()[1:4] == ["gnd", "xpair_inner", "a"]
    assert devices["Cw1"].split()[1] == "xpair_inner"
    # two fingers, one with swapped source and drain, become one device with summed junctions
    mos = devices["XM"]
    assert "ng=2" in mos and "w=4u" in mos and "as=0.9p" in mos and "pd=5.8u" in mos and "pre_layout=0" in mos
    # the shorted dummy is dropped
    assert "X4" not in devices


def test_missing_drawn_device_fails(tmp_path):
    with pytest.raises(ValueError, match="nothing drawn"):
        extraction.own_extraction(CASES / "schematic.spice", CASES / "magic_missing_finger_group.spice", "top")


def test_garbled_or_missing_input_fails(tmp_path):
    garbled = tmp_path / "magic.spice"
    garbled.write_text("* no subcircuit here\nX0 a\n")
    with pytest.raises(ValueError):
        extraction.own_extraction(CASES / "schematic.spice", garbled, "top")
    with pytest.raises(OSError):
        extraction.own_extraction(CASES / "schematic.spice", tmp_path / "absent.spice", "top")
    assert extraction.main([str(CASES / "schematic.spice"), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
