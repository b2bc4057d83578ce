# ----------------------------------------------------------------------------
# symbols.py : PRBS7, Gray PAM4 mapping and thermometer decoding
# ----------------------------------------------------------------------------
import numpy

GRAY_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_GRAY = {level: bits for bits, level in GRAY_LEVEL.items()}


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, the newest bit taken from taps 7 and 6."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed must be a non-zero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return numpy.array(bits, dtype=int)


def bits_to_levels(bits):
    """Gray-coded PAM4 levels 0 to 3, MSB first."""
    bits = numpy.asarray(bits, dtype=int)
    if bits.size % 2:
        raise ValueError("PAM4 needs an even number of bits")
    return numpy.array([GRAY_LEVEL[(int(msb), int(lsb))] for msb, lsb in bits.reshape(-1, 2)], dtype=int)


def levels_to_bits(levels):
    return numpy.array([bit for level in levels for bit in LEVEL_GRAY[int(level)]], dtype=int)


def thermometer_to_bits(low, middle, high):
    """Slicer decisions t0 t1 t2 to bits: MSB is t1, LSB is t0 xor t2."""
    low, middle, high = (numpy.asarray(value, dtype=int) for value in (low, middle, high))
    if not (low.shape == middle.shape == high.shape):
        raise ValueError("the three slicer streams differ in length")
    bits = numpy.empty(2 * low.size, dtype=int)
    bits[0::2] = middle
    bits[1::2] = low ^ high
    return bits


def thermometer(levels):
    levels = numpy.asarray(levels)
    return (levels >= 1).astype(int), (levels >= 2).astype(int), (levels >= 3).astype(int)
