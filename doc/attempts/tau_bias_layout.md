# Attempt: bias speed and the drawn core's loads

Rows: `vcore_time_constant`.

One step at a time at ss_cold, 0 C (`signoff sim signoff/kitref2t.toml func
--corner ss_cold --at temp=0`, kr_core extracted): MZ at lvt L = 0.5,
24000 um (0.70 to 0.63 ms); M2's array as 3 x 7 units with two dummy units
in place of six (0.55 ms); stripes contacted at their wired end, wider gaps
between the trim buses (0.55 ms); array dummies on VSS (0.49 ms); the
buffer pair at 5/1 (0.48 ms); the largest segments' buses nearest the row
(0.475 ms). Kept; the row is still missed at 0.475 ms. M2's 152 fingers
carry about 148 fF of vcore's 187 fF, about 0.37 ms alone at 0.394 nS, and
of the 165 pairs in the sizing tables with a zero TC at M1's Vds of 0.3 V
the chosen pair has the least gate area of M2 per unit of M1's current.
