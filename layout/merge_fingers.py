#!/usr/bin/env python3
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class MergeError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


# Magic writes each MOS finger as its own device, and ngspice's DC solver failed on the macro
# with ea in that form (ff_hot, -40 C, 2.7 V). Fingers of one model, gate, bulk and length
# between the same two nets become one device, widths and junctions added; a shorted dummy is
# dropped, as LVS drops it. Every other line is kept as it is.
def merge(lines):
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        raise MergeError("no .subckt ... .ends in the netlist")
    devices, order, out = {}, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and re.search(r"[np]mos$", words[5])):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        try:
            keys = dict(word.split("=", 1) for word in words[6:])
            width, length = value(keys["w"]), keys["l"]
            areas = {name: value(keys.get(name, "0")) for name in ("ad", "pd", "as", "ps")}
        except (KeyError, ValueError) as error:
            raise MergeError(f"line {number}: {error}: {line.strip()!r}") from None
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, length, keys.get("pre_layout", "1"), frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        device = devices[key]
        swapped = drain != device["drain"]
        device["w"] += width
        device["ng"] += 1
        device["ad"] += areas["as" if swapped else "ad"]
        device["as"] += areas["ad" if swapped else "as"]
        device["pd"] += areas["ps" if swapped else "pd"]
        device["ps"] += areas["pd" if swapped else "ps"]
    written = []
    for k, item in enumerate(out):
        if isinstance(item, tuple):
            model, gate, bulk, length, pre_layout, _ = item
            d = devices[item]
            written.append(f"XMF{k} {d['drain']} {gate} {d['source']} {bulk} {model} w={d['w']:.6g} l={length} ng={d['ng']} "
                           f"ad={d['ad']:.6g} pd={d['pd']:.6g} as={d['as']:.6g} ps={d['ps']:.6g} pre_layout={pre_layout}")
        else:
            written.append(item.rstrip("\n"))
    if not order:
        raise MergeError("no MOS device in the netlist")
    return written


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    try:
        lines = open(argv[1]).read().splitlines()
    except OSError as error:
        raise MergeError(f"can't read {argv[1]}: {error}") from None
    merged = merge(lines)
    with open(argv[2], "w") as out:
        out.write("* parallel fingers merged by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(2)
