import pytest

from benches import common


class Setting:
    def __init__(self, netlist):
        self.netlist = str(netlist)


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "ROOT", tmp_path)
    return tmp_path


def schematic_netlists(root):
    folder = root / "build" / "xschem"
    folder.mkdir(parents=True)
    for cell in common.UNDRAWN:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} A B\n.ends\n")
    return folder


def test_undrawn_blocks_come_from_their_schematics(root):
    folder = schematic_netlists(root)
    netlist = root / "cells.spice"
    netlist.write_text(".subckt orrbq_ssf VIN X_S O_S VSSA\n.ends\n.SUBCKT orrbq_dac A B\n.ends\n")
    assert common.undrawn_includes(Setting(netlist)) == ["orrbq_core.spice", "orrbq_analog.spice",
                                                     str(folder / "orrbq_osc.spice")]


def test_listed_blocks_are_not_included_twice(root):
    schematic_netlists(root)
    netlist = root / "cells.spice"
    netlist.write_text(".subckt orrbq_dac A B\n.ends\n.subckt orrbq_osc A B\n.ends\n")
    assert common.undrawn_includes(Setting(netlist)) == ["orrbq_core.spice", "orrbq_analog.spice"]


def test_a_missing_schematic_netlist_is_an_error(root):
    netlist = root / "cells.spice"
    netlist.write_text("")
    with pytest.raises(common.BenchError, match="make netlist"):
        common.undrawn_includes(Setting(netlist))
