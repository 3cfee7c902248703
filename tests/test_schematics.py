import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mksch", ROOT / "tools" / "mksch.py")
mksch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mksch)

CELLS = sorted((ROOT / "xschem" / "src").glob("*.cell"))


def test_every_leaf_cell_has_a_description():
    assert {path.stem for path in CELLS} == {"orrbq_dac", "orrbq_branch", "orrbq_ssf", "orrbq_fvf", "orrbq_osc"}


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_committed_schematic_is_generated_from_its_description(path):
    committed = (ROOT / "xschem" / f"{path.stem}.sch").read_text()
    assert committed == mksch.schematic(mksch.parse(path)), f"run make schematics for {path.stem}"


def test_a_device_without_a_known_model_is_refused(tmp_path):
    bad = tmp_path / "bad.cell"
    bad.write_text(".pin A in\n.wire 5f A\nM1 A A A A nokit_fet W=1 L=1\n")
    with pytest.raises(SystemExit, match="no known model"):
        mksch.parse(bad)
