import pathlib
import subprocess
import sys

from begin_rail import divider_rules

SCRIPT = pathlib.Path(divider_rules.__file__)


def netlist(units, extra=""):
    lines = [".subckt divider VOUT VSS FB"]
    lines += [f"XR{k} n{k} n{k + 1} VSS {size}" for k, size in enumerate(units)]
    lines += [extra, ".ends"]
    return "\n".join(lines) + "\n"


UNIT = "rhigh w=1e-6 l=1e-6 m=1 b=0"
GOOD = [UNIT] * divider_rules.UNITS


def test_divider_of_units_passes():
    assert divider_rules.check(netlist(GOOD)) == []


def test_width_just_under_rhi_a_fails():
    narrow = GOOD[:-1] + ["rhigh w=0.49u l=1u"]
    assert [f for f in divider_rules.check(netlist(narrow)) if "Rhi.a" in f] == \
        [f"XR{divider_rules.UNITS - 1}: w 0.490 um under Rhi.a 0.5 um"]
    at_limit = [UNIT.replace("w=1e-6", "w=0.5u")] * divider_rules.UNITS
    assert divider_rules.check(netlist(at_limit)) == []


def test_short_unit_fails_rhi_f():
    short = ["rhigh w=1e-6 l=0.25e-6"] + GOOD[1:]
    findings = divider_rules.check(netlist(short))
    assert any("l 0.250 um under Rhi.f" in f for f in findings)
    assert any("2 sizes" in f for f in findings)


def test_other_elements_fail():
    assert any("R card" in f or "not an rhigh unit" in f
               for f in divider_rules.check(netlist(GOOD[1:] + ["rppd w=1e-6 l=1e-6"])))
    assert any("not 320 units" in f for f in divider_rules.check(netlist(GOOD, "R1 a b 375")))
    assert any("not one straight unit" in f for f in divider_rules.check(netlist(GOOD[1:] + [UNIT + " m=2"])))
    assert any("not one straight unit" in f for f in divider_rules.check(netlist(GOOD[1:] + ["rhigh w=1u l=1u b=1"])))


def test_count_fails_both_ways():
    assert any("319 resistors" in f for f in divider_rules.check(netlist(GOOD[1:])))
    assert any("321 resistors" in f for f in divider_rules.check(netlist(GOOD + [UNIT])))


def test_garbled_or_missing_fails(tmp_path):
    assert any("unreadable" in f for f in divider_rules.check(netlist(GOOD[1:] + ["rhigh w=wide l=1u"])))
    assert any("unreadable" in f for f in divider_rules.check(netlist(GOOD[1:] + ["rhigh l=1u"])))
    assert divider_rules.check("* no divider here\n") == ["no subcircuit divider in the netlist"]
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")])
    assert missing.returncode != 0


def test_command_passes_and_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(netlist(GOOD))
    bad = tmp_path / "bad.spice"
    bad.write_text(netlist(GOOD[1:] + ["rhigh w=0.4u l=1u"]))
    done = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip().endswith("divider_findings = 0")
    done = subprocess.run([sys.executable, str(SCRIPT), str(bad)], capture_output=True, text=True)
    assert done.returncode == 1 and "divider_findings = 2" in done.stdout
