import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rail_ctrl.sv"
BENCH = [ROOT / "tb" / "rail_ctrl_model.sv", ROOT / "tb" / "rail_ctrl_tb.sv"]
FIGURES = ("ready_delay_us", "request_to_ready_us", "checks", "failures")
TIMEOUT_S = 600


class BenchError(RuntimeError):
    """The bench did not run to its end."""


def figures_from_log(text):
    """The bench's figures from its log: each once, failures last, checks above zero."""
    found = {}
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR", "Error")):
            raise BenchError(f"the simulator stopped: {line.strip()}")
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise BenchError(f"unknown figure {name!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        if name == "failures" and len(found) != len(FIGURES) - 1:
            raise BenchError("failures printed before the other figures")
        try:
            found[name] = int(value) if name in ("checks", "failures") else float(value)
        except ValueError:
            raise BenchError(f"{name}: not a number in {value!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench ended early: no {', '.join(missing)}")
    if found["checks"] <= 0 or found["failures"] < 0:
        raise BenchError(f"checks {found['checks']}, failures {found['failures']}: not a finished bench")
    return found


def run(sources, work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "rail_ctrl_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), *map(str, BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                   timeout=TIMEOUT_S, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran longer than {TIMEOUT_S} s") from None
    (work / "rail_ctrl_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stdout[-2000:]}{simulated.stderr}")
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return figures_from_log(simulated.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=pathlib.Path, nargs="+", default=[RTL],
                        help="the design's sources (the routed netlist and the cells' models for a gate-level run)")
    args = parser.parse_args()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        figures = run(args.rtl, work)
    except BenchError as error:
        print(f"Error: logic bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
