import math

from . import trim
from .design import NOMINAL_CODE, TARGET, gain as design_gain


class ModelError(ValueError):
    """A parameter that the model can't use."""


def number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what}: {value!r} is not a number")
    if positive and value <= 0:
        raise ModelError(f"{what}: {value!r} is not positive")
    return float(value)


# DC OUTPUT
# vos: ea input error (INP - INN) with the loop closed at a load, at an output vout_bench and
# its bench's supply. gain: open-loop DC gain from INP - INN to VOUT, positive where VOUT falls
# as INP rises. line: change of vos with VIN. beta: VFB / VOUT of divider and tap mux at a code.

def loop_gain(gain, beta):
    """The open-loop gain, checked to hold the loop: |gain beta| above 1.

    It may be negative where a path inside ea and pass is regenerative at DC (a third of the
    mismatch samples at tt, 1 mA); the closed loop then still holds its point."""
    gain = number(gain, "loop gain")
    if not abs(gain * beta) > 1:
        raise ModelError(f"loop gain {gain!r} times beta {beta!r} is not above 1")
    return gain


def input_error(vos, gain, vout, vout_bench, line=0.0, dvin=0.0):
    """ea input error at an output and supply other than the offset bench's.

    A higher output needs a lower GATE, so INP - INN falls by (vout - vout_bench) / gain."""
    gain = loop_gain(gain, 1.0)
    return number(vos, "vos") - (number(vout, "vout") - number(vout_bench, "vout_bench")) / gain \
        + number(line, "line") * number(dvin, "dvin")


def output(vref, vos, beta, gain, vout_bench, line=0.0, dvin=0.0):
    """DC output: beta vout = vref + input_error(vout), solved for vout."""
    vref = number(vref, "vref", positive=True)
    beta = number(beta, "beta", positive=True)
    if beta >= 1:
        raise ModelError(f"beta: {beta!r} is not a divider ratio")
    gain = loop_gain(gain, beta)
    error = number(vos, "vos") + number(line, "line") * number(dvin, "dvin")
    return (vref + error + number(vout_bench, "vout_bench") / gain) / (beta + 1 / gain)


def worst_error(model, transistors):
    """Largest |model - transistors| over matching points, in the unit given."""
    if not model or set(model) != set(transistors):
        raise ModelError(f"points differ: model {sorted(model)}, transistors {sorted(transistors)}")
    return max(abs(number(model[key], f"model {key}") - number(transistors[key], f"transistors {key}"))
               for key in model)


# TRIM

def part_beta(code, mismatch, systematic=0.0):
    """Divider ratio of one part at a code: the design ratio with a relative ratio error."""
    return (1 + number(systematic, "systematic") + number(mismatch, "mismatch")) / design_gain(code)


def trimmed(vref, vos, mismatch, gain, vout_bench, systematic=0.0, trim_load="1m"):
    """The code that the production trim holds for a part, trimmed at trim_load.

    vos maps each load to the part's input error there; the trim procedure sees the model's
    output at each code it asks for. Outside the trim range it raises trim.TrimError."""
    if trim_load not in vos:
        raise ModelError(f"no vos at the trim load {trim_load}")

    def measure(code):
        return output(vref, vos[trim_load], part_beta(code, mismatch, systematic), gain, vout_bench)

    measured = {NOMINAL_CODE: measure(NOMINAL_CODE)}
    action, code = trim.decide(measured)
    if action == "measure":
        measured[code] = measure(code)
        action, code = trim.decide(measured)
    return code


def trimmed_error_pct(vref, vos, mismatch, gain, vout_bench, line, supplies, vin_trim, systematic=0.0):
    """Worst |vout - 1.2 V| in % of 1.2 V over loads and supplies, at the code held."""
    code = trimmed(vref, vos, mismatch, gain, vout_bench, systematic)
    beta = part_beta(code, mismatch, systematic)
    if not supplies:
        raise ModelError("no supply to judge")
    return max(abs(output(vref, volts, beta, gain, vout_bench, line, vin - vin_trim) - TARGET)
               for volts in vos.values() for vin in supplies) / TARGET * 100


# NOISE

def band_power(freq, density):
    """Integral of density^2 over freq, each segment as a power law (as ngspice integrates)."""
    if len(freq) != len(density) or len(freq) < 2:
        raise ModelError("noise needs equal frequency and density lists of two points or more")
    for f, v in zip(freq, density):
        number(f, "frequency", positive=True)
        if number(v, "noise density") < 0:
            raise ModelError(f"noise density {v!r} is negative")
    total = 0.0
    for f1, f2, v1, v2 in zip(freq, freq[1:], density, density[1:]):
        if f2 <= f1:
            raise ModelError("frequency does not increase")
        s1, s2, ratio = v1 * v1, v2 * v2, f2 / f1
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def output_noise(freq, ea_input, divider, beta):
    """Integrated output noise in Vrms: sqrt(ea input^2 + divider at FB^2) / beta."""
    beta = number(beta, "beta", positive=True)
    if len(ea_input) != len(divider):
        raise ModelError("ea and divider noise are on different frequency points")
    return math.sqrt(band_power(freq, [math.hypot(a, b) for a, b in zip(ea_input, divider)])) / beta
