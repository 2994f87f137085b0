"""layout/coupling.py on small netlists with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def measure(netlist, *arguments):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(netlist), "--net", "TOP",
                          "--quiet", "VSS", "OUT", *arguments], capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return run.returncode, figures, run.stdout


def write(tmp_path, body, name="cells.spice"):
    path = tmp_path / name
    path.write_text(".subckt block TOP OUT SA0 SB0 VSS\n" + body + ".ends block\n")
    return path


def test_known_answer(tmp_path):
    # sa0 in two pieces, one in femtofarads and one in farads; the quiet nets count nothing
    netlist = write(tmp_path, "X1 OUT sa0 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                              "C1 TOP sa0 3e-18\nC2 sa0 TOP 0.002f\nC3 TOP g2 1.5e-18\n"
                              "C4 TOP VSS 1e-15\nC5 OUT TOP 2e-17\nC6 sa0 g2 1e-15\n")
    code, figures, output = measure(netlist)
    assert code == 0
    assert figures["top_coupling_max_ff"] == pytest.approx(0.005, abs=1e-6)
    assert figures["top_coupling_sum_ff"] == pytest.approx(0.0065, abs=1e-6)
    assert "worst line: sa0" in output


@pytest.mark.parametrize("order", [("sa0", "sb0"), ("sb0", "sa0")])
def test_worst_line_in_either_order(tmp_path, order):
    netlist = write(tmp_path, f"C1 TOP {order[0]} 1e-17\nC2 {order[1]} TOP 4e-17\n")
    code, figures, output = measure(netlist)
    assert code == 0
    assert figures["top_coupling_max_ff"] == pytest.approx(0.04, abs=1e-6)
    assert figures["top_coupling_sum_ff"] == pytest.approx(0.05, abs=1e-6)
    assert f"worst line: {order[1]}" in output


def test_continuation_and_comments(tmp_path):
    netlist = write(tmp_path, "* a comment\nC1 TOP\n+ sa0 7e-18 $ a trailing comment\n")
    assert measure(netlist)[1]["top_coupling_max_ff"] == pytest.approx(0.007, abs=1e-6)


def test_missing_netlist_fails(tmp_path):
    code, figures, output = measure(tmp_path / "absent.spice")
    assert code == 2
    assert not figures
    assert output.startswith("Error:")


@pytest.mark.parametrize("body", ["C1 TOP sa0 three\n", "C1 TOP sa0\n"])
def test_garbled_capacitor_fails(tmp_path, body):
    code, figures, output = measure(write(tmp_path, body))
    assert code == 2
    assert not figures
    assert output.startswith("Error:")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_bytes(b"\x00\xff\xfe" * 40)
    code, figures, _ = measure(path)
    assert code == 2
    assert not figures


def test_netlist_without_the_net_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt block A B\nC1 A B 1e-15\n.ends block\n")
    code, figures, output = measure(path)
    assert code == 2
    assert not figures
    assert "no net top" in output
