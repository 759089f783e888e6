# kitref2t: 0.23 V always-on voltage reference, SKY130

## 1. Description

kitref2t is an always-on voltage reference for the wake-up receiver of a
SKY130 radio chip. It draws 60 nA from the 1.8 V rail at typical, and the
ripple that the PA driver and the synthesizer put on the shared rail reaches
VREF at least 63.9 dB down at 100 Hz at every corner.

The reference is a two-transistor subthreshold core. An nfet_01v8_lvt (M1)
at zero Vgs feeds a diode-connected nfet_01v8 (M2), and VREF is their
threshold difference plus a PTAT term set by the ratio of their widths. A
cascode on each core device keeps the supply out of M1's drain, where a
plain 2-T reference would pass it through DIBL and channel-length
modulation. A 4-bit binary trim adds width to M2 and sets the temperature
coefficient. A zero-Vgs generator biases the cascodes and the buffer, and a
PMOS-input five-transistor OTA in weak inversion buffers VREF at unity gain,
compensated by its load.

The following diagram shows the four cells and the bias lines between them.

```
          VDD ──────┬───────────────┬──────────────────┬───────────────┐
                    │               │                  │               │
   EN ──► kr_ibias  │   kr_cbias    │     kr_core      │    kr_buf     │
         zero-Vgs   │   mirror unit │  cascoded 2-T    │  PMOS-input   │
         generator, │   into two    │  core + 4-bit    │  5T OTA,      │
         EN inverter│   diodes      │  trim of M2      │  unity gain   │
                    │               │                  │               │
   vbp  ────────────┼──────► MFB ───┼──────────────────┼──► tail       │
   vcas ────────────┼───────────────┼──────► MC1B      │               │
   en_b ────────────┼───────────────┼──────► header    │               │
                    │  vch, vcl ────┼──────► MC1, MC2  │               │
   TRIM0..3 ────────┼───────────────┼──────► switches  │               │
                    │               │        vcore ────┼──► inp   out ─┼──► VREF
          VSS ──────┴───────────────┴──────────────────┴───────────────┘
```

Every figure in this datasheet names the run that made it, given in the
following table, and says whether it comes from the extracted core, the
schematic or the behavioural model.

