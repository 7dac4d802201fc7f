from types import SimpleNamespace

from ogive import report


def model():
    worst = {"ratio": 0.5, "point": [1e-10, 1e-15], "measured": 1e-10, "interpolated": 1.01e-10}
    left = {"ratio": 3.0, "point": [2e-10, 5e-15], "measured": 2e-10, "interpolated": 2.2e-10}
    return {"cell": "sg13g2_a21oi_1", "slews": [1, 2, 3], "loads": [1, 2], "points_measured": 6,
            "runs": [{}, {}], "refinement": {
                "rounds": 3, "converged": True, "left_out": ["B1"],
                "worst": {"0:cell_rise": worst},
                "left_out_worst": {"B1-unconditional:rise_transition": left}}}


def test_a_left_out_arc_names_its_miss_and_the_run_its_cost(tmp_path):
    runner = SimpleNamespace(used={}, simulated=10, hits=2, workers=2)
    report.nldm_summary([model()], "typ_1p20V_25C", "make release", runner, 60, 110,
                        tmp_path / "nldm.md")
    text = (tmp_path / "nldm.md").read_text()
    assert ("- sg13g2_a21oi_1 B1-unconditional: +10.00% or +20.00 ps (rise_transition at "
            "200.0 ps, 5.00 fF)") in text
    assert "| sg13g2_a21oi_1 | 3 x 2 | 3 | converged, unconditional arcs of B1 left out |" in text
    assert "60 s of wall time and 110 s of CPU time on 2 workers" in text
    assert "steps" not in text
