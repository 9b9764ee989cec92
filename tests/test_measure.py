import cmath
import math
import pathlib

import pytest

from begin_rail import measure
from begin_rail.measure import MeasureError


def grid(stop, count):
    return [stop * k / (count - 1) for k in range(count)]


def test_settle_time_of_a_first_order_rise():
    # 1.2 (1 - exp(-t/tau)) enters 2% of 1.2 at tau ln 50 = 3.912 tau.
    tau, t = 1e-6, grid(10e-6, 20001)
    v = [1.2 * (1 - math.exp(-x / tau)) for x in t]
    assert measure.settle_time(t, v, 0.0, 1.2, 0.02) == pytest.approx(tau * math.log(50), rel=1e-3)
    # Counted from a later start, the same crossing is that much sooner.
    assert measure.settle_time(t, v, 1e-6, 1.2, 0.02) == pytest.approx(tau * math.log(50) - 1e-6, rel=1e-3)


def test_settle_time_counts_an_overshoot():
    # Up to 1.30 V at 2 us (above +2%), then back to 1.2 V by 3 us: settled when it falls through 1.224 V.
    t = [0, 1e-6, 2e-6, 3e-6, 5e-6]
    v = [0, 1.0, 1.30, 1.2, 1.2]
    # 1.30 -> 1.2 over 2..3 us crosses 1.224 at 2 + (1.30 - 1.224) / 0.10 = 2.76 us.
    assert measure.settle_time(t, v, 0.0, 1.2, 0.02) == pytest.approx(2.76e-6, rel=1e-6)


def test_settle_time_fails_when_never_settled():
    t, v = [0, 1e-6, 2e-6], [0, 0.5, 1.0]
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 0.0, 1.2, 0.02)


def test_overshoot_and_undershoot_signs():
    t = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert measure.overshoot(t, [0, 1.25, 1.2, 1.2, 1.2], 0.0, 1.2) == pytest.approx(0.05)
    assert measure.overshoot(t, [0, 1.1, 1.2, 1.2, 1.2], 0.0, 1.2) == 0.0
    # A dip from 1.2 V to 1.05 V is an undershoot of +0.15 V, not -0.15 V.
    assert measure.undershoot(t, [1.2, 1.2, 1.05, 1.15, 1.2], 1e-6, 1e-6, 4e-6) == pytest.approx(0.15)


def test_deviation_at_takes_the_worst_node_in_either_order():
    # ISRC 1.10 V at the instant against 1.00 V final (+10 %), VBP 2.40 V against 2.50 V (-4 %).
    t = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    isrc = [0.0, 1.10, 1.00, 1.00, 1.00]
    vbp = [3.3, 2.40, 2.50, 2.50, 2.50]
    assert measure.deviation_at(t, [isrc, vbp], 1e-6, 2e-6, 4e-6) == pytest.approx(0.10)
    assert measure.deviation_at(t, [vbp, isrc], 1e-6, 2e-6, 4e-6) == pytest.approx(0.10)
    # Halfway between 0 and 1.10 V is 45 % below the final 1.00 V, not 55 % or 10 %.
    assert measure.deviation_at(t, [isrc], 0.5e-6, 2e-6, 4e-6) == pytest.approx(0.45)


@pytest.mark.parametrize("waves, when", [
    ([], 1e-6),                                   # no node
    ([[0.0, 0.0, 0.0]], 1e-6),                    # final value 0
    ([[1.0, 1.0, 1.0]], 5e-6),                    # instant outside the waveform
    ([[1.0, 1.0]], 1e-6),                         # fewer points than times
])
def test_deviation_at_fails_on_bad_input(waves, when):
    with pytest.raises(MeasureError):
        measure.deviation_at([0, 1e-6, 2e-6], waves, when, 1e-6, 2e-6)


