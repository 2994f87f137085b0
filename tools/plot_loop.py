"""Draw the buffer's loop gain and phase (doc/loop_slow_cold.png) from the loop bench's loop.dat.

    python3 tools/plot_loop.py LOOP.DAT OUT.PNG
"""

import math
import sys
from pathlib import Path

COLUMNS = ["frequency", "az_m0_db", "az_m0_deg", "hold_db", "hold_deg"]


class PlotError(Exception):
    pass


def read_loop(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise PlotError(f"{path} has not the columns {' '.join(COLUMNS)}")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if len(rows) < 20 or any(len(row) != len(COLUMNS) for row in rows):
        raise PlotError(f"{path}: too few or short rows")
    return {name: [row[k] for row in rows] for k, name in enumerate(COLUMNS)}


def crossing(frequency, gain_db, phase_deg):
    """(f, phase margin) where the gain first falls through 0 dB, interpolated in log f."""
    for k in range(len(gain_db) - 1):
        if gain_db[k] >= 0 > gain_db[k + 1]:
            a = gain_db[k] / (gain_db[k] - gain_db[k + 1])
            f = math.exp(math.log(frequency[k]) + a * (math.log(frequency[k + 1]) - math.log(frequency[k])))
            return f, 180 + phase_deg[k] + a * (phase_deg[k + 1] - phase_deg[k])
    raise PlotError("the loop gain does not fall through 0 dB")


def main(dat, png):
    loop = read_loop(dat)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (gain, phase) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for key, name, colour in (("az_m0", "auto-zero, M = 0", "tab:blue"), ("hold", "hold, OUT = 0.10 V", "tab:green")):
        f, margin = crossing(loop["frequency"], loop[f"{key}_db"], loop[f"{key}_deg"])
        label = f"{name}: {f / 1e6:.2f} MHz, PM {margin:.1f} deg"
        gain.semilogx(loop["frequency"], loop[f"{key}_db"], color=colour, label=label)
        phase.semilogx(loop["frequency"], loop[f"{key}_deg"], color=colour)
        gain.axvline(f, color=colour, lw=0.5, ls="--")
    gain.axhline(0, color="black", lw=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8)
    gain.grid(alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    gain.set_title("GEMSA buffer loops at slow_cold (loop bench, drawn blocks extracted)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py LOOP.DAT OUT.PNG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except PlotError as error:
        sys.exit(f"Error: {error}")
