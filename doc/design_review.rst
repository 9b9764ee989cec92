Design review table
===================

Each fault found in the design review of the plan (R1 to R11), in its second reading of the
plan (S1, S2) and in the review of the first cut (V1 to V7), with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Rows are in
``signoff/begin_rail.toml`` (own rows) and the locked ``signoff/begin_rail.limits.toml``;
benches are in ``benches/``. Every figure is a schematic simulation (transistors with
junction areas and estimated wire loads) unless it says otherwise, from ``signoff run
signoff/begin_rail.toml`` in the ``.ci/run`` named in the README, or from the run it names.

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
     - ISENSE scales every branch of ``ea``. The offset still moves with load, by up to
       2.61 mV at the input over 20 samples at tt, against 0.75 mV from the budget
       (doc/failures.md 18): open.
     - Own row ``ea_offset_load`` (bench ``ea_offset``, 20 samples, tt), pending;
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
     - CC couples the drop into X2 and pulls GATE at once.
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
     - Input pair 80/4 in weak inversion, sinks 30/20, loads 80/4: untrimmed sigma 7.26 mV
       over 20 samples at tt (the trim bench's code-16 output, extracted ea, in the README's
       CI run). The loads' gm is still about nine times gm1 (doc/failures.md 19).
     - ``signoff sim signoff/begin_rail.toml trim --corner tt --samples 20`` (vout16_v);
       ``vout_trimmed_mismatch``.
   * - V3
     - Noise from the sinks and loads
     - 213 uVrms at tt, 1 mA; sinks 57%, loads 35%.
     - medium
     - As V2. Noise is now 90 to 202 uVrms over the corners and loads (105 to 175 at tt),
       loads 62 to 67% and sinks 23 to 29% of the power: the stretch limit is not reached
       (doc/failures.md 19).
     - ``noise`` prints shares by block, and ea's by device role, at every corner (the
       extracted ea's devices are put in their role by their nets, doc/failures.md 29);
       stretch row ``noise`` (pending, key ``noise_stretch``).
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
     - ea reworked: 58.2 deg at tt, 55.8 deg at ss_cold, 61.0 deg at ff_hot with the
       schematic ea; 60.9, 58.7 and 63.6 deg with the drawn ea extracted (README's CI run).
     - ``loop`` on the schematic, then on the extracted ``ea``.
   * - V6
     - Slow settling tail after a load step
     - ss_cold: 1.3% low 4 us after the release, settling near 10 us.
     - medium
     - Found: the share of ISENSE follows the load through its 1.6 us filter and moves X2,
       and CC turns that into GATE current (doc/failures.md 17). Settling is now within
       2.4 us of the step and 4.6 us of the release, but the output dips up to 115 mV after
       the release at ff_hot.
     - ``loadstep`` prints settle_step_us, settle_release_us and the dips after each edge;
       ``ea_offset`` at three loads.
   * - V7
     - An unshown claim in the bench comments
     - Without rshunt, operating points converged at ss_cold and ff_hot.
     - low
     - Shown: at tt, 125 C, 3.6 V a fresh operating point without rshunt fell back to a
       transient one; the comments now say so (doc/failures.md 20).
     - The deck comments.
