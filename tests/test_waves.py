from pathlib import Path

import numpy as np
import pytest

from umber_pulse.waves import (WaveError, crossings, differential_crossings, high_intervals,
                               read_wrdata)

CASES = Path(__file__).parent / "cases"


# READING

@pytest.mark.parametrize("name", ["plain_pairs.data", "named_pairs.data", "named_single_scale.data"])
def test_reads_every_layout(name):
    waves = read_wrdata(CASES / name)
    assert np.allclose(waves.time, [0.0, 1e-12, 2e-12])
    assert np.allclose(waves[0], [1.0, 1.1, 1.2])
    assert np.allclose(waves[1], [0.0, 0.5, 1.0])


def test_repeated_time_keeps_one_row():
    waves = read_wrdata(CASES / "repeated_time.data")
    assert np.allclose(waves.time, [0.0, 1e-12, 2e-12])
    assert np.allclose(waves[1], [0.0, 0.5, 1.0])


def test_header_names():
    waves = read_wrdata(CASES / "named_pairs.data")
    assert waves.names == ["v(a)-v(b)", "v(b)"]
    assert np.allclose(waves["v(b)"], [0.0, 0.5, 1.0])


@pytest.mark.parametrize("name, message", [
    ("garbled_text.data", "not a number"),
    ("garbled_ragged.data", "ragged"),
    ("garbled_empty.data", "empty"),
    ("garbled_backwards.data", "backwards"),
    ("garbled_short.data", "data rows"),
    ("garbled_time_columns.data", "differs"),
    ("garbled_odd_columns.data", "odd column count"),
    ("no_such_file.data", "cannot read"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / name)


# CROSSINGS

def test_rising_and_falling_on_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(time, signal, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, signal, 0.25, "fall"), [1.75, 3.75])


def test_differential_crossing_through_zero():
    time = np.linspace(0.0, 0.9e-9, 901)
    positive = 0.6 + 0.2 * np.sin(2 * np.pi * 2e9 * time)
    negative = 0.6 - 0.2 * np.sin(2 * np.pi * 2e9 * time)
    rises = differential_crossings(time, positive, negative, "rise")
    falls = differential_crossings(time, positive, negative, "fall")
    assert np.allclose(rises, [0.5e-9], atol=1e-15)
    assert np.allclose(falls, [0.25e-9, 0.75e-9], atol=1e-15)


def test_hysteresis_ignores_chatter():
    time = np.arange(8.0)
    signal = np.array([-1.0, 0.05, -0.05, 0.05, 1.0, 1.0, -1.0, -1.0])
    assert len(crossings(time, signal, 0.0, "rise")) == 2
    single = crossings(time, signal, 0.0, "rise", hysteresis=0.2)
    assert np.allclose(single, [2.5])


def test_high_intervals_open_at_both_ends():
    time = np.arange(7.0)
    signal = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    spans = high_intervals(time, signal, 0.5)
    assert np.isnan(spans[0, 0]) and spans[0, 1] == pytest.approx(1.5)
    assert spans[1, 0] == pytest.approx(3.5) and np.isnan(spans[1, 1])
