"""What sets the stretch row: the pulses' asymmetry against one ladder step, the gain at the
trained anchor, at the exact anchor and with VREF free, and the gain against a post-cursor
asymmetry added to one edge."""

import argparse
import copy
import sys

from . import ModelError
from .margin import asym_margin_gain_pct, free_timing_margins, gain_pct, timing_margins
from .pda import best_phase, single_pole
from .slice import Slice, load
from .train_target import anchor, optimum, v_mid_exact

VREF_SPAN = 3
SLOWER_PS = (-200, -150, -100, -50, 0, 50, 100, 150, 200)


def cursor_asymmetry(slice):
    """p_PU[1] - p_PD[1] at the slice's phase, in mV and in ladder steps."""
    p_pu = slice.edges.pulse("up", slice.ui, slice.phase, 2)
    p_pd = slice.edges.pulse("down", slice.ui, slice.phase, 2)
    difference = p_pu[1] - p_pd[1]
    return {"p_pu1_mv": p_pu[1] * 1e3, "p_pd1_mv": p_pd[1] * 1e3,
            "difference_mv": difference * 1e3, "ladder_step_mv": slice.weight_step * 1e3,
            "difference_steps": difference / slice.weight_step}


def exact_anchor(slice):
    """VREF code of step 3 with both long-run levels taken over every bit stream."""
    _, low, high = v_mid_exact(slice.edges, slice.ui, slice.phase)
    return anchor(slice, low, high)["code"]


def vref_sweep(slice, span=VREF_SPAN):
    """Gain at each VREF code within span of the trained anchor: {offset: gain}."""
    centre = optimum(slice)["vref"]
    return {offset: asym_margin_gain_pct(slice, vref=centre + offset)
            for offset in range(-span, span + 1) if 0 <= centre + offset <= 63}


def slowed(slice, tau_ps):
    """The slice with its rising edge (tau > 0) or falling edge (tau < 0) behind one more pole
    of |tau|, and its phase searched again as the blocks bench searches it.

    The pull-down pulse ends on a rising edge, so a slower rise lengthens p_PD and a slower
    fall lengthens p_PU.
    """
    data = copy.deepcopy(slice.data)
    edges = single_pole(slice.edges, abs(tau_ps) * 1e-12)
    key = "rise" if tau_ps > 0 else "fall"
    data["edges"][key] = getattr(edges, key).tolist()
    moved = Slice(data)
    phase, worst, _ = best_phase(moved.edges, moved.ui, max(slice.phase - slice.ui / 2, 0.0),
                                 slice.phase + slice.ui / 2, moved.edges.step)
    if worst <= 0:
        raise ModelError(f"no open DFE eye with a pole of {tau_ps} ps")
    data["phase"] = phase
    return Slice(data)


def asymmetry_sweep(slice, taus_ps=SLOWER_PS):
    """Gain at the trained anchor against the post-cursor asymmetry, one row per pole."""
    for tau in taus_ps:
        moved = slowed(slice, tau) if tau else slice
        figures = timing_margins(moved)
        yield {"tau_ps": tau, **cursor_asymmetry(moved), "vref": figures["vref"],
               "gain_pct": gain_pct(figures)}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.stretch")
    parser.add_argument("slice", help="slice.json of one corner")
    parser.add_argument("--sweep", action="store_true",
                        help="also add post-cursor asymmetry to one edge (slow)")
    args = parser.parse_args(argv)
    slice = load(args.slice)
    print(f"# stretch row analysis at {slice.corner} ({slice.source}), model, timing margins "
          f"at 1e-12 at the sampler")
    for name, value in cursor_asymmetry(slice).items():
        print(f"{name} = {value:.4g}")
    trained = optimum(slice)["vref"]
    exact = exact_anchor(slice)
    free = free_timing_margins(slice)
    print(f"anchor_vref = {trained}")
    print(f"gain_at_anchor_pct = {asym_margin_gain_pct(slice):.4g}")
    print(f"exact_anchor_vref = {exact}")
    print(f"gain_at_exact_anchor_pct = {asym_margin_gain_pct(slice, vref=exact):.4g}")
    print(f"gain_free_pct = {gain_pct(free):.4g}")
    print("free_pair_codes = {} {} {}".format(*free["asymmetric_codes"]))
    print("free_single_codes = {} {} {}".format(*free["single_codes"]))
    for offset, gain in vref_sweep(slice).items():
        print(f"gain_at_anchor_{offset:+d}_pct = {gain:.4g}")
    if args.sweep:
        for row in asymmetry_sweep(slice):
            print(f"slower_{row['tau_ps']:+d}ps: difference_mv = {row['difference_mv']:.4g}, "
                  f"difference_steps = {row['difference_steps']:.3g}, vref = {row['vref']}, "
                  f"gain_pct = {row['gain_pct']:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"model.stretch: {error}", file=sys.stderr)
        sys.exit(1)
