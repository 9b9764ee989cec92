import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import (MeasureError, average, deviation_at, overshoot, read_columns,  # noqa: E402
                                rise_time, settle_time)

EN_EDGE = 1e-6      # the deck's enable edge
STOP = 20e-6        # the deck's last time point

try:
    folder = os.environ["SIGNOFF_DIR"]
    rows = read_columns(os.path.join(folder, "startup.dat"), 2)
    t, v = [row[0] for row in rows], [row[1] for row in rows]
    final = average(t, v, STOP - 1e-6, STOP)
    if not 1.08 <= final <= 1.32:
        raise MeasureError(f"the output ends at {final:.4f} V: it does not regulate near 1.2 V")
    print(f"vout_final_v = {final:.6f}")
    print(f"t_settle_us = {settle_time(t, v, EN_EDGE, final, 0.02) * 1e6:.4f}")
    lift = overshoot(t, v, EN_EDGE, final)
    print(f"overshoot_mv = {lift * 1e3:.3f}")
    print(f"vout_peak_v = {final + lift:.4f}")

    # RUN, ISRC, VBN, VBP: the amplifier's bias when RUN releases GATE and the soft-start
    rows = read_columns(os.path.join(folder, "startup_bias.dat"), 5)
    t = [row[0] for row in rows]
    run, isrc, vbn, vbp = ([row[k] for row in rows] for k in (1, 2, 3, 4))
    t_run = rise_time(t, run, 0.5 * average(t, run, STOP - 1e-6, STOP))
    print(f"t_run_us = {(t_run - EN_EDGE) * 1e6:.4f}")
    print(f"bias_at_run_pct = {deviation_at(t, [isrc, vbn, vbp], t_run, STOP - 1e-6, STOP) * 100:.2f}")
except (MeasureError, KeyError) as error:
    print(f"Error: startup measurement: {error}")
    sys.exit(1)
