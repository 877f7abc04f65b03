import argparse
import re
import sys
from pathlib import Path

import numpy as np

from umber_pulse.waves import WaveError, differential_crossings, read_wrdata

BAND = (1e5, 50e6)  # integration band of the integrated jitter row
GRID_POINTS = 400
STAGES = 4
SETTLE_PERIODS = 1.5  # crossings this soon after a kick are left out of the fit
KICK_CENTRE = 7.5e-12  # the kick pulse rises in 5 ps, stays 5 ps and falls in 5 ps
LINEAR_LIMIT = 0.2  # rad; a larger step per kick is outside the small-signal ISF

LOOP_KEYS = ("gain", "leak", "a21", "a22", "a32", "a33", "tP2", "tP3", "period", "kappa")
INPUT_KEYS = LOOP_KEYS + ("n", "fout", "kick_charge", "kick_start", "kick_period", "kicks",
                          "points", "sense_ohms", "r1_rms_v", "r2_rms_v", "r3_rms_v")


class BudgetError(Exception):
    pass


# INPUTS

def read_inputs(path):
    """Key = value lines, every one a finite number, every key of INPUT_KEYS present."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BudgetError(f"{path}:{number}: not a 'key = value' line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise BudgetError(f"{path}:{number}: not a finite number: {match.group(2)!r}")
        values[match.group(1)] = value
    missing = [key for key in INPUT_KEYS if key not in values]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return values


def read_spectra(path, count):
    """`count` blocks of (frequency, density) rows, written one after the other.

    A block ends where the frequency falls back. Every block must hold the same
    frequencies, and every density must be finite and not negative: the kit's
    noise can come out negative or NaN for a badly biased switch, and such a
    spectrum is refused rather than read as quiet. Lines that begin with # are
    comments.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if len(tokens) != 2:
            raise BudgetError(f"{path}:{number}: {len(tokens)} columns, not 2")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise BudgetError(f"{path}:{number}: not numbers: {line!r}") from None
        if not all(np.isfinite(row)):
            raise BudgetError(f"{path}:{number}: not finite: {line!r}")
        if row[1] < 0:
            raise BudgetError(f"{path}:{number}: negative noise density {row[1]}")
        rows.append(row)
    if not rows:
        raise BudgetError(f"{path}: no spectrum")
    table = np.array(rows)
    starts = np.concatenate([[0], np.nonzero(np.diff(table[:, 0]) <= 0)[0] + 1, [len(table)]])
    blocks = [table[start:stop] for start, stop in zip(starts[:-1], starts[1:])]
    if len(blocks) != count:
        raise BudgetError(f"{path}: {len(blocks)} spectra, {count} expected")
    frequency = blocks[0][:, 0]
    if len(frequency) < 3:
        raise BudgetError(f"{path}: {len(frequency)} frequencies per spectrum")
    for index, block in enumerate(blocks):
        if len(block) != len(frequency) or not np.allclose(block[:, 0], frequency, rtol=1e-6):
            raise BudgetError(f"{path}: spectrum {index} has other frequencies than spectrum 0")
    return frequency, np.array([block[:, 1] for block in blocks])


# IMPULSE SENSITIVITY

