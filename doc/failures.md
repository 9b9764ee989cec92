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
13. **Level shifter holds Y high when VDDC is lost.** With A high and VDDC gone, Y stayed
    high (bench `ls_vddc`: 2.7 V at ss_cold after 26 us); at ff_hot the slowly raised inner
    node drew about 18 uA from VIN. Cause: with VDDC gone nothing active flipped the latch.
    A stored copy of VDDC gating an NMOS was tried and did not work (never charged at
    ss_cold). Fixed by the detector of entry 21.

The entries below come from the second pass on `ea` (design review of the first cut, V1 to
V7). Loop figures marked "scratch" are from our own runs of the project's loop probe (both
breaks, code 16, 10 uA, 1 mA, 5 mA) on candidate netlists; the others are `signoff sim` runs of
the project's benches, on the schematic.

14. **Attempt 1: weak-inversion pair, both Ahuja bounds missed.** Input pair 80/4 (W/L 20) at a
    0.6 x tail, sinks 16/32, a share of ISENSE capped at 16 x ISRC, Cc 3 pF, pass 200 um: phase
    margin 38.9 deg at 10 uA, ff_hot and 41.6 deg at 5 mA, ss_cold (scratch). Cause: the
    beta multiplier's current is PTAT over rhigh and spread from x0.5 (ss_cold) to x2.4
    (ff_hot) of typical, so gm1 at light load was highest where the output pole pair is lowest
    (ff_hot) and gm_c lowest where the pass gm is highest (ss_cold). Fix: R1 and R2 of `bias` in
    rppd (spread x0.70 to x1.44; gm1 of the weak-inversion pair now within about 10% over the
    corners), the tail cut to 0.3 x the reference, and the share raised.
15. **Attempt 2: a share-dominant bias oscillated and latched.** Deriving most of the ea's bias
    from ISENSE (sense 1:50, mirror x6 through a degenerated mirror) made the bias loop GATE ->
    sense -> bias resonate near 100 kHz at 10 uA (margin -5.6 deg at tt, scratch). A stronger
    share also raised X1 and X2 with the sinks' saturation voltage until the input pair left
    saturation at ff_hot, 1 mA; the loop gain there was negative at DC (phase -180 deg down to
    1 mHz). Fix: the share stays a small part at light load (55 nA of 2.3 uA) and is capped;
    X1, X2 come from a replica that follows the sinks with a small margin.
16. **Start-up overshoot of 103 mV.** Attempt 3 with loads 160/8 overshot to 1.303 V at tt
    (52 mV at ss_cold). Cause: the share's common-mode step at start-up reached MNC2 at once
    but the PMOS side only through the mirror pole at Y1 (about 10 pF of load gates), so GATE
    was pulled down for the mirror's delay; with no share there was no overshoot. Fix: loads
    80/4 (same W/L, a quarter of the gate area): 14 mV at tt, 5 mV ss_cold, 31 mV ff_hot.
17. **Bumps after load edges (design review V6).** `loadstep` after the change: the output
    rises 35 to 82 mV above its level within 1 us after the 100 uA to 5 mA step (after the
    first dip) and dips 20 to 115 mV after the release (ff_hot worst); it settles to 1% within
    2.4 us of the step and 4.6 us of the release. Cause: the share follows the load through
    RF, CF (1.6 us), the replica moves X1, X2 by about 0.2 V between 100 uA and 5 mA, and CC
    turns dV(X2)/dt into GATE current. A slower filter (CF 60 x 60 um) cut the release dip to
    26 mV at ff_hot but stretched the tails to 10 us and more (scratch). Not removed; the
    figures are printed by `loadstep`.
18. **Offset change with load above its budget.** `ea_offset` with 20 samples at tt: the input
    offset moves by 0.25 to 2.62 mV (sigma 0.70 mV) between 10 uA and 5 mA, against 0.75 mV from
    the budget's 1.5 mV at the output. Cause: the share raises every branch about x4 at 5 mA,
    but the pair moves from weak toward moderate inversion faster than the sinks and loads, so
    their referred mismatch changes by about 30%. Open (own row `ea_offset_load`, pending).
