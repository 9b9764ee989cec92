import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "python"))
from trim_bench import BITS, Spice, latches  # noqa: E402
from begin_rail import model  # noqa: E402
from begin_rail.design import VREF, gain as design_gain  # noqa: E402
from begin_rail.measure import MeasureError, read_columns  # noqa: E402

CODES = [0, 16, 31]
LOADS = {"10u": 0, "1m": 10, "5m": 20}      # load name: point of the CTL sweep 0..2 in 0.1 steps
SWEEP = "0 2 0.1"
LOAD_PWL = "pwl(v(CTL), 0,10u, 1,1m, 2,5m)"
LINE = (2.7, 3.6)                          # VIN sweep of the line term
NOISE = "dec 20 10 100k"
TAPS = " ".join(f"T{k}" for k in range(32))
SHIFTERS = "\n".join(f"Xls_t{k} VIN VDDC 0 TRIM{k} D{k} DB{k} ls" for k in range(5))

COMMON = """.include "{header}"
.include "{netlist}"
* 100 GOhm from every node to ground, as in the other benches
.option rshunt=1e11
Vin VIN 0 dc {{vdd}} ac 1
Vvddc VDDC 0 {{vddc}}
Btemp TSENSE 0 V=temper
"""

DIVIDER = """* model bench: divider and tap mux (written by benches/model_bench.py)
{common}
Vcode CODE 0 16
{bits}
{shifters}
Xdiv VOUT 0 FB {taps} divider
Xmux {taps} FB D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 0 tapmux
* VOUT held at the code's design output
Vforce VOUT 0 dc 1.2 ac 1
.end
"""

# The divider's place is taken by an ideal beta (BETA) so that ea's offset is measured apart from
# the divider's ratio; the divider's current stays as a conductance GDIV on VOUT. The DC gain is
# read from an ac run at 0.1 mHz with the loop closed and INJ driven: -VOUT / (INP - INN) is ea's
# gain whether the loop is open or not, and a closed loop keeps a transient operating point (the
# fallback where Newton fails) on the regulating state. A tf of the closed loop could not give
# it: at 120 dB its result was off by 1.5e-5, more than 1 / (A beta), in some mismatch samples.
FIXTURE = """* model bench: ea with its bias, pass and soft-start (written by benches/model_bench.py)
{common}
Ben en_s 0 V=v(VDDC)
Ren en_s EN 2k
Xls_en VIN VDDC 0 EN ENH ENBH ls
Xbias VIN 0 ENH ENBH ISNK ISRC RUN RUNB PRE PREB bias
Vref vref_s 0 dc 0.6 ac 1
Rref vref_s VREF 10k noisy=0
Xss VIN 0 VREF SS RUN RUNB softstart
Xea VIN 0 INP SS GATE VOUT ISNK ISRC PRE PREB ea
Xpass VIN 0 GATE VOUT RUN pass
Xcout VOUT 0 cout
Vbeta BETA 0 0.5
Bfb INP INJ V=v(BETA)*v(VOUT)
Vinj INJ 0 dc 0 ac 1
Vgdiv GDIV 0 0
Vctl CTL 0 1
Bload VOUT 0 I={load}*tanh(v(VOUT)/0.05) + v(GDIV)*v(VOUT)
.end
"""

MACRO = """* model bench: the whole macro (written by benches/model_bench.py)
{common}
.include "{root}/spice/begin_rail.spice"
Ben en_s 0 V=v(VDDC)
Ren en_s EN 2k
Vcode CODE 0 16
{bits}
Vref vref_s 0 0.6
Rref vref_s VREF 10k noisy=0
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Vctl CTL 0 1
Bload VOUT 0 I={load}*tanh(v(VOUT)/0.05)
.end
"""

PRINT_FILE = "model_print.txt"            # in the run folder, ngspice's working directory
ANSWER = re.compile(r"^\s*([\w().#]+?)(?:\[(\d+)\])?\s*=\s*(\S+)\s*$")


