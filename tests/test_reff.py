import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from umber_pulse import reff

CASES = Path(__file__).parent / "cases"
VDD = 1.2

# Known answers of the runs that tests/cases/reff_cases.tcl writes
PERIOD = 10e-9
RESISTANCE = 4e3
TAU = RESISTANCE * 0.3e-12
ON_TIME = {24: 0.83e-9, 29: 0.69e-9}


def known_gain(modulus):
    return (PERIOD / TAU) / (1.0 - math.exp(-ON_TIME[modulus] / TAU))


def case_files(*moduli):
    return {modulus: (CASES / f"reff_n{modulus}_plus.data", CASES / f"reff_n{modulus}_minus.data")
            for modulus in moduli}


# KNOWN ANSWERS

@pytest.mark.parametrize("modulus", [24, 29])
def test_each_modulus_gives_its_known_answer(modulus):
    figures = reff.figures_from_files(case_files(modulus), VDD)
    assert figures["r3_on_ns"] == pytest.approx(ON_TIME[modulus] * 1e9, rel=0.01)
    assert figures["r3_gain"] == pytest.approx(known_gain(modulus), rel=0.01)
    assert figures[f"r3_kohm_{modulus}"] == pytest.approx(RESISTANCE / 1e3, rel=0.005)
    assert figures[f"r3_eff_kohm_{modulus}"] == pytest.approx(known_gain(modulus) * RESISTANCE / 1e3,
                                                              rel=0.01)
    assert figures[f"period_ns_{modulus}"] == pytest.approx(10.0, rel=1e-4)


def test_held_step_is_not_the_forced_answer():
    # A forced VTUNE would give T / ton; the held VTUNE must give about 1.35 times that.
    forced = PERIOD / ON_TIME[24]
    gain = reff.figures_from_files(case_files(24), VDD)["r3_gain"]
    assert gain / forced == pytest.approx(1.385, rel=0.01)


def test_worst_takes_the_longest_pulse_and_least_gain():
    figures = reff.figures_from_files(case_files(24, 29), VDD)
    assert figures["r3_on_ns"] == pytest.approx(ON_TIME[24] * 1e9, rel=0.01)
    assert figures["r3_gain"] == pytest.approx(known_gain(24), rel=0.01)
    assert figures["r3_gain_29"] == pytest.approx(known_gain(29), rel=0.01)
    assert figures["r3_on_ns_29"] == pytest.approx(ON_TIME[29] * 1e9, rel=0.01)


@pytest.mark.parametrize("order", [(24, 29), (29, 24)])
def test_worst_in_both_orders(order):
    values = {24: {"r3_on_ns": 0.9, "r3_gain": 12.0}, 29: {"r3_on_ns": 0.7, "r3_gain": 15.0}}
    # The longer pulse goes with the larger gain here, so one modulus cannot give both worsts.
    values[29]["r3_on_ns"], values[24]["r3_gain"] = 0.95, 16.0
    by_modulus = {}
    for modulus in order:
        by_modulus[modulus] = dict(values[modulus], r3_eff_kohm=1.0, r3_kohm=1.0, period_ns=10.0)
    figures = reff.worst_figures(by_modulus)
    assert figures["r3_on_ns"] == 0.95
    assert figures["r3_gain"] == 15.0


def test_runs_in_either_order_agree():
    # Plus and minus taken the other way round flip both the step and the charge.
    files = {24: tuple(reversed(case_files(24)[24]))}
    figures = reff.figures_from_files(files, VDD)
    assert figures["r3_gain"] == pytest.approx(known_gain(24), rel=0.01)


def test_reversed_current_fails(tmp_path):
    paths = []
    for path in case_files(24)[24]:
        lines = path.read_text().splitlines()
        flipped = [lines[0]]
        for line in lines[1:]:
            tokens = line.split()
            tokens[7] = f"{-float(tokens[7]):.8e}"
            flipped.append(" ".join(tokens))
        copy = tmp_path / path.name
        copy.write_text("\n".join(flipped) + "\n")
        paths.append(copy)
    with pytest.raises(reff.FigureError, match="does not follow"):
        reff.figures_from_files({24: tuple(paths)}, VDD)


