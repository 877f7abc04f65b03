from pathlib import Path

import numpy as np
import pytest

from umber_pulse import budget as bd

CASES = Path(__file__).parent / "cases"
F1, F2 = 1e5, 50e6

LOOP = {"gain": 5e7, "leak": 0.05, "a21": 0.675, "a22": 0.225, "a32": 0.585, "a33": 0.0146,
        "tP2": 4e-9, "tP3": 6.5e-9, "period": 1e-8, "kappa": 0.43}


# INTEGRATION

def test_flat_density_over_the_band():
    level = 1e-30
    jitter = bd.rms_jitter(bd.grid(), np.full(bd.GRID_POINTS, level))
    assert jitter == pytest.approx(np.sqrt(level * (F2 - F1)), rel=1e-6, abs=0)


def test_single_pole_density():
    level, pole = 4e-30, 2e6
    offsets = bd.grid()
    jitter = bd.rms_jitter(offsets, level / (1 + (offsets / pole) ** 2))
    exact = np.sqrt(level * pole * (np.arctan(F2 / pole) - np.arctan(F1 / pole)))
    assert jitter == pytest.approx(exact, rel=2e-3, abs=0)


def test_sampled_white_sequence_keeps_its_variance():
    period = 1e-8
    frequency = np.linspace(0, 0.5 / period, 1001)
    density = np.full(len(frequency), bd.sampled_density(3e-8, period))
    assert np.trapezoid(density, frequency) == pytest.approx(3e-8, rel=1e-9)


def test_negative_density_fails():
    with pytest.raises(bd.BudgetError):
        bd.rms_jitter(bd.grid(), np.full(bd.GRID_POINTS, -1e-30))


# RING

def test_sense_voltage_to_differential_current():
    # 1 uA into PH0P and nothing into PH0N is a floating source of 0.5 uA
    assert bd.differential_current(1e-6 * 2.0, 2.0) == pytest.approx(0.25e-12, abs=0)


def test_tuning_noise_known_answer():
    # 1 uV/sqrt(Hz) at kappa 0.5/V is 5e-7/sqrt(Hz) of frequency, 7.96e-14 s/sqrt(Hz) at 1 MHz
    density = bd.tuning_noise(np.array([1e6]), 0.5, np.array([1e-12]))
    assert np.sqrt(density[0]) == pytest.approx(0.5e-6 / (2 * np.pi * 1e6), rel=1e-9, abs=0)


