# Attempt: M2 at L = 0.25

Rows: `trim_untrimmed_end_tc`.

Every M2 unit and dummy was set to 1/0.25 with the unit counts unchanged,
because the sizing tables give that bin about a third of the present pair's
process spread (ln(s0 max / s0 min) of 0.30 against 0.90). The probe ran on
a schematic copy of kr_core, not kept
(`signoff sim signoff/kitref2t.toml trim --corner tt,ss_cold,ff_hot --schematic --samples 0`).

| Figure | present core | M2 at L = 0.25 |
|---|---|---|
| code 5 end-to-end TC, tt / ss_cold / ff_hot (ppm/C) | +45.6 / +203.4 / -120.0 | +906 / +1014 / +814 |
| spread over the corners (ppm/C) | 323 | 200 |
| VREF at code 5, tt (V) | 0.230 | 0.190 |

The spread fell, but the zero-TC code left the trim's range (code 15 still
+537 ppm/C after trim). Bringing it back to code 5 takes about four times
M2's width, five times its gate area on vcore, which puts vcore's time
constant and the start-up past their rows. Not kept.
