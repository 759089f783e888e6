# Attempt: M2 fingers of 3/0.18

Rows: `trim_untrimmed_end_tc`.

M2's fingers were set to 3/0.18 (unit of 4 fingers, fixed part of 8 units)
under the same M1. The probe ran on a per-finger schematic copy of kr_core,
not kept (`signoff sim signoff/kitref2t.toml trim --corner tt,ss_cold,ff_hot
--schematic --samples 0`, `startup --corner ss_cold --at temp=0 --schematic`).

| Figure | present core | 3/0.18 |
|---|---|---|
| code 5 end-to-end TC, tt / ss_cold / ff_hot (ppm/C) | +45.5 / +203.3 / -120.0 | -47.9 / +139.0 / -217.0 |
| spread over the corners (ppm/C) | 323 | 356 |
| start-up, ss_cold 0 C (ms) | 1.50 | 2.34 |

The corners spread almost as wide as the present pair's and the start-up
missed 2 ms. Not kept.