19. **Noise far above its stretch limit.** `noise` at tt: 175 uVrms at 10 uA, 105 uVrms at
    5 mA (limit 60). The loads give 62 to 67% of the power, the sinks 23 to 29%, the input pair
    4.5%. Cause: the loads need W/L 20 (low Vdsat) so that GATE reaches VIN - 0.42 V at ff_hot,
    10 uA, and the folding branches carry about nine times the pair's current for gm_c, so the
    loads' gm is nine times gm1. Not fixed (stretch row, pending).
20. **The rshunt comments claimed a fallback that was not shown (design review V7).** Operating
    points of the macro at 10 uA, 1 mA and 5 mA without rshunt converged by gmin stepping at tt,
    ss_cold and ff_hot (VOUT within 0.06 mV of the runs with it), but at tt, 125 C, 3.6 V gmin
    and source stepping failed and ngspice fell back to a transient operating point; with
    rshunt that point converged. rshunt also shortened the ss_cold loop bench from 203 s to
    135 s. The deck comments now say this.
21. **ls: the VDDC-loss detector, and what failed on the way (design review V4).** MNV (hv
    NMOS, source on A, gate on G = VIN/3 from six diode-connected PMOS in their own wells)
    pulls the latch's XB to A when A falls with VDDC, so Y goes low; with A high, G - VDDC is at
    most 0.12 V and MNV stays off. `ls_vddc`: y_lost_v 8.1e-10 V at tt, 3.7e-12 V at ss_cold,
    7.1e-7 V at ff_hot (was 3.3, 2.7 and 3.53 V); the divider costs 2.3 nA a shifter at ff,
    125 C, 3.6 V, and `pd` at ff_hot went from 24.7 to 37.6 nA. On the way: a stored copy of
    VDDC through a PMOS keeps only about |Vtp| once VDDC is gone, and |Vtp| - Vtn is 0.05 to
    0.11 V in this kit; twelve diodes in three wells carried attoamperes cold, so ngspice found
    no DC solution in 5 of 10 tt and 5 of 5 ss_cold mismatch runs; a shared well lifted G to
    2.7 V at 3.3 V, 125 C by body effect; without C1 and C2 G came up at 0.77 V on a cold
    power-up; with the old cross-coupled loads (0.5/2) MNV needed 0.87 V of G at ss, -40 C,
    2.7 V, against about 0.9 V there (now 0.3/4, 0.78 V). The detector assumes that a dead
    VDDC driver holds A near 0 V; if A floated above about G - Vt, MNV would not pull XB down.
22. **ea layout, found by DRC and LVS on the way.** The kit's hv tap rings have 0.3 um
    diffusion, which fails the thick-gate-oxide width rule (TGO.f): widened to 0.5 um with a
    larger n-well. A rerun into a folder holding the old ea.mag edited the old cell: `make
    layout` empties build/layout first. Metal1 drops of two rows that share a channel shorted
    where they met; tracks that stopped short of a tap, and trunks drawn before their tracks,
    left nets open (LVS); via pads left Metal2 notches and the top-plate tab of CF broke a
    TopMetal1 space (DRC). Each was mended in layout/ea.tcl.
