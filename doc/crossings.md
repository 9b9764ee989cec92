# Crossings

The three locked corners pair slow with cold and low supply, and fast with hot and high
supply. Each block's shortest bench, and the macro's main rows, ran once at the five crossings
that the specification's ranges also allow:

| Name | MOS | VIN | Temperature | rhigh, rppd, cmim, HBT | VDDC |
|---|---|---|---|---|---|
| ss_hot | ss | 2.7 V | 125 C | wcs | 1.08 V |
| ff_cold | ff | 2.7 V | -40 C | bcs | 1.08 V |
| ff_hot_low (fast and hot at low supply) | ff | 2.7 V | 125 C | bcs | 1.32 V |
| ss_fastrc | ss | 2.7 V | -40 C | bcs | 1.08 V |
| ff_slowrc | ff | 3.6 V | 125 C | wcs | 1.32 V |

The corners are in `benches/crossings.toml` (outside `signoff/`, so CI does not run them).
The runs were `make crossings` (`signoff sim benches/crossings.toml ... -j 8`, 19 min) and
`signoff sim benches/crossings.toml trim --corner ss_hot,ff_cold,ff_hot_low,ss_fastrc,ff_slowrc --samples 0`,
on 2026-12-26 on the circuit with the start-up preset (commit d0dec90). View: schematic
leaves, `ea` extracted (fingers merged), as in CI. `ea_offset` ran its row's 20 mismatch
samples; everything else is one run without mismatch. Five crossings with mismatch are rows of
CI in `signoff/crossings.toml`: ss MOS with bcs passives at 2.7 V, 125 C for `psrr`; ff MOS
with wcs passives at 3.6 V, 125 C for `trim`; and ff_hot_low for `startup` at 5 mA and 10 uA
and the peak at 10 uA (20 samples for the first two, 5 for the start-up rows).

| Row or figure | Limit | ss_hot | ff_cold | ff_hot_low | ss_fastrc | ff_slowrc |
|---|---|---|---|---|---|---|
| vout_trimmed, worst over -40/27/125 C and 2.7/3.3/3.6 V (%) | 1 | 0.153 | 0.186 | 0.186 | 0.118 | 0.228 |
| phase_margin (deg) | >= 45 | 59.6 | 56.9 | 53.7 | 57.2 | 57.6 |
| startup, 240 Ohm (us) | <= 10 | 7.38 | 5.72 | 4.17 | 5.83 | 7.26 |
| startup_light, 10 uA (us) | <= 10 | 6.39 | 5.05 | 3.49 | 5.11 | 6.43 |
| start-up overshoot, 240 Ohm (mV) | | 0.002 | 0 | 0.018 | 0 | 0.001 |
| start-up overshoot, 10 uA (mV) | | 0.001 | 0 | 5.19 | 0 | 0.001 |
| startup_light_peak, highest VOUT at 10 uA (V) | <= 1.224 | 1.2005 | 1.2004 | 1.2056 | 1.2004 | 1.2027 |
| EN to RUN (us) | | 1.57 | 1.05 | 0.97 | 1.10 | 1.97 |
| startup_bias_at_run, at RUN (%) | <= 15 | 9.7 | 9.2 | 25.2 | 14.5 | 7.8 |
| undershoot (mV) | <= 200 | 118.9 | 79.5 | 112.6 | 83.9 | 108.0 |
| overshoot at the release (mV) | | 146.8 | 99.0 | 137.7 | 105.2 | 132.6 |
| dip after the release (mV) | <= 50 | 0 | 1.84 | 5.30 | 1.44 | 0 |
| psrr at 1 kHz, 5 mA (dB) | >= 40 | 63.1 | 74.7 | 68.5 | 71.3 | 44.1 |
| psrr at the corner's process and passives, 125 C (dB) | >= 40 | 63.1 | 68.5 | 68.5 | 62.6 | 44.1 |
| bias_startup (us) | <= 2 | 0.152 | 0.007 | 0.131 | 0.008 | 0.085 |
| supply lockout, vin_run_v (V) | | 2.00 | 1.62 | 1.67 | 1.75 | 1.89 |
| vin_ramp_vout (V) | <= 1.224 | 1.2015 | 1.2011 | 1.2013 | 1.2011 | 1.2041 |
| ea_sign, GATE rise (V) | >= 0.1 | 1.86 | 2.18 | 1.83 | 2.17 | 2.70 |
| pass_ceiling | <= 0.333 | 0.0014 | 1.4e-6 | 0.0094 | -1.2e-6 | 0.0121 |
| trim_monotonic, least step (mV) | >= 0.1 | 2.783 | 2.782 | 2.782 | 2.782 | 2.782 |
| ls_vddc_loss, Y after VDDC loss (V) | <= 0.2 | 9.5e-8 | 5.0e-10 | 7.0e-7 | 3.7e-12 | 7.1e-7 |
| ea_offset_load, 20 samples (mV) | <= 0.75 | 0.23 to 0.67 | 0.07 to 0.26 | 0.20 to 0.49 | 0.09 to 0.32 | 1.61 to 2.67 |

The start-up overshoot is the highest VOUT less its final value, from EN to the end of the
run; the psrr row at 125 C takes the crossing's process and passives at 125 C. `startup_bias_at_run`
is the largest distance of ISRC, VBN and VBP from their final values when RUN rises.

What is read from it:

- Every locked row holds at every crossing. The phase margin is least at ff_hot_low,
  53.7 deg, as at ff_hot (53.7 deg).
- Fast and hot at low supply is the start-up's hardest case: RUN rises 0.97 us after EN, while
  VBP is still 25 % above its final value (the preset ends on PRE, before RUN; `bias_at_run` in
  `signoff/pending`). The output then overshoots by 5.2 mV at 10 uA (peak 1.2056 V) and settles
  in 3.49 us; at 240 Ohm the overshoot is 0.02 mV. Over the 5 mismatch samples of CI
  (`signoff/crossings.toml` at d0dec90) the overshoot at 10 uA is 4.0 to 5.9 mV, the highest
  VOUT 1.2101 V (4.9 mV over its untrimmed final 1.2052 V), and the settling 3.27 to 3.59 us
  at 10 uA and at most 4.29 us at 240 Ohm. The own row `startup_bias_at_run` (at most
  15 %, taken at the three corners) would miss there; ss_fastrc is at 14.5 %.
- The supply rejection is least with fast MOS at 3.6 V, 125 C (44.1 dB here, 46.7 dB at
  ff_hot): the fixed gm1 gives a 5 mA loop gain of about 50 dB at 1 kHz there.
- The overshoot at the load release reaches 146.8 mV (12 %) at ss_hot; the specification
  sets no limit on it.
- The offset change with load stays within its 0.75 mV at four crossings but reaches 2.67 mV
  at ff_slowrc (the own row is taken at tt only). There, at 10 uA, GATE sits 0.46 V below VIN
  and the loads and the output PMOS cascode keep only 20 to 40 mV above their Vdsat, so the
  ea's gain falls at the lightest load. The trimmed output at ff_slowrc stays within
  0.228 % (0.37 % worst over 20 samples in `signoff/crossings.toml`, CI). Not fixed
  (doc/failures.md 43).
- A negative pass_ceiling at ss_fastrc is a difference of about 10 pA between two currents,
  with the pass device off.
