"""PRBS7 pattern, x^7 + x^6 + 1."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return count bits of the Fibonacci PRBS7, each bit the new feedback bit.

    The seed is the 7-bit register before the first bit, so the sequence
    follows a[n] = a[n-6] xor a[n-7] with the seed as the seven bits before it.
    """
    if count < 0:
        raise ValueError("negative bit count %r" % count)
    state = int(seed)
    if state != seed or not 0 < state < 1 << 7:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit integer, not %r" % seed)

    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits
