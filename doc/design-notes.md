# kitref2t design notes

## 1. Figures and runs

Every figure here names the run that made it. "Extracted" means kr_core
simulated from its drawn layout (`make layout`, then Magic extraction by
signoff) with kr_ibias, kr_cbias, kr_buf and kr_bufadc as schematic
transistors, which
is how every run of `signoff/kitref2t.toml` simulates the IP. "Schematic"
means every block from `blocks/*.spice` (`signoff sim ... --schematic`).
"Model" means the compiled Verilog-A model of section 11.
The sign-off run is `signoff run signoff/kitref2t.toml`; a single bench is
`signoff sim signoff/kitref2t.toml BENCH --corner C --at temp=T`. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.5 V) and ff_hot (ff, 1.95 V), and rows
with two temperatures run at 0 and 70 C at each corner.

## 2. Core pair

The plan's pair (a short lvt M1 over a narrow, long nfet_01v8 M2) has no zero
TC above about 0.1 V in the sizing tables (`make tables`,
`doc/tables/zero_tc_pairs.csv`). The first circuit used the swapped pair, a
long lvt 5/1 M1 over a short, narrow nfet_01v8 0.42/0.18 M2, chosen for the
highest zero-TC VREF. Its zero-TC VREF moved from 0.137 V at ff to 0.322 V at
ss (M1 at Vds = 1 V), the widest spread in the table, and its M1 carried
0.13 pA a finger at ss, 0 C, which set vcore's time constant to 1.17 ms.

The pair was chosen again by process spread and by M1's current per farad
on vcore. The table below, from the same CSV, compares the candidates (M1
at its cascoded Vds of 0.3 V; s0 is M2's current per unit over M1's per
finger at the zero TC).

| M1 (lvt) | M2 (nfet_01v8) | zero-TC VREF tt / ss / ff (V) | ln(s0 max / s0 min) | M1 finger at tt, 27 C |
|---|---|---|---|---|
| 5/1 | 0.42/0.18 | 0.205 / 0.316 / 0.130 | 0.458 | 1.8 pA |
| 5/0.15 | 1/0.18 | 0.203 / 0.212 / 0.191 | 0.292 | 3.3 pA |
| 5/0.5 | 1/0.18 | 0.221 / 0.250 / 0.183 | 0.898 | 2.8 pA |

lvt 5/0.15 has the least spread and was tried first. It was dropped
because at L = 0.15 M1's current follows Vds(M1), which is PTAT through vch,
and carried that drift into vcore. lvt 5/0.5, 64 fingers, keeps Vds(M1)'s
effect small and is the pair of the drawn core. Its VREF spread over corners is about a
third of the first pair's (0.183 to 0.250 V in the table; 0.226 to 0.233 V
in the sign-off run, extracted), at the cost of a zero-TC ratio that moves
more with process, which shows in the untrimmed TC (section 3).

The tables also hold M2 at W = 3, 4 and 8 um. The next table gives the M2
bins under lvt 5/0.5 that were probed for the untrimmed TC (section 3),
from the same CSV. The last column is M2's gate area per unit of zero-TC
current, W2 L2 / s0, relative to the drawn pair.

| M2 (nfet_01v8) | zero-TC VREF tt / ss / ff (V) | ln(s0 max / s0 min) | gate area per current |
|---|---|---|---|
| 1/0.18 | 0.221 / 0.250 / 0.183 | 0.898 | 1 |
| 2/0.18 | 0.175 / 0.196 / 0.152 | 0.431 | 1.63 |
| 3/0.18 | 0.160 / 0.174 / 0.144 | 0.256 | 1.87 |
| 4/0.18 | 0.125 / 0.127 / 0.123 | 0.031 | 2.60 |
| 0.42/0.15 | 0.183 / 0.268 / 0.138 | 0.233 | 1.38 |

The table holds M2 as a diode and M1 at a fixed Vds, whereas the core holds
Vds(M2) near 3.5 Vt and runs each corner at its own supply. It ranks the
bins only loosely. In the trim bench 2/0.18 and 3/0.18 spread wider over the
corners than 1/0.18 (section 3).

## 3. Trim

M2 is a fixed part of 4 units and trim segments of 1, 2, 4 and 8 units, each
unit 8 fingers of 1/0.18 with its own instance, each segment switched in its
source. The trim acts through ln(W2), so its steps shrink as the code rises.
The typical zero-TC code sits at 5, and the project's rows hold the reach
from code 5 in each direction.

The following table gives the trim figures after the start-up work of
section 5 (`signoff sim signoff/kitref2t.toml trim`, extracted).

| Figure | tt | ss_cold | ff_hot | tt mismatch (10 samples) |
|---|---|---|---|---|
| chosen code | 5 | 9 | 3 | 7 |
| TC after trim (ppm/C) | 22.8 | 8.6 | 22.3 | 13.2 to 26.0 |
| code 5 end-to-end TC (ppm/C) | +21.1 | +156.8 | -133.0 | +72.0 to +98.4 |
| reach up from code 5 (ppm/C) | 324 | 307 | 340 | 295 to 338 |
| reach down from code 5 (ppm/C) | 360 | 341 | 376 | 348 to 373 |

The reach covers twice the largest untrimmed TC in each direction, but the
project's bound of +-75 ppm/C on code 5's end-to-end TC is missed at ss_cold
and ff_hot and on most samples (`signoff/pending`). The samples all lie on
one side of the nominal, and their VREF averages 3.5 mV under it (0.2268 V
against 0.2303 V at tt). The extracted netlist draws each of M2's 152
fingers separately, and the sum of subthreshold currents
exp(-dVth/(n*Vt)) with independent offsets averages above the nominal by
exp(sigma^2/(2*(n*Vt)^2)), a factor that grows as the temperature falls. M2
then pulls VREF down more at 0 C than at 70 C, which is a positive TC term
on every sample. The schematic core shows the difference, because its
instances carry `m=` and each shares one draw over its 8 fingers. The same
ten samples on the schematic core
(`signoff sim signoff/kitref2t.toml trim --corner tt --schematic --samples 10`)
give the figures below against the sign-off run's.

| Figure, tt | schematic core | extracted core |
|---|---|---|
| VREF at code 5, nominal (V) | 0.2304 | 0.2303 |
| VREF at code 5, mean of the samples (V) | 0.2306 | 0.2268 |
| code 5 end-to-end TC, nominal (ppm/C) | +45.6 | +21.1 |
| code 5 end-to-end TC, samples (ppm/C) | +45.5 to +60.8, mean +51.2 | +72.0 to +98.4, mean +83.2 |

With a draw per finger the samples' mean TC moves 62 ppm/C from the
nominal against 6 ppm/C on the schematic, and the extracted case is the
physical one. A default of code 6 would centre the samples (about
-47 ppm/C from code 5 at tt) but takes ff_hot from -133 to about
-180 ppm/C, which the reach from code 6 down (about 315 ppm/C) would no
longer cover twice, so code 5 stays the default.

**Attempt on the untrimmed TC: M2 at L = 0.25.** The sizing tables give
M2 = 1/0.25 under the same M1 about a third of the present pair's process
spread (ln(s0 max / s0 min) of 0.30 against 0.90). A probe with every M2
unit and dummy at L = 0.25 and the unit counts unchanged (schematic core,
`signoff sim signoff/kitref2t.toml trim --corner tt,ss_cold,ff_hot
--schematic --samples 0`, not kept) gave code 5's end-to-end TC as +906,
+1014 and +814 ppm/C at tt, ss_cold and ff_hot, against +45.6, +203.4 and
-120.0 ppm/C for the present core in the same run: the spread over the
corners fell from 323 to 200 ppm/C, but the zero-TC code left the trim's
range (VREF 0.190 V at code 5, and code 15 still +537 ppm/C after trim).
Bringing the zero TC back to code 5 would take about four times M2's width
at L = 0.25, about five times M2's gate area on vcore, which puts vcore's
time constant (0.475 ms) and the start-up well past their limits. So the
present pair stays.

**Per-finger probe core.** The probes below ran on a copy of
`blocks/kr_core.spice` in which every finger is its own instance, without
`m=`, so that each finger draws its own mismatch as in the extracted
netlist (`signoff sim ... --schematic` on the copy, not kept). With the
present sizes the ten tt samples gave code 5's end-to-end TC as +89.2 to
+123.9 ppm/C, mean +107.8, against +45.5 ppm/C nominal. The samples' mean
moves by +62.2 ppm/C, against +62.1 ppm/C in the sign-off run, and their
VREF averages 5.3 mV under the nominal (3.5 mV extracted). The copy
reproduces the mismatch term. Its nominal figures sit above the extracted
ones by 24 ppm/C at tt, 47 ppm/C at ss_cold and 13 ppm/C at ff_hot, a layout
term that no schematic carries.

**Attempts on M2's bin.** M2's fingers were resized under the same M1 (lvt
5/0.5, 64 fingers), with the fixed part and the unit set so that the zero-TC
code at tt sits at 4 or 5. The bins come from the sizing tables (section 2).
2/0.18 and 3/0.18 have a narrower spread in the tables and a half and a
third of a finger's mismatch variance, 4/0.18 has the narrowest spread and a
quarter of the variance, and 0.42/0.15 has a narrow spread at little gate
area but about three times the variance. A fixed part one unit larger on the
present pair (code 5 then sits where code 6 is now) was run as the cheap
option for the samples. The table gives every probe against the present core
in the same runs (per-finger schematic core, not kept, with `signoff sim
signoff/kitref2t.toml trim --corner tt,ss_cold,ff_hot --schematic --samples
0`, `trim --corner tt --schematic --samples 10` and `func startup --corner
ss_cold --at temp=0 --schematic`, each on the probe copy). The reach is the
least over the corners and samples.