def read_print(lines):
    """{(name, point): value} from the lines that one `print` wrote; any other line is an error."""
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = ANSWER.match(line)
        if not match:
            raise RuntimeError(f"unparsed line {line.strip()!r}")
        key = (match[1].lower(), int(match[2]) if match[2] else None)
        if key in found:
            raise RuntimeError(f"{match[1]} printed twice")
        try:
            found[key] = float(match[3])
        except ValueError:
            raise RuntimeError(f"{match[1]} = {match[3]!r} is no number") from None
        if not math.isfinite(found[key]):
            raise RuntimeError(f"{match[1]} = {match[3]} is not finite")
    return found


def ask(spice, names, points=(None,)):
    """Values of names at sweep points (None: an operating point), each required once.

    The print goes to a file: on the terminal ngspice echoes each command, and how it draws a
    long one depends on TERM."""
    wanted = [f"{name}[{point}]" if point is not None else name for point in points for name in names]
    path = os.path.join(spice.folder, PRINT_FILE)
    if os.path.exists(path):
        os.remove(path)
    spice.send(["print " + " ".join(wanted) + f" > {PRINT_FILE}"])
    try:
        with open(path) as text:
            found = read_print(text.read().splitlines())
    except FileNotFoundError:
        raise RuntimeError("ngspice wrote no print file") from None
    missing = [(name, point) for point in points for name in names if (name.lower(), point) not in found]
    if missing or len(found) != len(wanted):
        raise RuntimeError(f"ngspice printed no {missing or 'matching set'}")
    return {(name, point): found[(name.lower(), point)] for point in points for name in names}


def check(values, wanted, vin, where):
    """Conditions within 1e-6 and latch outputs within 10% of VIN of their rail."""
    for (name, point), value in wanted.items():
        got = values[(name, point)]
        if isinstance(value, bool):
            if abs(got - (vin if value else 0.0)) > 0.1 * vin:
                raise RuntimeError(f"{where}: {name} is {got:.4g} V, not decided {'high' if value else 'low'}")
        elif abs(got - value) > 1e-6:
            raise RuntimeError(f"{where}: {name} is {got:.9g}, not {value}")


def conditions(corner, points, extra=None):
    wanted = {}
    for point in points:
        wanted.update({("v(vddc)", point): corner["vddc"], ("v(tsense)", point): corner["temp"]})
        if extra:
            wanted.update({(name, point): value for name, value in extra(point).items()})
    return wanted


def spectrum(path):
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def divider_run(spice, corner, folder):
    """beta at each code, the string's resistance, and its noise density at FB (code 16)."""
    beta, rdiv = {}, {}
    for code in CODES:
        volts = VREF * design_gain(code)
        spice.send([f"alter vcode dc={code}", f"alter vforce dc={volts:.6f}", "op"])
        nets = ["v(fb)", "v(vout)", "i(vforce)", "v(vin)", "v(vddc)", "v(code)", "v(tsense)"] + \
            [f"v({net})" for net in latches(code) if net.startswith("d")]
        values = ask(spice, nets)
        wanted = conditions(corner, [None])
        wanted.update({("v(vin)", None): corner["vin"], ("v(code)", None): code, ("v(vout)", None): volts})
        wanted.update({(f"v({net})", None): high for net, high in latches(code).items() if net.startswith("d")})
        check(values, wanted, corner["vin"], f"divider, code {code}")
        beta[code] = values[("v(fb)", None)] / volts
        if values[("i(vforce)", None)] >= 0:
            raise RuntimeError(f"divider, code {code}: VOUT sources no current")
        rdiv[code] = -volts / values[("i(vforce)", None)]
        spice.send(["destroy all"])
    path = os.path.join(folder, "divider_noise.txt")
    spice.send(["reset", "alter vcode dc=16", f"alter vforce dc={VREF * design_gain(16):.6f}", f"noise v(fb) vforce {NOISE}",
                "setplot noise1", f"wrdata {path} onoise_spectrum", "destroy all"])
    return beta, rdiv[16], spectrum(path)


