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


def settling_wave(stop_ns, final_hz, excess=0.06, tau=15e-9, step=20e-12):
    """A rail-to-rail clock whose frequency starts high by excess and decays onto final_hz."""
    time = np.arange(0.0, stop_ns * 1e-9, step)
    cycles = final_hz * (time + excess * tau * (1 - np.exp(-time / tau)))
    clock = 0.6 + 0.6 * np.clip(1.5 * np.sin(2 * np.pi * cycles + 0.3), -1, 1)
    return {"time": time, "v(clk)": clock}
