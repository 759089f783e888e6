# kitref2t: 0.23 V always-on voltage reference, SKY130

## 1. Description

kitref2t is an always-on voltage reference for the wake-up receiver of a
SKY130 radio chip. It draws 119 nA from the 1.8 V rail at typical with both
outputs on, and the ripple that the PA driver and the synthesizer put on the
shared rail reaches VREF at least 63.7 dB down at 100 Hz at every corner.

The reference is a two-transistor subthreshold core. An nfet_01v8_lvt (M1)
at zero Vgs feeds a diode-connected nfet_01v8 (M2), and VREF is their
threshold difference plus a PTAT term set by the ratio of their widths. A
cascode on each core device keeps the supply out of M1's drain, where a
plain 2-T reference would pass it through DIBL and channel-length
modulation. A 4-bit binary trim adds width to M2 and sets the temperature
coefficient. A zero-Vgs generator biases the cascodes and the buffers, and a
PMOS-input five-transistor OTA in weak inversion buffers VREF at unity gain,
compensated by its load. A second buffer of the same kind follows VREF and
gives the ADC its reference, VREF_ADC, with its own enable.

The following diagram shows the five cells and the bias lines between them.

```
          VDD ──────┬───────────────┬──────────────────┬───────────────┬────────────────┐
                    │               │                  │               │                │
   EN ──► kr_ibias  │   kr_cbias    │     kr_core      │    kr_buf     │   kr_bufadc    │
         zero-Vgs   │   mirror unit │  cascoded 2-T    │  PMOS-input   │  PMOS-input    │
         generator, │   into two    │  core + 4-bit    │  5T OTA,      │  5T OTA, tail  │
         EN inverter│   diodes      │  trim of M2      │  unity gain   │  switched in   │
                    │               │                  │               │  its source    │
   vbp  ────────────┼──────► MFB ───┼──────────────────┼──► tail ──────┼──► tail        │
   vcas ────────────┼───────────────┼──────► MC1B      │               │                │
   en_b ────────────┼───────────────┼──────► header    │               │                │
                    │  vch, vcl ────┼──────► MC1, MC2  │               │                │
   TRIM0..3 ────────┼───────────────┼──────► switches  │               │    EN_ADC ◄────┼── EN_ADC
                    │               │        vcore ────┼──► inp   out ─┼──► inp    out ─┼──► VREF_ADC
                    │               │                  │               ├────────────────┼──► VREF
          VSS ──────┴───────────────┴──────────────────┴───────────────┴────────────────┘
```

Every figure in this datasheet names the run that made it, given in the
following table, and says whether it comes from the extracted core, the
schematic or the behavioural model.