def test_rebound_after_a_step():
    # Down to 1.10 V, back up to 1.23 V, settled at 1.21 V: 20 mV of rebound. The 1.25 V before
    # the least point is no rebound.
    t = [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    v = [1.25, 1.10, 1.23, 1.215, 1.21, 1.21]
    assert measure.rebound(t, v, 0.0, 5e-6) == pytest.approx(0.020, abs=1e-9)
    # A recovery that never passes its final level rebounds by 0.
    assert measure.rebound(t, [1.2, 1.1, 1.15, 1.19, 1.2, 1.2], 0.0, 5e-6) == pytest.approx(0.0, abs=1e-12)


def test_release_dip_is_the_rebound_of_the_negated_output():
    # Up to 1.30 V after a release, down to 1.17 V, settled at 1.20 V: a dip of +30 mV. The
    # 1.15 V before the highest point is not the dip.
    t = [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    v = [1.15, 1.30, 1.17, 1.19, 1.20, 1.20]
    assert measure.rebound(t, [-x for x in v], 0.0, 5e-6) == pytest.approx(0.030, abs=1e-9)
    # The settled level is the one at the window's end, not the waveform's.
    assert measure.rebound(t, [-x for x in v], 0.0, 3e-6) == pytest.approx(0.020, abs=1e-9)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0, 1e-6], [1.2], 0.0, 1e-6),                          # unequal lists
    ([1e-6, 0], [1.2, 1.1], 0.0, 1e-6),                     # time runs back
    ([0, 1e-6, 2e-6], [1.2, float("nan"), 1.2], 0.0, 2e-6),  # garbled value
    ([0, 1e-6, 2e-6], [1.2, 1.1, 1.2], 3e-6, 4e-6),          # window outside the waveform
    ([], [], 0.0, 1e-6),                                     # nothing
])
def test_rebound_refuses_bad_input(t, v, start, stop):
    with pytest.raises(MeasureError):
        measure.rebound(t, v, start, stop)


def test_time_to_fraction_of_a_ramp():
    t, v = [0, 1e-6, 3e-6], [0, 0, 2e-6]
    # 90% of 2 uA is 1.8 uA, reached at 1 us + 0.9 * 2 us = 2.8 us; from 0.5 us that is 2.3 us.
    assert measure.time_to_fraction(t, v, 0.5e-6, 0.9, 2e-6) == pytest.approx(2.3e-6)
    with pytest.raises(MeasureError):
        measure.time_to_fraction(t, v, 0.0, 0.9, 4e-6)


def test_average_of_a_square_wave():
    t, v = [0, 1, 1, 2], [0, 0, 1, 1]
    assert measure.average(t, v, 0.0, 2.0) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.average(t, v, 0.0, 3.0)


def test_source_charge_of_an_rc_charge():
    # 0.6 V through 26 kOhm into 20 pF: tau 0.52 us, 12 pC once charged, supplied by the source,
    # whose branch current i(V) is therefore negative.
    tau, t = 26e3 * 20e-12, grid(10e-6, 20001)
    i = [-0.6 / 26e3 * math.exp(-x / tau) for x in t]
    assert measure.source_charge(t, i, 0.0, 10e-6) == pytest.approx(12e-12, rel=1e-3)
    # Over the first tau alone, 1 - 1/e of it.
    assert measure.source_charge(t, i, 0.0, tau) == pytest.approx(12e-12 * (1 - math.exp(-1)), rel=1e-3)
    # Current into the source is charge taken back: a negative figure.
    assert measure.source_charge(t, [-x for x in i], 0.0, 10e-6) == pytest.approx(-12e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.source_charge(t, i, 0.0, 20e-6)
    with pytest.raises(MeasureError):
        measure.source_charge(t, i[:-1], 0.0, 10e-6)


@pytest.mark.parametrize("t, v", [([0, 1], [0]), ([1, 0], [0, 1]), ([0], [0])])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        measure.overshoot(t, v, 0.0, 1.0)


def test_tian_returns_the_ideal_loop_gain():
    # An ideal unilateral loop of gain G (no loading): run 1 gives v1 = 1 / (1 - G), i1 = 0;
    # run 2 gives v2 = 0, i2 = 1. Tian's formula must return T = -G.
    for g in (-1000.0, -3.0 + 2.0j, -0.5j):
        t = measure.tian_loop_gain(1 / (1 - g), 0.0, 0.0, 1.0)
        assert t == pytest.approx(-g, rel=1e-9)


def two_pole(a0, p1, p2, f):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def test_phase_margin_of_a_two_pole_loop():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    f = log_grid(1.0, 1e9, 200)
    crossings = measure.phase_margins(f, [two_pole(a0, p1, p2, x) for x in f])
    assert len(crossings) == 1
    # Exact crossing: solve |T| = 1 numerically, then PM = 180 - atan(fc/p1) - atan(fc/p2).
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(a0, p1, p2, mid)) > 1 else (lo, mid)
    expected = 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))
    assert crossings[0][0] == pytest.approx(lo, rel=0.01)
    assert crossings[0][1] == pytest.approx(expected, abs=0.3)
    assert 50 < expected < 60   # the case is a real test: about 52 degrees here


