# Attempt: M2 fingers of 4/0.18

Rows: `trim_untrimmed_end_tc`, `trim_untrimmed_end_tc_mismatch`,
`vcore_time_constant`.

M2's fingers were set to 4/0.18 (unit of 4 fingers, fixed part of 9 units),
the bin with the narrowest spread in the sizing tables and a quarter of a
finger's mismatch variance. The probe ran on a per-finger schematic copy of
kr_core, not kept (`signoff sim signoff/kitref2t.toml trim --corner
tt,ss_cold,ff_hot --schematic --samples 0`, `trim --corner tt --schematic
--samples 10`, `func startup --corner ss_cold --at temp=0 --schematic`).

| Figure | present core | 4/0.18 |
|---|---|---|
| code 5 end-to-end TC, tt / ss_cold / ff_hot (ppm/C) | +45.5 / +203.3 / -120.0 | -33.8 / +29.2 / -48.0 |
| same, tt samples (ppm/C) | +89.2 to +123.9 | -33.9 to -15.7 |
| C_vcore, ss_cold 0 C (fF) | 124 | 391 |
| tau_vcore, ss_cold 0 C (ms) | 0.314 | 1.107 |
| start-up, ss_cold 0 C (ms) | 1.50 | 3.05 |
| Vds(MC2), ss_cold 0 C (Vt) | 6.28 | 1.70 |

Both TC rows were met on the schematic, but the gate area on vcore rose 3.2
times, vcore's time constant and the start-up missed their rows, and MC2
left saturation at VREF's 0.12 V. Not kept.
