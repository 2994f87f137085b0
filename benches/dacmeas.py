"""GEMSA bench arithmetic: the whole-circuit benches' stimulus, and the figures that .meas can't give."""

import math
import os
import re
import sys
from pathlib import Path

CLK_PERIOD = 100e-9       # the bench clock, 10 MHz
PD_RELEASE = 1.037e-6     # off the clock's edges
FIRST_END = 9.037e-6      # end of the first slot, after wake-up and settling
SLOT = 5.0e-6             # update edge by 2.6 us, READY 2 us later, then the window
WINDOW = 0.15e-6          # output averaged over the end of a slot
GUARD = 0.05e-6           # window end before the next change
READY_LEAD = 0.2e-6       # READY high before a window opens

FUNCTION_CODES = [0, 1, 31, 32, 33, 341, 511, 512, 682, 992, 1022, 1023]
MSB_CODES = [0, 1023] + [code for m in range(1, 32) for code in (32 * m - 1, 32 * m)]
SETTLE_CODES = [0, 1023, 0]
SETTLE_SLOT = 8.0e-6
WAKE_CODE = 1023
WAKE_REFRESH = 12.037e-6  # wake: REFRESH converts the same code again, warm
WARM_CODE = 1023          # function and offset: converted first, so that no measured code is the first after wake
MID_CODE = 512            # L = 0, the output is Bus B
HOLD_START = 10e-6        # supply, 10 us of hold
PD_ASSERT = 20.037e-6     # supply, then power-down
PD_SETTLE = 5e-6          # supply, power-down current again, 5 us after power-down is entered from hold
DROOP_FIRST = 20e-6       # droop, two 1 us means
DROOP_SPAN = 200e-6
PULSE_CODE = 682          # pdpulse, alternating bits
PULSE_START = 10.06e-6    # between two rising clock edges
PULSE_LENGTH = 20e-9
PULSE_AFTER = 7.7e-6      # wake-up, READY, then the window
CTOT_RANGE = (6e-12, 10e-12)  # 8 pF, 0.9x to 1.1x, with margin
RTL = Path(__file__).resolve().parents[1] / "rtl" / "gemsa_seq.sv"
BENCHES = ("function", "msb", "settle", "wake", "offset", "supply", "droop", "pdpulse")
STRING_UNITS = 32
TAP_COLUMNS = ["v(vrefl)"] + [f"v(t{k})" for k in range(1, STRING_UNITS)] + ["v(vrefh)"]


# What ngspice writes when every operating-point method has failed and it falls back to a transient one, and once
# an operating point is solved. A singular first iteration that gmin or source stepping then solves is a solution.
OP_FALLBACK = "transient op"
OP_SOLVED = "Initial Transient Solution"


class MeasureError(Exception):
    """The waveform can't give the figure: the bench failed, or its output is not what was asked for."""


# Stimulus, events of (time, PD, REFRESH, code) with RST_N high

def slots(codes, first_end=FIRST_END, slot=SLOT, warm=False):
    """Events and measurement windows for codes written one after another, the first during power-down. With warm,
    WARM_CODE is written first and not measured."""
    written = [WARM_CODE] + codes if warm else codes
    events = [(0.0, 1, 0, written[0]), (PD_RELEASE, 0, 0, written[0])]
    windows, end = [], first_end
    for index, code in enumerate(written):
        if index:
            events.append((end, 0, 0, code))
            end += slot
        windows.append((end - GUARD - WINDOW, end - GUARD))
    return events, windows[1:] if warm else windows, end


