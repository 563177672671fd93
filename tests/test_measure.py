import math

import numpy as np
import pytest

from echelon import measure

SAMPLES = 4096
CYCLES = 251


def quantised_sine(bits, dbfs=-0.5):
    half = 2 ** (bits - 1)
    amplitude = half * 10 ** (dbfs / 20)
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3
    return np.floor(half + amplitude * np.sin(phase))


def ramp(levels, points_per_lsb=16):
    """Codes of a uniform ramp through a converter whose transitions 1 to 1023 sit at levels (LSB)."""
    inputs = np.arange(-2 * points_per_lsb, 1026 * points_per_lsb) / points_per_lsb
    return np.searchsorted(np.asarray(levels), inputs, side="right")


def ideal_levels():
    return np.arange(1, 1024, dtype=float)


# sndr

def test_ideal_ten_bits():
    assert measure.sndr_db(quantised_sine(10), CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_two_bits_fewer_lose_twelve_db():
    difference = measure.sndr_db(quantised_sine(10), CYCLES) - measure.sndr_db(quantised_sine(8), CYCLES)
    assert difference == pytest.approx(12.04, abs=0.5)


def test_known_noise():
    rng = np.random.default_rng(5)
    amplitude, sigma = 1000.0, 10.0
    record = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES) + rng.normal(0, sigma, SAMPLES)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert measure.sndr_db(record, CYCLES) == pytest.approx(expected, abs=0.3)
    assert measure.sndr_db(record * 2, CYCLES) == pytest.approx(expected, abs=0.3)


def test_more_noise_lowers_sndr():
    rng = np.random.default_rng(6)
    sine = 1000 * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    low = measure.sndr_db(sine + rng.normal(0, 20, SAMPLES), CYCLES)
    high = measure.sndr_db(sine + rng.normal(0, 10, SAMPLES), CYCLES)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_harmonic_counts_as_distortion():
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    record = np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert measure.sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("cycles", [256, 0, 2048, 3000])
def test_incoherent_record_fails(cycles):
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(quantised_sine(10), cycles)


def test_constant_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.full(SAMPLES, 512.0), CYCLES)


def test_spectrum_of_a_full_scale_sine_peaks_at_zero_dbfs():
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    frequency, level = measure.spectrum_dbfs(512 + 512 * np.sin(phase))
    assert frequency[np.argmax(level)] == pytest.approx(CYCLES / SAMPLES)
    assert level.max() == pytest.approx(0, abs=0.01)
    _, half = measure.spectrum_dbfs(512 + 256 * np.sin(phase))
    assert half.max() == pytest.approx(-6.02, abs=0.01)


# inl and dnl

def test_ideal_ramp():
    inl, dnl = measure.ramp_inl_dnl(ramp(ideal_levels()), 16)
    assert len(inl) == 1023 and len(dnl) == 1022
    assert np.max(np.abs(inl)) < 0.07 and np.max(np.abs(dnl)) < 0.07


@pytest.mark.parametrize("bow", [0.8, -0.8])
def test_bowed_transfer(bow):
    k = ideal_levels()
    levels = k + 4 * bow * (k / 1024) * (1 - k / 1024)
    inl, _ = measure.ramp_inl_dnl(ramp(levels), 16)
    assert measure.worst(inl) == pytest.approx(bow, abs=0.07)
    assert inl[511] == pytest.approx(bow, abs=0.07)


def test_gain_error_is_not_inl():
    inl, _ = measure.ramp_inl_dnl(ramp(0.5 + 0.98 * ideal_levels()), 16)
    assert np.max(np.abs(inl)) < 0.1


@pytest.mark.parametrize("first, second", [(0.5, -0.9), (-0.9, 0.5), (0.9, -0.5), (-0.5, 0.9)])
def test_worst_of_two_bumps_in_both_orders(first, second):
    levels = ideal_levels()
    levels[200:300] += first
    levels[700:800] += second
    inl, _ = measure.ramp_inl_dnl(ramp(levels), 16)
    expected = first if abs(first) > abs(second) else second
    assert measure.worst(inl) == pytest.approx(expected, abs=0.07)


def test_missing_code_gives_dnl_of_minus_one():
    levels = ideal_levels()
    levels[500] = levels[499]
    _, dnl = measure.ramp_inl_dnl(ramp(levels), 16)
    assert dnl[499] == pytest.approx(-1, abs=0.07)
    assert dnl[500] == pytest.approx(1, abs=0.07)


def test_ramp_short_of_an_end_fails():
    codes = ramp(ideal_levels())
    with pytest.raises(measure.MeasureError):
        measure.ramp_inl_dnl(codes[codes < 1023], 16)
    with pytest.raises(measure.MeasureError):
        measure.ramp_inl_dnl(codes[codes > 0], 16)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.3, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.3]) == -0.7
    assert measure.worst([-0.3, 0.7]) == 0.7
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# record of conversions

def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_read_conversions(tmp_path):
    codes, loops, late = measure.read_conversions(write(tmp_path, "# code loops late\n512 3 0\n\n1023 17 1\n"))
    assert list(codes) == [512, 1023] and list(loops) == [3, 17] and list(late) == [0, 1]
    assert measure.mean_loops(loops) == 10


@pytest.mark.parametrize("text", ["", "# nothing\n", "512 3\n", "512 3 0 1\n", "512 x 0\n", "1024 3 0\n",
                                  "-1 3 0\n", "512 -2 0\n", "512 3 2\n", "512 3.5 0\n"])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_conversions(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_conversions(tmp_path / "none.txt")


def test_mean_loops_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_loops([])
