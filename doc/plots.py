#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from begin_rail.measure import (MeasureError, average, noise_contributions, read_columns, read_loop_gain,  # noqa: E402
                                source_charge, time_to_fraction)

CONFIG = "signoff/begin_rail.toml"
OUT = "build/plots"
DOC = "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_NAMES = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss_cold, 2.7 V, -40 C", "ff_hot": "ff_hot, 3.6 V, 125 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
VIEW = "schematic leaves, ea extracted"
TEMPS = [-40, -15, 10, 27, 60, 95, 125]
SUPPLIES = ["2.7", "3.3", "3.6"]         # the vout_trimmed row sweeps them at each temperature
PNG_LIMIT = 100_000

# RUNS
# Each is one signoff sim call into its own folder: (folder, benches, corners, more arguments).
RUNS = [
    ("corners", ["startup", "loadstep", "psrr"], CORNERS, []),
    ("tt", ["loop", "noise"], ["tt"], []),
    ("trim", ["trim"], CORNERS, ["--samples", "0", "--at", "temp=" + ",".join(map(str, TEMPS))]),
]

# Deck timing (benches/startup.sp, benches/loadstep.sp)
EN_EDGE = 1e-6
STARTUP_STOP = 20e-6
STEP_UP, STEP_DOWN = 20e-6, 30e-6


def simulate(cores):
    for folder, benches, corners, more in RUNS:
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(cores),
                   "--out", os.path.join(OUT, folder), *more]
        print("$ " + " ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            raise SystemExit(f"plots: {' '.join(command)} failed")


def run_folder(folder, bench, run):
    path = os.path.join(ROOT, OUT, folder, "spec", bench, run)
    if not os.path.isdir(path):
        raise MeasureError(f"no run folder {path}")
    return path


def columns(folder, bench, run, name, count):
    rows = read_columns(os.path.join(run_folder(folder, bench, run), name), count)
    return [list(column) for column in zip(*rows)]


def printed(folder, bench, run, log):
    """name = number lines of a run's log."""
    values = {}
    for line in open(os.path.join(run_folder(folder, bench, run), log)):
        match = re.match(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", line, re.I)
        if match:
            values[match[1]] = float(match[2])
    return values


def save(figure, name, words):
    path = os.path.join(ROOT, DOC, name)
    figure.savefig(path, dpi=90, metadata={"Software": "doc/plots.py (make plots)", "Description": words})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > PNG_LIMIT:
        raise SystemExit(f"plots: {path} is {size} bytes, above {PNG_LIMIT}")
    print(f"wrote {DOC}/{name} ({size} bytes)")


# START-UP AND VREF CHARGE
def plot_startup():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True, height_ratios=[3, 2])
    charges = {}
    for corner in CORNERS:
        t, vout = columns("corners", "startup", corner, "startup.dat", 2)
        tp, en, run, ss, iref = columns("corners", "startup", corner, "startup_pins.dat", 5)
        if tp != t:
            raise MeasureError(f"startup {corner}: the two data files have different time points")
        us = [x * 1e6 for x in t]
        top.plot(us, vout, color=COLOURS[corner], label=CORNER_NAMES[corner])
        bottom.plot(us, run, color=COLOURS[corner], label=f"RUN, {corner}")
        bottom.plot(us, ss, color=COLOURS[corner], linestyle=":", label=f"SS, {corner}")
        if corner == "tt":
            bottom.plot(us, en, color="black", linestyle="--", label="EN (pin)")
        # i(Vref) flows into the source's + node: current out of VREF is negative.
        charges[corner] = {
            "vref_charge_pc": source_charge(t, iref, EN_EDGE - 0.5e-6, STARTUP_STOP) * 1e12,
            "vref_before_na": -average(t, iref, 0.2e-6, EN_EDGE) * 1e9,
            "vref_after_na": -average(t, iref, STARTUP_STOP - 2e-6, STARTUP_STOP) * 1e9,
            "vref_peak_ua": -min(iref) * 1e6,
            "t_run_us": time_to_fraction(t, run, EN_EDGE, 0.5, run[-1]) * 1e6,
            "t_ss98_us": time_to_fraction(t, ss, EN_EDGE, 0.98, ss[-1]) * 1e6,
        }
    top.axhspan(1.2 * 0.98, 1.2 * 1.02, color="0.9", label="1.2 V +-2 %")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(-0.05, 1.35)
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, alpha=0.3)
    top.set_title(f"Start-up from EN at 1 us, 240 Ohm load, VREF through 10 kOhm, code 16\n{VIEW}", fontsize=10)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.set_ylim(-0.2, 5.4)
    bottom.legend(loc="upper right", fontsize=7, ncol=4)
    bottom.grid(True, alpha=0.3)
    bottom.set_xlim(0, 12)
    figure.tight_layout()
    save(figure, "startup.png", f"benches/startup.sp at {', '.join(CORNERS)}, {VIEW}")
    return charges


