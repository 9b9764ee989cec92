import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text().splitlines()


def devices(lines):
    return [line.split() for line in lines if line.startswith("XMF")]


def fields(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(CASE))
    # X0, X1 (drain and source swapped) and X2 share nets, gate, bulk and l = 1u; X3 has l = 2u.
    assert len(merged) == 2
    first = fields(merged[0])
    assert merged[0][1:5] == ["A", "G", "B", "VSS"]
    assert float(first["w"]) == pytest.approx(25e-6)
    assert first["ng"] == "3"
    # X1's source (7p) sits on A, the first device's drain: ad = 3p + 7p + 1p, as = 2p + 5p + 1p.
    assert float(first["ad"]) == pytest.approx(11e-12)
    assert float(first["as"]) == pytest.approx(8e-12)
    assert float(first["pd"]) == pytest.approx(28e-6)
    assert float(first["ps"]) == pytest.approx(24e-6)
    assert fields(merged[1])["l"] == "2u" and fields(merged[1])["ng"] == "1"


def test_same_answer_in_either_order():
    body = CASE[2:7]
    reordered = CASE[:2] + body[::-1] + CASE[7:]
    total = lambda lines: sorted(float(fields(words)["w"]) for words in devices(merge_fingers.merge(lines)))
    assert total(CASE) == pytest.approx(total(reordered))


def test_dummy_dropped_and_other_lines_kept():
    merged = merge_fingers.merge(CASE)
    assert not any(line.split()[1:5] == ["VSS"] * 4 for line in merged if line.startswith("X"))
    assert "X5 A B VSS rhigh l=40u w=0.5u" in merged
    assert "Cw1 A VSS 1.5e-15" in merged


def test_bad_input_is_refused(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge([line.replace("w=10u", "w=ten") for line in CASE])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([line.replace(" w=10u", "") for line in CASE])
    with pytest.raises(merge_fingers.MergeError, match="subckt"):
        merge_fingers.merge(CASE[2:7])
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 2 and not (tmp_path / "out.spice").exists()
