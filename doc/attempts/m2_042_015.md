# Attempt: M2 fingers of 0.42/0.15

Rows: `trim_untrimmed_end_tc`, `trim_untrimmed_end_tc_mismatch`.

M2's fingers were set to 0.42/0.15 (unit of 24 fingers, fixed part of 8
units), a narrow spread at little gate area but about three times a
finger's mismatch variance by area. The probe ran on a per-finger schematic
copy of kr_core, not kept (`signoff sim signoff/kitref2t.toml trim --corner
tt,ss_cold,ff_hot --schematic --samples 0`, `trim --corner tt --schematic
--samples 10`).

| Figure | present core | 0.42/0.15 |
|---|---|---|
| code 5 end-to-end TC, tt / ss_cold / ff_hot (ppm/C) | +45.5 / +203.3 / -120.0 | -27.8 / -45.0 / -16.9 |
| same, tt samples (ppm/C) | +89.2 to +123.9 | +518 to +1212 |
| TC after trim, tt samples (ppm/C) | 13.2 to 26.0 | 226 to 558 |

The corner row was met, but the samples moved by +810 ppm/C on average and
their trimmed TC missed the 150 ppm/C row of the specification. Not kept.
