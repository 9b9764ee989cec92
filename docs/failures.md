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
    `loop`) shows the loop VOUT -> Cc -> cascode -> GATE -> pass crossing at 10 MHz with 12.5
    deg at 5 mA, tt (48 deg at 10 uA); the probe at the ea input alone showed 87 to 91 deg.
    Cause: the inner loop's crossing gm_pass*Cc/(C_L*C_gate) lies far above the output
    cascode's input pole gm_casc/Cc (0.10 mS / 8 pF, about 2 MHz). Fix: see the entry below,
    or `signoff/pending` while open.
