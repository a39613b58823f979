"""Worst levels where the sampler decides: behind the summer's pole, sampled tau later."""

from functools import lru_cache

import numpy as np

from .eye import summer_edges
from .pda import worst_eyes


@lru_cache(maxsize=16)
def decision_view(slice):
    """Edge responses and phase at the sampler's input."""
    return summer_edges(slice), slice.phase + slice.summer_tau


def levels(edges, ui, phase):
    """Worst levels (V): lowest 1 and highest 0 after a 1 and after a 0."""
    eyes = worst_eyes(edges, ui, phase)
    return {"l1": eyes["after1"]["low_one"], "h1": eyes["after1"]["high_zero"],
            "l0": eyes["after0"]["low_one"], "h0": eyes["after0"]["high_zero"]}


def distance(worst, after1, after0):
    """Smallest distance from the thresholds to the worst levels (negative when closed)."""
    return np.minimum.reduce([worst["l1"] - after1, after1 - worst["h1"],
                              worst["l0"] - after0, after0 - worst["h0"]])
