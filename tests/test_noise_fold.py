# ----------------------------------------------------------------------------
# test_noise_fold.py  noise folding on spectra with known answers
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_fold as nf  # noqa: E402

HARMONICS = [2 * index + 1 for index in range(100)]


def spectrum(density):
    return [(k * nf.CHOPPER, density(k)) for k in HARMONICS]


def test_white_noise_passes_with_unit_weight():
    folded = nf.folded_density(spectrum(lambda k: 10e-9))
    tail = 8 / math.pi ** 2 * sum(1 / k ** 2 for k in range(201, 200001, 2))
    assert folded == pytest.approx((10e-9) ** 2 * (1 - tail), rel=1e-4)


def test_one_harmonic_alone():
    folded = nf.folded_density(spectrum(lambda k: 30e-9 if k == 3 else 0.0))
    assert folded == pytest.approx(8 / (9 * math.pi ** 2) * (30e-9) ** 2, rel=1e-9)


def test_known_resolution():
    # 5 nV/rtHz at the output, 1.2 V, 5 V/pC: 2 * 5n * sqrt(2k) / (1.2 * 5e12) = 74.5 aF
    found = nf.resolution([(100e3, 5e-9)], 5e12, 1.2)
    assert found == pytest.approx(2 * 5e-9 * math.sqrt(8 / math.pi ** 2 * 2e3) / (1.2 * 5e12), rel=1e-9)


def test_higher_gain_gives_finer_resolution():
    coarse = nf.resolution(spectrum(lambda k: 8e-9), 2e12, 1.2)
    fine = nf.resolution(spectrum(lambda k: 8e-9), 4e12, 1.2)
    assert coarse == pytest.approx(2 * fine, rel=1e-9)


def test_off_grid_spectrum_fails():
    with pytest.raises(nf.FigureError):
        nf.folded_density([(100e3, 1e-9), (200e3, 1e-9)])


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(nf.FigureError):
        nf.read_pairs(str(tmp_path / "none.dat"))
    bad = tmp_path / "noise.dat"
    bad.write_text("1e5 3e-9\n3e5 nan\n")
    with pytest.raises(nf.FigureError):
        nf.read_pairs(str(bad))


def test_script_fails_without_its_files(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREF="1.2")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_fold.py")
    run = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "resolution_af" not in run.stdout


def test_fallback_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(nf.FigureError):
        nf.check_operating_point(str(tmp_path / "run.log"))
    with pytest.raises(nf.FigureError):
        nf.check_operating_point(str(tmp_path / "missing.log"))
    (tmp_path / "clean.log").write_text("Note: True gmin stepping completed\n")
    nf.check_operating_point(str(tmp_path / "clean.log"))


def test_script_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 100\n")
    (tmp_path / "noise.dat").write_text("".join(f"{k * 1e5:.6e} {4e-9:.6e}\n" for k in HARMONICS))
    (tmp_path / "noise_gain.dat").write_text("1e5 4.5e12\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREF="1.2")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_fold.py")
    run = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert run.returncode == 0
    value = float(run.stdout.split("resolution_af =")[1].split()[0])
    assert value == pytest.approx(2 * 4e-9 * math.sqrt(2e3) / (1.2 * 4.5e12) * 1e18, rel=2e-3)
