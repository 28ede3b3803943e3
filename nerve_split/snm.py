# ---------------------------------------------------------------------------
# nerve_split/snm.py  largest squares in a butterfly plot
# ---------------------------------------------------------------------------
"""Static noise margin of a cell from the transfer curves of its two halves.

The plane has V(Q) across and V(QB) up. The right half gives QB as a function of Q,
the left half gives Q as a function of QB. A square that fits in a lobe has its
diagonal on a line of slope one, with one end on each curve, so the side of the
largest square is the widest gap in V(Q) between the curves along such a line
(the rotated-axes method of Seevinck, List and Lohstroh).
"""

import numpy as np

from nerve_split.waveform import WaveformError


def _curve(name, inputs, outputs):
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
        raise WaveformError(f"{name}: input and output must be one-dimensional, of equal length, at least three points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise WaveformError(f"{name}: a value is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise WaveformError(f"{name}: the input does not rise steadily")
    return inputs, outputs


def lobe_squares(q_sweep, qb_of_q, qb_sweep, q_of_qb):
    """Sides of the largest squares in the two lobes, as (Q-low lobe, Q-high lobe)."""
    q_in, qb_out = _curve("right half (QB against Q)", q_sweep, qb_of_q)
    qb_in, q_out = _curve("left half (Q against QB)", qb_sweep, q_of_qb)

    # Rotated axis
    # Along a line V(QB) = V(Q) + c, the offset c falls along the right
    # half's curve and rises along the left half's. A curve that bends back
    # is no inverter, and a tie would make the crossing ambiguous.
    offset_right = qb_out - q_in
    offset_left = qb_in - q_out
    if np.any(np.diff(offset_right) >= 0) or np.any(np.diff(offset_left) <= 0):
        raise WaveformError("a transfer curve rises with its input, so it is not an inverter's")
    low = max(offset_right.min(), offset_left.min())
    high = min(offset_right.max(), offset_left.max())
    if not low < high:
        raise WaveformError("the two transfer curves share no diagonal, so they form no butterfly")

    # Gap along each diagonal
    # Both curves are piecewise linear in c, so their difference peaks at a
    # sample of one or the other, and the union of samples finds it exactly.
    offsets = np.union1d(offset_right, offset_left)
    offsets = offsets[(offsets >= low) & (offsets <= high)]
    q_right = np.interp(offsets, offset_right[::-1], q_in[::-1])
    q_left = np.interp(offsets, offset_left, q_out)
    gap = q_left - q_right

    # Lobes
    # With c rising the gap runs, by sign, through a tail beyond the Q-high
    # state (-), the Q-high lobe (+), the Q-low lobe (-) and a tail beyond
    # the Q-low state (+). Tails can be empty, and a cell left with one
    # stable state shows one sign change at most and encloses no lobe.
    runs = _runs(gap)
    if len(runs) > 2 and runs[0][0] < 0:
        runs = runs[1:]
    if len(runs) > 2 and runs[-1][0] > 0:
        runs = runs[:-1]
    signs = [sign for sign, _ in runs]
    if signs == [1, -1]:
        return float(runs[1][1]), float(runs[0][1])
    if signs in ([-1, 1], [1], [-1]):
        return 0.0, 0.0
    raise WaveformError(f"the transfer curves cross {len(_runs(gap)) - 1} times, which no two-state cell does")


def _runs(gap, floor=1e-6):
    """Runs of one sign, as (sign, largest size); gaps below floor have no sign."""
    runs = []
    for value in gap[np.abs(gap) > floor]:
        sign = 1 if value > 0 else -1
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(value))
        else:
            runs.append([sign, abs(value)])
    if not runs:
        raise WaveformError("the two transfer curves lie on each other")
    return [tuple(run) for run in runs]


def read_snm(q_sweep, qb_of_q, qb_sweep, q_of_qb):
    """Side of the largest square in the smaller lobe."""
    return min(lobe_squares(q_sweep, qb_of_q, qb_sweep, q_of_qb))
