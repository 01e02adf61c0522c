# Inverse pattern

This page is written by `make inverse` (benches/inverse_report.py); edit the script, not the page.
It was made on commit d81d6c7, with spice/, benches/, layout/ and signoff/ as committed.

The cells are preset to the checkerboard and written with its inverse, then read back, so every write flips a cell the other way from the pattern bench. The bench is benches/inverse.sp (benches/gen_decks.py) on the extracted array with the periphery as schematics, at each corner of the specification, without mismatch. It is not part of CI.

`signoff sim` exited with status 0. All 5 corners read back every bit.

| corner | bits correct | bits read | preset held (nodes) | RBL drop at WLEN (mV) | result |
|---|---|---|---|---|---|
| tt_1v20_27C | 256 | 256 | 512 | -15.194 | all correct |
| ss_1v08_m40C | 256 | 256 | 512 | -12.896 | all correct |
| ff_1v32_105C | 256 | 256 | 512 | -16.428 | all correct |
| sf_1v08_m40C | 256 | 256 | 512 | -13.798 | all correct |
| fs_1v08_105C | 256 | 256 | 512 | -12.805 | all correct |