| Figure | present | fixed part of 5 | 2/0.18 | 3/0.18 | 4/0.18 | 0.42/0.15 |
|---|---|---|---|---|---|---|
| unit (fingers), fixed part (units) | 8, 4 | 8, 5 | 5, 8 | 4, 8 | 4, 9 | 24, 8 |
| M2 gate area on vcore (um^2) | 27.4 | 28.8 | 41.4 | 49.7 | 69.1 | 34.8 |
| zero-TC code at tt | 6 | 5 | 5 | 4 | 4 | 4 |
| VREF at code 5, tt (V) | 0.230 | 0.227 | 0.181 | 0.165 | 0.127 | 0.192 |
| code 5 end-to-end TC, tt (ppm/C) | +45.5 | -1.8 | -13.3 | -47.9 | -33.8 | -27.8 |
| same, ss_cold (ppm/C) | +203.3 | +157.9 | +172.8 | +139.0 | +29.2 | -45.0 |
| same, ff_hot (ppm/C) | -120.0 | -169.3 | -199.9 | -217.0 | -48.0 | -16.9 |
| spread over the corners (ppm/C) | 323 | 327 | 373 | 356 | 77 | 28 |
| same, tt samples (ppm/C) | +89.2 to +123.9 | +39.8 to +73.5 | -1.3 to +14.9 | not run | -33.9 to -15.7 | +518 to +1212 |
| samples' mean less nominal (ppm/C) | +62.2 | +59.5 | +20.4 | | +9.5 | +810 |
| reach up / down (ppm/C) | 286 / 335 | 267 / 316 | 258 / 361 | 296 / 407 | 311 / 423 | -230 / 203 |
| worst off segment (%) | 0.261 | 0.274 | 0.322 | 0.345 | 0.421 | 0.467 |
| C_vcore, ss_cold 0 C (fF) | 124 | 131 | 210 | 268 | 391 | 180 |
| tau_vcore, ss_cold 0 C (ms) | 0.314 | 0.331 | 0.575 | 0.747 | 1.107 | 0.476 |
| start-up, ss_cold 0 C (ms) | 1.50 | 1.52 | 2.10 | 2.34 | 3.05 | 1.43 |
| start-up overshoot, ss_cold 0 C (%) | 27.5 | 28.1 | 49.7 | 60.1 | 87.0 | 18.8 |
| Vds(MC2), ss_cold 0 C (Vt) | 6.28 | 6.16 | 3.79 | 3.03 | 1.70 | 8.05 |

The fixed part of 5 units centres the samples (+39.8 to +73.5 ppm/C, just
inside the row) but takes ff_hot to -169.3 ppm/C, 49 ppm/C further out.
2/0.18 cuts the samples' shift to a third and meets the mismatch row, but
its corners spread wider than the present pair's and its start-up takes 2.10
ms. 3/0.18 spreads almost as wide. Of the probes only 4/0.18 meets both TC
rows on the schematic, and it would still if the present layout's nominal
offsets carried over (-58, -18 and -61 ppm/C). With 4/0.18 and a fixed part
of 8 units the zero-TC code at tt was 5, but ss_cold gave +90.4 ppm/C (tt
+25.3, ff_hot +8.5). A unit of 3 fingers and a fixed part of 14 units (87
fingers in place of 96) gave -43.2 / +24.8 / -59.0 ppm/C, 357 fF, 1.01 ms
and a start-up of 3.15 ms. 0.42/0.15 narrows the corners most and starts
fastest, but its samples move by +810 ppm/C on average (VREF 40 mV under the
nominal), and their trimmed TC of 226 to 558 ppm/C misses the 150 ppm/C row.

4/0.18 costs 3.2 times C_vcore, so tau_vcore rises to 1.11 ms and the
start-up to 3.05 ms against the locked 2 ms. VREF overshoots by 87% at 0.14
ms and is still 4.8% high at 2 ms. Its VREF of 0.12 V at ss_cold, 0 C also
leaves MC2 with a Vds of 1.70 Vt, because vcl stays at 0.30 V. PSRR at 100
Hz at ss_cold, 0 C was 63.9 dB against 62.3 dB for the present core
(`signoff sim signoff/kitref2t.toml psrr --corner ss_cold --at temp=0
--schematic` on the copies).

The two TC rows pull M2 two ways. The samples' shift follows a finger's
mismatch variance (+62, +20 and +9.5 ppm/C for 1, 2 and 4 um at L = 0.18),
so the mismatch row needs wide or long fingers. The corner row needs a bin
whose zero-TC ratio holds over process, and under lvt 5/0.5 the tables' bins
of that kind are either small (0.42/0.15, whose variance by area is about
three times the present one) or sit at a low zero-TC VREF (4/0.18 at 0.125
V, 2.6 times the gate area per current). C_vcore is mostly M2's gate area
and M1 sets the current, so tau_vcore follows M2's gate area per current.
Over the probes with 1 to 4 um fingers the start-up grew with tau_vcore.
None of the probed bins meets both TC rows within the 2 ms start-up row, and
the present pair stays.

**Curvature from Vds(M2).** With MB3 and MC2 at 64 times apart in current
density the trimmed TC at tt was 96 ppm/C: Vds(M2) is PTAT and M2 (L = 0.18)
has strong DIBL, so M2's current rose at the hot end. Ratios of 8, 16, 32
and 64 gave 30, 45, 62 and 96 ppm/C (trim bench, tt, first pair). The ratio
now follows the mirror (section 4).

**Trim switches.** An off segment leaked 0.53% of its on current at ff_hot
with one switch finger per segment unit. Sharing the M2 units' source and
drain diffusion in the layout, and counting it so in the schematic, took the
worst segment to 0.237% at ff_hot (trim bench, extracted). The sign-off run
gives 0.267% at ff_hot, under the 0.5% row.

**Off segments at ss, 70 C.** The row was met at the three corners but not
at the crossing ss, 1.95 V, 70 C, where the worst segment carried 0.84% of
its on current (`signoff sim signoff/kitref2t.toml trim --corner ss_cold
--at vdd=1.95 --at temp=70`, extracted). At ss a unit carries 56 pA at
70 C against 203 pA at ff, while the junction leakage is the same at every
corner. An off segment's bus floats up to within 2.5 mV of nd, and its
units then carry exactly what the bus loses to the substrate. At that
crossing this was 0.456 pA for segment 0: 0.32 pA through the units' own
source junctions, 0.12 pA through the switch's drain junction and only
0.023 pA through the switch's channel (device currents of the trim deck, a
probe, not kept). A switch sized for less channel leakage cannot meet the
row, because the units' junctions alone give 0.58%.

The attempts, each at the crossing, are given in the following table. The
first two are schematic probes of kr_core with the trim bench
(`--schematic`, the unchanged core gives 0.821% there), the third is the
first keepers and the fourth the kept circuit.

| Attempt | seg_off_pct_max | Run |
|---|---|---|
| switches at 1/0.5 in place of 1/0.18 | 1.785% | trim bench, schematic |
| a stack of two 1/0.18 switches a finger | 0.797% (0.798% unchanged) | op probe of the trim deck, schematic |
| single-finger junction keepers on the buses | 0.457% | trim bench, extracted |
| two-finger junction keepers, drains on the buses | 0.186% | trim bench, extracted |

At L = 0.5 the nfet_01v8's threshold is lower than at 0.18 (the kit's
halo), and an off switch leaked 0.58 pA against 0.023 pA. The stack leaves
the bus's junctions as they were. The kept mend feeds each bus from a
keeper, a pfet_01v8 of two fingers (L = 0.5) with its outer drains on the
bus and its shared source, gates and n-well on vtub, the deep n-well port
that the top level ties to VREF. The reverse leakage of the drains' p+
junction flows into the bus and carries most of what the bus's n+
junctions take, so the units carry only the rest. The leakage follows the
drains' perimeter away from the gate (63 fA per um at 70 C), so each keeper
is a tall island: 2.25, 4.1 and 8.8 um fingers for segments 0 to 2 and two
keepers of 8.8 um for segment 3. They sit in an n-well joined to M1's n-well
ring, between the tub and the array (`layout/kr_core.py`), which makes the
core 3099 um^2 against 2608 um^2 without keepers. With Vgs = 0 the channel
from vtub adds about 1% to a keeper's current at 70 C (ss and ff, op probe,
not kept) and nothing at 0 C.

