import os
import re
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, noise_contributions  # noqa: E402

LOADS = ["10u", "1m", "5m"]
# Device paths inside the macro (xdut.xcore), first match wins
PARTS = [
    ("ea_pair", r"\.xea\.xmp[12]\."),
    ("ea_sinks", r"\.xea\.xmns[12]\."),
    ("ea_loads", r"\.xea\.xmpl[12]\."),
    ("ea_cascodes", r"\.xea\.xm[np]c[12]\."),
    ("ea_other", r"\.xea\."),
    ("divider", r"\.x(div|mux)\."),
    ("softstart", r"\.xss\."),
    ("bias", r"\.xbias\."),
    ("pass", r"\.xpass\."),
]


def shares(path):
    try:
        lines = open(path).readlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    total, by_device = noise_contributions(lines)
    parts = dict.fromkeys([name for name, _ in PARTS] + ["other"], 0.0)
    for device, share in by_device.items():
        part = next((name for name, pattern in PARTS if re.search(pattern, device)), "other")
        parts[part] += share
    return total, parts


try:
    folder = os.environ["SIGNOFF_DIR"]
    for load in LOADS:
        total, parts = shares(os.path.join(folder, f"noise_{load}.txt"))
        for name, share in parts.items():
            print(f"share_{load}_{name}_pct = {100 * share:.2f}")
except (MeasureError, KeyError) as error:
    print(f"Error: noise measurement: {error}")
    sys.exit(1)
