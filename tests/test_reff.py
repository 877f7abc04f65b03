import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from umber_pulse import reff

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9


def pulsed_run(on_width, resistance=4e3, volts=0.1, periods=12, step=5e-12):
    """Path voltage, path current and R3 current of an ideal gated resistor."""
    time = np.arange(0.0, periods * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    start = PERIOD / 2 - on_width / 2
    edge = 20e-12
    gate = np.clip(np.minimum(phase - start, start + on_width - phase) / edge + 0.5, 0.0, 1.0)
    voltage = volts * np.exp(-time / 600e-9)
    current = gate * voltage / resistance
    return time, voltage, current, current


def held_on_run(resistance=4e3, volts=0.1, step=5e-12):
    time = np.arange(0.0, 21e-9, step)
    voltage = volts * np.exp(-time / 50e-9)
    return time, voltage, voltage / resistance


def figures(on_width, resistance=4e3):
    boundaries = PERIOD * np.arange(1, 12)
    return reff.reff_figures(pulsed_run(on_width, resistance), held_on_run(resistance),
                             boundaries, (1e-9, 11e-9))


# ANALYSIS

def test_gain_is_period_over_on_time():
    result = figures(0.69e-9)
    assert result["r3_gain"] == pytest.approx(PERIOD / 0.69e-9, rel=0.01)
    assert result["r3_kohm"] == pytest.approx(4.0, rel=1e-3)
    assert result["r3_eff_kohm"] == pytest.approx(4.0 * PERIOD / 0.69e-9, rel=0.01)
    assert result["r3_on_ns"] == pytest.approx(0.69, rel=0.01)


def test_double_on_time_halves_the_gain():
    single = figures(0.69e-9)
    double = figures(1.38e-9)
    assert double["r3_on_ns"] == pytest.approx(2 * single["r3_on_ns"], rel=0.01)
    assert double["r3_gain"] == pytest.approx(single["r3_gain"] / 2, rel=0.01)


def test_gain_does_not_follow_the_resistance():
    assert figures(0.69e-9, 8e3)["r3_gain"] == pytest.approx(figures(0.69e-9)["r3_gain"], rel=1e-6)
    assert figures(0.69e-9, 8e3)["r3_kohm"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("longer", [2, 7])
def test_on_time_takes_the_worst_period(longer):
    time, voltage, current, shape = pulsed_run(0.69e-9)
    wide = pulsed_run(0.9e-9)[3]
    in_period = (time >= longer * PERIOD) & (time < (longer + 1) * PERIOD)
    shape = np.where(in_period, wide, shape)
    widths = reff.on_times(time, shape, PERIOD * np.arange(1, 12))
    assert widths.max() == pytest.approx(0.9e-9, rel=0.01)
    assert np.argmax(widths) == longer - 1


def test_reversed_current_fails():
    time, voltage, current, shape = pulsed_run(0.69e-9)
    with pytest.raises(reff.FigureError, match="positive"):
        reff.path_resistance(time, voltage, -current, 10e-9, 110e-9)


def test_no_current_fails():
    time, voltage, current, shape = pulsed_run(0.69e-9)
    with pytest.raises(reff.FigureError, match="no current"):
        reff.on_times(time, np.zeros_like(shape), PERIOD * np.arange(1, 12))


def test_window_outside_the_run_fails():
    time, voltage, current = held_on_run()
    with pytest.raises(reff.FigureError, match="outside"):
        reff.window_mean(time, voltage, 1e-9, 30e-9)


def test_window_mean_is_exact_for_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert reff.window_mean(time, time, 0.5, 3.5) == pytest.approx(2.0)


# DECK

def test_r3_nodes_from_an_included_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {CASES / 'lpf_stub.spice'}\n")
    assert reff.r3_nodes(cells) == ("vtune", "xdut.n3a")


def test_netlist_without_the_filter_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* nothing here\n")
    with pytest.raises(reff.FigureError, match="no .subckt lpf"):
        reff.r3_nodes(cells)


def test_deck_includes_both_files_and_starts_n3_away():
    text = reff.deck("/h/header.spice", "/n/cells.spice", "out.data", True, ("vtune", "xdut.n3a"))
    assert ".include /h/header.spice" in text and ".include /n/cells.spice" in text
    assert f".ic v(xdut.n3)={reff.TUNE_VOLTS - reff.START_STEP}" in text
    assert "pulse(0 {vdd}" in text and "v(vtune)-v(xdut.n3a)" in text
    held = reff.deck("/h/header.spice", "/n/cells.spice", "out.data", False)
    assert "vp3 p3_source 0 {vdd}" in held and "pulse" not in held


# COMMAND

def run_command(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2 vcc=2.5\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_CORNER="typical",
                       PYTHONPATH=str(Path(__file__).parents[1] / "python"))
    return subprocess.run([sys.executable, "-m", "umber_pulse.reff"], capture_output=True,
                          text=True, env=environment, timeout=120)


def test_command_without_the_filter_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    result = run_command(tmp_path, netlist)
    assert result.returncode != 0 and "no .subckt lpf" in result.stderr
    assert result.stdout == ""


def test_command_fails_when_ngspice_fails(tmp_path):
    # The stub has no kit models behind it, so ngspice must stop on it.
    assert shutil.which("ngspice"), "ngspice is needed by this test"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {CASES / 'lpf_stub.spice'}\n")
    result = run_command(tmp_path, netlist)
    assert result.returncode != 0 and "ngspice failed" in result.stderr
    assert result.stdout == ""
