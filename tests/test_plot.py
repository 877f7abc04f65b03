import numpy as np
import pytest

from test_loop_figures import N, TREF, write_loop_run
from umber_pulse import plot


def test_transient_curves(tmp_path):
    path = write_loop_run(tmp_path / "loop.data", ppm=10.0, extra=0.55)
    curves = plot.transient(plot.read_wrdata(path), N, 100e6, 1.2)
    assert curves["phase_error"][0] == pytest.approx(0.2e-9 + 50e-12, abs=0.1e-12)
    assert curves["phase_error"][10] == pytest.approx(0.2e-9 + 50e-12 * 0.8 ** 10, abs=0.1e-12)
    assert np.median(curves["ppm"]) == pytest.approx(10.0, abs=1.0)
    assert np.allclose(curves["tune"], 0.55)
    assert curves["ref_edges"][1] - curves["ref_edges"][0] == pytest.approx(TREF)


def test_png(tmp_path):
    path = write_loop_run(tmp_path / "loop.data", extra=0.55)
    picture = tmp_path / "lock.png"
    code = plot.main(["--data", str(path), "--out", str(picture)])
    assert code == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_file_is_refused(capsys):
    from pathlib import Path
    code = plot.main(["--data", str(Path(__file__).parent / "cases" / "garbled_ragged.data"),
                      "--out", "unused.png"])
    assert code == 1 and "ragged" in capsys.readouterr().err


def write_ring_log(path, bands=range(8), vtunes=(20, 50, 80), scale=1.0, extra=""):
    lines = ["Circuit: ring", "ta                  =  3.1e-09"]
    for band in bands:
        for vtune in vtunes:
            lines.append(f"f_b{band}_v{vtune}_ghz = {scale * (2.0 + 0.2 * band + vtune / 100):.5f}")
    lines.append(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tuning_curves_by_corner(tmp_path):
    typical = write_ring_log(tmp_path / "typical.log")
    slow = write_ring_log(tmp_path / "slow.log", scale=0.8)
    curves = plot.tuning([("typical", typical), ("slow", slow)])
    vtune, ghz = curves["typical"][3]
    assert list(vtune) == [0.2, 0.5, 0.8]
    assert ghz == pytest.approx([2.8, 3.1, 3.4])
    assert curves["slow"][3][1] == pytest.approx([2.24, 2.48, 2.72])
    assert sorted(curves["slow"]) == list(range(8))


def test_tuning_last_print_wins(tmp_path):
    path = write_ring_log(tmp_path / "ring.log", extra="f_b0_v50_ghz = 9.5")
    assert plot.ring_points(path)[0][0.5] == 9.5


def test_tuning_png(tmp_path):
    logs = [f"{corner}={write_ring_log(tmp_path / (corner + '.log'))}" for corner in ("typical", "slow", "fast")]
    picture = tmp_path / "tuning.png"
    arguments = ["tuning", "--out", str(picture)]
    for log in logs:
        arguments += ["--log", log]
    assert plot.main(arguments) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


@pytest.mark.parametrize("extra, message", [
    ("f_b2_v50_ghz = nan", "not a frequency"),
    ("f_b2_v50_ghz = 2.4x", "not a number"),
    ("f_b2_v65_ghz = 2.5", "same two or more VTUNE points"),
])
def test_tuning_garbled_log_is_refused(tmp_path, extra, message):
    path = write_ring_log(tmp_path / "ring.log", extra=extra)
    with pytest.raises(plot.FigureError, match=message):
        plot.ring_points(path)


def test_tuning_refuses_other_bands(tmp_path):
    typical = write_ring_log(tmp_path / "typical.log")
    fast = write_ring_log(tmp_path / "fast.log", bands=range(7))
    with pytest.raises(plot.FigureError, match="different bands"):
        plot.tuning([("typical", typical), ("fast", fast)])


def test_tuning_refuses_empty_log(tmp_path):
    path = tmp_path / "ring.log"
    path.write_text("Circuit: ring\n")
    assert plot.main(["tuning", "--log", f"typical={path}", "--out", str(tmp_path / "t.png")]) == 1


def write_lock_run(path, names=("v(vtune)", "v(b2)", "v(b1)", "v(b0)", "v(preset)", "v(lock)")):
    time = np.linspace(0, 8e-6, 81)
    band = np.where(time < 3e-6, 4, np.where(time < 5e-6, 6, 5))
    columns = {
        "v(vtune)": np.where(time < 6e-6, 0.5, 0.55),
        "v(b2)": 1.2 * ((band >> 2) & 1),
        "v(b1)": 1.2 * ((band >> 1) & 1),
        "v(b0)": 1.2 * (band & 1),
        "v(preset)": np.where(time < 6e-6, 1.2, 0.0),
        "v(lock)": np.where(time > 7.5e-6, 1.2, 0.0),
    }
    lines = [" time " + " ".join(names)]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.8e}" for value in [moment] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lock_curves(tmp_path):
    curves = plot.lock(plot.read_wrdata(write_lock_run(tmp_path / "lock.data")), 1.2)
    assert curves["band"][0] == 4 and curves["band"][40] == 6 and curves["band"][-1] == 5
    assert curves["preset"][0] and not curves["preset"][-1]
    assert curves["lock"][-1] and not curves["lock"][70]


def test_lock_png(tmp_path):
    picture = tmp_path / "lock.png"
    assert plot.main(["lock", "--data", str(write_lock_run(tmp_path / "lock.data")), "--out", str(picture)]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lock_run_without_band_is_refused(tmp_path, capsys):
    path = write_lock_run(tmp_path / "lock.data", names=("v(vtune)", "v(b2)", "v(b1)", "v(preset)", "v(lock)"))
    assert plot.main(["lock", "--data", str(path), "--out", str(tmp_path / "lock.png")]) == 1
    assert "v(b0)" in capsys.readouterr().err
