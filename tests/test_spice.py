"""Corner headers."""
import pytest

from trisco import spice


def test_crossing_header():
    header = spice.corner_header("fast_hot")
    assert "mos_ff" in header and "res_bcs" in header
    assert ".temp 105" in header and ".param vdd=1.14" in header
    cold = spice.corner_header("slow_cold")
    assert "mos_ss" in cold and ".temp -40" in cold


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner_header("hot")


def test_schematic_rest_leaves_out_given_cells(tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for cell in ("dco_core", "dco_bank_coarse", "bias"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    given = tmp_path / "extracted.spice"
    given.write_text("* extracted\n.SUBCKT dco_core outp outn\n.ends\n.subckt dco_bank_coarse a\n.ends\n")
    rest = spice.schematic_rest(given, folder)
    assert [n.name for n in rest] == ["bias.spice"]


def test_schematic_rest_of_empty_netlist_fails(tmp_path):
    given = tmp_path / "extracted.spice"
    given.write_text("* nothing\n")
    (tmp_path / "xschem").mkdir()
    with pytest.raises(spice.SimulationError):
        spice.schematic_rest(given, tmp_path / "xschem")
