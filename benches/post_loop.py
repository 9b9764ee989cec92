import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, phase_margins, read_loop_gain  # noqa: E402

LOADS = ["10u", "100u", "1m", "5m"]
CODES = ["0", "16", "31"]
BREAKS = ["fb", "gate"]


def loop_gain(folder, load, code, point):
    return read_loop_gain(*(os.path.join(folder, f"loop_{load}_{code}_{point}_{run}.dat") for run in ("v", "i")))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    worst = None
    for load in LOADS:
        for code in CODES:
            for point in BREAKS:
                f, gain = loop_gain(folder, load, code, point)
                crossings = phase_margins(f, gain)
                least = min(margin for _, margin in crossings)
                name = f"{point}_{load}_c{code}"
                print(f"pm_{name} = {least:.2f}")
                print(f"fc_{name}_hz = {crossings[0][0]:.4g}")
                print(f"crossings_{name} = {len(crossings)}")
                worst = least if worst is None else min(worst, least)
    print(f"pm_deg = {worst:.2f}")


try:
    main()
except (MeasureError, KeyError) as error:
    print(f"Error: loop measurement: {error}")
    sys.exit(1)
