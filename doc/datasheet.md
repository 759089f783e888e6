# kitref2t: 0.23 V always-on voltage reference, SKY130

## 1. Description

kitref2t is an always-on voltage reference for the wake-up receiver of a
SKY130 radio chip. It draws 58 nA from the 1.8 V rail at typical, and the
ripple that the PA driver and the synthesizer put on the shared rail reaches
VREF at least 58.8 dB down at 100 Hz at every corner.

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
section 5, 2.2 nA in all at ss_cold, 0 C, so a DC load current on VREF is
not supported.

## 4. Electrical characteristics

The following table gives the electrical characteristics over every corner
and both temperature ends. Typical is tt at 27 C unless the condition says
otherwise, and min and max are the extremes over the corners and
temperatures named. The limit is the specification's.

| Parameter | Conditions | Min | Typ | Max | Limit | Source, run |
|---|---|---|---|---|---|---|
| VREF, code 5 | every corner at its own temperature | 0.2249 | 0.2301 | 0.2322 | 0.08 to 0.6 V | extracted, S1 |
| VREF after trim, 27 C | each corner's chosen code | 0.2227 | 0.2301 | 0.2340 | reported | extracted, S1 |
| VREF spread, 1 sigma, before trim | tt, 10 samples | | 2.38 | | reported (mV) | extracted, S1 |
| VREF spread, 1 sigma, after trim | tt, 10 samples | | 3.45 | | reported (mV) | extracted, S1 |
| Supply current | 1.8 V, 27 C, tt | | 58.0 | | at most 220 nA | extracted, S1 |
| Supply current, EN low | every corner, 0 and 70 C | 0.24 | 0.30 | 1.08 | reported (nA) | extracted, S1 |
| TC after trim, box method, 0 to 70 C | every corner | 37.4 | 39.4 | 61.7 | at most 150 ppm/C | extracted, S1 |
| TC after trim, box method, 0 to 70 C | tt, 10 samples | 43.4 | | 49.1 | at most 150 ppm/C | extracted, S1 |
| PSRR at 100 Hz | every corner, 0 and 70 C | 58.8 | 73.7 (tt, 0 C) | 89.9 | at least 55 dB | extracted, S1 |
| PSRR at 100 Hz | tt, 10 samples | 88.4 | | 88.7 | at least 55 dB | extracted, S1 |
| PSRR at DC | every corner, 0 and 70 C | 88.6 | 93.6 (tt, 0 C) | 94.0 | reported (dB) | extracted, S1 |
| PSRR at 1 kHz | every corner, 0 and 70 C | 47.1 | 47.9 (tt, 0 C) | 87.2 | reported (dB) | extracted, S1 |
| Line sensitivity | VDD 1.5 to 1.95 V, every corner, 0 and 70 C | 0.021 | 0.021 | 0.052 | at most 1.5 mV/V | extracted, S1 |
| Line sensitivity | VDD 1.2 to 1.8 V, tt | | 0.019 | | at most 1.5 mV/V (stretch) | extracted, S1 |
| Buffer phase margin | 2 to 10 pF, every corner, 0 and 70 C | 77.6 | 82.5 (5 pF, tt, 0 C) | 85.3 | at least 55 deg | extracted, S1 |
| Buffer unity-gain frequency | 5 pF | 425 | 1406 (tt, 0 C) | 144500 | reported (Hz) | extracted, S1 |
| Start-up to 1% of final VREF | 10 us supply ramp, 5 pF, every corner, 0 and 70 C | 0.020 | 1.25 (tt, 0 C) | 3.90 | at most 2 ms, not met | extracted, S1 |
| Restart by EN to 1% | VDD up, 5 pF, every corner, 0 and 70 C | 0.018 | 1.01 (tt, 0 C) | 3.06 | at most 2 ms (project row), not met | extracted, S1 |
| Model against transistors, largest error | tt, codes 4 to 11, 0 to 70 C | | 0.059 | | within 2 mV | model against extracted, S1 (bench `model`) |