def stimulus(bench):
    """(events, windows, stop time) of a bench."""
    if bench == "function":
        return slots(FUNCTION_CODES, warm=True)
    if bench == "msb":
        return slots(MSB_CODES)
    if bench == "settle":
        return slots(SETTLE_CODES, first_end=FIRST_END, slot=SETTLE_SLOT)
    if bench == "wake":
        # The first conversion after wake, held until REFRESH, then the same code converted again
        end = WAKE_REFRESH + SLOT - GUARD
        events = [(0.0, 1, 0, WAKE_CODE), (PD_RELEASE, 0, 0, WAKE_CODE), (WAKE_REFRESH, 0, 1, WAKE_CODE),
                  (WAKE_REFRESH + 1e-6, 0, 0, WAKE_CODE)]
        return events, [(WAKE_REFRESH - GUARD - WINDOW, WAKE_REFRESH - GUARD), (end - WINDOW, end)], end + GUARD
    if bench == "offset":
        return slots([MID_CODE], warm=True)
    if bench == "supply":
        # Power-down current at the power-down operating point (a long sleep) before the release, AVDD current in
        # hold, and the power-down current again after power-down is entered from hold
        events = [(0.0, 1, 0, MID_CODE), (PD_RELEASE, 0, 0, MID_CODE), (PD_ASSERT, 1, 0, MID_CODE)]
        end = PD_ASSERT + PD_SETTLE
        sleep = (PD_RELEASE - GUARD - 0.5e-6, PD_RELEASE - GUARD)
        return events, [sleep, (HOLD_START, HOLD_START + 10e-6), (end - 0.5e-6, end)], end + GUARD
    if bench == "droop":
        events = [(0.0, 1, 0, MID_CODE), (PD_RELEASE, 0, 0, MID_CODE)]
        first = (DROOP_FIRST, DROOP_FIRST + 1e-6)
        return events, [first, (first[0] + DROOP_SPAN, first[1] + DROOP_SPAN)], first[1] + DROOP_SPAN + GUARD
    if bench == "pdpulse":
        end = PULSE_START + PULSE_LENGTH + PULSE_AFTER
        events = [(0.0, 1, 0, PULSE_CODE), (PD_RELEASE, 0, 0, PULSE_CODE), (PULSE_START, 1, 0, PULSE_CODE),
                  (PULSE_START + PULSE_LENGTH, 0, 0, PULSE_CODE)]
        return events, [(FIRST_END - GUARD - WINDOW, FIRST_END - GUARD), (end - GUARD - WINDOW, end - GUARD)], end
    raise MeasureError(f"no stimulus for bench {bench!r}")


def hold_cycles(path=RTL):
    """The sequencer's hold limit, HOLD_CYCLES, as its source declares it."""
    try:
        found = re.findall(r"parameter\s+int\s+HOLD_CYCLES\s*=\s*(\d+)", path.read_text())
    except OSError as error:
        raise MeasureError(f"can't read the sequencer's source: {error}") from None
    if len(set(found)) != 1:
        raise MeasureError(f"{path}: HOLD_CYCLES is declared {len(found)} times, not once with one value")
    return int(found[0])


def vector_file(events):
    """A d_source file: time, then RST_N PD REFRESH CODE0 .. CODE9 as strong logic levels."""
    lines = ["* time RST_N PD REFRESH CODE0..CODE9 (written by benches/dacmeas.py stim; do not edit)"]
    for time, pd, refresh, code in events:
        if not 0 <= code <= 1023:
            raise MeasureError(f"code {code} is not a 10-bit code")
        bits = [1, pd, refresh] + [(code >> bit) & 1 for bit in range(10)]
        lines.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


# Reading a run

def read_wave(path, columns):
    """{column: list} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no waveform")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: {len(values)} numbers or a non-finite one, for {len(header)} columns")
        for name, value in zip(header, values):
            table[name].append(value)
    times = table["time"]
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: too few rows, or time does not rise")
    return table


def window_mean(times, values, start, stop):
    """Mean of values over [start, stop], trapezoidal on the samples inside."""
    inside = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 2 or inside[-1][0] - inside[0][0] < 0.5 * (stop - start):
        raise MeasureError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us is not in the run")
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def levels(table, windows, high):
    """The output's mean in each window, after checking that READY is high throughout it and READY_LEAD before it."""
    times, out, ready = table["time"], table["v(out)"], table["v(ready)"]
    found = []
    for start, stop in windows:
        low = [t for t, r in zip(times, ready) if start - READY_LEAD <= t <= stop and r < high / 2]
        if low:
            raise MeasureError(f"READY is low at {low[0] * 1e6:.3f} us, in or just before a measurement window: "
                               "the code was not converted, or the output had no time to settle")
        found.append(window_mean(times, out, start, stop))
    return found


def settled_after(times, values, start, stop, final, band):
    """Time from start after which values stay within band of final, up to stop."""
    last = None
    for t, v in zip(times, values):
        if start <= t <= stop and abs(v - final) > band:
            last = t
    if last is None:
        return 0.0
    later = [t for t in times if t > last]
    return (later[0] if later else last) - start


def rising_edges(times, values, threshold):
    """Times where values cross threshold upward, by linear interpolation."""
    edges = []
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v1 < threshold <= v2:
            edges.append(t1 + (threshold - v1) * (t2 - t1) / (v2 - v1))
    return edges


