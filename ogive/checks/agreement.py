"""Mean and sigma of the characteriser's samples against the fresh Monte Carlo reference.

Each arc is judged at its worst point. The run also gives the chance that a correct model
misses some comparison by sampling error alone, from its own counts and measured kurtosis,
and size() picks the two sample counts that keep that chance below the limit.
"""

import math
from dataclasses import dataclass, field

MEAN_SHARE = 0.05
MEAN_FLOOR = 2e-12
SIGMA_SHARE = 0.12
FALSE_MISS_LIMIT = 0.05

# Pearson kurtosis of a delay for planning before a run (a normal variable has 3)
PLANNING_KURTOSIS = 3.4

LEAST_SAMPLES = 4


class AgreementError(Exception):
    pass


@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    kurtosis: float


def statistics(samples, name="samples"):
    values = [float(value) for value in samples]
    if len(values) < LEAST_SAMPLES:
        raise AgreementError(f"{name}: {len(values)} samples, fewer than {LEAST_SAMPLES}")
    if not all(math.isfinite(value) for value in values):
        raise AgreementError(f"{name}: a sample is not a finite number")
    count = len(values)
    mean = sum(values) / count
    second = sum((value - mean) ** 2 for value in values) / count
    fourth = sum((value - mean) ** 4 for value in values) / count
    if second <= 0:
        raise AgreementError(f"{name}: the samples do not spread, so no sigma can be judged")
    sigma = math.sqrt(second * count / (count - 1))
    return Statistics(count, mean, sigma, fourth / second ** 2)


# false-miss chance

def _upper_tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def mean_bound(reference_mean):
    return max(MEAN_SHARE * abs(reference_mean), MEAN_FLOOR)


def mean_miss_chance(characteriser_sigma, characteriser_count, reference_sigma,
                     reference_count, bound):
    """Chance that two unbiased means of one delay differ by more than the bound."""
    error = math.sqrt(characteriser_sigma ** 2 / characteriser_count
                      + reference_sigma ** 2 / reference_count)
    return 2.0 * _upper_tail(bound / error)


def sigma_miss_chance(characteriser_kurtosis, characteriser_count, reference_kurtosis,
                      reference_count, share=SIGMA_SHARE):
    """Chance that two sigma estimates of one delay differ by more than a share of the second.

    A sigma estimate has a relative standard error of about sqrt((kurtosis - 1) / (4 n)).
    The bound scales with the reference, so its error weighs (1 + share) squared on the high
    side and (1 - share) squared on the low side.
    """
    characteriser = (characteriser_kurtosis - 1.0) / (4.0 * characteriser_count)
    reference = (reference_kurtosis - 1.0) / (4.0 * reference_count)
    high = _upper_tail(share / math.sqrt(characteriser + (1.0 + share) ** 2 * reference))
    low = _upper_tail(share / math.sqrt(characteriser + (1.0 - share) ** 2 * reference))
    return high + low


# comparison

@dataclass(frozen=True)
class Comparison:
    point: tuple
    quantity: str
    characteriser: Statistics
    reference: Statistics
    error: float
    bound: float
    chance: float

    @property
    def ratio(self):
        return self.error / self.bound

    @property
    def passed(self):
        return self.error <= self.bound

    def line(self):
        if self.quantity == "mean":
            found = (f"mean {self.characteriser.mean * 1e12:.3f} ps against "
                     f"{self.reference.mean * 1e12:.3f} ps, off by {self.error * 1e12:.3f} ps "
                     f"(bound {self.bound * 1e12:.3f} ps)")
        else:
            found = (f"sigma {self.characteriser.sigma * 1e12:.3f} ps against "
                     f"{self.reference.sigma * 1e12:.3f} ps, off by {100 * self.error:.2f}% "
                     f"(bound {100 * self.bound:.0f}%)")
        return (f"{'pass' if self.passed else 'MISS'} {_point_text(self.point)}: {found}, "
                f"{self.characteriser.count} against {self.reference.count} samples")


def _point_text(point):
    if isinstance(point, tuple) and len(point) == 2 and all(isinstance(x, float) for x in point):
        return f"slew {point[0] * 1e12:.4g} ps, load {point[1] * 1e15:.4g} fF"
    return str(point)


