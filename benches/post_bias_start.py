import os
import sys

sys.path.insert(0, "python")
from begin_rail.measure import MeasureError, average, read_columns, time_to_fraction, value_at  # noqa: E402

EN_EDGE, RAMP_END, STOP = 1e-6, 100e-6, 120e-6   # the deck's enable edge, end of the VIN ramp, last point
LEAST_CURRENT = 0.2e-6   # a final bias current below this is a bias stuck at zero, not a start-up
LOCKOUT_FROM = 1.0       # V: below this supply the logic of RUN is not yet defined, so vin_run_v looks from here

try:
    rows = read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "bias_start.dat"), 7)
    t = [row[0] for row in rows]
    ia, ib, vc, run, vin_b, run_b = ([row[k] for row in rows] for k in range(1, 7))
    finals = []
    for name, current in (("edge", ia), ("ramp", ib)):
        final = average(t, current, STOP - 5e-6, STOP)
        if final < LEAST_CURRENT:
            raise MeasureError(f"{name}: the bias current ends at {final * 1e6:.3f} uA: it did not start")
        finals.append(final)
        print(f"ibias_{name}_ua = {final * 1e6:.4f}")
    t_edge = time_to_fraction(t, ia, EN_EDGE, 0.9, finals[0])
    t_ramp = time_to_fraction(t, ib, RAMP_END, 0.9, finals[1])
    print(f"t_start_edge_us = {t_edge * 1e6:.4f}")
    print(f"t_start_ramp_us = {t_ramp * 1e6:.4f}")
    print(f"t_start_us = {max(t_edge, t_ramp) * 1e6:.4f}")
    vin_level = max(run)
    print(f"t_run_us = {time_to_fraction(t, run, EN_EDGE, 0.5, vin_level) * 1e6:.4f}")
    # Case B: RUN over VIN, from the time VIN passes LOCKOUT_FROM; RUN high means at least half of VIN.
    t_from = time_to_fraction(t, vin_b, 0.0, LOCKOUT_FROM / max(vin_b), max(vin_b))
    share = [r / v if v > 0.1 else 0.0 for r, v in zip(run_b, vin_b)]
    t_lockout = t_from + time_to_fraction(t, share, t_from, 0.5, 1.0)
    print(f"vin_run_v = {value_at(t, vin_b, t_lockout):.4f}")
    print(f"vout_ramp_max_v = {max(vc):.5f}")
except (MeasureError, KeyError) as error:
    print(f"Error: bias_start measurement: {error}")
    sys.exit(1)