def test_one_run_alone_fails():
    plus, _ = case_files(24)[24]
    with pytest.raises(reff.FigureError, match="changes sign or vanishes"):
        reff.figures_from_files({24: (plus, plus)}, VDD)


def test_missing_vector_fails(tmp_path):
    source = case_files(29)[29][0]
    lines = source.read_text().splitlines()
    short = [" ".join(line.split()[:6]) for line in lines]
    path = tmp_path / "short.data"
    path.write_text("\n".join(short) + "\n")
    with pytest.raises(reff.FigureError, match="3 vectors"):
        reff.read_run(path)


def test_garbled_run_fails(tmp_path):
    lines = case_files(29)[29][0].read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    path = tmp_path / "garbled.data"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(reff.WaveError):
        reff.read_run(path)


def test_too_few_periods_fail():
    probes = reff.differential(*(reff.read_run(path) for path in case_files(29)[29]))
    with pytest.raises(reff.FigureError, match="rising P3 edges"):
        reff.reff_figures(probes["time"], probes["p3"], probes["gap"], probes["drop"],
                          probes["current"], VDD, settle=60e-9)


def test_cases_match_their_generator(tmp_path):
    assert shutil.which("tclsh"), "tclsh is needed by this test"
    script = tmp_path / "reff_cases.tcl"
    shutil.copy(CASES / "reff_cases.tcl", script)
    subprocess.run(["tclsh", str(script)], check=True, timeout=120)
    for modulus in (24, 29):
        for name in ("plus", "minus"):
            stem = f"reff_n{modulus}_{name}.data"
            assert (tmp_path / stem).read_text() == (CASES / stem).read_text(), stem


# DECK

def test_probes_from_an_included_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {CASES / 'lpf_stub.spice'}\n")
    assert reff.r3_probes(cells) == ("xlpf.n3", "xlpf.n3a", "@r.xlpf.xc3.r1[i]")


def test_resistor_turned_round_gives_the_same_probes(tmp_path):
    stub = (CASES / "lpf_stub.spice").read_text().replace("XR3 VTUNE N3A", "XR3 N3A VTUNE")
    cells = tmp_path / "cells.spice"
    cells.write_text(stub)
    assert reff.r3_probes(cells) == ("xlpf.n3", "xlpf.n3a", "@r.xlpf.xc3.r1[i]")


def test_capacitor_turned_round_fails(tmp_path):
    # The current would be read with the wrong sign, so the lookup refuses it.
    stub = (CASES / "lpf_stub.spice").read_text().replace("XC3 N3 VSS", "XC3 VSS N3")
    cells = tmp_path / "cells.spice"
    cells.write_text(stub)
    with pytest.raises(reff.FigureError, match="no cap_cmim from n3"):
        reff.r3_probes(cells)


def test_netlist_without_the_filter_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* nothing here\n")
    with pytest.raises(reff.FigureError, match="no .subckt lpf"):
        reff.r3_probes(cells)


def make_deck(modulus=29, sign=1):
    probes = ("xlpf.n3", "xlpf.n3a", "@r.xlpf.xc3.r1[i]")
    held = {"vtune": ["xlpf.xc2.1"], "xlpf.n3": ["xlpf.xc3.1"]}
    return reff.deck("/h/header.spice", "/n/cells.spice", "/p/spice/mmd.spice", "/k/cells.spice",
                     "out.data", modulus, sign, probes, held)


def test_deck_writes_the_probes_in_the_order_read():
    text = make_deck()
    assert "let into_c3 = @r.xlpf.xc3.r1[i]\n" in text
    assert "wrdata out.data v(p3) v(vtune)-v(xlpf.n3) v(vtune)-v(xlpf.n3a) into_c3\n" in text
    assert reff.PROBES == ("p3", "gap", "drop", "current")


