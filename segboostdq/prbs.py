# ------------------------------------------------------------------------------
# prbs.py  PRBS7 source and PAM4 Gray mapping
# ------------------------------------------------------------------------------

PRBS7_MASK   = 0x7F
PRBS7_PERIOD = 127

# Gray code (b1, b0) of each level index
GRAY_BITS = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
GRAY_SYMBOL = {bits: symbol for symbol, bits in GRAY_BITS.items()}


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1 in Fibonacci form.

    Bit 0 of the state holds the newest bit and bit 6 the oldest. Each new
    bit is the XOR of the bits 7 and 6 places back, and that new bit is the
    output, so the sequence from 0x7F starts 0 0 0 0 0 0 1.
    """
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    if not 0 < state <= PRBS7_MASK:
        raise ValueError(f"PRBS7 state {state:#x} is outside 0x01..0x7F")

    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & PRBS7_MASK
        bits.append(bit)
    return bits


# ------------------------------------------------------------------------------
# Symbol mapping
# ------------------------------------------------------------------------------

def symbols_from_bits(bits):
    """Level indices from bit pairs, b1 first."""
    bits = list(bits)
    if len(bits) % 2:
        raise ValueError(f"odd bit count {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return [GRAY_SYMBOL[(int(bits[i]), int(bits[i + 1]))]
            for i in range(0, len(bits), 2)]


def _check_symbols(symbols):
    symbols = [int(symbol) for symbol in symbols]
    if any(symbol not in GRAY_BITS for symbol in symbols):
        raise ValueError("symbols must be 0, 1, 2 or 3")
    return symbols


def bits_from_symbols(symbols):
    """Bit pairs b1 b0 of each level index, flattened."""
    bits = []
    for symbol in _check_symbols(symbols):
        bits.extend(GRAY_BITS[symbol])
    return bits


def planes(symbols):
    """Driver planes m = b1 and l = b1 xor b0, so that s = 2m + l."""
    symbols = _check_symbols(symbols)
    m = [symbol >> 1 for symbol in symbols]
    l = [symbol & 1 for symbol in symbols]
    return m, l