The PSRR and start-up rows run at 0 C and 70 C only, so their typical is
given at tt, 0 C, the slower end. Both start-up rows miss at ss_cold, 0 C
alone (section 8).

## 5. Supply current

The supply current follows the zero-Vgs generator's subthreshold current,
which rises about tenfold every 40 C. The following table gives it at both
temperature ends and at 27 C, at each corner's process and supply (run S1,
extracted). The specification binds the current at typical and 27 C only.

| Corner | VDD (V) | 0 C (nA) | 27 C (nA) | 70 C (nA) |
|---|---|---|---|---|
| tt | 1.8 | 8.7 | 58.0 | 563 |
| ss_cold | 1.5 | 2.2 | | 216 |
| ff_hot | 1.95 | 37.7 | | 1401 |

At tt and 70 C the current is 563 nA, above the 220 nA that the project's
stretch row asks at both ends. Meeting it would take 2.6 times less current
at every temperature, 0.8 nA at ss_cold, 0 C, where the start-up is already
too slow, so the current is set for the cold end.

## 6. Supply rejection and line regulation

The two cascodes on M1 hold the rail away from the core, and the ripple
left at VREF comes through the bias lines. The mirror gate vbp cannot follow
the rail above about 5 Hz at these currents, so the mirror's current carries
the ripple into the cascode gate vch. PSRR is lowest at ss_cold, 0 C, where
the currents are smallest. The following table gives it at 100 Hz (run S1,
extracted).

| Corner | 0 C (dB) | 70 C (dB) |
|---|---|---|
| tt | 73.7 | 89.9 |
| ss_cold | 58.8 | 89.3 |
| ff_hot | 81.6 | 88.5 |

![PSRR against frequency](psrr.png)

`psrr.png` is generated by `kitref2t/plots.py` (run P1, extracted).

The line sensitivity from 1.5 to 1.95 V is at most 0.052 mV/V (ss_cold,
0 C), and 0.019 mV/V from 1.2 to 1.8 V at typical, so the IP still works at
1.2 V (run S1, extracted).

## 7. Output noise

The output noise at VREF is an estimate from ngspice's `.noise` analysis
of the whole IP at tt, 27 C, code 5 and 5 pF (run N1, kr_core extracted,
other blocks schematic). The following table gives its spot densities and
its integrals over two bands.

| Figure | Value | Unit |
|---|---|---|
| Density at 10 Hz | 2.80 | uV/rtHz |
| Density at 100 Hz | 1.30 | uV/rtHz |
| Density at 1 kHz | 1.04 | uV/rtHz |
| Integrated, 0.1 to 10 Hz | 16.8 | uV rms |
| Integrated, 10 Hz to 100 kHz | 112.5 | uV rms |

The level is high because every device runs at picoamperes to
nanoamperes. The density shows a small peak of about 1.2 uV/rtHz near
3 kHz and falls off above it.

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
| tt | 0 C | 1.25 | 1.01 | 0.27 |
| tt | 70 C | 0.039 | 0.043 | 0.005 |
| ss_cold | 0 C | 3.90 | 3.06 | 0.70 |
| ss_cold | 70 C | 0.071 | 0.100 | 0.010 |
| ff_hot | 0 C | 0.26 | 0.35 | 0.11 |
| ff_hot | 70 C | 0.020 | 0.018 | 0.002 |