The keepers feed 78% of the bus's leakage at ss, 1.95 V, 70 C. The p+
junction's leakage grows more steeply with temperature than the bus's n+
leakage, so the ratio is set at 70 C, where the leakage is largest, and the
keepers feed less at every lower temperature. At ss_cold (ss, 1.5 V, 0 C)
they feed 6 to 13% of what the bus loses (trim bench, extracted, against a
copy of its deck with the keepers' junctions scaled to nothing). vtub is
driven by the buffer and is as quiet as VREF, where a keeper's n-well on VDD
would couple the rail into the floating buses (section 6) and, at 0 C, leak
more than the bus loses.

**First keepers, extracted with twice their junction.** The first keepers
were single-finger islands with source and drain both on the bus. Magic
extracted each with the whole p+ area of its bus on the source and the
drain's own stripe again on the drain, as with the shorted dummies of
section 5, so the keepers leaked 1.5 to 1.9 times their drawn figure and the
crossing read 0.457% extracted against 0.309% on the schematic. With the
drains alone on the bus each drain stripe is extracted as drawn (the
extracted netlist of `signoff run signoff/kr_core.toml` carries each
keeper's area and perimeter exactly as `blocks/kr_core.spice`). The same
extraction showed that the schematic counted a whole drain stripe for every
switch finger where two fingers share one, so the schematic's buses of
segments 1 to 3 lost 16% more than the drawn ones. The switches now carry
half a stripe a finger and the keepers were sized again on the corrected
buses, so the schematic and the extracted core agree within 0.01% at the
crossing.

**Margin against the junction models.** The kit's junction models carry no
process or mismatch spread, so the keepers are sized for the widest range of
keeper leakage that holds the row, centred in ratio about the model. The
following table gives seg_off_pct_max at the crossing with the keepers'
junction area and their perimeter away from the gate scaled together (probe
copies of the trim deck of `signoff sim signoff/kitref2t.toml trim --corner
ss_cold --at vdd=1.95 --at temp=70 --samples 0`, not kept). Scaling ps and
pd by the factor as well would also scale the gate edge, which leaks next to
nothing, and at 0.4 times would leave no perimeter away from the gate.

| Keeper leakage | 0.4x | 0.5x | 1x | 2x | 2.5x | Row met for |
|---|---|---|---|---|---|---|
| single-finger keepers, schematic (%) | 0.616 | 0.565 | 0.309 | 0.340 | 0.630 | 0.63x to 2.28x |
| two-finger keepers, schematic (%) | 0.563 | 0.499 | 0.180 | 0.456 | 0.773 | 0.50x to 2.07x |
| two-finger keepers, extracted (%) | 0.575 | 0.510 | 0.186 | 0.463 | 0.787 | 0.52x to 2.06x |

An off bus without keepers loses 0.82% of segment 0's on current and 0.68%
of the others', so the row holds for keeper currents between about 0.39 and
1.61 times the loss, a range of 4.1 in ratio. No sizing covers 0.4x to 2.5x
(6.25), and 78% puts the model at the geometric centre of what is covered,
with a factor of 2 to each side. Segment 0 sets both ends, because its
switch's drain is a whole stripe.

The switches' drop and the trim figures are given in the following table
(`signoff sim signoff/kitref2t.toml trim --corner tt,ss_cold,ff_hot
--samples 0 -j 2` and `trim --corner ss_cold --at vdd=1.95 --at temp=70
--samples 0`, extracted), before and after the two-finger keepers.

| Figure | tt | ss_cold | ff_hot | ss, 1.95 V, 70 C |
|---|---|---|---|---|
| seg_off_pct_max, before / after (%) | 0.011 / 0.032 | 0.105 / 0.117 | 0.095 / 0.081 | 0.457 / 0.186 |
| on switch drop, worst segment, after (mV) | 7.7e-6 | 6.9e-7 | 1.6e-4 | 5.6e-5 |
| chosen code, before / after | 6 / 6 | 9 / 9 | 3 / 3 | 9 / 9 |
| TC after trim, before / after (ppm/C) | 20.6 / 23.2 | 7.3 / 6.3 | 18.6 / 20.5 | 7.3 / 6.3 |
| code 5 end-to-end TC, before / after (ppm/C) | +27.0 / +24.2 | +167.9 / +162.7 | -129.9 / -131.3 | +167.8 / +162.5 |
| reach up / down, after (ppm/C) | 325.3 / 362.9 | 309.7 / 346.9 | 341.0 / 378.1 | 310.2 / 346.2 |

The row now holds at the crossing with 0.31% to spare. The first keepers'
extracted junctions fed most of the bus's loss at 27 C, so tt's 0.011% was
a near cancellation. The keepers now feed about half of it at 27 C (probe
copies of the tt decks, as above). Code 5's untrimmed TC stays out of its row at ss_cold and ff_hot
(`signoff/pending`).

The keepers add junction capacitance to the buses and feed the off buses
from VREF during start-up. The following table gives the turn-on figures
at ss_cold, 0 C, where they are tightest (`signoff sim signoff/kitref2t.toml
startup func --corner ss_cold --at temp=0 --samples 0 -j 2`, extracted),
before and after the two-finger keepers, at each code the benches run.

| Figure | code 0 | code 5 | code 15 |
|---|---|---|---|
| start-up, before / after (ms) | 1.57 / 1.47 | 1.57 / 1.53 | 1.63 / 1.63 |
| start-up of VREF_ADC, before / after (ms) | 1.69 / 1.59 | 1.69 / 1.66 | 1.75 / 1.75 |
| restart by EN, before / after (ms) | 3.03 / 2.91 | 3.17 / 3.14 | 3.20 / 3.20 |
| start-up at 1.2 V (stretch), before / after (ms) | 1.60 / 1.50 | 1.60 / 1.57 | 1.66 / 1.66 |

At code 0 every bus floats. Without keepers the buses were charged from
vcore through the units alone, and start-up at code 0 took 2.64 ms
(section 5). The keepers charge them from VREF. The worst code of each
figure is code 15, unchanged, and tau_vcore is 0.477 ms (0.475 ms before).
The restart row was already missed at ss_cold, 0 C and stays in
`signoff/pending`. PSRR at 100 Hz at vcore is 74.7 / 89.9 dB at tt,
64.1 / 89.2 dB at ss_cold and 82.6 / 88.9 dB at ff_hot at 0 / 70 C
(`signoff run signoff/kr_core.toml`, which passes with the two-finger
keepers drawn).

## 4. Cascode bias (kr_cbias)

**Mismatch of the first stack.** A mismatch sample gave VREF = 0.465 V at
every code: vch 0.51 V, vcl 0.155 V, M2 in triode, because MB3 (one
0.42/0.18 finger) had drawn a threshold 170 mV low. A 20-seed run gave sigma
Vth = 58 mV for one 0.42/0.18 finger and 16 mV for one 1/1 finger. Fix: MB3
of MC2's 1/1 bin and MB2 of several fingers.

**The 2-T stack starved at ss_cold.** The first kr_cbias was a second 2-T
stack: MB1 (lvt 5/1, 96 fingers at zero Vgs, body at its source in a tub at
vch) under an outer cascode MBC, into the diodes MB2 and MB3. At ss_cold, 0 C
MB1 carried about 1 pA, and vch and vcl, loaded by MC1's and MC2's gates and
MB1's tub (about 1430 um^2 of deep n-well), charged so slowly that VREF had
not settled 20 ms after power-up: the func bench could not measure at
ss_cold, and the locked rows that read it failed. Its outer cascode MBC also
coupled the rail into vcas through its gate area.

Fix: the diodes are fed by one unit of kr_ibias's pfet mirror (MFB, 2/4 on
vbp), nanoamps where MB1 gave picoamps. MB2 is 32 fingers of M2's bin
(1/0.18) and MB3 16 fingers of MC2's bin (1/1). The header, MBC, MB1 and its
tub are gone, and with EN low kr_ibias holds vbp at VDD, so MFB stops. This
departs from the second 2-T stack that the specification describes, and it
stays listed in `signoff/pending` (cbias_2t_stack). The change was reviewed
before it landed (`doc/design_review.rst`, RV-1 to RV-8).

Vds(M2) = vcl - Vgs(MC2) follows the ratio of the mirror's current to the
core's. With MZ at lvt L = 0.5, M1's length (section 5), that ratio hardly
moves with process. The table gives the headroom of the func bench after
the start-up work (`signoff sim signoff/kitref2t.toml func`, extracted, in
units of Vt).

| Figure | ss_cold 0 C | tt 27 C | ff_hot 70 C |
|---|---|---|---|
| Vds(M2) | 3.57 | 3.52 | 3.39 |
| Vds(MC2) | 6.28 | 5.32 | 4.19 |
| Vds(M1) | 12.8 | 12.4 | 11.8 |
| Vds(MC1) | 9.8 | 11.6 | 14.4 |

MB3 at 32 fingers had given 2.18 Vt at ss_cold and 2.98 / 4.62 Vt for M2 /
MC2 at ff_hot, 70 C; 16 fingers balance the split at the hot end.

## 5. Start-up and vcore's time constant

vcore's time constant is C_vcore * n * Vt / I_M1. The func bench finds it
from an AC admittance run at vcore (a 1 A AC current source, zero at DC):
g is Re(Y) at 0.1 Hz, the pole is where Im(Y) reaches Re(Y), and
C_vcore = g * tau. The table gives the figures of the benches at 0 C, where
every start-up figure is worst, before and after the fourth attempt below
(`signoff sim signoff/kitref2t.toml func startup --corner ss_cold,tt,ff_hot
--at temp=0`, extracted).

| Figure | ss_cold 0 C | tt 0 C | ff_hot 0 C | 70 C, every corner |
|---|---|---|---|---|
| tau_vcore (ms), before / after | 0.70 / 0.475 | 0.27 / 0.213 | 0.11 / 0.097 | under 0.008 |
| start-up from the supply (ms), before / after | 3.90 / 1.09 | 1.25 / 0.47 | 0.26 / 0.20 | under 0.06 |
| restart by EN (ms), before / after | 3.06 / 2.76 | 1.01 / 1.14 | 0.35 / 0.49 | under 0.09 |

The start-up row is now met at every corner and both temperatures. Of the
three corners, the restart and time-constant rows still miss at ss_cold,
0 C only. The attempts, each at ss_cold, 0 C:

1. Node loads cut (MB1 48 to 96 fingers, MC2 64 to 16, MC1 48 to 8): tt,
   0 C went from over 4 ms to 1.59 ms; ss_cold stayed at 4.63 ms
   (schematic, first pair).
2. Core pair chosen again for current per farad (section 2): vcore's time
   constant from 1.17 ms (VREF's last decay, first circuit) to 0.74 ms
   (admittance), but the old kr_cbias then left VREF unsettled (section 4).
3. kr_cbias fed from the mirror: 4.27 ms; 4.20 ms after kr_ibias's cascode
   went to L = 2 (section 6), and 3.90 ms in the sign-off run with MZ's
   diffusion counted shared between fingers, as M2's is.
4. The causes below, one step at a time. The table gives start-up,
   restart and tau_vcore after each step (`signoff sim
   signoff/kitref2t.toml startup func --corner ss_cold --at temp=0`,
   extracted).

| Step | Start-up (ms) | Restart (ms) | tau_vcore (ms) |
|---|---|---|---|
| before | 3.90 | 3.06 | 0.70 |
| MZ at lvt L = 0.5, 24000 um (kr_ibias) | 3.35 | 2.05 | 0.63 |
| M2 array as 3 x 7 units, two dummy units in place of six | 2.98 | 2.43 | 0.55 |
| stripes contacted at their wired end only | 3.05 | 2.29 | 0.55 |
| wider gaps between the trim buses, nd and the next row | 3.04 | 2.30 | 0.55 |
| array dummies on vss | 2.55 | 2.75 | 0.49 |
| buffer input pair 5/1 in place of 10/2 (kr_buf) | 1.08 | 2.77 | 0.48 |
| largest segments' buses nearest the row | 1.09 | 2.76 | 0.475 |

5. nx lowered through MB2's or MC1's flavour and MC1's finger count
   (below, under Lower nx). No sizing was kept, and the restart rose to
   2.91 to 3.00 ms in every one.

**The bias at ss_cold.** kr_ibias's MZ at L = 0.15 carried 0.024 pA/um at
ss, 0 C and 33 pA/um at ff, 70 C (Vds = 0.08 V); at L = 0.5, M1's length, it
carries 0.034 and 10 pA/um. MZ at L = 0.5 and 24000 um keeps the supply
current at tt, 27 C (60.2 nA against 58.0 nA) and doubles it at ss_cold, 0 C
(4.39 nA against 2.17 nA), so vbp, vch, vcl and the buffer settle twice as
fast there. The mirror now follows M1 over process: Vds(M2) is 3.54 to 3.57
Vt at 0 C at every corner, where it was 2.87 to 4.16 Vt. PSRR at 100 Hz at
ss_cold, 0 C rose from 58.8 to 63.9 dB with it. A probe with twice that
width (not kept) gave 2.47 ms for the restart.

**nd counted twice.** The extracted netlist gave one of the shorted dummies
on nd (gate, drain and source on nd) the whole drawn area of the node, 31.9
um^2 in the 3 x 7 array, while every unit's finger kept its own half stripe
as well: 60.2 um^2 on nd in all. The dummies' zero-area terminals also leak
about 9 fA each in the model, 0.2 pA on nd against 12 pA through the core at
ss_cold, 0 C. The array's dummies now have their gates and their own stripes
on vss, with a vss track to the tap ring. A dummy beside a unit shares the
unit's drain and is an off device, ten of them, which kr_core's schematic
lists as XMD. nd then carries 26.1 um^2, its drawn drains.

**The off segments' buses.** An off segment's source bus (ns1 and ns3 at
code 5) is charged only through its own units, whose conductance there is
the on current times exp(-Vds(M2)/Vt) over Vt. These buses crept for 10 ms,
and at 2 ms the off units still drew 0.6 pA, 5% of the core's current, which
alone holds vcore about 1.4 mV low (probe of the startup deck, device
currents, not kept). Their wiring was cut from 36 to 21 fF for ns3 by wider
gaps (0.8 um pitch, 1 um to the next row) and by placing the largest
segments' tracks nearest the row, so their li stripes are the shortest.

**Overshoot.** VREF still overshoots at power-up, by 18.6 to 27.2% (27.2% at
ss_cold, 0 C, staying over 1% high for 1.09 ms), and a restart by EN
overshoots by 12.9 to 21.3% (benches above). The bias lines do not set
the peak: vcl is within 5% of its final value at 50 us, before vcore peaks
at about 100 us. They do shape the decay after it (Lower nx, below). vcore is carried up by capacitive coupling, from nx through
M1's drain (about 190 fF, of which 78 fF is overlap, 52 fF gate-edge
junction and 56 fF drain area) and from the buffer's common source s, which
steps by about 1 V when the tail turns on, through MP1's gate. These
couplings are the start-up itself. A probe with both removed and the deep
n-well held at vcore (not kept) left vcore at 0.045 V after 0.2 ms, rising
on M1's 12 pA alone. With 180 fF of the nx coupling cancelled the peak fell
from 33 to 2.5%, but start-up took 2.52 ms, slowly from below. The input
pair at 5/1 has a quarter of the gate area, and the peak at ss_cold, 0 C
fell from 33.4 to 27.2%. The overshoot then draws M2's branch far above its
current, nd falls by 33 mV, and refilling nd and the off buses takes charge
from vcore. The start-up's slowest part is a dip under the final value
near 2 ms, 0.78% at ss_cold, 0.90% at tt and 0.94% at ff_hot, 0 C, in the
sign-off run's startup bench (against the run's last point), inside the 1%
band with little margin.

