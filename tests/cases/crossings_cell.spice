* Cell for tests/test_crossings.py: two wire loads, one with a comment, and a
* tub whose perimeter sits on a continuation line
.subckt cell a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cw_a a vss 20f
Cw_b b vss 1.5p $ estimated wire load
XDT1 vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=700
+ perim=111
* area=5 in a comment stays
.ends cell
