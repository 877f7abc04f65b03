import subprocess
from pathlib import Path

import numpy as np
import pytest

from deck_measures import run_measures

MODEL = Path(__file__).resolve().parents[1] / "models" / "vcodiv.va"

F0 = 2.9e9
KV = 1.0e9
K2 = 2.0e8
N = 29


def frequency(vtune):
    dv = vtune - 0.5
    return F0 + KV * dv + K2 * dv * dv


@pytest.fixture(scope="module")
def measures(tmp_path_factory):
    work = tmp_path_factory.mktemp("vcodiv")
    subprocess.run(["openvaf", str(MODEL), "-o", str(work / "vcodiv.osdi")],
                   check=True, capture_output=True)

    # VTUNE sits at 0.45 V for the first 25 ns and at 0.55 V after 26 ns
    deck = f"""vcodiv model check
vtune vtune 0 PWL(0 0.45 25n 0.45 26n 0.55)
vdd vdd 0 1.2
Nvco vtune div mo2 mo3 mo4 ckp ckn vdd 0 fitted
.model fitted vcodiv f0={F0} v0=0.5 kv={KV} k2={K2} n={N} divrise=3.25 divwidth=14
+ mo2start=20 mo2width=2 mo3start=27 mo3width=26 mo4start=10 mo4width=8 tau=0.1 divtau=0.5 c0=0.5
+ ckamplitude=0.3 cksharpness=1.5 ckcommon=2.3
.control
pre_osdi {work / "vcodiv.osdi"}
set num_threads=1
option method=trap
tran 1p 60n 0 1p
meas tran early1 when v(div)=0.6 rise=1
meas tran early2 when v(div)=0.6 rise=2
meas tran late1 when v(div)=0.6 rise=4
meas tran late2 when v(div)=0.6 rise=5
meas tran divfall when v(div)=0.6 fall=1
meas tran divhigh when v(div)=1.08 rise=1
meas tran mo2high when v(mo2)=1.08 rise=1
meas tran mo2rise when v(mo2)=0.6 rise=1
meas tran mo2fall when v(mo2)=0.6 fall=1
meas tran mo3fall when v(mo3)=0.6 fall=1
meas tran mo3rise when v(mo3)=0.6 rise=1
meas tran clock when v(ckp)=v(ckn) rise=1
meas tran ckpmax max v(ckp)
meas tran ckpmin min v(ckp)
.endc
.end
"""
    names = ("early1", "early2", "late1", "late2", "divfall", "divhigh", "mo2rise", "mo2high",
             "mo2fall", "mo3fall", "mo3rise", "clock", "ckpmax", "ckpmin")
    return run_measures(work, deck, names)


def test_period_follows_tuning_law(measures):
    low = (measures["early2"] - measures["early1"]) * frequency(0.45)
    high = (measures["late2"] - measures["late1"]) * frequency(0.55)
    assert low == pytest.approx(N, rel=1e-5)
    assert high == pytest.approx(N, rel=1e-5)


def test_edges_sit_at_their_phases(measures):
    cycle = 1 / frequency(0.45)
    # the model starts at phase 0.5
    assert measures["early1"] == pytest.approx(2.75 * cycle, abs=0.5e-12)
    assert measures["divfall"] == pytest.approx(16.75 * cycle, abs=0.5e-12)
    assert measures["mo2rise"] == pytest.approx(19.5 * cycle, abs=0.5e-12)
    assert measures["mo2fall"] - measures["mo2rise"] == pytest.approx(2 * cycle, abs=0.5e-12)
    assert measures["clock"] == pytest.approx(0.5 * cycle, abs=0.5e-12)


def test_div_has_its_own_edge(measures):
    cycle = 1 / frequency(0.45)
    # mid-level to 90% is atanh(0.8) edge times
    assert measures["divhigh"] - measures["early1"] == pytest.approx(0.5 * np.arctanh(0.8) * cycle, rel=0.02)
    assert measures["mo2high"] - measures["mo2rise"] == pytest.approx(0.1 * np.arctanh(0.8) * cycle, rel=0.1)


def test_long_pulse_keeps_its_width(measures):
    cycle = 1 / frequency(0.45)
    # MO3 is high for 26 of 29 cycles, so it first falls at phase 53 - 29 = 24
    assert measures["mo3fall"] == pytest.approx(23.5 * cycle, abs=0.5e-12)
    assert measures["mo3rise"] == pytest.approx(26.5 * cycle, abs=0.5e-12)


def test_clock_levels(measures):
    assert measures["ckpmax"] == pytest.approx(2.45, abs=1e-3)
    assert measures["ckpmin"] == pytest.approx(2.15, abs=1e-3)
