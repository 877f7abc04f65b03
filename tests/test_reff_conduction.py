import numpy as np
import pytest

from umber_pulse import reff

PERIOD = 10e-9
VDD = 1.2
HELD = 0.1  # VTUNE - N3 before P3, volts

# Trapezoid of drop / gap: rise, top, fall (s). Its width at half height is
# rise / 2 + top + fall / 2, and at 30% of it 0.7 rise + top + 0.7 fall.
RISE, TOP, FALL = 0.2e-9, 0.4e-9, 0.3e-9
HALF_WIDTH = RISE / 2 + TOP + FALL / 2


def trapezoid(time, start):
    local = time - start
    rising = np.clip(local / RISE, 0.0, 1.0)
    falling = np.clip((RISE + TOP + FALL - local) / FALL, 0.0, 1.0)
    return np.minimum(rising, falling)


def shaped_periods(periods=5, step=1e-12):
    time = np.arange(0.0, periods * PERIOD, step)
    starts = 2e-9 + PERIOD * np.arange(periods)
    p3 = np.zeros_like(time)
    share = np.zeros_like(time)
    for start in starts:
        p3[(time >= start) & (time < start + 1.5e-9)] = VDD
        share += trapezoid(time, start + 0.05e-9)
    gap = np.full_like(time, HELD)
    drop = HELD * share
    current = drop / 4e3
    return time, p3, gap, drop, current


def test_conduction_time_is_the_width_at_half_height():
    time = np.arange(0.0, 3e-9, 1e-13)
    share = 0.8 * trapezoid(time, 1e-9)
    assert reff.conduction_time(time, share) == pytest.approx(HALF_WIDTH, rel=0.002)


def test_conduction_time_does_not_depend_on_the_peak():
    time = np.arange(0.0, 3e-9, 1e-13)
    small = reff.conduction_time(time, 0.05 * trapezoid(time, 1e-9))
    large = reff.conduction_time(time, 0.95 * trapezoid(time, 1e-9))
    assert small == pytest.approx(large, rel=1e-6)


def test_r3_on_time_of_shaped_pulses():
    # A level other than half the peak (30% or 70%) is off by 0.1 ns or more here.
    time, p3, gap, drop, current = shaped_periods()
    figures = reff.reff_figures(time, p3, gap, drop, current, VDD, settle=1e-9, periods=3)
    assert figures["r3_on_ns"] == pytest.approx(HALF_WIDTH * 1e9, abs=0.005)


def test_two_pulses_in_one_period_are_refused():
    time = np.arange(0.0, 4e-9, 1e-13)
    share = trapezoid(time, 0.5e-9) + trapezoid(time, 2.5e-9)
    with pytest.raises(reff.FigureError):
        reff.conduction_time(time, share)


def test_an_edge_that_crosses_half_height_twice_is_one_pulse():
    # A 5 ps wobble on the falling edge, as two runs on different time steps give
    time = np.arange(0.0, 3e-9, 1e-13)
    share = trapezoid(time, 1e-9)
    fall_mid = 1e-9 + RISE + TOP + FALL / 2
    wobble = (time > fall_mid + 2e-12) & (time < fall_mid + 5e-12)
    share[wobble] = 0.52
    assert reff.conduction_time(time, share) == pytest.approx(HALF_WIDTH + 5e-12, abs=2e-13)


def test_a_dip_below_a_quarter_of_the_peak_splits_the_pulse():
    time = np.arange(0.0, 3e-9, 1e-13)
    share = trapezoid(time, 1e-9)
    share[(time > 1.4e-9) & (time < 1.45e-9)] = 0.2
    with pytest.raises(reff.FigureError):
        reff.conduction_time(time, share)