**Lower nx.** Vds(M1) is 12.8 Vt at ss_cold, 0 C, where M1 needs about 4 Vt.
If the charge coupled from nx scaled with nx's final level, a Vds(M1) of
about 7 Vt would land vcore near its final value. Two knobs lower nx without
a new block: MB2 as lvt, which lowers vch, and MC1 as nfet_01v8, whose
higher Vgs lowers nx with vch unchanged. Each sizing was run in a patched
copy of the tree, and none was kept. The table gives the figures at
ss_cold, 0 C (`signoff sim signoff/kitref2t.toml startup func --corner
ss_cold --at temp=0`, extracted). Overshoot and late dip are read from the
startup bench's VREF against its operating point, and the restart
overshoot from the func bench against its settled VREF.

| Sizing | Vds(M1) (Vt) | nx (V) | Overshoot | Late dip | Start-up (ms) | Restart (ms) | Restart overshoot | tau_vcore (ms) |
|---|---|---|---|---|---|---|---|---|
| present (MB2 nfet_01v8 1/0.18, MC1 lvt 5/1, 8 fingers) | 12.8 | 0.534 | 27.2% | 0.85% | 1.09 | 2.76 | 12.9% | 0.475 |
| MB2 lvt 1/0.18 | 9.2 | 0.447 | 24.2% | 1.81% | 2.80 | 2.91 | 13.2% | 0.488 |
| MB2 lvt 1/0.5 | 7.6 | 0.409 | 20.1% | 2.44% | 3.02 | 3.00 | 13.3% | 0.494 |
| MC1 nfet_01v8 5/1, 8 fingers | 9.5 | 0.455 | 23.2% | 0.87% | 1.01 | 2.93 | 13.1% | 0.478 |
| MC1 nfet_01v8 5/1, 4 fingers | 8.8 | 0.437 | 23.1% | 1.52% | 2.60 | 2.91 | 12.8% | 0.464 |
| MC1 nfet_01v8 5/1, 2 fingers | 8.1 | 0.420 | 22.6% | 2.42% | 2.97 | 2.92 | 12.7% | 0.456 |

The peak falls by only 1 to 1.4 points for each Vt taken from Vds(M1), and
the late dip deepens until it leaves the 1% band. The bias lines shape the
decay, though not the peak. kr_ibias's vbp starts near 0.59 V and settles to
0.707 V over about 2 ms at ss_cold, 0 C, so MFB first carries several times
its final current, and vch peaks at 0.81 V against 0.714 V near 0.1 ms. nx
follows vch up and back down, and its fall pulls vcore down faster than
vcore's own time constant would. With the present nx that pull-down ends in
the 0.85% dip. A lower nx removes part of the overshoot but none of the
pull-down, so vcore undershoots further. A probe of the startup deck with
vch and vcl replaced by ideal 20 us ramps (not kept) separates the two. With
vch held at 0.714, 0.62 and 0.56 V (nx 0.534, 0.455 and 0.406 V) the peak is
28.2, 18.2 and 9.7%, the dip is at most 0.2%, and start-up takes 2.18, 2.30
and 2.08 ms, because vcore then comes down from above with its large-signal
time constant of about 0.76 ms. A lower nx meets the start-up row only
together with a faster decay or a matched fall of vch, which neither MC1 nor
MB2 provides.

MC1 as nfet_01v8 at 8 fingers is the only sizing that kept start-up at
ss_cold. At tt and ff_hot, 0 C it took the overshoot from 25.8 to 21.5% and
from 23.6 to 19.4%, but start-up from 0.47 to 0.98 ms and from 0.20 to 0.45
ms (the dip at tt reached 1.18%) and the restart from 1.14 to 1.24 ms and
from 0.49 to 0.52 ms (`--corner tt,ff_hot --at temp=0`). PSRR at 100 Hz at
ss_cold, 0 C moved from 63.9 to 64.2 dB. At 70 C the overshoot fell by 1.3
to 2.3 points (`--at temp=70`). The trimmed TC moved from 8.6, 22.8 and
22.3 ppm/C to 11.5, 19.4 and 27.3 ppm/C at ss_cold, tt and ff_hot with the
same codes (`signoff sim signoff/kitref2t.toml trim --corner
ss_cold,tt,ff_hot --samples 0`). Because the restart row got worse
at every corner and start-up at tt lost half its margin for four points of
overshoot, the present sizes are kept.

**Restart.** During the 2 ms with EN low, vch falls to 0.42 V and nx to 0.35
V. When EN rises, vbp needs about 0.2 ms to come down from VDD, then nx
rises by about 0.18 V and carries vcore 12% high. Unlike at power-up the
bias lines are already settled, and vcore falls back with nx and vcore's
common time constant of about 0.7 ms. Probes on the startup deck with an EN
pulse (not kept) gave 1.67 ms with 120 fF of the nx coupling cancelled, 2.87
ms with pull-downs on vch, vcl, vcore, nx, nd and s while EN is low, and
5.19 ms with a pull-down on vcore alone.

A lower nx does not shrink nx's step, because nx's level with EN low moves
down with its final level. For final levels of 0.534, 0.455 and
0.447 V (present, MC1 as nfet_01v8, MB2 as lvt) nx sat at 0.355, 0.293 and
0.271 V before EN rose, so it still rose by 0.16 to 0.18 V (func deck with
the inner nodes written out, a probe, not kept). The restart overshoot
stayed at 12.7 to 13.3% in every sizing of the table above.

**Mismatch at ss_cold, 0 C.** The start-up rows are judged at the corners
without mismatch. Ten fixed-seed samples at ss_cold, 0 C (`signoff sim
signoff/kitref2t.toml startup func --corner ss_cold --at temp=0 --samples
10`, extracted, outside CI) gave a start-up of 1.06 to 1.16 ms, a restart of
2.72 to 2.82 ms and tau_vcore of 0.468 to 0.484 ms, so the late dip stays
inside the 1% band on every sample.

**Trim codes.** The startup and func benches ran code 5 alone, and the
start-up row was missed at codes 0 to 2, unseen. Both decks now hold three
copies of the IP at codes 0, 5 and 15, each with its own trim pins driven
through 1 kOhm (func: each on its own supply, so each copy's current reads
alone), and print each code's figure and the worst under the row's name.
The table gives the figures at 0 C, where they are worst, before the trim
keepers of section 3 (`signoff sim signoff/kitref2t.toml startup func
--corner tt,ss_cold,ff_hot`, extracted; every figure at 70 C is under 0.08
ms).

| Figure at 0 C, code 0 / 5 / 15 | ss_cold | tt | ff_hot |
|---|---|---|---|
| start-up from the supply (ms) | 2.64 / 1.09 / 1.27 | 1.14 / 0.47 / 0.54 | 0.48 / 0.20 / 0.23 |
| restart by EN (ms) | 2.47 / 2.76 / 2.86 | 1.03 / 1.14 / 1.31 | 0.46 / 0.49 / 0.58 |

The start-up row is missed at code 0 at ss_cold, 0 C (2.64 ms): VREF
comes back from its overshoot and dips more than 1% under the final value
before it lands. In the same run the peak is 23.8, 27.2 and 31.2% above the
final value at codes 0, 5 and 15, and the late dip -1.31% (at 1.86 ms),
-0.86% and -0.30%. Code 5 passes because vch's own overshoot and fall pull
vcore down in time (Overshoot, above). At code 0 every trim bus floats and
was charged from vcore through the units alone. The trim keepers charge the
buses from VREF, and code 0 then starts in 1.47 ms (section 3).

**With both outputs.** The table gives the same figures with the trim
keepers and the ADC buffer on (EN_ADC high), at 0 C, where they are worst
(`signoff sim signoff/kitref2t.toml startup func --corner
tt,ss_cold,ff_hot`, extracted; every figure at 70 C is under 0.08 ms).

| Figure at 0 C, code 0 / 5 / 15 | ss_cold | tt | ff_hot |
|---|---|---|---|
| start-up of VREF (ms) | 1.49 / 1.56 / 1.65 | 0.63 / 0.66 / 0.70 | 0.29 / 0.29 / 0.31 |
| start-up of VREF_ADC (ms) | 1.61 / 1.68 / 1.77 | 0.69 / 0.72 / 0.77 | 0.32 / 0.33 / 0.34 |
| restart by EN (ms) | 2.94 / 3.17 / 3.23 | 1.12 / 1.28 / 1.47 | 0.51 / 0.55 / 0.66 |

The start-up row now holds at every code, with code 15 the slowest at 0 C.
The late dip is gone (at most -0.37% at ss_cold, 0 C), and what sets the
time is the fall from the power-up peak, 21.9 to 27.3% above the final
value at ss_cold, 0 C. The ADC tail's gate load on vbp slows vbp's settling
after EN rises (0.52 ms against 0.22 ms), which took the restart from 2.87
to 3.23 ms (section 12).

