"""Short tests of the bench arithmetic in benches/dacmeas.py: known answers, both orders, bad input."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dacmeas  # noqa: E402

VREFL, VREFH = 0.10, 0.35
LSB = (VREFH - VREFL) / 1024


def ideal(code):
    return VREFL + code * LSB


def test_endpoint_fit_known_bump():
    codes = dacmeas.FUNCTION_CODES
    volts = [ideal(c) + (0.3 * LSB if c == 512 else 0) for c in codes]
    figures = dacmeas.function_figures(codes, volts, VREFL, VREFH)
    assert figures["inl_max_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["inl_worst_code"] == 512
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_endpoint_fit_negative_bump_and_gain():
    codes = dacmeas.FUNCTION_CODES
    # 1 % more gain and a -0.6 LSB dip at code 341; the fit takes the gain out.
    volts = [VREFL + 0.001 + c * LSB * 1.01 - (0.6 * LSB * 1.01 if c == 341 else 0) for c in codes]
    figures = dacmeas.function_figures(codes, volts, VREFL, VREFH)
    assert figures["inl_max_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert figures["inl_worst_code"] == 341
    assert figures["offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gain_err_pct"] == pytest.approx(1.0, abs=1e-6)


def test_endpoint_fit_needs_endpoints_and_a_rising_transfer():
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.endpoint_fit([1, 1023], [0.1, 0.35])
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.endpoint_fit([0, 1023], [0.35, 0.1])


@pytest.mark.parametrize("first, second", [(31, 16), (16, 31)])
def test_msb_worst_boundary_in_both_orders(first, second):
    codes = dacmeas.MSB_CODES
    # Boundary `first` steps 0.2 LSB (DNL -0.8), boundary `second` 1.6 LSB (DNL +0.6).
    shift = {}
    for code in codes:
        m = code // 32
        shift[code] = (-0.8 * LSB if m >= first and code >= 32 * first else 0) + (0.6 * LSB if m >= second and code >= 32 * second else 0)
    # Keep the end points ideal so that LSB' stays the ideal LSB: undo the shifts at 1023.
    volts = [ideal(c) + shift[c] - (shift[1023] if c == 1023 else 0) for c in codes]
    figures = dacmeas.msb_figures(codes, volts)
    assert figures["dnl_max_lsb"] == pytest.approx(0.8, abs=2e-3)
    assert figures["dnl_worst_boundary"] == 32 * first
    assert figures["step_min_lsb"] == pytest.approx(0.2, abs=2e-3)
    assert figures["step_min_boundary"] == 32 * first


def test_msb_non_monotonic_step_is_negative():
    codes = dacmeas.MSB_CODES
    volts = [ideal(c) - (1.5 * LSB if 512 <= c < 1023 else 0) for c in codes]
    figures = dacmeas.msb_figures(codes, volts)
    assert figures["step_min_lsb"] == pytest.approx(-0.5, abs=2e-3)
    assert figures["step_min_boundary"] == 512


def test_msb_missing_boundary_fails():
    codes = [c for c in dacmeas.MSB_CODES if c != 320]
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.msb_figures(codes, [ideal(c) for c in codes])


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_after_exponential(sign):
    tau, step, band = 100e-9, 0.25, LSB / 2
    times = [i * 1e-9 for i in range(3000)]
    values = [0.2 + sign * step * math.exp(-t / tau) for t in times]
    expected = tau * math.log(step / band)
    assert dacmeas.settled_after(times, values, 0.0, times[-1], 0.2, band) == pytest.approx(expected, rel=0.01)
    # A glitch late in the run counts: settling is for good.
    values[2500] += sign * LSB
    assert dacmeas.settled_after(times, values, 0.0, times[-1], 0.2, band) == pytest.approx(2501e-9, rel=1e-6)


def test_rising_edges_and_not_falling():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 0.0, 1.0]
    assert dacmeas.rising_edges(times, values, 0.25) == pytest.approx([0.25, 3.25])


def test_window_mean_and_window_outside_run():
    times = [i * 0.125 for i in range(9)]
    values = [2 * t for t in times]
    assert dacmeas.window_mean(times, values, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.window_mean(times, values, 2.0, 3.0)


def write_wave(path, rows, header="time v(out) v(ready)"):
    path.write_text(" " + header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_read_wave_rejects_bad_files(tmp_path):
    wave = tmp_path / "wave.dat"
    with pytest.raises(dacmeas.MeasureError, match="missing"):
        dacmeas.read_wave(wave, ["v(out)"])
    wave.write_text("")
    with pytest.raises(dacmeas.MeasureError, match="header"):
        dacmeas.read_wave(wave, ["v(out)"])
    write_wave(wave, [(0, 0.1, 1.2), (1e-9, 0.1, 1.2)])
    with pytest.raises(dacmeas.MeasureError, match="no column"):
        dacmeas.read_wave(wave, ["v(xdut.sot)"])
    wave.write_text(" time v(out) v(ready)\n 0 0.1 1.2\n 1e-9 0.1 garbage\n")
    with pytest.raises(dacmeas.MeasureError, match="not a row of numbers"):
        dacmeas.read_wave(wave, ["v(out)"])
    wave.write_text(" time v(out) v(ready)\n 0 0.1 1.2\n 1e-9 0.1\n")
    with pytest.raises(dacmeas.MeasureError, match="columns"):
        dacmeas.read_wave(wave, ["v(out)"])
    write_wave(wave, [(0, 0.1, 1.2), (0, 0.1, 1.2)])
    with pytest.raises(dacmeas.MeasureError, match="time does not rise"):
        dacmeas.read_wave(wave, ["v(out)"])


def synthetic_run(tmp_path, bench, volts_of, ready_low_at=None, step=20e-9):
    """A wave.dat in which the output sits at volts_of(code) over each slot of the bench's stimulus."""
    events, windows, stop = dacmeas.stimulus(bench)
    rows, t = [], 0.0
    changes = [(time, code) for time, _, _, code in events[1:]]
    while t <= stop:
        code = [c for time, c in changes if time <= t][-1] if t >= changes[0][0] else events[0][3]
        ready = 0.0 if ready_low_at and abs(t - ready_low_at) < 1e-7 else 1.2
        rows.append((t, volts_of(code), ready))
        t += step
    write_wave(tmp_path / "wave.dat", rows)


