"""Draw the 31 MSB-boundary DNLs of the whole circuit against the error model's (doc/boundaries_slow_cold.png).

    python3 tools/plot_boundaries.py RUNS CORNER OUT.PNG
"""

import csv
import sys

from plot_model import PlotError, draws

BOUNDARIES = [32 * m for m in range(1, 32)]


def read_boundaries(path):
    """(transistor DNL list, model DNL list) of one draw, boundary 32 first."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        codes = [int(row["boundary"]) for row in rows]
        transistors = [float(row["dnl_transistors_lsb"]) for row in rows]
        model = [float(row["dnl_model_lsb"]) for row in rows]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if codes != BOUNDARIES:
        raise PlotError(f"{path} does not hold the boundaries 32 to 992 in order")
    return transistors, model


def main(runs, corner, png):
    found = draws(runs, corner, read_boundaries, "boundaries.csv")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(7, 3.2))
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown"]
    for (sample, (transistors, model)), colour in zip(found.items(), colours * 10):
        axis.plot(BOUNDARIES, transistors, "o", ms=3.5, color=colour, label=f"transistors, sample {sample}")
        axis.plot(BOUNDARIES, model, "-", lw=0.9, color=colour, label=f"model, sample {sample}")
    axis.set_xlabel("boundary code (32 M)")
    axis.set_ylabel("DNL (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"MSB-boundary DNL at {corner}, circuit against model (agree bench, drawn blocks extracted)",
                   fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_boundaries.py RUNS CORNER OUT.PNG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except PlotError as error:
        sys.exit(f"Error: {error}")
