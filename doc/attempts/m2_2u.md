# Attempt: M2 fingers of 2/0.18

Rows: `trim_untrimmed_end_tc`, `trim_untrimmed_end_tc_mismatch`.

M2's fingers were set to 2/0.18 (unit of 5 fingers, fixed part of 8 units)
under the same M1, for half a finger's mismatch variance and a narrower
spread in the sizing tables. The probe ran on a per-finger schematic copy of
kr_core, not kept (`signoff sim signoff/kitref2t.toml trim --corner
tt,ss_cold,ff_hot --schematic --samples 0`, `trim --corner tt --schematic
--samples 10`, `startup --corner ss_cold --at temp=0 --schematic`).

| Figure | present core | 2/0.18 |
|---|---|---|
| code 5 end-to-end TC, tt / ss_cold / ff_hot (ppm/C) | +45.5 / +203.3 / -120.0 | -13.3 / +172.8 / -199.9 |
| spread over the corners (ppm/C) | 323 | 373 |
| same, tt samples (ppm/C) | +89.2 to +123.9 | -1.3 to +14.9 |
| start-up, ss_cold 0 C (ms) | 1.50 | 2.10 |

The samples' shift fell to a third and the mismatch row was met, but the
corners spread wider and the start-up missed 2 ms. Not kept.
