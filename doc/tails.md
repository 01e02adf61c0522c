# Margin tails

This page is written by `make tails` (model/tails.py); edit the script, not the page.
It was made on commit 312a226 with uncommitted changes.

The model fits the read SNM lobes and the two write directions of a cell as jointly Gaussian, from the 50 mismatch samples that CI draws at 1.08 V, and reads a bit's failure from the fit far below any sample. Here the same benches draw many more samples (seeds 1 on, so the first 50 are CI's own), and the share of samples below a threshold is counted. Each threshold is the one where the counted share is 10%, 1% or 0.1%; the table gives the counted share with its 95% interval, the share the fit to the first 50 predicts with its band (95% on the mean and on the sigma), and the fit to all samples. The last row of each margin is the specification's floor, where the model reads the failure.

## fs_1v08_105C, 1.08 V, 60 samples

| margin | threshold (mV) | counted | fit to 50 (band) | fit to all | band holds the count |
|---|---|---|---|---|---|
| read SNM, smaller lobe | 140.6 | 6 of 60 (0.038 to 0.21) | 0.084 (0.017 to 0.24) | 0.096 | yes |
| read SNM, smaller lobe | 40 (floor) | 0 of 60 | 1e-22.5 (up to 1e-14.0) | 1e-21.8 | - |
| write margin, smaller direction | 424.4 | 6 of 60 (0.038 to 0.21) | 0.094 (0.02 to 0.25) | 0.079 | yes |
| write margin, smaller direction | 150 (floor) | 0 of 60 | 1e-59.9 (up to 1e-37.7) | 1e-60.7 | - |

## sf_1v08_m40C, 1.08 V, 60 samples

| margin | threshold (mV) | counted | fit to 50 (band) | fit to all | band holds the count |
|---|---|---|---|---|---|
| read SNM, smaller lobe | 235.0 | 6 of 60 (0.038 to 0.21) | 0.095 (0.02 to 0.26) | 0.11 | yes |
| read SNM, smaller lobe | 40 (floor) | 0 of 60 | 1e-66.3 (up to 1e-41.8) | 1e-60.0 | - |
| write margin, smaller direction | 270.2 | 6 of 60 (0.038 to 0.21) | 0.1 (0.024 to 0.26) | 0.09 | yes |
| write margin, smaller direction | 150 (floor) | 0 of 60 | 1e-14.8 (up to 1e-9.2) | 1e-15.6 | - |

## Misses

The band of the fit to 50 samples holds every counted share above.
