from pathlib import Path

import numpy as np
import pytest

from umber_pulse import loop_figures as lf

CASES = Path(__file__).parent / "cases"
N = 29
FREF = 100e6
TREF = 1.0 / FREF
VDD = 1.2


def ref_window(last=10, start=0.0):
    return start + TREF * np.arange(last + 1)


def output_edges(ppm=0.0, start=-TREF, stop=11 * TREF, phase=0.13e-9):
    period = 1.0 / (N * FREF * (1.0 + ppm * 1e-6))
    count = int((stop - start) / period)
    return start + phase + period * np.arange(count)


def trapezoid(time, spans, rise=50e-12, high=VDD):
    """Pulses crossing high/2 exactly at each span's start and end."""
    signal = np.zeros_like(time)
    for start, end in spans:
        shape = np.minimum((time - start) / rise, (end - time) / rise) + 0.5
        signal = np.maximum(signal, high * np.clip(shape, 0.0, 1.0))
    return signal


# FREQUENCY AND COUNT

@pytest.mark.parametrize("ppm", [50.0, -50.0, 100.0])
def test_lock_ppm(ppm):
    assert lf.lock_ppm(output_edges(ppm), ref_window(), N, FREF) == pytest.approx(abs(ppm), abs=0.05)


def test_count_clean_and_one_cycle_missing_or_extra():
    edges = output_edges()
    window = ref_window()
    error, counts = lf.count_error(edges, window, N)
    assert error == 0 and np.all(counts == N)

    missing = np.delete(edges, np.searchsorted(edges, 4.5 * TREF))
    error, counts = lf.count_error(missing, window, N)
    assert error == 1 and counts[4] == N - 1

    extra = np.sort(np.append(edges, 7.5 * TREF + 1e-12))
    error, counts = lf.count_error(extra, window, N)
    assert error == 1 and counts[7] == N + 1


def test_count_with_output_edges_on_the_ref_edges():
    edges = output_edges(phase=0.0)
    rng = np.random.default_rng(7)
    jittered = edges + rng.uniform(-1e-12, 1e-12, len(edges))
    assert lf.count_error(jittered, ref_window(), N)[0] == 0


def test_count_two_cycles_missing():
    edges = output_edges()
    pruned = np.delete(edges, np.searchsorted(edges, [2.3 * TREF, 2.6 * TREF]))
    assert lf.count_error(pruned, ref_window(), N)[0] == 2


# TIME INTERVAL ERROR

def test_tie_of_a_sinusoidal_modulation():
    edges = output_edges(phase=0.0, start=0.0)
    amplitude = 2e-12
    modulated = edges + amplitude * np.sin(2 * np.pi * FREF * edges)
    tie_pp, tie = lf.tie_pp(modulated, ref_window(), N)
    assert tie_pp == pytest.approx(2 * amplitude, rel=0.02)


def test_tie_of_a_step():
    edges = output_edges(phase=10e-12, start=0.0)
    stepped = np.where(edges > 3 * TREF, edges + 3e-12, edges)
    assert lf.tie_pp(stepped, ref_window(), N)[0] == pytest.approx(3e-12, rel=1e-6)


def test_tie_shows_a_frequency_error_as_a_ramp():
    edges = output_edges(ppm=20.0, phase=0.0, start=0.0)
    window_length = 10 * TREF
    assert lf.tie_pp(edges, ref_window(), N)[0] == pytest.approx(20e-6 * window_length, rel=0.02)


# PHASE CORRECTION

def settling(start, cycles=40, offset=0.3e-9):
    """Error falling linearly from start to nothing over 20 periods."""
    return offset + start * np.clip(1.0 - np.arange(cycles) / 20.0, 0.0, 1.0)


def test_correction_of_a_shrinking_error():
    errors = settling(50e-12)
    value, start = lf.correction(errors, 40, 10, 10)
    assert value == pytest.approx(50.0, abs=1e-9)
    assert start == pytest.approx(50e-12, rel=1e-9)


