import os
import re
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, ea_roles, noise_contributions  # noqa: E402

LOADS = ["10u", "1m", "5m"]
EA_PARTS = ["ea_pair", "ea_sinks", "ea_loads", "ea_cascodes", "ea_other"]
EA_DEVICE = re.compile(r"\.xea\.([^.]+)\.")
# Device paths inside the macro (xdut.xcore), first match wins. ea's devices go by their role,
# read from the netlist that ran: the extracted ea names its devices by number.
PARTS = [
    ("divider", r"\.x(div|mux)\."),
    ("softstart", r"\.xss\."),
    ("bias", r"\.xbias\."),
    ("pass", r"\.xpass\."),
]


def shares(path, roles):
    try:
        lines = open(path).readlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    total, by_device = noise_contributions(lines)
    parts = dict.fromkeys(EA_PARTS + [name for name, _ in PARTS] + ["other"], 0.0)
    for device, share in by_device.items():
        in_ea = EA_DEVICE.search(device)
        if in_ea:
            part = roles.get(in_ea[1], "ea_other")
        else:
            part = next((name for name, pattern in PARTS if re.search(pattern, device)), "other")
        parts[part] += share
    return total, parts


try:
    folder = os.environ["SIGNOFF_DIR"]
    try:
        netlist = open(os.path.join(folder, "cells.spice")).read()
    except OSError as error:
        raise MeasureError(f"can't read the netlist that ran: {error}") from None
    roles = ea_roles(netlist)
    for load in LOADS:
        total, parts = shares(os.path.join(folder, f"noise_{load}.txt"), roles)
        for name, share in parts.items():
            print(f"share_{load}_{name}_pct = {100 * share:.2f}")
except (MeasureError, KeyError) as error:
    print(f"Error: noise measurement: {error}")
    sys.exit(1)
