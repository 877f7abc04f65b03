import argparse
import sys

import numpy as np

from umber_pulse.waves import WaveError, crossings, high_intervals, read_wrdata

LOOP_VECTORS = ("out", "ref", "div", "up", "dn", "p2", "p3")


class FigureError(Exception):
    pass


# WINDOW

def reference_window(ref_edges, cycles, last):
    """REF rising edges that bound the last `last` of `cycles` periods.

    Period k runs from REF edge k to edge k + 1, counted from the first
    edge in the run, so the run must reach edge number `cycles`.
    """
    if not 0 < last <= cycles:
        raise FigureError(f"--last {last} must lie between 1 and --cycles {cycles}")
    if len(ref_edges) < cycles + 1:
        raise FigureError(f"REF has {len(ref_edges)} rising edges, {cycles + 1} are needed "
                          f"to close {cycles} periods (run a little past the last edge)")
    return np.asarray(ref_edges[cycles - last:cycles + 1], dtype=float)


def _inside(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


# FREQUENCY AND COUNT

def lock_ppm(out_edges, window, n, fref):
    """Frequency error of the output against N x fref, in ppm.

    The mean frequency is taken from the first to the last output rising
    edge inside the window of REF edges.
    """
    edges = _inside(out_edges, window[0], window[-1])
    if len(edges) < 2:
        raise FigureError("fewer than two output edges inside the window")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return abs(frequency / (n * fref) - 1.0) * 1e6


def count_error(out_edges, window, n, data_start=-np.inf):
    """Worst |output cycles in one REF period - N| over the window.

    The counting gates are the REF periods moved by a fixed fraction of an
    output period so that their boundaries fall midway between output edges.
    An output edge that sits on a REF edge would otherwise be counted in one
    period or the next by a picosecond of jitter, showing N - 1 and N + 1 in
    a clean lock.  The shift is the same for every period and is less than
    one output period, so it leaves every real count unchanged.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    period = (window[-1] - window[0]) / (len(window) - 1) / n
    inside = _inside(out_edges, window[0], window[-1])
    if len(inside) == 0:
        raise FigureError("no output edge inside the window")
    offsets = np.concatenate([_inside(out_edges, window[k], window[k + 1]) - window[k]
                              for k in range(len(window) - 1)])
    phase = np.angle(np.mean(np.exp(2j * np.pi * offsets / period)))
    shift = (phase / (2 * np.pi) - 0.5) % 1.0 * period - period
    gates = window + shift
    if gates[0] < data_start:
        raise FigureError("the first counting gate opens before the run starts")
    counts = np.histogram(out_edges, bins=gates)[0]
    return int(np.max(np.abs(counts - n))), counts


# TIME INTERVAL ERROR

def tie_pp(out_edges, window, n):
    """Peak-to-peak time interval error of the output over the window.

    The ideal clock has a period of exactly 1 / (N x mean REF frequency in
    the window) and its phase is the least-squares fit to the output edges.
    Its frequency is not fitted, so a residual frequency error of the output
    shows up as a ramp in the TIE, which is what a PLL must be judged on.
    """
    edges = _inside(out_edges, window[0], window[-1])
    if len(edges) < 2:
        raise FigureError("fewer than two output edges inside the window")
    period = (window[-1] - window[0]) / (len(window) - 1) / n
    ideal = np.arange(len(edges)) * period
    offset = np.mean(edges - ideal)
    tie = edges - ideal - offset
    return float(tie.max() - tie.min()), tie


# PHASE CORRECTION

def phase_errors(ref_edges, div_edges, count):
    """DIV rising edge minus REF rising edge for the first `count` periods.

    Each REF edge is paired with the DIV edge nearest to it, which must lie
    within half a REF period.
    """
    ref_edges = np.asarray(ref_edges[:count], dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) == 0:
        raise FigureError("DIV never rises")
    half = 0.5 * np.median(np.diff(ref_edges)) if len(ref_edges) > 1 else np.inf
    position = np.clip(np.searchsorted(div_edges, ref_edges), 1, len(div_edges) - 1)
    if len(div_edges) == 1:
        nearest = np.zeros(len(ref_edges), dtype=int)
    else:
        before = div_edges[position - 1]
        after = div_edges[position]
        nearest = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges),
                           position - 1, position)
    errors = div_edges[nearest] - ref_edges
    missing = np.nonzero(np.abs(errors) > half)[0]
    if len(missing):
        raise FigureError(f"no DIV edge within half a period of REF edge {missing[0]}")
    return errors


def correction(errors, cycles, last, after, settled=None):
    """Share of the start phase error removed after `after` REF periods, in %.

    The error of each period is taken from its settled value, the mean over
    the last `last` of `cycles` periods unless `settled` gives it.  A run that
    starts in lock and lasts only ten periods takes it from the lock phase
    found before the run.  A positive result means the loop moved the phase
    the right way.
    """
    if not 0 < after < len(errors):
        raise FigureError(f"--after {after} needs that many REF periods and one more")
    if settled is None:
        settled = np.mean(errors[cycles - last:cycles])
    start = errors[0] - settled
    later = errors[after] - settled
    if start == 0.0:
        raise FigureError("start phase error is zero, correction is undefined")
    return 100.0 * (1.0 - abs(later) / abs(start)), start


# REFERENCE SPUR

def blackman_harris(count):
    x = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def spur_dbc(time, signal, window, n, points_per_cycle=64):
    """Worst reference sideband against the carrier, in dBc.

    The output over the window is resampled uniformly by linear
    interpolation (points_per_cycle samples an output period), weighted by a
    four-term Blackman-Harris window and transformed.  The window holds a
    whole number of REF periods, so the carrier falls on bin N x periods and
    the sidebands exactly `periods` bins away.  Each line is the power summed
    over the window's main lobe (four bins either side of its peak).
    """
    periods = len(window) - 1
    count = points_per_cycle * n * periods
    samples_time = window[0] + (window[-1] - window[0]) * np.arange(count) / count
    time = np.asarray(time, dtype=float)
    if samples_time[0] < time[0] or samples_time[-1] > time[-1]:
        raise FigureError("output waveform does not cover the window")
    samples = np.interp(samples_time, time, signal)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * blackman_harris(count))) ** 2
    lobe = 4

    # CARRIER
    expected = n * periods
    search = slice(expected - periods // 2, expected + periods // 2 + 1)
    carrier_bin = search.start + int(np.argmax(spectrum[search]))
    strongest = int(np.argmax(spectrum[lobe + 1:])) + lobe + 1
    if spectrum[carrier_bin] <= 0.0 or abs(strongest - carrier_bin) > lobe:
        raise FigureError(f"no carrier near {n} x fref: the strongest line is at bin "
                          f"{strongest}, expected {expected}")

    def power(center):
        return spectrum[max(center - lobe, 0):center + lobe + 1].sum()

    carrier = power(carrier_bin)
    sidebands = [power(carrier_bin - periods), power(carrier_bin + periods)]
    worst = max(sidebands)
    if worst <= 0.0:
        return -300.0
    return 10.0 * np.log10(worst / carrier)


# PULSE GAPS

def merge_intervals(*groups):
    spans = sorted((tuple(span) for group in groups for span in group),
                   key=lambda span: -np.inf if np.isnan(span[0]) else span[0])
    merged = []
    for start, end in spans:
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return np.array(merged).reshape(-1, 2)


def pulse_gaps(activity, p2, p3, window):
    """Least gap between PFD activity, P2, P3 and the next activity.

    Every activity span that starts inside the window moved back by half a
    REF period is followed by the first P2 that starts after it, the first
    P3 that starts after that P2, and the next activity span.  A negative gap
    is an overlap.
    """
    period = (window[-1] - window[0]) / (len(window) - 1)
    half = 0.5 * period
    activity = np.asarray(activity, dtype=float).reshape(-1, 2)
    p2 = np.asarray(p2, dtype=float).reshape(-1, 2)
    p3 = np.asarray(p3, dtype=float).reshape(-1, 2)
    chosen = np.nonzero((activity[:, 0] >= window[0] - half) &
                        (activity[:, 0] < window[-1] - half))[0]
    if len(chosen) == 0:
        raise FigureError("no PFD activity inside the window")
    gaps = []
    for index in chosen:
        if index + 1 >= len(activity):
            raise FigureError("the run ends before the next PFD activity")
        span = activity[index]
        following = activity[index + 1]
        if not 0.5 * period < following[0] - span[0] < 1.5 * period:
            raise FigureError(f"PFD activity at {span[0]:.4e} s is not followed one period later")
        later_p2 = np.nonzero(p2[:, 0] > span[0])[0]
        if len(later_p2) == 0:
            raise FigureError(f"no P2 pulse after the activity at {span[0]:.4e} s")
        pulse2 = p2[later_p2[0]]
        later_p3 = np.nonzero(p3[:, 0] > pulse2[0])[0]
        if len(later_p3) == 0:
            raise FigureError(f"no P3 pulse after the P2 pulse at {pulse2[0]:.4e} s")
        pulse3 = p3[later_p3[0]]
        needed = [span[1], pulse2[1], pulse3[1], following[0]]
        if np.any(np.isnan(needed)):
            raise FigureError("a pulse in the window is cut by the start or end of the run")
        gaps += [pulse2[0] - span[1], pulse3[0] - pulse2[1], following[0] - pulse3[1]]
    return float(min(gaps)), np.array(gaps)


# WHOLE RUN

def run_edges(waves, vdd):
    """Output, REF and DIV rising edges and the UP/DN, P2 and P3 spans of a loop run."""
    if len(waves.values) < len(LOOP_VECTORS):
        raise FigureError(f"{len(waves.values)} vectors, the loop run writes at least "
                          f"{len(LOOP_VECTORS)} ({' '.join(LOOP_VECTORS)})")
    time = waves.time
    out, ref, div, up, dn, p2, p3 = waves.values[:len(LOOP_VECTORS)]
    swing = np.max(out) - np.min(out)
    hysteresis = 0.1 * vdd

    def edges(name, signal, threshold, spread):
        found = crossings(time, signal, threshold, "rise", spread)
        if len(found) == 0:
            raise FigureError(f"{name} never rises through {threshold:g} V")
        return found

    run = {
        "time": time,
        "out": out,
        "out_edges": edges("the output", out, 0.0, 0.05 * swing),
        "ref_edges": edges("REF", ref, vdd / 2, hysteresis),
        "div_edges": edges("DIV", div, vdd / 2, hysteresis),
    }
    intervals = {}
    for name, signal in (("UP", up), ("DN", dn), ("P2", p2), ("P3", p3)):
        intervals[name] = high_intervals(time, signal, vdd / 2, hysteresis)
    for name in ("P2", "P3"):
        if len(intervals[name]) == 0:
            raise FigureError(f"{name} never rises through {vdd / 2:g} V")
    run["activity"] = merge_intervals(intervals["UP"], intervals["DN"])
    if len(run["activity"]) == 0:
        raise FigureError("neither UP nor DN ever rises")
    run["p2"] = intervals["P2"]
    run["p3"] = intervals["P3"]
    return run


def window_figures(run, n, fref, cycles, last):
    window = reference_window(run["ref_edges"], cycles, last)
    return {
        "lock_ppm": lock_ppm(run["out_edges"], window, n, fref),
        "count_error": count_error(run["out_edges"], window, n, run["time"][0])[0],
        "tie_pp_ps": tie_pp(run["out_edges"], window, n)[0] * 1e12,
        "spur_dbc": spur_dbc(run["time"], run["out"], window, n),
        "gap_ps": pulse_gaps(run["activity"], run["p2"], run["p3"], window)[0] * 1e12,
    }


def loop_figures(waves, n, fref, vdd, cycles, last, after=10, settled=None):
    run = run_edges(waves, vdd)
    errors = phase_errors(run["ref_edges"], run["div_edges"], cycles)
    correction_pct, start = correction(errors, cycles, last, after, settled)
    figures = window_figures(run, n, fref, cycles, last)
    figures["start_error_ps"] = start * 1e12
    figures["correction_pct"] = correction_pct
    figures["settled_ps"] = np.mean(errors[cycles - last:cycles]) * 1e12
    if cycles >= 2 * last:
        figures["previous_settled_ps"] = np.mean(errors[cycles - 2 * last:cycles - last]) * 1e12
    return figures


# TRANSISTOR PAIR

def pair_response(errors_plus, errors_minus, after):
    """Correction and lock skew of two runs started either side of lock.

    Both runs start from the same state but for the REF phase, so in a linear
    loop their phase errors about the unknown lock skew s decay by the same
    factor a(k), and their difference d(k) = a(k) d(0) holds no s.  The
    correction is 100 (1 - |d(after)| / |d(0)|), and s follows from either
    run: e(after) - s = a (e(0) - s).
    """
    errors_plus = np.asarray(errors_plus, dtype=float)
    errors_minus = np.asarray(errors_minus, dtype=float)
    if not 0 < after < min(len(errors_plus), len(errors_minus)):
        raise FigureError(f"--after {after} needs that many REF periods and one more in both runs")
    difference = errors_plus[:after + 1] - errors_minus[:after + 1]
    if difference[0] == 0.0:
        raise FigureError("both runs start at the same phase error, the pair is undefined")
    response = difference / difference[0]
    decay = response[after]
    if abs(1.0 - decay) < 1e-3:
        raise FigureError("the pair did not move towards lock, its lock skew is undefined")
    skew = (errors_plus[after] - decay * errors_plus[0]) / (1.0 - decay)
    return {
        "correction_pct": 100.0 * (1.0 - abs(decay)),
        "lock_skew": skew,
        "start_plus": errors_plus[0] - skew,
        "start_minus": errors_minus[0] - skew,
        "response": response,
    }


def step_error(response, model_errors, model_settled):
    """Largest difference of two normalised phase-step responses, in %.

    The model's response is its phase error less its settled skew, over its
    start error, taken at the same REF edges as the transistor response.
    """
    model_errors = np.asarray(model_errors[:len(response)], dtype=float)
    if len(model_errors) < len(response):
        raise FigureError("the model run is shorter than the transistor response")
    model_start = model_errors[0] - model_settled
    if model_start == 0.0:
        raise FigureError("the model run starts in lock, its step response is undefined")
    model_response = (model_errors - model_settled) / model_start
    return 100.0 * float(np.max(np.abs(np.asarray(response) - model_response)))


def pair_figures(plus, minus, n, fref, vdd, cycles, last, after=10, model=None,
                 model_cycles=40, model_last=10):
    worst = {}
    errors = []
    for waves in (plus, minus):
        run = run_edges(waves, vdd)
        figures = window_figures(run, n, fref, cycles, last)
        for name, pick in (("count_error", max), ("spur_dbc", max), ("gap_ps", min)):
            worst[name] = figures[name] if name not in worst else pick(worst[name], figures[name])
        errors.append(phase_errors(run["ref_edges"], run["div_edges"], after + 1))
    pair = pair_response(errors[0], errors[1], after)
    result = {
        "count_error": worst["count_error"],
        "correction_pct": pair["correction_pct"],
        "spur_dbc": worst["spur_dbc"],
        "gap_ps": worst["gap_ps"],
        "start_error_plus_ps": pair["start_plus"] * 1e12,
        "start_error_minus_ps": pair["start_minus"] * 1e12,
        "lock_skew_ps": pair["lock_skew"] * 1e12,
    }
    if model is not None:
        model_run = run_edges(model, vdd)
        model_errors = phase_errors(model_run["ref_edges"], model_run["div_edges"], model_cycles)
        settled = np.mean(model_errors[model_cycles - model_last:model_cycles])
        result["step_error_pct"] = step_error(pair["response"], model_errors, settled)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umber_pulse.loop_figures",
                                     description="Lock, TIE, spur and pulse-gap figures of a loop run.")
    parser.add_argument("--data", required=True, help="wrdata file of the loop run (with --minus, the run started above lock)")
    parser.add_argument("--minus", help="wrdata file of the run started below lock, for a transistor pair")
    parser.add_argument("--model", help="wrdata file of the settling run, for the step error of a pair")
    parser.add_argument("--n", type=int, required=True, help="division ratio")
    parser.add_argument("--fref", type=float, default=100e6, help="reference frequency (Hz)")
    parser.add_argument("--vdd", type=float, default=1.2, help="logic rail (V)")
    parser.add_argument("--cycles", type=int, default=40, help="REF periods in the run")
    parser.add_argument("--last", type=int, default=10, help="settled REF periods at the end")
    parser.add_argument("--after", type=int, default=10,
                        help="REF periods after which the correction is taken")
    parser.add_argument("--model-cycles", type=int, default=40, help="REF periods in the settling run")
    parser.add_argument("--model-last", type=int, default=10, help="settled REF periods of the settling run")
    parser.add_argument("--start-error-ps", type=float, default=50.0,
                        help="phase step the run starts with (ps), 0 for a run from a guess")
    parser.add_argument("--settled-ps", type=float, default=None,
                        help="settled DIV minus REF skew (ps), for a run started in lock")
    arguments = parser.parse_args(argv)
    settled = None if arguments.settled_ps is None else arguments.settled_ps * 1e-12
    if arguments.model and not arguments.minus:
        parser.error("--model needs --minus")

    try:
        waves = read_wrdata(arguments.data, min_rows=10)
        if arguments.minus:
            minus = read_wrdata(arguments.minus, min_rows=10)
            model = read_wrdata(arguments.model, min_rows=10) if arguments.model else None
            figures = pair_figures(waves, minus, arguments.n, arguments.fref, arguments.vdd,
                                   arguments.cycles, arguments.last, arguments.after, model,
                                   arguments.model_cycles, arguments.model_last)
            starts = [0.5 * (figures["start_error_plus_ps"] - figures["start_error_minus_ps"])]
        else:
            figures = loop_figures(waves, arguments.n, arguments.fref, arguments.vdd,
                                   arguments.cycles, arguments.last, arguments.after, settled)
            starts = [figures["start_error_ps"]]
    except (WaveError, FigureError) as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "count_error":
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.6g}")

    # The correction is a ratio to the start error, so it means nothing when
    # the run did not start with the step it was given.  A pair is checked on
    # half the difference of its start errors, because its lock skew is its own.
    expected = abs(arguments.start_error_ps)
    for start in starts:
        if expected > 0 and not 0.5 * expected <= abs(start) <= 2.0 * expected:
            print(f"loop_figures: start error {start:.2f} ps is not near "
                  f"the {arguments.start_error_ps:g} ps step the run should start with", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
