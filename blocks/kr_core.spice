*------------------------------------------------------------------------------
* kr_core.spice  Cascoded two-transistor core with 4-bit TC trim
*------------------------------------------------------------------------------
* vcore = Vth2 - (n2/n1)*Vth1 + n2*Vt*ln(K), K = (W1/L1)/(W2/L2). Every matched
* unit is its own instance; mult=N m=N is N parallel fingers with the kit's
* 1/sqrt(N) mismatch scaling.

.subckt kr_core vdd vss en_b vcas vch vcl trim0 trim1 trim2 trim3 vcore vtub

* header, off with EN low; microvolts of drop at nanoamps
XMH   nh    en_b  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58

* outer cascode: holds MC1's drain, so MC1's Cgd does not couple the rail into vch
XMC1B nh    vcas  nt    vss   sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=12 m=12

* cascode on M1: few fingers, its gate loads vch
XMC1  nt    vch   nx    vss   sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8

* M1, zero-Vgs source: 64 fingers 5/0.5, body at its source
* L = 0.5 keeps DIBL small; L = 0.15 carried Vds(M1)'s PTAT drift into vcore
XM1U0 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U1 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U2 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U3 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U4 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U5 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U6 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8
XM1U7 nx    vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8  m=8

* cascode on M2: MC2's 1/1 bin, replicated by MB3 in kr_cbias
XMC2  vcore vcl   nd    vss   sky130_fd_pr__nfet_01v8     w=1    l=1    as=0.29  ad=0.29  ps=2.58  pd=2.58  mult=16 m=16

* M2 fixed part: 4 units of 8 fingers 1/0.18
* W2 = 4 + code units puts the typical zero-TC code at 5 and lets each
* direction reach about twice the largest untrimmed TC
XM2F0 nd    vcore nsf   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2F1 nd    vcore nsf   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2F2 nd    vcore nsf   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2F3 nd    vcore nsf   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XMSF  nsf   vdd   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29  ad=0.145 ps=2.58  pd=1.29  mult=4 m=4

* array dummies beside a unit's drain, gate and far side on vss (off)
* Every other dummy stripe is on vss too, so nd carries only the units' drains.
XMD   nd    vss   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=10 m=10

* Trim keepers: an off segment's source bus floats up to nd, so its units
* carry the leakage of the bus's n+ junctions, 0.7 to 0.8% of a unit's current
* at ss, 1.95 V, 70 C. A stacked switch does not move that, and the switches
* stay at 1/0.18 because at L = 0.5 an off switch leaks 25 times more. Each
* keeper is two fingers in M1's n-well ring (vtub, on VREF), outer drains on
* the bus and a shared source on vtub, and its drains' p+ junction feeds the
* bus with 78% of that leakage at 70 C. The p+ junction grows more steeply
* with temperature than the bus's n+ one, so the ratio is set at 70 C, where
* the leakage is largest. At 0 C the keepers feed 6 to 13% of what the bus
* loses (ss_cold), and the off units carry the rest.
* A keeper with source and drain both on the bus is avoided, because Magic
* extracts it with the bus's whole p+ area on its source on top of its drain.

* trim segment 0, 1 unit, one switch finger per unit
XM2A0 nd    vcore ns0   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XMS0  ns0   trim0 vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29  ad=0.29  ps=2.58  pd=2.58
XMK0  ns0   vtub  vtub  vtub  sky130_fd_pr__pfet_01v8     w=2.25  l=0.5  as=0.3262 ad=0.6525 ps=2.54   pd=5.08   mult=2 m=2

* trim segment 1, 2 units, one switch finger per unit
XM2B0 nd    vcore ns1   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2B1 nd    vcore ns1   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XMS1  ns1   trim1 vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29  ad=0.145 ps=2.58  pd=1.29  mult=2 m=2
XMK1  ns1   vtub  vtub  vtub  sky130_fd_pr__pfet_01v8     w=4.1   l=0.5  as=0.5945 ad=1.189  ps=4.39   pd=8.78   mult=2 m=2

* trim segment 2, 4 units, one switch finger per unit
XM2C0 nd    vcore ns2   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2C1 nd    vcore ns2   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2C2 nd    vcore ns2   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2C3 nd    vcore ns2   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XMS2  ns2   trim2 vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29  ad=0.145 ps=2.58  pd=1.29  mult=4 m=4
XMK2  ns2   vtub  vtub  vtub  sky130_fd_pr__pfet_01v8     w=8.8   l=0.5  as=1.276  ad=2.552  ps=9.09   pd=18.18  mult=2 m=2

* trim segment 3, 8 units, one switch finger per unit
XM2D0 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D1 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D2 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D3 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D4 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D5 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D6 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XM2D7 nd    vcore ns3   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.145 ad=0.145 ps=1.29  pd=1.29  mult=8  m=8
XMS3  ns3   trim3 vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29  ad=0.145 ps=2.58  pd=1.29  mult=8 m=8
XMK3A ns3   vtub  vtub  vtub  sky130_fd_pr__pfet_01v8     w=8.8   l=0.5  as=1.276  ad=2.552  ps=9.09   pd=18.18  mult=2 m=2
XMK3B ns3   vtub  vtub  vtub  sky130_fd_pr__pfet_01v8     w=8.8   l=0.5  as=1.276  ad=2.552  ps=9.09   pd=18.18  mult=2 m=2

.ends kr_core
