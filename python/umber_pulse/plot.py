import argparse
import re
import sys

import numpy as np

from umber_pulse.loop_figures import LOOP_VECTORS, FigureError, phase_errors
from umber_pulse.waves import WaveError, crossings, read_wrdata


def transient(waves, n, fref, vdd):
    """Per-period phase error, output frequency error and the optional VTUNE."""
    if len(waves.values) < len(LOOP_VECTORS):
        raise FigureError(f"{len(waves.values)} vectors, the loop run writes at least {len(LOOP_VECTORS)}")
    time = waves.time
    out, ref, div = waves.values[:3]
    swing = np.max(out) - np.min(out)
    out_edges = crossings(time, out, 0.0, "rise", 0.05 * swing)
    ref_edges = crossings(time, ref, vdd / 2, "rise", 0.1 * vdd)
    div_edges = crossings(time, div, vdd / 2, "rise", 0.1 * vdd)
    if len(ref_edges) < 2 or len(div_edges) < 1 or len(out_edges) < 2:
        raise FigureError("REF, DIV or the output has too few rising edges to plot")
    errors = phase_errors(ref_edges, div_edges, len(ref_edges) - 1)
    ppm = (1.0 / np.diff(out_edges) / (n * fref) - 1.0) * 1e6
    tune = waves.values[len(LOOP_VECTORS)] if len(waves.values) > len(LOOP_VECTORS) else None
    return {
        "ref_edges": ref_edges[:len(errors)],
        "phase_error": errors,
        "out_time": out_edges[1:],
        "ppm": ppm,
        "time": time,
        "tune": tune,
    }


def draw(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = 3 if curves["tune"] is not None else 2
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.0, 1.6 * rows + 0.8), dpi=100)
    axes[0].plot(curves["ref_edges"] * 1e9, curves["phase_error"] * 1e12, marker=".", linewidth=1)
    axes[0].set_ylabel("DIV - REF (ps)")
    axes[1].plot(curves["out_time"] * 1e9, curves["ppm"], linewidth=0.6)
    axes[1].set_ylabel("f error (ppm)")
    if curves["tune"] is not None:
        axes[2].plot(curves["time"] * 1e9, curves["tune"], linewidth=0.8)
        axes[2].set_ylabel("VTUNE (V)")
    axes[-1].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


RING_POINT = re.compile(r"^\s*f_b(\d+)_v(\d\d)_ghz\s*=\s*(\S+)\s*$")