def test_correction_of_a_growing_error_is_negative():
    errors = 0.3e-9 + 50e-12 * np.concatenate([2.0 ** (np.arange(11) / 10), np.zeros(29)])
    value, start = lf.correction(errors, 40, 10, 10)
    assert value == pytest.approx(-100.0, abs=0.5)


def test_correction_sign_does_not_follow_the_step_sign():
    errors = settling(-50e-12)
    value, start = lf.correction(errors, 40, 10, 10)
    assert value == pytest.approx(50.0, abs=1e-9)
    assert start == pytest.approx(-50e-12, rel=1e-9)


def test_correction_against_a_given_settled_skew():
    errors = 0.2e-9 + 50e-12 * 0.8 ** np.arange(11)
    value, start = lf.correction(errors, 11, 10, 10, settled=0.2e-9)
    assert value == pytest.approx(100.0 * (1.0 - 0.8 ** 10), abs=1e-9)
    assert start == pytest.approx(50e-12, rel=1e-9)
    value, start = lf.correction(errors, 11, 10, 10, settled=0.19e-9)
    later = 0.2e-9 + 50e-12 * 0.8 ** 10 - 0.19e-9
    assert start == pytest.approx(60e-12, rel=1e-9)
    assert value == pytest.approx(100.0 * (1.0 - later / 60e-12), abs=1e-9)


def test_phase_errors_pair_each_ref_with_the_nearest_div():
    ref = TREF * np.arange(5) + 1e-9
    div = ref + np.array([50e-12, -30e-12, 10e-12, 0.0, -2e-12])
    assert np.allclose(lf.phase_errors(ref, div, 5), div - ref)
    with pytest.raises(lf.FigureError, match="no DIV edge"):
        lf.phase_errors(ref, np.delete(div, 2), 5)


# REFERENCE SPUR

def spur_case(upper, lower, step=None, seed=3):
    """Carrier at N x fref with sidebands of set amplitude, on an uneven grid."""
    fc = N * FREF
    rng = np.random.default_rng(seed)
    base = 1.0 / fc / 100
    steps = base * rng.uniform(0.5, 1.5, int(12 * TREF / base))
    time = np.cumsum(steps) - 0.5 * TREF
    signal = (np.sin(2 * np.pi * fc * time)
              + upper * np.sin(2 * np.pi * (fc + FREF) * time + 0.4)
              + lower * np.sin(2 * np.pi * (fc - FREF) * time + 1.1))
    return time, signal


def phase_modulated(beta, seed=5):
    fc = N * FREF
    rng = np.random.default_rng(seed)
    base = 1.0 / fc / 60
    time = np.cumsum(base * rng.uniform(0.5, 1.5, int(12 * TREF / base))) - 0.5 * TREF
    return time, np.sin(2 * np.pi * fc * time + beta * np.sin(2 * np.pi * FREF * time))


def test_spur_of_phase_modulation():
    # beta = 0.02 puts each sideband at J1/J0 = -40.0 dBc, and doubling beta adds 6 dB
    time, signal = phase_modulated(0.02)
    assert lf.spur_dbc(time, signal, ref_window(), N) == pytest.approx(-40.0, abs=1.0)
    time, signal = phase_modulated(0.04)
    assert lf.spur_dbc(time, signal, ref_window(), N) == pytest.approx(-34.0, abs=1.0)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.002), (0.002, 0.01)])
def test_spur_takes_the_worse_sideband(upper, lower):
    time, signal = spur_case(upper, lower)
    assert lf.spur_dbc(time, signal, ref_window(), N) == pytest.approx(-40.0, abs=1.0)


def test_spur_of_a_limited_waveform():
    time, signal = phase_modulated(0.02)
    limited = np.tanh(4.0 * signal)
    assert lf.spur_dbc(time, limited, ref_window(), N) == pytest.approx(-40.0, abs=1.0)