| Run | Command | What is simulated |
|---|---|---|
| S1 | `signoff run signoff/kitref2t.toml` | kr_core extracted from its layout, kr_ibias, kr_cbias and kr_buf as schematic transistors (signoff's tables label these rows "on the schematic", and its notes name the three cells simulated from their SPICE netlists) |
| S2 | `signoff run signoff/kr_core.toml` | the drawn core alone: DRC, LVS and the core's PSRR, extracted |
| N1 | `make noise` | `.noise` of the whole IP at typical, kr_core extracted |
| M1 | `make model-sweep` | the Verilog-A model, fitted at each corner by the bench `model` |
| P1 | `make plots` | the plots in this datasheet, from `signoff sim` runs of the benches and from M1 |

The corners are tt (1.8 V, 27 C), ss_cold (ss process, 1.5 V, 0 C, high
wire loads) and ff_hot (ff process, 1.95 V, 70 C, low wire loads). Rows that
run at both temperature ends visit 0 C and 70 C at each corner's process and
supply. Mismatch figures come from ten fixed-seed samples at tt.

## 2. Pins

The pins of the top cell `kitref2t` (`blocks/kitref2t.spice`) are listed in
the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.5 to 1.95 V, 1.8 V nominal |
| VSS | supply | ground |
| EN | input, static level | high turns the IP on; low turns every branch off and pulls VREF to VSS |
| TRIM0..TRIM3 | input, static level | trim code, TRIM0 the least significant bit; 5 (0101) is the untrimmed default |
| VREF | output | the buffered reference, 2 to 10 pF load |

The trim pins and EN are CMOS levels referred to VDD and VSS. They are wired
straight to the trim switches and the enable inverter, so they must be held
at a rail, never left open.

## 3. Operating conditions

The IP is designed for and verified over the conditions in the following
table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.5 | 1.8 | 1.95 | V |
| Ambient temperature | 0 | 27 | 70 | C |
| Load capacitance on VREF | 2 | 5 | 10 | pF |
| Supply ramp (power-up) | | 10 | | us |
| Resistive load on VREF | none | | | |

VREF drives a capacitive load only (the receiver's comparator and bias
network). The buffer's tail current is a share of the supply current in
section 5, 4.4 nA in all at ss_cold, 0 C, so a DC load current on VREF is
not supported.

## 4. Electrical characteristics

The following table gives the electrical characteristics over every corner
and both temperature ends. Typical is tt at 27 C unless the condition says
otherwise, and min and max are the extremes over the corners and
temperatures named. The limit is the specification's.

| Parameter | Conditions | Min | Typ | Max | Limit | Source, run |
|---|---|---|---|---|---|---|
| VREF, code 5 | every corner at its own temperature | 0.2260 | 0.2303 | 0.2327 | 0.08 to 0.6 V | extracted, S1 |
| VREF after trim, 27 C | each corner's chosen code | 0.2225 | 0.2303 | 0.2349 | reported | extracted, S1 |
| VREF spread, 1 sigma, before trim | tt, 10 samples | | 3.64 | | reported (mV) | extracted, S1 |
| VREF spread, 1 sigma, after trim | tt, 10 samples | | 3.62 | | reported (mV) | extracted, S1 |
| Supply current | 1.8 V, 27 C, tt | | 60.2 | | at most 220 nA | extracted, S1 |
| Supply current, EN low | every corner, 0 and 70 C | 0.55 | 0.78 | 1.78 | reported (nA) | extracted, S1 |
| TC after trim, box method, 0 to 70 C | every corner | 8.6 | 22.8 | 22.8 | at most 150 ppm/C | extracted, S1 |
| TC after trim, box method, 0 to 70 C | tt, 10 samples | 13.2 | | 26.0 | at most 150 ppm/C | extracted, S1 |
| PSRR at 100 Hz | every corner, 0 and 70 C | 63.9 | 74.2 (tt, 0 C) | 91.3 | at least 55 dB | extracted, S1 |
| PSRR at 100 Hz | tt, 10 samples | 88.0 | | 88.5 | at least 55 dB | extracted, S1 |
| PSRR at DC | every corner, 0 and 70 C | 89.7 | 94.8 (tt, 0 C) | 94.9 | reported (dB) | extracted, S1 |
| PSRR at 1 kHz | every corner, 0 and 70 C | 49.6 | 49.6 (tt, 0 C) | 88.5 | reported (dB) | extracted, S1 |
| Line sensitivity | VDD 1.5 to 1.95 V, every corner, 0 and 70 C | 0.018 | 0.018 | 0.037 | at most 1.5 mV/V | extracted, S1 |
| Line sensitivity | VDD 1.2 to 1.8 V, tt | | 0.017 | | at most 1.5 mV/V (stretch) | extracted, S1 |
| Buffer phase margin | 2 to 10 pF, every corner, 0 and 70 C | 79.8 | 82.1 (5 pF, tt, 0 C) | 84.5 | at least 55 deg | extracted, S1 |
| Buffer unity-gain frequency | 5 pF | 825 | 1676 (tt, 0 C) | 121500 | reported (Hz) | extracted, S1 |
| Start-up to 1% of final VREF | 10 us supply ramp, 5 pF, every corner, 0 and 70 C | 0.019 | 0.47 (tt, 0 C) | 1.09 | at most 2 ms | extracted, S1 |
| Restart by EN to 1% | VDD up, 5 pF, every corner, 0 and 70 C | 0.022 | 1.14 (tt, 0 C) | 2.76 | at most 2 ms (project row), not met | extracted, S1 |
| Model against transistors, largest error | tt, codes 4 to 11, 0 to 70 C | | 0.060 | | within 2 mV | model against extracted, S1 (bench `model`) |

The PSRR and start-up rows run at 0 C and 70 C only, so their typical is
given at tt, 0 C, the slower end. The restart by EN misses at ss_cold,
0 C alone (section 8).

## 5. Supply current

The supply current follows the zero-Vgs generator's subthreshold current,
which rises about tenfold every 40 C. The following table gives it at both
temperature ends and at 27 C, at each corner's process and supply (run S1,
extracted). The specification binds the current at typical and 27 C only.

| Corner | VDD (V) | 0 C (nA) | 27 C (nA) | 70 C (nA) |
|---|---|---|---|---|
| tt | 1.8 | 9.5 | 60.2 | 567 |
| ss_cold | 1.5 | 4.4 | | 313 |
| ff_hot | 1.95 | 20.5 | | 1016 |

At tt and 70 C the current is 567 nA, above the 220 nA that the project's
stretch row asks at both ends. Meeting it would take 2.6 times less current
at every temperature, 1.7 nA at ss_cold, 0 C, where the start-up has the
least margin, so the current is set for the cold end.

## 6. Supply rejection and line regulation

The two cascodes on M1 hold the rail away from the core, and the ripple
left at VREF comes through the bias lines. The mirror gate vbp cannot follow
the rail above about 5 Hz at these currents, so the mirror's current carries
the ripple into the cascode gate vch. PSRR is lowest at ss_cold, 0 C, where
the currents are smallest. The following table gives it at 100 Hz (run S1,
extracted).

| Corner | 0 C (dB) | 70 C (dB) |
|---|---|---|
| tt | 74.2 | 91.0 |
| ss_cold | 63.9 | 91.3 |
| ff_hot | 81.9 | 89.7 |

![PSRR against frequency](psrr.png)

`psrr.png` is generated by `kitref2t/plots.py` (run P1, extracted).

The line sensitivity from 1.5 to 1.95 V is at most 0.037 mV/V (ff_hot,
70 C), and 0.017 mV/V from 1.2 to 1.8 V at typical, so the IP still works at
1.2 V (run S1, extracted).

## 7. Output noise

The output noise at VREF is an estimate from ngspice's `.noise` analysis
of the whole IP at tt, 27 C, code 5 and 5 pF (run N1, kr_core extracted,
other blocks schematic). The following table gives its spot densities and
its integrals over two bands.

| Figure | Value | Unit |
|---|---|---|
| Density at 10 Hz | 3.80 | uV/rtHz |
| Density at 100 Hz | 1.52 | uV/rtHz |
| Density at 1 kHz | 1.00 | uV/rtHz |
| Integrated, 0.1 to 10 Hz | 24.3 | uV rms |
| Integrated, 10 Hz to 100 kHz | 105.4 | uV rms |

The level is high because every device runs at picoamperes to
nanoamperes. The density is flicker noise below about 100 Hz, stays near
1 uV/rtHz from 300 Hz to 5 kHz and falls above 10 kHz.

## 8. Start-up