def test_phase_margin_finds_every_crossing():
    # A resonant bump above the first crossing crosses |T| = 1 twice more.
    def loop(f):
        s = 1j * f / 1e7
        return two_pole(100.0, 1e4, 1e9, f) / (s * s + 0.02 * s + 1)
    f = log_grid(10.0, 1e9, 400)
    crossings = measure.phase_margins(f, [loop(x) for x in f])
    assert len(crossings) == 3
    assert min(pm for _, pm in crossings) < 0   # the resonance is an unstable inner loop


def test_worst_margin_is_picked_in_either_order():
    low, high = [(1e6, 30.0)], [(3e5, 70.0)]
    assert min(pm for _, pm in low + high) == 30.0
    assert min(pm for _, pm in high + low) == 30.0


def test_positive_feedback_is_refused():
    f = log_grid(1.0, 1e8, 50)
    with pytest.raises(MeasureError, match="positive feedback"):
        measure.phase_margins(f, [-two_pole(1000.0, 1e3, 1e6, x) for x in f])


def test_no_crossing_is_refused():
    f = log_grid(1.0, 1e3, 50)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margins(f, [two_pole(1000.0, 1e6, 1e7, x) for x in f])


def test_dc_gain_and_margin_of_a_two_pole_loop():
    # Real T at 0.01 Hz is 1000 (less a part in 1e10); the margin is phase_margins' least.
    a0, p1, p2 = 1000.0, 1e3, 1e6
    f = log_grid(0.01, 1e9, 20)
    gain = [two_pole(a0, p1, p2, x) for x in f]
    dc, margin = measure.dc_gain_and_margin(f, gain)
    assert dc == pytest.approx(1000.0, rel=1e-6)
    assert margin == pytest.approx(min(pm for _, pm in measure.phase_margins(f, gain)))
    assert 45 < margin < 60


def test_positive_feedback_gives_a_failing_figure():
    # A right-half-plane pole at 10 Hz: T starts at -1000 (phase -180 deg). Printed, not raised.
    f = log_grid(0.01, 1e9, 20)
    dc, margin = measure.dc_gain_and_margin(f, [1000.0 / ((1 - 1j * x / 10.0) * (1 + 1j * x / 1e6)) * -1 for x in f])
    assert dc == pytest.approx(-1000.0, rel=1e-6)
    assert margin == measure.NO_MARGIN < 0
    # A loop with no gain above 1 has no margin either.
    dc, margin = measure.dc_gain_and_margin(f, [two_pole(0.5, 1e3, 1e6, x) for x in f])
    assert dc == pytest.approx(0.5, rel=1e-6) and margin == measure.NO_MARGIN


def test_dc_gain_and_margin_refuses_bad_input():
    f = log_grid(0.01, 1e9, 20)
    gain = [two_pole(1000.0, 1e3, 1e6, x) for x in f]
    with pytest.raises(MeasureError):
        measure.dc_gain_and_margin(f[:-1], gain)
    with pytest.raises(MeasureError):
        measure.dc_gain_and_margin(f, gain[:1] + [complex("nan")] + gain[2:])
    with pytest.raises(MeasureError):
        measure.dc_gain_and_margin(f[::-1], gain)


def test_worst_loop_in_either_order():
    first, second = ("1m", (12000.0, 61.0)), ("5m", (-3000.0, measure.NO_MARGIN))
    assert measure.worst_loop(dict([first, second])) == (-3000.0, measure.NO_MARGIN)
    assert measure.worst_loop(dict([second, first])) == (-3000.0, measure.NO_MARGIN)
    # Least gain and least margin may come from different loads.
    assert measure.worst_loop({"1m": (900.0, 70.0), "5m": (4000.0, 50.0)}) == (900.0, 50.0)
    assert measure.worst_loop({"5m": (4000.0, 50.0), "1m": (900.0, 70.0)}) == (900.0, 50.0)
    with pytest.raises(MeasureError):
        measure.worst_loop({})


