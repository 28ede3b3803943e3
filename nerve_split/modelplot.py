# ---------------------------------------------------------------------------
# nerve_split/modelplot.py  read failure against supply and margin code
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import model

FLOOR = 1e-30
STYLE = {"10": "tab:blue", "00": "tab:green", "01": "tab:orange", "11": "tab:red"}


def curves(points, count=60):
    """{code: (supplies, p_read0, p_read1)} over the parameters' supply range."""
    supplies = np.linspace(points[0].vdd, points[-1].vdd, count)
    found = {}
    for code in model.CODES:
        pairs = np.array([model.read_failure(vdd, code, points) for vdd in supplies])
        found[code] = (supplies, np.maximum(pairs[:, 0], FLOOR), np.maximum(pairs[:, 1], FLOOR))
    return found


def plot(path, points=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    points = points or model.load_parameters()
    figure, axes = pyplot.subplots(1, 2, figsize=(7.0, 3.0), sharey=True, dpi=100)
    for code, (supplies, read0, read1) in curves(points).items():
        axes[0].semilogy(supplies, read0, color=STYLE[code], label=f"code {code}")
        axes[1].semilogy(supplies, read1, color=STYLE[code], label=f"code {code}")
    for axis, title in zip(axes, ("read '0'", "read '1'")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("VDD (V)", fontsize=8)
        axis.set_ylim(FLOOR, 1.0)
        axis.grid(True, which="major", linewidth=0.4)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("failure probability per bit", fontsize=8)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle("Read failure, model at typical (nerve_split/model_typ.toml)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "doc/model_failure.png")
    try:
        plot(path)
    except model.ModelError as error:
        print(f"modelplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