def test_deck_leaves_vtune_to_the_filter_and_v2i():
    text = make_deck().lower()
    sources = [line.split() for line in text.splitlines() if line[:1] in ("v", "i")]
    assert all("vtune" not in line[1:3] for line in sources)
    assert "xv2i vtune " in text and "xring itune " in text
    assert "xpg mo2 mo3 mo4 p2 p2b p3 p3b vdd 0 pulsegen" in text
    for name in ("/h/header.spice", "/n/cells.spice", "/p/spice/mmd.spice", "/k/cells.spice"):
        assert f".include {name}" in text


@pytest.mark.parametrize("modulus, bits", [(24, ("{vdd}", "0", "0", "0")),
                                           (29, ("{vdd}", "{vdd}", "0", "{vdd}"))])
def test_deck_clocks_the_divider_at_n_times_the_reference(modulus, bits):
    text = make_deck(modulus)
    period = 1.0 / (modulus * 100e6)
    assert f"{period:.6e})" in text and f"{period / 2 - 35e-12:.6e}" in text
    for index, bit in zip((3, 2, 1, 0), bits):
        assert f"vprog{index} prog{index} 0 {bit}\n" in text
    assert "rckp ckps ckp 50" in text and "rckn ckns ckn 50" in text


def test_deck_starts_vtune_either_side_of_c3():
    above = make_deck(sign=1)
    below = make_deck(sign=-1)
    for text, start in ((above, reff.TUNE_VOLTS + reff.STEP_VOLTS), (below, reff.TUNE_VOLTS - reff.STEP_VOLTS)):
        assert f"v(vtune)={start:.4f}" in text and f"v(xlpf.xc2.1)={start:.4f}" in text
        assert f"v(xlpf.n3)={reff.TUNE_VOLTS:.4f}" in text and f"v(xlpf.xc3.1)={reff.TUNE_VOLTS:.4f}" in text


def test_capacitor_inner_nodes_are_found(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {CASES / 'lpf_stub.spice'}\n")
    assert reff.held_nodes(cells) == {"xlpf.n3": ["xlpf.xc3.1"]}


def test_modulus_outside_the_divider_fails():
    with pytest.raises(reff.FigureError, match="outside 16 to 31"):
        reff.modulus_bits(33)


# COMMAND

def run_command(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2 vcc=2.5\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.2",
                       PYTHONPATH=str(Path(__file__).parents[1] / "python"))
    return subprocess.run([sys.executable, "-m", "umber_pulse.reff"], capture_output=True, text=True,
                          env=environment, timeout=120, cwd=Path(__file__).parents[1])


def test_command_without_the_filter_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    result = run_command(tmp_path, netlist)
    assert result.returncode != 0 and "no .subckt lpf" in result.stderr
    assert result.stdout == ""


def test_command_fails_when_ngspice_fails(tmp_path):
    # The stub has no kit models and no other cells behind it, so ngspice must stop on it.
    assert shutil.which("ngspice"), "ngspice is needed by this test"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {CASES / 'lpf_stub.spice'}\n")
    result = run_command(tmp_path, netlist)
    assert result.returncode != 0 and "ngspice failed" in result.stderr
    assert result.stdout == ""


def test_retry_deck_takes_a_smaller_step():
    probes = ("xlpf.n3", "xlpf.n3a", "@r.xlpf.xc3.r1[i]")
    text = reff.deck("/h/header.spice", "/n/cells.spice", "/p/spice/mmd.spice", "/k/cells.spice",
                     "out.data", 24, -1, probes, {}, reff.RETRY_STEP)
    assert "tran 5p 5.7000e-08 0 4e-12 uic" in text
    assert "tran 5p 5.7000e-08 0 5e-12 uic" in make_deck()