def fixture_run(spice, corner, folder, beta, rdiv):
    """ea's input error, output and loop gain at each load; its line term; its input noise."""
    points = list(LOADS.values())

    spice.send([f"alter vbeta dc={beta[16]:.9f}", f"alter vgdiv dc={1 / rdiv:.6e}", f"dc vctl {SWEEP}"])
    nets = ["v(inp)", "v(ss)", "v(vout)", "v(ctl)", "v(vin)", "v(vddc)", "v(tsense)", "v(enh)", "v(enbh)", "v(run)",
            "v(runb)"]
    values = ask(spice, nets, points)
    wanted = conditions(corner, points, lambda point: {
        "v(vin)": corner["vin"], "v(ctl)": point / 10, "v(enh)": True, "v(enbh)": False, "v(run)": True,
        "v(runb)": False})
    check(values, wanted, corner["vin"], "ea bench")
    spice.send(["destroy all"])
    vos = {load: values[("v(inp)", point)] - values[("v(ss)", point)] for load, point in LOADS.items()}
    vout = {load: values[("v(vout)", point)] for load, point in LOADS.items()}

    # Gain -VOUT / (INP - INN) at 0.1 mHz, driven by INJ in the closed loop. Up to 150 dB (a
    # mismatch sample) its dominant pole comes near 0.1 mHz: the DC gain is |A|^2 / Re(A), exact
    # for one pole. Some mismatch samples at 1 mA give it negative (model.loop_gain).
    gain = {}
    spice.send(["alter vref acmag=0", "alter vin acmag=0"])
    for load, point in LOADS.items():
        spice.send([f"alter vctl dc={point / 10}", "ac lin 1 0.1m 0.1m", "let ratio = v(vout)/(v(inp)-v(ss))",
                    "let gain_re = -real(ratio)", "let gain_im = -imag(ratio)"])
        values = ask(spice, ["gain_re", "gain_im"])
        spice.send(["destroy all"])
        real, quadrature = values[("gain_re", None)], values[("gain_im", None)]
        if not abs(quadrature) < abs(real):
            raise RuntimeError(f"ea bench, {load}: gain {real:.6g} {quadrature:+.6g}j at 0.1 mHz is no DC gain")
        gain[load] = model.loop_gain((real * real + quadrature * quadrature) / real, beta[16])
    spice.send(["alter vref acmag=1", "alter vin acmag=1"])

    # Swept down from the top of the range: each point starts from its neighbour (a fresh
    # operating point at 2.7 V fails Newton, gmin and source stepping with ea extracted).
    low, high = LINE
    last = round((high - low) / 0.1)
    spice.send([f"alter vbeta dc={beta[16]:.9f}", "alter vctl dc=1", f"dc vin {high} {low} -0.1"])
    values = ask(spice, ["v(inp)", "v(ss)", "v(vin)", "v(enh)", "v(run)", "v(tsense)"], [0, last])
    wanted = {("v(tsense)", point): corner["temp"] for point in (0, last)}
    wanted.update({("v(vin)", 0): high, ("v(vin)", last): low})
    check(values, wanted, corner["vin"], "ea bench, line")
    for point, volts in ((0, high), (last, low)):
        check(values, {("v(enh)", point): True, ("v(run)", point): True}, volts, "ea bench, line")
    error = {point: values[("v(inp)", point)] - values[("v(ss)", point)] for point in (0, last)}
    line = (error[0] - error[last]) / (high - low)
    spice.send(["destroy all"])

    path = os.path.join(folder, "ea_noise.txt")
    spice.send(["reset", f"alter vin dc={corner['vin']}", f"alter vbeta dc={beta[16]:.9f}", f"alter vgdiv dc={1 / rdiv:.6e}",
                "alter vctl dc=1",
                f"noise v(vout) vref {NOISE}", "setplot noise1", f"wrdata {path} inoise_spectrum", "destroy all"])
    return vos, vout, gain, line, spectrum(path)


