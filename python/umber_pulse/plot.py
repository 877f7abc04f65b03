import argparse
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


def main(argv=None):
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