23. **Operating points of the extracted ea.** With ea extracted by Magic, each MOS finger a
    device of its own, fresh operating points of the macro failed Newton, gmin and source
    stepping and fell back to a transient operating point at most conditions; at ff_hot, 1 mA
    and 5 mA one of those failed with 'timestep too small', and in the first CI run with the
    extracted ea the trim bench failed at ff_hot, -40 C, 2.7 V in 23 of 267 runs, which took
    the run to 75 minutes. The same points of the schematic ea converge by gmin stepping, and
    the solutions agree within 0.2 mV. Leaving out the layout's dummies, tighter tolerances,
    gmin, gmin steps, iteration limits and nodesets did not help reliably; merging the
    parallel fingers back into multi-finger devices did (that trim run: 19 s, no transient
    operating point, the schematic's 0.0488%). Fix: `layout/merge_fingers.py` turns the
    extraction into multi-finger devices (widths, junction areas and perimeters added,
    shorted dummies dropped, every parasitic capacitor kept), and begin_rail.toml simulates
    that netlist; the transient operating point keeps 10 ns steps for 30 us as a fallback.
24. **The stock flow stopped at the power grid.** PDN-0185 on the first rail_ctrl run: the
    stock grid's TopMetal1 straps need about 55 um of core width, and a die sized from the
    cell area was narrower. Fix: a 115 um square die with the core from 20 to 95 um
    (flow/config.mk).
25. **ready rose after half its count in the first d_cosim run.** 5 us after enable, not 10 us:
    with the adc_bridge's in_low below in_high, a clock edge passes x between the two
    thresholds, and 0 to x to 1 is two rising edges to Verilog. Fix: one threshold at VDDC/2
    (benches/logic_startup.sp says why).
26. **The reset test's unknown-output check failed on every sample.** In Icarus 13
    `$isunknown` of a concatenation returned 1 whatever its bits were. Fix: the bench checks one
    vector that holds every output.
27. **The flow's slack read 0.** `worst_slack_cmd` printed 0 in the routed run; the slack script
    reads `worst_slack -max` and `-min` instead, one library corner at a time.
28. **The testbench did not compile on the routed netlist.** It overrode a parameter that the
    synthesised netlist no longer has; it now runs the design's default count (501) and checks
    it against its own constant.
29. **Noise shares lost with the extracted ea.** `post_noise.py` found ea's devices by their
    schematic names; the extraction names them by number, so 93 to 96 % of the noise power
    fell under `ea_other` in CI at a112163. Fix: ea's devices are put in their role (pair,
    sinks, loads, cascodes) by their nets, read from the netlist that ran (`ea_roles` in
    measure.py, tested on both namings). On the extracted ea at tt the loads give 62 to 67 %
    and the sinks 23 to 29 %, as on the schematic.
30. **Two design targets of the budget table are missed, with no row failing.** The ea's DC
    gain on the extracted ea alone (`ea_rise`, CI at a112163) is 50 dB at ff_hot, 56 dB at tt
    and 63 dB at ss_cold, against a target of 70 dB; the trimmed-output rows hold at every
    corner with it. The start-up loop lag is 1.8 to 3.8 us from SS at 98 % to VOUT within 2 %
    (`make plots` runs), against a target of 0.5 us; VOUT follows the soft-start at a nearly
    constant slope, and `startup` holds (7.49 us worst against 10 us). Neither was worked on.
31. **The model bench's first ngspice runs.** `.noise` after an `op` in the same pipe-mode run
    crashed ngspice ("incomplete CKTunsetup"): the bench now resets before `noise` and applies
    its `alter`s again, since `reset` undoes them. `.noise` called its input source "not in
    circuit" when the name was given in mixed case: names are lower case. The loop gain from a
    closed-loop `tf` lost its resolution above about 100 dB (off by 1.5e-5, more than
    1/(A beta)), and 10 of 30 mismatch samples stopped: the bench now opens the loop through a
    large inductor and capacitor and takes the gain from an ac run at 0.1 mHz, with VIN's ac
    source at zero there. `trim_yield.py` first stopped on a NameError in its printing step;
    a test of its command line was added.
