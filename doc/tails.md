# Margin tails

This page is written by `make tails` (model/tails.py); edit the script, not the page.
It was made on commit 0d7cca9.

The model fits the read SNM lobes and the two write directions of a cell as jointly Gaussian, from the 50 mismatch samples that CI draws at 1.08 V, and reads a bit's failure from the fit far below any sample. Here the same benches draw many more samples (seeds 1 on, so the first 50 are CI's own), and the share of samples below a threshold is counted. Each threshold is the one where the counted share is 10%, 1% or 0.1%; the table gives the counted share with its 95% interval, the share the fit to the first 50 predicts with its band (95% on the mean and on the sigma), and the fit to all samples. The last row of each margin is the specification's floor, where the model reads the failure.

## fs_1v08_105C, 1.08 V, 2000 samples

| margin | threshold (mV) | counted | fit to 50 (band) | fit to all | band holds the count |
|---|---|---|---|---|---|
| read SNM, smaller lobe | 141.1 | 200 of 2000 (0.087 to 0.11) | 0.092 (0.02 to 0.25) | 0.1 | yes |
| read SNM, smaller lobe | 130.0 | 20 of 2000 (0.0061 to 0.015) | 0.0098 (0.00066 to 0.063) | 0.012 | yes |
| read SNM, smaller lobe | 119.2 | 2 of 2000 (0.00012 to 0.0036) | 0.00056 (8.8e-06 to 0.01) | 0.00082 | yes |
| read SNM, smaller lobe | 40 (floor) | 0 of 2000 | 1e-22.5 (up to 1e-14.0) | 1e-20.7 | - |
| write margin, smaller direction | 424.9 | 200 of 2000 (0.087 to 0.11) | 0.099 (0.022 to 0.25) | 0.091 | yes |
| write margin, smaller direction | 409.2 | 20 of 2000 (0.0061 to 0.015) | 0.013 (0.00093 to 0.075) | 0.012 | yes |
| write margin, smaller direction | 388.2 | 2 of 2000 (0.00012 to 0.0036) | 0.0003 (3e-06 to 0.0074) | 0.00029 | yes |
| write margin, smaller direction | 150 (floor) | 0 of 2000 | 1e-59.9 (up to 1e-37.7) | 1e-59.6 | - |

## sf_1v08_m40C, 1.08 V, 2000 samples

| margin | threshold (mV) | counted | fit to 50 (band) | fit to all | band holds the count |
|---|---|---|---|---|---|
| read SNM, smaller lobe | 234.4 | 200 of 2000 (0.087 to 0.11) | 0.085 (0.017 to 0.24) | 0.095 | yes |
| read SNM, smaller lobe | 222.9 | 20 of 2000 (0.0061 to 0.015) | 0.0082 (0.00049 to 0.057) | 0.01 | yes |
| read SNM, smaller lobe | 216.1 | 2 of 2000 (0.00012 to 0.0036) | 0.0014 (3.5e-05 to 0.019) | 0.002 | yes |
| read SNM, smaller lobe | 40 (floor) | 0 of 2000 | 1e-66.3 (up to 1e-41.8) | 1e-60.4 | - |
| write margin, smaller direction | 269.8 | 200 of 2000 (0.087 to 0.11) | 0.1 (0.022 to 0.26) | 0.094 | yes |
| write margin, smaller direction | 252.6 | 20 of 2000 (0.0061 to 0.015) | 0.011 (0.00074 to 0.069) | 0.011 | yes |
| write margin, smaller direction | 232.2 | 2 of 2000 (0.00012 to 0.0036) | 0.0003 (3.1e-06 to 0.0075) | 0.00031 | yes |
| write margin, smaller direction | 150 (floor) | 0 of 2000 | 1e-14.8 (up to 1e-9.2) | 1e-14.7 | - |

## Misses

The band of the fit to 50 samples holds every counted share above.