def compare_point(point, characteriser, reference):
    """Mean and sigma comparisons of one point, from two Statistics."""
    bound = mean_bound(reference.mean)
    mean = Comparison(point, "mean", characteriser, reference,
                      abs(characteriser.mean - reference.mean), bound,
                      mean_miss_chance(characteriser.sigma, characteriser.count,
                                       reference.sigma, reference.count, bound))
    sigma = Comparison(point, "sigma", characteriser, reference,
                       abs(characteriser.sigma - reference.sigma) / reference.sigma,
                       SIGMA_SHARE,
                       sigma_miss_chance(characteriser.kurtosis, characteriser.count,
                                         reference.kurtosis, reference.count))
    return mean, sigma


@dataclass
class Agreement:
    name: str
    comparisons: list = field(default_factory=list)

    def worst(self, quantity):
        return max((c for c in self.comparisons if c.quantity == quantity),
                   key=lambda c: c.ratio)

    @property
    def passed(self):
        return all(self.worst(quantity).passed for quantity in ("mean", "sigma"))

    @property
    def chance(self):
        return false_miss_chance([self])

    def lines(self):
        found = [f"{self.name}: {'pass' if self.passed else 'MISS'} at the worst points"]
        for quantity in ("mean", "sigma"):
            found.append(f"  worst {quantity}: {self.worst(quantity).line()}")
        return found


def compare(name, points):
    """Agreement of one arc.

    points maps each point to (characteriser samples, reference samples), each a plain list
    of one quantity in seconds.
    """
    if not points:
        raise AgreementError(f"{name}: no points to compare")
    agreement = Agreement(name)
    for point, (characteriser, reference) in points.items():
        agreement.comparisons += compare_point(
            point, statistics(characteriser, f"{name} characteriser at {_point_text(point)}"),
            statistics(reference, f"{name} reference at {_point_text(point)}"))
    return agreement


def false_miss_chance(agreements):
    """Chance that a correct model misses any comparison of the run.

    The sum over comparisons bounds the chance of any miss without assuming that the
    comparisons are independent.
    """
    return min(1.0, sum(c.chance for agreement in agreements for c in agreement.comparisons))


def summary(agreements, limit=FALSE_MISS_LIMIT):
    count = sum(len(agreement.comparisons) for agreement in agreements)
    chance = false_miss_chance(agreements)
    lines = [line for agreement in agreements for line in agreement.lines()]
    lines.append(f"false-miss chance over {count} comparisons: {100 * chance:.2f}% "
                 f"({'within' if chance <= limit else 'ABOVE'} the {100 * limit:g}% limit)")
    return lines


# sizing

@dataclass(frozen=True)
class Planned:
    """One planned arc and point: the expected mean, sigma and kurtosis of its delay.

    Entries with the same die set (a training point, whose die decks measure every arc of
    the cell) share the cost of their dies.
    """

    mean: float
    sigma: float
    kurtosis: float = PLANNING_KURTOSIS
    dies: object = None


@dataclass(frozen=True)
class Sizing:
    characteriser: int
    reference: int
    chance: float
    seconds: float


def planned_chance(plan, characteriser, reference):
    """False-miss chance of a plan at the given sample counts per point."""
    total = 0.0
    for point in plan:
        total += mean_miss_chance(point.sigma, characteriser, point.sigma, reference,
                                  mean_bound(point.mean))
        total += sigma_miss_chance(point.kurtosis, characteriser, point.kurtosis, reference)
    return min(1.0, total)


def size(plan, die_seconds, copy_seconds, limit=FALSE_MISS_LIMIT, die_step=100,
         copy_step=200, most_dies=6400, most_copies=12800):
    """The cheapest counts of dies and reference copies per point within the limit.

    die_seconds is the CPU cost of one characteriser die at a point and copy_seconds that of
    one reference copy.
    """
    if not plan:
        raise AgreementError("no planned points to size")
    die_sets = len({entry.dies if entry.dies is not None else number
                    for number, entry in enumerate(plan)})
    best = None
    for dies in range(die_step, most_dies + 1, die_step):
        for copies in range(copy_step, most_copies + 1, copy_step):
            chance = planned_chance(plan, dies, copies)
            if chance < limit:
                seconds = die_sets * dies * die_seconds + len(plan) * copies * copy_seconds
                if best is None or seconds < best.seconds:
                    best = Sizing(dies, copies, chance, seconds)
                break
    if best is None:
        raise AgreementError(f"no counts up to {most_dies} dies and {most_copies} copies keep "
                             f"the false-miss chance below {100 * limit:g}%")
    return best
