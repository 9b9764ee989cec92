# Crossings

The three locked corners pair slow with cold and low supply, and fast with hot and high
supply. We ran each block's shortest bench, and the macro's main rows, once at the crossings
that the specification's ranges also allow:

| Name | MOS | VIN | Temperature | rhigh, rppd, cmim, HBT |
|---|---|---|---|---|
| ss_hot | ss | 2.7 V | 125 C | wcs |
| ff_cold | ff | 2.7 V | -40 C | bcs |
| ss_fastrc | ss | 2.7 V | -40 C | bcs |
| ff_slowrc | ff | 3.6 V | 125 C | wcs |

The corners are in `benches/crossings.toml` (outside `signoff/`, so CI does not run them).
The runs were `make crossings` (`signoff sim benches/crossings.toml ... -j 8`) and
`signoff sim benches/crossings.toml trim --corner ss_hot,ff_cold,ss_fastrc,ff_slowrc --samples 0`,
on 2026-12-25 on the circuit with the reworked `ea` (no ISENSE share, fixed bias, minimum load
in `pass`). View: schematic leaves, `ea` extracted (fingers merged), as in CI. `ea_offset` ran
its row's 20 mismatch samples; everything else is one run without mismatch. Two crossings
with mismatch are rows of CI in `signoff/crossings.toml` (ss MOS with bcs passives at 2.7 V,
125 C for `psrr`, and ff MOS with wcs passives at 3.6 V, 125 C for `trim`, 20 samples each).

| Row or figure | Limit | ss_hot | ff_cold | ss_fastrc | ff_slowrc |
|---|---|---|---|---|---|
| vout_trimmed, worst over -40/27/125 C and 2.7/3.3/3.6 V (%) | 1 | 0.153 | 0.186 | 0.118 | 0.229 |
| phase_margin (deg) | >= 45 | 59.7 | 57.0 | 57.4 | 57.4 |
| startup (us) | <= 10 | 3.84 | 2.48 | 2.36 | 4.29 |
| start-up overshoot (mV) | | 0 | 4.8 | 10.8 | 0 |
| undershoot (mV) | <= 200 | 113.9 | 76.3 | 80.4 | 103.6 |
| dip after the release (mV) | <= 50 | 0 | 1.25 | 0.85 | 0 |
| psrr at 1 kHz, 5 mA (dB) | >= 40 | 63.1 | 74.8 | 71.3 | 44.1 |
| psrr at the corner's process and passives, 125 C (dB) | >= 40 | 63.1 | 68.5 | 62.6 | 44.1 |
| bias_startup (us) | <= 2 | 0.148 | 0.078 | 0.092 | 0.083 |
| supply lockout, vin_run_v (V) | | 1.98 | 1.61 | 1.74 | 1.86 |
| vin_ramp_vout (V) | <= 1.224 | 1.2015 | 1.2011 | 1.2011 | 1.2041 |
| ea_sign, GATE rise (V) | >= 0.1 | 1.86 | 2.18 | 2.17 | 2.70 |
| pass_ceiling | <= 0.333 | 0.0014 | 1.4e-6 | -1.2e-6 | 0.0121 |
| trim_monotonic, least step (mV) | >= 0.1 | 2.783 | 2.782 | 2.782 | 2.782 |
| ls_vddc_loss, Y after VDDC loss (V) | <= 0.2 | 9.5e-8 | 5.0e-10 | 3.7e-12 | 7.1e-7 |
| ea_offset_load, 20 samples (mV) | <= 0.75 | 0.23 to 0.65 | 0.07 to 0.25 | 0.09 to 0.31 | 1.56 to 2.64 |

What we read from it:

- Every locked row holds at every crossing, with more margin in the output error and the
  phase margin than the three corners leave (54.4 deg at ff_hot).
- The supply rejection is least with fast MOS at 3.6 V, 125 C (44.1 dB here, 46.7 dB at
  ff_hot): the fixed gm1 gives a 5 mA loop gain of about 50 dB at 1 kHz there.
- The offset change with load stays within its 0.75 mV at three crossings but reaches 2.64 mV
  at ff_slowrc (the own row is taken at tt only). There, at 10 uA, GATE sits 0.46 V below VIN
  and the loads and the output PMOS cascode keep only 20 to 40 mV above their Vdsat, so the
  ea's gain falls at the lightest load. The trimmed output at ff_slowrc stays within 0.23 %
  (0.44 % worst over 20 samples in `signoff/crossings.toml`, CI). Not fixed (doc/failures.md 43).
- A negative pass_ceiling at ss_fastrc is a difference of about 10 pA between two currents,
  with the pass device off.
