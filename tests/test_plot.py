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
