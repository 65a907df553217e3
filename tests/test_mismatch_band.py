"""Tests of the band, the parsers and the seed check of tools/mismatch_band.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch_band"
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_band as band  # noqa: E402

SIM = (CASES / "typical_mismatch.txt").read_text()
MODEL = (CASES / "typical_model.log").read_text()


# chi-square band

@pytest.mark.parametrize("probability, freedom, quantile", [
    (0.025, 29, 16.0471), (0.975, 29, 45.7223),
    (0.025, 199, 161.826), (0.975, 199, 239.960),
])
def test_quantiles_against_the_tables(probability, freedom, quantile):
    assert band.chi_square_quantile(probability, freedom) == pytest.approx(quantile, rel=1e-3)


def test_band_of_200_samples():
    low, high = band.sigma_band(0.01105, 200)
    assert low == pytest.approx(0.01006, abs=2e-5)
    assert high == pytest.approx(0.01225, abs=2e-5)


def test_band_narrows_with_samples():
    wide, narrow = band.sigma_band(0.01, 30), band.sigma_band(0.01, 200)
    assert wide[0] < narrow[0] < 0.01 < narrow[1] < wide[1]


def test_too_few_samples_fail():
    with pytest.raises(band.BandError):
        band.sigma_band(0.01, 10)


# signoff and model output

def test_row_and_model():
    assert band.read_row(SIM, "typical") == (pytest.approx(0.01105246), 200)
    assert band.read_model(MODEL) == pytest.approx(0.0108728)


@pytest.mark.parametrize("old, new", [
    ("0.01105246", "0.011.05246"),
    ("at typical,", "at fast_hot,"),
    ("row vref_sigma_over_mean", "row vref_typical"),
    ("of 200 samples", "of samples"),
])
def test_garbled_or_missing_row_fails(old, new):
    assert old in SIM
    with pytest.raises(band.BandError):
        band.read_row(SIM.replace(old, new), "typical")


@pytest.mark.parametrize("old, new", [
    ("mismatch_sigma_over_mean_pct = 1.08728", "mismatch_sigma_over_mean_pct = 1.087.28"),
    ("mismatch_sigma_over_mean_pct = 1.08728\n", ""),
])
def test_garbled_or_missing_prediction_fails(old, new):
    assert old in MODEL
    with pytest.raises(band.BandError):
        band.read_model(MODEL.replace(old, new))


# seeds

def decks(tmp_path, seeds):
    for index, seed in enumerate(seeds, 1):
        folder = tmp_path / f"typical_sample_{index}"
        folder.mkdir()
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
    return tmp_path


def test_seeds_one_to_n(tmp_path):
    assert sorted(band.read_seeds(decks(tmp_path, [1, 2, 3]), "typical", 3)) == [1, 2, 3]


@pytest.mark.parametrize("seeds", [[1, 2, 2], [1, 2], [2, 3, 4], [1, 2, 3, 4]])
def test_wrong_or_missing_seeds_fail(tmp_path, seeds):
    with pytest.raises(band.BandError):
        band.read_seeds(decks(tmp_path, seeds), "typical", 3)
