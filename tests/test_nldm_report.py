from types import SimpleNamespace

from ogive import report


def model(stepped):
    worst = {"ratio": 0.5, "point": [1e-10, 1e-15], "measured": 1e-10, "interpolated": 1.01e-10}
    left = {"ratio": 3.0, "point": [2e-10, 5e-15], "measured": 2e-10, "interpolated": 2.2e-10}
    return {"cell": "sg13g2_a21oi_1", "slews": [1, 2, 3], "loads": [1, 2], "points_measured": 6,
            "runs": [{}, {}], "refinement": {
                "rounds": 3, "converged": True, "left_out": ["B1"],
                "worst": {"0:cell_rise": worst},
                "left_out_worst": {"B1-unconditional:rise_transition": left},
                "stepped": stepped}}


def test_a_stepped_arc_names_its_step(tmp_path):
    runner = SimpleNamespace(used={}, simulated=10, hits=2, workers=2)
    stepped = {"B1": {"step": 6.25, "table": "rise_transition", "slews": [50e-12, 300e-12],
                      "points": [[2.9e-10, 1e-15], [3.1e-10, 1e-15]]}}
    report.nldm_summary([model(stepped)], "typ_1p20V_25C", "make release", runner, 60,
                        tmp_path / "nldm.md")
    text = (tmp_path / "nldm.md").read_text()
    assert ("- sg13g2_a21oi_1 B1-unconditional: +10.00% or +20.00 ps (rise_transition at "
            "200.0 ps, 5.00 fF)") in text
    assert ("- sg13g2_a21oi_1 B1: rise_transition steps from 50.00 ps to 300.00 ps between "
            "(290.0 ps, 1.00 fF) and (310.0 ps, 1.00 fF), 6.25 times the threshold") in text
    assert "| sg13g2_a21oi_1 | 3 x 2 | 3 | converged, unconditional arcs of B1 left out |" in text
