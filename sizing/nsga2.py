"""NSGA-II with constraint-dominance"""

import numpy as np


def dominates(a, b):
    """Pareto dominance of objective vectors, all minimised."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    return bool(np.all(a <= b) and np.any(a < b))


def constrained_dominates(a, violation_a, b, violation_b):
    """Deb's rule: feasible beats infeasible, the smaller violation wins among infeasible ones."""
    if violation_a <= 0 and violation_b <= 0:
        return dominates(a, b)
    if violation_a <= 0:
        return True
    if violation_b <= 0:
        return False
    return violation_a < violation_b


def nondominated_sort(objectives, violations=None):
    """Fronts as lists of indices, best first."""
    objectives = np.asarray(objectives, dtype=float)
    count = len(objectives)
    if violations is None:
        violations = np.zeros(count)
    beaten_by = [[] for _ in range(count)]
    beaten = np.zeros(count, dtype=int)
    for i in range(count):
        for j in range(i + 1, count):
            if constrained_dominates(objectives[i], violations[i], objectives[j], violations[j]):
                beaten_by[i].append(j)
                beaten[j] += 1
            elif constrained_dominates(objectives[j], violations[j], objectives[i], violations[i]):
                beaten_by[j].append(i)
                beaten[i] += 1
    fronts = []
    current = [i for i in range(count) if beaten[i] == 0]
    while current:
        fronts.append(current)
        following = []
        for i in current:
            for j in beaten_by[i]:
                beaten[j] -= 1
                if beaten[j] == 0:
                    following.append(j)
        current = sorted(following)
    return fronts


def crowding_distance(objectives):
    """Crowding distance within one front; boundary points get infinity."""
    objectives = np.asarray(objectives, dtype=float)
    count, dimensions = objectives.shape
    distance = np.zeros(count)
    if count <= 2:
        distance[:] = np.inf
        return distance
    for m in range(dimensions):
        order = np.argsort(objectives[:, m], kind="stable")
        values = objectives[order, m]
        distance[order[0]] = distance[order[-1]] = np.inf
        span = values[-1] - values[0]
        if span <= 0:
            continue
        distance[order[1:-1]] += (values[2:] - values[:-2]) / span
    return distance


def rank_and_crowd(objectives, violations):
    count = len(objectives)
    rank = np.zeros(count, dtype=int)
    crowd = np.zeros(count)
    for level, front in enumerate(nondominated_sort(objectives, violations)):
        rank[front] = level
        crowd[front] = crowding_distance(np.asarray(objectives)[front])
    return rank, crowd


def select_survivors(objectives, violations, size):
    """Environmental selection of NSGA-II: whole fronts, then the least crowded of the last."""
    objectives = np.asarray(objectives, dtype=float)
    chosen = []
    for front in nondominated_sort(objectives, violations):
        if len(chosen) + len(front) <= size:
            chosen += front
            continue
        crowd = crowding_distance(objectives[front])
        order = np.argsort(-crowd, kind="stable")
        chosen += [front[k] for k in order[: size - len(chosen)]]
        break
    return chosen


def tournament(rng, rank, crowd, count):
    """Binary tournaments on rank, then crowding distance."""
    winners = []
    size = len(rank)
    for _ in range(count):
        i, j = rng.integers(0, size, 2)
        if rank[i] != rank[j]:
            winners.append(i if rank[i] < rank[j] else j)
        elif crowd[i] != crowd[j]:
            winners.append(i if crowd[i] > crowd[j] else j)
        else:
            winners.append(i if rng.random() < 0.5 else j)
    return winners


def sbx(rng, parent_a, parent_b, low, high, eta=15.0, probability=0.9):
    """Simulated binary crossover on real-coded variables within bounds."""
    child_a = parent_a.astype(float).copy()
    child_b = parent_b.astype(float).copy()
    if rng.random() > probability:
        return child_a, child_b
    for k in range(len(child_a)):
        if rng.random() > 0.5 or abs(parent_a[k] - parent_b[k]) < 1e-12:
            continue
        u = rng.random()
        beta = (2 * u) ** (1 / (eta + 1)) if u <= 0.5 else (1 / (2 * (1 - u))) ** (1 / (eta + 1))
        mean = 0.5 * (parent_a[k] + parent_b[k])
        half = 0.5 * abs(parent_a[k] - parent_b[k])
        child_a[k] = mean - beta * half
        child_b[k] = mean + beta * half
    return np.clip(child_a, low, high), np.clip(child_b, low, high)


def polynomial_mutation(rng, child, low, high, eta=20.0, probability=None):
    child = child.astype(float).copy()
    probability = 1.0 / len(child) if probability is None else probability
    for k in range(len(child)):
        if rng.random() >= probability:
            continue
        u = rng.random()
        delta = (2 * u) ** (1 / (eta + 1)) - 1 if u < 0.5 else 1 - (2 * (1 - u)) ** (1 / (eta + 1))
        child[k] += delta * (high[k] - low[k])
    return np.clip(child, low, high)


def offspring(rng, population, rank, crowd, low, high):
    """Children of one generation on the integer grid of the variables."""
    size = len(population)
    parents = tournament(rng, rank, crowd, size)
    children = []
    for k in range(0, size, 2):
        a = population[parents[k]]
        b = population[parents[(k + 1) % size]]
        child_a, child_b = sbx(rng, a, b, low, high)
        children.append(polynomial_mutation(rng, child_a, low, high))
        children.append(polynomial_mutation(rng, child_b, low, high))
    return np.rint(np.array(children[:size])).astype(int)
