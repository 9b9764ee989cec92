"""trim bench: the production trim procedure run on the transistor netlist, then the held code
judged over load at the row's supply and temperature.

One ngspice run in pipe mode (`ngspice -p`), so every operating point below sees the same
mismatch draw (a run keeps its draw across alterparam and reset):
  1. At 27 C, 3.3 V, VDDC 1.2 V, 1 mA: the output at every code 0..31 (the design review's
     monotonic check, R10). The procedure of python/begin_rail/trim.py then reads the code-16
     output, picks a code, reads the output there and decides; those reads are the same
     operating points as the sweep's.
  2. The held code at the row's temperature, VIN and VDDC, at 10 uA, 100 uA, 1 mA and 5 mA
     (current sinks, iload*tanh(V/50 mV), equal to iload at 1.2 V; DC operating points).
Prints vout_err_pct (the worst |VOUT - 1.2 V| / 1.2 V in %), code, and the sweep's least and
largest step. Any ngspice error, or an operating point that fell back to a transient, fails.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, "python")
from begin_rail import trim  # noqa: E402
from begin_rail.design import CODES, NOMINAL_CODE, TARGET  # noqa: E402

LOADS = ["10u", "100u", "1m", "5m"]
TRIM_POINT = {"temp": 27.0, "vin_v": 3.3, "vddc": 1.2, "iload": "1m"}
BAD = re.compile(r"^\s*(error|fatal)\b|timestep too small|transient op finished|aborted|"
                 r"gmin stepping failed|source stepping failed|no such|undefined|can't|cannot", re.I)
DECK = """* trim bench deck (written by benches/trim_bench.py)
.include "{header}"
.include "{netlist}"
.include "{root}/spice/begin_rail.spice"
.include "{root}/benches/pins.spice"
.param code=16 vddc=1.2 vin_v=3.3 iload=1m
Vin VIN 0 {{vin_v}}
Ven EN 0 {{vddc}}
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
* A current sink that can't pull VOUT below 0 V (no false operating point there).
Bload VOUT 0 I={{iload}}*tanh(v(VOUT)/0.05)
.end
"""


class Spice:
    """ngspice in pipe mode: each call sends commands and reads up to a marker."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def send(self, commands):
        self.count += 1
        marker = f"@@done{self.count}@@"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line.rstrip("\n"))
        raise RuntimeError(f"ngspice stopped before {marker}; see the log")

    def vout(self, code, temp, vin_v, vddc, iload):
        lines = self.send([f"alterparam code={code}", f"alterparam vin_v={vin_v}", f"alterparam vddc={vddc}",
                           f"alterparam iload={iload}", "reset", f"option temp={temp}", "op", "print v(vout)"])
        bad = [line for line in lines if BAD.search(line)]
        if bad:
            raise RuntimeError(f"code {code}, {temp} C, {vin_v} V, {iload}: {bad[0].strip()}")
        if not any(f"TEMP = {float(temp):.6f}" in line for line in lines):
            raise RuntimeError(f"code {code}: the operating point did not run at {temp} C")
        found = [float(m[1]) for m in (re.match(r"\s*v\(vout\)\s*=\s*(\S+)", line) for line in lines) if m]
        if len(found) != 1:
            raise RuntimeError(f"code {code}, {temp} C, {vin_v} V, {iload}: no single v(vout) in the output")
        return found[0]

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as out:
        out.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=os.getcwd()))
    spice = Spice(deck, os.path.join(folder, "trim_ngspice.log"))
    try:
        sweep = [spice.vout(code, **TRIM_POINT) for code in range(CODES)]
        action, code = trim.decide({NOMINAL_CODE: sweep[NOMINAL_CODE]})
        if action == "measure":
            action, code = trim.decide({NOMINAL_CODE: sweep[NOMINAL_CODE], code: sweep[code]})
        row = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vin_v": float(os.environ["SIGNOFF_VDD"]),
               "vddc": float(os.environ["SIGNOFF_VDDC"])}
        held = {load: spice.vout(code, iload=load, **row) for load in LOADS}
    finally:
        spice.close()
    steps = [(b - a) * 1e3 for a, b in zip(sweep, sweep[1:])]
    print(f"vout16_v = {sweep[NOMINAL_CODE]:.6f}")
    print(f"code = {code}")
    print(f"vout_trim_point_v = {sweep[code]:.6f}")
    print(f"code_step_min_mv = {min(steps):.4f}")
    print(f"code_step_max_mv = {max(steps):.4f}")
    for load, volts in held.items():
        print(f"vout_{load}_v = {volts:.6f}")
    print(f"vout_err_pct = {max(abs(v - TARGET) for v in held.values()) / TARGET * 100:.4f}")


try:
    main()
except (RuntimeError, trim.TrimError, KeyError, ValueError) as error:
    print(f"Error: trim bench: {error}")
    sys.exit(1)