32. **Negative open-loop DC gain in some mismatch samples.** The model bench's ea fixture gives
    a negative open-loop DC gain at 1 mA in 10 of 30 samples at tt (-5.5e6 to -5.8e4), and a
    positive one in every nominal corner run: with mismatch, the ISENSE share's own loop (GATE,
    sense, share, every branch, mismatch current into GATE) makes the output conductance at
    GATE slightly negative, so the open loop has a real pole in the right half plane at 6 to
    17 Hz (design review W2, where opening the share at ac alone gave the normal sign). The
    outer loop gain is some 1e5 times larger than that conductance, so the closed loop holds
    its point: `loadstep` with 6 mismatch samples at tt (`signoff sim ... loadstep --corner tt
    --samples 6`) settled in 2.2 to 2.3 us after the step and 4.2 to 4.5 us after the release in
    every sample, as in the nominal run (which of those six draws of the whole macro has a
    negative gain was not measured; at one in three, all six positive has a chance of 9 %).
    Above that pole the loop's phase is the same, so
    phase margins are unchanged. The model accepts a negative gain where |A beta| > 1.

Entries 33 to 42 are the rework of `ea` without the ISENSE share (fixed bias, a 20 uA minimum
load in `pass`). "Scratch" runs are single ngspice decks of a candidate ea inside the macro
(schematic, code 16, loop by Tian at both breaks, 20 mismatch seeds of the kit's mismatch
sections where a sigma is given); the others are `signoff sim` runs of the project's benches.

33. **Attempt 1: a ratioed output branch.** Diode side 6.2 uA, output side 24.8 uA (k = 4), no
    minimum load: VOUT 1.280 V at tt (scratch). Cause: the tail's share enters the balance as
    (k - 1) I_tail/2, and every ratio error of the branch currents (channel-length modulation,
    the end resistance of scaled rppd) reaches the input multiplied by I_branch/Gm, about
    2.5 V. The light-load margin at the GATE break was also 38.7 deg. Fix: symmetric branches,
    and a minimum load that lifts gm_pass at 10 uA, so that the branches need 9 uA and not 25.
34. **Sinks in triode.** X2 0.49 V with the sinks at 0.22 V of Vds against 0.27 V of Vdsat: the
    ea's gain fell to about 110 and VOUT moved 5 mV from 10 uA to 5 mA (scratch, design review
    Q5). Fix: wider sinks, 0.15 V of degeneration, and a VBN replica with a high-density
    cascode copy (MNBC 0.6/4).
35. **Offset from the degeneration resistors.** Untrimmed output sigma 19.8 mV over 20 seeds at
    tt (scratch, design review Q4). Cause: the kit's rppd mismatch scales as about
    1.85 %·um/sqrt(area), so a 0.5 x 44 um resistor has 0.39 % (a one-resistor deck over 30
    seeds), and the branch currents are referred to the input by about 1.2 V. Fix: RS1, RS2 and
    RL1, RL2 4 um wide (960 and 400 um2), loads 1400 um2: 6.4 mV (scratch).
36. **Output cascode in triode at the GATE ceiling.** ff, 3.6 V, 125 C, 10 uA: MPC2 at 0.05 V,
    loop gain 41, VOUT 1.234 V at 10 uA against 1.199 V at 1 mA (scratch, design review Q1).
    Fix: loads and PMOS cascodes near weak inversion (280/5 and 150/1.5), 0.06 V of load
    degeneration, and a VBP replica that puts Z1, Z2 just above the loads' Vdsat.
37. **Start-up stall at ss_cold.** With MNBR's gate on the sinks' NB, VBN railed to VIN while
    the sink gates charged, the pair lost its headroom and VOUT took 14.6 us to 2 % (scratch,
    design review Q3). Fix: MNBR's gate on VBN: 5.3 us (scratch).
38. **Offset change with load at its limit.** Mean 0.57 mV, worst 0.77 mV over 20 seeds at tt
    (scratch): the ea's DC gain was 1870 (open-loop deck, the pass as load). Longer NMOS
    cascodes did not change it and longer PMOS cascodes made it worse, as the loads moved
    toward triode. Fix: tail 0.8 x ISNK, so gm1 rose about 27 %: mean 0.49 mV, worst 0.65 mV (scratch). The
    drawn ea still gave 0.79 mV in one sample of 20 (`make test`), so the sinks' degeneration went
    from 0.15 to 0.21 V, which raises their output resistance: 0.27 to 0.62 mV in CI.
