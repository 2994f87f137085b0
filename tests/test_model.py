"""Short tests of the error model (model/gemsa_model.py) and its bench's parsing (model/bench.py)."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import gemsa_model as model  # noqa: E402
import bench  # noqa: E402


def with_unit_high(p, unit, fraction):
    """P with string unit UNIT (between taps UNIT and UNIT + 1) FRACTION high; the ends stay on the references."""
    units = [1.0 + (fraction if k == unit else 0.0) for k in range(model.SEGMENTS)]
    span = p.taps[-1] - p.taps[0]
    taps, below = [p.taps[0]], 0.0
    for r in units:
        below += r
        taps.append(p.taps[0] + span * below / sum(units))
    p.taps = taps
    return p


def test_ideal_converter_has_no_error():
    _, inl, dnl = model.linearity(model.transfer(model.ideal()))
    assert max(map(abs, inl)) < 1e-9
    assert max(map(abs, dnl)) < 1e-9


def test_ideal_levels_and_bus_order():
    p = model.ideal()
    lsb = 0.25 / 1024
    assert model.output(p, 0) == pytest.approx(0.10)
    assert model.output(p, 1) == pytest.approx(0.10 + lsb)
    assert model.output(p, 33) == pytest.approx(0.10 + 33 * lsb)
    assert model.output(p, 1023) == pytest.approx(0.35 - lsb)


def test_one_string_unit_high_gives_the_bow_worked_by_hand():
    # Unit 15 1 % high, in units of (VREFH - VREFL) / 32.01: V(512) = Vt[16] = 16.01, V(0) = 0 and
    # V(1023) = 32.01 - 1 / 32 = 31.97875, so INL(512) = 16.01 * 1023 / 31.97875 - 512 = +0.159794
    # and INL(480) = (15 * 1023 - 480 * 31.97875) / 31.97875 = -4.8 / 31.97875 = -0.150100.
    p = with_unit_high(model.ideal(), 15, 0.01)
    _, inl, _ = model.linearity(model.transfer(p))
    assert inl[512] == pytest.approx(16.01 * 1023 / 31.97875 - 512, abs=1e-6)
    assert inl[512] == pytest.approx(0.159794, abs=1e-6)
    assert inl[480] == pytest.approx(-4.8 / 31.97875, abs=1e-9)
    assert inl[480] == pytest.approx(-0.150100, abs=1e-6)
    assert model.worst(inl) == (512, pytest.approx(0.159794, abs=1e-6))


def test_one_binary_weight_high_gives_the_dnl_worked_by_hand():
    # C4 1 % high, Ctot = 32.16 units: the step from code 15 to 16 is 1.16 / 32.16 of a segment and
    # V(1023) = 31 + 31.16 / 32.16 = 31.968905 segments, so DNL(16) = (1.16 / 32.16) / (31.968905 / 1023) - 1.
    p = model.ideal()
    p.caps[4] *= 1.01
    _, _, dnl = model.linearity(model.transfer(p))
    expected = (1.16 / 32.16) / ((31 + 31.16 / 32.16) / 1023) - 1
    assert expected == pytest.approx(0.154223, abs=1e-6)
    assert dnl[16] == pytest.approx(expected, abs=1e-9)
    # every code with L = 16 takes the same step; the worst is one of them
    code, value = model.worst(dnl)
    assert code % 32 == 16 and value == pytest.approx(expected, abs=1e-9)
    assert dnl[32] == pytest.approx((1 / 32.16) / ((31 + 31.16 / 32.16) / 1023) - 1, abs=1e-6)


def linear_gain_model(k, share):
    """The ideal converter with e(OUT) = k OUT and Ctop = share x Ctot."""
    p = model.ideal()
    p.error = [(0.0, 0.0), (1.0, k)]
    p.ctop = share * p.ctot
    return p


@pytest.mark.parametrize("share", [1.0, 2.0])
def test_finite_gain_term_has_its_sign(share):
    # e(OUT) = k OUT: V = V0 + s (e(VCM) - e(V)) solves to V = (V0 + s k VCM) / (1 + s k), s = Ctop / Ctot.
    k = 1e-3
    p = linear_gain_model(k, share)
    base = model.charge_output(p, 700)
    assert model.output(p, 700) == pytest.approx((base + share * k * p.vcm) / (1 + share * k), abs=1e-12)
    assert model.output(p, 700) < base


def test_residue_moves_every_code_alike():
    p = model.ideal()
    p.residue = 100e-6
    assert model.output(p, 0) == pytest.approx(0.10 + 100e-6)
    assert model.output(p, 1023) - model.output(p, 0) == pytest.approx(1023 * 0.25 / 1024)


def test_input_error_between_and_beyond_points():
    p = model.ideal()
    p.error = [(0.1, 1e-6), (0.3, 3e-6)]
    assert model.input_error(p, 0.2) == pytest.approx(2e-6)
    assert model.input_error(p, 0.0) == pytest.approx(1e-6)
    assert model.input_error(p, 0.5) == pytest.approx(3e-6)


def test_yield_figures_judge_dnl_and_inl():
    lsb = 0.25 / 1024
    ideal = [0.1 + k * lsb for k in range(model.CODES)]

    # one level 0.6 LSB high: DNL +0.6 at 300 and -0.6 at 301
    volts = [v + (0.6 * lsb if k == 300 else 0) for k, v in enumerate(ideal)]
    found = model.figures(volts)
    assert found["seed_pass"] == 0 and found["seed_pass_stretch"] == 0
    assert found["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert found["dnl_worst_code"] == 300

    # a smooth 0.7 LSB bow: the INL limit holds, the stretch does not
    volts = [v + 0.7 * lsb * math.sin(math.pi * k / 1023) for k, v in enumerate(ideal)]
    found = model.figures(volts)
    assert found["seed_pass"] == 1 and found["seed_pass_stretch"] == 0
    assert found["inl_max_lsb"] == pytest.approx(0.7, abs=1e-5)
    assert found["inl_worst_code"] in (511, 512)

    # a 1.1 LSB bow fails the INL limit
    volts = [v - 1.1 * lsb * math.sin(math.pi * k / 1023) for k, v in enumerate(ideal)]
    assert model.figures(volts)["seed_pass"] == 0


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], (1, -0.3)), ([0.3, -0.1], (0, 0.3)),
                                              ([-0.1, 0.3], (1, 0.3)), ([0.2, -0.2], (0, 0.2))])
def test_worst_in_both_orders(values, expected):
    assert model.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst([])


def test_boundary_dnl_known_step_and_missing_code():
    lsb = 1e-3
    levels = {}
    for m in range(1, model.SEGMENTS):
        levels[32 * m - 1] = (32 * m - 1) * lsb
        levels[32 * m] = 32 * m * lsb + (0.5 * lsb if m == 5 else 0)
    found = model.boundary_dnl(levels, lsb)
    assert len(found) == 31
    assert found[4] == pytest.approx(0.5)
    assert max(abs(v) for k, v in enumerate(found) if k != 4) < 1e-9
    del levels[320]
    with pytest.raises(model.ModelError):
        model.boundary_dnl(levels, lsb)


def test_output_noise_adds_powers():
    assert model.output_noise(3.0, 4.0) == pytest.approx(5.0)
    for bad in [(-1.0, 4.0), (3.0, float("nan")), (float("inf"), 1.0)]:
        with pytest.raises(model.ModelError):
            model.output_noise(*bad)


def test_parameters_that_are_not_a_converter_fail():
    with pytest.raises(model.ModelError):
        model.linearity([0.1] * 1000)
    with pytest.raises(model.ModelError):
        model.linearity([0.2 - k * 1e-4 for k in range(model.CODES)])
    p = model.ideal()
    p.taps[10], p.taps[11] = p.taps[11], p.taps[10]
    with pytest.raises(model.ModelError, match="rise"):
        model.transfer(p)
    p = model.ideal()
    p.caps = p.caps[:4]
    with pytest.raises(model.ModelError):
        model.transfer(p)
    p = model.ideal()
    p.ctop = 0.5 * p.ctot
    with pytest.raises(model.ModelError, match="Ctop"):
        model.transfer(p)
    p = model.ideal()
    p.error = [(0.3, 0.0), (0.1, 0.0)]
    with pytest.raises(model.ModelError):
        model.transfer(p)
    with pytest.raises(model.ModelError):
        model.output(model.ideal(), 1024)


def test_printed_reads_names_and_the_last_value():
    log = "Circuit: x\nv(t1) = 1.076e-01\nc_b0 = 2.5e-13\nresidue = -1.5e-04\nv(t1) = 1.077e-01\n"
    found = bench.printed(log, ["v(t1)", "c_b0", "residue"])
    assert found == {"v(t1)": pytest.approx(0.1077), "c_b0": pytest.approx(2.5e-13), "residue": pytest.approx(-1.5e-4)}


@pytest.mark.parametrize("log", ["c_b0 = 2.5e-13\n", "c_b0 = 2.5e-13\nresidue = 1.0e-01abc\n",
                                 "c_b0 = 2.5e-13\nresidue = nan\n", "c_b0 = 2.5e-13\nresidue =\n", ""])
def test_printed_fails_on_missing_or_garbled_values(log):
    with pytest.raises(bench.RunError):
        bench.printed(log, ["c_b0", "residue"])


def test_spice_numbers():
    assert bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    assert bench.spice_number("3.3m") == pytest.approx(3.3e-3)
    assert bench.spice_number("10pF") == pytest.approx(1e-11)
    with pytest.raises(bench.RunError):
        bench.spice_number("f1")


def test_table_reads_columns_and_rejects_bad_files(tmp_path):
    path = tmp_path / "buffer.dat"
    with pytest.raises(bench.RunError, match="missing"):
        bench.table(path, ["v(out)"])
    path.write_text(" v-sweep v(out) error\n 0 0.10 1e-6\n 1 0.20 2e-6\n 2 0.30 3e-6\n")
    assert bench.table(path, ["v(out)", "error"]) == [[0.1, 1e-6], [0.2, 2e-6], [0.3, 3e-6]]
    with pytest.raises(bench.RunError):
        bench.table(path, ["v(top)"])
    path.write_text(" v-sweep v(out) error\n 0 0.10 1e-6\n 1 0.20\n 2 0.30 3e-6\n")
    with pytest.raises(bench.RunError, match="short row"):
        bench.table(path, ["v(out)", "error"])
    path.write_text(" v-sweep v(out) error\n 0 0.10 1e-6\n 1 0.20 garbage\n 2 0.30 3e-6\n")
    with pytest.raises(bench.RunError):
        bench.table(path, ["v(out)", "error"])
    path.write_text(" v-sweep v(out) error\n 0 0.10 1e-6\n")
    with pytest.raises(bench.RunError, match="no rows"):
        bench.table(path, ["v(out)", "error"])


def array_netlist(plates=(1, 1, 2, 4, 8, 16), extra=""):
    lines = [".subckt gemsa_array vrefl vrefh top bt b0 b1 b2 b3 b4 vss"]
    for net, count in zip(("bt", "b0", "b1", "b2", "b3", "b4"), plates):
        for k in range(count):
            lines.append(f"Xc_{net}_{k} top {net} cap_cmim w=7.5e-6 l=7.5e-6")
    lines.append("Xdummy0 vss vss cap_cmim w=7.5e-6 l=7.5e-6")
    lines.append("C1 top b2 1.5f")
    lines.append("C2 b4 top 0.5f")
    lines.append("C3 top vss 20f")
    lines.append("C4 b0 b1 3f")
    lines.append(extra)
    lines.append(".ends gemsa_array")
    return "\n".join(lines) + "\n"


def test_array_layout_counts_units_and_wiring():
    units, wiring = bench.array_layout(array_netlist())
    assert [len(units[net]) for net in ("bt", "b0", "b1", "b2", "b3", "b4")] == [1, 1, 2, 4, 8, 16]
    assert "xc_b4_15" in units["b4"]
    assert wiring == {"b2": pytest.approx(1.5e-15), "b4": pytest.approx(0.5e-15), "vss": pytest.approx(20e-15)}


def test_array_layout_takes_the_pieces_of_a_net_extracted_with_wire_resistance():
    # The RC netlist names a net's inner pieces NET__*: each device terminal and wiring capacitor counts as its net.
    text = array_netlist()
    for name in ("top", "b2", "b4", "vss"):
        text = text.replace(f" {name} ", f" {name.upper()}__label7xt{len(name)} ")
    text = text.replace("C3 TOP__label7xt3 vss", "C3 TOP__label7xt3 VSS__label7xn1")
    text = text.replace(".ends", "C5 TOP__label7xt3 TOP__label7xn9 4f\nRw1 TOP__label7xt3 TOP 0.5\n.ends")
    units, wiring = bench.array_layout(text)
    assert [len(units[net]) for net in ("bt", "b0", "b1", "b2", "b3", "b4")] == [1, 1, 2, 4, 8, 16]
    assert wiring == {"b2": pytest.approx(1.5e-15), "b4": pytest.approx(0.5e-15), "vss": pytest.approx(20e-15)}


def test_array_layout_rejects_wrong_counts_and_strange_joins():
    with pytest.raises(bench.RunError, match="units per plate"):
        bench.array_layout(array_netlist(plates=(1, 1, 2, 4, 8, 15)))
    with pytest.raises(bench.RunError, match="units per plate"):
        bench.array_layout(array_netlist(plates=(1, 2, 1, 4, 8, 16)))
    with pytest.raises(bench.RunError, match="joins TOP"):
        bench.array_layout(array_netlist(extra="Xstray top vrefh cap_cmim w=7.5e-6 l=7.5e-6"))
    with pytest.raises(bench.RunError, match="no complete subcircuit"):
        bench.array_layout(".subckt gemsa_tapsel a b\n.ends\n")


def test_failed_simulation_is_an_error(tmp_path):
    deck = "GEMSA test deck with a missing model\nR1 a 0 1k\nM1 a a 0 0 nosuchmodel\n.op\n.end\n"
    with pytest.raises(bench.RunError):
        bench.simulate(tmp_path, "broken.sp", deck)
    for line in ["Error: unknown model nosuchmodel", "doAnalyses: TRAN:  Timestep too small", "no simulations run"]:
        assert bench.FAILURE.search(line)


@pytest.mark.parametrize("run", ["model", "residue"])
def test_bench_without_the_sign_off_environment_fails(tmp_path, run):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), run], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert done.returncode == 1
    assert "SIGNOFF_" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("share", [1.0, 2.0])
def test_residue_takes_out_the_gain_term_with_its_sign(share):
    # e(OUT) = k OUT: r = step - s (k VCM - k BUSB) = 100 uV + s k (0.30 - 0.10)
    k = 1e-4
    p = linear_gain_model(k, share)
    assert model.residue(p, 100e-6, 0.30) == pytest.approx(100e-6 + share * k * 0.2, abs=1e-12)
    # the model given the residue of an update at L = 0 puts that update's level back, to within the gain term's
    # move over the step itself
    code = 32 * 25
    bus = model.charge_output(p, code)
    p.residue = model.residue(p, 100e-6, bus)
    assert model.output(p, code) - bus == pytest.approx(100e-6, abs=share * k * 100e-6)


def test_held_residue_error_of_a_tent_worked_by_hand():
    # r = 0 at M = 0 and 31 and x at M = 16, linear between: LSB' stays 0.25 / 1024, INL(512) = x / LSB, and the
    # boundary steps above M = 16 fall by x / 15 each.
    lsb = 0.25 / 1024
    x = 0.1 * lsb
    inl, dnl = model.held_residue_error([(0, 0.0), (16, x), (31, 0.0)])
    assert inl == pytest.approx(0.1, abs=1e-9)
    assert dnl == pytest.approx(-0.1 / 15, abs=1e-9)
    inl, dnl = model.held_residue_error([(0, 0.0), (16, -x), (31, 0.0)])
    assert inl == pytest.approx(-0.1, abs=1e-9)
    assert dnl == pytest.approx(0.1 / 15, abs=1e-9)


def test_held_residue_error_is_nothing_for_a_residue_at_every_code_alike():
    inl, dnl = model.held_residue_error([(0, 150e-6), (16, 150e-6), (31, 150e-6)])
    assert abs(inl) < 1e-9 and abs(dnl) < 1e-9


@pytest.mark.parametrize("points", [[(0, 0.0), (8, 24.4140625e-6), (16, 0.0), (24, -48.828125e-6), (31, 0.0)],
                                    [(0, 0.0), (8, -48.828125e-6), (16, 0.0), (24, 24.4140625e-6), (31, 0.0)]])
def test_held_residue_error_picks_the_larger_bump_in_both_orders(points):
    inl, _ = model.held_residue_error(points)
    assert inl == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("points", [[(16, 1e-4)], [], [(0, 1e-4), (31, float("nan"))], [(16, 1e-4), (0, 1e-4)],
                                    [(0, 1e-4), (32, 1e-4)], [(-1, 1e-4), (16, 1e-4)]])
def test_held_residue_error_rejects_missing_or_garbled_points(points):
    with pytest.raises(model.ModelError):
        model.held_residue_error(points)


def test_inject_deck_is_one_code_and_one_hold():
    deck = (ROOT / "model" / "inject.sp").read_text()
    assert deck.count(".param msb=16 thold=3u\n") == 1
    for k in range(model.SEGMENTS):
        assert deck.count(f"XSEL{k} sel{k} 0 control start={{msb=={k}}}\n") == 1


def test_inject_run_without_its_parameter_line_fails(tmp_path, monkeypatch):
    (tmp_path / "inject.sp").write_text("GEMSA broken inject deck\n.param msb=16\n.end\n")
    monkeypatch.setattr(bench, "HERE", tmp_path)
    with pytest.raises(bench.RunError, match="param"):
        bench.inject_run(tmp_path, 0, 7.5e-6)


def test_residue_note_names_the_corner_or_the_worst():
    assert "0.032 LSB of INL" in bench.residue_note("slow_cold") and "at slow_cold" in bench.residue_note("slow_cold")
    assert "0.094 LSB of INL" in bench.residue_note("ss_rc_bcs") and "fast_hot" in bench.residue_note("ss_rc_bcs")
    assert "=" not in bench.residue_note("tt")


@pytest.mark.parametrize("corner, residues", [("tt", (146.0, 147.6, 144.34)), ("slow_cold", (95.6, 88.053, 95.98)),
                                              ("fast_hot", (214.3, 231.2, 203.12))])
def test_held_residue_bound_follows_from_the_recorded_residues(corner, residues):
    # the residue record's figures at M = 0, 16 and 31, in uV, as it printed them
    inl, dnl = model.held_residue_error([(m, r * 1e-6) for m, r in zip((0, 16, 31), residues)])
    assert model.HELD_RESIDUE[corner] == (pytest.approx(abs(inl), rel=0.05, abs=5e-5),
                                          pytest.approx(abs(dnl), rel=0.05, abs=5e-5))