| Run | Command | What is simulated |
|---|---|---|
| S1 | `signoff run signoff/kitref2t.toml`, and the same benches by `signoff sim signoff/kitref2t.toml BENCH --corner tt,ss_cold,ff_hot` | kr_core extracted from its layout, kr_ibias, kr_cbias, kr_buf and kr_bufadc as schematic transistors (signoff's tables label these rows "on the schematic", and its notes name the four cells simulated from their SPICE netlists) |
| S2 | `signoff run signoff/kr_core.toml` | the drawn core alone: DRC, LVS and the core's PSRR, extracted |
| N1 | `make noise` | `.noise` of the whole IP at typical, kr_core extracted |
| M1 | `make model-sweep` | the Verilog-A model, fitted at each corner by the bench `model` |
| P1 | `make plots` | the plots in this datasheet, from `signoff sim` runs of the benches and from M1 |

The corners are tt (1.8 V, 27 C), ss_cold (ss process, 1.5 V, 0 C, high
wire loads) and ff_hot (ff process, 1.95 V, 70 C, low wire loads). Rows that
run at both temperature ends visit 0 C and 70 C at each corner's process and
supply. Mismatch figures come from ten fixed-seed samples at tt. The
start-up and restart figures are the worst of trim codes 0, 5 and 15, and
every figure is taken with EN_ADC high unless the condition says otherwise.

## 2. Pins

The pins of the top cell `kitref2t` (`blocks/kitref2t.spice`) are listed in
the following table, in the cell's port order.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.5 to 1.95 V, 1.8 V nominal |
| VSS | supply | ground |
| EN | input, static level | high turns the IP on; low turns every branch off and pulls VREF and VREF_ADC to VSS |
| TRIM0..TRIM3 | input, static level | trim code, TRIM0 the least significant bit; 5 (0101) is the untrimmed default |
| VREF | output | the buffered reference, 2 to 10 pF load |
| EN_ADC | input, level | high turns the ADC output on while EN is high |
| VREF_ADC | output | the ADC's reference, a buffered copy of VREF, 2 to 10 pF and the ADC's sampling load |

The trim pins, EN and EN_ADC are CMOS levels referred to VDD and VSS. They
are wired straight to the trim switches and the enable inverters, so they
must be held at a rail, never left open.

The enables set the modes in the following table (run S1, extracted,
tt, 27 C).

| EN | EN_ADC | VREF | VREF_ADC | Supply current |
|---|---|---|---|---|
| low | either | at VSS | at VSS | 1.04 nA |
| high | low | on | within 21 mV of VSS once settled | 71.0 nA |
| high | high | on | on | 118.7 nA |

With EN_ADC low, VREF_ADC settles a few Vt above VSS, held by the ADC
buffer's keep-alive unit against its pull-down, because a harder pull-down
moves VREF at the falling edge. After EN_ADC falls, VREF_ADC takes
milliseconds to come down to that level, longest at slow process and 0 C
with a high supply. At power-up with EN_ADC held low, VREF_ADC is not held
down. The ADC buffer's ramp node starts at VSS, so the tail switch is on,
VREF_ADC rises with VREF and it comes down over milliseconds as the ramp
lifts the node. This case fails the project's 50 mV row (section 14). An EN
cycle with EN_ADC low keeps VREF_ADC down, because the ramp node is held at
VDD while EN is low.

EN_ADC may toggle while the IP runs. At code 5, with 5 pF on VREF_ADC and
1 us EN_ADC edges, VREF moves by at most 0.96 mV at each edge (section 10).
At code 0, and with 2 pF on VREF_ADC, VREF moves by more than 1 mV at the
rising edge, which fails the project's 1 mV row (section 14).

## 3. Operating conditions

The IP is designed for and verified over the conditions in the following
table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.5 | 1.8 | 1.95 | V |
| Ambient temperature | 0 | 27 | 70 | C |
| Load capacitance on VREF | 2 | 5 | 10 | pF |
| Load capacitance on VREF_ADC | 2 | 5 | 10 | pF |
| ADC sampling capacitor on VREF_ADC, at 1 kS/s | | 0.5 | | pF |
| Supply ramp (power-up) | | 10 | | us |
| Resistive load on VREF or VREF_ADC | none | | | |

VREF drives a capacitive load only (the receiver's comparator and bias
network). VREF_ADC drives the ADC's reference input, a 5 pF reservoir and a
0.5 pF sampling capacitor that the ADC discharges and then connects to
VREF_ADC once every period (section 10). The buffers' tail currents are a
share of the supply current in section 5, 8.8 nA in all at ss_cold, 0 C, so
a DC load current on either output is not supported.

## 4. Electrical characteristics

The following table gives the electrical characteristics over every corner
and both temperature ends. Typical is tt at 27 C unless the condition says
otherwise, and min and max are the extremes over the corners and
temperatures named. The limit is the specification's, or the project's
where the table says so.

| Parameter | Conditions | Min | Typ | Max | Limit | Source, run |
|---|---|---|---|---|---|---|
| VREF, code 5 | every corner at its own temperature | 0.2260 | 0.2303 | 0.2327 | 0.08 to 0.6 V | extracted, S1 |
| VREF after trim, 27 C | each corner's chosen code | 0.2225 | 0.2271 | 0.2349 | reported | extracted, S1 |
| VREF spread, 1 sigma, before trim | tt, 10 samples | | 3.45 | | reported (mV) | extracted, S1 |
| VREF spread, 1 sigma, after trim | tt, 10 samples | | 3.69 | | reported (mV) | extracted, S1 |
| Supply current, both outputs on | 1.8 V, 27 C, tt | | 118.7 | | at most 220 nA | extracted, S1 |
| Supply current, EN_ADC low | 1.8 V, 27 C, tt | | 71.0 | | reported (nA) | extracted, S1 |
| Supply current, EN low | every corner, 0 and 70 C | 0.58 | 1.04 | 2.03 | reported (nA) | extracted, S1 |
| TC after trim, box method, 0 to 70 C | every corner | 6.2 | 23.2 | 23.2 | at most 150 ppm/C | extracted, S1 |
| TC after trim, box method, 0 to 70 C | tt, 10 samples | 10.8 | | 23.1 | at most 150 ppm/C | extracted, S1 |
| PSRR at 100 Hz | every corner, 0 and 70 C | 63.7 | 74.3 (tt, 0 C) | 91.2 | at least 55 dB | extracted, S1 |
| PSRR at 100 Hz | tt, 10 samples | 88.3 | | 88.8 | at least 55 dB | extracted, S1 |
| PSRR at DC | every corner, 0 and 70 C | 89.7 | 94.8 (tt, 0 C) | 94.9 | reported (dB) | extracted, S1 |
| PSRR at 1 kHz | every corner, 0 and 70 C | 49.3 | 49.3 (tt, 0 C) | 88.2 | reported (dB) | extracted, S1 |
| Line sensitivity | VDD 1.5 to 1.95 V, every corner, 0 and 70 C | 0.018 | 0.018 | 0.037 | at most 1.5 mV/V | extracted, S1 |
| Line sensitivity | VDD 1.2 to 1.8 V, tt | | 0.016 | | at most 1.5 mV/V (stretch) | extracted, S1 |
| Buffer phase margin | 2 to 10 pF, every corner, 0 and 70 C | 78.8 | 81.2 (5 pF, tt, 0 C) | 83.7 | at least 55 deg | extracted, S1 |
| Buffer unity-gain frequency | 5 pF | 799 | 1623 (tt, 0 C) | 117800 | reported (Hz) | extracted, S1 |
| Start-up to 1% of final VREF | 10 us supply ramp, 5 pF, every corner, 0 and 70 C | 0.022 | 0.70 (tt, 0 C) | 1.65 | at most 2 ms | extracted, S1 |
| Restart by EN to 1% | VDD up, 5 pF, every corner, 0 and 70 C | 0.021 | 1.47 (tt, 0 C) | 3.23 | at most 2 ms (project row), not met | extracted, S1 |
| Model against transistors, largest error | tt, codes 4 to 11, 0 to 70 C | | 0.054 | | within 2 mV | model against extracted, S1 (bench `model`) |

The PSRR and start-up rows run at 0 C and 70 C only, so their typical is
given at tt, 0 C, the slower end. The rows after trim hold for VREF read
after the wait that section 11 gives for a code change. The restart by EN
misses 2 ms at ss process and 0 C, at both ends of the supply range
(section 8). The ADC output's characteristics are in section 10.

## 5. Supply current

The supply current follows the zero-Vgs generator's subthreshold current,
which rises about tenfold every 40 C. The following table gives it at both
temperature ends and at 27 C, at each corner's process and supply, with both
outputs on and with EN_ADC low (run S1, extracted). The specification binds
the current at typical and 27 C only, with both outputs on.

| Corner | VDD (V) | 0 C (nA) | 27 C (nA) | 70 C (nA) | 0 C, EN_ADC low (nA) | 27 C, EN_ADC low (nA) | 70 C, EN_ADC low (nA) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 19.1 | 118.7 | 1020 | 11.2 | 71.0 | 668 |
| ss_cold | 1.5 | 8.8 | 58.9 | 568 | 5.3 | 35.2 | 369 |
| ff_hot | 1.95 | 40.9 | 235.0 | 1774 | 24.2 | 142.0 | 1197 |

Every branch is a unit of the bias mirror's current: two in the mirror's
diode, seven in kr_buf's tail and one for each cascode bias. kr_bufadc adds
58.5 nA at tt, 27 C with EN_ADC high, about eleven units (its ten tail units
and its sink bias), and 10.8 nA, two units, with EN_ADC low. At tt and 70 C
the current is 1020 nA, above the 220 nA that the project's stretch row asks
at both ends. Meeting it would take 4.6 times less current at every
temperature, which the start-up at ss_cold, 0 C and the ADC buffer's
sampling error there do not allow, so the current is set for the cold end.

## 6. Supply rejection and line regulation

The two cascodes on M1 hold the rail away from the core, and the ripple
left at VREF comes through the bias lines. The mirror gate vbp cannot follow
the rail above about 5 Hz at these currents, so the mirror's current carries
the ripple into the cascode gate vch. PSRR is lowest at ss_cold, 0 C, where
the currents are smallest. The following table gives it at 100 Hz at both
outputs (run S1, extracted).

| Corner | VREF, 0 C (dB) | VREF, 70 C (dB) | VREF_ADC, 0 C (dB) | VREF_ADC, 70 C (dB) |
|---|---|---|---|---|
| tt | 74.3 | 91.0 | 74.0 | 95.8 |
| ss_cold | 63.7 | 91.2 | 63.5 | 95.5 |
| ff_hot | 82.4 | 89.7 | 82.2 | 96.1 |

![PSRR against frequency](psrr.png)

`psrr.png` is generated by `kitref2t/plots.py` (run P1, extracted).

The line sensitivity from 1.5 to 1.95 V is at most 0.037 mV/V (ff_hot,
70 C), and 0.016 mV/V from 1.2 to 1.8 V at typical. At 1.2 V and typical
process the IP starts in 0.74 ms at 0 C, VREF is 0.2301 V and its PSRR at
100 Hz is 70.9 dB at 0 C and 76.2 dB at 70 C (run S1's stretch rows,
extracted).

## 7. Output noise

The output noise at VREF is an estimate from ngspice's `.noise` analysis
of the whole IP at tt, 27 C, code 5, with 5 pF on VREF and on VREF_ADC (run
N1, kr_core extracted, other blocks schematic). The following table gives
its spot densities and its integrals over two bands.

| Figure | Value | Unit |
|---|---|---|
| Density at 10 Hz | 3.80 | uV/rtHz |
| Density at 100 Hz | 1.52 | uV/rtHz |
| Density at 1 kHz | 1.01 | uV/rtHz |
| Integrated, 0.1 to 10 Hz | 24.3 | uV rms |
| Integrated, 10 Hz to 100 kHz | 105.8 | uV rms |

The level is high because every device runs at picoamperes to
nanoamperes. The density is flicker noise below about 100 Hz, stays near
1 uV/rtHz from 300 Hz to 5 kHz and falls above 10 kHz.

## 8. Start-up

When the supply ramps up with EN high, or EN rises with the supply up, the
zero-Vgs generator starts by itself. vcore is thrown up by coupling,
overshoots and falls back to its final value with its own time constant
(vcore's capacitance over M1's conductance). That time constant is set by
M1's subthreshold current, so the start-up time grows steeply at cold and
slow process. The following table gives the time to within 1% of the final
VREF into 5 pF, the worst of trim codes 0, 5 and 15, and vcore's time
constant from the func bench's admittance run (run S1, extracted).

| Corner | Temperature | From the supply (ms) | VREF_ADC from the supply (ms) | By EN (ms) | vcore's time constant (ms) |
|---|---|---|---|---|---|
| tt | 0 C | 0.70 | 0.77 | 1.47 | 0.21 |
| tt | 70 C | 0.040 | 0.044 | 0.042 | 0.004 |
| ss_cold | 0 C | 1.65 | 1.77 | 3.23 | 0.477 |
| ss_cold | 70 C | 0.072 | 0.075 | 0.077 | 0.008 |
| ff_hot | 0 C | 0.31 | 0.34 | 0.66 | 0.10 |
| ff_hot | 70 C | 0.022 | 0.025 | 0.021 | 0.002 |

The start-up from the supply meets 2 ms at every corner and code, with
1.65 ms at ss_cold, 0 C (code 15; 1.49 ms at code 0 and 1.56 ms at code 5).
VREF overshoots at power-up by 18.2 to 27.3% (0.27 to 0.30 V) at every
corner and code, and the start-up time is the fall from that peak: at
ss_cold, 0 C VREF dips at most 0.37% under its final value afterwards. A
restart by EN overshoots by 13.1 to 29.1% and misses 2 ms at ss process and
0 C, at 1.5 V (3.23 ms at ss_cold, code 15) and at 1.95 V, where it misses
with EN_ADC low as well. Two effects slow it. nx rises when EN returns and
carries vcore up through M1's drain capacitance, which then settles with
vcore's own time constant, and the ADC buffer's tail gates on vbp slow
vbp's return (`doc/design-notes.md`, sections 5 and 12). The overshoot is
vcore's own and the buffers follow it. A load that must not see VREF above
its final value should wait for the start-up time in the table.

![Start-up](startup.png)

`startup.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 9. Stability

Both buffers are compensated by their loads. The following table gives
kr_buf's phase margin over the load range at every corner and both
temperature ends (run S1, extracted). The stab bench finds no frequency at
which the loop phase reaches -180 degrees, so no gain margin is given.

| Corner | Temperature | 2 pF (deg) | 5 pF (deg) | 10 pF (deg) |
|---|---|---|---|---|
| tt | 0 C | 83.2 | 81.2 | 80.4 |
| tt | 70 C | 80.8 | 79.3 | 80.1 |
| ss_cold | 0 C | 83.7 | 81.9 | 80.5 |
| ss_cold | 70 C | 81.5 | 79.9 | 80.2 |
| ff_hot | 0 C | 82.5 | 80.5 | 80.4 |
| ff_hot | 70 C | 79.9 | 78.8 | 80.0 |

kr_bufadc's phase margin is 82.5 to 89.1 degrees over the same loads,
corners and temperatures, lowest at ff_hot, 70 C and 2 pF (stab_adc bench,
run S1, extracted).

![Phase margin against load](phase_margin.png)

`phase_margin.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 10. ADC output

kr_bufadc follows VREF, not vcore, so its turn-on and the ADC's sampling
reach the core only through kr_buf's low output impedance. Its tail of ten
mirror units is switched in its source by a switch whose gate is ramped by
a quarter of a unit into 1.6 pF, so the pair's common source moves slowly
and the charge that it moves into VREF through the input pair's gate
reaches VREF at a rate kr_buf can hold. A keep-alive unit past the switch
keeps the common source near its on level while the output is off, and a
turn-on helper unit feeds the tail while EN_ADC is high, so VREF_ADC comes
back within 2 ms.

The ADC's reference input is stated as the load: a 5 pF reservoir on
VREF_ADC and a 0.5 pF sampling capacitor that kit nfet switches discharge
and then connect to VREF_ADC once every 1 ms. In each period the capacitor
is discharged from 0.02 to 0.08 ms, connected from 0.1 to 0.8 ms, and
sampled when the connect switch opens; the clocks have 100 ns edges behind
1 kOhm. Each sample drops VREF_ADC by about 21 mV, and the buffer must bring
it back within the 0.7 ms that the switch stays closed. The following table
gives the ADC output's characteristics at every corner and both
temperature ends, and on the ten tt samples where the condition says so
(run S1, extracted; all are project rows).

| Parameter | Conditions | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| VREF_ADC | every corner, 0 and 70 C | 0.2275 | 0.2319 | 0.2369 | 0.08 to 0.6 V |
| VREF_ADC - VREF | every corner, 0 and 70 C | +1.05 | +1.49 | +1.51 | -5 to +5 mV |
| VREF_ADC - VREF | tt, 10 samples | +0.61 | | +3.40 | -5 to +5 mV |
| Sampling error at each instant | 1 kS/s, 0.5 pF on 5 pF | | 0.029 (tt, 0 C) | 0.090 | at most 0.45 mV |
| VREF's peak move, EN_ADC edges and sampling | code 5, 5 pF on VREF_ADC, 1 us EN_ADC edges, every corner, 0 and 70 C | 0.44 | 0.66 (tt, 0 C) | 0.96 | at most 1 mV |
| VREF's peak move, EN_ADC edges and sampling | code 5, 5 pF on VREF_ADC, 1 us EN_ADC edges, tt, 10 samples | 0.69 | | 0.79 | at most 1 mV |
| Start-up of VREF_ADC to 1% | 10 us supply ramp, codes 0, 5 and 15 | 0.025 | 0.77 (tt, 0 C) | 1.77 | at most 2 ms |
| Turn-on by EN_ADC to 1% | VDD and VREF up | 0.010 | 0.70 (tt, 0 C) | 1.77 | at most 2 ms |
| PSRR at 100 Hz at VREF_ADC | every corner, 0 and 70 C | 63.5 | 74.0 (tt, 0 C) | 96.1 | at least 55 dB |
| Phase margin | 2 to 10 pF | 82.5 | 88.2 (5 pF, tt, 0 C) | 89.1 | at least 55 deg |
| VREF_ADC with EN_ADC low | settled, 10 to 12 ms after EN_ADC falls, every corner, 0 and 70 C | 14.6 | 16.1 | 20.6 | within 50 mV of VSS |
| VREF_ADC after EN low and high, EN_ADC low | every corner, 0 and 70 C | 14.8 | 21.4 | 34.3 | within 50 mV of VSS |
| Model against transistors, VREF_ADC | tt, codes 4 to 11, 0 to 70 C | | 0.202 | | within 2 mV |

VREF's move at the EN_ADC edges has the least margin. The adc bench runs
code 5 with 5 pF on VREF_ADC and 1 us EN_ADC edges, and there VREF moves by
0.96 mV at ff_hot, 70 C, where the rising edge moves VREF most, and by up
to 0.99 mV on ten samples at ff_hot (`signoff sim signoff/kitref2t.toml adc
--corner tt,ss_cold,ff_hot`, extracted; the mismatch row itself reads the
tt samples). The row fails at code 0 and with 2 pF on VREF_ADC (section 2)
because of the charge that the buffer's turn-on moves into VREF, which a
smaller reservoir on VREF_ADC passes on faster. A faster turn-on costs
margin too, because the turn-on helper's two-unit rise of VREF_ADC alone
moves VREF by about 0.7 mV at 70 C (`doc/design-notes.md`, section 12).

VREF_ADC's level with EN_ADC low is read 10 to 12 ms after EN_ADC falls
(func bench), where it has settled at every corner. Section 2 gives its
fall after the edge and its rise at power-up with EN_ADC held low.

![ADC output](adc.png)

`adc.png` is generated by `kitref2t/plots.py` (run P1, extracted).

## 11. Trim

The trim adds 0 to 15 units of M2's width (each unit a quarter of M2's
fixed width) and moves VREF's end-to-end slope from about +340 ppm/C at
code 0 to about -340 ppm/C at code 15 at tt. Code 5 is the default before trim.

The trim procedure is as follows:
1. With VDD at 1.8 V and EN high, set a code, wait at least 12.6 ms after
   the code change, and read VREF at 0 C and at 70 C.
2. Repeat for all 16 codes.
3. Keep the code whose VREF changes least between 0 C and 70 C, and program
   it into the trim pins.

A code change settles slowest at ss process and 0 C, because a segment
switched off recharges its source bus only through its own off units. The
wait in step 1 is the time that a change from code 13 to code 5 took there
at 1.8 V to settle (review probe R4-2 in `doc/design_review.rst`,
extracted). That probe ran before the trim keepers were added and has not
been run again. Readings taken sooner at the cold end are off by
millivolts, enough to keep a code several steps away from the one that
settled readings give, and the TC after trim in section 4 holds only for
settled readings.

The trim bench (`kitref2t/trim.py`) carries out this procedure on operating
points, which are settled by construction, and then measures the box-method
TC over 0 to 70 C at the chosen code. The codes it keeps are 6 at tt, 9 at
ss_cold and 3 at ff_hot, and 7 on every one of the ten mismatch samples
(run S1, extracted). No bench steps the codes in transient.

An off segment's source bus floats up to M2's drain, so its units carry the
leakage of the bus's junctions. A pfet junction keeper on each bus, in M1's
n-well ring on VREF, feeds the bus about 80% of that leakage at 70 C, and
the worst off segment carries 0.116% of its on current (ss_cold) against a
project row of 0.5% (run S1, extracted), and 0.186% at the crossing ss,
1.95 V, 70 C (`make crossings`). The row holds while the keepers' junction
leakage is 0.52 to 2.06 times the kit's model relative to the bus's
(schematic probe, `doc/design-notes.md`, section 3); the kit's junction
models have no process spread, so this ratio is not verified over process.

