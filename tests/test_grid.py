import pytest

from ogive.grid import GridError, bilinear, refine

XS = [1.0, 2.0, 4.0]
YS = [10.0, 20.0, 50.0]
TABLE = [[1.0, 4.0, 2.0],
         [7.0, 3.0, 9.0],
         [5.0, 11.0, 6.0]]


def line(start, end, share):
    return start + (end - start) * share


def interpolated(x, y, i, j):
    """Two linear steps inside cell (i, j), extended past its edges."""
    u = (x - XS[i]) / (XS[i + 1] - XS[i])
    v = (y - YS[j]) / (YS[j + 1] - YS[j])
    low = line(TABLE[i][j], TABLE[i + 1][j], u)
    high = line(TABLE[i][j + 1], TABLE[i + 1][j + 1], u)
    return line(low, high, v)


@pytest.mark.parametrize("x, y, i, j", [
    # outside on both axes
    (0.5, 5.0, 0, 0),
    (5.0, 60.0, 1, 1),
    (0.5, 60.0, 0, 1),
    (5.0, 5.0, 1, 0),
    # outside on one axis
    (3.0, 5.0, 1, 0),
    (0.25, 35.0, 0, 1),
    # last interval of each axis
    (3.0, 35.0, 1, 1),
    (3.5, 15.0, 1, 0),
    (1.5, 40.0, 0, 1),
    # first cell
    (1.25, 12.0, 0, 0),
])
def test_bilinear_between_and_beyond(x, y, i, j):
    assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(interpolated(x, y, i, j), rel=1e-12)


def test_bilinear_on_grid_points():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(TABLE[i][j], rel=1e-12)


@pytest.mark.parametrize("xs, ys, table", [
    (XS, YS, [row[:2] for row in TABLE]),
    (XS[:2], YS, TABLE),
    ([1.0, 2.0, 2.0], YS, TABLE),
    (XS, [10.0, 50.0, 20.0], TABLE),
    ([1.0], [10.0], [[1.0]]),
])
def test_bilinear_rejects_bad_index(xs, ys, table):
    with pytest.raises(GridError):
        bilinear(xs, ys, table, 1.5, 15.0)


INDEX = [1.0, 2.0, 3.0, 4.0]
KNEE = 2.3


def knee_delay(slew, load):
    """Linear, except that the slope in load rises elevenfold past the knee."""
    return 10.0 + slew + 2.0 * load + 20.0 * max(0.0, load - KNEE)


def measuring(function):
    def measure(points):
        return {point: {"delay": function(*point)} for point in points}
    return measure


@pytest.mark.parametrize("axis", ["load", "slew"])
def test_refine_adds_points_on_bent_axis_only(axis):
    function = knee_delay if axis == "load" else (lambda slew, load: knee_delay(load, slew))
    result = refine(measuring(function), INDEX, INDEX, ["delay"])
    assert result.converged
    bent, straight = ((result.loads, result.slews) if axis == "load"
                      else (result.slews, result.loads))
    assert straight == INDEX
    added = sorted(set(bent) - set(INDEX))
    assert added and all(2.0 < value < 3.0 for value in added)


def load_miss(slew, load, loads):
    """Miss at (slew, load) against the two neighbouring loads; knee_delay is linear in slew."""
    high = next(index for index, value in enumerate(loads) if value > load)
    before, after = loads[high - 1], loads[high]
    predicted = line(knee_delay(slew, before), knee_delay(slew, after),
                     (load - before) / (after - before))
    measured = knee_delay(slew, load)
    return abs(predicted - measured) / (0.02 * measured)


def test_refine_reports_worst_miss_when_out_of_rounds():
    result = refine(measuring(knee_delay), INDEX, INDEX, ["delay"], max_rounds=1)
    assert not result.converged
    ratio, (slew, load) = result.worst["delay"][:2]
    slews = INDEX + [1.5, 2.5, 3.5]
    middles = [(low + high) / 2 for low, high in zip(result.loads, result.loads[1:])]
    worst = max(load_miss(s, middle, result.loads) for s in slews for middle in middles)
    assert ratio > 1
    assert ratio == pytest.approx(worst, rel=1e-9)
    assert ratio == pytest.approx(load_miss(slew, load, result.loads), rel=1e-9)


@pytest.mark.parametrize("measured, allowed", [
    (1.0, 0.02),
    # 2% of 10 ps is below the 1 ps floor
    (10e-12, 1e-12),
])
@pytest.mark.parametrize("excess, added", [(1.001, [1.5]), (0.999, [])])
def test_refine_threshold(measured, allowed, excess, added):
    edge = measured + excess * allowed

    def delay(slew, load):
        return measured if slew == 1.5 else edge

    result = refine(measuring(delay), [1.0, 2.0], [1.0, 2.0], ["delay"], max_rounds=1)
    assert result.log[0]["add_slews"] == added
    assert result.log[0]["add_loads"] == []


