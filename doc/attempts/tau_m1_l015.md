# Attempt: M1 at lvt L = 0.15

Rows: `vcore_time_constant`.

lvt 5/0.15 over nfet_01v8 1/0.18 has the least process spread of the pairs
in the sizing tables and was the first core after the first circuit. At
tt, 27 C and Vds = 0.3 V a 5/0.15 finger carries 0.665 pA/um against 0.558
pA/um at L = 0.5, but at ss, 0 C, the corner that sets vcore's time
constant, it carries 0.0248 pA/um against 0.0379 pA/um, because the short
device's threshold rises at ss (`doc/tables/zero_vgs_current.csv`,
`make tables`). With M2's gate area fixed by the zero-TC ratio, L = 0.15
gives about 1.5 times the time constant of L = 0.5 at ss_cold, 0 C. It was
also dropped because at L = 0.15 M1's current follows Vds(M1), which is
PTAT through vch, and carried that drift into vcore. Not kept.
