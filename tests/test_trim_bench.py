import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(HERE, "..", "benches", "trim_bench.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def answer(code=19, temp=-40.0, vin=2.7, vddc=1.32, loadsel=1, vout=1.2008, index="[10]", **change):
    """Lines as ngspice prints them for one point, with every latch decided; change= overrides a net."""
    nets = {"vout": vout, "vin": vin, "vddc": vddc, "code": code, "loadsel": loadsel, "tsense": temp}
    nets.update({f"xdut.xcore.{net}": (vin if high else 1e-9) for net, high in bench.latches(code).items()})
    nets.update(change)
    return [f"v({net}){index} = {value:.10e}" for net, value in nets.items()]


CONDITIONS = {"code": 19, "temp": -40.0, "vin": 2.7, "vddc": 1.32, "loadsel": 1}


def test_reads_vout_of_a_sweep_end_and_of_an_op():
    assert bench.read_answer(answer(), **CONDITIONS) == pytest.approx(1.2008)
    assert bench.read_answer(answer(index=""), **CONDITIONS) == pytest.approx(1.2008)


def test_latches_follow_the_code_bits():
    # Code 19 = 10011: D0, D1, D4 high, D2, D3 low; EN high so ENH high, RUN high.
    wanted = bench.latches(19)
    assert [wanted[f"d{k}"] for k in range(5)] == [True, True, False, False, True]
    assert [wanted[f"db{k}"] for k in range(5)] == [False, False, True, True, False]
    assert wanted["enh"] and not wanted["enbh"] and wanted["run"] and not wanted["runb"]


def test_an_undecided_latch_fails():
    with pytest.raises(RuntimeError, match="d2"):
        bench.read_answer(answer(**{"xdut.xcore.d2": 1.35}), **CONDITIONS)
    # A swapped pair is as wrong as a middle level.
    with pytest.raises(RuntimeError, match="run"):
        bench.read_answer(answer(**{"xdut.xcore.run": 0.0}), **CONDITIONS)


def test_a_wrong_condition_fails():
    with pytest.raises(RuntimeError, match="tsense"):
        bench.read_answer(answer(tsense=27.0), **CONDITIONS)
    with pytest.raises(RuntimeError, match="vin"):
        bench.read_answer(answer(**{"vin": 3.3}), **CONDITIONS)


def test_missing_twice_or_garbled_values_fail():
    lines = [line for line in answer() if not line.startswith("v(vout)")]
    with pytest.raises(RuntimeError, match="vout"):
        bench.read_answer(lines, **CONDITIONS)
    with pytest.raises(RuntimeError, match="twice"):
        bench.read_answer(answer() + ["v(vout) = 1.1"], **CONDITIONS)
    with pytest.raises(RuntimeError, match="no number"):
        bench.read_answer([line.replace("1.2008000000e+00", "1.2x") for line in answer()], **CONDITIONS)
    with pytest.raises(RuntimeError):
        bench.read_answer([], **CONDITIONS)


def test_error_pct_is_the_worst_in_both_orders():
    # 1.206 V is 0.5% high, 1.197 V 0.25% low: the worst is 0.5 whichever comes first.
    assert bench.error_pct([1.206, 1.197]) == pytest.approx(0.5)
    assert bench.error_pct([1.197, 1.206]) == pytest.approx(0.5)
    # A low output counts by its size, not its sign: 1.188 V is 1% low.
    assert bench.error_pct([1.2, 1.188]) == pytest.approx(1.0)
    with pytest.raises(RuntimeError):
        bench.error_pct([])
