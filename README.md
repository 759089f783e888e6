# kitref2t

kitref2t is an always-on voltage reference IP for the wake-up receiver of a
SKY130 radio chip. A cascoded two-transistor subthreshold core with a 4-bit
TC trim sets VREF (about 0.23 V), a unity-gain buffer drives it into the
receiver's 5 pF, and a second buffer with its own enable gives the ADC its
reference, VREF_ADC. The IP draws 119 nA from the 1.8 V rail (1.5 to
1.95 V) at typical with both outputs on, and 71 nA with the ADC output off.
The core is drawn and signed off extracted; the bias blocks and the buffers
are schematic transistors. What is not met or not built yet is
listed in `signoff/pending`, which CI prints.

## 1. Blocks

The IP is built from five leaf cells, wired by the top level
`blocks/kitref2t.spice`.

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

The cells are described in the following table.

| Cell | File | Contents |
|---|---|---|
| kr_core | `blocks/kr_core.spice`, `layout/kr_core.py` | M1 (lvt 5/0.5, 64 fingers, zero Vgs, body at its source) over M2 (nfet_01v8 1/0.18, a fixed part of 4 units and trim segments of 1, 2, 4 and 8 units of 8 fingers, each segment switched in its source); cascodes MC1B, MC1 on M1 and MC2 on M2 |
| kr_cbias | `blocks/kr_cbias.spice` | one mirror unit (MFB) into two diodes, giving the cascode gates vch and vcl |
| kr_ibias | `blocks/kr_ibias.spice` | zero-Vgs lvt array under a native cascode, the mirror gate vbp, the outer cascode gate vcas and the EN inverter |
| kr_buf | `blocks/kr_buf.spice` | PMOS-input five-transistor OTA in weak inversion, compensated by its load |
| kr_bufadc | `blocks/kr_bufadc.spice` | the ADC's buffer on VREF: a PMOS-input five-transistor OTA whose tail of mirror units is switched in its source by a slowly ramped switch, with its EN_ADC inverter and output pull-downs |

The pins are given in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V |
| EN | input | high turns the IP on |
| TRIM3..TRIM0 | input | trim code, 5 (0101) is the untrimmed default |
| VREF | output | the reference, 2 to 10 pF load |
| EN_ADC | input | high turns the ADC output on (with EN high) |
| VREF_ADC | output | the ADC's reference, a buffered copy of VREF, 2 to 10 pF and the ADC's sampling load |

Trim procedure: with the part at 1.8 V, VREF is read at 0 C and at 70 C at
each code, after the wait for a code change that the datasheet gives
(section 11), and the code with the least change is kept. The trim bench
does this on operating points.

## 2. Results

The datasheet, `doc/datasheet.md`, gives the full characteristics, the trim
procedure, the model and the main curves; the table below matches it. The
figures come from `signoff run signoff/kitref2t.toml` and
`signoff run signoff/kr_core.toml`. "Extracted" means kr_core simulated from
its drawn layout with the other blocks as schematic transistors, which is
how every row of `signoff/kitref2t.toml` is judged. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.5 V) and ff_hot (ff, 1.95 V); rows with two
temperatures run at 0 and 70 C at each corner, and the mismatch rows use ten
fixed-seed samples at tt.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| VREF, typical | 0.08 to 0.6 V | 0.2303 V (tt) | met, extracted |
| VREF, every corner | 0.08 to 0.6 V | 0.2260 V (ff_hot) to 0.2327 V (ss_cold) | met, extracted |
| Supply current, 1.8 V, 27 C, typical, both outputs on | at most 220 nA | 118.7 nA | met, extracted |
| TC after trim, box, 0 to 70 C | at most 150 ppm/C | 23.2 ppm/C (tt) | met, extracted |
| TC after trim, mismatch | at most 150 ppm/C | 23.1 ppm/C (tt samples) | met, extracted |
| PSRR at 100 Hz | at least 55 dB | 63.7 dB (ss_cold, 0 C) | met, extracted |
| PSRR at 100 Hz, mismatch | at least 55 dB | 88.3 dB (tt samples) | met, extracted |
| Line sensitivity, 1.5 to 1.95 V | at most 1.5 mV/V | 0.037 mV/V (ff_hot, 70 C) | met, extracted |
| Buffer phase margin, 2 to 10 pF | at least 55 deg | 78.8 deg (ff_hot, 5 pF, 70 C) | met, extracted |
| Start-up into 5 pF, to 1%, codes 0, 5 and 15 | at most 2 ms | 1.65 ms (ss_cold, 0 C, code 15); 0.70 ms at tt, 0 C | met, extracted |
| Model against transistors, codes 4 to 11 | within 2 mV | 0.054 mV (tt, code 8, 65 C) | met, model against extracted |
| Stretch: PSRR at 100 Hz | at least 75 dB | 63.7 dB (ss_cold, 0 C) | missed (stretch) |
| Stretch: line, 1.2 to 1.8 V, typical | at most 1.5 mV/V | 0.016 mV/V | met (stretch) |
| Stretch: at 1.2 V, typical: VREF / start-up / PSRR at 100 Hz | 0.08 to 0.6 V / 2 ms / 55 dB | 0.2301 V / 0.74 ms (0 C) / 70.9 dB (0 C) | met (stretch) |
| Core PSRR at 100 Hz, at vcore | at least 55 dB | 64.1 dB (ss_cold, 0 C) | met, extracted |
| Core DRC (Magic, KLayout), LVS | clean, match | clean, match | met, drawn core |

