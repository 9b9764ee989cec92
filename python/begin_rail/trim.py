import math
import sys

from .design import CODES, NOMINAL_CODE, TARGET, gain

# A measured output outside this window is no working regulator output; it is refused.
PLAUSIBLE = (0.6, 2.4)


class TrimError(ValueError):
    """A measurement or code that the procedure can't use."""


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TrimError(f"code {code!r} is outside 0..{CODES - 1}")
    return code


def check_volts(volts, what):
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise TrimError(f"{what}: {volts!r} is not a measured voltage")
    if not PLAUSIBLE[0] <= volts <= PLAUSIBLE[1]:
        raise TrimError(f"{what}: {volts:g} V is out of range ({PLAUSIBLE[0]:g} to {PLAUSIBLE[1]:g} V)")
    return float(volts)


def predict(volts, measured_code, code):
    """The output at code, from an output measured at measured_code and the design gains."""
    return volts * gain(check_code(code)) / gain(check_code(measured_code))


def first_pick(v16):
    """The code to measure after code 16."""
    v16 = check_volts(v16, f"output at code {NOMINAL_CODE}")
    lowest, highest = predict(v16, NOMINAL_CODE, 0), predict(v16, NOMINAL_CODE, CODES - 1)
    step = (highest - lowest) / (CODES - 1)
    if not lowest - step / 2 <= TARGET <= highest + step / 2:
        raise TrimError(f"output {v16:.4f} V at code {NOMINAL_CODE}: {TARGET} V lies outside the trim range "
                        f"({lowest:.4f} to {highest:.4f} V predicted)")
    return min(range(CODES), key=lambda code: abs(predict(v16, NOMINAL_CODE, code) - TARGET))


def final_code(v16, code, volts):
    """The code to hold, from the code-16 output and the output measured at the picked code."""
    check_volts(v16, f"output at code {NOMINAL_CODE}")
    if check_code(code) != first_pick(v16):
        raise TrimError(f"code {code} was measured, but the procedure picks {first_pick(v16)}")
    volts = check_volts(volts, f"output at code {code}")
    neighbour = code + (1 if volts < TARGET else -1)
    if 0 <= neighbour < CODES and abs(predict(volts, code, neighbour) - TARGET) < abs(volts - TARGET):
        return neighbour
    return code


def parse(text):
    """{code: volts} from `CODE VOLTS` lines; a repeated code is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise TrimError(f"line {number}: expected 'CODE VOLTS', got {line.strip()!r}")
        try:
            code, volts = int(words[0]), float(words[1])
        except ValueError:
            raise TrimError(f"line {number}: expected 'CODE VOLTS', got {line.strip()!r}") from None
        check_code(code)
        if code in found:
            raise TrimError(f"line {number}: code {code} is measured twice")
        found[code] = check_volts(volts, f"line {number}")
    return found


def decide(measurements):
    """('measure', code) or ('code', code) from the measurements so far."""
    if NOMINAL_CODE not in measurements:
        raise TrimError(f"no measurement at code {NOMINAL_CODE}")
    v16 = measurements[NOMINAL_CODE]
    pick = first_pick(v16)
    others = {code: volts for code, volts in measurements.items() if code != NOMINAL_CODE}
    if not others:
        # Picking code 16 again needs no second measurement: the first one is at that code.
        return ("measure", pick) if pick != NOMINAL_CODE else ("code", final_code(v16, pick, v16))
    if len(others) > 1 or pick not in others:
        raise TrimError(f"expected one more measurement, at code {pick}; got codes {sorted(others)}")
    return ("code", final_code(v16, pick, others[pick]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m begin_rail.trim FILE   (FILE of 'CODE VOLTS' lines, or - for stdin)", file=sys.stderr)
        return 2
    try:
        text = sys.stdin.read() if argv[0] == "-" else open(argv[0]).read()
    except OSError as error:
        print(f"trim: can't read {argv[0]}: {error}", file=sys.stderr)
        return 2
    try:
        action, code = decide(parse(text))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"{action} {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
