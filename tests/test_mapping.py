from pathlib import Path

import pytest

from ogive import cli
from ogive.checks import mapping
from ogive.checks.mapping import MappingError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
OURS = ["sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_mux2_1",
        "sg13g2_inv_8", "sg13g2_buf_1"]


def test_netlist_of_our_cells_passes():
    counts = mapping.check_cells((CASES / "mapping_ours.v").read_text(), OURS)
    assert counts == {"sg13g2_o21ai_1": 1, "sg13g2_nand3_1": 1, "sg13g2_inv_8": 1}


def test_cell_not_in_our_library_fails():
    with pytest.raises(MappingError, match="sg13g2_xor2_1 is not in our library"):
        mapping.check_cells((CASES / "mapping_unknown_cell.v").read_text(), OURS)


def test_primitive_cell_fails():
    with pytest.raises(MappingError, match=r"primitive cell \$_AND_"):
        mapping.check_cells((CASES / "mapping_primitive.v").read_text(), OURS)


@pytest.mark.parametrize("line", ["assign y = 1'b0;", "assign y = a & b;", "assign y = 0;"])
def test_logic_or_constant_outside_cells_fails(line):
    text = (CASES / "mapping_ours.v").read_text().replace("endmodule", f"  {line}\nendmodule")
    with pytest.raises(MappingError, match="outside any cell"):
        mapping.check_cells(text, OURS)


def test_proof_parser():
    assert mapping.proof_result((CASES / "mapping_equiv_proven.out").read_text()) == 5
    with pytest.raises(MappingError, match="5 \\$equiv cells are unproven"):
        mapping.proof_result((CASES / "mapping_equiv_unproven.out").read_text())
    with pytest.raises(MappingError, match="no complete equiv_status report"):
        mapping.proof_result((CASES / "mapping_equiv_garbled.out").read_text())


def test_sta_log_with_a_warning_fails():
    assert mapping.sta_problems((CASES / "mapping_sta_clean.out").read_text()) == []
    problems = mapping.sta_problems((CASES / "mapping_sta_warning.out").read_text())
    assert problems == ["Warning: There is 1 unconstrained endpoint."]


def test_missing_tool_fails(tmp_path):
    with pytest.raises(MappingError, match="is not on PATH"):
        mapping.run(["ogive-no-such-tool"], tmp_path / "tool.log")


def test_adder_maps_proves_and_times(tmp_path):
    combined = ROOT / "lib" / "combined" / "typ_1p20V_25C.lib"
    status = cli.main(["--build", str(tmp_path), "mapping", "--liberty", str(combined),
                       "--liberty-from", str(ROOT / "lib" / "typ_1p20V_25C"),
                       "--design", str(mapping.DESIGN), "--made-by", "pytest"])
    summary = (tmp_path / "report" / "mapping_typ_1p20V_25C.md").read_text()
    assert status == 0, summary
    assert "Failures" not in summary
    assert "5 of 5 $equiv cells proven" in summary and "worst path" in summary

    # the same proof refuses a netlist with two sum bits swapped
    netlist = tmp_path / "mapping" / "adder4.v"
    text = netlist.read_text()
    assert "sum[0]" in text and "sum[1]" in text
    swapped = netlist.with_name("swapped.v")
    swapped.write_text(text.replace("sum[0]", "@").replace("sum[1]", "sum[0]")
                       .replace("@", "sum[1]"))
    environment = mapping.environment_for(mapping.DESIGN, "adder4", combined, swapped)
    with pytest.raises(MappingError, match="unproven"):
        mapping.prove(environment, tmp_path / "swapped")
