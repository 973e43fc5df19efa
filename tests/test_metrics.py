"""Measurement tests"""

import numpy as np
import pytest

from ennsar3b import metrics
from ennsar3b.converter import code_from_bits, ideal_code, mid_code_voltage

CYCLES, LENGTH = 31, 64
AMPLITUDE = 0.8 * 10 ** (-0.5 / 20)


def sine_record(amplitude=AMPLITUDE, length=LENGTH, cycles=CYCLES, phase=0.1):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def bits_of(codes):
    return (np.asarray(codes)[:, None] >> np.arange(6)) & 1


# Ideal quantizer
def test_ideal_code_known_points():
    assert ideal_code([0.0, 0.0124, 0.025, -0.001, -0.025, 0.7999, -0.8]).tolist() == [32, 32, 33, 31, 31, 63, 0]


def test_ideal_code_clamps_overrange():
    assert ideal_code([0.9, -0.9, 0.8]).tolist() == [63, 0, 63]


def test_mid_code_voltage_round_trip():
    codes = np.arange(64)
    assert ideal_code(mid_code_voltage(codes)).tolist() == codes.tolist()


# Code assembly
def test_code_from_bits_weights():
    assert code_from_bits([[1, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1], [1, 1, 0, 1, 0, 0]]).tolist() == [1, 32, 11]


def test_code_from_bits_rejects_garbled():
    with pytest.raises(ValueError):
        code_from_bits([[1, 0, 2, 0, 0, 0]])
    with pytest.raises(ValueError):
        code_from_bits([[1, 0, 0]])


# Code error
def test_code_error_of_ideal_codes_is_zero():
    vd = sine_record()
    assert metrics.code_error_lsb(ideal_code(vd), vd) == 0


def test_code_error_counts_lsb_both_signs():
    vd = mid_code_voltage(np.array([10, 20, 30]))
    assert metrics.code_error_lsb([11, 20, 30], vd) == 1
    assert metrics.code_error_lsb([10, 17, 30], vd) == 3
    assert metrics.code_error_lsb([10, 20, 25], vd) == 5


def test_code_error_catches_swapped_bit_order():
    vd = sine_record()
    swapped = code_from_bits(bits_of(ideal_code(vd))[:, ::-1])
    assert metrics.code_error_lsb(swapped, vd) > 8


def test_code_error_catches_halved_amplitude():
    vd = sine_record()
    assert metrics.code_error_lsb(ideal_code(vd / 2), vd) > 8


def test_code_error_rejects_truncated_record():
    vd = sine_record()
    with pytest.raises(metrics.RecordError):
        metrics.code_error_lsb(ideal_code(vd)[:-1], vd)
    with pytest.raises(metrics.RecordError):
        metrics.code_error_lsb([], [])


# SNDR
def test_sndr_of_ideal_quantizer():
    sndr = metrics.sndr_db(ideal_code(sine_record()), CYCLES, LENGTH)
    assert 35.5 < sndr < 39.5


def test_sndr_of_fine_quantizer_is_higher():
    vd = sine_record()
    fine = np.floor(vd / 0.025 * 16) / 16
    assert metrics.sndr_db(fine, CYCLES, LENGTH) > 55


def test_sndr_catches_halved_amplitude():
    full = metrics.sndr_db(ideal_code(sine_record()), CYCLES, LENGTH)
    half = metrics.sndr_db(ideal_code(sine_record(AMPLITUDE / 2)), CYCLES, LENGTH)
    assert 4 < full - half < 9


def test_sndr_catches_swapped_bit_order():
    swapped = code_from_bits(bits_of(ideal_code(sine_record()))[:, ::-1])
    assert metrics.sndr_db(swapped, CYCLES, LENGTH) < 15


def test_sndr_rejects_truncated_record():
    with pytest.raises(metrics.RecordError):
        metrics.sndr_db(ideal_code(sine_record())[:-1], CYCLES, LENGTH)


def test_sndr_rejects_incoherent_record():
    with pytest.raises(metrics.RecordError):
        metrics.sndr_db(ideal_code(sine_record()), 32, LENGTH)


