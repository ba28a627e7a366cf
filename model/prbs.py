"""PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, as the bench TX and the RTL use them.

Convention (Fibonacci LFSR, the same as rtl/rx_prbs7 must use):
    state s is 7 bits, bit 0 the most recent output b[n-1], bit 6 the oldest b[n-7];
    b[n] = b[n-6] xor b[n-7] = s[5] xor s[6];
    s <- ((s << 1) | b[n]) & 0x7F;   the output bit is the new bit b[n].
A non-zero seed gives the 127-bit maximal-length sequence; seed 0x7F gives 0 0 0 0 0 0 1 0 ...
"""
import numpy as np

PRBS7_PERIOD_BITS = 127


def prbs7(n_bits, seed=0x7F):
    """First n_bits of PRBS7 from the 7-bit seed (see module docstring), as a uint8 array of 0/1."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = np.empty(int(n_bits), dtype=np.uint8)
    for n in range(int(n_bits)):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def prbs7_errors(bits):
    """Self-synchronising check: predict b[n] = b[n-6] xor b[n-7] from the received bits themselves.

    Returns (errors, compared): compared = len(bits) - 7 predictions, errors the mismatches among them.
    One flipped bit shows as up to 3 errors (at n, n+6 and n+7).
    """
    b = np.asarray(bits, dtype=np.uint8) & 1
    if b.size <= 7:
        return 0, 0
    predicted = b[1:-6] ^ b[:-7]          # b[n-6] ^ b[n-7] for n = 7 .. N-1
    errors = int(np.count_nonzero(predicted != b[7:]))
    return errors, int(b.size - 7)
