"""Draw the error model's INL and DNL over all codes (doc/model_slow_cold.png) from the model bench's draws.

    python3 tools/plot_model.py RUNS CORNER OUT.PNG
"""

import csv
import statistics
import sys
from pathlib import Path

CODES = 1024


class PlotError(Exception):
    pass


def read_transfer(path):
    """(INL list, DNL list) of one draw's transfer.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        inl = [float(row["inl_lsb"]) for row in rows]
        dnl = [float(row["dnl_lsb"]) for row in rows]
        codes = [int(row["code"]) for row in rows]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if codes != list(range(CODES)):
        raise PlotError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    return inl, dnl


def draws(runs, corner, read=read_transfer, name="transfer.csv"):
    """{sample number: read(CORNER_sample_N/name)} of every sample folder, in sample order."""
    found = {}
    for folder in Path(runs).glob(f"{corner}_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if number.isdigit():
            found[int(number)] = read(folder / name)
    if not found:
        raise PlotError(f"no {corner}_sample_N folders in {runs}")
    return dict(sorted(found.items()))


def median_curve(curves):
    return [statistics.median(values) for values in zip(*curves)]


def worst_draw(curves):
    """(key, curve) of the draw with the largest magnitude anywhere; the first such key on a tie."""
    if not curves:
        raise PlotError("no draws to take the worst of")
    key = max(curves, key=lambda k: max(abs(v) for v in curves[k]))
    return key, curves[key]


def main(runs, corner, png):
    found = draws(runs, corner)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for axis, index, name in ((axes[0], 0, "INL"), (axes[1], 1, "DNL")):
        curves = {sample: pair[index] for sample, pair in found.items()}
        sample, worst = worst_draw(curves)
        axis.plot(range(CODES), worst, lw=0.7, color="tab:red", label=f"worst draw (sample {sample})")
        axis.plot(range(CODES), median_curve(curves.values()), lw=0.9, color="tab:blue", label="median")
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[1].set_xlabel("code")
    axes[0].set_title(f"GEMSA error model at {corner}, {len(found)} mismatch draws (model bench, drawn blocks extracted)",
                      fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py RUNS CORNER OUT.PNG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except PlotError as error:
        sys.exit(f"Error: {error}")