39. **VBP latched low after enable.** With MPBR a load copy on Y1 at 0.9 of the loads' density,
    the VBP replica had a second state (MPBR saturated, MPBC under body effect): VBP 0.46 V,
    MPC2 in triode, and `loadstep` at tt gave 418 mV of undershoot and 367 mV of overshoot at
    the release. An operating point found the good state; the start-up transient found the
    other. Fix: MPBR self-biased, its gate on VBP, which has one state: 90 mV of undershoot.
40. **Start-up overshoot of 316 mV at ff_hot.** VBP settled 2 us after RUN (0.58 uA into the
    cascode gates) while MNC2 already pulled GATE down and MPC2 was off. Fix: MNPB at 1 x ISRC
    (0.6 uA more): 47 mV (`startup`, extracted ea).
41. **Phase margin of the drawn ea against its aim of 55 deg.** CC units of 21.5 um: 52.5 deg
    at ff_hot, 10 uA, FB break; 23 um: 52.2 deg at ss_cold, 5 mA, GATE break; 22.2 um:
    55.1 deg at ff_hot and 54.4 deg at ss_cold (`loop` at the three corners, extracted ea).
    The extracted wiring on GATE lowers the light-load pole pair and damps the inner loop, so
    the two bounds meet near 54.5 deg at these currents. More gm_c or minimum load costs Iq,
    which is at its 50 uA design figure. CC 22.2 um is kept; with the sinks' degeneration at
    0.21 V (entry 38) CI gives 54.4 deg at ff_hot and 54.6 deg at ss_cold.
42. **ea layout, found by DRC and LVS on the way.** The GDS post-step added nSD over every
    resistor body, so the kit's LVS would have read the rppd bars as rhigh: it now adds nSD
    over rhigh only. A Tcl loop variable named `top` overwrote the top cell's name and Magic
    wrote no GDS. A VBP trunk 6 um left of MPBR's gate shorted VBN to VBP (LVS); at 4 um and
    8 um it was clean, and 4 um is used. The cause of the short was not traced.
43. **Offset change with load at ff_slowrc.** `ea_offset` at ff MOS, wcs passives, 3.6 V,
    125 C (`make crossings`, 20 samples): 1.56 to 2.64 mV between 10 uA and 5 mA, against 0.23
    to 0.62 mV at tt. Cause: at 10 uA GATE sits 0.46 V below VIN there, and the loads and MPC2
    keep only 20 to 40 mV above their Vdsat, so the ea's gain falls at the lightest load. The
    trimmed output there stays within 0.44 % over 20 samples (CI). Not fixed: more ceiling headroom
    needs a larger minimum load (quiescent current) or a smaller load degeneration (offset).
44. **Start-up overshoot at light load, fast and hot at low supply.** ff MOS, bcs passives,
    2.7 V, 125 C, 10 uA: VOUT peaked at 2.2 V and came within 2 % 13 to 15 us after EN (1.14 V
    over and 14.4 us in `startup_light`, extracted ea); 217 mV at ff_hot. Cause: RUN rose
    0.4 us after EN, while ISRC (3.5 pF of sink gates, 1.15 uA) was at 0.44 V of 1.0 V and VBP
    still sat near VIN, so MPC2 was off while MNC2 pulled GATE down. `startup` ran 240 Ohm alone,
    which drains the excess within about 1 us. Fix: ISRC and ISNK held in power-down; while PRE
    (not C and V) is high, copies add three times the current of the ISRC line and of the VBP
    replica at about their own level; RUN follows PRE after CD. Overshoot 0 to 4.6 mV from no
    load to 5 mA at the corners, up to 5.2 mV at the crossings (ff_hot_low, 10 uA; 4.0 to
    5.9 mV over 5 mismatch samples there in CI). On the way (schematic ea unless named): a drain
    switch on the kick diode pulled ISRC 0.15 V down when it opened; a short-L kick source set
    ISRC 3 % high; a PMOS pass left MNPBK's gate at 0.54 V; a cap on PG and a weaker start-up
    injection slowed the bias without ending its 0.4 to 0.7 V overdrive of PG; an RC filter on
    the comparator made the start-up branch oscillate at ss_cold; short power-down pulls stopped
    the simulator at a 2 ns EN fall at ff_hot (found in review, L 4 um mends it).