def hump(value, low):
    """Zero outside (low, low + 1), one at its middle."""
    share = value - low
    return 4 * share * (1 - share) if 0 < share < 1 else 0.0


def centre_only(slew, load):
    """Misses 2.8 times the allowed error at the centre of cell (2..3, 1..2) alone.

    Its slew midpoints miss 0.74 times and its load midpoints 0.25 times the allowed error.
    """
    across, along = hump(slew, 2.0), hump(load, 1.0)
    return 1.0 + 0.015 * across + 0.005 * along + 0.04 * across * along


@pytest.mark.parametrize("function, add_slews, add_loads", [
    (centre_only, [2.5], []),
    (lambda slew, load: centre_only(load, slew), [], [2.5]),
])
def test_centre_miss_splits_the_worse_axis(function, add_slews, add_loads):
    index = [1.0, 2.0, 3.0]
    result = refine(measuring(function), index, index, ["delay"], max_rounds=1)
    assert result.log[0]["add_slews"] == add_slews
    assert result.log[0]["add_loads"] == add_loads


def test_refine_needs_every_point():
    def measure(points):
        return {point: {"delay": 1.0} for point in points[:-1]}

    with pytest.raises(GridError):
        refine(measure, [1.0, 2.0], [1.0, 2.0], ["delay"])


def test_narrow_interval_adds_no_duplicate():
    # a kink inside an interval too narrow for a four-digit midpoint
    def measure(points):
        return {point: {"d": 1e-9 * (point[0] > 1.00005) + point[1] * 1e-12}
                for point in points}

    result = refine(measure, [1.0, 1.0001, 2.0], [1.0, 2.0], ["d"])
    assert len(result.slews) == len(set(result.slews))


@pytest.mark.parametrize("first, second, taken", [
    (0.3, 0.9, 2.5),
    # the worse bend in the first interval, so taking the last interval first would fail
    (0.9, 0.3, 1.5),
])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_full_axis_takes_the_worst_interval_first(first, second, taken, axis):
    # two bent intervals on one axis, and room for one more point on it
    def bend(value):
        return (first * max(0.0, 1 - abs(value - 1.5))
                + second * max(0.0, 1 - abs(value - 2.5)))

    def measure(points):
        found = {}
        for slew, load in points:
            bent, straight = (slew, load) if axis == "slew" else (load, slew)
            found[(slew, load)] = {"d": 1e-9 * (1 + bend(bent)) + straight * 1e-12}
        return found

    bent_index, straight_index = [1.0, 2.0, 3.0], [1.0, 2.0]
    slews, loads = ((bent_index, straight_index) if axis == "slew"
                    else (straight_index, bent_index))
    result = refine(measure, slews, loads, ["d"], max_points=4, max_rounds=1)
    grown, kept = ((result.slews, result.loads) if axis == "slew"
                   else (result.loads, result.slews))
    assert grown == sorted(bent_index + [taken])
    assert kept == straight_index


def test_refine_asks_no_known_point_again():
    asked = []

    def measure(points):
        asked.extend(points)
        return {point: {"d": 1e-9 * point[0] ** 2 + 1e-12 * point[1]} for point in points}

    first = refine(measure, [1.0, 2.0, 4.0], [1.0, 2.0], ["d"])
    before = len(asked)
    again = refine(measure, first.slews, first.loads, ["d"], known=first.known)
    assert len(asked) == before
    assert again.slews == first.slews and again.known == first.known
    # a known point that is not on the new index stays known, and a new point is asked
    third = refine(measure, first.slews + [8.0], first.loads, ["d"], known=first.known)
    assert set(asked[before:]) == set(third.known) - set(first.known)
    assert all(point[0] == 8.0 or 4.0 < point[0] < 8.0 for point in asked[before:])


def test_a_sigma_rule_refines_a_step_the_nominal_table_does_not_have():
    # the nominal is plane, so its 2% rule adds nothing; sigma bends in load past the knee
    def measure(points):
        return {(slew, load): {"nominal": 10.0 + slew + 2.0 * load,
                               "sigma": 1.0 + 0.1 * load + 2.0 * max(0.0, load - KNEE)}
                for slew, load in points}
    plain = refine(measure, INDEX, INDEX, ["nominal"])
    assert plain.slews == INDEX and plain.loads == INDEX
    result = refine(measure, INDEX, INDEX, ["nominal", "sigma"], rules={"sigma": (0.03, 0.0)})
    assert result.converged and result.slews == INDEX
    added = sorted(set(result.loads) - set(INDEX))
    assert added and all(2.0 < value < 3.0 for value in added)
    worst, _, measured, predicted = result.worst["sigma"]
    assert worst <= 1 and abs(predicted - measured) <= 0.03 * measured
    with pytest.raises(GridError, match="not refined"):
        refine(measure, INDEX, INDEX, ["nominal"], rules={"sigma": (0.03, 0.0)})
