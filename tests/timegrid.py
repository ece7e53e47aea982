# ============================================================================
# timegrid.py  Synthetic time grids fine inside step windows
# ============================================================================

import math

import numpy as np

FINE = 0.8e-9      # s
COARSE = 20e-9     # s


def capped(stop, windows, fine=FINE, coarse=COARSE):
    # From 0 to stop, `fine` apart inside the (start, stop) windows and
    # `coarse` apart elsewhere, or a little closer where a run is not a whole
    # number of steps. The fine step stays under the 1 ns cap because times
    # printed to 7 digits below 1 ms move a step by up to 0.1 ns.
    edges, steps = [0.0], []
    for start, end in sorted(windows):
        if steps and steps[-1] == fine and start <= edges[-1]:
            edges[-1] = max(edges[-1], end)
            continue
        if start > edges[-1]:
            edges.append(start)
            steps.append(coarse)
        edges.append(end)
        steps.append(fine)
    if stop > edges[-1]:
        edges.append(stop)
        steps.append(coarse)

    # The margin keeps a run of a whole number of steps at exactly that
    # step, so that samples land on the stimulus' knots
    runs = [np.linspace(start, end,
                        math.ceil((end - start) / step * (1 - 1e-9)) + 1)
            for start, end, step in zip(edges, edges[1:], steps)]
    return np.concatenate([runs[0]] + [run[1:] for run in runs[1:]])


def thinned(time, window, count=4):
    # Drops `count` samples from the middle of the window, so one step
    # there is count + 1 times the grid's
    start, stop = window
    inside = np.flatnonzero((time > start) & (time < stop))
    middle = int(inside[inside.size // 2])
    return np.delete(time, np.arange(middle, middle + count))