45. **Operating point lost with the start-up preset.** With the presets switched by RUN and RUNB
    through the delay stage, every `op` of the macro failed Newton, gmin and source stepping and
    fell back to a transient operating point (about 25 s more each): CI ran its trim rows at
    about a quarter of the old rate and was stopped. Causes, found by taking parts out one at a
    time at six corners: MP3K's gate switched onto PG with a pull-up to VIN beside it (PG saw VIN
    through both switches while RUN and RUNB passed their middle); the lockout hysteresis on
    RUNB, whose loop then ran through the slow delay node; the presets on RUN and RUNB; RPK left
    floating between two off PMOS, and MP3K's gate on a diode without current (both only at
    -40 C). Adding a capacitor anywhere could flip a marginal case either way. Fix: MP3K mirrors
    its own diode fed from MN1's copy, MPKU holds its gate at VIN; MSH and the presets on PRE;
    MPBRK's gate stays on VBP. Every op of the start-up benches then converged at the six
    corners (schematic and extracted ea), but a fresh op of the enabled macro at VIN 2.7 V with
    ea extracted still fails Newton and gmin stepping in some conditions (tt, 27 C at 100 uA;
    ss_cold at 1 mA) and falls back to the transient one; with ea as a schematic, or with the
    node shunts at 1e30, the same points converge, and taking single devices out flips them
    either way, so no one node was found. The price: the preset ends at PRE, before RUN, and the lines then move at
    their own rate: when RUN rises, ISRC is 14 % below and VBP 9 % above their final values at
    ff_hot, and 19 % below and 25 % above at ff MOS, bcs, 2.7 V, 125 C (extracted ea), against
    4.8 % with the preset until RUN. The start-up overshoot stays below 7 mV there. The delay capacitor was tried at 63 and
    84 fF: 63 fF left ISRC 8.5 % high at RUN at ff_hot with the first cut; 84 fF is kept. The
    start-up at ss_cold, 5 mA, rose from 5.2 to 9.04 us: the old figure was sped up by the
    lagging VBP, and the ramp is now slew-limited at I_tail/CC with the GATE swing (about
    0.2 V/us). The delay follows the bias current, so it is longest at ss_cold, where the bias
    settles first.
46. **Model rows lost to the terminal and to an open loop.** CI's model rows failed with
    'unparsed line ngspice 1652 ->': with TERM=dumb ngspice draws a long echoed command over
    two lines, and the bench read its prints from that echo. Once read, the fixture at ss_cold
    gave a gain of 8.8e-7 at 1 mA: the operating point of its ac run fell back to a transient
    one (failure 45), and with the loop opened at DC by a 1e18 H inductor that transient settled
    with ea saturated. The line sweep from 2.7 V failed outright at tt. Fix: prints go to a file
    in the run folder; the gain is read as -VOUT / (INP - INN) with the loop closed and INJ
    driven (the same 14664, 3.669e5, 5.2549e5 at tt); the line is swept from 3.6 V down.
    model_agreement 0.0014 to 0.06 mV at the three corners (CI at d0dec90, extracted ea). The
    0.06 mV is at ss_cold, codes 0 and 31, the two macro sweeps whose first point fell back to
    the transient operating point; code 16, found by Newton, agrees within 1 uV. Not traced.