The 2 ms start-up limit is not met at ss_cold, 0 C. VREF also overshoots
at power-up at every corner, to 0.28 to 0.29 V (24 to 26% above its final
value), and stays more than 1% high for 1.08 ms at ss_cold, 0 C, 0.50 ms at
tt, 0 C and under 0.03 ms at 70 C (run S1's startup bench, extracted). A
restart by EN overshoots by 9 to 28%. The overshoot is vcore's own and the
buffer follows it, because vcore is carried up while the cascode gates rise,
before M2's cascode is on (`doc/design-notes.md`, section 5). A load that
must not see VREF above its final value should wait for the start-up time in
the table.

![Start-up](startup.png)

`startup.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 9. Stability

The buffer is compensated by its load. The following table gives its phase
margin over the load range at every corner and both temperature ends
(run S1, extracted). The stab bench finds no frequency at which the loop
phase reaches -180 degrees, so no gain margin is given.

| Corner | Temperature | 2 pF (deg) | 5 pF (deg) | 10 pF (deg) |
|---|---|---|---|---|
| tt | 0 C | 84.2 | 82.5 | 80.1 |
| tt | 70 C | 82.2 | 80.2 | 77.7 |
| ss_cold | 0 C | 82.7 | 81.0 | 79.8 |
| ss_cold | 70 C | 81.6 | 79.5 | 78.3 |
| ff_hot | 0 C | 85.3 | 84.5 | 81.7 |
| ff_hot | 70 C | 82.5 | 80.9 | 77.6 |

![Phase margin against load](phase_margin.png)

`phase_margin.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 10. Trim

The trim adds 0 to 15 units of M2's width (each unit a quarter of M2's
fixed width) and moves VREF's end-to-end slope from about +330 ppm/C at
code 0 to about -350 ppm/C at code 15 at tt. Code 5 is the default before trim.

The trim procedure is as follows:
1. With VDD at 1.8 V and EN high, set a code and read VREF at 0 C and at
   70 C, after VREF has settled (section 8).
2. Repeat for all 16 codes.
3. Keep the code whose VREF changes least between 0 C and 70 C, and program
   it into the trim pins.

The trim bench (`kitref2t/trim.py`) carries out exactly this procedure and
then measures the box-method TC over 0 to 70 C at the chosen code. The codes
it keeps are 5 at tt, 9 at ss_cold and 3 at ff_hot, and 6 or 7 on the ten
mismatch samples (run S1, extracted).

The following table gives VREF at both temperature ends for every code at
tt, from the transistors (run S1, extracted) and from the model (run M1).

