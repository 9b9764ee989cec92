VREF = 0.6            # V, the bench reference
TARGET = 1.2          # V, the trimmed output
CODES = 32
NOMINAL_CODE = 16
# Divider counted in tap segments (the resistance between two neighbouring taps): tap Tk lies
# SEGMENTS_BELOW_T31 + (31 - k) segments above VSS, so a higher code gives a higher output.
SEGMENTS_TOTAL = 800
SEGMENTS_BELOW_T31 = 385


def gain(code):
    """VOUT / FB at a code, from the segment counts (ideal matching)."""
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return SEGMENTS_TOTAL / (SEGMENTS_BELOW_T31 + (CODES - 1 - code))
