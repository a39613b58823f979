"""Voltage and timing budgets of one corner, allotments beside this slice's own figures."""

import sys

from . import ModelError
from .ber import TARGET, q_inverse
from .sampler import decision_view, levels
from .slice import load

# voltage, input-referred per side (mV)
OFFSET_MV = 10.0
LOADING_MV = 2.0
RESIDUE_MV = 6.0
NOISE_SIGMAS = 7.0
HYSTERESIS_MV = 3.0
TRAINING_CODES = 1
ROW_TRAINING_CODES = 2

# timing (ps)
LOOP_TARGET_PS = 520.0
LOOP_ROW_PS = 560.0
APERTURE_PS = 30.0
PHASE_HOP_PS = 22.5


def weight_step_mv(slice):
    """Mean step of the weight tables, or the ladder step if that is larger."""
    steps = [(table[-1] - table[0]) / (len(table) - 1) for table in (slice.w_pu_mv, slice.w_pd_mv)]
    return max(max(steps), slice.weight_step * 1e3)


def voltage(slice):
    """Voltage budget per side beside the worst DFE eye at the sampler, input-referred."""
    step = weight_step_mv(slice)
    terms = {
        "offset_mv": OFFSET_MV,
        "training_mv": TRAINING_CODES * step,
        "half_ladder_step_mv": 0.5 * slice.weight_step * 1e3,
        "loading_mv": LOADING_MV,
        "loop_residue_mv": RESIDUE_MV,
        "noise_mv": NOISE_SIGMAS * slice.noise * 1e3,
        "hysteresis_mv": HYSTERESIS_MV,
    }
    total = sum(terms.values())
    row_total = total + (ROW_TRAINING_CODES - TRAINING_CODES) * step
    edges, phase = decision_view(slice)
    worst = levels(edges, slice.ui, phase)
    eye = min(worst["l1"] - worst["h1"], worst["l0"] - worst["h0"]) * 1e3
    return dict(terms, total_mv=total, total_row_training_mv=row_total,
                sampler_worst_eye_mv=eye, eye_over_twice_total=eye / (2 * total),
                eye_over_twice_row_total=eye / (2 * row_total))


def timing(slice):
    ui = slice.ui * 1e12
    jitter = q_inverse(TARGET) * slice.jitter * 1e12
    total = LOOP_TARGET_PS + APERTURE_PS + PHASE_HOP_PS + jitter
    row_total = total - LOOP_TARGET_PS + LOOP_ROW_PS
    return {"ui_ps": ui, "loop_target_ps": LOOP_TARGET_PS, "aperture_ps": APERTURE_PS,
            "phase_hop_ps": PHASE_HOP_PS, "jitter_at_1e-12_ps": jitter,
            "total_ps": total, "slack_ps": ui - total,
            "total_at_loop_row_ps": row_total, "slack_at_loop_row_ps": ui - row_total}


def main(argv):
    if len(argv) != 1:
        raise ModelError("usage: python3 -m model.budget slice.json")
    slice = load(argv[0])
    print(f"# budgets at {slice.corner} ({slice.source}), model")
    for group, figures in (("voltage", voltage(slice)), ("timing", timing(slice))):
        for name, value in figures.items():
            print(f"{group}.{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"model.budget: {error}", file=sys.stderr)
        sys.exit(1)
