# ----------------------------------------------------------------------------
#  test_block_stream.py    GDS of the routed block from its DEF
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import stream  # noqa: E402
from pinaccess.__main__ import tech_lef  # noqa: E402

BLOCK = ROOT / "build" / "block"
CELLS = ["hv_inv_1", "hv_nand2_1", "hv_andxor3_1", "hv_dfrbp_1", "hv_tap_1"]
GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]


def lefs():
    return [tech_lef(), BLOCK / "coresite.lef", ROOT / "lef" / "hvcells_site.lef",
            ROOT / "lef" / "hvcells.lef"]


def routed_def():
    path = BLOCK / "6_final.def"
    assert path.is_file(), f"{path} is not built; make block writes it"
    return path


def test_every_instance_takes_its_library_layout(tmp_path):
    out = tmp_path / "block.gds"
    top, counts = stream.stream(routed_def(), lefs(), GDS, out, "crc8_rm")
    assert top == "crc8_rm"
    components = routed_def().read_text().split("COMPONENTS")[1]
    assert sum(counts.values()) == components.count(" + PLACED") + components.count(" + FIXED")
    layout = db.Layout()
    layout.read(str(out))
    for cell in CELLS:
        written = layout.cell(cell)
        library = db.Layout()
        library.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
        assert written.bbox() == library.top_cell().bbox(), cell


def test_master_without_gds_is_refused(tmp_path):
    with pytest.raises(stream.StreamError, match="hv_tap_1, which no library GDS holds"):
        stream.stream(routed_def(), lefs(), GDS[:-1], tmp_path / "block.gds", "crc8_rm")
    assert not (tmp_path / "block.gds").exists()


def test_empty_gds_is_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("hv_tap_1")
    empty = tmp_path / "hv_tap_1.gds"
    layout.write(str(empty))
    with pytest.raises(stream.StreamError, match="top cell hv_tap_1 is empty"):
        stream.stream(routed_def(), lefs(), [*GDS[:-1], empty], tmp_path / "block.gds", "crc8_rm")


def test_wrong_top_name_is_refused(tmp_path):
    with pytest.raises(stream.StreamError, match="top cell is crc8_rm, not nokit_top"):
        stream.stream(routed_def(), lefs(), GDS, tmp_path / "block.gds", "nokit_top")


def test_missing_def_is_refused(tmp_path):
    with pytest.raises(stream.StreamError, match="no such file"):
        stream.stream(tmp_path / "6_final.def", lefs(), GDS, tmp_path / "block.gds", "crc8_rm")


def test_vias_of_the_def_and_the_lef_are_named(tmp_path):
    definition = tmp_path / "small.def"
    definition.write_text("VIAS 1 ;\n    - via1_2_2200_440 + VIARULE via1Array ;\nEND VIAS\n"
                          "NETS 1 ;\n    - a + ROUTED Metal1 ( 0 0 ) via2_3_2200_440 ;\nEND NETS\n")
    lef = tmp_path / "small.lef"
    lef.write_text("Via  Via1_XY DEFAULT\n  LAYER Via1 ;\nEND Via1_XY\nVIA Via2_YX DEFAULT\nEND Via2_YX\n")
    assert stream.via_names(definition, [lef]) == {"via1_2_2200_440", "Via1_XY", "Via2_YX"}
