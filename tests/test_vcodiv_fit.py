import subprocess
from pathlib import Path

import numpy as np
import pytest

SETTLE = Path(__file__).resolve().parents[1] / "benches" / "settle.tcl"

FREQUENCY = 2.9e9
N = 29
VDD = 1.2
TAU = 0.1
DIV_TAU = 0.6
PULSES = {"div": (3.4, 16.0), "mo2": (16.3, 2.05), "mo3": (13.8, 4.1), "mo4": (8.2, 8.1)}


def window(phase, start, width, tau=TAU):
    """High from start to start + width cycles, with tanh edges of tau cycles."""
    distance = np.mod(phase - start, N)
    inside = np.minimum(distance, width - distance)
    outside = np.minimum(distance - width, N - distance)
    x = np.where(distance < width, inside, -outside)
    return 0.5 * VDD * (1 + np.tanh(x / tau))


def write_wave(path, paired=True, header=True):
    time = np.arange(0, 40e-9, 1e-12)
    phase = FREQUENCY * time + 0.3
    columns = [0.35 * np.tanh(1.5 * np.sin(2 * np.pi * phase)) / np.tanh(1.5)]
    columns += [window(phase, *PULSES["div"], tau=DIV_TAU)]
    columns += [window(phase, *PULSES[name]) for name in ("mo2", "mo3", "mo4")]
    with open(path, "w") as handle:
        if header:
            names = ["v(ckip)-v(ckin)", "v(div)", "v(mo2)", "v(mo3)", "v(mo4)"]
            if paired:
                handle.write(" ".join(f"time {name}" for name in names) + "\n")
            else:
                handle.write("time " + " ".join(names) + "\n")
        for row in range(len(time)):
            if paired:
                fields = [f"{time[row]:.9e} {column[row]:.9e}" for column in columns]
            else:
                fields = [f"{time[row]:.9e}"] + [f"{column[row]:.9e}" for column in columns]
            handle.write(" ".join(fields) + "\n")


def fit(points, data):
    script = data.parent / "fit.tcl"
    script.write_text(f"source {SETTLE}\n"
                      f"set model [settle::fit {{{points}}} {data}]\n"
                      "dict for {key value} $model {puts \"$key $value\"}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return run.returncode, run.stdout, run.stderr


def parsed(stdout):
    return {key: float(value) for key, value in (line.split() for line in stdout.splitlines())}


@pytest.mark.parametrize("paired", [True, False])
def test_phases_and_shape(tmp_path, paired):
    data = tmp_path / "search.data"
    write_wave(data, paired=paired)
    status, stdout, stderr = fit("{0.43 2.86e9} {0.47 2.94e9} {0.45 2.9e9}", data)
    assert status == 0, stderr
    model = parsed(stdout)
    assert model["n"] == N
    # phases count from the output edge before the DIV rise
    origin = np.floor(PULSES["div"][0])
    for name, (start, width) in PULSES.items():
        key = "divrise" if name == "div" else f"{name}start"
        assert model[key] == pytest.approx(np.mod(start - origin, N), abs=0.005)
        assert model[f"{name}width"] == pytest.approx(width, abs=0.005)
    assert model["tau"] == pytest.approx(TAU, rel=0.05)
    assert model["divtau"] == pytest.approx(DIV_TAU, rel=0.05)
    assert model["ckamplitude"] == pytest.approx(0.35, rel=0.01)
    assert model["cksharpness"] == pytest.approx(1.5, rel=0.05)


def test_tuning_law(tmp_path):
    data = tmp_path / "search.data"
    write_wave(data)

    # f = 2.9e9 + 2e9 dv + 3e9 dv^2 around 0.45 V, with the data run last
    points = " ".join(f"{{{v} {2.9e9 + 2e9 * (v - 0.45) + 3e9 * (v - 0.45) ** 2}}}"
                      for v in (0.40, 0.52, 0.47, 0.45))
    status, stdout, stderr = fit(points, data)
    assert status == 0, stderr
    model = parsed(stdout)
    assert model["v0"] == 0.45
    assert model["f0"] == pytest.approx(2.9e9, rel=1e-12)
    assert model["kv"] == pytest.approx(2e9, rel=1e-6)
    assert model["k2"] == pytest.approx(3e9, rel=1e-6)


def test_close_points_give_no_curvature(tmp_path):
    data = tmp_path / "search.data"
    write_wave(data)
    status, stdout, stderr = fit("{0.452 2.904e9} {0.4535 2.907e9} {0.45 2.9e9}", data)
    assert status == 0, stderr
    model = parsed(stdout)
    assert model["k2"] == 0.0
    assert model["kv"] == pytest.approx(2e9, rel=1e-6)


def test_ragged_file_fails(tmp_path):
    data = tmp_path / "search.data"
    write_wave(data)
    lines = data.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    data.write_text("\n".join(lines) + "\n")
    status, _, stderr = fit("{0.43 2.86e9} {0.45 2.9e9}", data)
    assert status != 0
    assert "ragged" in stderr


def test_missing_vector_fails(tmp_path):
    data = tmp_path / "search.data"
    write_wave(data, header=False, paired=False)
    lines = [" ".join(line.split()[:-1]) for line in data.read_text().splitlines()]
    data.write_text("\n".join(lines) + "\n")
    status, _, stderr = fit("{0.43 2.86e9} {0.45 2.9e9}", data)
    assert status != 0
    assert "columns" in stderr


def test_single_point_fails(tmp_path):
    data = tmp_path / "search.data"
    write_wave(data)
    status, _, stderr = fit("{0.45 2.9e9}", data)
    assert status != 0
    assert "two search points" in stderr