def test_white_ring_noise_known_answer():
    # A source into PH0P and out of PH0N (cross density -S) with an ISF of +g on PH0P and
    # -g on PH0N sees the differential ISF 2g
    offsets = np.array([1e6, 1e7])
    frequency = np.geomspace(1e5, 1e10, 26)
    density = np.full((16, len(frequency)), 2e-23)
    isf = np.repeat([0.02e15, -0.02e15], 8)
    ring = bd.ring_phase_noise(offsets, isf, frequency, density, density, 2.9e9)
    expected = 4 * (0.04e15) ** 2 * 2e-23 / (2 * np.pi * offsets) ** 2
    assert ring["white"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert np.all(ring["flicker"] < 1e-6 * expected)
    assert np.all(ring["bound"] < 1e-6 * expected)


# NOISE-MODULATING FUNCTION CASES
# tests/cases/budget_nmf, budget_nmf_common and budget_nmf_differential hold 64 points over
# half a cycle (written by tests/tools/budget_nmf_case.py). The ISF of PH0P is
# C0 + C1 sin(2 pi x), so that of PH0N is C0 - C1 sin(2 pi x). Every density is
# FLOOR + FLICKER 100 kHz / f at the peak of its modulation. By hand, over one cycle:
#   mean(max(sin, 0)) = 1/pi, mean(sin max(sin, 0)) = 1/4, mean(|sin|) = 2/pi,
#   mean((C0 + C1 sin)^2 max(sin, 0)^2) = C0^2/4 + 4 C0 C1 / (3 pi) + 3 C1^2 / 16.
# In budget_nmf each node has its own noise, modulated by max(sin, 0) on PH0P, so each
# node's effective ISF has the mean C0/pi + C1/4. In budget_nmf_common one source drives
# both nodes alike, modulated by |sin|, through the common ISF 2 C0, and in
# budget_nmf_differential into one node and out of the other.
C0, C1 = -0.006e15, 0.02e15
FLOOR, FLICKER = 1e-22, 6e-22
CARRIER = 2.9e9
TOP = 1e9  # the cases' frequency nearest the carrier
NODE_MEAN = C0 / np.pi + C1 / 4
NODE_RMS_SQUARED = C0 ** 2 / 4 + 4 * C0 * C1 / (3 * np.pi) + 3 * C1 ** 2 / 16


def nmf_case(folder="budget_nmf"):
    frequency, differential, positive, negative = bd.read_ring_spectra(CASES / folder, 64)
    x = np.arange(128) / 128
    return (C0 + C1 * np.sin(2 * np.pi * x), frequency,
            np.concatenate([bd.differential_current(differential, 1.0)] * 2),
            np.concatenate([bd.node_current(positive, 1.0), bd.node_current(negative, 1.0)]))


def excess(offsets):
    return FLICKER * (1e5 / offsets - 1e5 / TOP)


def test_nmf_case_phase_noise():
    isf, frequency, differential, node = nmf_case()
    offsets = np.array([1e5, 1e6, 1e7])
    ring = bd.ring_phase_noise(offsets, isf, frequency, differential, node, CARRIER)
    omega_squared = (2 * np.pi * offsets) ** 2
    floor = FLOOR + FLICKER * 1e5 / TOP
    white = 4 * 2 * NODE_RMS_SQUARED * floor / omega_squared
    flicker = 4 * 2 * NODE_MEAN ** 2 * excess(offsets) / omega_squared
    bound = 4 * (C1 / 2) ** 2 * excess(offsets) / omega_squared
    assert ring["white"] == pytest.approx(white, rel=1e-3, abs=0)
    assert ring["flicker"] == pytest.approx(flicker, rel=1e-3, abs=0)
    assert ring["bound"] == pytest.approx(bound, rel=1e-3, abs=0)


def test_nmf_common_source_phase_noise():
    isf, frequency, differential, node = nmf_case("budget_nmf_common")
    offsets = np.array([1e5, 1e6, 1e7])
    ring = bd.ring_phase_noise(offsets, isf, frequency, differential, node, CARRIER)
    omega_squared = (2 * np.pi * offsets) ** 2
    floor = FLOOR + FLICKER * 1e5 / TOP
    assert ring["white"] == pytest.approx(4 * 2 * C0 ** 2 * floor / omega_squared,
                                          rel=1e-3, abs=0)
    assert ring["flicker"] == pytest.approx(4 * (2 * C0 * 2 / np.pi) ** 2 * excess(offsets)
                                            / omega_squared, rel=1e-3, abs=0)


def test_nmf_case_jitter():
    isf, frequency, differential, node = nmf_case()
    offsets = bd.grid()
    ring = bd.ring_phase_noise(offsets, isf, frequency, differential, node, CARRIER)
    jitter = bd.rms_jitter(offsets, (ring["white"] + ring["flicker"]) / (2 * np.pi * CARRIER) ** 2)

    # S_phi = A / f^2 + B (1/f - 1/TOP) / f^2, integrated from F1 to F2
    a = 4 * 2 * NODE_RMS_SQUARED * (FLOOR + FLICKER * 1e5 / TOP) / (2 * np.pi) ** 2
    b = 4 * 2 * NODE_MEAN ** 2 * FLICKER * 1e5 / (2 * np.pi) ** 2
    power = (a - b / TOP) * (1 / F1 - 1 / F2) + b / 2 * (1 / F1 ** 2 - 1 / F2 ** 2)
    assert jitter == pytest.approx(np.sqrt(power) / (2 * np.pi * CARRIER), rel=1e-3, abs=0)

    # Both parts weigh in, so a lost factor of 2 in either moves the total by 10% or more
    white = bd.rms_jitter(offsets, ring["white"]) ** 2
    assert 0.2 < white / bd.rms_jitter(offsets, ring["white"] + ring["flicker"]) ** 2 < 0.8


def test_nmf_mean_not_rms():
    isf, _, _, _ = nmf_case()
    x = np.arange(128) / 128
    mean, rms = bd.effective_isf(isf, np.maximum(np.sin(2 * np.pi * x), 0) ** 2)
    assert mean == pytest.approx(NODE_MEAN, rel=1e-3, abs=0)
    assert rms ** 2 == pytest.approx(NODE_RMS_SQUARED, rel=1e-3, abs=0)


def test_nmf_differential_source_has_no_mean():
    # Noise into PH0P and out of PH0N alike sees the differential ISF 2 C1 sin, so the
    # effective ISF 2 C1 sin |sin| has no mean, and mean(sin^4) = 3/8 for the floor
    isf, frequency, differential, node = nmf_case("budget_nmf_differential")
    offsets = np.array([1e5, 1e6, 1e7])
    ring = bd.ring_phase_noise(offsets, isf, frequency, differential, node, CARRIER)
    white = 4 * 4 * C1 ** 2 * 3 / 8 * (FLOOR + FLICKER * 1e5 / TOP) / (2 * np.pi * offsets) ** 2
    assert ring["white"] == pytest.approx(white, rel=1e-3, abs=0)
    assert np.all(ring["flicker"] < 1e-9 * ring["bound"])


@pytest.mark.parametrize("folder, message", [
    ("budget_nmf_short", "63 spectra, 64 expected"),
    ("budget_nmf_shifted", "other frequencies"),
])
def test_nmf_garbled_case_fails(folder, message):
    with pytest.raises(bd.BudgetError, match=message):
        nmf_case(folder)


def test_nmf_missing_node_spectra_fail(tmp_path):
    for name in ("budget_ring_noise.data", "budget_ring_noise_p.data"):
        (tmp_path / name).write_text((CASES / "budget_nmf" / name).read_text())
    with pytest.raises(bd.BudgetError, match="cannot read"):
        bd.read_ring_spectra(tmp_path, 64)


def test_nmf_isf_against_other_points_fails():
    isf, frequency, differential, node = nmf_case()
    with pytest.raises(bd.BudgetError, match="ISF at 127 points"):
        bd.ring_phase_noise(np.array([1e6]), isf[:-1], frequency, differential, node, CARRIER)


def synthetic_kicks(law, charge=0.5e-15, count=20, spacing=4):
    frequency = 2.9e9
    period = 1 / frequency
    kick_period = (spacing + 1 / count) * period
    kicks = 9e-9 + bd.KICK_CENTRE + kick_period * np.arange(count)
    time = np.arange(0, kicks[-1] + (spacing + 1) * period, period / 200)
    phase = 2 * np.pi * frequency * time + 0.3
    for kick in kicks:
        # The phase hit by a kick includes the steps of the kicks before it
        at = np.mod(np.interp(kick, time, phase) / (2 * np.pi), 1.0)
        phase = phase + np.where(time >= kick, charge * law(at), 0.0)
    return time, np.sin(phase), kicks, period


def test_isf_recovered_from_synthetic_kicks():
    law = lambda x: 0.04e15 * np.cos(2 * np.pi * x) + 0.01e15
    time, signal, kicks, period = synthetic_kicks(law)
    phases, sensitivity, measured = bd.isf_from_kicks(time, signal, kicks, 0.5e-15)
    assert measured == pytest.approx(period, rel=1e-6, abs=0)
    assert len(phases) == 20
    assert np.max(np.diff(phases)) < 0.1
    assert sensitivity == pytest.approx(law(phases), abs=0.002e15)


def test_isf_sign_follows_the_phase():
    # A kick that advances the output gives a positive sensitivity
    time, signal, kicks, _ = synthetic_kicks(lambda x: np.full_like(np.asarray(x), 0.03e15))
    _, sensitivity, _ = bd.isf_from_kicks(time, signal, kicks, 0.5e-15)
    assert np.all(sensitivity > 0.028e15)


def test_isf_refuses_a_large_kick():
    time, signal, kicks, _ = synthetic_kicks(lambda x: np.full_like(np.asarray(x), 0.03e15),
                                             charge=20e-15)
    with pytest.raises(bd.BudgetError, match="smaller charge"):
        bd.isf_from_kicks(time, signal, kicks, 20e-15)


def test_isf_refuses_kicks_outside_the_run():
    time, signal, kicks, _ = synthetic_kicks(lambda x: 0.0 * x)
    with pytest.raises(bd.BudgetError):
        bd.isf_from_kicks(time, signal, kicks + 1e-6, 0.5e-15)


# LOOP

def charge(model, state):
    # in units of C1, with C2 / C1 = a21 / a22 and C3 / C2 = a32 / a33
    c2 = model["a21"] / model["a22"]
    return state[0] + c2 * state[1] + c2 * model["a32"] / model["a33"] * state[2]


def test_filter_noise_keeps_charge():
    model = dict(LOOP)
    p2 = bd.loop_step(model, np.zeros(4), 0.0, np.array([0.0, 1e-3, 0.0]))
    assert p2[0] == pytest.approx(1e-3 * model["a21"] / (model["a21"] + model["a22"]))
    assert charge(model, p2) == pytest.approx(0, abs=1e-15)
    p3 = bd.loop_step(model, np.zeros(4), 0.0, np.array([0.0, 0.0, 1e-3]))
    assert p3[1] - p3[2] == pytest.approx(1e-3, rel=1e-9)
    assert p3[1] == pytest.approx(1e-3 * model["a32"] / (model["a32"] + model["a33"]))
    assert charge(model, p3) == pytest.approx(0, abs=1e-15)


def test_loop_tracks_the_reference_in_band():
    a, reference, noises = bd.loop_matrices(dict(LOOP))
    bd.check_stable(a)
    closed = bd.transfer(a, reference, np.array([1e3, 45e6]), LOOP["period"])
    assert abs(closed[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(1 - closed[0]) < 0.01
    assert abs(closed[1]) < 0.5


def test_bandwidth_what_if_scales_kappa():
    a, reference, _ = bd.loop_matrices(dict(LOOP))
    full = bd.closed_bandwidth(a, reference, LOOP["period"])
    scale = bd.scale_for_bandwidth(LOOP, 0.6 * full)
    assert 0 < scale < 1
    a, reference, _ = bd.loop_matrices(dict(LOOP, kappa=LOOP["kappa"] * scale))
    assert bd.closed_bandwidth(a, reference, LOOP["period"]) == pytest.approx(0.6 * full, rel=1e-6)


def test_bandwidth_what_if_above_the_loop_fails():
    a, reference, _ = bd.loop_matrices(dict(LOOP))
    full = bd.closed_bandwidth(a, reference, LOOP["period"])
    with pytest.raises(bd.BudgetError, match="lies outside"):
        bd.scale_for_bandwidth(LOOP, 1.5 * full)


def test_unstable_loop_fails():
    model = dict(LOOP, gain=5e10)
    a, _, _ = bd.loop_matrices(model)
    with pytest.raises(bd.BudgetError, match="unstable"):
        bd.check_stable(a)


# INPUTS

@pytest.mark.parametrize("name, message", [
    ("budget_inputs_missing.txt", "missing kappa"),
    ("budget_inputs_nan.txt", "not a finite number"),
    ("budget_inputs_garbled.txt", "not a 'key = value' line"),
])
def test_garbled_inputs_fail(name, message):
    with pytest.raises(bd.BudgetError, match=message):
        bd.read_inputs(CASES / name)


@pytest.mark.parametrize("name, count, message", [
    ("budget_spectra_negative.data", 2, "negative"),
    ("budget_spectra_short.data", 2, "other frequencies"),
    ("budget_spectra_ragged.data", 1, "columns"),
    ("budget_spectra_two.data", 3, "2 spectra, 3 expected"),
    ("no_such_file.data", 1, "cannot read"),
])
def test_garbled_spectra_fail(name, count, message):
    with pytest.raises(bd.BudgetError, match=message):
        bd.read_spectra(CASES / name, count)


def test_spectra_read_back():
    frequency, density = bd.read_spectra(CASES / "budget_spectra_two.data", 2)
    assert frequency == pytest.approx([1e5, 1e6, 1e7])
    assert density.shape == (2, 3)


def test_main_fails_on_an_empty_folder(tmp_path, capsys):
    assert bd.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
