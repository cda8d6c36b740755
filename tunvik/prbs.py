"""PRBS7 and PRBS31 bit generators and 16-bit word packing."""

import numpy as np

# Polynomial x^p + x^q + 1 as (p, q)
PRBS7 = (7, 6)
PRBS31 = (31, 28)


def generate(polynomial, count, seed=None):
    """Bits of a Fibonacci LFSR, as a uint8 array of 0 and 1.

    Each output bit is the feedback bit, b[n] = b[n - p] xor b[n - q], and it
    enters the register as it leaves. The register starts at ``seed`` (all
    ones by default), which stands for the p bits before b[0]. From all ones
    the first PRBS7 bit is 0, and the sequence opens 0000001000001100.
    """
    order, tap = polynomial
    if not 0 < tap < order:
        raise ValueError("polynomial (%r, %r) is not x^p + x^q + 1 with p > q > 0" % (order, tap))
    if count < 0:
        raise ValueError("negative bit count %r" % count)
    if seed is None:
        seed = np.ones(order, dtype=np.uint8)
    seed = np.asarray(seed, dtype=np.uint8)
    if seed.shape != (order,) or not np.all(seed <= 1):
        raise ValueError("seed must be %d bits of 0 and 1" % order)
    if not seed.any():
        raise ValueError("an all-zero seed locks the LFSR")

    # History of p bits, then the output, filled q bits at a time
    bits = np.empty(order + count, dtype=np.uint8)
    bits[:order] = seed
    position = order
    while position < order + count:
        end = min(position + tap, order + count)
        bits[position:end] = bits[position - order:end - order] ^ bits[position - tap:end - tap]
        position = end
    return bits[order:]


def prbs7(count, seed=None):
    return generate(PRBS7, count, seed)


def prbs31(count, seed=None):
    return generate(PRBS31, count, seed)


def pack_words(bits, width=16):
    """Words of ``width`` bits, the first bit sent in d[0]."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % width:
        raise ValueError("%d bits do not fill %d-bit words" % (bits.size, width))
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    weights = 1 << np.arange(width, dtype=np.int64)
    return [int(word) for word in bits.reshape(-1, width).astype(np.int64) @ weights]


def unpack_words(words, width=16):
    """Bits in the order sent, d[0] of the first word first."""
    bits = []
    for word in words:
        if not 0 <= word < (1 << width):
            raise ValueError("word %r does not fit in %d bits" % (word, width))
        bits.extend((word >> index) & 1 for index in range(width))
    return np.array(bits, dtype=np.uint8)
