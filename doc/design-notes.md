# kitref2t design notes

Each design failure met while building the first cut, with its cause and fix.
Figures are schematic (transistor netlists with junction areas and estimated
wire loads; nothing is drawn yet) and name the run that made them:
`signoff sim signoff/kitref2t.toml BENCH --corner C` while working, and
`signoff run signoff/kitref2t.toml` for the figures of the README's table.

## Simulator

**gmin hid picoamp currents.** ngspice's default gmin of 1e-12 S sits across
every junction and adds about 1 pA per volt: the first zero-Vgs scans read
ibd = -1.0e-12 A at 1 V, the size of a whole core finger's current. Fix:
`gmin=1e-15` in `[spice] options` (signoff/kitref2t.toml), so every bench and
the tables run with it.

**A false supply current in the transient.** The func bench read the supply
current switching by about 5 nA point to point and decaying over tens of
milliseconds after EN went high again (62.6 nA against the operating point's
57.8 nA), while every branch current agreed with the operating point: the
trapezoidal rule ringing on the picoamp nodes. Fix: `.option method=gear` in
benches/func.sp and benches/startup.sp; the transient then reads 57.81 nA, the
operating point's figure (tt, 27 C).

**Mismatch draws depend on the compatibility mode.** The same seed gave other
device parameters with `ngbehavior=hsa` (signoff's .spiceinit) than without
it; a debug deck reproduces a signoff sample only with signoff's .spiceinit.

## Core pair (design review D1)

The plan's pair (short lvt M1 over a narrow, long nfet_01v8 M2) has no zero
TC above about 0.1 V in the sizing tables (kitref2t/tables.py,
docs/tables/zero_tc_pairs.csv). The swapped pair, a long lvt (5/1) over a
short, narrow nfet_01v8 (0.42/0.18, where the halo lifts its threshold), has
a zero-TC VREF of 0.211 V at tt, 0.322 V at ss and 0.137 V at ff in the tables
(M1 at Vds = 1 V, model sweep), with a box TC of 4 to 13 ppm/C at its own
ratio. The target of at least 0.25 V at every corner is not reached by any
pair in the tables; the chosen pair gives the most. Cost: the long lvt carries
picoamps (about 2 pA a 5/1 finger at tt, 27 C; 0.13 pA at ss, 0 C), which is
what limits start-up and PSRR at ss_cold below.

## Trim centre

The first trim put the typical zero-TC code near 7 or 8, where codes up to
15 correct too little positive TC (the trim acts through ln(W2)). Fix: M2 =
3 fixed units + 1, 2, 4, 8 trim units, and M1's finger count set so the
typical zero-TC code is 5, the benches' default. After the later changes
below M1 went from 48 to 43 to 39 fingers: 43 gave code 6 at tt, 37 gave 4,
39 gives 5 (trim bench, tt). The whole run (`signoff run`) picks code 5 at
tt and ff_hot and 4 at ss_cold, with 21.6 to 42.8 ppm/C after trim. The
trim's reach from code 5 is held by the project's rows trim_reach_up and
trim_reach_down (at least 150 ppm/C each way, twice the +-75 ppm/C that
trim_untrimmed_end_tc allows before trim): 315 and 291 ppm/C at worst
(ss_cold, schematic, signoff run signoff/kitref2t.toml).

## PSRR at 0 C (design review D5 and the cascodes)

**vch followed the rail.** With a single cascode MC1 the PSRR at 100 Hz was
30 dB at tt, 0 C: MC1's drain followed the rail and its Cgd, and the Cgd of
kr_cbias's MB1, coupled the rail into vch, a picoamp node, at about -13 dB.
The coupling ratio is wCgd*nVt/I and does not shrink with width. Fix: outer
cascodes MC1B (core) and MBC (kr_cbias) gated by vcas, a nanoamp node of
kr_ibias referred to VSS, so MC1's and MB1's drains no longer move with the
rail. At tt, 100 Hz: 58.4 dB at 0 C and 100.7 dB at 70 C now
(`signoff run`).

**The cascode's worth.** The same deck with kr_core's vcas and vch ports on
VDD (benches/psrr_plain.sp, `make psrr-plain`, schematic, tt) gives 17.7 dB at
0 C and 40.3 dB at 70 C at 100 Hz, against 58.4 and 100.7 dB cascoded: the
cascodes are worth 41 to 60 dB. The planted fault (MC1's gate on VDD) takes
tt, 0 C to 23.3 dB and the tt mismatch samples to 52.6 to 53.4 dB, so it fails
the PSRR rows (design review D7 needs no fallback to the n-well fault).

**PSRR at ss_cold (open).** 43.6 dB at ss_cold, 0 C. Node by node at 100 Hz
(ss_cold, 0 C, AC deck): vcas -26.5 dB, vch -32.9 dB, vcl -39.0 dB, vcore
-43.6 dB. Feeding one block at a time from a quiet supply shows vcas's
ripple comes from kr_ibias: its branch carries about 0.2 nA, so vbp cannot
follow the rail (the Vsg ripple of MPB is jwC/gm, -63 dB at DC and -40 dB at
100 Hz), the vcas stack's current follows, and MBC's and MB1's Cgd carry
vcas's ripple into vch. Attempts, each at ss_cold, 0 C, 100 Hz:
1. four MFC units feeding the vcas stack and MBC at 24 fingers: 47.0 dB;
2. a 1 pF and a 3 pF capacitor from vbp to VDD (ideal, to find the path):
   46.8 dB (vbp's ripple is not the lever at this size);
3. MBC at 8 fingers alone: 46.5 dB.
None reaches 55 dB; none is kept (each costs current or margin for a few dB).
The row stays pending with its best figure.

## kr_cbias mismatch

A mismatch sample (tt, sample 9 of the first full trim run) gave VREF =
0.465 V at every trim code: vch 0.51 V, vcl 0.155 V, M2 in triode. MB3, one
0.42/0.18 finger, had drawn a threshold 170 mV low. A 20-seed run of single
devices gave sigma Vth = 58 mV for one 0.42/0.18 finger, 20 mV for 8 fingers
and 16 mV for one 1/1 finger. Fix: MB3 and MC2 of the 1/1 bin (MB3 two
fingers, about 11 mV), MB2 four fingers; the ratio of their current densities,
not the bin of M2, sets Vds(M2). The tt mismatch run then gives VREF sigma
5.7 mV before trim and TC after trim of 32.3 to 45.3 ppm/C.

## Curvature from Vds(M2)

With MB3 and MC2 at 64 times apart in current density the trimmed TC at tt
was 96 ppm/C: VREF drooped above 40 C. Vds(M2) = Vgs(MB3) - Vgs(MC2) is
PTAT and M2 (L = 0.18) has strong DIBL, so M2's current rose at the hot end.
Ratios of 8, 16, 32 and 64 gave 30, 45, 62 and 96 ppm/C (trim bench, tt).
Fix: a ratio of about 20, which keeps Vds(M2) near 3 Vt at 27 C (2.9 Vt at tt,
2.8 Vt at ss_cold, 3.0 Vt at ff_hot in the func bench).

## Start-up

**vcl charged from picoamps.** After the two fixes above, VREF had not
settled 4 ms after power-up at tt, 0 C: vcl charges only through MB1's
current into the gates of MC2 (then 64 fingers of 1/1) and MB3, and M2 cannot
pull vcore down until vcl is up. Attempt 1 (kept): MB1 48 to 96 fingers (its
gate, source and body all sit at vch, so its size loads no node), MC2 64 to
16 fingers and MB3 4 to 2 (same ratio), MC1 48 to 8 fingers (its gate loads
vch). tt, 0 C now settles in 1.59 ms.

**Open at ss_cold and ff_hot, 0 C.** 4.63 ms at ss_cold, 0 C and 2.02 ms at
ff_hot, 0 C (`signoff run`, startup bench). The waveforms show a kick at
power-up (VREF to 0.30 to 0.34 V within 0.1 to 1 ms: nx and kr_cbias's nt
rise with vcas and couple into vcore and vch through M1's and MB1's drain
capacitance), then a slow return through the diodes at picoamps, with an
undershoot of a few mV that creeps back. This is design review D2 in another
form: the long lvt that gives the core its zero TC (D1) carries 0.13 pA a
finger at ss, 0 C. The row stays pending.

## kr_ibias

The first kr_ibias fed its cascode gate from a diode stack; in a transient
from power-up that gate stayed near 0 V and VREF settled at 0.42 V instead of
the operating point's 0.22 V. Fix: the cascode MC is a native
nfet_05v0_nvt with its gate at VSS, which conducts at Vgs = 0 and holds MZ's
drain near 0.1 V with no bias branch, so the block has no zero-current
state; vcas, the outer cascodes' gate, is a separate two-diode stack fed by
one MPB unit (MFC).

The supply current is 57.9 nA at tt, 27 C (func bench) but 2.19 uA at
ff_hot, where the short lvt zero-Vgs array MZ carries about forty times its
typical current; the specification binds the current at typical only.