# Staircase
def test_missing_codes_and_reversals():
    codes = [16, 17, 18, 18, 20, 19, 21]
    assert metrics.missing_codes(codes, range(16, 22)) == []
    assert metrics.missing_codes(codes, range(16, 24)) == [22, 23]
    assert metrics.reversals(codes) == 1
    assert metrics.reversals(codes[::-1]) == 4


def test_staircase_rejects_empty_record():
    with pytest.raises(metrics.RecordError):
        metrics.missing_codes([], range(4))
    with pytest.raises(metrics.RecordError):
        metrics.reversals([3])


# Ripple
def test_code_shift_both_orders():
    assert metrics.code_shift_lsb([32] * 5, [32, 33, 30, 32]) == 2
    assert metrics.code_shift_lsb([32] * 5, [30, 32, 33, 32]) == 2
    assert metrics.code_shift_lsb([32] * 5, [34, 31]) == 2
    assert metrics.code_shift_lsb([32] * 5, [31, 34]) == 2


def test_code_shift_counts_quiet_disagreement():
    assert metrics.code_shift_lsb([32, 32, 32, 35, 32], [32]) == 3


def test_code_shift_rejects_missing_part():
    with pytest.raises(metrics.RecordError):
        metrics.code_shift_lsb([], [32])
    with pytest.raises(metrics.RecordError):
        metrics.code_shift_lsb([31, 32], [32])


# Timing
def test_crossings_of_a_sine():
    time = np.linspace(0.01e-6, 1.01e-6, 10001)
    wave = np.sin(2 * np.pi * 2e6 * time)
    rising = metrics.crossings(time, wave, 0.0, rising=True)
    falling = metrics.crossings(time, wave, 0.0, rising=False)
    assert np.allclose(rising, [0.5e-6, 1e-6], atol=1e-10)
    assert np.allclose(falling, [0.25e-6, 0.75e-6], atol=1e-10)
    assert np.allclose(metrics.crossings(time, wave, 0.5, rising=True), [0.5e-6 / 12, 0.5e-6 + 0.5e-6 / 12], atol=1e-10)


def test_margin_picks_smallest_in_both_orders():
    edges = [10e-9, 20e-9]
    decisions = [8e-9, 19e-9]
    settled = [8.5e-9, 18e-9]
    assert metrics.margin_ns(edges, decisions, settled) == pytest.approx(1.0)
    assert metrics.margin_ns(edges[::-1], decisions[::-1], settled[::-1]) == pytest.approx(1.0)
    assert metrics.margin_ns([10e-9], [7e-9], [9.2e-9]) == pytest.approx(0.8)


def test_margin_rejects_missing_conversion():
    with pytest.raises(metrics.RecordError):
        metrics.margin_ns([10e-9, 20e-9], [8e-9], [8e-9, 9e-9])
    with pytest.raises(metrics.RecordError):
        metrics.margin_ns([10e-9], [np.nan], [8e-9])


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 1e-9, 100001)
    wave = 0.8 * (1 - np.exp(-time / 20e-12))
    settled = metrics.settling_time(time, wave, 0.0, 1e-9, 0.003)
    assert settled == pytest.approx(20e-12 * np.log(0.8 / 0.003), rel=1e-3)


# Power
def test_average_power_of_constant_and_pulsed_currents():
    time = np.linspace(0, 10e-9, 1001)
    supply = {"vdd": (1.2, np.full(time.size, 1e-3)), "vrefp": (1.0, np.where(time < 5e-9, 2e-4, 0.0))}
    assert metrics.average_power_mw(time, supply, 0, 10e-9) == pytest.approx(1.2 + 0.1, rel=1e-2)
    only = {"vdd": (1.2, np.full(time.size, 1e-3))}
    assert metrics.average_power_mw(time, only, 2e-9, 8e-9) == pytest.approx(1.2)


def test_power_rejects_bad_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(metrics.RecordError):
        metrics.average_power_mw(time, {"vdd": (1.2, np.ones(11))}, 5e-9, 20e-9)
    with pytest.raises(metrics.RecordError):
        metrics.average_power_mw(time, {}, 0, 5e-9)
