"""Block runner tests on logs and decks of known content"""

import math
from pathlib import Path

import pytest

from geosyn import blocks, spice

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_known_figures_read_back_exactly():
    figures = spice.parse_log(log("ngspice_figures.log"), ["code_hz_4", "supply_v", "leak_a"])
    assert figures == {
        "start_4": 1.567397e-07,
        "top_4": 1.681129,
        "up_current": 2.063037e-05,
        "code_hz_4": 1.58158e08,
        "supply_v": 1.8,
        "leak_a": -1.6633222577e-13,
    }


def test_missing_figure_raises():
    with pytest.raises(spice.SpiceError, match="window_low_hz"):
        spice.parse_log(log("ngspice_figures.log"), ["supply_v", "window_low_hz"])


def test_garbled_value_raises():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_log(log("ngspice_garbled.log"))


def test_empty_value_raises():
    with pytest.raises(spice.SpiceError, match="swing_v_7"):
        spice.parse_log(log("ngspice_empty_value.log"))


def test_ngspice_error_line_raises():
    with pytest.raises(spice.SpiceError, match="out of interval"):
        spice.parse_log(log("ngspice_error.log"))


def test_figure_changed_on_reprint_raises():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse_log(log("ngspice_changed.log"))


def test_compose_inlines_project_files_and_drops_held_cells(tmp_path):
    root = tmp_path / "project"
    (root / "ip").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "ip" / "held.spice").write_text(".subckt held a b\nR1 a b 1k\n.ends held\n")
    (root / "ip" / "outer.spice").write_text(".include ip/inner.spice\n.subckt outer a\nXi a inner\n.ends outer\n")
    (root / "ip" / "inner.spice").write_text(".subckt inner a\n.model core d_cosim simulation=\"$ROOT/lib.so\"\n.ends inner\n")
    (root / "benches" / "deck.sp").write_text(
        "Title of the deck\n.param vdd=1.8\n.include ip/held.spice\n.include ip/outer.spice\nV1 a 0 {vdd}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt held a b\nR1 a b 2k\n.ends held\n")

    path = spice.compose("benches/deck.sp", header, netlist, tmp_path / "work", {"bit0": 1}, root=root)
    lines = path.read_text().splitlines()
    assert lines[0] == "Title of the deck"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"
    assert not any("R1 a b 1k" in line for line in lines)
    assert f'.model core d_cosim simulation="{root}/lib.so"' in lines
    assert lines.index(".subckt inner a") < lines.index(".subckt outer a")
    assert lines[-3:] == [".param vdd=1.62", ".param bit0=1", ".end"]


def test_compose_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include ip/none.spice\n.end\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(spice.SpiceError, match="no such file"):
        spice.compose(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                      tmp_path / "work", root=tmp_path)


def test_code_pick_takes_the_higher_code_on_a_tie():
    step = 5e6
    frequencies = [blocks.TARGET_HZ + step * (3.5 - code) for code in range(8)]
    assert blocks.pick_code(frequencies) == 4
    frequencies[6] = blocks.TARGET_HZ + 1e3
    assert blocks.pick_code(frequencies) == 6


def test_filter_fit_recovers_known_network():
    resistance, capacitance, shunt = 45e3, 15e-12, 0.38e-12
    points = {}
    for frequency in (1e3, 100e3, 1e6, 10e6):
        omega = 2 * math.pi * frequency
        points[frequency] = 1j * omega * shunt + 1 / (resistance + 1 / (1j * omega * capacitance))
    fitted = blocks.fit_filter(points)
    assert fitted == pytest.approx((resistance, capacitance, shunt), rel=1e-3)