def operating_point(log):
    """Fails unless the ngspice log shows the transient's starting operating point solved."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"can't read the simulator's log: {error}") from None
    if OP_FALLBACK in text.lower():
        raise MeasureError(f"{log}: the power-down operating point did not converge, and ngspice fell back to a "
                           "transient one")
    if OP_SOLVED not in text:
        raise MeasureError(f"{log}: no {OP_SOLVED!r} line, so no operating point was solved")


# Figures

def endpoint_fit(codes, volts):
    """LSB' and {code: INL} through codes 0 and 1023."""
    value = dict(zip(codes, volts))
    if 0 not in value or 1023 not in value:
        raise MeasureError("the end-point fit needs codes 0 and 1023")
    lsb = (value[1023] - value[0]) / 1023
    if lsb <= 0:
        raise MeasureError(f"V(1023) - V(0) = {(value[1023] - value[0]) * 1e3:.4g} mV: the transfer is not rising")
    return lsb, {code: (volts_k - value[0]) / lsb - code for code, volts_k in value.items()}


def function_figures(codes, volts, vrefl, vrefh):
    lsb, inl = endpoint_fit(codes, volts)
    worst = max(inl, key=lambda code: abs(inl[code]))
    ideal = (vrefh - vrefl) / 1024
    return {
        "inl_max_lsb": abs(inl[worst]),
        "inl_worst_code": worst,
        "offset_mv": (volts[codes.index(0)] - vrefl) * 1e3,
        "gain_err_pct": (lsb / ideal - 1) * 100,
    }


def msb_figures(codes, volts):
    lsb, _ = endpoint_fit(codes, volts)
    value = dict(zip(codes, volts))
    missing = [m for m in range(1, 32) if 32 * m - 1 not in value or 32 * m not in value]
    if missing:
        raise MeasureError(f"MSB boundaries {missing[:4]} lack a code")
    steps = {m: (value[32 * m] - value[32 * m - 1]) / lsb for m in range(1, 32)}
    worst = max(steps, key=lambda m: abs(steps[m] - 1))
    lowest = min(steps, key=steps.get)
    return {
        "dnl_max_lsb": abs(steps[worst] - 1),
        "dnl_worst_boundary": 32 * worst,
        "step_min_lsb": steps[lowest],
        "step_min_boundary": 32 * lowest,
    }


def tap_figures(volts):
    """The tap furthest from an even division of the reference pins, in LSB of their span.

    e(k) = (V(Tk) - V(VREFL) - k (V(VREFH) - V(VREFL)) / 32) / LSB, LSB = (V(VREFH) - V(VREFL)) / 1024,
    with volts = [V(VREFL), V(T1), .., V(T31), V(VREFH)] at the pins.
    """
    if len(volts) != STRING_UNITS + 1:
        raise MeasureError(f"{len(volts)} tap voltages, for the {STRING_UNITS + 1} of a {STRING_UNITS}-unit string")
    span = volts[-1] - volts[0]
    if span <= 0:
        raise MeasureError(f"VREFH sits {span * 1e3:.4g} mV above VREFL")
    lsb = span / 1024
    errors = [(volt - volts[0] - k * span / STRING_UNITS) / lsb for k, volt in enumerate(volts)]
    worst = max(range(1, STRING_UNITS), key=lambda k: abs(errors[k]))
    return {"err_max_lsb": abs(errors[worst]), "err_signed_lsb": errors[worst], "err_tap": worst}


def settle_figures(table, windows, slot_starts, lsb, high):
    """Settling from each update edge (the first SOT closing after each slot's start) to the slot's end."""
    times, out = table["time"], table["v(out)"]
    found = []
    for (start, stop), slot_start in zip(windows, slot_starts):
        final = window_mean(times, out, start, stop)
        edges = [t for t in rising_edges(times, table["v(xdut.sot)"], high / 2) if slot_start <= t < start]
        if not edges:
            raise MeasureError(f"no update edge between {slot_start * 1e6:.3f} and {start * 1e6:.3f} us")
        found.append(settled_after(times, out, edges[0], stop, final, lsb / 2))
    return found