The project adds rows of its own, given in the following table with the
same runs. The ADC output's rows are judged at every corner and both
temperature ends, and its mismatch rows on the ten tt samples.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| VREF_ADC, every corner | 0.08 to 0.6 V | 0.2275 V (ff_hot, 70 C) to 0.2369 V (ss_cold, 70 C) | met, extracted |
| VREF_ADC - VREF, every corner / tt samples | -5 to +5 mV | +1.51 mV (ss_cold, 70 C) / +3.40 mV (tt sample 3) | met, extracted |
| ADC buffer phase margin, 2 to 10 pF | at least 55 deg | 82.5 deg (ff_hot, 2 pF, 70 C) | met, extracted |
| VREF_ADC start-up, codes 0, 5 and 15 | at most 2 ms | 1.77 ms (ss_cold, 0 C, code 15) | met, extracted |
| VREF_ADC turn-on by EN_ADC, VDD up | at most 2 ms | 1.77 ms (ss_cold, 0 C) | met, extracted |
| PSRR at 100 Hz at VREF_ADC | at least 55 dB | 63.5 dB (ss_cold, 0 C) | met, extracted |
| Sampling error at 1 kS/s, 0.5 pF on 5 pF | at most 0.45 mV | 0.090 mV (ss_cold, 0 C) | met, extracted |
| VREF's peak move at EN_ADC edges and while sampling, code 5, 5 pF on VREF_ADC, 1 us EN_ADC edges | at most 1 mV | 0.958 mV (ff_hot, 70 C); 0.788 mV on the tt samples | met, extracted |
| VREF's peak move at EN_ADC's rising edge, code 0 or 2 pF on VREF_ADC | at most 1 mV | more than 1 mV (code 0 at ff_hot, 70 C; 2 pF at tt, 27 C and ff_hot, 70 C) | missed, outside the adc bench's cases; pending |
| VREF_ADC with EN_ADC low, settled 10 to 12 ms after it falls / after an EN cycle with EN_ADC low | within 50 mV of VSS | 20.6 / 34.3 mV (ff_hot, 70 C) | met, extracted |
| VREF_ADC at power-up with EN_ADC held low | within 50 mV of VSS | rises with VREF and comes down over milliseconds (every corner) | missed, outside the func and startup benches' cases; pending |
| Model against transistors, VREF_ADC | within 2 mV | 0.202 mV (tt, code 11, 30 C) | met, model against extracted |
| Restart by EN with VDD up, codes 0, 5 and 15 | at most 2 ms | 3.23 ms (ss_cold, 0 C, code 15); missed at ss, 1.95 V, 0 C too | missed, extracted; pending |
| Overshoot of VREF at power-up | not above final | 18.2 to 27.3% above final (every corner) | missed, extracted; pending |
| vcore's time constant | at most 0.4 ms | 0.477 ms (ss_cold, 0 C) | missed, extracted; out of reach, pending |
| Code 5 end-to-end TC before trim | -75 to +75 ppm/C | +162.6 (ss_cold), -131.3 (ff_hot), +105.5 (tt samples) | missed, extracted; out of reach, pending |
| Trim reach from code 5, up / down | at least 150 ppm/C | 274.5 (tt samples) / 346.8 (ss_cold) ppm/C | met, extracted |
| Off trim segment over its on current | at most 0.5% | 0.116% (ss_cold) | met, extracted |
| Stretch: supply current, typical, 0 and 70 C | at most 220 nA | 1020 nA (tt, 70 C) | missed (stretch) |
| Supply current at every corner, 0, 27 and 70 C, both outputs on | reported | 8.8 nA (ss_cold, 0 C) to 1.77 uA (ff_hot, 70 C) | extracted |
| Supply current with EN_ADC low | reported | 71.0 nA at tt, 27 C; 5.3 nA (ss_cold, 0 C) to 1.20 uA (ff_hot, 70 C) | extracted |
| VREF sigma before / after trim, tt samples | reported | 3.4 mV / 3.7 mV | extracted |
| Output noise, 0.1 to 10 Hz / 10 Hz to 100 kHz, tt (`make noise`) | reported | 24.3 / 105.8 uV rms | estimate from .noise, extracted |

