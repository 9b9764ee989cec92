"""Post script of the loadstep bench: undershoot_mv (and overshoot on the way back) from loadstep.dat."""

import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, read_columns, undershoot, value_at  # noqa: E402

STEP_UP, STEP_DOWN, STOP = 20e-6, 30e-6, 40e-6   # the deck's load edges and last time point

try:
    rows = read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "loadstep.dat"), 2)
    t, v = [row[0] for row in rows], [row[1] for row in rows]
    before = value_at(t, v, STEP_UP - 0.1e-6)
    if not 1.08 <= before <= 1.32:
        raise MeasureError(f"the output is {before:.4f} V before the step: it does not regulate near 1.2 V")
    print(f"vout_before_v = {before:.6f}")
    print(f"undershoot_mv = {undershoot(t, v, STEP_UP - 0.1e-6, STEP_UP, STEP_DOWN) * 1e3:.3f}")
    # The rise above the level before the release is the undershoot of the negated output.
    print(f"overshoot_release_mv = {undershoot(t, [-x for x in v], STEP_DOWN - 0.1e-6, STEP_DOWN, STOP) * 1e3:.3f}")
except (MeasureError, KeyError) as error:
    print(f"Error: loadstep measurement: {error}")
    sys.exit(1)