When the supply ramps up with EN high, or EN rises with the supply up, the
zero-Vgs generator starts by itself. vcore overshoots, falls back and then
approaches its final value from below with its own time constant (vcore's
capacitance over M1's conductance). That time constant is set by M1's
subthreshold current, so the start-up time grows steeply at cold and slow
process. The following table
gives the time to within 1% of the final VREF into 5 pF, and vcore's time
constant from the func bench's admittance run (run S1, extracted).

| Corner | Temperature | From the supply (ms) | By EN (ms) | vcore's time constant (ms) |
|---|---|---|---|---|
| tt | 0 C | 0.47 | 1.14 | 0.21 |
| tt | 70 C | 0.033 | 0.043 | 0.004 |
| ss_cold | 0 C | 1.09 | 2.76 | 0.475 |
| ss_cold | 70 C | 0.056 | 0.082 | 0.008 |
| ff_hot | 0 C | 0.20 | 0.49 | 0.10 |
| ff_hot | 70 C | 0.019 | 0.022 | 0.002 |

The start-up from the supply meets 2 ms at every corner, with 1.09 ms at
ss_cold, 0 C. Its margin is thinner than the time suggests, because VREF
overshoots and then dips 0.78% below its final value at ss_cold, 0 C
(0.90% at tt, 0 C) before it settles, close to the 1% band. The overshoot
at power-up is 18.6 to 27.2% (0.27 to 0.30 V) at every corner, and VREF
stays more than 1% high for 1.1 ms at ss_cold, 0 C, 0.47 ms at tt, 0 C and
under 0.03 ms at 70 C (run S1's startup bench, extracted). A restart by EN
overshoots by 12.9 to 21.3% and misses 2 ms at ss_cold, 0 C, because nx
rises when EN returns and carries vcore up through M1's drain capacitance,
which then settles with vcore's own time constant. The overshoot is vcore's
own and the buffer follows it (`doc/design-notes.md`, section 5). A load
that must not see VREF above its final value should wait for the start-up
time in the table. On ten mismatch samples at ss_cold, 0 C the start-up takes
1.06 to 1.16 ms and the restart 2.72 to 2.82 ms (`signoff sim
signoff/kitref2t.toml startup func --corner ss_cold --at temp=0 --samples
10`, extracted).

![Start-up](startup.png)

`startup.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 9. Stability

The buffer is compensated by its load. The following table gives its phase
margin over the load range at every corner and both temperature ends
(run S1, extracted). The stab bench finds no frequency at which the loop
phase reaches -180 degrees, so no gain margin is given.

| Corner | Temperature | 2 pF (deg) | 5 pF (deg) | 10 pF (deg) |
|---|---|---|---|---|
| tt | 0 C | 84.1 | 82.1 | 81.1 |
| tt | 70 C | 82.1 | 80.3 | 80.8 |
| ss_cold | 0 C | 84.5 | 82.7 | 81.2 |
| ss_cold | 70 C | 82.6 | 80.8 | 80.9 |
| ff_hot | 0 C | 83.6 | 81.4 | 81.1 |
| ff_hot | 70 C | 81.3 | 79.8 | 80.7 |

![Phase margin against load](phase_margin.png)

`phase_margin.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 10. Trim

The trim adds 0 to 15 units of M2's width (each unit a quarter of M2's
fixed width) and moves VREF's end-to-end slope from about +340 ppm/C at
code 0 to about -340 ppm/C at code 15 at tt. Code 5 is the default before trim.

The trim procedure is as follows:
1. With VDD at 1.8 V and EN high, set a code and read VREF at 0 C and at
   70 C, after VREF has settled (section 8).
2. Repeat for all 16 codes.
3. Keep the code whose VREF changes least between 0 C and 70 C, and program
   it into the trim pins.

The trim bench (`kitref2t/trim.py`) carries out exactly this procedure and
then measures the box-method TC over 0 to 70 C at the chosen code. The codes
it keeps are 5 at tt, 9 at ss_cold and 3 at ff_hot, and 7 on every one of
the ten mismatch samples (run S1, extracted).

The following table gives VREF at both temperature ends for every code at
tt, from the transistors (run S1, extracted) and from the model (run M1).

| Code | Transistors, 0 C (V) | Transistors, 70 C (V) | Change (mV) | Model, 0 C (V) | Model, 70 C (V) | Change (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.2525 | 0.2587 | +6.16 | 0.2525 | 0.2586 | +6.15 |
| 1 | 0.2463 | 0.2509 | +4.55 | 0.2463 | 0.2509 | +4.56 |
| 2 | 0.2413 | 0.2445 | +3.24 | 0.2413 | 0.2446 | +3.27 |
| 3 | 0.2370 | 0.2392 | +2.14 | 0.2370 | 0.2392 | +2.18 |
| 4 | 0.2333 | 0.2345 | +1.18 | 0.2333 | 0.2346 | +1.23 |
| 5 | 0.2301 | 0.2304 | +0.34 | 0.2301 | 0.2305 | +0.40 |
| 6 | 0.2272 | 0.2268 | -0.41 | 0.2272 | 0.2268 | -0.35 |
| 7 | 0.2245 | 0.2234 | -1.08 | 0.2245 | 0.2235 | -1.02 |
| 8 | 0.2221 | 0.2204 | -1.70 | 0.2221 | 0.2205 | -1.64 |
| 9 | 0.2199 | 0.2176 | -2.26 | 0.2199 | 0.2177 | -2.21 |
| 10 | 0.2179 | 0.2151 | -2.79 | 0.2179 | 0.2151 | -2.73 |
| 11 | 0.2160 | 0.2127 | -3.27 | 0.2159 | 0.2127 | -3.22 |
| 12 | 0.2142 | 0.2104 | -3.72 | 0.2142 | 0.2105 | -3.68 |
| 13 | 0.2125 | 0.2084 | -4.15 | 0.2125 | 0.2084 | -4.11 |
| 14 | 0.2109 | 0.2064 | -4.55 | 0.2109 | 0.2064 | -4.51 |
| 15 | 0.2094 | 0.2045 | -4.92 | 0.2094 | 0.2045 | -4.90 |

The transistors keep code 5 at tt, where codes 5 and 6 change by +0.34 and
-0.41 mV. The model's 0.06 mV error moves that near tie to code 6
(+0.40 and -0.35 mV), so the model's table serves to plan the trim and the
transistors' reading decides it. At ss_cold and ff_hot the model and the
transistors keep the same codes (9 and 3).

![VREF against temperature](vref_temp.png)

`vref_temp.png` is generated by `kitref2t/plots.py` (run P1): the model at
every code and the transistors at the chosen code (extracted).

## 11. Behavioural model

The Verilog-A model `model/kitref2t.va` has the top cell's pins and gives
VREF as a function of temperature, supply and trim code:

    VREF = V0 + a1*(T - T0) + a2*(T - T0)^2 - n*(k/q)*T*ln(1 + code*r) + S_line*(VDD - 1.8)

with T0 = 300.15 K. Ripple on VDD reaches VREF as
S_line + H_rip*s/(2*pi*f_rip), a rejection that is flat at DC and falls
20 dB a decade above f_rip. VREF is a source behind 1 kOhm, and EN low pulls
it to VSS. The buffer's loop, the start-up and the noise are not modelled.
`make model` compiles it with OpenVAF to `build/kitref2t.osdi`, which
ngspice loads with `pre_osdi` in its control section.

The bench `model` fits the parameters at each corner from runs of the whole
transistor-level IP at codes 0 and 15 from 0 to 70 C, with r taken from the
drawn widths, and the ripple terms from an AC run at code 5. It then runs
the compiled model against the transistors at codes 4 to 11, which the fit
does not use. The following table gives the parameters and the agreement
(run M1, kr_core extracted, with the same tt figures as run S1).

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
| Largest error, codes 4 to 11, 0 to 70 C | mV | 0.060 | 0.078 | 0.076 |

The specification holds the model to 2 mV at typical, and it lands at
0.060 mV (code 6, 70 C). The pole is placed so that the model's rejection
equals the transistors' at 100 Hz (within 0.1 dB at tt and ss_cold and
2.0 dB at ff_hot, where S_line and the AC run's DC gain differ). At 1 kHz
the model's rejection is 1.4 dB above the transistors' at tt and 5.7 dB
below at ss_cold. Higher up the transistors' rejection flattens near 45 dB
while the model's keeps falling, so the model is meant for ripple up to
about 1 kHz. `doc/design-notes.md`
(section 11) gives the fit and the comparison in full.

## 12. Layout

The core and its trim are drawn by `layout/kr_core.py`, a gdstk script, on
70.6 um by 36.6 um (2608 um^2 as signoff counts it). M1's 64 fingers sit in
two rows in their own isolated p-well, tied to its source vcore, whose deep
n-well is held at VREF. M2's fixed units and the trim segments are equal
units in a 3 by 7 common-centroid grid, with two dummy units in the grid and
a dummy at each end of every row, all on VSS. The cascodes sit beside them,
the trim switches outside, and a tap ring surrounds the cell. The drawn core
has no DRC error in Magic or KLayout and matches its schematic in netgen LVS
(run S2). Its PSRR at vcore, extracted and driven by the schematic bias
blocks, is at least 64.1 dB at 100 Hz (ss_cold, 0 C, run S2).

The bias blocks and the buffer are not drawn. Their largest device is
kr_ibias's zero-Vgs array MZ, 24000 um of lvt at L = 0.5 (12000 um^2 of
gate), which will set the IP's area once it is drawn.

![kr_core layout](kr_core_layout.png)

`kr_core_layout.png` is generated by `layout/kr_core.py`.

## 13. Not met and not built

The items in the following table are open in `signoff/pending`, which CI
prints. The attempts are those recorded in `doc/design-notes.md`.

| Item | Limit | Best figure (run S1, extracted) | Where | Recorded attempts |
|---|---|---|---|---|
| Restart by EN, to 1% (project row) | at most 2 ms | 2.76 ms | ss_cold, 0 C | 5 |
| vcore's time constant (project row) | at most 0.4 ms | 0.475 ms | ss_cold, 0 C | 4 |
| Overshoot at power-up | VREF not above final | 18.6 to 27.2% above final | every corner | 3 |
| Code 5's end-to-end TC before trim (project row) | -75 to +75 ppm/C | +156.8 / -133.0 ppm/C | ss_cold / ff_hot | 5 |
| The same, mismatch samples (project row) | -75 to +75 ppm/C | +72.0 to +98.4 ppm/C | tt samples | 4 |
| PSRR at 100 Hz (stretch row) | at least 75 dB | 63.9 dB | ss_cold, 0 C | 1 |
| Supply current at 0 and 70 C (project stretch row) | at most 220 nA | 567 nA | tt, 70 C | none |
| Cascode gate bias from a second, smaller 2-T stack | as specified | a two-diode stack fed by one mirror unit | kr_cbias | |
| Planted fault: buffer's input-pair n-well on VDD, against the mismatch PSRR row | row fails | 62.4 dB, row still met | tt samples | |
| Diffusion of a shorted dummy in the extraction (tool) | | whole node area on one dummy | kr_core's M1 row ends | |

The restart and time-constant rows miss at ss_cold, 0 C only. vcore's
capacitance is mostly M2's 152 fingers, which the trim's reach needs, and a
restart carries vcore up through M1's drain capacitance when nx rises. Of
the pairs in the sizing tables the chosen one has the least gate area of M2
per unit of M1's current, which sets vcore's time constant at any scale.
The untrimmed TC rows pull M2 two ways. Per-finger mismatch shifts the
samples' mean TC by +62 ppm/C with fingers of 1 um, so the mismatch row
needs wider fingers, and the bins whose zero-TC ratio holds over process
need 2.6 times the gate area per current or carry a far larger mismatch
shift. Of the probed bins only M2 at 4/0.18 met both TC rows, with a
start-up of 3.05 ms at ss_cold, 0 C (schematic probe), past the 2 ms row.
After trim the TC is at most 22.8 ppm/C, because the trim reaches over
twice the largest untrimmed TC each way. kr_cbias departs from the
specification's second 2-T stack because that stack's zero-Vgs device
carried about 1 pA at ss_cold, 0 C and VREF had not settled 20 ms after
power-up. The planted n-well fault still fails the nominal PSRR row
(39.5 dB at ss_cold, 0 C), and a second fault (kr_core's deep n-well on
VDD) fails the mismatch row. The stretch rows gate nothing and are printed
by every sign-off run. PSRR at ss_cold, 0 C is limited by vch's ripple from
MFB, and meeting 75 dB there would take a new cascode bias path.