def isf_from_kicks(time, signal, kick_times, charge):
    """Phase step per unit charge for each kick, and the phase of the cycle it hit.

    The rising crossings of the differential output are fitted as one straight
    line in the cycle count with a step after every kick. Crossings within
    SETTLE_PERIODS after a kick are left out while the amplitude recovers, and so
    are those more than three periods before the first kick, where the ring's
    period may still be settling from its start. The
    phase of a kick is measured from the rising crossing, in cycles, and a kick
    that makes the crossings come earlier is a positive phase step.
    """
    edges = differential_crossings(time, signal, np.zeros_like(signal), "rise",
                                   0.05 * (np.max(signal) - np.min(signal)))
    kick_times = np.asarray(kick_times, dtype=float)
    if len(edges) < 4 or len(kick_times) < 2:
        raise BudgetError(f"{len(edges)} output crossings and {len(kick_times)} kicks, too few")
    if kick_times[0] < edges[1] or kick_times[-1] > edges[-2]:
        raise BudgetError("the kicks do not lie inside the run's crossings")
    period_guess = np.median(np.diff(edges))

    # FIT
    segment = np.searchsorted(kick_times, edges)  # kicks before each crossing
    since = np.full(len(edges), np.inf)
    has_kick = segment > 0
    since[has_kick] = edges[has_kick] - kick_times[segment[has_kick] - 1]
    used = (since > SETTLE_PERIODS * period_guess) & (edges > kick_times[0] - 3 * period_guess)
    for k in range(len(kick_times) + 1):
        if not np.any(used & (segment == k)):
            raise BudgetError(f"no settled crossing between kick {k - 1} and kick {k}; "
                              "space the kicks further apart")
    count = np.arange(len(edges))
    columns = [np.ones(len(edges)), count]
    for k in range(len(kick_times)):
        columns.append((segment > k).astype(float))
    design = np.column_stack(columns)[used]
    solution, *_ = np.linalg.lstsq(design, edges[used], rcond=None)
    start, period, steps = solution[0], solution[1], solution[2:]

    # PHASES
    shift = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    phases = np.mod((kick_times - start - shift) / period, 1.0)
    phase_steps = -2 * np.pi * steps / period
    if np.max(np.abs(phase_steps)) > LINEAR_LIMIT:
        raise BudgetError(f"a kick moved the phase by {np.max(np.abs(phase_steps)):.3f} rad; "
                          "use a smaller charge")
    order = np.argsort(phases)
    return phases[order], phase_steps[order] / charge, period


def isf_at(phases, sensitivity, points):
    """Periodic linear interpolation of the sampled sensitivity at the given phases."""
    extended_phase = np.concatenate([phases - 1, phases, phases + 1])
    extended = np.concatenate([sensitivity] * 3)
    return np.interp(points, extended_phase, extended)


# RING PHASE NOISE

def ring_phase_noise(offsets, node_isf, noise_frequency, differential_density, node_density,
                     carrier):
    """One-sided S_phi(f) in rad^2/Hz of the free-running ring, by part.

    node_isf is the phase step per charge into PH0P (rad/C) at M equally spaced
    points of the cycle, M even. differential_density holds the density of
    (i_p - i_n) / 2 and node_density that of the current into PH0P (A^2/Hz) at
    those points and frequencies. PH0N is PH0P half a cycle later, so its ISF and
    noise are those of PH0P rolled by M / 2. The cross density of the two nodes
    follows from the three densities.

    Each source converts through its effective ISF, g(x) alpha(x), where alpha is
    the square root of the source's density over the cycle normalised to its peak.
    The density nearest the carrier is the white floor, which converts through the
    rms of the effective ISF. What the low frequencies hold above that floor
    (flicker, and tail noise that the internal poles remove near the carrier)
    converts through its mean. The part returned as bound takes |g| of the
    differential ISF with the differential density, an upper bound.
    """
    node_isf = np.asarray(node_isf, dtype=float)
    differential_density = np.asarray(differential_density, dtype=float)
    positive = np.asarray(node_density, dtype=float)
    count = len(node_isf)
    if count % 2 or differential_density.shape != positive.shape \
            or differential_density.shape != (count, len(noise_frequency)):
        raise BudgetError(f"ISF at {count} points against spectra of shape "
                          f"{differential_density.shape} and {positive.shape}")
    half = count // 2
    top = int(np.argmin(np.abs(np.log(noise_frequency / carrier))))
    negative = np.roll(positive, -half, axis=0)
    cross = (positive + negative - 4 * differential_density) / 2

    # WHITE
    sources = weighted_isfs(node_isf, positive[:, top], negative[:, top], cross[:, top])
    white = STAGES * sum(np.mean(source ** 2) for source in sources)

    # LOW FREQUENCIES
    excess_positive = np.clip(positive - positive[:, top:top + 1], 0.0, None)
    excess_negative = np.clip(negative - negative[:, top:top + 1], 0.0, None)
    excess_cross = cross - cross[:, top:top + 1]
    slow = np.zeros(len(noise_frequency))
    for index in range(len(noise_frequency)):
        sources = weighted_isfs(node_isf, excess_positive[:, index], excess_negative[:, index],
                                excess_cross[:, index])
        slow[index] = STAGES * sum(np.mean(source) ** 2 for source in sources)

    # BOUND
    differential_isf = node_isf - np.roll(node_isf, -half)
    differential_excess = np.clip(differential_density - differential_density[:, top:top + 1],
                                  0.0, None)
    bound = STAGES * np.mean(np.abs(differential_isf)[:, None] * np.sqrt(differential_excess),
                             axis=0) ** 2

    omega = 2 * np.pi * np.asarray(offsets, dtype=float)
    result = {}
    for name, density in (("white", np.full(len(noise_frequency), white)), ("flicker", slow),
                          ("bound", bound)):
        at = np.exp(np.interp(np.log(offsets), np.log(noise_frequency),
                              np.log(np.maximum(density, 1e-300))))
        result[name] = at / omega ** 2
    return result


