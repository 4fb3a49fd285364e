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


def test_local_netlists_take_drawn_cells_from_extraction(tmp_path):
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/extracted").mkdir(parents=True)
    for cell in ("bias", "dco_core", "dco_bank_coarse"):
        (tmp_path / f"build/xschem/{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    for cell in ("dco_core", "dco_bank_coarse"):
        (tmp_path / f"build/extracted/{cell}.merged.spice").write_text(f".subckt {cell} a\n.ends\n")
    found = [str(n.relative_to(tmp_path)) for n in spice.local_netlists(tmp_path)]
    assert found == ["build/xschem/bias.spice", "build/extracted/dco_bank_coarse.merged.spice",
                     "build/extracted/dco_core.merged.spice"]


def test_local_netlists_without_extraction_fail(tmp_path):
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/xschem/dco_core.spice").write_text(".subckt dco_core a\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.local_netlists(tmp_path)


def test_missing_logic_library_voids_a_run():
    log = ("Cannot open shared library /x/build/cosim/trisco_cosim.so: no such file\n"
           "Instance: atrisco   Message: d_cosim failed to load simulation binary /x.so.\n"
           "Initial Transient Solution\n")
    assert len(spice.failures(log)) == 2
    assert spice.failures("Initial Transient Solution\nNo. of Data Rows : 445\n") == []
    assert spice.failures("Error: incomplete or empty netlist\n")