**C_vcore** is 187 fF extracted against 124 fF for the schematic core (func
bench at ss_cold, 0 C, `--schematic` for the second figure), whose 0.31 ms
would meet the 0.4 ms row. A breakdown of Im(Y) at the pole (probe, not
kept) puts about 148 fF on M2's 152 fingers, on or off, in gate-to-body and
overlap capacitance, with nd's swing adding to the overlap, and the nd phase
lag takes some of it back. M2's part alone is about 0.37 ms at 0.394 nS, so
the row cannot be met by the layout: the trim's reach needs every unit on
vcore. The layout adds 60 fF from M1's p-well to its deep n-well (VREF,
which follows vcore only below the buffer's crossing, 825 Hz at ss_cold, 0 C
with 5 pF), 15 fF of wiring to vss and 6 fF to nx.

No other M1 length raises the current per farad at the corner that binds.
At ss, 0 C and Vds = 0.3 V an lvt 5/0.5 finger carries 0.038 pA/um against
0.025 pA/um at L = 0.15 and 1 um (`doc/tables/zero_vgs_current.csv`), because
the short device's threshold rises at ss. An ideal source that held MC1's gate
at a fixed step above vcore (a probe run, not kept) moved C_vcore only from
254 to 229 fF extracted, so M1's overlap is not the lever it seems from the
operating point. A start-up aid cannot move the time-constant row, which is
an AC figure at the operating point. M1's body on VREF (a probe, not kept)
took tau_vcore to 0.75 ms: the buffer then feeds vcore back positively
through M1's body effect.

**The pair sets the time constant.** vcore's time constant does not depend
on the core's scale, because M2's width follows M1's through the zero-TC
ratio. It is set by M2's gate area per unit of M1's current,
(W2 * L2 / s0) / I1, where s0 is M2's current per unit over M1's per finger
at the zero TC (`doc/tables/zero_tc_pairs.csv`) and I1 is M1's finger current
at ss, 0 C and Vds = 0.3 V (`doc/tables/zero_vgs_current.csv`). Of the 165
pairs in the tables that have a zero TC with M1 at Vds = 0.3 V, the chosen
pair (lvt 5/0.5 over 1/0.18) has the least. The next are lvt 5/1 over
1/0.18 at 1.18 times, lvt 5/0.5 over 0.42/0.15 at 1.38 times and lvt 5/0.5
over 8/0.15 at 1.40 times. With M2's part alone near 0.37 ms at ss_cold,
0 C, no pair in the tables meets the 0.4 ms row once M1's tub and the
wiring are added.

## 6. Supply rejection

**Cascodes.** With a single cascode MC1 PSRR at 100 Hz was 30 dB at tt,
0 C: MC1's drain followed the rail and its Cgd coupled the rail into vch. The
outer cascode MC1B (gate vcas, a node of kr_ibias referred to VSS) holds
MC1's drain. The PSRR deck with kr_core's vcas and vch ports on VDD
(`make psrr-plain`, schematic, tt) gave 17.7 dB at 0 C and 40.3 dB at 70 C
against 58.4 and 100.7 dB cascoded with the first circuit.

**The split deck.** `benches/psrr_split.sp` (`make psrr-split`) runs several
copies of the IP in one AC run, each with some blocks on a quiet rail. It
showed the first circuit's two paths at ss_cold, 0 C, 100 Hz: all blocks
rippled 43.6 dB, only kr_ibias and kr_buf rippled 49.7 dB, only kr_cbias
50.4 dB (its outer cascode MBC coupling the rail into vcas), only kr_core
68.6 dB. Three recorded attempts on kr_ibias gave 47.0, 46.8 and 46.5 dB,
and probe runs on the outer cascodes gave 48.7 to 50.8 dB (58.2 dB with vcas
held quiet).

With kr_cbias fed from the mirror, vch's ripple became the path. vbp cannot
follow the rail at these currents, so MFB's current carries the lag
(Vsg(MPB) at -39.9 dB), and the two diodes put it on vch at -36 dB. A sweep
showed Vsg(MPB) flat at -63 dB up to about 5 Hz and rising 20 dB a decade
above. Twice or four times MPB's current gained only 1.7 and 2.6 dB, so the
lag was not vbp's own capacitance alone. Above 5 Hz, MZ's drain capacitance
shunts MZ, and the current that vbp's ripple draws is set by the native
cascode MC's output resistance. Fix: MC at L = 2 (4.8 dB) and a mirror
diode of two units (4.1 dB more), with the mirror's other units unchanged.

The table gives the split deck at ss_cold, 0 C, 100 Hz (extracted core),
before and after that fix and after the fourth start-up attempt (section 5,
`make psrr-split`), in dB of rejection at each node.

| Copy | kr_cbias from the mirror, MC at L = 1 | after the fix | MZ at L = 0.5, pair 5/1 |
|---|---|---|---|
| all blocks rippled: VREF | 48.6 | 58.8 | 63.9 |
| all blocks rippled: vch / vcl / vcas | 36.2 / 42.6 / 32.9 | 45.8 / 52.2 / 39.7 | 50.4 / 56.7 / 45.1 |
| bias blocks rippled, core quiet: VREF | 48.7 | 59.1 | 64.6 |
| core rippled, bias quiet: VREF | 77.9 | 78.5 | 80.0 |

