# ---------------------------------------------------------------------------
# tests/synthetic.py  ideal macro traces for the post-script tests
# ---------------------------------------------------------------------------
import numpy as np

from nerve_split import sequence

STEP = 0.05e-9


def grid(cycles):
    return np.arange(0, sequence.rising_edge(len(cycles)) + STEP, STEP)


def clock(time, vdd=1.2):
    phase = (time - sequence.FIRST_EDGE) % sequence.PERIOD
    return np.where((phase >= 0) & (phase < sequence.PERIOD / 2) & (time >= sequence.FIRST_EDGE), vdd, 0.0)


def outputs(time, cycles, memory, delay_rise=2e-9, delay_fall=2e-9, vdd=1.2):
    """Ideal Q traces: each read moves the outputs after its access time, as a 100 ps ramp."""
    traces = np.zeros((sequence.WIDTH, len(time)))
    memory, last = dict(memory or {}), 0
    for index, cycle in enumerate(cycles):
        if cycle.operation == "write":
            memory[cycle.address] = cycle.data
        if cycle.operation != "read":
            continue
        word, edge = memory[cycle.address], sequence.rising_edge(index)
        for bit in range(sequence.WIDTH):
            old, new = last >> bit & 1, word >> bit & 1
            start = edge + (delay_rise if new else delay_fall) - 50e-12
            ramp = np.clip((time - start) / 100e-12, 0, 1)
            after = old + (new - old) * ramp
            traces[bit] = np.where(time >= edge, after, traces[bit])
        last = word
    return traces * vdd


def write(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return path
