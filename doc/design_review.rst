Design review table
===================

Each fault found in the design review of the plan (R1 to R11), in its second reading of the
plan (S1, S2), in the review of the first cut (V1 to V7), in the review of the built macro
(W1 to W7), in the review of the plan's changes after it (P1 to P5), in the review of the
bias plan for the reworked ``ea`` (Q1 to Q9), in the review of the fixed-bias macro (X1 to
X5), in the review of the plan's dynamics changes (Y1 to Y5) and in the review of the start-up
sequencing that mends X1 (Z1 to Z3), with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Rows are in
``signoff/begin_rail.toml`` (own rows) and the locked ``signoff/begin_rail.limits.toml``;
benches are in ``benches/``. Every figure is a schematic simulation (transistors with
junction areas and estimated wire loads) unless it says otherwise, from ``signoff run
signoff/begin_rail.toml`` in the ``.ci/run`` named in the README, or from the run it names.
X2 to X5 and Y1 to Y5 are not built: no test covers them yet, and each stands in
``signoff/pending`` under the key its row names. Their failing cases are the reviewers'
figures, from the macro before the start-up preset.

Severity: *high* breaks a binding row or the function; *medium* eats a budget or a margin
that a row relies on; *low* is a documentation or method fault.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 7 26 22

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Loop sign
     - SS on INP and FB on INN: positive feedback, VOUT rails at start-up.
     - high
     - ``ea`` is defined with GATE rising with INP; FB on INP, SS on INN.
     - Own row ``ea_sign`` (bench ``ea_dc``) at every corner; ``loop`` and ``startup`` at
       every corner.
   * - R2
     - Light-load phase margin
     - 10 uA, ff_hot: gm_pass least while gm1 rises with the bias; p2 falls toward the
       crossover.
     - high
     - CC sized between its two bounds; the bias cell on rppd keeps gm1 of the
       weak-inversion pair within about 10% over the corners (doc/failures.md 14).
     - ``loop`` (10 uA is its first load, both breaks) at every corner, row
       ``phase_margin``.
   * - R3
     - Offset moves with load
     - A share of ISENSE on the tail alone moves the referred offset between the 1 mA trim
       point and 10 uA or 5 mA.
     - medium
     - No current of ``ea`` follows the load any more (W2); the offset moves only with the
       ea's finite gain as GATE swings about 1 V. Over 20 samples at tt the offset moves by 0.27 to 0.62 mV between 10 uA and 5 mA (was 0.18 to 2.61 mV with the share); at ff_slowrc it still reaches 2.64 mV (doc/failures.md 43, not fixed).
     - Own row ``ea_offset_load`` (bench ``ea_offset``, 20 samples, tt);
       ``vout_trimmed_mismatch``; the ``model`` bench takes Vos at 10 uA, 1 mA and 5 mA.
   * - R4
     - Divider pole near the 5 mA crossover
     - ss_cold, 5 mA, codes 0 and 31: tap source resistance and FB capacitance.
     - medium
     - Compensated divider (Ctop, Cbot).
     - ``loop`` runs codes 0, 16 and 31 at every load and corner.
   * - R5
     - Start-up sequencing
     - The bias was slower than the soft-start; with EN high on a slow VIN ramp VOUT
       followed VIN.
     - high
     - RUN waits for the bias current and a supply lockout; the GATE pull-up and the SS
       discharge let go on RUN.
     - ``startup`` (prints overshoot_mv) and ``bias_start`` at every corner; own row
       ``vin_ramp_vout``; row ``bias_startup``.
   * - R6
     - VREF source impedance
     - A 10 kOhm reference lengthens the soft-start and gives about 12 pC at each enable.
     - medium
     - Benches feed VREF through 10 kOhm; the datasheet states it.
     - ``startup`` with the 10 kOhm source at every corner.
   * - R7
     - Pass device oversized
     - Hundreds of um at ff_hot conduct more than the least load with GATE at its ceiling.
     - high
     - Pass 150 um, from the headroom at ss, 2.7 V, 125 C (V1); ceiling checked.
     - Own row ``pass_ceiling`` at every corner; ``vout_trimmed`` at 10 uA, ff_hot, 3.6 V.
   * - R8
     - ``ready`` from an unsynchronised path
     - A runt on en_req raises ready while ldo_en stays low.
     - high
     - ready and ldo_en come only from the synchronised request (``rtl/rail_ctrl.sv``);
       every flop is reset.
     - Row ``logic_bench`` (``tb/``: runts on en_req, a reset test that fails on any unknown
       output); the fault ``rail_ctrl_ready_unsynced`` takes ready from the raw en_req and is
       caught there.
   * - R9
     - Divider left out of the noise budget
     - About 22 uV at the output from the tap source resistance.
     - low
     - Budget line for the divider.
     - Own row ``rhigh_noise`` (4kTR check); ``noise`` prints the shares by block
       (divider 1.7 to 4.7% of the power at tt).
   * - R10
     - Trim segment below rhigh's minimum
     - A 375 Ohm segment is less than one square at minimum size.
     - medium
     - Every divider element is one rhigh unit (w 1 um, l 1 um); a segment is units in
       parallel.
     - Own row ``trim_monotonic`` (bench ``trim_codes``); ``make rules`` (in ``make test``)
       reads the divider netlist against Rhi.a and Rhi.f and the unit count
       (``python/begin_rail/divider_rules.py``, tests in ``tests/test_divider_rules.py``).
   * - R11
     - GATE slew on a load step
     - A small tail cannot move a large C_gate within the 1 us edge.
     - medium
     - CC couples the drop into X2 and pulls GATE at once; with a fixed bias this holds only
       while the PMOS cascode bias is right (doc/failures.md 39: 418 mV while it was latched).
     - ``loadstep`` at every corner, row ``undershoot``.
   * - S1
     - The loop probe could not see the Ahuja inner loop
     - 12.5 deg at 5 mA, tt, at a probe in GATE, while the ea-input probe showed 87 deg.
     - high
     - ``loop`` breaks the loop at the ea input and in GATE; pm_deg is the least over both.
     - ``loop`` at every corner; tests in ``tests/test_measure.py``.
   * - S2
     - ``ready`` could rise before the output is up
     - A count shorter than the 10 us start-up at the highest clock.
     - high
     - At least 10 us plus one cycle at 50 MHz (501 cycles).
     - Row ``logic_bench`` (fails below 10.02 us from the synchronised request at 50 MHz);
       own row ``logic_ready_margin``: rail_ctrl in Icarus through d_cosim enables the
       transistor macro at tt and ss_cold, and ready must rise after VOUT is within 2 %.
   * - V1
     - Output cascode in triode, slow and hot at low supply
     - ss, 2.7 V, 125 C, 5 mA: PSRR 39.75 dB, VBN from a weak diode rose with temperature.
     - high
     - NMOS and PMOS cascode biases from self-cascode replicas that follow the sinks' and
       loads' saturation voltages; pass 150 um (GATE 0.91 V there).
     - Own row ``psrr_ss_hot`` (``psrr`` at ss, 2.7 V, 125 C); ``make crossings``
       (doc/crossings.md).
   * - V2
     - Offset 16 times its budget
     - Untrimmed output sigma 15.2 mV at tt with a strong-inversion pair of low gm.
     - high
     - Now set by the fixed branch currents referred through I_branch/Gm (about 1.1 V): wide
       rppd degeneration (RS 4 x 336 um, RL 4 x 100 um), loads of 1400 um2, sinks of 750 um2
       (doc/failures.md 35). Untrimmed sigma 4.84 mV (7.26 mV with the share, 15.2 mV in the first cut) over 20 samples at tt.
     - ``trim`` with 20 samples at tt (vout16_v, in ``vout_trimmed_mismatch``).
   * - V3
     - Noise from the sinks and loads
     - 213 uVrms at tt, 1 mA; sinks 57%, loads 35%.
     - medium
     - Not reachable in this topology (P1). The fixed branches carry 9.8 uA against a 0.92 uA
       tail: 143 to 175 uVrms over the corners and loads; at tt the loads give 50 % of the power, the sinks 22 %, the bias cell 19 % and the pair 5 %.
     - ``noise`` prints shares by block, and ea's by device role with their degeneration
       resistors, at every corner; stretch row ``noise`` (pending, key ``noise_stretch``).
   * - V4
     - Level shifter holds EN high when VDDC is lost
     - Y stays at 2.7 to 3.5 V 26 us after VDDC goes with A high.
     - high
     - A VDDC-loss device in each shifter: MNV, its gate on a VIN/3 divider of diode-connected
       PMOS, pulls the latch to Y low when A falls with VDDC; the divider costs 2.3 nA a
       shifter at ff_hot (doc/failures.md 21).
     - Own row ``ls_vddc_loss`` (bench ``ls_vddc``) at every corner; stretch row
       ``power_down``.
   * - V5
     - Phase margin thin before layout
     - 49.9 deg at ss_cold on the schematic against 45 deg required extracted.
     - high
     - Reworked ``ea`` with the start-up preset: 53.7 deg at ff_hot (10 uA, FB break), 54.8 deg at ss_cold and 58.4 deg at tt with the drawn ea extracted; 53.7 to 59.6 deg at the five crossings. The aim of 55 deg is missed by 1.3 deg (pending, key ``phase_margin_aim``).
     - ``loop`` on the schematic, then on the extracted ``ea``; own row ``loop_mc_pm``.
   * - V6
     - Slow settling tail after a load step
     - ss_cold: 1.3% low 4 us after the release, settling near 10 us.
     - medium
     - The share's filter was the cause (doc/failures.md 17); the share is gone (W2). VOUT settles to 1 % within 0.68 to 0.98 us of the step and 0.78 to 1.05 us of the release; the dip after the release is 0 to 4.4 mV.
     - ``loadstep`` prints settle_step_us and settle_release_us; own rows
       ``loadstep_rebound`` and ``loadstep_release_dip``.
   * - V7
     - An unshown claim in the bench comments
     - Without rshunt, operating points converged at ss_cold and ff_hot.
     - low
     - Shown: at tt, 125 C, 3.6 V a fresh operating point without rshunt fell back to a
       transient one; the comments now say so (doc/failures.md 20).
     - The deck comments.
   * - W1
     - PSRR below its row with mismatch, ss, bcs, 2.7 V, 125 C
     - 39.80 dB in sample 14 of 20: the share lifted X2 and left 0.17 V across MNC2.
     - high
     - No share; VBN from a self-cascode replica of the sinks with their degeneration.
       58.2 to 67.1 dB over 20 samples there.
     - Row ``psrr_ss_hot_bcs`` in ``signoff/crossings.toml`` (20 samples).
   * - W2
     - The ISENSE share closed a loop whose DC gain mismatch could make positive
     - A right-half-plane pole at 6 to 17 Hz in 2 of 6 samples at tt (doc/failures.md 32).
     - high
     - The share is gone: no current of ``ea`` depends on the pass current, and the sense
       PMOS and the ISENSE port were removed. No share-loop bench is needed.
     - Own rows ``loop_mc_dc_gain`` and ``loop_mc_pm`` (bench ``loop_mc``: FB break, code 16,
       1 mA and 5 mA, from 0.01 Hz, 20 samples at tt). Every sample has a positive DC gain (least 1.11e5) and 78.4 to 80.4 deg of margin.
   * - W3
     - The model is an identity at nominal and compares different parts under mismatch
     - model_agreement 0.0014 mV compares two near-identical closed loops.
     - high
     - Not in this change: the model's block benches are a separate work item.
     - Pending, key ``model_blocks``.
   * - W4
     - Light-load regulation at ff, wcs, 3.6 V, 125 C
     - Up to 0.869 % after trim: MPC2 at 0.146 V.
     - high
     - Loads and cascodes near weak inversion, a VBP replica at the loads' density, and the
       minimum load in ``pass``. 0.17 to 0.37 % over 20 samples there.
     - Row ``vout_trimmed_ff_hot_wcs`` in ``signoff/crossings.toml`` (20 samples).
   * - W5
     - Ground current at load 20 times its plan
     - 131.8 uA at 5 mA, tt; 159.7 uA at ff_hot.
     - high
     - Fixed bias, no sense: the ground current does not rise with load. 39.1, 49.3 and 65.5 uA at 5 mA at ss_cold, tt and ff_hot, within 0.1 uA of the 10 uA figures (131.8 to 159.7 uA before).
     - Own row ``ground_current_5m`` (bench ``ground``, every corner); the datasheet table.
   * - W6
     - Wire loads between blocks removed with the ea's drawing
     - GATE, FB, SS, ISENSE, ISNK and ISRC carried no route capacitance.
     - medium
     - Re-estimated from a floorplan that holds ``cout``'s 0.40 mm2 (outline about
       880 x 790 um, an estimate in the datasheet); every net between blocks has its load in
       ``spice/begin_rail.spice``.
     - The wire-load list in ``spice/begin_rail.spice``.
   * - W7
     - Benches drove EN from an ideal source
     - ``loop``, ``psrr``, ``ea_offset`` and ``ea_dc``.
     - low
     - EN through 2 kOhm from a VDDC-level source in each, and in ``noise`` too (a DC
       analysis has no edge).
     - The decks.
   * - P1
     - The first rule for the share could not be met with the loop, Iq and noise
     - The two Cc bounds cancel Cc, so gm_c(5 mA)/gm1 >= about 60.
     - high
     - No share. A 19 uA minimum load (``pass``) lifts gm_pass at 10 uA about 2.4 times, so
       the bounds need gm_c/gm1 of about 19 (0.17 mS against 8.8 uS at tt) with 9.8 uA a
       branch. Noise stays a stretch miss. Noise 143 to 175 uVrms (pending, key ``noise_stretch``).
     - ``loop`` at every corner; ``noise`` with its shares; ``iq``.
   * - P2
     - One step per trim write while enabled mis-trims on the tester
     - From 1.1834 V the procedure locks at -0.90 %.
     - medium
     - Not in this change (control logic).
     - Pending, key ``trim_writes``.
   * - P3
     - Ground current of 50 uA at 5 mA fails at ff_hot by the plan's own items
     - 51 to 57 uA at ff_hot.
     - medium
     - The limit is 80 uA at every corner. 65.5 uA worst (ff_hot), with the minimum load's 19 to 21 uA in it.
     - Own row ``ground_current_5m``.
   * - P4
     - Power-good thresholds carry the ea's offset
     - 91.3 % for +10.9 mV of offset.
     - medium
     - Not in this change (protection blocks).
     - Pending, key ``pgood``.
   * - P5
     - CI time with the new mismatch rows
     - 48 ac sweeps at 20 samples would add about 17 minutes.
     - medium
     - ``loop_mc`` runs 4 sweeps (FB break, code 16, 1 mA and 5 mA); the two crossings have
       their own configuration with two rows. The whole ``.ci/run`` took 1466 s on 8 cores.
     - The CI time in the README.
   * - Q1
     - The GATE ceiling did not fit the PMOS load stack at ff, 125 C, 10 uA
     - MPC2 at 0.045 V against 0.26 V of Vdsat, VOUT 1.226 V at 10 uA (first candidate).
     - high
     - As W4 (doc/failures.md 36).
     - ``vout_trimmed``; ``vout_trimmed_ff_hot_wcs``.
   * - Q2
     - The GATE span at ss, bcs, 2.7 V, 125 C was wider than the saturated window
     - Raising X2 for the sinks left MNC2 with 0.094 V at 5 mA.
     - high
     - Sink degeneration sized against the floor, VBN from the sinks' replica; MNC2 keeps
       its margin at 5 mA there.
     - ``psrr_ss_hot_bcs``; ``psrr_ss_hot``.
   * - Q3
     - Start-up stalled at ss_cold
     - VBN railed to VIN while the sink gates charged: 11.7 us to 2 %.
     - high
     - MNBR's gate on VBN (doc/failures.md 37); MNPB at 1 x ISRC so that VBP settles before
       GATE is released (doc/failures.md 40).
     - Row ``startup`` at every corner (overshoot printed).
   * - Q4
     - Untrimmed offset twice its target
     - 17.1 mV sigma over 16 samples: the degeneration resistors' mismatch.
     - high
     - As V2 (doc/failures.md 35).
     - ``trim`` with 20 samples at tt.
   * - Q5
     - Offset moved with load in every sample
     - 2.10 to 3.29 mV with the sinks in triode.
     - medium
     - As R3 (doc/failures.md 34, 38).
     - Own row ``ea_offset_load``.
   * - Q6
     - The inner loop below 55 deg
     - 51.8 deg at ss_cold, GATE break, 5 mA (first candidate, no wire loads).
     - medium
     - CC sized between the two bounds with the drawn ea (doc/failures.md 41). Least 54.4 deg, ff_hot, 10 uA.
     - ``loop`` at every corner, extracted ``ea``.
   * - Q7
     - Iq over its design figure with pgood counted
     - 48.7 uA, 50.7 uA with pgood's 2 uA.
     - medium
     - References trimmed (NB on ISRC directly, replicas at a quarter and one half of the
       reference). Iq 49.4 uA at tt with the 19 uA minimum load. pgood is not built yet.
     - Row ``iq``.
   * - Q8
     - The minimum load's spread was wrong and the bench used an ideal resistor
     - 13.8 to 16.3 uA from the kit's rppd, not 10 to 21 uA.
     - low
     - RMIN is an rppd inside ``pass``; its current is printed by ``pass_ceiling``.
     - ``pass_ceiling`` (i_min_ua).
   * - Q9
     - The candidate benches repeated W6 and W7
     - No wire loads, EN ideal.
     - low
     - As W6 and W7; every figure of this table is from the project's benches.
     - The decks and ``spice/begin_rail.spice``.
   * - X1
     - Start-up overshoot at light load
     - ff, 2.7 V, 125 C, 10 uA: 2.2 V peak.
     - high
     - ISRC and VBP preset, RUN after a delay; bias lines held off (doc/failures.md 44, 45).
     - Rows ``startup_light``, its peak and ``startup_bias_at_run``; ``signoff/crossings.toml``.
   * - Z1
     - A 2 ns EN fall stopped the simulator
     - ff_hot, 10 uA and 5 mA: 'timestep too small' at the fall with the power-down pulls at
       L 0.45 and 0.5 um.
     - medium
     - MRSD and MRNU at L 4 um; the fall and a re-enable after 3 us ran through.
     - One-off runs at tt, ss_cold, ff_hot and ff_hot_low (doc/failures.md 44); the disable
       row is X4, not built.
   * - Z2
     - Start-up margin at ss_cold
     - 5 mA: 9.04 us extracted against the 10 us row and the 8 us design aim.
     - medium
     - None in this change: the delay follows the bias current and is longest at ss_cold,
       where the bias settles first (5 % off at RUN there).
     - Row ``startup``; ``startup_aim`` in ``signoff/pending``.
   * - Z3
     - The plan's claims were worded beyond what was measured
     - "Four times faster" with 1.32 times the gate area on ISRC; errors as voltage ratios;
       schematic figures only.
     - low
     - The documents give three times the current and the rows' figures from the extracted
       ``ea``.
     - This table, doc/datasheet.md.
   * - X2
     - Every fast figure is worse with the fixed bias
     - 100 ns edges: step undershoot 265 mV at ff_hot; line step 2.7 to 3.6 V in 1 us
       58.8 mV at tt; PSRR at 100 kHz 27.3 dB at ss, 2.7 V, 125 C.
     - medium
     - Not built: the transient boost on GATE (Y1 to Y5 bound it).
     - None yet; pending key ``boost``.
   * - X3
     - Phase margin below 45 deg with extra capacitance on VOUT
     - ff_hot, no external load, 300 pF beside the 600 pF: 43.9 deg.
     - high
     - Not built: a stated largest extra capacitance and its own loop row.
     - None yet; pending key ``load_capacitance``.
   * - X4
     - No bench simulates a disable, and a 2 ns EN fall stopped the simulator
     - ff_hot: 'timestep too small' at the first 2 ns fall.
     - medium
     - The stop is mended (Z1); the disable bench at every corner as a row is not built.
     - One-off runs at tt, ss_cold, ff_hot and ff_hot_low (doc/failures.md 44); pending key
       ``disable``.
   * - X5
     - Below the supply range the macro gives no sign
     - ss, 125 C: VOUT 0.09 V at VIN 2.1 V with RUN high.
     - medium
     - Not built: power-good and the stated lockout behaviour below 2.7 V.
     - None yet; pending key ``pgood``.
   * - Y1
     - A boost that meets a 36 mV line step also fires on every soft-start ramp
     - tt, 5 mA: VOUT reaches 1.18 V only after 28 to 68 us.
     - high
     - Not built (the boost, X2).
     - None yet; pending key ``boost``.
   * - Y2
     - A release that pulls GATE to the ceiling leaves a dip after it
     - ss_cold, 5 mA to 100 uA, 1 us edges: 70 to 90 mV dip.
     - high
     - Not built (the boost, X2).
     - None yet; pending key ``boost``.
   * - Y3
     - The boost's coupled nodes are not at rest when RUN rises
     - Re-enable after a disable at 5 mA: VOUT to 1.3 to 1.6 V.
     - high
     - Not built (the boost, X2).
     - None yet; pending key ``boost``.
   * - Y4
     - Nothing bounds the boost's idle current into GATE
     - 48 nA into GATE moves VOUT by 12 mV, the whole 1 % row.
     - high
     - Not built (the boost, X2).
     - None yet; pending key ``boost``.
   * - Y5
     - The extra-capacitance target has no room for the boost
     - ff_hot, 10 uA, 300 pF: about 44.7 deg with code 0 and the boost's wiring.
     - medium
     - Not built (X3 and the boost).
     - None yet; pending keys ``load_capacitance`` and ``boost``.