The sign-off run gave PSRR at 100 Hz of 58.8 dB at ss_cold, 73.7 dB at tt
and 81.6 dB at ff_hot at 0 C, and 88.5 to 89.9 dB at 70 C (extracted); the
tt mismatch samples gave 88.4 to 88.7 dB. MZ at L = 0.5 (section 5) doubles
the mirror's current at ss_cold, 0 C, and `signoff sim signoff/kitref2t.toml
psrr` then gives 63.9 dB at ss_cold, 74.2 dB at tt and 81.9 dB at ff_hot at
0 C, 89.7 to 91.3 dB at 70 C and 88.0 to 88.5 dB on the tt samples. The
core bench (`signoff run signoff/kr_core.toml`, extracted core at vcore)
gives 64.1 dB at ss_cold, 0 C.

**The stretch row at ss_cold, 0 C.** The locked stretch row asks 75 dB at
100 Hz, and ss_cold, 0 C gives 63.9 dB. Probe decks built from the psrr
bench's own netlist (extracted core, signoff's compatibility mode, so the
unchanged copy gives the sign-off run's 63.9 dB) ran several copies of the
IP in one AC run, each with one node held quiet by 1 F to vss, or vbp held
to VDD by 1 F. They were not kept. The table gives VREF's rejection at
100 Hz.

| Copy | VREF (dB) |
|---|---|
| as built | 63.9 |
| vch quiet | 76.9 |
| vcl quiet | 67.7 |
| vcas quiet | 64.1 |
| vbp held to VDD | 68.3 |
| vch, vcl and vcas quiet | 77.7 |
| MFB under an ideal cascode (gate at VDD - 0.9 V) | 66.0 |
| ideal cascode on MFB and vbp held to VDD | 77.4 |

vch is the path, and its ripple comes from MFB in two parts of similar size,
MFB's Vsg where vbp lags the rail behind its capacitance to vss, and MFB's
output conductance. Removing one gains 2.1 or 4.4 dB, and both together 13.5 dB.
vbp's conductance is set by MZ's current, which is fixed by MZ's area, so
only vbp's capacitance to vss can move. Without the 20 fF wire estimate on
vbp the figure is 65.9 dB, and with MC at 10 um as well 66.2 dB. MFB at
L = 8 gave 64.1 dB, a second native cascode over MC with its gate held at
0.3 V gave 65.1 dB, and MC at L = 4 or 8 lost 1.3 to 4.8 dB. A native
nfet_05v0_nvt at zero Vgs in place of MFB, fed from VDD as a 2-T stack's
source would be (100 to 400 um at L = 2 and 4), lost 0.9 to 8.4 dB, because
its drain on VDD lets through more than MFB does. Meeting the
stretch row would take a VDD-referred cascode bias for MFB, a new bias path,
together with a way to hold vbp to the rail that the tables do not offer at
these currents, so no change was made.

**vdd beside the trim buses.** An off trim segment leaves its source bus
floating, and 1.2 fF from vdd to ns3 cost 4.8 dB of PSRR at tt, 0 C (core
bench, extracted, with and without that capacitor). The layout places nsf,
held low by its always-on switch, beside vdd, with a VSS shield under the
vdd rail: tt, 0 C went from 60.6 to 67 dB on the core bench at the time.

**Planted fault.** The planted PSRR fault was MC1's gate on VDD. kr_core is
simulated extracted from its layout, so a fault in its schematic no longer
reaches the benches. It moved to the buffer's input-pair n-well on VDD
(`tests/faults/buf_nwell_on_vdd.patch`), which took PSRR at 100 Hz to
27.5 dB at ss_cold, 35.9 dB at tt and 43.8 dB at ff_hot, 0 C, and the tt
samples to 51.8 to 52.1 dB (sign-off run, faults check). With the pair at
5/1 (section 5) it takes ss_cold, 0 C to 39.5 dB but leaves the tt samples
at 62.4 to 62.6 dB. That case stays in as a listed miss
(`signoff/pending`), and the mismatch row gets a second fault: kr_core's
deep n-well on VDD in place of VREF at the top level
(`tests/faults/tub_on_vdd.patch`), 43.1 to 43.3 dB on the samples and
21.4 dB at ss_cold, 0 C (`signoff sim signoff/kitref2t.toml psrr` on
patched copies).

## 7. Supply current over temperature

Every branch is fed by a zero-Vgs device, so the supply current follows the
zero-Vgs current over temperature. The table gives the func bench's current
with MZ at L = 0.5 (`signoff sim signoff/kitref2t.toml func`, extracted);
the sign-off run with MZ at L = 0.15 gave 8.7, 58.0 and 563 nA at tt,
2.2 and 216 nA at ss_cold and 37.7 nA and 1.40 uA at ff_hot.

| Corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | 9.5 nA | 60.2 nA | 567 nA |
| ss_cold | 4.4 nA | | 313 nA |
| ff_hot | 20.5 nA | | 1.02 uA |

With the ADC buffer on the same run gives the figures below (`signoff sim
signoff/kitref2t.toml func --corner tt,ss_cold,ff_hot`, extracted); with
EN_ADC low the IP draws 11.2, 71.0 and 668 nA at tt.

| Corner, both outputs on | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | 19.1 nA | 118.7 nA | 1020 nA |
| ss_cold | 8.8 nA | 58.9 nA | 568 nA |
| ff_hot | 40.9 nA | 235 nA | 1.77 uA |

The specification binds 220 nA at tt, 27 C only. The project's stretch row
(typical, 0 and 70 C, at most 220 nA) misses at 70 C. Meeting it with the
reference alone would take 2.6 times less current at every temperature,
1.7 nA at ss_cold, 0 C, where the restart already misses and start-up has
little margin, so the current is set for the cold end; the ADC buffer's ten
tail units are set by its sampling error at ss_cold, 0 C (section 12). kr_ibias's cascode at L = 2 holds MZ's drain at 24 mV at
ff_hot, 70 C (against 78 mV at L = 1), which cut the current there from
2.43 uA to 1.40 uA (func bench).

## 8. Drawn core and tubs

`layout/kr_core.py` draws kr_core: M1 in two rows of 32 fingers in its own
isolated p-well (deep n-well on port vtub, wired to VREF at the top level),
M2's units and trim segments in a 3 x 7 common-centroid grid with a dummy at
each end of every row, the cascodes beside them, the switches outside, and a
tap ring. The array's dummies, two units of the grid and the row ends, have
their gates and their own stripes on vss (section 5). The sign-off of kr_core (`signoff run signoff/kr_core.toml`)
passes DRC (Magic and KLayout), LVS and its PSRR row; its planted fault
(`tests/faults/seg1_on_seg2_switch.patch`) is refused by LVS.

**M1's tub.** Each isolated well carried its estimated junction capacitance
in the schematic before the layout existed. Magic extracts the deep n-well
of the drawn tub as area capacitance only, so the top level keeps the
kit's junction for its perimeter (`XDT1S`, 97.4 um, the layout script's
figure) and the extraction carries the area. The tub sits on VREF, where
the buffer drives it, and not on vcore, whose picoamps it would slow.

**The stab bench.** The loop-gain probe first sat at the buffer's input,
which left the path from VREF through the tub into vcore outside the loop,
and the phase read 432 degrees. The probe now breaks the loop at the
buffer's output; the phase margin is 79.8 to 84.5 degrees over 2 to 10 pF
(sign-off run, extracted).

## 9. Crossings

`make crossings` runs the func, startup, psrr, stab, stab_adc and trim
benches once at the corners the ranges allow (ff at 1.5 V and 70 C, ss at
1.95 V and 70 C, ff at 1.5 V and 0 C) and with every wire-load and tub
estimate at half and twice its value against the three corners, each at its
own temperature. It is not part of CI. Each run is judged as in sign-off: a
row missed at a corner that it names makes the run missed, and a run that
gives no figure fails. The trim bench sweeps 0 to 70 C at the case's supply
and reads the trim segments at the case's supply and temperature; at the
scaled estimates it reads the scaled top level (`python3 -m kitref2t.trim
--top FILE`).

The crossings first left the trim bench out, and the off-segment row was
missed at ss, 1.95 V and 70 C (0.84%) with nothing to show it. Section 3
gives the cause and the keepers that mend it.

The table gives the figures of `make crossings` with both outputs and the
two-finger trim keepers, the start-up and func benches at codes 0, 5 and 15
(extracted core; the estimates scale the schematic blocks' wire loads and
the tub's perimeter at the top level). Start-up and restart are the worst of
the three codes; the scaled cases run at each corner's own temperature.

| Case | VREF (V) | IDD (nA) | Vds(M2) / Vds(MC2) (Vt) | Start-up, VREF / VREF_ADC (ms) | Restart (ms) | PSRR 100 Hz, VREF / VREF_ADC (dB) | Phase margin, 5 pF, kr_buf / kr_bufadc (deg) |
|---|---|---|---|---|---|---|---|
| ff, 1.5 V, 70 C | 0.2260 | 1669 | 3.38 / 4.20 | 0.025 / 0.028 | 0.022 | 87.3 / 101.5 | 78.8 / 86.6 |
| ss, 1.95 V, 70 C | 0.2354 | 593 | 3.43 / 4.47 | 0.069 / 0.072 | 0.085 | 92.7 / 96.9 | 79.9 / 87.1 |
| ff, 1.5 V, 0 C | 0.2281 | 40.3 | 3.53 / 6.10 | 0.321 / 0.354 | 0.662 | 81.5 / 81.0 | 80.5 / 88.1 |
| tt, estimates x0.5 / x1 / x2 | 0.2304 | 118.7 | 3.52 / 5.33 | 0.134 / 0.133 / 0.133 | 0.272 / 0.273 / 0.275 | 88.5 / 88.5 / 88.6 | 80.5 / 87.7 |
| ss_cold, 0 C, estimates x0.5 / x1 / x2 | 0.2327 | 8.77 | 3.57 / 6.28 | 1.644 / 1.650 / 1.662 | 3.22 / 3.23 / 3.27 | 64.7 / 63.7 / 61.8 | 81.9 / 88.2 |
| ff_hot, 70 C, estimates x0.5 / x1 / x2 | 0.2260 | 1774 | 3.39 / 4.19 | 0.022 / 0.022 / 0.022 | 0.021 / 0.021 / 0.022 | 89.7 / 89.7 / 89.7 | 78.8 / 86.6 |

The trim bench's figures in the same run are given in the following table.
The segment row is judged at each case's own supply and temperature, the
drop is the largest on switch's Vds at code 15.

| Case | Code | TC after trim (ppm/C) | Code 5 end-to-end TC (ppm/C) | Reach up / down (ppm/C) | Worst off segment (%) | On switch drop (mV) |
|---|---|---|---|---|---|---|
| ff, 1.5 V, 70 C | 3 | 20.1 | -130.9 | 340.9 / 378.0 | 0.081 | 2.1e-4 |
| ss, 1.95 V, 70 C | 9 | 6.3 | +162.4 | 310.2 / 346.3 | 0.186 | 5.6e-5 |
| ff, 1.5 V, 0 C | 3 | 20.1 | -130.9 | 340.9 / 378.0 | 0.029 | 2.6e-6 |
| tt, estimates x0.5 / x1 / x2 | 6 | 23.0 / 23.2 / 23.6 | +24.4 / +24.1 / +23.8 | 325.1 / 363.0 | 0.032 | 7.7e-6 |
| ss_cold, 0 C, estimates x0.5 / x1 / x2 | 9 | 6.3 / 6.2 / 6.3 | +162.8 / +162.6 / +162.0 | 309.8 / 346.8 | 0.118 | 6.9e-7 |
| ff_hot, 70 C, estimates x0.5 / x1 / x2 | 3 | 20.4 / 20.5 / 20.7 | -131.3 / -131.3 / -131.5 | 341.0 / 378.0 | 0.081 | 1.6e-4 |

Every block works at every crossing. The rows missed are those already
missed at the corners (restart and vcore's time constant at ss_cold, 0 C,
and code 5's untrimmed TC at ss_cold and ff_hot, all in `signoff/pending`).
The off-segment row holds at every case, with the least margin at ss,
1.95 V, 70 C (0.186% against 0.5%). PSRR at ss_cold keeps 6.8 dB with the
estimates doubled, and start-up at ss_cold, 0 C stays at 1.66 ms for VREF
and 1.79 ms for VREF_ADC. The first run of this table failed the startup
bench at four fast, hot cases: VREF_ADC settles there in 0.025 ms, and
signoff took a lone 0.025 ms against a 2 ms row for a figure printed
without its prefix; the startup bench now lists its VREF_ADC figures as
printed in ms, as it does VREF's.

## 10. Simulator

**gmin hid picoamp currents.** ngspice's default gmin of 1e-12 S across every
junction adds about 1 pA per volt, the size of a core finger's current.
`gmin=1e-15` is set in `[spice] options`, so every bench and the tables run
with it.

**A false supply current in the transient.** The trapezoidal rule rang on
the picoamp nodes and the func bench read the supply current 5 nA off for
tens of milliseconds. `.option method=gear` in the func and startup benches
removed it.

**Compatibility mode.** signoff's .spiceinit selects `ngbehavior=hsa`. A
debug deck without it draws other mismatch samples and, at ss_cold, 0 C, a
VREF 16 mV higher. Probe decks reproduce a signoff run only with signoff's
.spiceinit.

**The first kr_ibias** fed its cascode gate from a diode stack; after
power-up that gate stayed near 0 V and VREF settled at 0.42 V. The cascode
is now a native nfet_05v0_nvt with its gate at VSS, which conducts at zero
Vgs, so the block has no zero-current state.

## 11. Behavioural model

The Verilog-A model `model/kitref2t.va` has the top cell's ports and is
compiled by OpenVAF (`make model`, `build/kitref2t.osdi`). It computes

    VREF = V0 + a1*(T - T0) + a2*(T - T0)^2 - n*(k/q)*T*ln(1 + code*r) + S_line*(VDD - 1.8)

with T in kelvin and T0 = 300.15 K (27 C). A trim pin above VDD/2 reads as
a 1, with weights 1, 2, 4 and 8 from TRIM0 to TRIM3, and EN below VDD/2
pulls VREF to VSS. Ripple on VDD reaches VREF as S_line + H_rip*s/(2*pi*f_rip),
a rejection that is flat at DC and falls 20 dB a decade above f_rip. VREF
is a source behind Rout = 1 kOhm; the buffer's loop and the noise are not
modelled.

**Extraction.** The bench `model` (`kitref2t/model.py`) runs at a corner on
the netlists that signoff hands it, with kr_core extracted. It takes r from
the netlist widths: the trim units are the devices behind the switches
whose gates are on trim0 to trim3, M2's fixed part is every other device
with their gate and a channel terminal on their common drain, and the unit
width is the segments' total over 15. It then runs the whole transistor-level
top cell at codes 0 and 15 from 0 to 70 C in 5 C steps at 1.8 V, and at 27 C
on 1.5 and 1.95 V, and fits V0, a1, a2, n and S_line to those 34 points by
least squares. An AC run at code 5, at the corner's supply and temperature,
gives H_rip as the signed ripple gain at 0.01 Hz and f_rip as the pole at which
a one-pole rejection equals the transistors' at 100 Hz. Last, the compiled
model runs in ngspice through OSDI at all 16 codes over 0 to 70 C at the
corner's supply. err_mv is the largest |VREF(model) - VREF(transistors)| at
codes 4 to 11 over the 15 temperatures, none of which were fitted.

The following table gives the fitted parameters (model bench, kr_core
extracted, `make model-sweep`, which fits at each corner; the sign-off run's
tt figures are the same).

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| V0 | mV | 255.00 | 258.93 | 251.58 |
| a1 | uV/K | 89.66 | 122.77 | 52.04 |
| a2 | nV/K^2 | -117.3 | -85.3 | -104.5 |
| n | | 1.1748 | 1.1954 | 1.1503 |
| r | | 0.25 | 0.25 | 0.25 |
| S_line | uV/V | -18.9 | -9.6 | -41.0 |
| H_rip, as rejection | dB | 94.9 | 95.2 | 89.7 |
| f_rip | Hz | 52.7 | 2.72 | 1717 |

r comes out at exactly the drawn 8 over 32 fingers, the same from the
extracted and the schematic core. The table below compares the compiled
model with the transistors in the same runs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| err_mv, codes 4 to 11 (mV) | 0.060 (code 6, 70 C) | 0.078 (code 4, 70 C) | 0.076 (code 8, 60 C) |
| fit residual, codes 0 and 15 (mV) | 0.018 | 0.049 | 0.082 |
| PSRR at 100 Hz, transistors / model (dB) | 88.2 / 88.2 | 63.9 / 63.9 | 89.7 / 87.7 |
| PSRR at 1 kHz, transistors / model (dB) | 67.9 / 69.3 | 49.6 / 43.9 | 88.5 / 86.9 |
| code 5 end-to-end TC, trim bench / model (ppm/C) | +21.1 / +24.7 | +156.8 / +161.9 | -133.0 / -132.0 |

The model_agreement row (2 mV at tt) is met by a factor of 30 at the first
fit, and no other attempt was made. The error at the unfitted codes is a
few times the fit's own residual at codes 0 and 15, so the law
ln(1 + code*r) with the drawn r holds at every code to within tens of
microvolts, and the switches' resistance hardly shows. What remains is a
slope that the one effective n shares between the codes, largest at 70 C,
and curvature that a quadratic in T does not follow. With r fixed by the
widths, the trade of r against n that two end codes allow cannot occur.
Before the fourth start-up attempt (section 5) the same bench gave
0.059 mV at tt.

**Supply terms.** The model's DC supply gain is S_line, the slope from 1.5
to 1.95 V, while the AC run's DC value is the small-signal gain at the
corner's supply at code 5 (18.1 uV/V at tt against 18.9 uV/V, 32.6 against
41.0 uV/V at ff_hot). This moves the model's rejection at 100 Hz by 2.0 dB
at ff_hot and under 0.1 dB elsewhere. At ss_cold, 0 C the transistors'
rejection falls faster than one pole from a few hertz and then flattens, so
the pole placed at 100 Hz leaves the model 5.7 dB low at 1 kHz. Higher
up the transistors' rejection flattens near 45 dB (`doc/psrr.png`) while
the model's keeps falling, so the model is pessimistic there and is meant
for ripple up to about 1 kHz.

**The ripple run's start.** The AC run first started at 1 Hz. After the
fourth start-up attempt the rejection at ss_cold, 0 C falls from about
2.7 Hz, so at 1 Hz the ripple gain already had a phase of 163 degrees, and
the bench stopped rather than take a wrong DC value. The run now starts at
0.01 Hz.

**Planted fault.** `tests/faults/trim_bits_swapped.patch` swaps TRIM2 and
TRIM3 into kr_core at the top level. Codes 0 and 15 and so the fit are
unchanged, and codes 4 to 11 move by n*(k/q)*T*ln((1 + (c +- 4)*r)/(1 + c*r)),
largest at codes 4 and 8 where it is n*(k/q)*T*ln(3/2): 11.2 mV at 0 C and
14.1 mV at 70 C by estimate. One run on a patched copy (`signoff sim
signoff/kitref2t.toml model --corner tt`, kr_core extracted) gave err_mv =
14.14 mV at code 4, 70 C, so spec:model_agreement fails; the sign-off run's
faults check gives 14.14 mV with the present circuit.

**Second output.** The model gains EN_ADC and VREF_ADC. VREF_ADC is VREF's
law plus the ADC buffer's offset, Vos + Vos_tc*(T - T0), fitted by least
squares to VREF_ADC - VREF at codes 0 and 15 over 0 to 70 C, and held to the
transistors' VREF_ADC at codes 4 to 11 by the project row
model_agreement_adc (2 mV at tt). The offset's residual after the fit is
0.28 mV at tt, because the buffer's offset moves with VREF's level, which
the fit does not follow (1.29 mV at code 0 and 1.67 mV at code 15 at 25 C),
and the largest error is 0.202 mV at tt (code 11,
30 C), 0.198 mV at ss_cold and 0.194 mV at ff_hot (`signoff sim
signoff/kitref2t.toml model --corner tt,ss_cold,ff_hot`, kr_core extracted).
The fitted offset is +1.43 mV and +3.6 uV/K at tt.

**Code table.** `make model-sweep` writes the model's VREF at every code
from 0 to 70 C for each corner to `build/model_sweep/CORNER.csv` (columns
corner, code, temp_c, vref_v) and VREF at 0, 27 and 70 C with the
end-to-end TC of each code, and VREF_ADC at 27 C, to
`build/model_sweep/codes/CORNER.csv`. The
code of least end-to-end TC in these tables is 6 at tt, 9 at ss_cold and 3
at ff_hot. The trim bench, which picks by V(70 C) - V(0 C) at 1.8 V on the
transistors, picks 5, 9 and 3: at tt codes 5 and 6 change by +0.34 and
-0.41 mV on the transistors and by +0.40 and -0.35 mV in the model, so the
model's 0.06 mV moves the pick across a near tie.

## 12. ADC buffer (kr_bufadc)

VREF_ADC comes from its own leaf cell, a PMOS-input five-transistor OTA
wired as a follower of VREF, not of vcore. Its tail is ten pfet 2/4 mirror
units of kr_ibias's MPB, switched in their source by MS (pfet 2/4). One more
unit bypasses the switch as a keep-alive, and a second one, the turn-on
helper, bypasses it only while EN_ADC is high. MS's gate r rises by a
quarter unit (four units in series) into CR, a 1.6 pF nfet capacitor to
VSS. It falls by half a unit, and by eight units more while MRR, a copy of
MS, carries less than the sixteenth of a unit that MRQ sinks. A pfet holds r
at VDD while EN is low. The sink diode, fed by one unit, sinks two units
from VREF_ADC when EN_ADC is low, and a separate nfet pulls VREF_ADC to VSS
whenever EN is low, when the tail is off because vbp is at VDD. The pair is
12/4 in its own n-well on the common source, and the load is kr_buf's 8/8
mirror.

With MS on, t sits at VDD and the keep-alive and the helper carry nothing,
so the cell draws ten tail units, the sink feed and MRQ's sixteenth of a
unit with EN_ADC high, and the keep-alive and the sink feed with it low. The
following table gives the supply current (func bench, code 5, kr_core
extracted, other blocks schematic, `signoff sim signoff/kitref2t.toml func
--samples 0`).

| Supply current, tt | 0 C | 27 C | 70 C |
|---|---|---|---|
| both outputs on (nA) | 19.1 | 118.7 | 1020 |
| EN_ADC low (nA) | 11.2 | 71.0 | 668 |

The ADC's reference input is taken as the load: 5 pF on VREF_ADC and a
0.5 pF sampling capacitor at 1 kS/s. In each 1 ms period a kit nfet
(0.42/0.15) discharges the sampling capacitor from 0.02 to 0.08 ms, a second
one connects it to VREF_ADC from 0.1 to 0.8 ms, and the sample is taken as
the connect switch opens (its gate through 90% of the swing); the ADC
converts for the remaining 0.2 ms. The clocks have 100 ns edges behind
1 kOhm. Each connection drops VREF_ADC by about 21 mV, which the buffer
restores within the 0.7 ms of tracking.

The figures below come from `signoff sim signoff/kitref2t.toml func startup
psrr line stab adc stab_adc trim model --corner tt,ss_cold,ff_hot`, each row
at its own corners and temperatures, with the two-finger trim keepers of
section 3, kr_core extracted and the other blocks schematic.

| Row | Figure | Limit | Worst (where) |
|---|---|---|---|
| adc_function | VREF_ADC | 0.08 to 0.6 V | 0.2275 V (ff_hot, 70 C) to 0.2369 V (ss_cold, 70 C) |
| adc_offset | VREF_ADC - VREF, nominal | within 5 mV | +1.05 (ss_cold, 0 C) to +1.51 mV (ss_cold, 70 C) |
| adc_offset_mismatch | VREF_ADC - VREF, tt samples | within 5 mV | +0.61 to +3.40 mV (sample 3) |
| adc_sampling_error | sampling error | at most 0.45 mV | 0.090 mV (ss_cold, 0 C); 0.03 to 0.04 mV elsewhere |
| adc_vref_kick | VREF's peak move, EN_ADC edges and sampling | at most 1 mV | 0.958 mV (ff_hot, 70 C, EN_ADC rising); 0.44 mV at ss_cold, 0 C |
| adc_vref_kick_mismatch | the same, tt samples | at most 1 mV | 0.788 mV; 0.986 mV on the ff_hot samples, which the row does not read |
| adc_enable_on | VREF_ADC within 1% after EN_ADC rises | at most 2 ms | 1.77 ms (ss_cold, 0 C); 0.70 ms at tt, 0 C |
| adc_phase_margin | phase margin, 2 to 10 pF | at least 55 deg | 82.5 deg (ff_hot, 2 pF, 70 C) |
| adc_startup | start-up to 1%, codes 0, 5, 15 | at most 2 ms | 1.77 ms (ss_cold, 0 C) |
| adc_psrr_100hz | PSRR at 100 Hz at VREF_ADC | at least 55 dB | 63.5 dB (ss_cold, 0 C) |
| adc_off_level | VREF_ADC with EN_ADC low | within 50 mV | 20.6 mV (ff_hot, 70 C) |
| adc_en_off_level | VREF_ADC with EN low | within 50 mV | under 0.1 mV |
| adc_en_cycle_level | VREF_ADC's peak after EN rises with EN_ADC low | within 50 mV | 34.3 mV (ff_hot, 70 C); 14.8 mV at ss_cold, 0 C |

The locked rows keep reading VREF. With the ADC buffer in place the start-up
row is met at every corner and code (1.65 ms at ss_cold, 0 C, code 15,
against 2.64 ms at code 0 before), and the EN restart is 3.23 ms at
ss_cold, 0 C (code 15) against 2.86 ms before (`signoff/pending`). kr_buf's
phase margin was 78.5 deg (ff_hot, 5 pF, 70 C) with the cell before the
turn-on helper, against 79.8 deg before.

VREF_ADC's peak after EN rises with EN_ADC low is above its EN_ADC-low level
at 70 C (34.3 against 20.6 mV at ff_hot). This was not probed. The
keep-alive comes up with vbp and the sink units one mirror later with vbn,
which would give such a bump.

**Sampling error.** The first timing connected the capacitor from 0.12 to
0.5 ms. At ss_cold, 0 C VREF_ADC recovered from the 21 mV drop with a time
constant of 108 us (ten units, pair 5/1) and was still 0.64 to 0.80 mV low
at the sampling instant. Cause: 0.38 ms of tracking is 3.5 time constants.
Fix: tracking from 0.1 to 0.8 ms. With a 6/4 pair eight units gave 0.33 mV
(164 us), too close to 0.45 mV, so the tail has ten units.

**Offset.** With kr_buf's 5/1 pair the tt samples spread from -7.7 to
+7.8 mV (sigma 4.2 mV, operating-point probe with eight units). The spread
falls as 1/sqrt(WL) of the pair, on top of a systematic +1.0 to +1.5 mV
that neither a longer load (8/16) nor a longer pair removed; an lvt load
lowered it to +0.7 to +1.4 mV but widened the spread (-1.4 to +6.5 mV).
The ten samples are fixed draws in the order of the netlist's devices, so
every change of the cell's device list redraws them: with a 6/4 pair one
draw gave -1.45 to +3.83 mV and the next, after the trim keepers landed in
kr_core, -0.89 to +5.96 mV. Fix: 12/4, whose random part is 0.7 of 6/4's;
its present draw is -1.17 to +4.56 mV. The larger gate moves more charge
into VREF at each enable, which the next item bounds.

**VREF's move at EN_ADC edges.** The common source s steps by about 0.5 V
when the tail turns on, and MP1's gate charge goes into VREF's 5 pF. The
recorded attempts, each on the whole IP over the three corners at 0 and
70 C (`signoff sim signoff/kitref2t.toml adc`):

| Attempt | VREF's peak move |
|---|---|
| pair 5/1, r slewed by one unit into a 0.85 pF nfet capacitor | 0.22 to 0.58 mV, but the offset misses |
| pair 10/4, the same ramp | 2.2 (ss_cold, 0 C) to 4.1 mV (tt, 70 C) |
| pair 8/4, a 0.8 pF MIM capacitor from r to s for a Miller-limited slope | -5.7 to -9.8 mV |
| pair 6/4, r slewed by a quarter unit into a pfet capacitor | 1.2 to 2.0 mV |
| the same with a 10/10 switch as the ramp's capacitor | 1.2 to 2.0 mV |
| the same with a quarter-unit keep-alive past the switch | 0.46 to 0.60 mV |
| keep-alive without the ramp, r driven by the EN_ADC inverter | 0.95 to 2.1 mV |
| pair 14/4, one-unit keep-alive, 10/10 switch as the capacitor | 0.86 to 1.05 mV |
| pair 12/4, the same | 0.71 to 0.88 mV; 1.06 mV on tt sample 7 |
| pair 12/4, a 10/20 switch as the capacitor | 0.24 to 0.52 mV, but start-up 3.2 ms |
| pair 12/4, a 2/4 switch and a 1.6 pF nfet capacitor to VSS | 0.21 to 0.49 mV |

The Miller capacitor failed because s floats with the tail off and r
dragged it down through the capacitor before the switch conducted. A slower
ramp alone did not help, because with the tail off t floated 0.3 V below
VDD and s 0.5 V below its on level: the switch first charged t, and the
tail then came on within about 0.1 ms however slowly r moved. The
keep-alive holds t near VDD and s a few Vt under its on level, so the
remaining step follows the ramp. With the switch's own gate as the
ramp's capacitor, r followed VDD up through that gate at power-up and
VREF_ADC took 3.2 ms to start at ss_cold, 0 C; the capacitor to VSS holds r
low then, so the tail is on from the first microseconds at power-up and
slow only when EN_ADC toggles.

At the crossings, outside CI, the cell before the turn-on helper gave 86.6
to 88.1 deg at 5 pF in its shortest bench (stab_adc at ff, 1.5 V, 0 and
70 C and at ss, 1.95 V, 70 C), and the adc bench at the same points gave a
sampling error of at most 0.038 mV and VREF moves of at most 0.42 mV (`signoff sim
signoff/kitref2t.toml adc --corner ff_hot --at vdd=1.5 --at temp=0,70
--samples 0`, and `--corner ss_cold --at vdd=1.95 --at temp=70`). The same
runs of the final cell give a sampling error of at most 0.038 mV, VREF
moves of 0.48 and 0.75 mV (ff, 1.5 V, 0 and 70 C) and 0.94 mV (ss, 1.95 V,
70 C), and a turn-on of at most 0.51 ms.

**EN low and high again with EN_ADC low.** While EN is low both ramp legs
are dead (vbp at VDD, vbn at 0 V), so r kept whatever level it had. When
EN_ADC fell while EN was low, r was still near 0 V, and when EN rose the
whole tail came on at once: VREF_ADC rose to 0.2407 V (cell before the fix,
func deck with its fourth copy at ss_cold, 0 C, run as written by `signoff
sim signoff/kitref2t.toml func --corner ss_cold --at temp=0`). Cause: r had
no defined level with EN low. Fix: a pfet (0.42/1), driven through an
inverter from en_b, holds r at VDD while EN is low, so the tail stays off
after EN rises until EN_ADC turns it on through the ramp. The func bench
gained a fourth copy at code 5 whose EN_ADC falls at 21 ms, inside the EN-low
window, and the row adc_en_cycle_level reads VREF_ADC's peak from the EN
edge on. At power-up the pfet stays off, because EN follows VDD, and CR
holds r low as before. With the final cell VREF's start-up is 1.65 ms and
its restart 3.23 ms at ss_cold, 0 C, against 1.63 and 3.20 ms before; the
final cell also has one more unit gate on vbp (the turn-on helper) and a
larger load on vbn (the fast leg).

**Turn-on by EN_ADC.** The cell before this change took 5.29 ms at ss_cold,
0 C to bring VREF_ADC within 1% after EN_ADC rose (`signoff sim
signoff/kitref2t.toml adc --corner ss_cold --at temp=0`). Cause: VREF_ADC
rose from the pull-down on the keep-alive alone (one unit into 5 pF, about
70 mV/ms), and the quarter-unit ramp turned MS on only after about 2.5 ms,
so the last part settled on the keep-alive's small transconductance. The
speed at which VREF_ADC rises sets VREF's move, because s follows VREF_ADC
and MP1's gate couples s into VREF; a tail that comes on while VREF_ADC is
still far below VREF moves VREF by up to a millivolt. A second constraint
is r's level when EN_ADC rises, which keeps rising toward VDD for tens of
milliseconds at ss_cold, 0 C (1.16 V after the bench's 10 ms, 1.5 V after a
long EN_ADC low). The attempts, each on the adc bench, are listed in the
following table. Rows marked probe come from the adc deck at ss_cold, 0 C
with the cell changed, the others from `signoff sim signoff/kitref2t.toml
adc --corner tt,ss_cold,ff_hot --at temp=0,70 --samples 0`. "Long low" is a
probe of the same deck with EN_ADC low from 2 to 25 ms and EN low from 15 to
17 ms, so that r starts from VDD.

| Attempt | Turn-on, ss_cold, 0 C (bench / long low) | VREF's peak move |
|---|---|---|
| two-unit keep-alive, sink of four units, down ramp of one unit | 2.01 / 2.74 ms | 0.37 mV (ss_cold, 0 C), probe |
| the same, down ramp of two units | 1.33 / 1.78 ms | 1.01 mV (ss_cold, 0 C), probe |
| three-unit keep-alive, sink of six units, one-unit down ramp, and an nfet on the mirror node a (16/2) that pulls r down as MP1 takes current | 1.44 / 1.62 ms | 0.94 mV (ff_hot, 70 C, EN_ADC falling) |
| keep-alive and a one-unit helper, quarter-unit ramp, the nfet on a at 16/1 | 1.93 / not run | 1.06 mV (ss_cold, 70 C) |
| keep-alive and helper, down ramp of one unit | 2.007 / 2.73 ms | 0.73 mV (ff_hot, 70 C) |
| keep-alive and a one-unit helper, half-unit down ramp plus eight units while MRR carries under a sixteenth of a unit, through a 0.42/1 pass device | 1.93 / 2.23 ms | 0.41 mV (ss_cold, 0 C), probe |
| the same with a 4/0.5 pass device (kept) | 1.77 / 1.95 ms | 0.96 mV (ff_hot, 70 C) |

The nfet on a closes a loop through MS and turns the tail on in a snap once
VREF_ADC arrives, which moved VREF more than the rise itself. A larger
keep-alive needs a larger sink, which drops VREF_ADC faster at the falling
edge; the helper gives the rise two units while leaving the falling edge and
the EN_ADC-low level as they were. The MRR leg takes r quickly to just above
MS's threshold from any starting level, and the half-unit ramp then brings
the tail on as VREF_ADC arrives. The kept cell meets the row at 1.77 ms in
the bench and at 1.95 ms from r at VDD. Its largest move of VREF, 0.96 mV at
ff_hot, 70 C on the rising edge, is close to the 1 mV limit. There the rise
alone (two units into 5 pF) moves VREF by about 0.7 mV within the first
2 us, before MS conducts, so the margin cannot be bought back by the ramp.
The mismatch row runs at tt, where the samples give 0.67 to 0.83 mV; ten
samples at ff_hot, 70 C, outside the rows, give 0.90 to 1.0001 mV (sample 7,
`signoff sim signoff/kitref2t.toml adc --corner ff_hot --at temp=70
--samples 10`). Only the helper's size trades this margin against the
turn-on at ss_cold, 0 C: with no helper the move is under 0.5 mV and the
turn-on 5.29 ms.

**VREF_ADC with EN_ADC low.** The two sink units carry the keep-alive's one
unit in triode, which holds VREF_ADC at about Vt*ln(2), 13 to 21 mV. Bringing
it within a few millivolts of VSS would need a sink several times the
keep-alive, and a larger sink drops VREF_ADC faster at the falling edge:
six units against a three-unit keep-alive moved VREF by 0.94 mV at ff_hot,
70 C against 0.47 mV with two against one (table above). A switch that
pulls VREF_ADC to VSS only once the ramp has finished needs its own sensing
of r, so the level was left as it is, within the 50 mV row.

**EN restart with kr_bufadc.** The restart by EN went from 2.87 to 3.20 ms
at ss_cold, 0 C, code 15, when kr_bufadc was added. Probes of the func deck
at that corner with the code-15 copy alone (cell before this change) give
3.200 ms as it is, 2.869 ms without kr_bufadc, 3.200 ms with MP1's gate on a
fixed 0.215 V in place of VREF, and 2.863 ms with kr_bufadc biased from a
second kr_ibias. Cause: the load that kr_bufadc puts on vbp, sixteen mirror
gates (about 1.1 pF at full inversion), not its coupling into VREF. After EN
rises vbp comes within 5 mV of its final value after 0.52 ms against
0.22 ms without that load, and vcore's landing waits for it. The restart
itself is left to the start-up aid.

**Planted fault.** `tests/faults/bufadc_inn_on_vref.patch` wires the
ADC buffer's inverting input to VREF in place of its own output at the top
level. The loop is then open and VREF_ADC leaves VREF, so its supply
rejection was estimated to fall under 55 dB wherever the output sits on a
rail. One run on a patched copy (`signoff sim signoff/kitref2t.toml psrr`)
gave 35.8 dB at ss_cold, 39.1 dB at tt and 38.9 dB at ff_hot, 70 C (66.4 to
71.6 dB at 0 C) with the final cell, so spec:adc_psrr_100hz fails.
