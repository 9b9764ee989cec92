import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from begin_rail import trim  # noqa: E402
from begin_rail.design import CODES, NOMINAL_CODE, TARGET  # noqa: E402

LOADS = ["10u", "100u", "1m", "5m"]          # LOADSEL = 0, 1, 2, 3
TRIM_POINT = {"temp": 27.0, "vin": 3.3, "vddc": 1.2, "loadsel": 2}   # 1 mA
SWEEP_STEPS = 10                             # temperature steps from 27 C to a row's temperature
# Gmin or source stepping and a transient operating point are ways to an operating point, not
# failures (the latch check below judges the answer); an error or a failed step is.
BAD = re.compile(r"^\s*(error|fatal)\b|timestep too small|transient op failed|aborted|no such|undefined|"
                 r"can't|cannot", re.I)


# Latch outputs inside the macro (level shifters, bias RUN), each with its wanted level: True
# for VIN, False for 0 V, from the code's bits (EN is always high here). Where Newton and gmin
# stepping fail, ngspice falls back to a transient operating point, which can leave a latch
# undecided; every answer is checked against these.
def latches(code):
    wanted = {"enh": True, "enbh": False, "run": True, "runb": False}
    for k in range(5):
        bit = bool(code >> k & 1)
        wanted[f"d{k}"], wanted[f"db{k}"] = bit, not bit
    return wanted


BITS = "\n".join(
    f"Btrim{k} trim{k}_s 0 V=v(VDDC)*(floor(v(CODE)/{2 ** k}+1e-6)-2*floor(v(CODE)/{2 ** (k + 1)}+1e-6))\n"
    f"Rtrim{k} trim{k}_s TRIM{k} 2k" for k in range(5))
DECK = """* trim bench deck (written by benches/trim_bench.py)
.include "{header}"
.include "{netlist}"
.include "{root}/spice/begin_rail.spice"
* 100 GOhm from every node to ground, at most 36 pA a node (under 1e-4 of the least bias
* current). Without it a fresh operating point at tt, 125 C, 3.6 V fell back to a transient
* one, and with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA, code 31 failed outright.
.option rshunt=1e11
Vin VIN 0 3.3
Vvddc VDDC 0 1.2
* EN and TRIM4..TRIM0 from VDDC-level drivers through 2 kOhm, as the control logic drives them;
* the bits are those of the source CODE's value.
Ben en_s 0 V=v(VDDC)
Ren en_s EN 2k
Vcode CODE 0 16
{bits}
* 0.6 V reference with 10 kOhm of source impedance (the datasheet's largest).
Vref vref_s 0 0.6
Rref vref_s VREF 10k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
* The load: LOADSEL 0, 1, 2, 3 picks 10 uA, 100 uA, 1 mA, 5 mA.
Vload LOADSEL 0 {loadsel}
* The simulator's temperature, read beside each point.
Btemp TSENSE 0 V=temper
Bload VOUT 0 I=pwl(v(LOADSEL), 0,10u, 1,100u, 2,1m, 3,5m)*tanh(v(VOUT)/0.05)
.end
"""


