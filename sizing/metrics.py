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


# stop thresholds for a population of 32, on objectives scaled to the first front's range
WINDOW = 5
SPACING_SPREAD = 0.19
EXTENT_TOLERANCE = 0.05
DGD_LIMIT = 0.01


class StopRule:
    """Stops once the last WINDOW generations all show a settled front.

    Over the window, the spread of spacing (standard deviation over mean) must stay within
    SPACING_SPREAD, every extent ratio within EXTENT_TOLERANCE of 1, and every DGD below DGD_LIMIT.
    A generation whose front has fewer than two points breaks the window."""

    def __init__(self, window=WINDOW, spacing_spread=SPACING_SPREAD, extent_tolerance=EXTENT_TOLERANCE,
                 dgd_limit=DGD_LIMIT):
        self.window = window
        self.spacing_spread = spacing_spread
        self.extent_tolerance = extent_tolerance
        self.dgd_limit = dgd_limit
        self.previous = None
        self.history = []

    def update(self, front):
        front = np.asarray(front, dtype=float)
        record = {"points": len(front)}
        if len(front) >= 2:
            record["spacing"] = spacing(front)
            if self.previous is not None:
                try:
                    record["extent ratio"] = extent_ratio(front, self.previous)
                except ValueError:
                    record["extent ratio"] = float("inf")
                record["DGD"] = dominance_generational_distance(front, self.previous)
            self.previous = front
        else:
            self.previous = None
        self.history.append(record)
        return self.settled()

    def settled(self):
        recent = self.history[-self.window:]
        if len(recent) < self.window or any("DGD" not in record for record in recent):
            return False
        values = np.array([record["spacing"] for record in recent])
        # a perfectly even front has spacing zero up to rounding
        spread = values.std() / max(values.mean(), 1e-6)
        return (spread <= self.spacing_spread
                and all(abs(record["extent ratio"] - 1) <= self.extent_tolerance for record in recent)
                and all(record["DGD"] <= self.dgd_limit for record in recent))