The following table gives VREF at both temperature ends for every code at
tt, from the transistors (run S1, extracted) and from the model (run M1).

| Code | Transistors, 0 C (V) | Transistors, 70 C (V) | Change (mV) | Model, 0 C (V) | Model, 70 C (V) | Change (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.2525 | 0.2587 | +6.23 | 0.2525 | 0.2587 | +6.18 |
| 1 | 0.2463 | 0.2509 | +4.62 | 0.2463 | 0.2509 | +4.60 |
| 2 | 0.2413 | 0.2446 | +3.31 | 0.2413 | 0.2446 | +3.31 |
| 3 | 0.2370 | 0.2392 | +2.20 | 0.2370 | 0.2392 | +2.21 |
| 4 | 0.2333 | 0.2346 | +1.23 | 0.2333 | 0.2346 | +1.26 |
| 5 | 0.2301 | 0.2305 | +0.39 | 0.2301 | 0.2305 | +0.43 |
| 6 | 0.2272 | 0.2268 | -0.37 | 0.2272 | 0.2268 | -0.32 |
| 7 | 0.2245 | 0.2235 | -1.04 | 0.2245 | 0.2235 | -0.99 |
| 8 | 0.2221 | 0.2205 | -1.67 | 0.2221 | 0.2205 | -1.61 |
| 9 | 0.2199 | 0.2177 | -2.23 | 0.2199 | 0.2177 | -2.18 |
| 10 | 0.2179 | 0.2151 | -2.76 | 0.2179 | 0.2152 | -2.70 |
| 11 | 0.2160 | 0.2127 | -3.25 | 0.2159 | 0.2128 | -3.19 |
| 12 | 0.2142 | 0.2105 | -3.71 | 0.2142 | 0.2105 | -3.65 |
| 13 | 0.2125 | 0.2084 | -4.14 | 0.2125 | 0.2084 | -4.08 |
| 14 | 0.2109 | 0.2064 | -4.54 | 0.2109 | 0.2064 | -4.49 |
| 15 | 0.2094 | 0.2045 | -4.93 | 0.2094 | 0.2045 | -4.87 |

The transistors and the model both keep code 6 at tt, where codes 5 and 6
change by +0.39 and -0.37 mV on the transistors and by +0.43 and -0.32 mV
in the model, a near tie that the model's 0.05 mV error could move. The
model's table therefore serves to plan the trim, and the transistors'
reading decides it.

![VREF against temperature](vref_temp.png)

`vref_temp.png` is generated by `kitref2t/plots.py` (run P1): the model at
every code and the transistors at the chosen code (extracted).

## 12. Behavioural model

The Verilog-A model `model/kitref2t.va` has the top cell's pins and gives
VREF as a function of temperature, supply and trim code:

    VREF = V0 + a1*(T - T0) + a2*(T - T0)^2 - n*(k/q)*T*ln(1 + code*r) + S_line*(VDD - 1.8)

with T0 = 300.15 K. Ripple on VDD reaches VREF as
S_line + H_rip*s/(2*pi*f_rip), a rejection that is flat at DC and falls
20 dB a decade above f_rip. VREF_ADC is VREF plus the ADC buffer's offset,
Vos + Vos_tc*(T - T0). Each output is a source behind 1 kOhm; EN low pulls
both to VSS, and EN_ADC low pulls VREF_ADC to VSS. The buffers' loops, the
ADC's sampling, the start-up and the noise are not modelled. `make model`
compiles it with OpenVAF to `build/kitref2t.osdi`, which ngspice loads with
`pre_osdi` in its control section.

The bench `model` fits the parameters at each corner from runs of the whole
transistor-level IP at codes 0 and 15 from 0 to 70 C, with r taken from the
drawn widths, and the ripple terms from an AC run at code 5. It then runs
the compiled model against the transistors at codes 4 to 11, which the fit
does not use. The following table gives the parameters and the agreement
(run S1's model bench at the three corners, kr_core extracted; run M1 makes
the same figures).

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| V0 | mV | 255.02 | 258.96 | 251.59 |
| a1 | uV/K | 89.95 | 123.38 | 52.21 |
| a2 | nV/K^2 | -105.2 | -62.1 | -98.7 |
| n | | 1.1753 | 1.1964 | 1.1505 |
| r | | 0.25 | 0.25 | 0.25 |
| S_line | uV/V | -21.0 | -10.4 | -42.9 |
| H_rip, as rejection | dB | 94.9 | 95.2 | 89.7 |
| f_rip | Hz | 55.1 | 2.66 | 1547 |
| Vos | mV | 1.43 | 1.33 | 1.48 |
| Vos_tc | uV/K | 3.6 | 6.8 | 1.0 |
| Largest error at VREF, codes 4 to 11, 0 to 70 C | mV | 0.054 | 0.047 | 0.075 |
| Largest error at VREF_ADC, codes 4 to 11, 0 to 70 C | mV | 0.202 | 0.198 | 0.194 |

The specification holds the model to 2 mV at typical, and it lands at
0.054 mV (code 8, 65 C); the project holds VREF_ADC to the same 2 mV. The
pole is placed so that the model's rejection equals the transistors' at
100 Hz (within 0.4 dB at tt and ss_cold and 2.4 dB at ff_hot, where S_line
and the AC run's DC gain differ). At 1 kHz the model's rejection is 2.1 dB
above the transistors' at tt and 6.0 dB below at ss_cold. Higher up the
transistors' rejection flattens near 45 dB while the model's keeps
falling, so the model is meant for ripple up to about 1 kHz.
`doc/design-notes.md` (section 11) gives the fit and the comparison in full.

## 13. Layout

The core and its trim are drawn by `layout/kr_core.py`, a gdstk script, on
83.9 um by 36.6 um (3099 um^2 as signoff counts it). M1's 64 fingers sit in
two rows in their own isolated p-well, tied to its source vcore, whose deep
n-well is held at VREF. M2's fixed units and the trim segments are equal
units in a 3 by 7 common-centroid grid, with two dummy units in the grid and
a dummy at each end of every row, all on VSS. The cascodes sit beside them,
the trim switches outside, the trim keepers in an n-well joined to M1's
n-well ring, and a tap ring surrounds the cell. The drawn core has no DRC
error in Magic or KLayout and matches its schematic in netgen LVS (run S2).
Its PSRR at vcore, extracted and driven by the schematic bias blocks, is at
least 64.1 dB at 100 Hz (ss_cold, 0 C, run S2).

The bias blocks and the buffers are not drawn. Their largest device is
kr_ibias's zero-Vgs array MZ, 24000 um of lvt at L = 0.5 (12000 um^2 of
gate), which will set the IP's area once it is drawn.

![kr_core layout](kr_core_layout.png)

`kr_core_layout.png` is generated by `layout/kr_core.py`.

## 14. Not met and not built

The items in the following table are open in `signoff/pending`, which CI
prints. The figures are from run S1, extracted. The two EN_ADC cases are
outside the cases that run S1 simulates, and they were found failing by the
review's probe runs (R6-1 and R6-5 in `doc/design_review.rst`). The
attempts are those recorded in `doc/design-notes.md` and, for the rows
marked out of reach, in `doc/attempts/`.

| Item | Limit | Best figure | Where | Recorded attempts |
|---|---|---|---|---|
| Restart by EN, to 1% (project row) | at most 2 ms | 3.23 ms | ss_cold, 0 C, code 15; missed at ss, 1.95 V, 0 C too | 5 |
| VREF's peak move at EN_ADC's rising edge (project row) | at most 1 mV | more than 1 mV, fails | code 0 at ff_hot, 70 C; 2 pF on VREF_ADC at tt, 27 C and ff_hot, 70 C | none |
| VREF_ADC at power-up with EN_ADC held low (project row) | within 50 mV of VSS | rises with VREF and comes down over milliseconds, fails | every corner | none |
| vcore's time constant (project row, out of reach) | at most 0.4 ms | 0.477 ms | ss_cold, 0 C | 4 |
| Overshoot at power-up | VREF not above final | 18.2 to 27.3% above final | every corner | 3 |
| Code 5's end-to-end TC before trim (project row, out of reach) | -75 to +75 ppm/C | +162.6 / -131.3 ppm/C | ss_cold / ff_hot | 5 |
| The same, mismatch samples (project row, out of reach) | -75 to +75 ppm/C | +74.1 to +105.5 ppm/C | tt samples | 4 |
| PSRR at 100 Hz (stretch row) | at least 75 dB | 63.7 dB | ss_cold, 0 C | 1 |
| Supply current at 0 and 70 C (project stretch row) | at most 220 nA | 1020 nA | tt, 70 C | none |
| Cascode gate bias from a second, smaller 2-T stack | as specified | a two-diode stack fed by one mirror unit | kr_cbias | |
| Planted fault: buffer's input-pair n-well on VDD, against the mismatch PSRR row | row fails | row still met | tt samples | |
| Diffusion of a shorted dummy in the extraction (tool) | | whole node area on one dummy | kr_core's M1 row ends | |

The restart misses at ss process and 0 C, at both ends of the supply range;
`make crossings` does not run ss, 1.95 V, 0 C. A restart carries vcore up
through M1's drain capacitance when nx rises, and the ADC buffer's tail gates slow
vbp's return after EN rises; a start-up aid on vcore, off in steady state,
is the planned fix. vcore's capacitance is mostly M2's 152 fingers, which
the trim's reach needs, and of the pairs in the sizing tables the chosen one
has the least gate area of M2 per unit of M1's current, which sets vcore's
time constant at any scale. The untrimmed TC rows pull M2 two ways.
Per-finger mismatch shifts the samples' mean TC by about +58 ppm/C with
fingers of 1 um, so the mismatch row needs wider fingers, and the bins whose
zero-TC ratio holds over process need 2.6 times the gate area per current or
carry a far larger mismatch shift. Of the probed bins only M2 at 4/0.18 met
both TC rows, with a start-up of 3.05 ms at ss_cold, 0 C (schematic probe),
past the 2 ms row. After trim the TC is at most 23.2 ppm/C, because the
trim reaches over twice the largest untrimmed TC each way. kr_cbias departs
from the specification's second 2-T stack because that stack's zero-Vgs
device carried about 1 pA at ss_cold, 0 C and VREF had not settled 20 ms
after power-up. The planted n-well fault still fails the nominal PSRR row,
and a second fault (kr_core's deep n-well on VDD) fails the mismatch row.
The stretch rows gate nothing and are printed by every sign-off run. PSRR
at ss_cold, 0 C is limited by vch's ripple from MFB, and meeting 75 dB
there would take a new cascode bias path.
