import importlib.util
import math
import os

import pytest

from begin_rail import model, trim

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model_bench.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HUGE = 1e12   # loop gain with no finite-gain term


# DC OUTPUT

def test_output_is_reference_plus_offset_over_beta():
    assert model.output(0.6, 0.0, 0.5, HUGE, 1.2) == pytest.approx(1.2, abs=1e-9)
    # +1 mV at the input is +2 mV at the output with beta 1/2; a swapped sign gives 1.198.
    assert model.output(0.6, 1e-3, 0.5, HUGE, 1.2) == pytest.approx(1.202, abs=1e-9)
    assert model.output(0.6, -1e-3, 0.48, HUGE, 1.2) == pytest.approx(0.599 / 0.48, abs=1e-9)


def test_finite_gain_lowers_an_output_above_the_bench():
    # At the bench's own output the gain term drops out; 50 mV above it costs 50 mV / 1000 at
    # the input: (0.6 + 1.2e-3) / (0.48 + 1e-3) = 1.249896 V, not 1.25.
    assert model.output(0.6, 0.0, 0.5, 1000, 1.2) == pytest.approx(1.2, abs=1e-9)
    volts = model.output(0.6, 0.0, 0.48, 1000, 1.2)
    assert volts == pytest.approx(0.6012 / 0.481, abs=1e-9)
    assert 0.48 * volts == pytest.approx(0.6 + model.input_error(0.0, 1000, volts, 1.2), abs=1e-12)
    # Below the bench the term raises the output.
    assert model.output(0.6, 0.0, 0.52, 1000, 1.2) > 0.6 / 0.52


def test_a_negative_gain_turns_the_term_over():
    # A regenerative inner loop: the input error rises with the output, 1.25 V * 0.48 - 0.6 =
    # +50 mV / 1000 above the bench's.
    volts = model.output(0.6, 0.0, 0.48, -1000, 1.2)
    assert volts == pytest.approx(0.5988 / 0.479, abs=1e-9)
    assert volts > 0.6 / 0.48


def test_line_term_moves_the_input_error():
    # 1 mV/V over +0.3 V is +0.3 mV at the input, +0.6 mV out at beta 1/2.
    assert model.output(0.6, 0.0, 0.5, HUGE, 1.2, line=1e-3, dvin=0.3) == pytest.approx(1.2006, abs=1e-9)
    assert model.output(0.6, 0.0, 0.5, HUGE, 1.2, line=1e-3, dvin=-0.3) == pytest.approx(1.1994, abs=1e-9)


@pytest.mark.parametrize("change", [{"vref": None}, {"vos": "1m"}, {"beta": float("nan")}, {"beta": 0.0},
                                    {"beta": 1.5}, {"gain": 0.0}, {"gain": 1.9}, {"gain": -1.9},
                                    {"gain": "1e4"}, {"vout_bench": None},
                                    {"line": True}])
def test_missing_or_garbled_parameter_fails(change):
    values = {"vref": 0.6, "vos": 0.0, "beta": 0.5, "gain": 1e4, "vout_bench": 1.2, "line": 0.0}
    values.update(change)
    with pytest.raises(model.ModelError):
        model.output(**values)


