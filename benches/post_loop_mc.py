import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, dc_gain_and_margin, read_loop_gain, worst_loop  # noqa: E402

LOADS = ["1m", "5m"]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    figures = {}
    for load in LOADS:
        paths = (os.path.join(folder, f"loop_{load}_16_fb_{run}.dat") for run in ("v", "i"))
        figures[load] = dc_gain_and_margin(*read_loop_gain(*paths))
        print(f"pm_{load} = {figures[load][1]:.2f}")
        print(f"dc_gain_{load} = {figures[load][0]:.6g}")
    dc_gain, margin = worst_loop(figures)
    print(f"pm_deg = {margin:.2f}")
    print(f"dc_gain_min = {dc_gain:.6g}")


try:
    main()
except (MeasureError, KeyError) as error:
    print(f"Error: loop_mc measurement: {error}")
    sys.exit(1)
