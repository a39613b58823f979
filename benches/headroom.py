"""Summer headroom at the long-run high level with the trim at its ends."""

from setup import BenchError


def headroom_figures(setup, high_level_v, trim):
    """Summer gain and trim step at the long-run high level with the trim codes that reach
    +-40 mV; trim is what trim.trim_figures returns at this corner."""
    raise BenchError("the summer's headroom is not measured yet")
