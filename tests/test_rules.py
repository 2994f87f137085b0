"""layout/rules.py on small cases with known answers; the rule script runs in KLayout's Python."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([sys.executable, str(CASES / "make_rules_cases.py"), str(CASES)], check=True)


def measure(*arguments):
    run = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                         capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return run.returncode, figures, run.stdout


def case(name):
    return CASES / f"{name}.gds"


def test_tie_within_reach_passes():
    code, figures, _ = measure(case("lub_tie_19p9"))
    assert code == 0
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.9, abs=0.002)


def test_tie_out_of_reach_fails():
    code, figures, _ = measure(case("lub_tie_20p1"))
    assert code == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(20.1, abs=0.002)


def test_n_plus_in_a_well_needs_no_substrate_tie():
    code, figures, _ = measure(case("lub_in_nwell"))
    assert code == 0
    assert figures["lub_nplus_areas"] == 0


@pytest.mark.parametrize("side", ["left", "right"])
def test_narrow_gap_beside_wide_metal1_fails(side):
    code, figures, _ = measure(case(f"m1_gap_0p21_wide_{side}"))
    assert code == 1
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_worst_um"] == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("side", ["left", "right"])
def test_wide_gap_beside_wide_metal1_passes(side):
    code, figures, _ = measure(case(f"m1_gap_0p23_wide_{side}"))
    assert code == 0
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_nearest_um"] == pytest.approx(0.23, abs=1e-4)


@pytest.mark.parametrize("name", ["m1_gap_0p21_both_narrow", "m1_gap_0p21_short_run"])
def test_gap_without_a_wide_line_or_a_long_run_passes(name):
    code, figures, _ = measure(case(name))
    assert code == 0
    assert figures["wide_space_violations"] == 0


def test_metal2_needs_more_than_metal1():
    code, figures, _ = measure(case("m2_gap_0p23_wide"))
    assert code == 1
    assert figures["wide_space_worst_um"] == pytest.approx(0.01, abs=1e-4)


def test_topmetal2_wide_line_needs_five_microns():
    assert measure(case("tm2_gap_4p9"))[0] == 1
    assert measure(case("tm2_gap_5p1"))[0] == 0


def test_missing_gds_fails():
    code, _, output = measure(CASES / "absent.gds")
    assert code == 2
    assert output.startswith("Error:")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, _, output = measure(garbled)
    assert code == 2
    assert "Error: unreadable GDS" in output


def test_missing_layer_map_fails(tmp_path):
    code, _, output = measure(case("lub_tie_19p9"), "--layers", tmp_path / "absent.lyp")
    assert code == 2
    assert output.startswith("Error:")


def test_netlist_picks_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt case A B\n.ends case\n")
    assert measure(case("m1_gap_0p23_wide_left"), "--netlist", netlist)[0] == 0
    netlist.write_text(".subckt other A B\n.ends other\n")
    code, _, output = measure(case("m1_gap_0p23_wide_left"), "--netlist", netlist)
    assert code == 2
    assert "Error:" in output
