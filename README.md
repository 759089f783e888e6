# kitref2t

kitref2t is an always-on voltage reference IP for the wake-up receiver of a
SKY130 radio chip: a cascoded two-transistor subthreshold core with a 4-bit
TC trim, a cascode bias stack, a zero-Vgs bias generator and a unity-gain
buffer. It runs from the 1.8 V rail (1.5 to 1.95 V), draws 58 nA at
typical, and drives VREF (about 0.22 V at typical) into the receiver's 5 pF.

This is the first cut: every block is transistors and works at typical;
nothing is drawn yet. What is not met or not built is listed in
`signoff/pending`, which CI prints.

## Block diagram

```
          VDD ──────┬───────────────┬──────────────────┬───────────────┐
                    │               │                  │               │
   EN ──► kr_ibias  │   kr_cbias    │     kr_core      │    kr_buf     │
         zero-Vgs   │   small 2-T   │  cascoded 2-T    │  PMOS-input   │
         generator, │   stack:      │  core + 4-bit    │  5T OTA,      │
         EN inverter│   vch, vcl    │  trim of M2      │  unity gain   │
                    │               │                  │               │
   en_b ────────────┼──────►────────┼──────►───────────┼──────►        │
   vbp  ────────────┼───────────────┼──────────────────┼──► tail       │
   vcas ────────────┼──────► MBC    ┼──────► MC1B      │               │
                    │  vch, vcl ────┼──────► MC1, MC2  │               │
   TRIM0..3 ────────┼───────────────┼──────► switches  │               │
                    │               │        vcore ────┼──► inp   out ─┼──► VREF
          VSS ──────┴───────────────┴──────────────────┴───────────────┘
```

- `blocks/kr_core.spice`: M1 (nfet_01v8_lvt 5/1 x39, zero Vgs, body at its
  source) over M2 (nfet_01v8 0.42/0.18, 3 fixed units + 1, 2, 4, 8 trim
  units of 16 fingers, each switched in its source); cascodes MC1B, MC1 on
  M1 and MC2 on M2.
- `blocks/kr_cbias.spice`: MB1 (M1's bin, zero Vgs) into two diodes, giving
  vch and vcl.
- `blocks/kr_ibias.spice`: zero-Vgs lvt array with a native cascode, the
  buffer's mirror gate vbp, the outer cascode gate vcas and the EN inverter.
- `blocks/kr_buf.spice`: PMOS-input five-transistor OTA, compensated by its
  load.
- `blocks/kitref2t.spice`: the top level (VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3
  VREF), wiring only.

Ports: EN high turns the IP on; TRIM3..TRIM0 is the trim code, 5 (0101) by
default. Trim procedure: with the part at 1.8 V, read VREF at 0 C and 70 C at
each code and keep the code with the least change (the trim bench does this).

## Results

Schematic figures (transistor netlists with junction areas and estimated
wire loads), from `signoff run signoff/kitref2t.toml` over the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C) and ff_hot (ff, 1.95 V, 70 C); rows
with two temperatures run at 0 and 70 C at each corner. Mismatch: ten
fixed-seed samples at tt.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| VREF, whole circuit, typical | 0.08 to 0.6 V | 0.2165 V (tt) | met, schematic |
| VREF, whole circuit, every corner | 0.08 to 0.6 V | 0.172 V (ff_hot) to 0.260 V (ss_cold) | met, schematic |
| Supply current, 1.8 V, 27 C, typical | at most 220 nA | 57.9 nA | met, schematic |
| TC after trim, box, 0 to 70 C | at most 150 ppm/C | 42.8 ppm/C (tt) | met, schematic |
| TC after trim, mismatch | at most 150 ppm/C | 45.3 ppm/C (tt sample 10) | met, schematic |
| PSRR at 100 Hz | at least 55 dB | 43.6 dB (ss_cold, 0 C) | missed, schematic; pending |
| PSRR at 100 Hz, mismatch | at least 55 dB | 88.1 dB (tt sample 1) | met, schematic |
| Line sensitivity, 1.5 to 1.95 V | at most 1.5 mV/V | 0.017 mV/V (ff_hot, 70 C) | met, schematic |
| Buffer phase margin, 2 to 10 pF | at least 55 deg | 84.3 deg (tt, 2 pF, 70 C) | met, schematic |
| Start-up into 5 pF, 1% | at most 2 ms | 4.63 ms (ss_cold, 0 C) | missed, schematic; pending |
| Model against transistors | within 2 mV | not built | pending |
| Stretch: PSRR at 100 Hz | at least 75 dB | 43.6 dB (ss_cold, 0 C) | missed, schematic (stretch) |
| Stretch: line, 1.2 to 1.8 V, typical | at most 1.5 mV/V | 0.0092 mV/V | met, schematic (stretch) |
| Project row: end-to-end TC before trim (code 5), corners and mismatch | -75 to +75 ppm/C | -62.8 ppm/C (ss_cold) to +26.9 ppm/C (tt sample 10) | met, schematic |
| Project rows: trim reach from code 5, up / down, corners and mismatch | at least 150 ppm/C each | 315 / 291 ppm/C (ss_cold) | met, schematic |
| VREF at 27 C before / after trim, corners | reported | 0.172 to 0.260 V / 0.172 to 0.263 V | schematic |
| VREF sigma before / after trim, tt mismatch | reported | 5.7 mV / 5.9 mV | schematic |

The design failures met on the way, with causes and fixes, are in
`docs/design-notes.md`; the review findings and what shows each, in
`docs/design-review.md`.

## Tools and tests

The project needs `signoff`, the sign-off command on the project's machine
(`signoff help`): it runs every bench at every corner and judges each figure
against the locked limits in `signoff/kitref2t.limits.toml`. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on `signoff/pending`. It also needs ngspice 45 and the SKY130 kit
(`$PDK_ROOT`), Python 3 with the packages in `requirements.txt`, and make.

The test command, which CI (`.ci/run`) calls:

    make test

It runs the pytest tests of the measurements (`tests/`), `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`. Other
targets: `make sim` (every bench at typical), `make tables` (the sizing
tables in `docs/tables/`, written by `kitref2t/tables.py`), `make psrr-plain`
(the PSRR bench with the core's cascodes on VDD, for the cascode's worth).

## Layout of the repository

- `blocks/`: one SPICE subcircuit a file, sizes explained beside the devices.
- `benches/`: plain ngspice decks (func, startup, psrr, psrr_plain, line,
  stab); the trim bench is `kitref2t/trim.py`.
- `kitref2t/`: measurements (`measure.py`), the benches' figures
  (`post.py`), the trim bench (`trim.py`) and the sizing tables (`tables.py`).
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/`: pytest tests, their inputs in `tests/cases/`, and planted faults
  in `tests/faults/` (deliberate test bugs applied to a copy by signoff).
- `docs/`: design notes, the review table, the sizing tables.
