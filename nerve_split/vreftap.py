# ---------------------------------------------------------------------------
# nerve_split/vreftap.py  settled reference levels from operating points
# ---------------------------------------------------------------------------
"""Post script of the vreftap bench: ``python3 -m nerve_split.vreftap [FOLDER]``.

benches/vreftap.sp writes one row for each margin code: the MC1 and MC0
pins, VREF, the ladder's foot and VDD at the operating point. Each row's code
is read back from its pins, every code must appear once, and the figures
are those of nerve_split/vrefsettle.py on the same levels: order_step_mv,
the smallest rise in the order 10, 00, 01, 11, and tap_error_mv, the largest
distance from the tap that the ladder's ratio intends."""

import sys

from .vrefsettle import ORDER, order_step, tap_error
from .waveform import WaveformError, print_table_figures, read_table

TABLE   = "vreftap.txt"
COLUMNS = ("v(mc1)", "v(mc0)", "v(vref)", "v(xdut.foot)", "v(vdd)")

# A pin counts as high above 90 % and as low below 10 % of the supply; in
# between its code is unknown.
HIGH, LOW = 0.9, 0.1


def pin(level, supply, name, step):
    if level > HIGH * supply:
        return "1"
    if level < LOW * supply:
        return "0"
    raise WaveformError(f"row {step}: {name} sits at {level / supply:.2f} of the supply, neither low nor high")


def levels(table):
    """{code: [one sample of VREF, foot and VDD]}, each code once."""
    found = {}
    for index, step in enumerate(table["scale"]):
        supply = table["v(vdd)"][index]
        if not supply > 0:
            raise WaveformError(f"row {step:g}: VDD is {supply:g} V")
        code = pin(table["v(mc1)"][index], supply, "MC1", step) + pin(table["v(mc0)"][index], supply, "MC0", step)
        if code in found:
            raise WaveformError(f"row {step:g}: code {code} appears twice")
        found[code] = [{name: float(table[name][index]) for name in ("v(vref)", "v(xdut.foot)", "v(vdd)")}]
    missing = [code for code in ORDER if code not in found]
    if missing:
        raise WaveformError("the table has no row for code " + ", ".join(missing))
    return found


def figures(path):
    found = levels(read_table(path, COLUMNS))
    return {"order_step_mv": order_step(found) * 1e3, "tap_error_mv": tap_error(found) * 1e3}


def main(argv=None):
    return print_table_figures("vreftap", argv, TABLE, figures, "{:.3f}")


if __name__ == "__main__":
    sys.exit(main())