def ring_points(path):
    """Band -> {VTUNE: GHz} from the printed figures of one ring bench log; the last print wins."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    bands = {}
    for line in lines:
        match = RING_POINT.match(line)
        if not match:
            continue
        band, vtune, text = int(match.group(1)), int(match.group(2)) / 100, match.group(3)
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: f_b{band}_v{match.group(2)}_ghz = {text} is not a number") from None
        if not np.isfinite(value) or value <= 0:
            raise FigureError(f"{path}: f_b{band}_v{match.group(2)}_ghz = {text} is not a frequency")
        bands.setdefault(band, {})[vtune] = value
    if not bands:
        raise FigureError(f"{path}: no f_bN_vXX_ghz figure")
    points = {tuple(sorted(curve)) for curve in bands.values()}
    if len(points) != 1 or len(next(iter(points))) < 2:
        raise FigureError(f"{path}: the bands were not all run at the same two or more VTUNE points")
    return bands


def tuning(logs):
    """Corner -> band -> (VTUNE array, GHz array), every corner with the same bands."""
    curves = {}
    for corner, path in logs:
        bands = ring_points(path)
        curves[corner] = {band: (np.array(sorted(points)), np.array([points[v] for v in sorted(points)]))
                          for band, points in bands.items()}
    band_sets = {tuple(sorted(bands)) for bands in curves.values()}
    if len(band_sets) != 1:
        raise FigureError("the corners' logs hold different bands")
    return curves


def draw_tuning(curves, path, title, band_limits=(2.4, 2.9)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), sharey=True, figsize=(2.4 * len(curves) + 0.6, 3.2),
                                dpi=90, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, (corner, bands) in zip(axes[0], curves.items()):
        top = max(1, max(bands))
        for band, (vtune, ghz) in sorted(bands.items()):
            axis.plot(vtune, ghz, marker=".", linewidth=1, color=colours(band / top), label=f"{band}")
        for limit in band_limits:
            axis.axhline(limit, color="0.5", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][-1].legend(fontsize=6, title="band", title_fontsize=6, loc="upper left")
    if title:
        figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


LOCK_VECTORS = ("v(vtune)", "v(b2)", "v(b1)", "v(b0)", "v(preset)", "v(lock)")


def lock(waves, vdd):
    """VTUNE, band code and flags of a lock run from enable, time from the first sample."""
    for name in LOCK_VECTORS:
        if name not in waves.names:
            raise FigureError(f"the lock run wrote no {name}")
    bits = [np.asarray(waves[name]) > vdd / 2 for name in ("v(b2)", "v(b1)", "v(b0)")]
    return {
        "time": waves.time,
        "vtune": np.asarray(waves["v(vtune)"]),
        "band": 4 * bits[0] + 2 * bits[1] + bits[2],
        "preset": np.asarray(waves["v(preset)"]) > vdd / 2,
        "lock": np.asarray(waves["v(lock)"]) > vdd / 2,
    }


def draw_lock(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = curves["time"] * 1e6
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=90)
    axes[0].plot(time, curves["vtune"], linewidth=0.8)
    axes[0].set_ylabel("VTUNE (V)")
    axes[1].step(time, curves["band"], where="post", linewidth=0.8, label="band")
    axes[1].step(time, 8 * curves["preset"], where="post", linewidth=0.8, label="preset")
    axes[1].step(time, 8 * curves["lock"], where="post", linewidth=0.8, label="lock")
    axes[1].set_ylabel("band code")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7, loc="center left")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def corner_log(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"not CORNER=LOG: {text}")
    return corner, path


def tuning_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umber_pulse.plot tuning",
                                     description="PNG of the ring bench's tuning curves at each corner.")
    parser.add_argument("--log", type=corner_log, action="append", required=True,
                        help="CORNER=LOG, the ring bench's log at that corner (repeat for each)")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="", help="title line, such as the run's name")
    arguments = parser.parse_args(argv)
    try:
        draw_tuning(tuning(arguments.log), arguments.out, arguments.title)
    except (FigureError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


def lock_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umber_pulse.plot lock",
                                     description="PNG of a model lock run from enable.")
    parser.add_argument("--data", required=True, help="wrdata file of the lock run, with vector names")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2, help="logic rail (V)")
    parser.add_argument("--title", default="", help="title line, such as the run's name")
    arguments = parser.parse_args(argv)
    try:
        draw_lock(lock(read_wrdata(arguments.data, min_rows=10), arguments.vdd), arguments.out,
                  arguments.title)
    except (WaveError, FigureError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("tuning", "lock"):
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            print("plot: matplotlib is not installed, no plot written", file=sys.stderr)
            return 1
        return (tuning_main if argv[0] == "tuning" else lock_main)(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m umber_pulse.plot",
                                     description="PNG of the lock transient of a loop run.")
    parser.add_argument("--data", required=True, help="wrdata file of the loop run")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--n", type=int, default=29, help="division ratio")
    parser.add_argument("--fref", type=float, default=100e6, help="reference frequency (Hz)")
    parser.add_argument("--vdd", type=float, default=1.2, help="logic rail (V)")
    parser.add_argument("--title", default="", help="title line, such as the run's name and corner")
    arguments = parser.parse_args(argv)

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plot: matplotlib is not installed, no plot written", file=sys.stderr)
        return 1
    try:
        curves = transient(read_wrdata(arguments.data, min_rows=10), arguments.n, arguments.fref,
                           arguments.vdd)
        draw(curves, arguments.out, arguments.title or f"N = {arguments.n}")
    except (WaveError, FigureError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
