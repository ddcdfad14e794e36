"""Synthetic test signals"""

import numpy as np


def uneven_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def phase(time, edges):
    # extend the first and last periods beyond the given edges
    edges = np.asarray(edges)
    cycles = np.interp(time, edges, np.arange(edges.size, dtype=float))
    early = time < edges[0]
    late = time > edges[-1]
    cycles[early] = (time[early] - edges[0]) / (edges[1] - edges[0])
    cycles[late] = edges.size - 1 + (time[late] - edges[-1]) / (edges[-1] - edges[-2])
    return cycles