def test_spur_floor_of_a_grid_refined_every_period():
    # ngspice shortens its steps at every PFD and pulse edge, so the grid itself repeats at fref
    fc = N * FREF
    step = 1.0 / fc / 50
    phase = np.arange(0.0, TREF, step)
    fine = phase < 1e-9
    one_period = np.concatenate([np.arange(0.0, 1e-9, step / 10), phase[~fine]])
    time = np.concatenate([k * TREF + one_period for k in range(-1, 12)])
    signal = np.tanh(3.0 * np.sin(2 * np.pi * fc * time))
    assert lf.spur_dbc(time, signal, ref_window(), N) < -60.0


def test_spur_without_carrier_fails():
    time, signal = phase_modulated(0.02)
    with pytest.raises(lf.FigureError, match="carrier"):
        lf.spur_dbc(time, np.zeros_like(signal), ref_window(), N)
    wrong = np.sin(2 * np.pi * 1.7e9 * time)
    with pytest.raises(lf.FigureError, match="carrier"):
        lf.spur_dbc(time, wrong, ref_window(), N)


# PULSE GAPS

def pulse_trains(activity=(-0.3e-9, 0.6e-9), p2=(3e-9, 5e-9), p3=(6e-9, 6.7e-9), periods=13,
                 changes=None):
    trains = {"activity": [], "p2": [], "p3": []}
    for k in range(-1, periods):
        for name, (start, end) in (("activity", activity), ("p2", p2), ("p3", p3)):
            if changes and (k, name) in changes:
                start, end = changes[(k, name)]
            trains[name].append((k * TREF + start, k * TREF + end))
    return {name: np.array(spans) for name, spans in trains.items()}


def test_gaps_of_known_pulses():
    trains = pulse_trains()
    least, gaps = lf.pulse_gaps(trains["activity"], trains["p2"], trains["p3"], ref_window())
    assert least == pytest.approx(1.0e-9)
    assert np.allclose(gaps[:3], [2.4e-9, 1.0e-9, 3.0e-9])
    assert len(gaps) == 30


def test_overlap_gives_a_negative_gap():
    trains = pulse_trains(p2=(0.4e-9, 5e-9))
    least = lf.pulse_gaps(trains["activity"], trains["p2"], trains["p3"], ref_window())[0]
    assert least == pytest.approx(-0.2e-9)


@pytest.mark.parametrize("p2, p3, expected", [
    ((1.0e-9, 5e-9), (6e-9, 6.7e-9), 0.4e-9),
    ((3.0e-9, 5e-9), (5.3e-9, 6.0e-9), 0.3e-9),
    ((3.0e-9, 5e-9), (6e-9, 9.5e-9), 0.2e-9),
])
def test_least_gap_found_in_every_position(p2, p3, expected):
    trains = pulse_trains(p2=p2, p3=p3)
    least = lf.pulse_gaps(trains["activity"], trains["p2"], trains["p3"], ref_window())[0]
    assert least == pytest.approx(expected)


@pytest.mark.parametrize("period", [0, 4, 9])
def test_least_gap_found_in_any_period(period):
    changes = {(period, "p3"): (5.5e-9, 6.2e-9)}
    trains = pulse_trains(changes=changes)
    least = lf.pulse_gaps(trains["activity"], trains["p2"], trains["p3"], ref_window())[0]
    assert least == pytest.approx(0.5e-9)


def test_merged_activity():
    up = np.array([[0.0, 1.0], [10.0, 10.5]])
    down = np.array([[0.7, 1.2], [9.5, 10.2]])
    assert np.allclose(lf.merge_intervals(up, down), [[0.0, 1.2], [9.5, 10.5]])


# WHOLE RUN

