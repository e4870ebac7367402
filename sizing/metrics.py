"""Front metrics for adaptive stopping"""

import numpy as np

from sizing.nsga2 import dominates


def spacing(front):
    """Spacing: spread of each member's nearest-neighbour distance (city-block)."""
    front = np.asarray(front, dtype=float)
    count = len(front)
    if count < 2:
        raise ValueError("spacing needs at least two points, got %d" % count)
    nearest = np.empty(count)
    for i in range(count):
        distance = np.abs(front - front[i]).sum(axis=1)
        distance[i] = np.inf
        nearest[i] = distance.min()
    return float(np.sqrt(((nearest - nearest.mean()) ** 2).sum() / (count - 1)))


def extent(front):
    """Volume of the box spanned by each objective's minimum and maximum on the front."""
    front = np.asarray(front, dtype=float)
    if len(front) == 0:
        raise ValueError("extent of an empty front")
    return float(np.prod(front.max(axis=0) - front.min(axis=0)))


def extent_ratio(front, previous):
    """Extent of this generation's front over that of the previous generation."""
    before = extent(previous)
    if before <= 0:
        raise ValueError("previous front has no extent")
    return extent(front) / before


def generational_distance(front, reference):
    """Square root of the summed squared nearest distances, over the front's size."""
    front = np.asarray(front, dtype=float)
    reference = np.asarray(reference, dtype=float)
    nearest = [np.sqrt(((reference - point) ** 2).sum(axis=1)).min() for point in front]
    return float(np.sqrt(np.sum(np.square(nearest))) / len(front))


def dominance_generational_distance(front, previous):
    """Generational distance to the previous front, each member measured only to the previous
    members it dominates; a member that dominates none adds nothing."""
    front = np.asarray(front, dtype=float)
    previous = np.asarray(previous, dtype=float)
    total = 0.0
    for point in front:
        beaten = [other for other in previous if dominates(point, other)]
        if beaten:
            total += min(float(((np.asarray(other) - point) ** 2).sum()) for other in beaten)
    return float(np.sqrt(total) / len(front))


class StopRule:
    """Stops once every metric has settled for a number of generations in a row.

    Spacing settles when its relative change is below the tolerance, the extent ratio when it is
    within the tolerance of 1, and DGD (on objectives scaled to the first front's range) when it is
    below the tolerance."""

    def __init__(self, tolerance=0.05, generations=3):
        self.tolerance = tolerance
        self.generations = generations
        self.streak = {"spacing": 0, "extent ratio": 0, "DGD": 0}
        self.previous = None
        self.previous_spacing = None
        self.history = []

    def update(self, front):
        front = np.asarray(front, dtype=float)
        record = {"points": len(front)}
        settled = {}
        if self.previous is not None and len(front) >= 2 and len(self.previous) >= 2:
            value = spacing(front)
            change = abs(value - self.previous_spacing) / max(abs(self.previous_spacing), 1e-12)
            record["spacing"] = value
            settled["spacing"] = change < self.tolerance
            try:
                ratio = extent_ratio(front, self.previous)
            except ValueError:
                ratio = float("inf")
            record["extent ratio"] = ratio
            settled["extent ratio"] = abs(ratio - 1) < self.tolerance
            distance = dominance_generational_distance(front, self.previous)
            record["DGD"] = distance
            settled["DGD"] = distance < self.tolerance
        for name in self.streak:
            self.streak[name] = self.streak[name] + 1 if settled.get(name) else 0
        if len(front) >= 2:
            self.previous = front
            self.previous_spacing = spacing(front)
        self.history.append(record)
        return all(count >= self.generations for count in self.streak.values())
