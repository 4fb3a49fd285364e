"""Reference-to-DCO phase, counts and correction of a closed-loop run."""
import numpy as np

from trisco.waves import crossings

RATIO = 32


class LockError(ValueError):
    pass


def cycle_table(time, tank, ref_clk, early, vdd, settle_s=1e-9):
    """One row a reference cycle: edge time, phase, DCO count, decision.

    phase is the reference edge minus the nearest rising zero crossing of the tank,
    so a positive phase means the DCO crossed first (DCO early).
    """
    ref_edges = crossings(time, ref_clk, vdd / 2, rising=True)
    dco_edges = crossings(time, tank, 0.0, rising=True)
    return edge_table(ref_edges, dco_edges, time, early, vdd, settle_s)


def edge_phases(ref_edges, dco_edges):
    """Edge times and phases at the reference edges that have DCO edges on both sides.

    The phase is the reference edge minus the nearest DCO edge, as in cycle_table,
    and needs no following reference edge, so the run can end just after the last.
    """
    if len(dco_edges) < 2:
        raise LockError(f"only {len(dco_edges)} DCO edges")
    inside = ref_edges[(ref_edges > dco_edges[0]) & (ref_edges < dco_edges[-1])]
    if inside.size == 0:
        raise LockError("no reference edge falls inside the DCO's run")
    nearest = dco_edges[np.argmin(np.abs(dco_edges[None, :] - inside[:, None]), axis=1)]
    return inside, inside - nearest


def count_edges(time, count):
    """DCO rising edges of a behavioural oscillator: where its cycle count passes a whole number."""
    if len(time) < 2 or len(count) != len(time):
        raise LockError("no cycle count to read")
    if np.any(np.diff(count) < 0):
        raise LockError("the cycle count runs backwards")
    whole = np.arange(np.ceil(count[0]), np.floor(count[-1]) + 1)
    return np.interp(whole, count, time)


def edge_table(ref_edges, dco_edges, time, early, vdd, settle_s=1e-9):
    """Cycle table from reference and DCO edge times; see cycle_table."""
    if len(ref_edges) < 3:
        raise LockError(f"only {len(ref_edges)} reference edges")
    if len(dco_edges) < 2 * RATIO:
        raise LockError(f"only {len(dco_edges)} DCO edges")
    # Count in windows half a DCO period away from the usual crossing, so a crossing
    # that dithers about the reference edge is not counted twice
    inside = (ref_edges > dco_edges[0]) & (ref_edges < dco_edges[-1])
    if not inside.any():
        raise LockError("no reference cycle overlaps the DCO's run")
    period = np.median(np.diff(dco_edges))
    offsets = [dco_edges[np.argmin(np.abs(dco_edges - e))] - e for e in ref_edges[inside]]
    shift = np.median(offsets) + period / 2
    rows = []
    for k, edge in enumerate(ref_edges[:-1]):
        if edge + shift < dco_edges[0] or ref_edges[k + 1] + shift > dco_edges[-1]:
            continue
        nearest = dco_edges[np.argmin(np.abs(dco_edges - edge))]
        window = (dco_edges >= edge + shift) & (dco_edges < ref_edges[k + 1] + shift)
        count = int(np.count_nonzero(window))
        sample = np.interp(edge + settle_s, time, early)
        rows.append((edge, edge - nearest, count, sample > vdd / 2))
    if not rows:
        raise LockError("no reference cycle overlaps the DCO's run")
    edges, phase, count, decision = (np.array(c) for c in zip(*rows))
    return edges, phase, count, decision


def decision_point(phase, decision):
    """Phase at which the sampler's decision flips, from the run's own decisions."""
    early = phase[decision]
    late = phase[~decision]
    if early.size == 0 or late.size == 0:
        raise LockError("the decisions never changed, so the decision point is unknown")
    if early.min() > late.max():
        return 0.5 * (early.min() + late.max())
    # Overlap: threshold with fewest misplaced decisions
    candidates = np.sort(phase)
    errors = [np.count_nonzero(early < c) + np.count_nonzero(late >= c) for c in candidates]
    return float(candidates[int(np.argmin(errors))])


def lock_figures(phase, count, decision, last=16, start_min_s=20e-12, settle_max_s=5e-12):
    """Figures of a settling run: phase peak-to-peak and count error over the last cycles.

    The run counts only if it began at least start_min_s from the decision point and
    the mean phase of the last cycles ended within settle_max_s of it.
    """
    if len(phase) < last + 2:
        raise LockError(f"{len(phase)} reference cycles, fewer than {last + 2}")
    point = decision_point(phase, decision)
    start = phase[0] - point
    tail = phase[-last:]
    mean = tail.mean() - point
    figures = {
        "decision_point_ps": point * 1e12,
        "start_error_ps": start * 1e12,
        "mean_error_ps": mean * 1e12,
        "count_error": int(np.max(np.abs(count[-last:] - RATIO))),
    }
    if abs(start) < start_min_s:
        raise LockError(f"the run began {start * 1e12:.1f} ps from the decision point, "
                        f"less than {start_min_s * 1e12:.0f} ps")
    if abs(mean) > settle_max_s:
        raise LockError(f"the last {last} cycles sit {mean * 1e12:.1f} ps from the decision "
                        f"point, more than {settle_max_s * 1e12:.0f} ps: not settled")
    figures["phase_pp_ps"] = (tail.max() - tail.min()) * 1e12
    return figures


def correction_figures(phase_plus, phase_minus, count_plus, count_minus, floor=0.1):
    """Differential correction of two runs started with opposite phase errors.

    d is the phase difference of the two runs; every cycle must move d towards zero
    until it falls below floor times its start.
    """
    n = min(len(phase_plus), len(phase_minus))
    if n < 3:
        raise LockError(f"only {n} cycles in the shorter run")
    difference = phase_plus[:n] - phase_minus[:n]
    if difference[0] == 0:
        raise LockError("the two runs start with the same phase")
    steps = np.diff(difference)
    active = np.abs(difference[:-1]) > floor * abs(difference[0])
    opposed = np.sign(steps[active]) == -np.sign(difference[:-1][active])
    counts = np.concatenate([count_plus[:n], count_minus[:n]])
    return {
        "correction_ok": int(bool(active.any()) and bool(opposed.all())),
        "start_difference_ps": difference[0] * 1e12,
        "end_difference_ps": difference[-1] * 1e12,
        "count_error": int(np.max(np.abs(counts - RATIO))),
    }