# One ngspice run in pipe mode for the whole bench, so every point sees the same mismatch draw.
class Spice:
    """ngspice in pipe mode: each call sends commands and reads up to a marker."""

    def __init__(self, deck, log, folder):
        self.log = open(log, "w")
        self.folder = folder
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        cwd=folder)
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
                bad = [text for text in lines if BAD.search(text)]
                if bad:
                    raise RuntimeError(f"ngspice: {bad[0].strip()}")
                return lines
            lines.append(line.rstrip("\n"))
        raise RuntimeError(f"ngspice stopped before {marker}; see the log")

    def vout(self, code, temp, vin, vddc, loadsel):
        """VOUT at an operating point; the conditions and the latches are checked in ngspice's answer.

        At 27 C a fresh `op`. At another temperature a DC sweep of the temperature from 27 C in
        SWEEP_STEPS steps, read at its last point: its first point is a fresh operating point at
        27 C, and each later one starts from its neighbour (a fresh one at -40 C can fail)."""
        nets = ["vout", "vin", "vddc", "code", "loadsel", "tsense"] + [f"xdut.xcore.{net}" for net in latches(code)]
        setup = [f"option temp={TRIM_POINT['temp']}", f"alter vin dc={vin}", f"alter vvddc dc={vddc}",
                 f"alter vcode dc={code}", f"alter vload dc={loadsel}"]
        if temp == TRIM_POINT["temp"]:
            analysis, index = ["op"], ""
        else:
            step = (temp - TRIM_POINT["temp"]) / SWEEP_STEPS
            analysis, index = [f"dc temp {TRIM_POINT['temp']} {temp} {step:.6g}"], f"[{SWEEP_STEPS}]"
        lines = self.send(setup + analysis + ["print " + " ".join(f"v({net}){index}" for net in nets), "destroy all"])
        return read_answer(lines, code, temp, vin, vddc, loadsel)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def read_answer(lines, code, temp, vin, vddc, loadsel):
    """VOUT from ngspice's printed answer (`v(NET) = VALUE` or `v(NET)[N] = VALUE` lines), after
    checking the conditions it ran at and that every latch is decided."""
    found = {}
    for line in lines:
        match = re.match(r"\s*v\((?:xdut\.xcore\.)?(\w+)\)(?:\[\d+\])?\s*=\s*(\S+)\s*$", line)
        if match:
            if match[1] in found:
                raise RuntimeError(f"code {code}: v({match[1]}) printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RuntimeError(f"code {code}: v({match[1]}) = {match[2]!r} is no number") from None
    want = {"vin": vin, "vddc": vddc, "code": code, "loadsel": loadsel, "tsense": temp}
    for name, value in want.items():
        if name not in found or abs(found[name] - value) > 1e-6:
            raise RuntimeError(f"code {code}: v({name}) is {found.get(name)}, not {value}")
    if "vout" not in found:
        raise RuntimeError(f"code {code}: no v(vout) in ngspice's answer")
    for net, high in latches(code).items():
        if net not in found or abs(found[net] - (vin if high else 0.0)) > 0.1 * vin:
            raise RuntimeError(f"code {code}, {temp} C, {vin} V: latch output {net} is {found.get(net)} V, "
                               f"not decided {'high' if high else 'low'}")
    return found["vout"]


def error_pct(volts):
    """The worst |VOUT - 1.2 V| over the loads, in % of 1.2 V."""
    if not volts:
        raise RuntimeError("no output to judge")
    return max(abs(v - TARGET) for v in volts) / TARGET * 100


def main(args):
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as out:
        out.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                              root=os.getcwd(), bits=BITS, loadsel=TRIM_POINT["loadsel"]))
    spice = Spice(deck, os.path.join(folder, "trim_ngspice.log"), folder)
    try:
        if args == ["codes"]:
            by_code = [spice.vout(code, **TRIM_POINT) for code in range(CODES)]
            steps = [(b - a) * 1e3 for a, b in zip(by_code, by_code[1:])]
            print(f"vout_code0_v = {by_code[0]:.6f}")
            print(f"vout_code31_v = {by_code[-1]:.6f}")
            print(f"code_step_min_mv = {min(steps):.4f}")
            print(f"code_step_max_mv = {max(steps):.4f}")
            return
        measured = {NOMINAL_CODE: spice.vout(NOMINAL_CODE, **TRIM_POINT)}
        action, code = trim.decide(measured)
        if action == "measure":
            measured[code] = spice.vout(code, **TRIM_POINT)
            action, code = trim.decide(measured)
        row = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vin": float(os.environ["SIGNOFF_VDD"]),
               "vddc": float(os.environ["SIGNOFF_VDDC"])}
        held = [spice.vout(code, loadsel=loadsel, **row) for loadsel in range(len(LOADS))]
    finally:
        spice.close()
    print(f"vout16_v = {measured[NOMINAL_CODE]:.6f}")
    print(f"code = {code}")
    for load, volts in zip(LOADS, held):
        print(f"vout_{load}_v = {volts:.6f}")
    print(f"vout_err_pct = {error_pct(held):.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["codes"]):
            raise ValueError(f"usage: trim_bench.py [codes], not {sys.argv[1:]}")
        main(sys.argv[1:])
    except (RuntimeError, trim.TrimError, KeyError, ValueError) as error:
        print(f"Error: trim bench: {error}")
        sys.exit(1)
