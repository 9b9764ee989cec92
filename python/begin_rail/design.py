"""Design values of the divider that the trim procedure and the model predict from.

The divider is a string of identical rhigh units (see xschem/divider.sch). Counted in tap
segments (one segment is the resistance between two neighbouring taps), the string holds
SEGMENTS_TOTAL segments from VOUT to VSS, and tap Tk lies SEGMENTS_BELOW_T31 + (31 - k)
segments above VSS. Tap 31 is the lowest tap, so a higher code gives a higher output.
"""

VREF = 0.6            # V, the bench reference
TARGET = 1.2          # V, the trimmed output
CODES = 32
NOMINAL_CODE = 16
SEGMENTS_TOTAL = 800
SEGMENTS_BELOW_T31 = 385


def gain(code):
    """VOUT / FB at a code, from the segment counts (ideal matching)."""
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return SEGMENTS_TOTAL / (SEGMENTS_BELOW_T31 + (CODES - 1 - code))
