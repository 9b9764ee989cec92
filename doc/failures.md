# Design failures met on the way

Each entry: what failed, where it was seen (schematic simulation unless named), its cause,
and the fix. Newest last.

1. **Level shifter leaked at 125 C.** The AB inverter of `ls` on VDDC was a thin-oxide (lv)
   inverter, which leaked about 15 nA at 125 C. Fix: hv devices (sized for 1.08 V of drive at
   ss, -40 C).
2. **Bias start-up spike.** The first start-up branch of `bias` injected about 33 uA while the
   beta multiplier came up. Cause: short start-up devices. Fix: longer start-up devices.
3. **RUN rose before the bias current had passed half.** Cause: the PMOS side of the current
   comparator led at start-up. Fix: about 0.2 pF on the comparator node, so RUN waits for the
   NMOS outputs.
4. **Bias current 1.5x its design.** Cause: the rhigh resistor of the beta multiplier was
   80 um long. Fix: 115 um, for 0.5 uA a branch.
5. **ea latched falsely at ss_cold, 5 mA.** With ISENSE/4 feeding the ea's bias, a pass in
   dropout raised its own drive and GATE stuck. Cause: too large an adaptive share. Fix:
   ISENSE/8, capped by MNIL (6/8 um on the ISRC gate) near 3 x ISRC.
6. **False operating point with an ideal load.** A 5 mA DC current sink gave operating points
   with VOUT below 0 V. Cause: an ideal current source keeps drawing at 0 V and below. Fix: every bench load is iload*tanh(V/50 mV) (equal to iload at 1.2 V), or 240 Ohm
   for 5 mA in transient runs.
7. **Output droop from the tap mux.** Large tap-mux switches loaded FB and the taps. Cause:
   switch capacitance. Fix: smaller switches.
8. **Divider bench had no DC path at FB.** The divider's own bench left FB open through off
   switches. Cause: bench, not circuit. Fix: 1 GOhm from FB in that bench.
9. **Simulator tolerance too coarse.** Cause: ngspice's default tolerances against a 3 mV
   trim step and SG13G2's 'timestep too small'. Fix: `method=gear reltol=1e-4` for every run
   (`[spice]` in the configuration).
10. **Trim bench slow and falling back to transient operating points.** A fresh operating
    point per code and load took seconds and, at -40 C and 3.6 V, gmin and source stepping
    failed and ngspice fell back to a transient operating point (which can leave the level
    shifters' latches undecided); a DC sweep of the code was no faster. Cause: rhigh's model
    leaves the first Newton matrix singular at its inner nodes. Fix: `.option rshunt=1e12` in
    the trim deck (at most 3.6 pA a node), the procedure's few operating points inside one
    run, and the 32-code monotonic sweep as its own bench (`trim_codes`).
11. **Inner Ahuja loop poorly damped at high load.** A second Tian probe in GATE (added to
    `loop`) showed the loop VOUT -> Cc -> cascode -> GATE -> pass crossing at 10 MHz with
    12.5 deg at 5 mA, tt (48 deg at 10 uA), while the probe at the ea input alone showed 87 to
    91 deg. Cause: the inner loop's crossing gm_pass*Cc/(C_L*C_gate) lay far above the output
    cascode's input pole gm_casc/Cc: gm_pass*Cc^2/(C_L*C_gate*gm_casc) was about 29 at 5 mA.
    Fix (ea.sch): a low gm1 (input pair 10/20, tail 3 uA), 40/1 cascodes at 4.5 uA each, Cc
    1.8 pF (35 x 35 um), and a ~100 kHz RC on the ISENSE share, whose own loop (GATE, sense,
    ea bias) cost 9 deg at 10 uA; PMOS loads 48/6 and cascodes 40/1 keep GATE's headroom at
    10 uA, 125 C. Loop on the schematic after the fix: 55.3 deg tt, 49.9 deg ss_cold, 50.7 deg
    ff_hot (signoff sim, no mismatch).
12. **VOUT followed VIN on a slow supply ramp at ff_hot.** `bias_start` case C: 1.403 V. Cause:
    the bias current, and with it RUN, was up at VIN 0.9 to 1.0 V, but ea cannot hold GATE
    against the hot pass below about 1.5 to 1.7 V. Fix (bias.sch): RUN = current up AND a
    supply lockout (Vsg + I*R on rhigh; trips at 1.50 V ss_cold to 2.16 V ff_hot, about 0.1 V
    of hysteresis); the start-up kick is now cut by the current comparator, not RUN.
    `bias_start` prints vin_run_v. Schematic: 1.2034 V at ff_hot after the fix.
13. **Level shifter holds Y high when VDDC is lost (open).** With A high and VDDC gone, Y
    stays high (bench `ls_vddc`: 2.7 V at ss_cold after 26 us); at ff_hot the slowly raised
    inner node draws about 18 uA from VIN. Cause: with VDDC gone nothing active flips the
    latch, and the off PMOS meant to leak it over is far too slow when cold. A stored copy of
    VDDC gating an NMOS was tried and does not work (never charged at ss_cold). Open: a cell
    with no static current cannot see VDDC go; it needs a bounded detector current or a
    VIN-domain reset. Listed in `signoff/pending`.
