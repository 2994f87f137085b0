"""Draw one update at tt (doc/update_tt.png) from the update bench's waveform.

    python3 tools/plot_update.py WAVE.DAT OUT.PNG
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dacmeas  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["v(out)", "v(xdut.xdac.top)", "v(xdut.az)", "v(xdut.sot)", "v(xdut.sbt)", "v(xdut.sa4)"]
START, STOP = 8.9e-6, 13.2e-6   # around the settle stimulus's code change at 9.037 us


def main(wave, png):
    table = dacmeas.read_wave(wave, COLUMNS)
    keep = [i for i, t in enumerate(table["time"]) if START <= t <= STOP]
    if len(keep) < 100:
        raise dacmeas.MeasureError(f"{wave} does not cover {START * 1e6} to {STOP * 1e6} us")
    t = [table["time"][i] * 1e6 for i in keep]
    col = {name: [table[name][i] for i in keep] for name in COLUMNS}
    high = max(col["v(xdut.az)"])
    sot_up = dacmeas.rising_edges(t, col["v(xdut.sot)"], high / 2)
    sot_down = dacmeas.rising_edges(t, [-v for v in col["v(xdut.sot)"]], -high / 2)
    az_down = dacmeas.rising_edges(t, [-v for v in col["v(xdut.az)"]], -high / 2)
    az_up = dacmeas.rising_edges(t, col["v(xdut.az)"], high / 2)
    sb_up = dacmeas.rising_edges(t, col["v(xdut.sbt)"], high / 2)
    if not (sot_up and sot_down and az_up and az_down and sb_up):
        raise dacmeas.MeasureError("the waveform lacks a phase edge (SOT, AZ or SBT)")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, height_ratios=[3, 2])
    top.plot(t, [v * 1e3 for v in col["v(out)"]], label="OUT")
    top.plot(t, [v * 1e3 for v in col["v(xdut.xdac.top)"]], label="TOP")
    top.set_ylabel("mV")
    top.legend(loc="center left")
    top.set_title("GEMSA, one update 0 -> 1023 at tt (update bench, drawn blocks extracted)", fontsize=10)
    for offset, name in enumerate(["v(xdut.az)", "v(xdut.sbt)", "v(xdut.sa4)", "v(xdut.sot)"]):
        bottom.plot(t, [offset * 1.5 + v / high for v in col[name]], label=name[7:-1].upper())
    bottom.set_yticks([0.5 + 1.5 * k for k in range(4)], ["AZ", "SBT", "SA4", "SOT"])
    bottom.set_xlabel("time (us)")
    # Phases from the controls' own edges
    phases = [(az_up[0], sot_down[0], "DIS"), (sb_up[0], az_down[0], "AZ"), (sot_up[-1], t[-1], "UPD")]
    for axis in (top, bottom):
        for start, stop, name in phases:
            axis.axvspan(start, stop, alpha=0.08, color={"DIS": "red", "AZ": "blue", "UPD": "green"}[name])
    for start, stop, name in phases:
        top.text((start + stop) / 2, top.get_ylim()[1] * 0.92, name, ha="center", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_update.py WAVE.DAT OUT.PNG")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except dacmeas.MeasureError as error:
        sys.exit(f"Error: {error}")