def write_loop_run(path, ppm=0.0, start_error=50e-12, cycles=40, extra=0.0, drop=None, stop=None,
                   decay=0.8, offset=0.2e-9, p3_start=6e-9):
    """A run in the loop bench's wrdata layout, with known figures."""
    fc = N * FREF * (1.0 + ppm * 1e-6)
    stop = stop if stop is not None else (cycles + 0.5) * TREF
    time = np.arange(0.0, stop, 1.0 / (N * FREF) / 50)
    out = 0.4 * np.tanh(3.0 * np.sin(2 * np.pi * fc * time + 0.3))
    if drop is not None:
        out = np.where(np.abs(time - drop) < 0.6 / fc, -0.4, out)
    ref_edges = 1e-9 + TREF * np.arange(cycles + 1)
    errors = offset + start_error * decay ** np.arange(cycles + 1)
    ref = trapezoid(time, [(edge, edge + TREF / 2) for edge in ref_edges], rise=100e-12)
    div = trapezoid(time, [(edge + error, edge + error + TREF / 2)
                           for edge, error in zip(ref_edges, errors)])
    up = trapezoid(time, [(edge, edge + offset + 0.35e-9) for edge in ref_edges])
    dn = trapezoid(time, [(edge + offset, edge + offset + 0.35e-9) for edge in ref_edges])
    p2 = trapezoid(time, [(edge + 3e-9, edge + 5e-9) for edge in ref_edges])
    p3 = trapezoid(time, [(edge + p3_start, edge + p3_start + 0.69e-9) for edge in ref_edges])
    vectors = [out, ref, div, up, dn, p2, p3]
    if extra:
        vectors.append(np.full_like(time, extra))
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


def run_main(path, capsys, *extra):
    arguments = ["--data", str(path), "--n", str(N), "--fref", "100e6", "--vdd", "1.2",
                 "--cycles", "40", "--last", "10", "--start-error-ps", "50", *extra]
    code = lf.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_whole_run(tmp_path, capsys):
    path = write_loop_run(tmp_path / "loop.data", ppm=30.0, extra=0.55)
    code, figures, error = run_main(path, capsys)
    assert code == 0, error
    assert list(figures) == ["lock_ppm", "count_error", "tie_pp_ps", "spur_dbc", "gap_ps",
                             "start_error_ps", "correction_pct", "settled_ps", "previous_settled_ps"]
    assert figures["lock_ppm"] == pytest.approx(30.0, abs=1.0)
    assert figures["count_error"] == 0
    assert figures["tie_pp_ps"] == pytest.approx(30e-6 * 10 * TREF * 1e12, rel=0.05)
    assert figures["start_error_ps"] == pytest.approx(50.0, abs=0.1)
    assert figures["correction_pct"] == pytest.approx(100.0 * (1.0 - 0.8 ** 10), abs=0.1)
    assert figures["spur_dbc"] < -80.0
    assert figures["gap_ps"] == pytest.approx(1000.0, abs=0.5)
    assert figures["settled_ps"] == pytest.approx(200.0 + 50.0 * np.mean(0.8 ** np.arange(30, 40)), abs=0.1)
    assert figures["previous_settled_ps"] == pytest.approx(200.0 + 50.0 * np.mean(0.8 ** np.arange(20, 30)),
                                                           abs=0.1)


def test_whole_run_with_a_dropped_cycle(tmp_path, capsys):
    path = write_loop_run(tmp_path / "loop.data", drop=1e-9 + 35.5 * TREF)
    code, figures, error = run_main(path, capsys)
    assert code == 0, error
    assert figures["count_error"] == 1


def test_start_error_far_from_the_step_fails(tmp_path, capsys):
    path = write_loop_run(tmp_path / "loop.data", start_error=5e-12)
    code, figures, error = run_main(path, capsys)
    assert code == 1 and "start error" in error


def test_run_too_short_fails(tmp_path, capsys):
    path = write_loop_run(tmp_path / "loop.data", stop=39.5 * TREF)
    code, figures, error = run_main(path, capsys)
    assert code == 1 and "REF has" in error


def test_flat_reference_fails(tmp_path, capsys):
    path = tmp_path / "flat.data"
    time = np.linspace(0.0, 400e-9, 200)
    np.savetxt(path, np.column_stack([time, np.sin(1e9 * time)] + [time, np.zeros_like(time)] * 6))
    code, figures, error = run_main(path, capsys)
    assert code == 1 and "REF never rises" in error


