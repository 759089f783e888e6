# Attempt: node loads cut

Rows: `vcore_time_constant` (start-up at ss_cold, 0 C).

On the first circuit (lvt 5/1 over 0.42/0.18, schematic) MB1 went from 48 to
96 fingers, MC2 from 64 to 16 and MC1 from 48 to 8, to take capacitance off
vcore and the bias nodes (`signoff sim signoff/kitref2t.toml startup --corner
tt,ss_cold --at temp=0`). Start-up at tt, 0 C went from over 4 ms to 1.59
ms, but ss_cold, 0 C stayed at 4.63 ms, with vcore's last 1% decaying at
1.17 ms: M1's 4.8 pA into about 180 fF, set by the pair, not by the loads
that were cut.
