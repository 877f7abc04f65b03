import subprocess
from pathlib import Path

import pytest

from deck_measures import run_measures

MODEL = Path(__file__).resolve().parents[1] / "models" / "vcoband.va"

CENTRES = [2.0e9, 2.2e9, 2.4e9, 2.6e9, 2.8e9, 3.1e9, 3.5e9, 3.9e9]
SLOPES = [1.0e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9, 1.5e9, 1.6e9, 1.7e9]
BENDS = [1e8, 2e8, 3e8, 4e8, 5e8, 6e8, 7e8, 8e8]
N = 16
VTUNE = 0.6


def frequency(band):
    dv = VTUNE - 0.5
    return CENTRES[band] + SLOPES[band] * dv + BENDS[band] * dv * dv


@pytest.fixture(scope="module")
def measures(tmp_path_factory):
    work = tmp_path_factory.mktemp("vcoband")
    subprocess.run(["openvaf", str(MODEL), "-o", str(work / "vcoband.osdi")],
                   check=True, capture_output=True)

    curves = " ".join(f"f{b}={CENTRES[b]} s{b}={SLOPES[b]} q{b}={BENDS[b]}" for b in range(8))
    # Band 6 (b2, b1) until 30 ns, band 1 (b0) from 30.1 ns, so a swapped bit gives 3 or 4
    deck = f"""vcoband model check
vtune vtune 0 {VTUNE}
vdd vdd 0 1.2
vb2 b2 0 PWL(0 1.2 30n 1.2 30.1n 0)
vb1 b1 0 PWL(0 1.2 30n 1.2 30.1n 0)
vb0 b0 0 PWL(0 0 30n 0 30.1n 1.2)
Nvco vtune b2 b1 b0 div p2 p3 vdd 0 fitted
.model fitted vcoband {curves}
+ n={N} fnominal=3e9 c0=0.5 divwidth=8 p2start=4 p2width=3 p3start=10 p3width=2 tau=0.1
.control
pre_osdi {work / "vcoband.osdi"}
set num_threads=1
option method=trap
tran 1p 70n 0 1p
meas tran early1 when v(div)=0.6 rise=1
meas tran early2 when v(div)=0.6 rise=2
meas tran late1 when v(div)=0.6 rise=1 td=45n
meas tran late2 when v(div)=0.6 rise=2 td=45n
meas tran divfall when v(div)=0.6 fall=1
meas tran p2rise when v(p2)=0.6 rise=1
meas tran p2fall when v(p2)=0.6 fall=1
meas tran p3rise when v(p3)=0.6 rise=1
meas tran p3fall when v(p3)=0.6 fall=1
.endc
.end
"""
    names = ("early1", "early2", "late1", "late2", "divfall", "p2rise", "p2fall", "p3rise", "p3fall")
    return run_measures(work, deck, names)


def test_period_follows_the_band(measures):
    assert (measures["early2"] - measures["early1"]) * frequency(6) == pytest.approx(N, rel=1e-5)
    assert (measures["late2"] - measures["late1"]) * frequency(1) == pytest.approx(N, rel=1e-5)


def test_edges_sit_at_their_phases(measures):
    cycle = 1 / frequency(6)
    # the model starts at phase 0.5
    assert measures["p2rise"] == pytest.approx(3.5 * cycle, abs=0.5e-12)
    assert measures["p2fall"] == pytest.approx(6.5 * cycle, abs=0.5e-12)
    assert measures["p3rise"] == pytest.approx(9.5 * cycle, abs=0.5e-12)
    assert measures["p3fall"] == pytest.approx(11.5 * cycle, abs=0.5e-12)
    # DIV is high from phase 0 to 8, so it first falls at 8 and rises at 16
    assert measures["divfall"] == pytest.approx(7.5 * cycle, abs=0.5e-12)
    assert measures["early1"] == pytest.approx(15.5 * cycle, abs=0.5e-12)