# LOAD STEP
def plot_loadstep():
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        t, vout = columns("corners", "loadstep", corner, "loadstep.dat", 2)
        keep = [k for k, x in enumerate(t) if x >= STEP_UP - 3e-6]
        axes.plot([t[k] * 1e6 for k in keep], [vout[k] for k in keep], color=COLOURS[corner], label=CORNER_NAMES[corner])
    axes.axvspan(STEP_UP * 1e6, (STEP_DOWN + 1e-6) * 1e6, color="0.92", label="load 5 mA (1 us edges)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Load step 100 uA to 5 mA and back, 1 us edges, code 16\n{VIEW}", fontsize=10)
    figure.tight_layout()
    save(figure, "loadstep.png", f"benches/loadstep.sp at {', '.join(CORNERS)}, {VIEW}")


# LOOP GAIN
def loop_gain(load, code, point):
    folder = run_folder("tt", "loop", "tt")
    f, gain = read_loop_gain(*(os.path.join(folder, f"loop_{load}_{code}_{point}_{run}.dat") for run in ("v", "i")))
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    return f, [20 * math.log10(abs(x)) for x in gain], phases


def plot_loop():
    margins = printed("tt", "loop", "tt", "post.log")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for load, colour in (("10u", "tab:blue"), ("5m", "tab:red")):
        for point, style in (("fb", "-"), ("gate", "--")):
            f, db, phase = loop_gain(load, "16", point)
            name = f"{load.replace('u', ' uA').replace('m', ' mA')}, break at {'ea input' if point == 'fb' else 'GATE'}"
            pm = margins[f"pm_{point}_{load}_c16"]
            top.semilogx(f, db, color=colour, linestyle=style, label=f"{name}: PM {pm:.1f} deg")
            # The phase of a gain far below 1 is numerical noise: it is left out.
            bottom.semilogx(f, [p if d > -40 else math.nan for p, d in zip(phase, db)], color=colour, linestyle=style)
    top.axhline(0, color="black", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-60, 120)
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8, loc="lower left")
    top.set_title(f"Loop gain T (Tian's two injections), code 16, tt (3.3 V, 27 C)\n{VIEW}", fontsize=10)
    bottom.axhline(-180, color="black", linewidth=0.8)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-270, 45)
    bottom.set_xlim(0.1, 1e9)
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, "loop.png", f"benches/loop.sp at tt, {VIEW}")


# SUPPLY REJECTION
def psrr_curve(run):
    f, real, imag = columns("corners", "psrr", run, "psrr.dat", 3)
    # VIN carries 1 V of AC: the rejection is 1/|VOUT|.
    db = [-20 * math.log10(abs(complex(x, y))) for x, y in zip(real, imag)]
    return f, db, printed("corners", "psrr", run, "run.log")["psrr_db"]