The design failures met on the way, with their causes and fixes, are in
`doc/design-notes.md`, and the review findings with the run that covers each
are in `doc/design_review.rst`.

## 3. Layout

The core and its trim are drawn by `layout/kr_core.py`, a gdstk script:
M1 in two rows in its own isolated p-well, M2's units and trim segments in a
common-centroid grid with a dummy at each end of every row, the cascodes
beside them, the switches and the trim keepers outside and a tap ring.
`make layout` writes `build/gds/kr_core.gds` and the plot below
(3099 um^2).

![kr_core layout](doc/kr_core_layout.png)

`doc/kr_core_layout.png` is generated by `layout/kr_core.py`.

## 4. Tools and tests

The project needs `signoff`, the sign-off command on the project's machine
(`signoff help`). It runs every bench at every corner, judges each figure
against the locked limits in `signoff/kitref2t.limits.toml` and
`signoff/kr_core.limits.toml`, and checks the drawn core's DRC and LVS. Only
a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. The project also needs ngspice
45, OpenVAF, Magic, netgen, KLayout, the SKY130 PDK (`$PDK_ROOT`), Python 3
with the packages in `requirements.txt`, and make.

The test command, which CI (`.ci/run`) calls:

    make test

It builds the layout and the model, runs the pytest tests of the
measurements, the model bench and the layout script (`tests/`), runs `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`. Other targets are listed in the
following table.

| Target | Does |
|---|---|
| `make sim` | every bench at typical, to the end, with a summary of the rows missed there (`kitref2t/sim.py`); it fails only where a bench did not run or printed no figures |
| `make model` | the Verilog-A model compiled by OpenVAF, `build/kitref2t.osdi` |
| `make model-sweep` | the model fitted at each corner, every code over 0 to 70 C, in `build/model_sweep/` |
| `make layout` | the drawn core and its plot |
| `make tables` | the sizing tables in `doc/tables/` (`kitref2t/tables.py`) |
| `make plots` | the datasheet plots in `doc/` (`kitref2t/plots.py`), from `signoff sim` runs at the three corners in `build/plots/` and the model's sweep in `build/model_sweep/` |
| `make noise` | the output noise at VREF from `.noise`, at typical, in `build/noise/` |
| `make psrr-plain` | the PSRR bench with the core's cascode gates on VDD |
| `make psrr-split` | the PSRR bench split by block, at ss_cold, 0 C |
| `make crossings` | the shortest benches at the range crossings and at half and twice the wire and tub estimates, outside CI |

## 5. Repository

- `blocks/`: one SPICE subcircuit a file, sizes explained beside the devices.
- `benches/`: ngspice decks (func, startup, psrr, psrr_plain, psrr_split,
  line, stab, adc, stab_adc, core, noise); the trim bench is
  `kitref2t/trim.py`. func and startup hold three copies of the IP at trim
  codes 0, 5 and 15.
- `layout/`: the core's layout script.
- `model/`: the Verilog-A model; its bench is `kitref2t/model.py`.
- `kitref2t/`: measurements (`measure.py`), the benches' figures
  (`post.py`), the trim bench (`trim.py`), the crossings (`crossings.py`),
  the typical run of every bench (`sim.py`), the sizing tables (`tables.py`)
  and the datasheet plots (`plots.py`).
- `signoff/`: the configurations, the copies of the locked limits and the
  pending list.
- `tests/`: pytest tests, their inputs in `tests/cases/`, and planted faults
  in `tests/faults/` (deliberate test bugs that signoff applies to a copy).
- `doc/`: the datasheet, design notes, the review table, the records of the
  attempts on rows out of reach (`doc/attempts/`), the layout plot, the
  sizing tables and the datasheet plots (`vref_temp.png`, `psrr.png`,
  `startup.png`, `phase_margin.png`, `adc.png`), which are generated by
  `kitref2t/plots.py`.