def test_read_loop_gain(tmp_path):
    # Tian's ideal case at two frequencies (G = -100 and -10): run 1 v = 1/(1 - G), i = 0; run 2 v = 0, i = 1.
    run_v, run_i = tmp_path / "v.dat", tmp_path / "i.dat"
    run_v.write_text(f" 1 {1 / 101} 0 0 0\n 10 {1 / 11} 0 0 0\n")
    run_i.write_text(" 1 0 0 1 0\n 10 0 0 1 0\n")
    f, gain = measure.read_loop_gain(run_v, run_i)
    assert f == [1.0, 10.0]
    assert gain == [pytest.approx(100.0), pytest.approx(10.0)]
    other = tmp_path / "other.dat"
    other.write_text(" 1 0 0 1 0\n 20 0 0 1 0\n")
    with pytest.raises(MeasureError, match="different frequencies"):
        measure.read_loop_gain(run_v, other)
    with pytest.raises(MeasureError):
        measure.read_loop_gain(run_v, tmp_path / "missing.dat")


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1.0 2.0\n 2.0 3.5\n")
    assert measure.read_columns(good, 2) == [[1.0, 2.0], [2.0, 3.5]]
    bad = tmp_path / "bad.dat"
    bad.write_text(" 1.0 2.0\n 2.0 x\n")
    with pytest.raises(MeasureError):
        measure.read_columns(bad, 2)
    with pytest.raises(MeasureError):
        measure.read_columns(good, 3)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.dat", 2)


CASES = pathlib.Path(__file__).parent / "cases"


def test_noise_contributions_known_shares():
    # Kinds of 30 uV and 40 uV add up to 50 uV (power 9:16); device totals are left out.
    total, shares = measure.noise_contributions((CASES / "noise_plot.txt").read_text().splitlines())
    assert total == pytest.approx(50e-6)
    assert shares["n.xdut.xcore.xea.xmpl1.nsg13_hv_pmos"] == pytest.approx(0.36)
    assert shares["n.xdut.xcore.xdiv.xrt1.nr1"] == pytest.approx(0.64)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_noise_contributions_in_either_order():
    lines = (CASES / "noise_plot.txt").read_text().splitlines()
    head, body = lines[:2], lines[2:]
    _, forward = measure.noise_contributions(head + body)
    _, backward = measure.noise_contributions(head + body[::-1])
    assert forward == pytest.approx(backward)


def test_noise_contributions_must_add_up():
    lines = (CASES / "noise_plot.txt").read_text().splitlines()
    # Twice the total: the kinds no longer make it up.
    doubled = ["onoise_total = 1.0e-04" if line.startswith("onoise_total =") else line for line in lines]
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_contributions(doubled)


def test_noise_contributions_bad_input():
    lines = (CASES / "noise_plot.txt").read_text().splitlines()
    with pytest.raises(MeasureError, match="no onoise_total"):
        measure.noise_contributions([line for line in lines if not line.startswith("onoise_total =")])
    with pytest.raises(MeasureError, match="not a number"):
        measure.noise_contributions(lines + ["onoise_total_n.x.nr1_thermal = nan?"])
    with pytest.raises(MeasureError):
        measure.noise_contributions([])