def run_post(tmp_path, bench, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREFL="0.1", SIGNOFF_VREFH="0.35", SIGNOFF_DVDD="1.2")
    environment.update(env or {})
    return subprocess.run([sys.executable, str(ROOT / "benches/dacmeas.py"), bench], env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.split("\n") if " = " in line}


def test_post_function_end_to_end(tmp_path):
    synthetic_run(tmp_path, "function", lambda code: ideal(code) + (0.4 * LSB if code == 682 else 0))
    done = run_post(tmp_path, "function")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["inl_max_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert found["inl_worst_code"] == 682


def test_post_fails_when_ready_is_low_in_a_window(tmp_path):
    _, windows, _ = dacmeas.stimulus("function")
    synthetic_run(tmp_path, "function", ideal, ready_low_at=(windows[5][0] + windows[5][1]) / 2)
    done = run_post(tmp_path, "function")
    assert done.returncode == 1
    assert "READY is low" in done.stderr
    assert "inl_max_lsb" not in done.stdout


@pytest.mark.parametrize("lead, passes", [(0.25e-6, True), (0.1e-6, False)])
def test_levels_need_ready_high_before_the_window(lead, passes):
    # READY rises `lead` before a 0.15 us window; the output sits at 0.2 V from then on.
    start, stop = 5e-6, 5.15e-6
    times = [i * 5e-9 for i in range(int(6e-6 / 5e-9))]
    table = {"time": times, "v(out)": [0.2] * len(times), "v(ready)": [1.2 if t >= start - lead else 0.0 for t in times]}
    if passes:
        assert dacmeas.levels(table, [(start, stop)], 1.2) == [pytest.approx(0.2)]
    else:
        with pytest.raises(dacmeas.MeasureError, match="READY is low"):
            dacmeas.levels(table, [(start, stop)], 1.2)


def test_msb_windows_open_after_ready_and_end_before_the_next_code():
    # READY rises 4.5 to 4.6 us after a code change; each window opens at least READY_LEAD later.
    events, windows, _ = dacmeas.stimulus("msb")
    changes = [time for time, _, _, _ in events[2:]]
    assert len(changes) == len(dacmeas.MSB_CODES) - 1
    for change, (start, stop) in zip(changes, windows[1:]):
        assert start - (change + 4.6e-6) >= dacmeas.READY_LEAD - 1e-12
        assert stop == pytest.approx(change + dacmeas.SLOT - dacmeas.GUARD)


def test_post_fails_without_wave_or_environment(tmp_path):
    done = run_post(tmp_path, "msb")
    assert done.returncode == 1 and "missing" in done.stderr
    synthetic_run(tmp_path, "msb", ideal)
    done = run_post(tmp_path, "msb", {"SIGNOFF_DVDD": ""})
    assert done.returncode == 1 and "SIGNOFF_DVDD" in done.stderr


SOLVED_LOG = """Warning: singular matrix:  check node n.xdut.xdac.xbuf.xrlu.nr1#i1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------
"""
FALLBACK_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

Initial Transient Solution
--------------------------
"""


def wake_run(tmp_path, first_off_lsb, log=SOLVED_LOG, tau=0.5e-6):
    """The first conversion settles from 4 us after release towards `first_off_lsb` off the warm value, which the
    conversion after REFRESH puts on OUT 2.6 us after it; READY is low from each sequence's start to 4.5 us later."""
    warm = ideal(1023)
    first = warm + first_off_lsb * LSB
    release, refresh = dacmeas.PD_RELEASE, dacmeas.WAKE_REFRESH
    _, _, stop = dacmeas.stimulus("wake")
    rows, t = [], 0.0
    while t <= stop:
        if t > refresh + 2.6e-6:
            out = warm
        elif t > release + 4e-6:
            out = first - 0.25 * math.exp(-(t - release - 4e-6) / tau)
        else:
            out = 0.0
        busy = release <= t < release + 5.5e-6 or refresh <= t < refresh + 4.5e-6
        rows.append((t, out, 0.0 if busy or t < release else 1.2))
        t += 10e-9
    write_wave(tmp_path / "wave.dat", rows)
    if log is not None:
        (tmp_path / "run.log").write_text(log)


@pytest.mark.parametrize("first_off_lsb", [0.08, -0.08])
def test_post_wake_settles_to_the_warm_conversion(tmp_path, first_off_lsb):
    # Settled once within 0.5 LSB of the warm value: the first conversion's own error shortens or lengthens it.
    tau = 0.5e-6
    wake_run(tmp_path, first_off_lsb, tau=tau)
    done = run_post(tmp_path, "wake")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = 4e-6 + tau * math.log(0.25 / (LSB / 2 + first_off_lsb * LSB))
    assert found["t_wake_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert found["first_error_lsb"] == pytest.approx(abs(first_off_lsb), abs=3e-3)
    assert found["first_error_signed_lsb"] == pytest.approx(first_off_lsb, abs=3e-3)
    assert found["final_mv"] == pytest.approx(ideal(1023) * 1e3, abs=1e-3)


@pytest.mark.parametrize("log, message", [(None, "can't read"), (FALLBACK_LOG, "fell back"),
                                          ("Note: Transient op started\n", "fell back"), ("tran done\n", "no operating")])
def test_post_wake_needs_a_solved_operating_point(tmp_path, log, message):
    # No log, a fall-back to a transient operating point, or no solution at all: no figure.
    wake_run(tmp_path, 0.0, log=log)
    done = run_post(tmp_path, "wake")
    assert done.returncode == 1
    assert message in done.stderr
    assert "t_wake_us" not in done.stdout


def test_warm_code_is_written_first_and_not_measured():
    events, windows, _ = dacmeas.stimulus("function")
    codes = [code for _, _, _, code in events[1:]]
    assert codes[0] == dacmeas.WARM_CODE and codes[1:] == dacmeas.FUNCTION_CODES
    assert len(windows) == len(dacmeas.FUNCTION_CODES)
    # The first measured window lies in the slot after the warm code's
    assert windows[0][0] > dacmeas.FIRST_END
    events, windows, _ = dacmeas.stimulus("offset")
    assert [code for _, _, _, code in events] == [dacmeas.WARM_CODE] * 2 + [dacmeas.MID_CODE]
    assert len(windows) == 1 and windows[0][0] > dacmeas.FIRST_END


@pytest.mark.parametrize("recover_tau, recover_volts", [(0.05e-6, 0.001), (0.5e-6, 0.02)])
def test_post_settle_measures_from_the_update_edge(tmp_path, recover_tau, recover_volts):
    # A full-scale rise from VCM (code 0 to 1023), then code 0 again: OUT is back at VCM after DIS, and the update
    # edge leaves it `recover_volts` off, decaying with `recover_tau`. The worse of the two is the row's figure,
    # the rise in the first case and the recovery in the second.
    events, windows, stop = dacmeas.stimulus("settle")
    changes = [time for time, _, _, _ in events[2:]]
    tau, rows, t = 0.2e-6, [], 0.0
    update = [c + 2.5e-6 for c in changes]
    while t <= stop:
        if update[0] <= t < changes[1]:
            out = ideal(1023) - 0.25 * math.exp(-(t - update[0]) / tau)
        elif t >= update[1]:
            out = ideal(0) + recover_volts * math.exp(-(t - update[1]) / recover_tau)
        else:
            out = ideal(0)
        woken = dacmeas.PD_RELEASE + 5.2e-6 <= t < changes[0]
        sot = 1.2 if woken or update[0] <= t < changes[1] or t >= update[1] else 0.0
        rows.append((t, out, 1.2, sot))
        t += 5e-9
    write_wave(tmp_path / "wave.dat", rows, header="time v(out) v(ready) v(xdut.sot)")
    done = run_post(tmp_path, "settle")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    rise = tau * math.log(0.25 / (LSB / 2)) * 1e6
    recovery = recover_tau * math.log(recover_volts / (LSB / 2)) * 1e6
    assert found["t_settle_up_us"] == pytest.approx(rise, rel=0.02)
    assert found["t_recover_us"] == pytest.approx(recovery, abs=0.01)
    assert found["t_settle_us"] == pytest.approx(max(rise, recovery), abs=0.01)


def test_vector_file_bits_and_bad_code():
    text = dacmeas.vector_file([(0.0, 1, 0, 0b1000000001)])
    assert text.split("\n")[1].split() == ["0.000000e+00", "1s", "1s", "0s", "1s"] + ["0s"] * 8 + ["1s"]
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.vector_file([(0.0, 0, 0, 1024)])


def test_hold_cycles_reads_the_rtl_once(tmp_path):
    assert dacmeas.hold_cycles() >= 1
    source = tmp_path / "seq.sv"
    source.write_text("module m #(parameter int HOLD_CYCLES = 100) ();\nendmodule\n")
    assert dacmeas.hold_cycles(source) == 100
    source.write_text("parameter int HOLD_CYCLES = 100\nparameter int HOLD_CYCLES = 200\n")
    with pytest.raises(dacmeas.MeasureError, match="declared 2 times"):
        dacmeas.hold_cycles(source)
    with pytest.raises(dacmeas.MeasureError):
        dacmeas.hold_cycles(tmp_path / "none.sv")


def timed_rows(bench, columns, step=10e-9):
    """Rows (time, *columns(t)) over a bench's whole stimulus."""
    _, _, stop = dacmeas.stimulus(bench)
    rows, t = [], 0.0
    while t <= stop:
        rows.append((t, *columns(t)))
        t += step
    return rows


def test_post_offset_known_difference(tmp_path):
    # OUT sits 0.3 mV above BUSB in hold; before the update edge it is elsewhere.
    write_wave(tmp_path / "wave.dat", timed_rows("offset", lambda t: (0.2253 if t > 7e-6 else 0.1, 1.2 if t > 7e-6 else 0.0, 0.225)),
               header="time v(out) v(ready) v(xdut.xdac.busb)")
    done = run_post(tmp_path, "offset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vos_mv"] == pytest.approx(0.3, abs=1e-6)


def supply_run(tmp_path, sleep_na, entered_na, log=SOLVED_LOG):
    """A supply bench's waveform: AVDD sources `sleep_na` at the power-down operating point, 30 uA in hold (READY
    high) and `entered_na` once power-down is entered again (ngspice's source current is negative when it supplies)."""
    def columns(t):
        if t < dacmeas.PD_RELEASE:
            return (0.0, 0.0, -sleep_na * 1e-9)
        if t < dacmeas.PD_ASSERT:
            return (0.2, 1.2 if t > 8e-6 else 0.0, -30e-6)
        return (0.0, 0.0, -entered_na * 1e-9)
    write_wave(tmp_path / "wave.dat", timed_rows("supply", columns), header="time v(out) v(ready) i(vavdd)")
    if log is not None:
        (tmp_path / "run.log").write_text(log)


@pytest.mark.parametrize("sleep_na, entered_na", [(40.0, 25.0), (25.0, 40.0)])
def test_post_supply_takes_hold_and_the_larger_power_down_current(tmp_path, sleep_na, entered_na):
    # The hold window reads 30 uA; the row's power-down figure is the larger of the two power-down windows, in
    # either order.
    supply_run(tmp_path, sleep_na, entered_na)
    done = run_post(tmp_path, "supply")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["iavdd_ua"] == pytest.approx(30.0, rel=1e-6)
    assert found["ipd_na"] == pytest.approx(40.0, rel=1e-6)
    assert found["ipd_sleep_na"] == pytest.approx(sleep_na, rel=1e-6)
    assert found["ipd_entered_na"] == pytest.approx(entered_na, rel=1e-6)


def test_supply_windows_sleep_hold_and_power_down_again():
    events, windows, stop = dacmeas.stimulus("supply")
    sleep, hold, entered = windows
    assert sleep[1] < dacmeas.PD_RELEASE < hold[0] and hold[1] < dacmeas.PD_ASSERT < entered[0] and entered[1] < stop
    assert [pd for _, pd, _, _ in events] == [1, 0, 1]


@pytest.mark.parametrize("log, message", [(None, "can't read"), (FALLBACK_LOG, "fell back")])
def test_post_supply_needs_a_solved_operating_point(tmp_path, log, message):
    # The first power-down figure is the operating point's: with none solved there is no figure.
    supply_run(tmp_path, 5.0, 5.0, log=log)
    done = run_post(tmp_path, "supply")
    assert done.returncode == 1
    assert message in done.stderr
    assert "ipd_na" not in done.stdout


def test_post_supply_needs_its_current(tmp_path):
    # A waveform without AVDD's current column fails.
    write_wave(tmp_path / "wave.dat", timed_rows("supply", lambda t: (0.2, 1.2)), header="time v(out) v(ready)")
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    done = run_post(tmp_path, "supply")
    assert done.returncode == 1
    assert "iavdd_ua" not in done.stdout


@pytest.mark.parametrize("slope, ctot_pf", [(+1.0, 7.2), (-1.0, 8.8)])
def test_post_droop_rate_sign_and_limit(tmp_path, slope, ctot_pf):
    # 0.25 LSB/ms in either direction: I_TOP = -Ctot dOUT/dt, with the Ctot that the deck reports.
    rate = slope * 0.25 * LSB / 1e-3
    write_wave(tmp_path / "wave.dat", timed_rows("droop", lambda t: (0.225 + rate * t, 1.2, ctot_pf), step=50e-9),
               header="time v(out) v(ready) v(ctot_pf)")
    done = run_post(tmp_path, "droop")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["droop_lsb_per_ms"] == pytest.approx(0.25, rel=1e-4)
    assert found["i_top_pa"] == pytest.approx(-ctot_pf * 1e-12 * rate * 1e12, rel=1e-4)
    assert found["ctot_pf"] == pytest.approx(ctot_pf, rel=1e-6)
    assert math.copysign(1, found["i_top_pa"]) == -slope
    limit_ms = dacmeas.hold_cycles() * dacmeas.CLK_PERIOD * 1e3
    assert found["droop_at_limit_lsb"] == pytest.approx(0.25 * limit_ms, rel=1e-4)


@pytest.mark.parametrize("ctot_pf, header", [(None, "time v(out) v(ready)"), (0.0, "time v(out) v(ready) v(ctot_pf)"),
                                             (8e-12, "time v(out) v(ready) v(ctot_pf)")])
def test_post_droop_needs_the_corner_ctot(tmp_path, ctot_pf, header):
    # No Ctot column, a zero, or one written in farads rather than pF: no figure.
    columns = (lambda t: (0.225, 1.2)) if ctot_pf is None else (lambda t: (0.225, 1.2, ctot_pf))
    write_wave(tmp_path / "wave.dat", timed_rows("droop", columns, step=50e-9), header=header)
    done = run_post(tmp_path, "droop")
    assert done.returncode == 1
    assert "i_top_pa" not in done.stdout


@pytest.mark.parametrize("bench", dacmeas.BENCHES)
def test_each_deck_runs_to_the_end_of_its_stimulus(bench):
    # The deck's transient must cover the windows that dacmeas.py measures, and not run far past them.
    import re
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    stops = re.findall(r"(?m)^tran\s+\S+\s+([\d.]+)u\b", deck)
    assert len(stops) == 1, f"{bench}.sp has {len(stops)} tran lines"
    assert f'$ROOT/build/stim/{bench}.vec' in deck
    _, _, stop = dacmeas.stimulus(bench)
    assert stop <= float(stops[0]) * 1e-6 <= stop + 0.2e-6


def pdpulse_rows(after_lsb, ready_back):
    """OUT at code 682, pulled to VCM by the pulse until the update edge 5 us after it, then back with a 0.2 us
    time constant to `after_lsb` off its first level; READY low from the pulse until 7 us after it, or for good."""
    release = dacmeas.PULSE_START + dacmeas.PULSE_LENGTH
    update = release + 5.0e-6

    def columns(t):
        if dacmeas.PD_RELEASE + 2e-6 <= t < dacmeas.PULSE_START:
            out = ideal(682)
        elif t >= update:
            out = ideal(682) + after_lsb * LSB - (ideal(682) - VREFL) * math.exp(-(t - update) / 0.2e-6)
        else:
            out = VREFL
        ready = 1.2 if 8.0e-6 <= t < dacmeas.PULSE_START or (ready_back and t >= release + 7.0e-6) else 0.0
        return out, ready

    return timed_rows("pdpulse", columns, step=5e-9)


@pytest.mark.parametrize("after_lsb", [0.3, -0.3])
def test_post_pdpulse_levels_and_return(tmp_path, after_lsb):
    write_wave(tmp_path / "wave.dat", pdpulse_rows(after_lsb, True))
    done = run_post(tmp_path, "pdpulse")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["out_before_mv"] == pytest.approx(ideal(682) * 1e3, abs=1e-3)
    assert found["out_after_mv"] == pytest.approx((ideal(682) + after_lsb * LSB) * 1e3, abs=1e-3)
    assert found["change_lsb"] == pytest.approx(after_lsb, abs=5e-3)
    # 5 us to the update edge, then the 0.25 V step decays to within 0.5 LSB.
    back = 5.0 + 0.2 * math.log((ideal(682) - VREFL) / (LSB / 2))
    assert found["t_back_us"] == pytest.approx(back, abs=0.02)


def test_post_pdpulse_fails_without_the_reconversion(tmp_path):
    # READY never rises again: the sequencer did not convert after the pulse, so there is no level after it.
    write_wave(tmp_path / "wave.dat", pdpulse_rows(0.0, False))
    done = run_post(tmp_path, "pdpulse")
    assert done.returncode == 1 and "READY is low" in done.stderr


def even_taps(vrefl=VREFL, vrefh=VREFH):
    return [vrefl + k * (vrefh - vrefl) / 32 for k in range(33)]


@pytest.mark.parametrize("first, second", [(0.3, -0.05), (-0.05, 0.3), (0.05, -0.3)])
def test_taps_worst_in_both_orders_and_signs(first, second):
    volts = even_taps()
    volts[5] += first * LSB
    volts[27] += second * LSB
    found = dacmeas.tap_figures(volts)
    worst_tap, worst = (5, first) if abs(first) > abs(second) else (27, second)
    assert found["err_max_lsb"] == pytest.approx(abs(worst), abs=1e-9)
    assert found["err_signed_lsb"] == pytest.approx(worst, abs=1e-9)
    assert found["err_tap"] == worst_tap


def test_taps_against_the_pins_not_the_nominal_references():
    # The pins sit 1 mV inside the nominal references; an even division of the pins has no error.
    assert dacmeas.tap_figures(even_taps(0.101, 0.349))["err_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    # A strap drop of 0.5 LSB between the VREFL pin and the string moves every tap up, least at the top.
    volts = [v + (0.5 * LSB * (32 - k) / 32 if 0 < k < 32 else 0) for k, v in enumerate(even_taps())]
    found = dacmeas.tap_figures(volts)
    assert found["err_max_lsb"] == pytest.approx(0.5 * 31 / 32, abs=1e-9) and found["err_tap"] == 1


def test_taps_bad_input_fails():
    with pytest.raises(dacmeas.MeasureError, match="33"):
        dacmeas.tap_figures(even_taps()[:-1])
    with pytest.raises(dacmeas.MeasureError, match="above VREFL"):
        dacmeas.tap_figures(even_taps(VREFH, VREFL))


def test_post_taps_end_to_end_and_missing_column(tmp_path):
    volts = even_taps()
    volts[16] -= 0.25 * LSB
    header = ["time"] + dacmeas.TAP_COLUMNS
    write_wave(tmp_path / "wave.dat", [[t] + volts for t in (0.0, 1e-6)], " ".join(header))
    done = run_post(tmp_path, "taps")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["err_max_lsb"] == pytest.approx(0.25, abs=1e-6) and found["err_tap"] == 16
    write_wave(tmp_path / "wave.dat", [[t] + volts[:-1] for t in (0.0, 1e-6)], " ".join(h for h in header if h != "v(t9)"))
    done = run_post(tmp_path, "taps")
    assert done.returncode == 1 and "v(t9)" in done.stderr


def frozen_lines():
    """The noise bench's own lines that turn the AZ switch's current noise into the frozen charge's voltage."""
    deck = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    start = deck.index("setplot noise1")
    stop = deck.index("print vn_frozen_m0_uv")
    return deck[start + 1:stop + 1]


@pytest.mark.parametrize("ohms", [1e3, 1e5])
def test_noise_bench_frozen_charge_is_kt_over_c(tmp_path, ohms):
    # A resistor charging 8 pF through the bench's current meter freezes kT/C whatever its value: 24.86 uV at 85 C.
    deck = "\n".join(["frozen charge of an RC", ".temp 85", "V1 in 0 dc 0 ac 1", f"R1 in topsw {ohms:g}",
                      "RMTOP topsw top 1 noisy=0", "C1 top 0 8p", "VCTOT ctot_pf 0 8", ".control", "op",
                      "let ctot = v(ctot_pf) * 1e-12", 'set ctot = "$&ctot"', "noise v(topsw, top) V1 dec 20 1 100g",
                      "setplot noise1", *frozen_lines(), ".endc", ".end", ""])
    (tmp_path / "frozen.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "frozen.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("vn_frozen_m0_uv =")]
    assert len(values) == 1, run.stdout + run.stderr
    ktc = math.sqrt(1.380649e-23 * 358.15 / 8e-12) * 1e6
    assert float(values[0]) == pytest.approx(ktc, rel=0.01)