def macro_run(spice, corner):
    """VOUT at each code and load; integrated output noise at code 16, 1 mA."""
    points = list(LOADS.values())
    vout = {}
    for code in CODES:
        spice.send([f"alter vcode dc={code}", f"dc vctl {SWEEP}"])
        nets = ["v(vout)", "v(ctl)", "v(vin)", "v(vddc)", "v(code)", "v(tsense)"] + \
            [f"v(xdut.xcore.{net})" for net in latches(code)]
        values = ask(spice, nets, points)
        wanted = conditions(corner, points, lambda point: dict(
            {"v(vin)": corner["vin"], "v(code)": code, "v(ctl)": point / 10},
            **{f"v(xdut.xcore.{net})": high for net, high in latches(code).items()}))
        check(values, wanted, corner["vin"], f"macro, code {code}")
        vout.update({(code, load): values[("v(vout)", point)] for load, point in LOADS.items()})
        spice.send(["destroy all"])

    # The same operating point as the noise run's, checked before it.
    spice.send(["alter vcode dc=16", "alter vctl dc=1", "op"])
    nets = ["v(vout)", "v(vin)", "v(tsense)"] + [f"v(xdut.xcore.{net})" for net in latches(16)]
    values = ask(spice, nets)
    wanted = {("v(vin)", None): corner["vin"], ("v(tsense)", None): corner["temp"]}
    wanted.update({(f"v(xdut.xcore.{net})", None): high for net, high in latches(16).items()})
    check(values, wanted, corner["vin"], "macro noise point")
    spice.send(["destroy all", "reset", f"noise v(vout) vin {NOISE}"])
    total = ask(spice, ["onoise_total"])[("onoise_total", None)]
    spice.send(["destroy all"])
    return vout, total


def run(name, text, folder, job):
    deck = os.path.join(folder, f"model_{name}.sp")
    with open(deck, "w") as out:
        out.write(text)
    spice = Spice(deck, os.path.join(folder, f"model_{name}_ngspice.log"), folder)
    try:
        spice.send(["set numdgt=10"])       # digits of every print
        return job(spice)
    finally:
        spice.close()


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = {"vin": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "vddc": float(os.environ["SIGNOFF_VDDC"])}
    common = COMMON.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])

    beta, rdiv, (freq, divider_noise) = run(
        "divider", DIVIDER.format(common=common, bits=BITS, shifters=SHIFTERS, taps=TAPS), folder,
        lambda spice: divider_run(spice, corner, folder))
    vos, vout_bench, gain, line, (ea_freq, ea_noise) = run(
        "ea", FIXTURE.format(common=common, load=LOAD_PWL), folder,
        lambda spice: fixture_run(spice, corner, folder, beta, rdiv))
    macro, noise_macro = run(
        "macro", MACRO.format(common=common, root=os.getcwd(), bits=BITS, load=LOAD_PWL), folder,
        lambda spice: macro_run(spice, corner))

    predicted = {(code, load): model.output(VREF, vos[load], beta[code], gain[load], vout_bench[load])
                 for code in CODES for load in LOADS}
    if len(freq) != len(ea_freq) or any(abs(a - b) > 1e-6 * a for a, b in zip(freq, ea_freq)):
        raise RuntimeError("divider and ea noise are on different frequency points")
    noise_model = model.output_noise(freq, ea_noise, divider_noise, beta[16])
    at_1k = min(range(len(freq)), key=lambda k: abs(math.log(freq[k] / 1e3)))

    for code in CODES:
        print(f"beta_{code} = {beta[code]:.7f}")
    print(f"rdiv_kohm = {rdiv / 1e3:.3f}")
    for load in LOADS:
        print(f"vos_{load}_mv = {vos[load] * 1e3:.4f}")
        print(f"gain_{load} = {gain[load]:.5g}")
        print(f"vout_bench_{load}_v = {vout_bench[load]:.6f}")
    print(f"line_uv_per_v = {line * 1e6:.3f}")
    for (code, load), volts in macro.items():
        print(f"vout_{code}_{load}_v = {volts:.6f}")
        print(f"model_{code}_{load}_v = {predicted[(code, load)]:.6f}")
    print(f"err_mv = {model.worst_error(predicted, macro) * 1e3:.4f}")
    print(f"en_ea_1k_nv = {ea_noise[at_1k] * 1e9:.2f}")
    print(f"en_divider_1k_nv = {divider_noise[at_1k] * 1e9:.2f}")
    print(f"noise_model_uvrms = {noise_model * 1e6:.2f}")
    print(f"noise_macro_uvrms = {noise_macro * 1e6:.2f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:]:
            raise ValueError(f"usage: model_bench.py, not {sys.argv[1:]}")
        main()
    except (RuntimeError, model.ModelError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"Error: model bench: {error}")
        sys.exit(1)