@pytest.mark.parametrize("name", ["garbled_text.data", "garbled_ragged.data", "garbled_empty.data",
                                  "garbled_backwards.data", "no_such_file.data"])
def test_garbled_or_missing_file_fails(name, capsys):
    code, figures, error = run_main(CASES / name, capsys)
    assert code == 1 and error.startswith("loop_figures:") and not figures


def test_command_line_exit_code(tmp_path):
    import os
    import subprocess
    import sys
    path = write_loop_run(tmp_path / "loop.data")
    environment = dict(os.environ, PYTHONPATH=str(Path(__file__).parents[1] / "python"))
    command = [sys.executable, "-m", "umber_pulse.loop_figures", "--data", str(path), "--n", "29"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert "lock_ppm = " in result.stdout
    result = subprocess.run(command[:4] + [str(CASES / "garbled_ragged.data"), "--n", "29"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "ragged" in result.stderr


# TRANSISTOR PAIR

def run_pair(plus, minus, capsys, *extra):
    arguments = ["--data", str(plus), "--minus", str(minus), "--n", str(N), "--cycles", "11",
                 "--last", "10", "--start-error-ps", "50", *extra]
    code = lf.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_pair_known_answer():
    # Lock skew 230 ps, starts 60 ps either side of it, decay 0.7 a period
    steps = 0.7 ** np.arange(11)
    plus = 230e-12 + 60e-12 * steps
    minus = 230e-12 - 60e-12 * steps
    pair = lf.pair_response(plus, minus, 10)
    assert pair["correction_pct"] == pytest.approx(100.0 * (1.0 - 0.7 ** 10))
    assert pair["lock_skew"] == pytest.approx(230e-12)
    assert pair["start_plus"] == pytest.approx(60e-12)
    assert pair["start_minus"] == pytest.approx(-60e-12)
    assert np.allclose(pair["response"], steps)


def test_pair_common_drift_cancels_in_the_correction():
    # A transient shared by both runs leaves the difference and the correction alone
    steps = 0.8 ** np.arange(11)
    drift = 15e-12 * (1.0 - 0.5 ** np.arange(11))
    pair = lf.pair_response(100e-12 + 50e-12 * steps + drift, 100e-12 - 50e-12 * steps + drift, 10)
    assert pair["correction_pct"] == pytest.approx(100.0 * (1.0 - 0.8 ** 10))


def test_pair_that_grows_has_a_negative_correction():
    steps = 1.05 ** np.arange(11)
    pair = lf.pair_response(50e-12 * steps, -50e-12 * steps, 10)
    assert pair["correction_pct"] == pytest.approx(100.0 * (1.0 - 1.05 ** 10))
    assert pair["correction_pct"] < 0


def test_pair_that_does_not_move_fails():
    with pytest.raises(lf.FigureError):
        lf.pair_response(np.full(11, 50e-12), np.full(11, -50e-12), 10)
    with pytest.raises(lf.FigureError):
        lf.pair_response(np.full(11, 50e-12), np.full(11, 50e-12), 10)


def test_step_error_known_answer():
    response = 0.8 ** np.arange(11)
    model = 300e-12 + 40e-12 * 0.7 ** np.arange(41)
    expected = 100.0 * np.max(np.abs(0.8 ** np.arange(11) - 0.7 ** np.arange(11)))
    assert lf.step_error(response, model, 300e-12) == pytest.approx(expected)
    # The model's start error sets its scale, so its sign and size drop out
    flipped = 300e-12 - 90e-12 * 0.7 ** np.arange(41)
    assert lf.step_error(response, flipped, 300e-12) == pytest.approx(expected)
    assert lf.step_error(response, 0.8 ** np.arange(11), 0.0) == pytest.approx(0.0)


def test_pair_whole_runs(tmp_path, capsys):
    plus = write_loop_run(tmp_path / "plus.data", cycles=11, start_error=50e-12)
    minus = write_loop_run(tmp_path / "minus.data", cycles=11, start_error=-50e-12)
    model = write_loop_run(tmp_path / "model.data", cycles=40, start_error=50e-12, decay=0.75, offset=0.3e-9)
    code, figures, error = run_pair(plus, minus, capsys, "--model", str(model))
    assert code == 0, error
    assert list(figures) == ["count_error", "correction_pct", "spur_dbc", "gap_ps", "start_error_plus_ps",
                             "start_error_minus_ps", "lock_skew_ps", "step_error_pct"]
    assert figures["count_error"] == 0
    assert figures["correction_pct"] == pytest.approx(100.0 * (1.0 - 0.8 ** 10), abs=0.1)
    assert figures["start_error_plus_ps"] == pytest.approx(50.0, abs=0.1)
    assert figures["start_error_minus_ps"] == pytest.approx(-50.0, abs=0.1)
    assert figures["lock_skew_ps"] == pytest.approx(200.0, abs=0.1)
    steps = np.arange(11)
    expected = 100.0 * np.max(np.abs(0.8 ** steps - 0.75 ** steps))
    assert figures["step_error_pct"] == pytest.approx(expected, abs=0.2)
    assert figures["gap_ps"] == pytest.approx(1000.0, abs=0.5)


@pytest.mark.parametrize("dropped", ["plus", "minus"])
def test_pair_takes_the_worse_count(tmp_path, capsys, dropped):
    runs = {}
    for name, sign in (("plus", 1), ("minus", -1)):
        drop = 1e-9 + 5.5 * TREF if name == dropped else None
        runs[name] = write_loop_run(tmp_path / f"{name}.data", cycles=11, start_error=sign * 50e-12, drop=drop)
    code, figures, error = run_pair(runs["plus"], runs["minus"], capsys)
    assert code == 0, error
    assert figures["count_error"] == 1


@pytest.mark.parametrize("early", ["plus", "minus"])
def test_pair_takes_the_smaller_gap(tmp_path, capsys, early):
    runs = {}
    for name, sign in (("plus", 1), ("minus", -1)):
        p3_start = 5.8e-9 if name == early else 6e-9
        runs[name] = write_loop_run(tmp_path / f"{name}.data", cycles=11, start_error=sign * 50e-12,
                                    p3_start=p3_start)
    code, figures, error = run_pair(runs["plus"], runs["minus"], capsys)
    assert code == 0, error
    # P3 moved 200 ps earlier leaves 800 ps after P2
    assert figures["gap_ps"] == pytest.approx(800.0, abs=0.5)


def test_pair_started_off_the_step_fails(tmp_path, capsys):
    plus = write_loop_run(tmp_path / "plus.data", cycles=11, start_error=10e-12)
    minus = write_loop_run(tmp_path / "minus.data", cycles=11, start_error=-5e-12)
    code, figures, error = run_pair(plus, minus, capsys)
    assert code == 1 and "start error" in error


def test_pair_off_its_own_lock_skew_keeps_its_figures(tmp_path, capsys):
    # Both runs 30 ps late against the skew the bench expected: the pair still spans 100 ps
    plus = write_loop_run(tmp_path / "plus.data", cycles=11, start_error=80e-12)
    minus = write_loop_run(tmp_path / "minus.data", cycles=11, start_error=-20e-12)
    code, figures, error = run_pair(plus, minus, capsys)
    assert code == 0, error
    assert figures["start_error_plus_ps"] == pytest.approx(80.0, abs=0.1)
    assert figures["start_error_minus_ps"] == pytest.approx(-20.0, abs=0.1)
    assert figures["correction_pct"] == pytest.approx(100.0 * (1.0 - 0.8 ** 10), abs=0.1)


def test_pair_with_a_garbled_run_fails(tmp_path, capsys):
    plus = write_loop_run(tmp_path / "plus.data", cycles=11, start_error=50e-12)
    code, figures, error = run_pair(plus, CASES / "garbled_ragged.data", capsys)
    assert code == 1 and error.startswith("loop_figures:") and not figures
