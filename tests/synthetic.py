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


# ---------------------------------------------------------------- model block runs

def alpha_power(wordline, k, vt, alpha):
    return k * np.clip(wordline - vt, 0.0, None) ** alpha


def currents_tables(folder, cell, reference, slopes, leak, foot, vref, vdd=1.2, drop=0.3):
    """currents_high.txt and currents_low.txt of the currents deck for known laws (k, vt, alpha).

    The top half leaks the data cell's leak more than the bottom half, and
    each current falls by its slope times the drop at the lower bitline."""
    wordline = np.round(np.arange(0.0, vdd + 1e-9, 0.01), 6)
    top = alpha_power(wordline, *cell) + leak + 5e-12
    bottom = alpha_power(wordline, *reference) + 5e-12
    flat = np.ones_like(wordline)
    write(folder / "currents_high.txt", {"v-sweep": wordline, "i(vblt)": -top, "i(vblb)": -bottom,
                                         "v(xvref.foot)": foot * flat, "v(vref)": vref * flat})
    write(folder / "currents_low.txt", {"v-sweep": wordline, "i(vblt)": -top * (1 - slopes[0] * drop),
                                        "i(vblb)": -bottom * (1 - slopes[1] * drop)})


def capacitance_table(folder, top, bottom):
    write(folder / "capacitance.txt", {"frequency": np.array([1e6, 5.5e6, 1e7]),
                                       "real(ctop)": np.full(3, top), "real(cbottom)": np.full(3, bottom)})


def ramp(time, start, level, rise=10e-12):
    return level * np.clip((time - start) / rise, 0.0, 1.0)


def strobe_table(folder, copies, levels, vdd=1.2, codes=None, rise=10e-12):
    """strobe.txt of the strobe deck.

    copies is [(word line start, reference line start, SAE edge)], each a
    ramp of rise seconds to VDD, the reference level and VDD; codes is
    {code: (start, level)} for the per-code reference lines."""
    time = np.arange(0.0, 10e-9 + STEP / 50, STEP / 50)
    columns = {"time": time}
    for copy, (word, reference, strobe) in enumerate(copies):
        columns[f"v(xs{copy}.wl3)"] = ramp(time, word, vdd, rise)
        columns[f"v(xs{copy}.rwlb)"] = ramp(time, reference, levels, rise)
        columns[f"v(xs{copy}.sae)"] = ramp(time, strobe, vdd, rise)
        columns[f"v(xs{copy}.vref)"] = np.full_like(time, levels)
    for code, (start, level) in (codes or {}).items():
        columns[f"v(rwl{code})"] = ramp(time, start, level, rise)
    write(folder / "strobe.txt", columns)


def mismatch_table(folder, cells, references):
    columns = {"time": np.array([0.0, 1e-10, 2e-10])}
    for copy, (cell, reference) in enumerate(zip(cells, references, strict=True)):
        columns[f"i(vc{copy})"] = np.full(3, -cell)
        columns[f"i(vr{copy})"] = np.full(3, -reference)
    write(folder / "mismatch.txt", columns)
