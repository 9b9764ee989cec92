# Review table

Each fault of the plan's design review (R1 to R11), and the two cases of its second review of
the plan (S1, S2, both of which held for the plan), with the bench, row or test that shows the
fix holds, or 'not yet' and why. Benches are in `benches/`, rows in `signoff/begin_rail.toml`
(own rows) and the locked `signoff/begin_rail.limits.toml`; every figure is a schematic
simulation (transistors, with junction areas and estimated wire loads) unless it says
otherwise. The figures are from `signoff run signoff/begin_rail.toml` (all corners, mismatch
samples) on 2026-12-24 unless a run is named; that run's figures are in the README's table.

| # | Fault | Shown by | State |
|---|---|---|---|
| R1 | Loop sign | Own row `ea_sign` (bench `ea_dc`: GATE rises by at least 2.22 V for INP 6 mV above INN, ea with its bias, pass and sense, every corner); `loop` and `startup` at every corner | shown |
| R2 | Light-load phase margin | `loop` (10 uA is its first load) at every corner, row `phase_margin`: 50.7 deg at 10 uA, ff_hot; least 49.9 deg (ss_cold, 5 mA). Cc is now 1.8 pF, not the plan's ~8 pF: with the GATE probe (S1) the inner loop bounds Cc from above, and the 10 uA, ff_hot point still holds (docs/failures.md 11) | shown on the schematic |
| R3 | Offset moves with load | `vout_trimmed_mismatch` (20 samples, 10 uA and 5 mA after a 1 mA trim, every corner). An `ea` offset check at three loads with mismatch: not yet; it belongs with the model's Vos parameters, which are not built | partly shown |
| R4 | Divider pole near the 5 mA crossover | `loop` at ss_cold, 5 mA, codes 0 and 31 (the bench runs codes 0, 16, 31 at every load) | in `loop`; see the phase-margin row |
| R5 | Start-up sequencing | `startup` at every corner (prints overshoot_mv); `bias_start` with EN high on a 100 us VIN ramp, own row `vin_ramp_vout` (VOUT at most 1.224 V; it first failed at ff_hot, 1.403 V, and RUN now also waits for a supply lockout in `bias`, docs/failures.md 12) and row `bias_startup`; `bias_start` prints vin_run_v | shown |
| R6 | VREF source impedance | `startup` feeds VREF through 10 kOhm (benches/pins.spice) at every corner, ss_cold included | shown |
| R7 | Pass device oversized | Own row `pass_ceiling` (bench `pass_ceiling`: pass current with GATE at VIN - 0.2 V over 10 uA plus the divider's current, at most 1/3, every corner, ff_hot included); `vout_trimmed` at 10 uA, ff_hot, 3.6 V | shown |
| R8 | `ready` from an unsynchronised path | `logic` bench with a runt on en_req | not yet: the control logic is not built (`signoff/pending`, key `logic`) |
| R9 | Divider left out of the noise budget | Own row `rhigh_noise` (one rhigh unit's `.noise` density over sqrt(4kTR), tt) before `noise` is read; `noise` (stretch row) | shown; `noise` misses its stretch limit (pending) |
| R10 | Trim segment below rhigh's minimum | Every divider element is one rhigh unit, w 1 um, l 1 um (xschem/divider.sch, typed out by xschem/gen_divider.py); own row `trim_monotonic` (bench `trim_codes`: least step over all 32 codes at the trim point, every corner). A script that reads the divider netlist against the kit's rhigh limits: not yet | partly shown |
| R11 | GATE slew on a load step | `loadstep` at every corner (row `undershoot`) | shown on the schematic; the row is judged on the extracted core once `ea` is drawn |
| S1 | The phase-margin bench could not see the Ahuja inner loop | `loop` breaks the loop in GATE as well as at the ea input; pm_deg is the least margin over both probes, every load and code, and every unity-gain crossing (benches/post_loop.py, tested in tests/test_measure.py). The case held: 12.5 deg at 5 mA, tt, at the GATE probe (`signoff sim ... loop --corner tt`, before the fix). The ea was changed at the cause (docs/failures.md 11); row `phase_margin` now 49.9 deg least | fixed on the schematic |
| S2 | `ready` could rise before the output is up | Rule for `rail_ctrl`: clk from 1 to 50 MHz; the start-up count lasts at least 10 us plus one cycle at 50 MHz (501 cycles at 50 MHz, counted in cycles of the highest frequency; a lower clk only lengthens it); the flow is constrained to 50 MHz; the logic bench checks the time from the request to `ready` at 50 MHz | not yet: the logic is not built (`signoff/pending`, key `rail_ctrl_ready`) |
