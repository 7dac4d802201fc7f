"""The Liberty STA arrivals of one gate against OpenSTA's own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogive import cells, mis, rules
from ogive.cells import Transition, load_cell
from ogive.checks.mapping import sta_problems

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "sta" / "one_gate.tcl"
GARBLED = CASES / "one_gate_sta_garbled.out"

# sg13g2_nand3_1 has no when groups, so its largest and smallest arcs are the same group.
# sg13g2_a21oi_1 has them on every pin, and there the early arrival takes the smallest.
# The two-input point leaves A1 low without an arrival, as the study's side inputs are.
POINTS = {
    "nand3 111->000": ("sg13g2_nand3_1", "111", "000", {"A": 0.0, "B": 40.0, "C": 15.0}),
    "a21oi 111->000": ("sg13g2_a21oi_1", "111", "000", {"A1": 0.0, "A2": 40.0, "B1": 15.0}),
    "a21oi 001->010": ("sg13g2_a21oi_1", "001", "010", {"A2": 0.0, "B1": 30.0}),
}
SLEW_PS = 640.8
LOAD_FF = 1.0
PS, FF = 1e-12, 1e-15

# The script reports in ps with -digits 4, so a printed arrival is within half of 1e-4 ps.
ROUNDING_PS = 0.5e-4
TOLERANCE_PS = 0.01 + ROUNDING_PS


class ReportError(Exception):
    pass


# OpenSTA log

def reports(log):
    """The late and the early report of a one_gate.tcl log."""
    marks = re.findall(r"^ogive (\w+)$", log, re.M)
    if marks != ["late", "early", "end"]:
        raise ReportError(f"OpenSTA log marks {marks}, expected late, early and end")
    if not re.search(r"^\s*time 1ps$", log, re.M):
        raise ReportError("OpenSTA log does not report its time unit as 1ps")
    _, late, early, _ = re.split(r"^ogive \w+$", log, flags=re.M)
    return {"late": late, "early": early}


def path_arrival(report, path_type, output, edge):
    """Start pin and arrival in ps of the one path of a report."""
    arrivals = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time$", report, re.M)
    if len(arrivals) != 1:
        raise ReportError(f"{len(arrivals)} data arrival lines in the {path_type} report, "
                          "expected one")
    starts = re.findall(r"^Startpoint: (\S+) \(input port\)$", report, re.M)
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} input startpoints in the {path_type} report")
    types = re.findall(r"^Path Type: (\w+)$", report, re.M)
    if types != [path_type]:
        raise ReportError(f"path types {types} in the {path_type} report")
    ends = re.findall(rf"\s(-?\d+\.\d+) ([\^v]) {output} \(out\)$", report, re.M)
    if len(ends) != 1:
        raise ReportError(f"{len(ends)} lines of the port {output} in the {path_type} report")
    time, mark = ends[0]
    if mark != {"rise": "^", "fall": "v"}[edge]:
        raise ReportError(f"{output} has edge {mark} in the {path_type} report, not {edge}")
    if float(time) != float(arrivals[0]):
        raise ReportError(f"{output} at {time} differs from the data arrival {arrivals[0]}")
    return starts[0], float(arrivals[0])


def run_sta(folder, environment):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          cwd=folder, env={**os.environ, **environment},
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    if done.returncode != 0:
        pytest.fail(f"sta exited {done.returncode}:\n{log[-2000:]}")
    problems = sta_problems(log)
    if problems:
        pytest.fail("OpenSTA log: " + "; ".join(problems))
    return log


# the point

def index_point(arcs, edge):
    """The study point as the index values of every arc of the edge, refused off the index."""
    points = set()
    for (pin, arc_edge, condition), tables in arcs.items():
        if arc_edge != edge:
            continue
        slews, loads, _ = tables["delay"]
        slew = [value for value in slews if abs(value - SLEW_PS * PS) < 0.05 * PS]
        load = [value for value in loads if abs(value - LOAD_FF * FF) < 0.005 * FF]
        if len(slew) != 1 or len(load) != 1:
            pytest.fail(f"{SLEW_PS} ps and {LOAD_FF} fF are not on the index of {pin} "
                        f"{edge} when {condition}")
        points.add((float(slew[0]), float(load[0])))
    if len(points) != 1:
        pytest.fail(f"the arcs of {edge} hold different index values {sorted(points)}")
    return points.pop()


@pytest.fixture(scope="module", params=sorted(POINTS))
def point(request, kit, corner, tmp_path_factory):
    name, v0, v1, arrivals_ps = POINTS[request.param]
    cell = load_cell(kit, corner.name, name)
    library = ROOT / "lib" / corner.name / f"{name}.lib"
    arcs = mis.liberty_arcs(library, cell, corner.header)
    transition = Transition(v0, v1, tuple(cell.inputs))
    edge = cells.edge(cell, v0, v1)
    slew, load = index_point(arcs, edge)
    arrivals = {pin: value * PS for pin, value in arrivals_ps.items()}
    assert sorted(arrivals) == sorted(transition.switching)

    # Python
    late_arcs = mis.arcs_at(arcs, slew, load)
    early_arcs = mis.arcs_at(arcs, slew, load, early=True)
    python = {
        "late": (max(transition.switching,
                     key=lambda pin: arrivals[pin] + late_arcs[(pin, edge)]),
                 rules.liberty(cell, late_arcs, transition, arrivals) / PS),
        "early": (min(transition.switching,
                      key=lambda pin: arrivals[pin] + early_arcs[(pin, edge)]),
                  rules.liberty(cell, early_arcs, transition, arrivals, early=True) / PS)}

    # OpenSTA
    folder = tmp_path_factory.mktemp("one_gate")
    top = f"one_gate_{name.removeprefix('sg13g2_').removesuffix('_1')}"
    log = run_sta(folder, {
        "OGIVE_LIBERTY": str(library), "OGIVE_VERILOG": str(CASES / f"{top}.v"), "OGIVE_TOP": top,
        "OGIVE_OUTPUT": cell.output, "OGIVE_EDGE": edge,
        "OGIVE_SLEW": f"{slew / PS:.9g}", "OGIVE_LOAD": f"{load / FF:.9g}",
        "OGIVE_ARRIVALS": " ".join(f"{pin} {value:g}" for pin, value in arrivals_ps.items())})
    try:
        found = reports(log)
        opensta = {label: path_arrival(found[label], path_type, cell.output, edge)
                   for label, path_type in (("late", "max"), ("early", "min"))}
    except ReportError as error:
        pytest.fail(f"{error} (log {folder / 'sta.log'})")
    smaller = [key for key in late_arcs if early_arcs[key] < late_arcs[key] - 1 * PS]
    return {"python": python, "opensta": opensta, "name": name, "smaller": smaller}


# arrivals

@pytest.mark.parametrize("side", ["late", "early"])
def test_arrival_matches_opensta(point, side):
    pin, arrival = point["opensta"][side]
    expected_pin, expected = point["python"][side]
    assert abs(arrival - expected) <= TOLERANCE_PS, (
        f"OpenSTA {side} {arrival} ps from {pin}, Python {expected} ps from {expected_pin}")
    assert pin == expected_pin


def test_late_and_early_come_apart(point):
    late_pin, late = point["opensta"]["late"]
    early_pin, early = point["opensta"]["early"]
    assert abs(late - early) > 2 * TOLERANCE_PS
    assert early_pin != late_pin or late - early > 1.0
    python_late, python_early = point["python"]["late"][1], point["python"]["early"][1]
    assert python_late - python_early > 2 * TOLERANCE_PS


def test_when_groups_give_a_smaller_early_arc(point):
    # the a21oi point would not tell the smallest group from the unconditional one otherwise
    assert bool(point["smaller"]) is (point["name"] == "sg13g2_a21oi_1")


def test_report_without_arrival_is_refused():
    found = reports(GARBLED.read_text())
    with pytest.raises(ReportError, match="0 data arrival lines in the max report"):
        path_arrival(found["late"], "max", "Y", "rise")
