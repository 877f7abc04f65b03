"""Writes the noise-modulating-function cases of tests/test_budget.py into tests/cases.

Run from the repository root: python3 tests/tools/budget_nmf_case.py
"""
from pathlib import Path

import numpy as np

HALF_POINTS = 64
FREQUENCIES = np.geomspace(1e5, 1e10, 6)
FLOOR = 1e-22  # A^2/Hz at the peak of the modulation, white
FLICKER = 6e-22  # A^2/Hz at 100 kHz and the peak of the modulation

ROOT = Path(__file__).resolve().parents[2] / "tests" / "cases"
HEADER = "# written by tests/tools/budget_nmf_case.py\n"


def write(path, blocks, frequencies=FREQUENCIES):
    lines = [HEADER]
    for density in blocks:
        for frequency, value in zip(frequencies, density):
            lines.append(f"{frequency:.6e} {np.sqrt(value):.12e}\n")
    path.write_text("".join(lines))


def write_case(name, differential, positive, negative, negative_frequencies=FREQUENCIES):
    # Sense resistors of 1 ohm: the deck's density across both is that of i_p - i_n
    folder = ROOT / name
    folder.mkdir(exist_ok=True)
    write(folder / "budget_ring_noise.data", differential)
    write(folder / "budget_ring_noise_p.data", positive)
    write(folder / "budget_ring_noise_n.data", negative, negative_frequencies)


def main():
    # Points over the first half of the cycle; PH0N's are PH0P's half a cycle later
    x = np.arange(HALF_POINTS) / (2 * HALF_POINTS)
    sine = np.sin(2 * np.pi * x)
    spectrum = FLOOR + FLICKER * 1e5 / FREQUENCIES

    # NODES APART
    # Each node's noise is modulated by the half-wave rectified sine max(sin 2 pi x, 0), which
    # is zero on PH0P over the second half, so PH0N over the first half is silent, and the
    # nodes are uncorrelated
    positive = [s ** 2 * spectrum for s in sine]
    negative = [0 * spectrum for _ in sine]
    differential = [p + n for p, n in zip(positive, negative)]
    write_case("budget_nmf", differential, positive, negative)

    # ONE SOURCE ON BOTH NODES
    # The same noise into PH0P and PH0N, modulated by |sin 2 pi x|, so i_p - i_n is silent
    common = [s ** 2 * spectrum for s in sine]
    write_case("budget_nmf_common", [0 * spectrum for _ in sine], common, common)

    # ONE SOURCE ACROSS THE NODES
    # The same noise into PH0P and out of PH0N, modulated by |sin 2 pi x|
    write_case("budget_nmf_differential", [4 * c for c in common], common, common)

    # GARBLED
    # One point short on PH0P, and PH0N on other frequencies
    write_case("budget_nmf_short", differential, positive[:-1], negative)
    write_case("budget_nmf_shifted", differential, positive, negative, FREQUENCIES * 1.1)


if __name__ == "__main__":
    main()
