# Attempt: a fixed part of 5 units

Rows: `trim_untrimmed_end_tc_mismatch`.

M2's fixed part was raised from 4 to 5 units on the present pair, so that
code 5 sits where code 6 is now and the samples' shift is centred. The probe
ran on a per-finger schematic copy of kr_core, not kept (`signoff sim
signoff/kitref2t.toml trim --corner tt,ss_cold,ff_hot --schematic --samples
0`, `trim --corner tt --schematic --samples 10`).

| Figure | present core | fixed part of 5 |
|---|---|---|
| code 5 end-to-end TC, tt / ss_cold / ff_hot (ppm/C) | +45.5 / +203.3 / -120.0 | -1.8 / +157.9 / -169.3 |
| same, tt samples (ppm/C) | +89.2 to +123.9 | +39.8 to +73.5 |
| reach up / down (ppm/C) | 286 / 335 | 267 / 316 |

The samples came just inside +-75 ppm/C, but ff_hot moved 49 ppm/C further
out, and the reach down from code 5 no longer covered twice the largest
untrimmed TC. Not kept.