def weighted_isfs(node_isf, positive, negative, cross):
    """g(x) sqrt(S(x)) over the cycle for each source: its effective ISF times sqrt(peak).

    The correlated part of the two nodes' noise, a share |rho| of each, is taken
    as one source that drives both nodes, and the rest of each node as its own.
    The white floor's rms over the sources then holds the cross term exactly.
    """
    positive_isf = np.asarray(node_isf, dtype=float)
    negative_isf = np.roll(positive_isf, -len(positive_isf) // 2)
    product = positive * negative
    rho = np.divide(cross, np.sqrt(product), out=np.zeros(len(product)), where=product > 0)
    shared = np.clip(np.abs(rho), 0.0, 1.0)
    common = positive_isf * np.sqrt(shared * positive) \
        + np.sign(rho) * negative_isf * np.sqrt(shared * negative)
    return [common, positive_isf * np.sqrt((1 - shared) * positive),
            negative_isf * np.sqrt((1 - shared) * negative)]


def effective_isf(isf, density):
    """Mean and rms over the cycle of g(x) alpha(x), alpha = sqrt(density / peak)."""
    density = np.asarray(density, dtype=float)
    peak = np.max(density)
    if peak <= 0:
        return 0.0, 0.0
    effective = np.asarray(isf, dtype=float) * np.sqrt(density / peak)
    return np.mean(effective), np.sqrt(np.mean(effective ** 2))


def differential_current(voltage_density, sense_ohms):
    """Density of (i_p - i_n) / 2, the floating source between the nodes, in A^2/Hz.

    voltage_density is the .noise output across both sense resistors in V/sqrt(Hz).
    """
    return np.asarray(voltage_density, dtype=float) ** 2 / (4 * sense_ohms ** 2)


def node_current(voltage_density, sense_ohms):
    """Density of the current into one node, from .noise across its sense resistor, in A^2/Hz."""
    return np.asarray(voltage_density, dtype=float) ** 2 / sense_ohms ** 2


def tuning_noise(offsets, kappa, voltage_density):
    """Open-loop output time-jitter density (s^2/Hz) from a noise voltage on VTUNE.

    The ring moves by kappa per volt as a fraction of its frequency, and the time
    error is the integral of that fraction.
    """
    return kappa ** 2 * np.asarray(voltage_density) / (2 * np.pi * np.asarray(offsets)) ** 2


# PER-PERIOD LOOP

def loop_step(model, state, error, noise):
    """One reference period of the filter and ring, as in the model bench.

    noise holds the sampled noise of the PFD overlap on node 1 and the noise
    across R2 (node 1 - VTUNE) and R3 (VTUNE - C3) left when P2 and P3 open.
    """
    v1, v2, v3, o = state
    w1, w2, w3 = noise
    m = model
    s2 = m["a21"] + m["a22"]
    s3 = m["a32"] + m["a33"]
    v1a = (1 - m["leak"]) * v1 + m["gain"] * error + w1
    v1b = v1a - m["a21"] * (v1a - v2) + m["a21"] / s2 * w2
    v2b = v2 + m["a22"] * (v1a - v2) - m["a22"] / s2 * w2
    v2c = v2b - m["a32"] * (v2b - v3) + m["a32"] / s3 * w3
    v3c = v3 + m["a33"] * (v2b - v3) - m["a33"] / s3 * w3
    held = v2 * m["tP2"] + v2b * (m["tP3"] - m["tP2"]) + v2c * (m["period"] - m["tP3"])
    return np.array([v1b, v2c, v3c, o - m["kappa"] * held])


def loop_matrices(model):
    """Closed-loop A and the input columns: reference, then the three filter noises."""
    zero = np.zeros(3)
    a = np.column_stack([loop_step(model, unit, unit[3], zero) for unit in np.eye(4)])
    reference = loop_step(model, np.zeros(4), -1.0, zero)
    noises = [loop_step(model, np.zeros(4), 0.0, unit) for unit in np.eye(3)]
    return a, reference, noises


def transfer(a, b, frequency, period):
    """o(z) / input(z) at z = exp(j 2 pi f T), o being the last state."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    result = np.empty(len(z), dtype=complex)
    for index, value in enumerate(z):
        result[index] = np.linalg.solve(value * np.eye(len(a)) - a, b)[-1]
    return result


def check_stable(a):
    radius = np.max(np.abs(np.linalg.eigvals(a)))
    if radius >= 1:
        raise BudgetError(f"the per-period loop is unstable (spectral radius {radius:.4f})")


# INTEGRATION

def grid(band=BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def sampled_density(variance, period):
    """One-sided density of a white sequence of one sample per period, up to 1 / (2 period)."""
    return 2 * variance * period


def rms_jitter(frequency, time_density):
    """RMS jitter in s from a one-sided time-jitter density in s^2/Hz over the grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(time_density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise BudgetError("negative or non-finite phase noise")
    return np.sqrt(np.trapezoid(density, frequency))


# BUDGET

def budget(inputs, kicks, ring_spectra, v2i_spectrum, loop_scale=1.0):
    """Output time-jitter densities (s^2/Hz) by source over the grid, and extras.

    ring_spectra holds the frequencies and the .noise voltages across the sense
    resistors at each frozen point over the first half of the cycle: between the
    outputs, at PH0P and at PH0N. Over the second half the outputs swap, so the
    differential noise repeats and the noise into PH0P is that of PH0N.

    loop_scale multiplies kappa in the per-period loop alone, for a what-if at
    another bandwidth. The v2i's frequency noise at the ring is kept as measured.
    """
    fout = inputs["fout"]
    period = inputs["period"]
    offsets = grid()

    # RING
    kick_count = int(round(inputs["kicks"]))
    kick_times = inputs["kick_start"] + KICK_CENTRE + inputs["kick_period"] * np.arange(kick_count)
    phases, sensitivity, ring_period = isf_from_kicks(kicks.time, kicks[0], kick_times,
                                                      inputs["kick_charge"])
    noise_frequency, differential, positive, negative = ring_spectra
    ohms = inputs["sense_ohms"]
    half = differential_current(differential, ohms)
    differential_density = np.concatenate([half, half])
    node_density = np.concatenate([node_current(positive, ohms), node_current(negative, ohms)])
    frozen = np.arange(len(differential_density)) / len(differential_density)
    node_isf = isf_at(phases, sensitivity, frozen)
    ring = ring_phase_noise(offsets, node_isf, noise_frequency, differential_density,
                            node_density, 1 / ring_period)

    # LOOP
    model = {key: inputs[key] for key in LOOP_KEYS}
    model["kappa"] *= loop_scale
    a, reference, noises = loop_matrices(model)
    check_stable(a)
    closed = transfer(a, reference, offsets, period)
    sensitivity_vco = np.abs(1 - closed) ** 2

    to_time = 1 / (2 * np.pi * fout) ** 2
    sources = {
        "ring_white": ring["white"] * to_time * sensitivity_vco,
        "ring_flicker": ring["flicker"] * to_time * sensitivity_vco,
    }
    bound = ring["bound"] * to_time * sensitivity_vco

    # V2I
    v2i_frequency, v2i_density = v2i_spectrum
    v2i_at = np.exp(np.interp(np.log(offsets), np.log(v2i_frequency),
                              np.log(np.maximum(v2i_density[0] ** 2, 1e-300))))
    sources["v2i"] = tuning_noise(offsets, inputs["kappa"], v2i_at) * sensitivity_vco

    # FILTER
    settled = {
        "r1": inputs["leak"],
        "r2": inputs["a21"] + inputs["a22"],
        "r3": inputs["a32"] + inputs["a33"],
    }
    for index, name in enumerate(("r1", "r2", "r3")):
        share = settled[name]
        if not 0 < share <= 1:
            raise BudgetError(f"settled share {share} of {name} lies outside (0, 1]")
        if inputs[f"{name}_rms_v"] <= 0:
            raise BudgetError(f"{name}_rms_v is {inputs[f'{name}_rms_v']}, not a noise voltage")
        variance = inputs[f"{name}_rms_v"] ** 2 * share * (2 - share)
        shaped = np.abs(transfer(a, noises[index], offsets, period)) ** 2
        sources[name] = sampled_density(variance, period) * shaped

    # EXTRAS
    # The effective ISF is shown for PH0P's whole excess at the lowest frequency
    other_isf = np.roll(node_isf, -len(node_isf) // 2)
    top = np.argmin(np.abs(np.log(noise_frequency * ring_period)))
    low = np.clip(node_density[:, 0] - node_density[:, top], 0.0, None)
    flicker_mean, flicker_rms = effective_isf(node_isf, low)
    extras = {
        "isf_node_rms_rad_per_fc": np.sqrt(np.mean(sensitivity ** 2)) * 1e-15,
        "isf_node_dc_rad_per_fc": np.mean(sensitivity) * 1e-15,
        "isf_rms_rad_per_fc": np.sqrt(np.mean((node_isf - other_isf) ** 2)) * 1e-15,
        "isf_common_rms_rad_per_fc": np.sqrt(np.mean((node_isf + other_isf) ** 2)) * 1e-15,
        "isf_eff_dc_rad_per_fc": flicker_mean * 1e-15,
        "isf_eff_rms_rad_per_fc": flicker_rms * 1e-15,
        "node_correlation_low": node_correlation(half, node_current(positive, ohms),
                                                 node_current(negative, ohms)),
        "ring_period_ps": ring_period * 1e12,
        "ring_pn_1mhz_dbc": 10 * np.log10(np.interp(1e6, offsets,
                                                    ring["white"] + ring["flicker"]) / 2),
        "rj_ring_flicker_bound_ps": rms_jitter(offsets, bound) * 1e12,
        "bw_mhz": closed_bandwidth(a, reference, period) / 1e6,
    }
    return offsets, sources, extras


def node_correlation(differential, positive, negative):
    """Correlation of the currents into PH0P and PH0N at the lowest frequency, over the points.

    The density of i_p - i_n is 4 times that of the differential source, so the
    cross density is (S_p + S_n - 4 S_d) / 2.
    """
    cross = (positive[:, 0] + negative[:, 0] - 4 * differential[:, 0]) / 2
    scale = np.sum(np.sqrt(positive[:, 0] * negative[:, 0]))
    return np.sum(cross) / scale if scale > 0 else 0.0


def closed_bandwidth(a, reference, period):
    """First frequency where the reference-to-DIV transfer is below -3 dB, as in the model bench."""
    below = lambda f: abs(transfer(a, reference, np.array([f]), period)[0]) < np.sqrt(0.5)
    previous = 1e4
    for f in 1e4 * (4.99e7 / 1e4) ** (np.arange(1, 201) / 200):
        if below(f):
            low, high = previous, f
            for _ in range(60):
                middle = np.sqrt(low * high)
                low, high = (low, middle) if below(middle) else (middle, high)
            return np.sqrt(low * high)
        previous = f
    raise BudgetError("no -3 dB bandwidth below 50 MHz")


def scale_for_bandwidth(inputs, target):
    """Factor on kappa that puts the per-period loop's -3 dB bandwidth at target (Hz)."""
    model = {key: inputs[key] for key in LOOP_KEYS}

    def bandwidth(scale):
        a, reference, _ = loop_matrices(dict(model, kappa=model["kappa"] * scale))
        check_stable(a)
        return closed_bandwidth(a, reference, model["period"])

    low, high = 0.05, 1.0
    if not bandwidth(low) < target <= bandwidth(high):
        raise BudgetError(f"a bandwidth of {target / 1e6:.3g} MHz lies outside "
                          f"{bandwidth(low) / 1e6:.3g} to {bandwidth(high) / 1e6:.3g} MHz")
    for _ in range(50):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if bandwidth(middle) < target else (low, middle)
    return np.sqrt(low * high)


def plot(path, offsets, sources, fout, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    total = sum(sources.values())
    to_phase = (2 * np.pi * fout) ** 2
    for name, density in sources.items():
        axes.semilogx(offsets, 10 * np.log10(np.maximum(density * to_phase / 2, 1e-30)), label=name)
    axes.semilogx(offsets, 10 * np.log10(total * to_phase / 2), "k", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def read_ring_spectra(folder, points):
    """Frequencies and the three sets of ring spectra, which must share their frequencies."""
    frequency, differential = read_spectra(folder / "budget_ring_noise.data", points)
    spectra = [frequency, differential]
    for name in ("budget_ring_noise_p.data", "budget_ring_noise_n.data"):
        other, density = read_spectra(folder / name, points)
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6):
            raise BudgetError(f"{folder / name}: other frequencies than budget_ring_noise.data")
        spectra.append(density)
    return tuple(spectra)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random-jitter estimate of the loop")
    parser.add_argument("folder", help="run folder with the budget inputs and spectra")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    parser.add_argument("--title", default="")
    parser.add_argument("--bandwidth", type=float,
                        help="what-if: scale kappa in the loop to this -3 dB bandwidth (Hz)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        inputs = read_inputs(folder / "budget_inputs.txt")
        kicks = read_wrdata(folder / "budget_kicks.data", min_rows=100)
        ring_spectra = read_ring_spectra(folder, int(round(inputs["points"])))
        v2i_spectrum = read_spectra(folder / "budget_v2i.data", 1)
        scale = 1.0 if args.bandwidth is None else scale_for_bandwidth(inputs, args.bandwidth)
        offsets, sources, extras = budget(inputs, kicks, ring_spectra, v2i_spectrum, scale)
    except (BudgetError, WaveError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    n = int(round(inputs["n"]))
    if args.bandwidth is not None:
        print(f"what_if_kappa_scale = {scale:.5g}")
    total = rms_jitter(offsets, sum(sources.values()))
    for name, density in sources.items():
        print(f"rj_{name}_ps_{n} = {rms_jitter(offsets, density) * 1e12:.4f}")
    for name, value in extras.items():
        print(f"{name} = {value:.5g}")
    print(f"rj_ps = {total * 1e12:.4f}")
    if args.plot:
        plot(args.plot, offsets, sources, inputs["fout"], args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
