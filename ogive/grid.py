"""Table index, bilinear interpolation and index refinement."""

from dataclasses import dataclass, field

import numpy as np

# refinement limits
THRESHOLD_SHARE = 0.02
THRESHOLD_FLOOR = 1e-12
MAX_ROUNDS = 6
MAX_POINTS = 24
FIRST_INTERVAL_POINTS = 2


class GridError(Exception):
    pass


def bilinear(xs, ys, table, x, y):
    """OpenSTA-style bilinear interpolation; extrapolates from the edge cells."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if table.shape != (len(xs), len(ys)):
        raise GridError(f"table shape {table.shape} does not fit index {len(xs)} x {len(ys)}")
    if len(xs) < 2 or len(ys) < 2:
        raise GridError("bilinear interpolation needs two points on each axis")
    if not np.all(np.diff(xs) > 0) or not np.all(np.diff(ys) > 0):
        raise GridError("index must rise strictly")
    i = int(np.clip(np.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y, side="right") - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def first_interval(index, count=FIRST_INTERVAL_POINTS):
    """Index with log-spaced points added inside its first interval."""
    low, high = index[0], index[1]
    added = [low * (high / low) ** ((k + 1) / (count + 1)) for k in range(count)]
    return sorted(set(index) | set(_round(value) for value in added))


def _round(value):
    return float(f"{value:.4g}")


def midpoint(low, high):
    return _round((low + high) / 2)


def miss(measured, predicted, share=THRESHOLD_SHARE, floor=THRESHOLD_FLOOR):
    """Error as a multiple of the allowed error: above 1 is a miss."""
    return abs(predicted - measured) / max(share * abs(measured), floor)


def check_points(slews, loads):
    """The points a refinement round checks: interval midpoints on each axis, then cell centres."""
    slew_mids = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
    load_mids = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
    return ([(s, l) for s in slew_mids for l in loads]
            + [(s, l) for s in slews for l in load_mids]
            + [(s, l) for s in slew_mids for l in load_mids])


@dataclass
class Refinement:
    slews: list
    loads: list
    rounds: int = 0
    worst: dict = field(default_factory=dict)
    log: list = field(default_factory=list)

    @property
    def converged(self):
        return all(entry[0] <= 1 for entry in self.worst.values())


def refine(measure, slews, loads, quantities, max_rounds=MAX_ROUNDS, max_points=MAX_POINTS,
           share=THRESHOLD_SHARE, floor=THRESHOLD_FLOOR, known=None, rules=None):
    """Grow the index until every interval midpoint and cell centre interpolates well.

    measure(points) returns {point: {table: value}}, where a table name is any key
    that should interpolate (quantities), for every (slew, load) point asked. known holds
    points measured before, which are not asked again. rules gives a quantity a (share,
    floor) of its own in place of share and floor.
    """
    slews, loads = sorted(slews), sorted(loads)
    known = dict(known or {})
    rules = dict(rules or {})
    unknown = sorted(set(rules) - set(quantities))
    if unknown:
        raise GridError(f"rules for quantities that are not refined: {unknown}")

    def allowed(name):
        return rules.get(name, (share, floor))

    def ask(points):
        wanted = [point for point in dict.fromkeys(points) if point not in known]
        if wanted:
            found = measure(wanted)
            for point in wanted:
                if point not in found:
                    raise GridError(f"measurement returned nothing at {point}")
                known[point] = found[point]

    result = Refinement(slews=slews, loads=loads)
    # the round after the last that may add points only checks
    for number in range(1, max_rounds + 2):
        result.rounds = min(number, max_rounds)
        slew_mids = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
        load_mids = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
        grid = [(s, l) for s in slews for l in loads]
        checks = check_points(slews, loads)
        ask(grid + checks)

        tables = {name: np.array([[known[(s, l)][name] for l in loads] for s in slews])
                  for name in quantities}

        def ratio(point):
            worst, where = 0.0, None
            for name in quantities:
                predicted = bilinear(slews, loads, tables[name], *point)
                value = miss(known[point][name], predicted, *allowed(name))
                if value > worst:
                    worst, where = value, name
            return worst, where

        slew_miss = {(i, j): ratio((slew_mids[i], loads[j]))[0]
                     for i in range(len(slew_mids)) for j in range(len(loads))}
        load_miss = {(i, j): ratio((slews[i], load_mids[j]))[0]
                     for i in range(len(slews)) for j in range(len(load_mids))}

        add_slews, add_loads = set(), set()
        for (i, j), value in slew_miss.items():
            if value > 1:
                add_slews.add(i)
        for (i, j), value in load_miss.items():
            if value > 1:
                add_loads.add(j)
        for i in range(len(slew_mids)):
            for j in range(len(load_mids)):
                if ratio((slew_mids[i], load_mids[j]))[0] <= 1:
                    continue
                along_slew = max(slew_miss[(i, j)], slew_miss[(i, j + 1)])
                along_load = max(load_miss[(i, j)], load_miss[(i + 1, j)])
                (add_slews.add(i) if along_slew >= along_load else add_loads.add(j))

        result.worst = {}
        for point in checks:
            for name in quantities:
                predicted = bilinear(slews, loads, tables[name], *point)
                measured = known[point][name]
                value = miss(measured, predicted, *allowed(name))
                if name not in result.worst or value > result.worst[name][0]:
                    result.worst[name] = (value, point, measured, predicted)

        if number > max_rounds:
            break
        room_slews = max_points - len(slews)
        room_loads = max_points - len(loads)
        # worst intervals first, for an axis with little room left
        slew_worst = {i: max(slew_miss[(i, j)] for j in range(len(loads))) for i in add_slews}
        load_worst = {j: max(load_miss[(i, j)] for i in range(len(slews))) for j in add_loads}
        new_slews = [slew_mids[i] for i in sorted(add_slews, key=lambda i: -slew_worst[i])
                     if slews[i] < slew_mids[i] < slews[i + 1]][:max(room_slews, 0)]
        new_loads = [load_mids[j] for j in sorted(add_loads, key=lambda j: -load_worst[j])
                     if loads[j] < load_mids[j] < loads[j + 1]][:max(room_loads, 0)]
        result.log.append({"round": number, "slews": len(slews), "loads": len(loads),
                           "add_slews": new_slews, "add_loads": new_loads})
        if not new_slews and not new_loads:
            break
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
        result.slews, result.loads = slews, loads

    result.known = known
    return result
