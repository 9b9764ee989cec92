import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, average, overshoot, read_columns, settle_time  # noqa: E402

EN_EDGE = 1e-6      # the deck's enable edge
STOP = 20e-6        # the deck's last time point

try:
    rows = read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "startup.dat"), 2)
    t, v = [row[0] for row in rows], [row[1] for row in rows]
    final = average(t, v, STOP - 1e-6, STOP)
    if not 1.08 <= final <= 1.32:
        raise MeasureError(f"the output ends at {final:.4f} V: it does not regulate near 1.2 V")
    print(f"vout_final_v = {final:.6f}")
    print(f"t_settle_us = {settle_time(t, v, EN_EDGE, final, 0.02) * 1e6:.4f}")
    print(f"overshoot_mv = {overshoot(t, v, EN_EDGE, final) * 1e3:.3f}")
except (MeasureError, KeyError) as error:
    print(f"Error: startup measurement: {error}")
    sys.exit(1)
