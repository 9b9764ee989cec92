import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, average, ready_margin, read_columns, rise_time  # noqa: E402

STOP = 20e-6        # the deck's last time point

try:
    vddc = float(os.environ["SIGNOFF_VDDC"])
    rows = read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "logic_startup.dat"), 4)
    t, vout, ready, enable = ([row[k] for row in rows] for k in range(4))
    final = average(t, vout, STOP - 1e-6, STOP)
    if not 1.08 <= final <= 1.32:
        raise MeasureError(f"the output ends at {final:.4f} V: it does not regulate near 1.2 V")
    t_enable = rise_time(t, enable, vddc / 2)
    t_ready, t_band, margin = ready_margin(t, vout, ready, final, 0.02, vddc / 2)
    print(f"vout_final_v = {final:.6f}")
    print(f"t_settle_us = {(t_band - t_enable) * 1e6:.4f}")
    print(f"t_ready_us = {(t_ready - t_enable) * 1e6:.4f}")
    print(f"ready_margin_us = {margin * 1e6:.4f}")
except (MeasureError, KeyError, ValueError) as error:
    print(f"Error: logic_startup measurement: {error}")
    sys.exit(1)
