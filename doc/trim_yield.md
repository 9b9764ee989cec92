# Trim yield through the model

We estimate the share of parts that the 5-bit trim cannot bring within 1% of 1.2 V. The parts
are drawn through the output model (`python/begin_rail/model.py`), with the spreads of the ea
offset and of the divider ratio taken from mismatch runs of the `model` bench. The figures
below come from the model, with parameters simulated on the schematic with `ea` extracted
from its layout.

## Method

`make trim-yield` runs two steps:

1. `signoff sim signoff/begin_rail.toml model --corner tt --samples 30 -j 2`, the nominal run
   and 30 mismatch samples with signoff's fixed seeds 1 to 30. Each sample prints the ea's
   input error at 10 uA, 1 mA and 5 mA (ea with its bias, pass, sense and soft-start) and the
   divider and tap mux ratio at codes 0, 16 and 31.
2. `python3 -m begin_rail.trim_yield RUNS 30 10000` draws 10,000 parts (seed 1). A part gets
   the three input errors and the ratio error at code 16, drawn together as a Gaussian with
   the samples' covariance about the nominal run's values. The production procedure
   (`python/begin_rail/trim.py`) trims it at 1 mA and 3.3 V on the model's outputs, and the held
   code is judged at the three loads and at 2.7, 3.3 and 3.6 V. The line term (-333 uV/V at the
   ea input) and the loop gain at 1 mA are those of the nominal run.

The ratio error is taken as common to every code. Across the samples, the ratio error at code
0 or 31 differed from that at code 16 by at most 0.071%.

## Parameters

| Figure | Value |
|---|---|
| Samples | 30 |
| Sigma of the ea input error, 10 uA | 3.79 mV |
| Sigma of the ea input error, 1 mA | 3.22 mV |
| Sigma of the ea input error, 5 mA | 2.95 mV |
| Sigma of the divider ratio at code 16 | 0.486% |
| Largest ratio difference, code 0 or 31 against code 16 | 0.071% |

As a check on the offset, the `ea_offset` bench (the ea inside the whole macro, 20 samples
at tt) gave sigmas of 3.64, 3.02 and 2.71 mV at the same loads. Together, the offset and the
ratio give an untrimmed output sigma of about 8.7 mV. The trim range is about +-46 mV.

## Result

| Figure | Value |
|---|---|
| Parts | 10,000 |
| Outside the trim range | 0 |
| Trimmed error above 1% | 0 |
| Median trimmed error | 0.186% |
| 99.9th percentile | 0.552% |
| Worst part | 0.634% |
| Codes held | 5 to 26 |

No part was lost. The worst part stays 0.37% short of the limit.

## What the estimate leaves out

- Temperature and process are not drawn. The parts are trimmed and judged at tt and 27 C. The
  `vout_trimmed_mismatch` row covers the temperature and supply extremes on transistors.
- With 30 samples, each sigma is uncertain by about 13%. The draws are Gaussian, so a tail
  heavier than the samples show is not covered.
- The tester's measurement error at trim is not modelled.

## Runs that failed

The first two runs of step 1 stopped in 10 and 11 of the 30 samples, in the loop-gain
measurement at 1 mA.

- A closed-loop `tf` gave the gain as -H / (1 + H beta). Above about 100 dB its result was off
  by 1.5e-5, more than 1 / (A beta). The bench now opens the loop for an ac run, first at 1 mHz
  and then at 0.1 mHz, because at 1 mHz one sample (2.8e7, 149 dB) showed a 3% quadrature part.
- With the loop opened, the open-loop DC gain at 1 mA came out negative in 10 of the 30
  samples (-5.5e6 to -5.8e4). The closed-loop `tf` gave the same sign in the one such sample
  we checked (sample 2, about -1.3e5 both ways). The nominal run at each corner gives a
  positive gain. A regenerative path inside ea and pass then holds the loop's point. We did
  not check which path it is, although the ISENSE share is the likely one. The model now
  accepts a negative gain wherever |A beta| is above 1. The gain term of the model is about
  1 uV at the ea input at 1 mA in these samples, and 24 uV at most in the corner runs
  (ff_hot, 10 uA, gain 1,950).

Note that `model_agreement` misses in mismatch samples (0.8 to 32 mV over the 30 samples of the
last run). The reason is that the bench's ea and divider are drawn apart from the macro's. The row has no samples, and the yield uses only the block figures.
