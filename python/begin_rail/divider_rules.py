import re
import sys

# Kit layout rules, as its KLayout DRC deck states them
RHI_A_WIDTH_UM = 0.50     # Rhi.a: min GatPoly width
RHI_F_LENGTH_UM = 0.50    # Rhi.f: min SalBlock length

UNIT_MAX_WIDTH_UM = 1.0   # widest unit the divider's budget allows
UNITS = 320               # 128 in series, 32 segments of 6 in parallel

SIZE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)[a-zA-Z]*$")


def number(text):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = found.groups()
    return float(value) * (1e6 if suffix == "meg" else SIZE[suffix])


def resistors(lines):
    """Every resistor of a flat subcircuit: (name, model, params), rhigh instances and R cards alike."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        name = words[0]
        if name[0] in "Rr":
            found.append((name, "R", {}))
        elif name[0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1].lower() if nodes else ""
            if model.startswith(("rhigh", "rppd", "rsil")):
                found.append((name, model, params))
    return found


def check(text):
    """Findings of the divider netlist against the rules; an empty list passes."""
    found = re.search(r"^\.subckt\s+divider\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not found:
        return ["no subcircuit divider in the netlist"]
    body = found.group(1).split("\n", 1)[-1]   # past the port line
    units = resistors(body.splitlines())
    findings = []
    sizes = set()
    for name, model, params in units:
        if model != "rhigh":
            findings.append(f"{name}: a {model} element, not an rhigh unit")
            continue
        try:
            width = number(params["w"]) * 1e6
            length = number(params["l"]) * 1e6
            copies = number(params.get("m", "1"))
            bends = number(params.get("b", "0"))
        except (KeyError, ValueError) as error:
            findings.append(f"{name}: unreadable size ({error})")
            continue
        if width < RHI_A_WIDTH_UM - 1e-9:
            findings.append(f"{name}: w {width:.3f} um under Rhi.a {RHI_A_WIDTH_UM} um")
        if width > UNIT_MAX_WIDTH_UM + 1e-9:
            findings.append(f"{name}: w {width:.3f} um over the unit's {UNIT_MAX_WIDTH_UM} um")
        if length < RHI_F_LENGTH_UM - 1e-9:
            findings.append(f"{name}: l {length:.3f} um under Rhi.f {RHI_F_LENGTH_UM} um")
        if copies != 1 or bends != 0:
            findings.append(f"{name}: m={copies:g} b={bends:g}, not one straight unit")
        sizes.add((round(width, 4), round(length, 4)))
    if len(sizes) > 1:
        findings.append(f"units of {len(sizes)} sizes: {sorted(sizes)}")
    if len(units) != UNITS:
        findings.append(f"{len(units)} resistors, not {UNITS} units")
    return findings


def main(argv):
    if len(argv) != 2:
        print("usage: divider_rules.py DIVIDER_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as netlist:
            text = netlist.read()
    except OSError as error:
        print(f"divider rules: {error}", file=sys.stderr)
        return 2
    findings = check(text)
    for finding in findings:
        print(f"divider rules: {finding}")
    print(f"divider_findings = {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