def test_worst_error_in_both_orders():
    model_volts = {"a": 1.2000, "b": 1.2500}
    transistors = {"a": 1.2010, "b": 1.2480}
    assert model.worst_error(model_volts, transistors) == pytest.approx(0.002, abs=1e-12)
    assert model.worst_error(dict(reversed(model_volts.items())), dict(reversed(transistors.items()))) == \
        pytest.approx(0.002, abs=1e-12)
    # A model below the transistors counts by its size too.
    assert model.worst_error({"a": 1.197, "b": 1.2}, {"a": 1.2, "b": 1.201}) == pytest.approx(0.003, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.worst_error({"a": 1.2}, {"a": 1.2, "b": 1.2})
    with pytest.raises(model.ModelError):
        model.worst_error({}, {})
    with pytest.raises(model.ModelError):
        model.worst_error({"a": float("nan")}, {"a": 1.2})


# TRIM

VOS = {"10u": 0.0, "1m": 0.0, "5m": 0.0}


def test_trim_moves_the_code_against_the_ratio_error():
    assert model.trimmed(0.6, VOS, 0.0, HUGE, 1.2) == 16
    # beta 1% high puts the output 1% low: four steps of 0.25% up, to code 20 (a swapped sign gives 12).
    assert model.trimmed(0.6, VOS, 0.01, HUGE, 1.2) == 20
    assert model.trimmed(0.6, VOS, -0.01, HUGE, 1.2) == 12
    # +6 mV at the input is +1% out: four steps down.
    assert model.trimmed(0.6, {"1m": 6e-3}, 0.0, HUGE, 1.2) == 12
    with pytest.raises(trim.TrimError):
        model.trimmed(0.6, VOS, 0.10, HUGE, 1.2)
    with pytest.raises(model.ModelError):
        model.trimmed(0.6, {"10u": 0.0}, 0.0, HUGE, 1.2)


def test_trimmed_error_is_the_worst_load_and_supply():
    vos = {"10u": 1e-3, "1m": 0.0, "5m": -0.5e-3}
    # Code 16 held: 1.202, 1.200 and 1.199 V; the worst is 2 mV, 0.1667%, in either order.
    assert model.trimmed_error_pct(0.6, vos, 0.0, HUGE, 1.2, 0.0, [3.3], 3.3) == pytest.approx(100 * 0.002 / 1.2)
    backwards = dict(reversed(vos.items()))
    assert model.trimmed_error_pct(0.6, backwards, 0.0, HUGE, 1.2, 0.0, [3.3], 3.3) == pytest.approx(100 * 0.002 / 1.2)
    # 1 mV/V of line: at 2.7 V the 5 mA point falls to 1.2 - 1e-3 - 1.2e-3 = 1.1978 V, 2.2 mV low.
    assert model.trimmed_error_pct(0.6, vos, 0.0, HUGE, 1.2, 1e-3, [3.6, 2.7], 3.3) == \
        pytest.approx(100 * 0.0026 / 1.2)
    with pytest.raises(model.ModelError):
        model.trimmed_error_pct(0.6, vos, 0.0, HUGE, 1.2, 0.0, [], 3.3)


# NOISE

F = [10 * 10 ** (k / 20) for k in range(81)]    # 10 Hz to 100 kHz, 20 points a decade


def test_band_power_of_white_and_flicker_noise():
    assert model.band_power(F, [1e-8] * len(F)) == pytest.approx(1e-16 * (1e5 - 10), rel=1e-9)
    # K/f power: K ln(f2/f1), whatever the points.
    flicker = [math.sqrt(1e-12 / f) for f in F]
    assert model.band_power(F, flicker) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)
    # f^-2 power: K (1/f1 - 1/f2).
    steep = [math.sqrt(1e-10) / f for f in F]
    assert model.band_power(F, steep) == pytest.approx(1e-10 * (1 / 10 - 1 / 1e5), rel=1e-9)


def test_output_noise_is_input_noise_over_beta_with_the_divider():
    white = [100e-9] * len(F)
    alone = math.sqrt(1e-14 * (1e5 - 10)) / 0.5
    assert model.output_noise(F, white, [0.0] * len(F), 0.5) == pytest.approx(alone, rel=1e-9)
    assert model.output_noise(F, white, white, 0.5) == pytest.approx(alone * math.sqrt(2), rel=1e-9)
    assert model.output_noise(F, [0.0] * len(F), white, 0.25) == pytest.approx(2 * alone, rel=1e-9)


@pytest.mark.parametrize("freq, density", [([10.0], [1e-8]), ([10.0, 100.0], [1e-8]), ([100.0, 10.0], [1e-8, 1e-8]),
                                           ([10.0, 100.0], [1e-8, -1e-8]), ([10.0, 100.0], [1e-8, float("nan")]),
                                           ([0.0, 100.0], [1e-8, 1e-8]), ([10.0, 100.0], [1e-8, "1e-8"])])
def test_garbled_noise_fails(freq, density):
    with pytest.raises(model.ModelError):
        model.band_power(freq, density)


def test_noise_points_must_match():
    with pytest.raises(model.ModelError):
        model.output_noise(F, [1e-8] * len(F), [1e-8] * (len(F) - 1), 0.5)


# BENCH: READING NGSPICE

def test_reads_a_print():
    lines = ["v(fb)[10] = 5.9979024070e-01", "i(vforce) = -5.710673413e-06", ""]
    assert bench.read_print(lines) == {("v(fb)", 10): pytest.approx(0.59979024070),
                                       ("i(vforce)", None): pytest.approx(-5.710673413e-06)}


@pytest.mark.parametrize("lines, match", [
    (["v(fb) = 0.6", "Warning: something"], "unparsed"),
    (["v(fb) = 0.6", "ngspice 10 -> print v(gate)"], "unparsed"),
    (["ngspice 1652 ->"], "unparsed"),
    (["v(fb) = 0.6", "v(fb) = 0.7"], "twice"),
    (["v(fb) = 0.6x"], "no number"),
    (["v(fb) = nan"], "not finite"),
])
def test_garbled_print_fails(lines, match):
    with pytest.raises(RuntimeError, match=match):
        bench.read_print(lines)


class FakeSpice:
    """Stands in for ngspice: each send writes the given text to the print file, or nothing."""

    def __init__(self, folder, text):
        self.folder, self.text, self.sent = str(folder), text, []

    def send(self, commands):
        self.sent += commands
        if self.text is not None:
            with open(os.path.join(self.folder, bench.PRINT_FILE), "w") as out:
                out.write(self.text)
        return []


