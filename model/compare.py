"""Model against transistors on the phase step"""

import math

import numpy as np


class CompareError(ValueError):
    pass


def _trajectory(name, cycles, errors, step_cycle):
    cycles = np.asarray(cycles, dtype=int)
    errors = np.asarray(errors, dtype=float)
    if cycles.ndim != 1 or cycles.shape != errors.shape or cycles.size == 0:
        raise CompareError(f"{name}: cycles and phase errors must be equal-length lists")
    if not np.all(np.isfinite(errors)):
        raise CompareError(f"{name}: a phase error is missing")
    before = errors[cycles < step_cycle]
    if before.size == 0:
        raise CompareError(f"{name}: no cycle before the step")
    # measure every trajectory from its own mean before the step
    return {int(c): float(e) for c, e in zip(cycles, errors - before.mean())}


def step_error_pct(model, transistor, step_ps, step_cycle, after=13):
    """Largest per-cycle gap between the two phase-error trajectories after the step, in % of the step.

    model and transistor are (cycles, errors_ps); cycles count reference edges,
    and the step lands on step_cycle in both.
    """
    if not step_ps or not math.isfinite(step_ps):
        raise CompareError("the step must be a nonzero number of picoseconds")
    ours = _trajectory("model", *model, step_cycle)
    theirs = _trajectory("transistors", *transistor, step_cycle)
    shared = [c for c in range(step_cycle, step_cycle + after) if c in ours and c in theirs]
    if len(shared) < after:
        raise CompareError(f"only {len(shared)} of {after} cycles after the step are in both trajectories")
    gaps = [abs(ours[c] - theirs[c]) for c in shared]
    worst = int(np.argmax(gaps))
    return 100 * gaps[worst] / abs(step_ps), shared[worst]


def dac_movement(cycles, codes, step_cycle):
    """DAC code minus its value in the cycle before the step, for each cycle from the step on."""
    cycles = np.asarray(cycles, dtype=int)
    codes = np.asarray(codes, dtype=float)
    if cycles.shape != codes.shape or not np.any(cycles == step_cycle - 1):
        raise CompareError("the DAC codes need the cycle before the step")
    base = codes[cycles == step_cycle - 1][0]
    keep = cycles >= step_cycle
    return cycles[keep], codes[keep] - base