def plot_psrr():
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        f, db, at_1k = psrr_curve(corner)
        axes.semilogx(f, db, color=COLOURS[corner], label=f"{CORNER_NAMES[corner]}: {at_1k:.1f} dB at 1 kHz")
    # The own row psrr_ss_hot: ss_cold's process, passives and supply at 125 C.
    f, db, at_1k = psrr_curve("ss_cold_temp_125")
    axes.semilogx(f, db, color=COLOURS["ss_cold"], linestyle="--", label=f"ss, 2.7 V, 125 C: {at_1k:.1f} dB at 1 kHz")
    axes.axhline(40, color="black", linestyle="--", linewidth=0.8, label="limit at 1 kHz, 40 dB")
    axes.axvline(1e3, color="0.6", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Supply rejection, 5 mA load, code 16\n{VIEW}", fontsize=10)
    figure.tight_layout()
    save(figure, "psrr.png", f"benches/psrr.sp at {', '.join(CORNERS)}, {VIEW}")


# NOISE
def plot_noise():
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for load, colour in (("10u", "tab:blue"), ("1m", "tab:orange"), ("5m", "tab:red")):
        f, density = columns("tt", "noise", "tt", f"noise_spectrum_{load}.dat", 2)
        lines = open(os.path.join(run_folder("tt", "noise", "tt"), f"noise_{load}.txt")).readlines()
        total, _ = noise_contributions(lines)
        name = load.replace("u", " uA").replace("m", " mA")
        axes.loglog(f, [x * 1e9 for x in density], color=colour, label=f"{name}: {total * 1e6:.0f} uVrms, 10 Hz to 100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Output noise density (.noise, VREF noiseless), code 16, tt (3.3 V, 27 C)\n{VIEW}", fontsize=10)
    figure.tight_layout()
    save(figure, "noise.png", f"benches/noise.sp at tt, {VIEW}")


# TRIMMED ERROR OVER TEMPERATURE
def plot_trim():
    figure, panels = plt.subplots(1, 3, figsize=(9, 4.2), sharey=True)
    for corner, axes in zip(CORNERS, panels):
        codes = set()
        for vdd, colour in zip(SUPPLIES, ("tab:green", "tab:blue", "tab:red")):
            errors = {"10u": [], "5m": []}
            for temp in TEMPS:
                values = printed("trim", "trim", f"{corner}_temp_{float(temp):.1f}_vdd_{vdd}", "command.log")
                codes.add(int(values["code"]))
                for load in errors:
                    errors[load].append((values[f"vout_{load}_v"] - 1.2) / 1.2 * 100)
            for load, style in (("10u", "-"), ("5m", "--")):
                name = load.replace("u", " uA").replace("m", " mA")
                axes.plot(TEMPS, errors[load], color=colour, linestyle=style, marker="o", markersize=2.5,
                          label=f"{vdd} V, {name}")
        for limit in (-1, 1):
            axes.axhline(limit, color="black", linestyle=":", linewidth=0.8)
        axes.set_title(f"{corner} process and passives, code {'/'.join(map(str, sorted(codes)))}", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("VOUT - 1.2 V (% of 1.2 V)")
    panels[0].set_ylim(-1.1, 1.1)
    panels[0].legend(fontsize=7, loc="lower left", ncol=2)
    figure.suptitle("Trimmed output, code chosen at 27 C, 3.3 V, 1 mA and held; no mismatch; limit +-1 %\n"
                    f"{VIEW}", fontsize=10)
    figure.tight_layout()
    save(figure, "trim_temperature.png",
         f"benches/trim_bench.py at {', '.join(CORNERS)}, {TEMPS} C, {SUPPLIES} V, {VIEW}")


def main():
    parser = argparse.ArgumentParser(description="Run the benches for the datasheet's plots and draw them.")
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in build/plots")
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    args = parser.parse_args()
    if not args.no_run:
        simulate(args.j)
    try:
        charges = plot_startup()
        plot_loadstep()
        plot_loop()
        plot_psrr()
        plot_noise()
        plot_trim()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None
    for corner, values in charges.items():
        print(f"startup {corner}: " + ", ".join(f"{name}={value:.4g}" for name, value in values.items()))


if __name__ == "__main__":
    main()