def test_ask_reads_the_print_file(tmp_path):
    spice = FakeSpice(tmp_path, "v(fb)[0] = 0.5\nv(fb)[2] = 0.7\n")
    assert bench.ask(spice, ["v(fb)"], [0, 2]) == {("v(fb)", 0): 0.5, ("v(fb)", 2): 0.7}
    assert spice.sent == [f"print v(fb)[0] v(fb)[2] > {bench.PRINT_FILE}"]


def test_ask_fails_without_a_print_file(tmp_path):
    with pytest.raises(RuntimeError, match="no print file"):
        bench.ask(FakeSpice(tmp_path, None), ["v(fb)"])


def test_ask_never_reads_a_stale_print_file(tmp_path):
    (tmp_path / bench.PRINT_FILE).write_text("v(fb) = 0.6\n")
    with pytest.raises(RuntimeError, match="no print file"):
        bench.ask(FakeSpice(tmp_path, None), ["v(fb)"])


def test_ask_fails_on_a_missing_value(tmp_path):
    with pytest.raises(RuntimeError, match="printed no"):
        bench.ask(FakeSpice(tmp_path, "v(fb) = 0.6\n"), ["v(fb)", "v(gate)"])


def test_levels_and_conditions_are_checked():
    values = {("v(run)", 0): 3.29, ("v(runb)", 0): 1e-9, ("v(vin)", 0): 3.3}
    bench.check(values, {("v(run)", 0): True, ("v(runb)", 0): False, ("v(vin)", 0): 3.3}, 3.3, "here")
    with pytest.raises(RuntimeError, match="run"):
        bench.check(values, {("v(run)", 0): False}, 3.3, "here")
    with pytest.raises(RuntimeError, match="not decided"):
        bench.check({("v(run)", 0): 1.6}, {("v(run)", 0): True}, 3.3, "here")
    with pytest.raises(RuntimeError, match="vin"):
        bench.check(values, {("v(vin)", 0): 2.7}, 3.3, "here")


# TRIM YIELD

from begin_rail import trim_yield  # noqa: E402

CASES = os.path.join(HERE, "cases", "yield_runs")


def test_cholesky_rebuilds_its_matrix():
    matrix = [[4.0, 2.0, 0.4], [2.0, 5.0, 1.0], [0.4, 1.0, 3.0]]
    lower = trim_yield.cholesky(matrix)
    rebuilt = [[sum(lower[i][k] * lower[j][k] for k in range(3)) for j in range(3)] for i in range(3)]
    assert rebuilt == [pytest.approx(row) for row in matrix]
    assert lower[0][0] == pytest.approx(2.0) and lower[1][0] == pytest.approx(1.0) and lower[1][1] == pytest.approx(2.0)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.cholesky([[1.0, 2.0], [2.0, 1.0]])


def test_covariance_of_known_rows():
    rows = [[1.0, 2.0], [3.0, 6.0], [5.0, 10.0]]
    assert trim_yield.covariance(rows) == [[4.0, 8.0], [8.0, 16.0]]
    with pytest.raises(trim_yield.YieldError):
        trim_yield.covariance(rows[:2])


def test_yield_of_the_case_runs():
    result = trim_yield.run(CASES, 5, 2000)
    assert result["samples"] == 5 and result["parts"] == 2000
    # The samples' vos at 1 mA are 1, -1, 1, -1 and 0 mV: sigma 1 mV.
    assert result["sigma_vos_mv"][1] == pytest.approx(1.0, rel=1e-6)
    assert result["out_of_range"] == 0 and result["over_limit"] == 0
    assert result["error_worst_pct"] < 1.0


def test_yield_refuses_missing_or_garbled_runs(tmp_path):
    with pytest.raises(trim_yield.YieldError, match="expected samples"):
        trim_yield.run(CASES, 4, 10)
    with pytest.raises(trim_yield.YieldError, match="expected samples"):
        trim_yield.run(CASES, 6, 10)
    with pytest.raises(trim_yield.YieldError, match="can't read"):
        trim_yield.run(str(tmp_path), 5, 10)
    with pytest.raises(trim_yield.YieldError, match="not a figure"):
        trim_yield.read_figures(os.path.join(HERE, "cases", "yield_error.log"))
    with pytest.raises(trim_yield.YieldError, match="no figure"):
        trim_yield.parameters({"vos_1m_mv": 0.0}, "here")


def test_yield_command_prints_figures_and_fails_on_bad_input(capsys):
    assert trim_yield.main([CASES, "5", "100"]) == 0
    printed = capsys.readouterr().out
    assert "parts = 100\n" in printed and "yield_loss_pct = 0.000\n" in printed
    assert trim_yield.main([CASES, "4", "100"]) == 2
    assert trim_yield.main([CASES, "five", "100"]) == 2
    assert trim_yield.main([CASES]) == 2