| Code | Transistors, 0 C (V) | Transistors, 70 C (V) | Change (mV) | Model, 0 C (V) | Model, 70 C (V) | Change (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.2519 | 0.2580 | +6.01 | 0.2520 | 0.2579 | +5.91 |
| 1 | 0.2458 | 0.2502 | +4.40 | 0.2458 | 0.2502 | +4.33 |
| 2 | 0.2407 | 0.2438 | +3.08 | 0.2408 | 0.2438 | +3.03 |
| 3 | 0.2365 | 0.2384 | +1.97 | 0.2365 | 0.2385 | +1.94 |
| 4 | 0.2328 | 0.2338 | +1.01 | 0.2328 | 0.2338 | +0.99 |
| 5 | 0.2295 | 0.2297 | +0.17 | 0.2296 | 0.2297 | +0.16 |
| 6 | 0.2266 | 0.2260 | -0.59 | 0.2267 | 0.2261 | -0.59 |
| 7 | 0.2240 | 0.2227 | -1.26 | 0.2240 | 0.2228 | -1.26 |
| 8 | 0.2216 | 0.2197 | -1.88 | 0.2216 | 0.2197 | -1.88 |
| 9 | 0.2194 | 0.2169 | -2.45 | 0.2194 | 0.2169 | -2.45 |
| 10 | 0.2173 | 0.2143 | -2.97 | 0.2173 | 0.2144 | -2.97 |
| 11 | 0.2154 | 0.2119 | -3.46 | 0.2154 | 0.2120 | -3.46 |
| 12 | 0.2136 | 0.2097 | -3.91 | 0.2137 | 0.2097 | -3.92 |
| 13 | 0.2119 | 0.2076 | -4.34 | 0.2120 | 0.2076 | -4.35 |
| 14 | 0.2104 | 0.2056 | -4.74 | 0.2104 | 0.2056 | -4.76 |
| 15 | 0.2089 | 0.2038 | -5.11 | 0.2089 | 0.2038 | -5.14 |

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
(tt from run S1's bench `model`, ss_cold and ff_hot from run M1, kr_core
extracted).

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| V0 | mV | 254.80 | 259.14 | 250.71 |
| a1 | uV/K | 91.42 | 129.48 | 50.28 |
| a2 | nV/K^2 | -437.3 | -711.3 | -176.0 |
| n | | 1.1756 | 1.1950 | 1.1522 |
| r | | 0.25 | 0.25 | 0.25 |
| S_line | uV/V | -26.4 | -24.0 | -48.6 |
| H_rip, as rejection | dB | 93.5 | 89.0 | 88.6 |
| f_rip | Hz | 69.4 | 3.13 | 1715 |
| Largest error, codes 4 to 11, 0 to 70 C | mV | 0.059 | 0.131 | 0.083 |

The specification holds the model to 2 mV at typical, and it lands at
0.059 mV (code 4, 0 C). The pole is placed so that the model's rejection
equals the transistors' at 100 Hz (within 0.7 dB at tt and 2.3 dB at
ff_hot, where S_line and the AC run's DC gain differ). At 1 kHz the model's
rejection is 3.1 dB above the transistors' at tt and 8.3 dB below at
ss_cold. Above about 10 kHz at tt and 300 Hz at ss_cold the transistors'
rejection flattens near 45 dB while the model's keeps falling, so the model
is meant for ripple below those frequencies. `doc/design-notes.md`
(section 11) gives the fit and the comparison in full.

## 12. Layout

The core and its trim are drawn by `layout/kr_core.py`, a gdstk script, on
62.0 um by 36.6 um (2294 um^2). M1's 64 fingers sit in two rows in their own
isolated p-well, tied to its source vcore, whose deep n-well is held at
VREF. M2's fixed units and the trim segments are equal units in a
common-centroid grid with a dummy at each end of every row. The cascodes sit
beside them, the trim switches outside, and a tap ring surrounds the cell.
The drawn core has no DRC error in Magic or KLayout and matches its
schematic in netgen LVS (run S2). Its PSRR at vcore, extracted and driven by
the schematic bias blocks, is at least 59.0 dB at 100 Hz (ss_cold, 0 C,
run S2). The bias blocks and the buffer are not drawn.

![kr_core layout](kr_core_layout.png)

`kr_core_layout.png` is generated by `layout/kr_core.py`.

## 13. Not met and not built

The items in the following table are open in `signoff/pending`, which CI
prints.

| Item | Limit | Best figure (run S1, extracted) | Where |
|---|---|---|---|
| Start-up from the supply, to 1% | at most 2 ms | 3.90 ms | ss_cold, 0 C |
| Restart by EN, to 1% (project row) | at most 2 ms | 3.06 ms | ss_cold, 0 C |
| vcore's time constant (project row) | at most 0.4 ms | 0.70 ms | ss_cold, 0 C |
| Overshoot at power-up | VREF not above final | 24 to 26% above final | every corner |
| Code 5's end-to-end TC before trim (project row) | -75 to +75 ppm/C | +153.0 / -144.1 ppm/C | ss_cold / ff_hot |
| The same, mismatch samples (project row) | -75 to +75 ppm/C | 53.8 to 95.0 ppm/C | tt samples |
| Cascode gate bias from a second, smaller 2-T stack | as specified | a two-diode stack fed by one mirror unit | kr_cbias |

The start-up rows miss at ss_cold, 0 C only, where M1's subthreshold
current is about 12 pA. After trim the TC is at most 61.7 ppm/C, because
the trim reaches over twice the largest untrimmed TC each way. kr_cbias departs from
the specification's second 2-T stack because that stack's zero-Vgs device
carried about 1 pA at ss_cold, 0 C and VREF had not settled 20 ms after
power-up. The analysis and the attempts behind each item are in
`doc/design-notes.md`. The stretch rows that miss (PSRR of 75 dB at 100 Hz,
58.8 dB at ss_cold, 0 C, and the supply current at 0 and 70 C, 563 nA at tt,
70 C) gate nothing and are printed by every sign-off run. The bias blocks and
the buffer are not drawn.
