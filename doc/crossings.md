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
The runs were `make crossings` (`signoff sim benches/crossings.toml ... -j 8`, 4 min 40 s)
and `signoff sim benches/crossings.toml trim --corner ss_hot,ff_cold,ss_fastrc,ff_slowrc
--samples 0`, on 2026-12-25 at commit 4138501 plus the crossing run's own Makefile line. View:
schematic leaves, `ea` extracted (fingers merged), as in CI. `ea_offset` ran its row's 20
mismatch samples; everything else is one run without mismatch.

| Row or figure | Limit | ss_hot | ff_cold | ss_fastrc | ff_slowrc |
|---|---|---|---|---|---|
| vout_trimmed, worst over -40/27/125 C and 2.7/3.3/3.6 V (%) | 1 | 0.378 | 0.495 | 0.331 | 0.549 |
| phase_margin (deg) | >= 45 | 62.8 | 61.2 | 62.0 | 60.4 |
| startup (us) | <= 10 | 5.08 | 4.29 | 4.45 | 4.99 |
| start-up overshoot (mV) | | 22.8 | 9.5 | 10.3 | 19.9 |
| undershoot (mV) | <= 200 | 67.6 | 47.2 | 49.4 | 64.0 |
| dip after the release (mV) | | 66.5 | 30.3 | 33.2 | 59.0 |
| psrr at 1 kHz, 5 mA (dB) | >= 40 | 49.9 | 81.0 | 76.6 | 55.4 |
| psrr at the corner's process and passives, 125 C (dB) | >= 40 | 49.9 | 62.3 | 41.8 | 55.4 |
| bias_startup (us) | <= 2 | 0.148 | 0.078 | 0.092 | 0.083 |
| supply lockout, vin_run_v (V) | | 1.98 | 1.61 | 1.74 | 1.86 |
| vin_ramp_vout (V) | <= 1.224 | 1.2007 to 1.2066 over the four | | | |
| ea_sign, GATE rise (V) | >= 0.1 | 1.69 | 2.06 | 2.04 | 2.37 |
| pass_ceiling | <= 0.333 | 0.0030 | 6e-7 | -7e-7 | 0.0263 |
| trim_monotonic, least step (mV) | >= 0.1 | 2.782 | 2.781 | 2.782 | 2.782 |
| ls_vddc_loss, Y after VDDC loss (V) | <= 0.2 | 9.5e-8 | 5.0e-10 | 3.7e-12 | 7.1e-7 |
| ea_offset_load, worst of 20 samples (mV) | <= 0.75 | 2.98 | 1.87 | 1.82 | 5.67 |

What we read from it:

- Every locked row holds at every crossing.
- The output cascode's headroom case of design review V1 (ss, 2.7 V, 125 C) now gives 49.9 dB;
  it is kept as the own row `psrr_ss_hot` on the ss_cold corner at 125 C. Slow MOS with fast
  passives at 125 C gives 41.8 dB, the least margin to 40 dB that we saw; it is not a row of
  its own yet, because no locked corner carries fast passives with slow MOS.
- The offset change with load is worst at ff_slowrc (up to 5.67 mV). Its systematic part at
  10 uA is largest there (3.1 mV in an earlier run without mismatch, before the last ls and
  layout changes); we have not traced its cause. It stays in `signoff/pending` with the own
  row `ea_offset_load`.
- A negative pass_ceiling at ss_fastrc is a difference of about 10 pA between two
  currents, with the pass device off.
- Before the fixes of doc/failures.md 23, the `loop` bench gave no figure at ss_hot: its first
  frequency was 10 Hz and one operating point failed; it now starts at 0.1 Hz.