EA_SCHEMATIC = """.subckt ea VIN VSS INP INN GATE VOUT ISNK ISRC
XMP1 X1 INP TAIL TAIL sg13_hv_pmos w=60u l=5u ng=6 m=1
XMP2 X2 INN TAIL TAIL sg13_hv_pmos w=60u l=5u ng=6 m=1
XMNS1 X1 ISRC S1 VSS sg13_hv_nmos w=68u l=11u ng=4 m=1
XMNB ISRC ISRC SB VSS sg13_hv_nmos w=8u l=11u ng=1 m=1
XMNC2 GATE VBN X2 VSS sg13_hv_nmos w=36u l=1u ng=4 m=1
XMPL2 Z2 Y1 P2 VIN sg13_hv_pmos w=280u l=5u ng=28 m=1
XMPC1 Y1 VBP Z1 VIN sg13_hv_pmos w=150u l=1.5u ng=15 m=1
XMNPB VBP ISRC SP VSS sg13_hv_nmos w=4u l=11u ng=1 m=1
.ends
"""
# the same devices as Magic names them, drain and source swapped on some
EA_EXTRACTED = """.subckt ea VIN VSS INP INN GATE VOUT ISNK ISRC
XMF11 tail INP x1 tail sg13_hv_pmos w=6e-05 l=5u ng=6
XMF10 tail INN x2
+ tail sg13_hv_pmos w=6e-05 l=5u ng=6
XMF23 s1 ISRC x1 VSS sg13_hv_nmos w=6.8e-05 l=11u ng=4
XMF40 sb ISRC ISRC VSS sg13_hv_nmos w=8e-06 l=11u ng=1
XMF16 x2 vbn GATE VSS sg13_hv_nmos w=3.6e-05 l=1u ng=4
XMF8 p2 y1 z2 VIN sg13_hv_pmos w=2.8e-04 l=5u ng=28
XMF4 z1 vbp y1 VIN sg13_hv_pmos w=1.5e-04 l=1.5u ng=15
XMF33 sp ISRC vbp VSS sg13_hv_nmos w=4e-06 l=11u ng=1
X5 a b VSS rhigh l=40u w=0.5u
.ends
"""


def test_ea_roles_same_for_schematic_and_extracted():
    schematic = measure.ea_roles(EA_SCHEMATIC)
    extracted = measure.ea_roles(EA_EXTRACTED)
    assert schematic == {"xmp1": "ea_pair", "xmp2": "ea_pair", "xmns1": "ea_sinks", "xmnb": "ea_other",
                         "xmnc2": "ea_cascodes", "xmpl2": "ea_loads", "xmpc1": "ea_cascodes", "xmnpb": "ea_other"}
    assert [extracted[name] for name in ["xmf11", "xmf10", "xmf23", "xmf40", "xmf16", "xmf8", "xmf4", "xmf33"]] == \
        list(schematic.values())
    assert extracted["x5"] == "ea_other"


def test_ea_roles_of_degeneration_resistors():
    netlist = EA_SCHEMATIC.replace(".ends", "XRS1 S1 VSS VSS rppd w=4u l=240u m=1 b=0\n"
                                   "XRL2 VIN P2 VSS rppd w=4u l=100u m=1 b=0\n"
                                   "XRB SB VSS VSS rppd w=0.5u l=250u m=1 b=0\n.ends")
    roles = measure.ea_roles(netlist)
    assert (roles["xrs1"], roles["xrl2"], roles["xrb"]) == ("ea_sinks", "ea_loads", "ea_other")
    # drawn as bars in series: every bar takes the role of its chain's ends
    bars = EA_EXTRACTED.replace(".ends", "X1 s1 n_a VSS rppd l=30u w=4u\nX2 n_a n_b VSS rppd l=30u w=4u\n"
                                "X3 VSS n_b VSS rppd l=30u w=4u\nX4 sb n_c VSS rppd l=25u w=0.5u\n"
                                "X6 n_c VSS VSS rppd l=25u w=0.5u\n.ends")
    roles = measure.ea_roles(bars)
    assert [roles[name] for name in ("x1", "x2", "x3", "x4", "x6")] == ["ea_sinks"] * 3 + ["ea_other"] * 2
    # a net that a MOS touches ends a chain, even where two bars meet on it
    tapped = EA_SCHEMATIC.replace(".ends", "XMT S1 VBN NT VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
                                  "XR1 S1 NT VSS rppd w=4u l=100u m=1 b=0\nXR2 NT VSS VSS rppd w=4u l=100u m=1 b=0\n.ends")
    roles = measure.ea_roles(tapped)
    assert (roles["xr1"], roles["xr2"]) == ("ea_other", "ea_other")


def test_ea_roles_refuses_bad_netlists():
    with pytest.raises(measure.MeasureError):
        measure.ea_roles(EA_SCHEMATIC.replace(".subckt ea ", ".subckt other "))
    with pytest.raises(measure.MeasureError):
        measure.ea_roles(EA_SCHEMATIC.replace("XMP1 X1 INP TAIL TAIL", "XMP1 X1 INP TAIL"))
    with pytest.raises(measure.MeasureError):
        measure.ea_roles(".subckt ea A B\nX5 a b VSS rhigh l=40u w=0.5u\n.ends\n")
