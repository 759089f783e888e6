# Attempt: core pair chosen for current per farad

Rows: `vcore_time_constant`.

The core pair was chosen again from the sizing tables by process spread and
M1's current per farad on vcore: lvt 5/0.5 (64 fingers) over nfet_01v8
1/0.18 in place of lvt 5/1 over 0.42/0.18 (`make tables`,
`doc/tables/zero_tc_pairs.csv`). vcore's time constant at ss_cold, 0 C fell
from 1.17 ms (VREF's last decay, first circuit) to 0.74 ms (admittance,
`signoff sim signoff/kitref2t.toml func --corner ss_cold --at temp=0`,
schematic), against the 0.4 ms row. Kept; the row was still missed.
