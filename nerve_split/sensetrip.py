# ---------------------------------------------------------------------------
# nerve_split/sensetrip.py  sense amplifier trip point from a staircase
# ---------------------------------------------------------------------------
"""Post script of the sense trip bench: ``python3 -m nerve_split.sensetrip``.

The differential climbs in fine steps and then falls back over the same
steps, one decision a step. A decision is '1' when OUTT has fallen below
OUTB, that is when BLT was judged the higher input. The trip point of each
sweep lies halfway between the two differentials around its only flip."""

import sys

import numpy as np

from .waveform import WaveformError, crossings, print_table_figures, read_table, value_at

SETTLED = 1.4e-9    # s after SAE rises, where a decision is read


def decisions(table):
    """(differential V at SAE, decision) for every SAE pulse."""
    time, supply = table["scale"], float(np.median(table["v(vdd)"]))
    rises = crossings(time, table["v(sae)"], supply / 2, "rise")
    if len(rises) < 4:
        raise WaveformError("SAE pulses fewer than four times")
    found = []
    for moment in rises:
        outt, outb = (value_at(time, table[name], moment + SETTLED) for name in ("v(outt)", "v(outb)"))
        resolved = abs(outt - outb) >= supply / 2
        found.append((value_at(time, table["v(diff)"], moment), outt < outb if resolved else None))
    return found


def trip(sweep, rising):
    """Trip point of one sweep; it must start on the far side and flip exactly once."""
    levels = [level for level, _ in sweep]
    steps = np.diff(levels)
    if not (np.all(steps > 0) if rising else np.all(steps < 0)):
        raise WaveformError(f"the {'rising' if rising else 'falling'} sweep does not move one way")
    known = [(level, decision) for level, decision in sweep if decision is not None]
    if len(sweep) - len(known) > 2:
        raise WaveformError("more than two decisions left unresolved")
    start = not rising
    if not known or known[0][1] != start or known[-1][1] == start:
        raise WaveformError("the trip point lies outside the sweep")
    flips = [index for index in range(1, len(known)) if known[index][1] != known[index - 1][1]]
    if len(flips) != 1:
        raise WaveformError(f"the decision flips {len(flips)} times in one sweep")
    index = flips[0]
    return (known[index - 1][0] + known[index][0]) / 2


def figures(table):
    found = decisions(table)
    levels = [level for level, _ in found]
    turn = int(np.argmax(levels))
    if turn == 0 or turn == len(found) - 1:
        raise WaveformError("the staircase does not rise and then fall")
    up = trip(found[:turn + 1], rising=True)
    down = trip(found[turn + 1:], rising=False)
    return {"trip_up_mv": up * 1e3, "trip_down_mv": down * 1e3}


def main(argv=None):
    return print_table_figures("sensetrip", argv, "sensetrip.txt", lambda path: figures(
        read_table(path, ["v(vdd)", "v(sae)", "v(outt)", "v(outb)", "v(diff)"])))


if __name__ == "__main__":
    sys.exit(main())
