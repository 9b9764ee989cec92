import cmath
import math


class MeasureError(ValueError):
    """The input does not hold what the measurement needs."""


def read_columns(path, columns):
    """Rows of floats from an ngspice `wrdata` file, checked for count and number format."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def _check_wave(t, v):
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("a waveform needs equal time and value lists of two points or more")
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not increase")


def value_at(t, v, when):
    """Linear interpolation of v at time when, inside the waveform."""
    _check_wave(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform ({t[0]:g} to {t[-1]:g})")
    for k in range(1, len(t)):
        if t[k] >= when:
            span = t[k] - t[k - 1]
            share = 0.0 if span == 0 else (when - t[k - 1]) / span
            return v[k - 1] + share * (v[k] - v[k - 1])
    return v[-1]


def average(t, v, start, stop):
    """Time average of v from start to stop (trapezoids on the simulator's points)."""
    _check_wave(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is not inside the waveform ({t[0]:g} to {t[-1]:g})")
    points = [(start, value_at(t, v, start))] + [(a, b) for a, b in zip(t, v) if start < a < stop] + [(stop, value_at(t, v, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def source_charge(t, i, start, stop):
    """Charge that a voltage source delivers from start to stop, in coulombs.

    i is ngspice's branch current i(V), which flows into the source's + node, so a source that
    supplies charge to the circuit gives a positive figure.
    """
    return -average(t, i, start, stop) * (stop - start)


def settle_time(t, v, start, final, band):
    """Time from start until v stays within band (a share, 0.02 for 2%) of final.

    0 if it is within the band from start on. It fails when v is outside the band at the
    waveform's last point, since it never settled there.
    """
    _check_wave(t, v)
    if not final or band <= 0:
        raise MeasureError("settling needs a non-zero final value and a positive band")
    limit = abs(final) * band
    if abs(v[-1] - final) > limit:
        raise MeasureError(f"the waveform ends at {v[-1]:g}, outside {band:.1%} of {final:g}")
    last_out = None
    for k in range(len(t) - 1, -1, -1):
        if t[k] < start:
            break
        if abs(v[k] - final) > limit:
            last_out = k
            break
    if last_out is None:
        return 0.0
    # Interpolate the crossing into the band between the last point outside and the next.
    k = last_out
    edge = final + math.copysign(limit, v[k] - final)
    share = (v[k] - edge) / (v[k] - v[k + 1]) if v[k] != v[k + 1] else 0.0
    return t[k] + share * (t[k + 1] - t[k]) - start


def overshoot(t, v, start, final):
    """Largest excursion of v above final after start, in volts (0 if it never goes above)."""
    _check_wave(t, v)
    after = [b for a, b in zip(t, v) if a >= start]
    if not after:
        raise MeasureError(f"no point after {start:g}")
    return max(0.0, max(after) - final)


def undershoot(t, v, before, start, stop):
    """Drop of v below its value at time before, over the window start to stop, in volts."""
    _check_wave(t, v)
    level = value_at(t, v, before)
    inside = [b for a, b in zip(t, v) if start <= a <= stop]
    if not inside:
        raise MeasureError(f"no point between {start:g} and {stop:g}")
    return level - min(inside)


def deviation_at(t, waves, when, start, stop):
    """Largest |v(when) / v_final - 1| over the waves, v_final being each wave's average from start
    to stop: how far the slowest of several nodes still is from its final value at an instant."""
    if not waves:
        raise MeasureError("no waveform to compare")
    worst = 0.0
    for v in waves:
        final = average(t, v, start, stop)
        if final == 0:
            raise MeasureError("a final value of 0 has no relative deviation")
        worst = max(worst, abs(value_at(t, v, when) / final - 1.0))
    return worst


def rebound(t, v, start, stop):
    """Rise of v after its least point between start and stop, above its level at stop, in volts.

    After a load step the output falls to its least point, recovers and may rise past the level
    it settles at; the level at stop stands for that settled level. 0 when the recovery never
    goes above it. A release dip is the rebound of the negated output.
    """
    _check_wave(t, v)
    if not all(map(math.isfinite, v)):
        raise MeasureError("the waveform holds a value that is not finite")
    inside = [(b, a) for a, b in zip(t, v) if start <= a <= stop]
    if not inside:
        raise MeasureError(f"no point between {start:g} and {stop:g}")
    least_time = min(inside)[1]
    return undershoot(t, [-x for x in v], stop, least_time, stop)


def time_to_fraction(t, v, start, fraction, final):
    """Time from start until v first reaches fraction of final (rising); 0 if it already has."""
    _check_wave(t, v)
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    level = fraction * final
    points = [(start, value_at(t, v, start))] + [(a, b) for a, b in zip(t, v) if a > start]
    if points[0][1] >= level:
        return 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 >= level:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0) - start
    raise MeasureError(f"never reaches {fraction:.0%} of {final:g} after {start:g}")


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T by Tian's two injections at one break point, at one frequency.

    Run 1 injects a 1 V series voltage (v1: the node voltage on the probe's forward side,
    i1: the probe current); run 2 injects a 1 A current (v2, i2 likewise).
    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), positive at DC for negative feedback.
    """
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if d == 0 or d == 1:
        raise MeasureError("the injections give no loop gain (degenerate data)")
    return -1 / (1 - 1 / d)


def phase_margins(f, gain):
    """Phase margin in degrees at every crossing of |T| = 1, as [(frequency, margin)].

    The phase is unwrapped from the lowest frequency, where T must be real and positive
    (negative feedback), so a margin is 180 degrees plus the phase at the crossing.
    """
    if len(f) != len(gain) or len(f) < 2:
        raise MeasureError("a loop gain needs equal frequency and gain lists of two points or more")
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasureError("frequency does not increase")
    if abs(gain[0]) <= 1:
        raise MeasureError(f"the loop gain at {f[0]:g} Hz is {abs(gain[0]):.3g}, not above 1")
    first = math.degrees(cmath.phase(gain[0]))
    if abs(first) > 90:
        raise MeasureError(f"the loop gain's phase at {f[0]:g} Hz is {first:.0f} degrees: positive feedback or a swapped probe")
    phases = [first]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    found = []
    for k in range(1, len(f)):
        a, b = abs(gain[k - 1]), abs(gain[k])
        if (a - 1) * (b - 1) < 0 or b == 1 != a:
            share = math.log(a) / (math.log(a) - math.log(b))
            freq = math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1])))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            found.append((freq, 180.0 + phase))
    if not found:
        raise MeasureError("|T| never crosses 1 in the sweep")
    return found


def read_loop_gain(path_v, path_i):
    """Frequencies and Tian's T from the two runs at one break point.

    Each file is ngspice's `wrdata` of the forward node's voltage and the probe current with
    one frequency scale: frequency, then real and imaginary parts of each.
    """
    runs = [read_columns(path, 5) for path in (path_v, path_i)]
    if [row[0] for row in runs[0]] != [row[0] for row in runs[1]]:
        raise MeasureError(f"{path_v} and {path_i} have different frequencies")
    f = [row[0] for row in runs[0]]
    gain = [tian_loop_gain(complex(a[1], a[2]), complex(a[3], a[4]), complex(b[1], b[2]), complex(b[3], b[4]))
            for a, b in zip(*runs)]
    return f, gain


NO_MARGIN = -1.0


def dc_gain_and_margin(f, gain):
    """(dc gain, least phase margin): the real part of T at the lowest frequency, and the least
    margin over every crossing of |T| = 1.

    A loop whose T at the lowest frequency is negative (positive feedback, or a right-half-plane
    pole below the sweep's start) or at most 1 has no margin to measure: it gets NO_MARGIN, a
    failing figure, and the dc gain says why.
    """
    if len(f) != len(gain) or len(f) < 2:
        raise MeasureError("a loop gain needs equal frequency and gain lists of two points or more")
    if not all(map(cmath.isfinite, gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    dc_gain = gain[0].real
    if dc_gain <= 0 or abs(gain[0]) <= 1:
        return dc_gain, NO_MARGIN
    return dc_gain, min(margin for _, margin in phase_margins(f, gain))


def worst_loop(figures):
    """(least dc gain, least margin) over {name: (dc gain, margin)}."""
    if not figures:
        raise MeasureError("no loop to judge")
    return min(dc for dc, _ in figures.values()), min(margin for _, margin in figures.values())


def noise_contributions(lines):
    """Output noise power by device from ngspice's integrated noise plot (`noise ... 1`, `print all`).

    Takes the lines `onoise_total = V` and `onoise_total_<name> = V`. A device prints its own
    total and one entry per noise kind (`<device>_<kind>`); the kinds of all devices add up, as
    powers, to onoise_total, while the device totals do not. Returns (total volts, {device:
    power share}), and fails when a line is garbled, the total is missing or the kinds do not
    add up to it within 1%.
    """
    values = {}
    total = None
    for number, line in enumerate(lines, 1):
        if not line.startswith("onoise_total"):
            continue
        name, equals, value = line.rstrip("\n").rpartition(" = ")
        if not equals:
            raise MeasureError(f"line {number}: no ' = ' in {line.strip()!r}")
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(volts) or volts < 0:
            raise MeasureError(f"line {number}: {volts!r} is no noise voltage")
        if name == "onoise_total":
            total = volts
        elif name.startswith("onoise_total_"):
            values[name[len("onoise_total_"):]] = values.get(name[len("onoise_total_"):], 0.0) + volts ** 2
        else:
            raise MeasureError(f"line {number}: unknown name {name!r}")
    if total is None or total <= 0:
        raise MeasureError("no onoise_total in the noise plot")
    names = set(values)
    power = {}
    for name, value in values.items():
        # A kind entry is a device name followed by '_' or ' ' and its kind.
        device = next((name[:k] for k in range(len(name)) if name[k] in "_ " and name[:k] in names), None)
        if device is not None:
            power[device] = power.get(device, 0.0) + value
    kinds = sum(power.values())
    if not kinds or abs(math.sqrt(kinds) - total) > 0.01 * total:
        raise MeasureError(f"the noise kinds add up to {math.sqrt(kinds):.4g} V, not onoise_total {total:.4g} V")
    return total, {device: value / kinds for device, value in power.items()}


def rise_time(t, v, level):
    """Time at which v first rises through level, interpolated; fails if it starts above or never rises."""
    _check_wave(t, v)
    if v[0] >= level:
        raise MeasureError(f"the waveform starts at {v[0]:g}, already at or above {level:g}")
    return t[0] + time_to_fraction(t, v, t[0], 1.0, level)


def ready_margin(t, vout, ready, final, band, level):
    """(t_ready, t_band, margin): ready's rise through level, the time vout last entered band
    (a share) of final, and t_ready - t_band, positive when ready comes after the output is good.

    ready must stay above level from its rise to the end: a flag that drops again fails.
    """
    _check_wave(t, ready)
    t_ready = rise_time(t, ready, level)
    if any(b < level for a, b in zip(t, ready) if a > t_ready):
        raise MeasureError(f"ready rose at {t_ready:g} and fell below {level:g} again")
    t_band = t[0] + settle_time(t, vout, t[0], final, band)
    return t_ready, t_band, t_ready - t_band


# ea devices by role, from their nets: (role, MOS type, gate nets, nets on the channel)
EA_ROLES = [
    ("ea_pair", "pmos", {"inp", "inn"}, None),
    ("ea_sinks", "nmos", {"isrc"}, [{"x1", "s1"}, {"x2", "s2"}]),
    ("ea_loads", "pmos", {"y1"}, [{"z1", "p1"}, {"z2", "p2"}]),
    ("ea_cascodes", "nmos", {"vbn"}, [{"x1", "y1"}, {"x2", "gate"}]),
    ("ea_cascodes", "pmos", {"vbp"}, [{"z1", "y1"}, {"z2", "gate"}]),
]
EA_RESISTOR_ROLES = [
    ("ea_sinks", [{"s1", "vss"}, {"s2", "vss"}]),
    ("ea_loads", [{"vin", "p1"}, {"vin", "p2"}]),
]


def ea_roles(text):
    """{device name: role} of the MOS devices in `.subckt ea`, schematic or extracted, named by
    their nets alone (drain and source either way round); a device of no role is ea_other."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ea"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.lstrip("+ ")
        elif inside:
            lines.append(line)
    if not lines:
        raise MeasureError("no devices of .subckt ea in the netlist")
    roles = {}
    resistors = {}
    mos_nets = set()
    for line in lines:
        words = line.lower().split()
        if len(words) > 4 and words[4] in ("rppd", "rhigh"):
            resistors[words[0]] = words[1:3]
            continue
        kind = next((word for word in words if word in ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")), None)
        if kind is None:
            continue
        nodes = words[1:words.index(kind)]
        if len(nodes) != 4:
            raise MeasureError(f"MOS {words[0]} has {len(nodes)} nodes, not 4")
        drain, gate, source, _ = nodes
        mos_nets.update((drain, gate, source))
        kind = kind[-4:]
        role = "ea_other"
        for name, want, gates, channels in EA_ROLES:
            if kind == want and gate in gates and (channels is None or {drain, source} in channels):
                role = name
                break
        roles[words[0]] = role
    if not roles:
        raise MeasureError("no MOS devices in .subckt ea")
    roles.update(_resistor_roles(resistors, mos_nets))
    return roles


def _resistor_roles(resistors, mos_nets):
    """Degeneration resistors by the nets at the ends of their chain: a drawn resistor is bars in
    series, joined by nets that two bars and nothing else touch."""
    count = {}
    for ends in resistors.values():
        for net in ends:
            count[net] = count.get(net, 0) + 1

    def joint(net):
        return count[net] == 2 and net not in mos_nets and net not in ("vss", "vin")

    roles = {}
    for name in resistors:
        if name in roles:
            continue
        chain, todo = {name}, [name]
        while todo:
            for net in resistors[todo.pop()]:
                if joint(net):
                    for other, pair in resistors.items():
                        if net in pair and other not in chain:
                            chain.add(other)
                            todo.append(other)
        ends = {net for member in chain for net in resistors[member] if not joint(net)}
        role = next((role for role, pairs in EA_RESISTOR_ROLES if ends in pairs), "ea_other")
        roles.update(dict.fromkeys(chain, role))
    return roles
