"""Ideal quantizer and code assembly"""

import numpy as np

BITS = 6
LSB = 0.025
FULL_SCALE = 0.8


def ideal_code(differential, lsb=LSB, bits=BITS):
    """Offset-binary code of an ideal quantizer: clamp(floor(Vd / LSB) + 2^(bits-1), 0, 2^bits - 1)."""
    differential = np.asarray(differential, dtype=float)
    code = np.floor(differential / lsb + 1e-9) + 2 ** (bits - 1)
    return np.clip(code, 0, 2**bits - 1).astype(int)


def code_from_bits(bits):
    """Codes from a (samples, bits) array of 0/1, least significant bit first."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != BITS:
        raise ValueError(f"expected (samples, {BITS}) bits, got shape {bits.shape}")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    return bits @ (1 << np.arange(BITS))


def mid_code_voltage(code, lsb=LSB, bits=BITS):
    """Differential input at the middle of a code."""
    return (np.asarray(code) - 2 ** (bits - 1) + 0.5) * lsb
