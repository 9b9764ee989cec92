import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, read_columns, rebound, settle_time, undershoot, value_at  # noqa: E402

STEP_UP, STEP_DOWN, STOP = 20e-6, 30e-6, 40e-6   # the deck's load edges and last time point
EDGE = 1e-6


def window(t, v, start, stop):
    """The points from start to stop, so that a settling time is judged inside one load."""
    pairs = [(a, b) for a, b in zip(t, v) if start <= a <= stop]
    return [a for a, _ in pairs], [b for _, b in pairs]


try:
    rows = read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "loadstep.dat"), 2)
    t, v = [row[0] for row in rows], [row[1] for row in rows]
    before = value_at(t, v, STEP_UP - 0.1e-6)
    if not 1.08 <= before <= 1.32:
        raise MeasureError(f"the output is {before:.4f} V before the step: it does not regulate near 1.2 V")
    print(f"vout_before_v = {before:.6f}")
    print(f"undershoot_mv = {undershoot(t, v, STEP_UP - 0.1e-6, STEP_UP, STEP_DOWN) * 1e3:.3f}")
    # Rises are the undershoot of the negated output.
    negated = [-x for x in v]
    print(f"overshoot_step_mv = {undershoot(t, negated, STEP_UP - 0.1e-6, STEP_UP, STEP_DOWN) * 1e3:.3f}")
    print(f"overshoot_release_mv = {undershoot(t, negated, STEP_DOWN - 0.1e-6, STEP_DOWN, STOP) * 1e3:.3f}")
    print(f"undershoot_release_mv = {undershoot(t, v, STEP_DOWN - 0.1e-6, STEP_DOWN, STOP) * 1e3:.3f}")
    # Rebound after the step, dip after the release, each against its window's last level
    print(f"rebound_mv = {rebound(t, v, STEP_UP, STEP_DOWN - 0.1e-6) * 1e3:.3f}")
    print(f"release_dip_mv = {rebound(t, negated, STEP_DOWN, STOP) * 1e3:.3f}")
    # Each final value is the level at the end of its window; settling is counted from the end of the edge.
    for name, start, stop in (("step", STEP_UP + EDGE, STEP_DOWN - 0.1e-6), ("release", STEP_DOWN + EDGE, STOP)):
        tw, vw = window(t, v, start, stop)
        print(f"settle_{name}_us = {settle_time(tw, vw, start, vw[-1], 0.01) * 1e6:.3f}")
except (MeasureError, KeyError) as error:
    print(f"Error: loadstep measurement: {error}")
    sys.exit(1)