def main(argv):
    if len(argv) == 3 and argv[1] == "stim":
        folder = Path(argv[2])
        folder.mkdir(parents=True, exist_ok=True)
        for bench in BENCHES:
            (folder / f"{bench}.vec").write_text(vector_file(stimulus(bench)[0]))
        return 0
    if len(argv) != 2 or argv[1] not in BENCHES + ("taps",):
        raise MeasureError(f"usage: dacmeas.py stim DIR | dacmeas.py {'|'.join(BENCHES)}|taps")
    bench = argv[1]
    if bench == "taps":
        if "SIGNOFF_DIR" not in os.environ:
            raise MeasureError("the post needs SIGNOFF_DIR")
        table = read_wave(Path(os.environ["SIGNOFF_DIR"]) / "wave.dat", TAP_COLUMNS)
        return report(tap_figures([table[name][-1] for name in TAP_COLUMNS]))
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vrefl, vrefh, dvdd = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VREFL", "VREFH", "DVDD"))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the post needs SIGNOFF_DIR, SIGNOFF_VREFL, SIGNOFF_VREFH and SIGNOFF_DVDD: {error}") from None
    events, windows, _ = stimulus(bench)
    extra = {"settle": ["v(xdut.sot)"], "offset": ["v(xdut.xdac.busb)"], "supply": ["i(vavdd)"],
             "droop": ["v(ctot_pf)"]}.get(bench, [])
    table = read_wave(folder / "wave.dat", ["v(out)", "v(ready)"] + extra)
    times, out = table["time"], table["v(out)"]
    lsb = (vrefh - vrefl) / 1024
    if bench in ("function", "msb"):
        codes = [code for _, _, _, code in events[1:]][-len(windows):]
        volts = levels(table, windows, dvdd)
        figures = function_figures(codes, volts, vrefl, vrefh) if bench == "function" else msb_figures(codes, volts)
    elif bench == "settle":
        levels(table, windows, dvdd)
        starts = [PD_RELEASE] + [time for time, _, _, _ in events[2:]]
        ups_downs = settle_figures(table, windows, starts, lsb, dvdd)
        # DIS leaves OUT at VCM, code 0's level, before every update. The rise to code 1023 is the full-scale
        # step, and the return to code 0 only the recovery from the update's switching.
        figures = {"t_settle_us": max(ups_downs[1:]) * 1e6, "t_settle_up_us": ups_downs[1] * 1e6,
                   "t_recover_us": ups_downs[2] * 1e6}
    elif bench == "wake":
        operating_point(folder / "run.log")
        first, warm = levels(table, windows, dvdd)
        figures = {"t_wake_us": settled_after(times, out, PD_RELEASE, windows[0][1], warm, lsb / 2) * 1e6,
                   "first_error_lsb": abs(first - warm) / lsb, "first_error_signed_lsb": (first - warm) / lsb,
                   "final_mv": warm * 1e3}
    elif bench == "offset":
        (start, stop), = windows
        vout = levels(table, windows, dvdd)[0]
        figures = {"vos_mv": (vout - window_mean(times, table["v(xdut.xdac.busb)"], start, stop)) * 1e3, "out_mv": vout * 1e3}
    elif bench == "supply":
        operating_point(folder / "run.log")
        levels(table, windows[1:2], dvdd)
        sleep, hold, entered = (-window_mean(times, table["i(vavdd)"], start, stop) for start, stop in windows)
        # The row takes the larger power-down current: the long sleep's, or the one 5 us after leaving hold
        figures = {"iavdd_ua": hold * 1e6, "ipd_na": max(sleep, entered) * 1e9, "ipd_sleep_na": sleep * 1e9,
                   "ipd_entered_na": entered * 1e9}
    elif bench == "pdpulse":
        before, after = levels(table, windows, dvdd)
        release = PULSE_START + PULSE_LENGTH
        figures = {"out_before_mv": before * 1e3, "out_after_mv": after * 1e3, "change_lsb": (after - before) / lsb,
                   "t_back_us": settled_after(times, out, release, windows[1][1], after, lsb / 2) * 1e6}
    else:
        first, last = levels(table, windows, dvdd)
        rate = (last - first) / DROOP_SPAN
        per_ms = abs(rate) * 1e-3 / lsb
        ctot = window_mean(times, table["v(ctot_pf)"], *windows[0]) * 1e-12
        if not CTOT_RANGE[0] <= ctot <= CTOT_RANGE[1]:
            raise MeasureError(f"the deck's Ctot is {ctot * 1e12:.3g} pF, outside {CTOT_RANGE[0] * 1e12:g} to {CTOT_RANGE[1] * 1e12:g} pF")
        figures = {"droop_lsb_per_ms": per_ms, "i_top_pa": -ctot * rate * 1e12, "ctot_pf": ctot * 1e12,
                   "droop_at_limit_lsb": per_ms * hold_cycles() * CLK_PERIOD * 1e3}
    return report(figures)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
