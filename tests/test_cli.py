import json
from pathlib import Path

import pytest

from ogive import cli
from ogive.kit import KitError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_index_from_committed_liberty():
    slews, loads = cli.index_from_liberty(ROOT / "lib" / "typ_1p20V_25C" / "sg13g2_nand3_1.lib")
    assert slews[0] == 0.0186 and slews[-1] == 2.5074
    assert loads[0] == 0.001 and loads[-1] == 0.3
    assert slews == sorted(slews) and loads == sorted(loads)


def test_index_from_a_file_without_cells(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text("library (x) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(KitError, match="no cell group"):
        cli.index_from_liberty(path)


def test_index_from_a_file_without_tables(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (x) {\n  cell (sg13g2_inv_8) {\n  }\n}\n")
    with pytest.raises(KitError):
        cli.index_from_liberty(path)


def test_rebuild_measures_the_committed_index_only(tmp_path):
    # second review, case 4: CI measures the committed points and refines nothing
    committed = tmp_path / "committed"
    (committed / "typ_1p20V_25C").mkdir(parents=True)
    (committed / "typ_1p20V_25C" / "sg13g2_inv_8.lib").write_text(
        (CASES / "inv_8_index_2x2.lib").read_text())
    status = cli.main(["--build", str(tmp_path / "build"), "-j", "2", "-q", "characterize",
                       "--cells", "sg13g2_inv_8", "--index-from", str(committed)])
    assert status == 0
    model = json.loads((tmp_path / "build" / "char" / "typ_1p20V_25C" /
                        "sg13g2_inv_8.json").read_text())
    assert model["refinement"] is None
    assert model["points_measured"] == 4
    assert model["slews"] == pytest.approx([18.6e-12, 174e-12])
    assert model["loads"] == pytest.approx([1e-15, 39e-15])


def test_rebuild_without_a_committed_file_fails(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path / "build"), "-q", "characterize",
                       "--cells", "sg13g2_inv_8", "--index-from", str(tmp_path)])
    assert status == 1
    missing = tmp_path / "typ_1p20V_25C" / "sg13g2_inv_8.lib"
    assert f"{missing} is missing" in capsys.readouterr().err


def test_scope_rebuilds_each_corner_on_its_own_index(tmp_path):
    committed = tmp_path / "committed"
    for corner in ("typ_1p20V_25C", "fast_1p65V_m40C"):
        (committed / corner).mkdir(parents=True)
        (committed / corner / "sg13g2_inv_8.lib").write_text(
            (CASES / "inv_8_index_2x2.lib").read_text())
    scope = tmp_path / "scope.toml"
    scope.write_text('[[rebuild]]\ncorner = "fast_1p65V_m40C"\ncells = ["sg13g2_inv_8"]\n')
    status = cli.main(["--build", str(tmp_path / "build"), "-j", "2", "-q", "characterize",
                       "--scope", str(scope), "--index-from", str(committed)])
    assert status == 0
    library = (tmp_path / "build" / "lib" / "fast_1p65V_m40C" / "sg13g2_inv_8.lib").read_text()
    assert "nom_voltage : 1.65;" in library
    assert not (tmp_path / "build" / "lib" / "typ_1p20V_25C").exists()


@pytest.mark.parametrize("text", [
    # the older form, one corner at the top
    'corner = "typ_1p20V_25C"\ncells = ["sg13g2_inv_8"]\n',
    '[[rebuild]]\ncells = ["sg13g2_inv_8"]\n',
    '[[rebuild]\ncorner = "typ_1p20V_25C"\n',
])
def test_scope_without_readable_rebuild_tables_fails(tmp_path, capsys, text):
    scope = tmp_path / "scope.toml"
    scope.write_text(text)
    status = cli.main(["--build", str(tmp_path / "build"), "-q", "characterize",
                       "--scope", str(scope)])
    assert status == 1
    assert "[[rebuild]]" in capsys.readouterr().err


def test_a_cell_whose_tables_still_miss_is_not_written(tmp_path, capsys, monkeypatch):
    from ogive import characterize

    worst = {"ratio": 1.6, "point": [2.5074e-9, 1e-15], "measured": 100e-12,
             "interpolated": 103.2e-12}
    monkeypatch.setattr(characterize, "characterize", lambda *arguments, **options: {
        "left_out": [], "refinement": {"converged": False, "worst": {
            "0:cell_rise": worst, "0:cell_fall": dict(worst, ratio=0.4)}}})
    status = cli.main(["--build", str(tmp_path / "build"), "-q", "characterize",
                       "--cells", "sg13g2_inv_8"])
    assert status == 1
    error = capsys.readouterr().err
    assert "sg13g2_inv_8 at typ_1p20V_25C: not written, 1 tables still miss" in error
    assert "0:cell_rise +3.20% or +3.20 ps (cell_rise at 2507.4 ps, 1.00 fF)" in error
    assert not (tmp_path / "build" / "lib" / "typ_1p20V_25C" / "sg13g2_inv_8.lib").exists()
