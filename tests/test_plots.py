"""Short tests of the datasheet plots' readers and picks (tools/plot_model.py, tools/plot_boundaries.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_boundaries  # noqa: E402
import plot_model  # noqa: E402


@pytest.mark.parametrize("curves, expected", [({1: [0.1, -0.4], 2: [0.3, 0.2]}, 1), ({1: [0.3, 0.2], 2: [0.1, -0.4]}, 2)])
def test_worst_draw_in_both_orders(curves, expected):
    assert plot_model.worst_draw(curves)[0] == expected


def test_median_curve_per_code():
    assert plot_model.median_curve([[1.0, -2.0], [3.0, 0.0], [2.0, 5.0]]) == [2.0, 0.0]


def write_transfer(path, rows):
    path.write_text("code,volts,inl_lsb,dnl_lsb\n" + "".join(f"{c},{v},{i},{d}\n" for c, v, i, d in rows))


def test_transfer_reader_known_and_bad(tmp_path):
    path = tmp_path / "transfer.csv"
    write_transfer(path, [(c, 0.1, 0.01 * c, 0.0) for c in range(1024)])
    inl, dnl = plot_model.read_transfer(path)
    assert inl[512] == pytest.approx(5.12) and len(dnl) == 1024
    write_transfer(path, [(c, 0.1, 0.0, 0.0) for c in range(1023)])
    with pytest.raises(plot_model.PlotError):
        plot_model.read_transfer(path)
    write_transfer(path, [(c, 0.1, "x" if c == 7 else 0.0, 0.0) for c in range(1024)])
    with pytest.raises(plot_model.PlotError):
        plot_model.read_transfer(path)
    with pytest.raises(plot_model.PlotError):
        plot_model.read_transfer(tmp_path / "missing.csv")
    with pytest.raises(plot_model.PlotError):
        plot_model.draws(tmp_path, "slow_cold")


def test_boundaries_reader_known_and_bad(tmp_path):
    path = tmp_path / "boundaries.csv"
    rows = "".join(f"{32 * m},{0.01 * m},{-0.01 * m}\n" for m in range(1, 32))
    path.write_text("boundary,dnl_transistors_lsb,dnl_model_lsb\n" + rows)
    transistors, model = plot_boundaries.read_boundaries(path)
    assert transistors[0] == pytest.approx(0.01) and model[30] == pytest.approx(-0.31)
    path.write_text("boundary,dnl_transistors_lsb,dnl_model_lsb\n" + rows.replace("64,", "65,"))
    with pytest.raises(plot_boundaries.PlotError):
        plot_boundaries.read_boundaries(path)
    path.write_text("boundary,dnl_model_lsb\n32,0.1\n")
    with pytest.raises(plot_boundaries.PlotError):
        plot_boundaries.read_boundaries(path)


def test_loop_crossing_known_answer_and_none():
    import plot_loop

    frequency = [10 ** (k / 10) for k in range(41)]
    gain = [40 - 20 * k / 10 for k in range(41)]          # -20 dB a decade through 0 dB at 100 Hz
    phase = [-90 - 30 * k / 40 for k in range(41)]        # -105 deg at 100 Hz
    f, margin = plot_loop.crossing(frequency, gain, phase)
    assert f == pytest.approx(100.0, rel=1e-9)
    assert margin == pytest.approx(75.0, abs=1e-9)
    with pytest.raises(plot_loop.PlotError):
        plot_loop.crossing(frequency, [g + 100 for g in gain], phase)


def test_loop_reader_rejects_bad_files(tmp_path):
    import plot_loop

    path = tmp_path / "loop.dat"
    with pytest.raises(plot_loop.PlotError, match="missing"):
        plot_loop.read_loop(path)
    path.write_text(" frequency az_m0_db\n 1 2\n")
    with pytest.raises(plot_loop.PlotError, match="columns"):
        plot_loop.read_loop(path)
    path.write_text(" " + " ".join(plot_loop.COLUMNS) + "\n" + " 1 2 3 4 nan-ish\n" * 30)
    with pytest.raises(plot_loop.PlotError):
        plot_loop.read_loop(path)
