* kr_core: cascoded two-transistor (2-T) subthreshold core with a 4-bit TC trim
*
* M1 (nfet_01v8_lvt, zero Vgs) feeds the diode M2 (nfet_01v8); vcore is their
* threshold difference plus a PTAT term set by the size ratio:
*   vcore = Vth2 - (n2/n1)*Vth1 + n2*Vt*ln(K),  K = (W1/L1)/(W2/L2)
* Pair from the sizing tables (kitref2t/tables.py, docs/tables/): M1 short
* (5/0.15 um lvt) over M2 1/0.18 um, the pair with the highest worst-corner
* zero-TC vcore in docs/tables/zero_tc_pairs.csv (0.226 V at M1's Vds of
* 1 V); the DIBL that L = 0.15 brings is what the cascode MC1 is for.
*
* Sizes (unit bundles: an instance with mult=N m=N is N parallel fingers whose
* mismatch draw is scaled by 1/sqrt(N), the kit's own convention; every matched
* unit is its own instance):
*   M1   40 fingers 5/0.15 lvt
*   M2   fixed 8 units + trim 1, 2, 4, 8 units, a unit = 8 fingers 1/0.18
*        W2(code) = Wf + code*Wu, Wu/Wf = 1/8
*   MS*  series switches, nfet_01v8 of the segment's own bin, one finger per
*        unit (weight-scaled); an off switch has Vgs = 0 and a segment gate
*        at vcore, so it leaks about exp(-vcore/nVt) of a unit finger
*        divided by 8
* Cascodes:
*   MC1  lvt 5/1 x 8, gate at vch: holds M1's drain (no DIBL or CLM path from
*        the rail into M1)
*   MC1B lvt 5/1 x 2, gate at vcas from kr_ibias: holds MC1's drain, so that
*        neither MC1's Cgd nor the header couples the rail into vch
*   MC2  nfet_01v8 1/1 x 16, gate at vcl: holds M2's drain. vcl is the Vgs
*        of kr_cbias's MB3, 2 fingers of the same 1/1 bin at about 20 times
*        MC2's current density, so Vds(M2) = Vgs(MB3) - Vgs(MC2) is about
*        n*Vt*ln(20) less MC2's body effect, whatever the process
* Header MH (pfet_01v8, gate en_b) cuts the branch when EN is low.
* Body of M1: its source, in an isolated p-well over deep n-well, both at
* vcore in the layout (layout/kr_core.py), so no body effect divides vcore.
* The layout's own wiring and the tub's junction to the substrate come from
* extraction (signoff/kr_core.toml), so this netlist carries no estimate.
*
.subckt kr_core vdd vss en_b vcas vch vcl trim0 trim1 trim2 trim3 vcore
* header: 2/1 pfet, on with en_b low; its drop at 80 pA is microvolts
XMH   nh   en_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58
* MC1B: outer cascode, lvt 5/1 x2, gate at vcas (kr_ibias's cascode gate,
* a nanoamp node referred to VSS): holds MC1's drain near 0.7 V so MC1's Cgd
* no longer couples the rail into vch (at 0 C vch followed the rail at -13 dB
* through it and PSRR fell to 30 dB)
XMC1B nh   vcas nt   vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=2 m=2
* MC1: cascode over M1, lvt 5/1 x8, body at VSS: few fingers, as its gate
* loads vch, which charges from picoamps at power-up (M1's Vds stays ~8 Vt)
XMC1  nt   vch  nx   vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8 m=8
* M1: zero-Vgs lvt 5/0.15 x40, body at its source (isolated p-well)
XM1   nx   vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=40 m=40
* MC2: cascode over M2, gate at vcl; 1/1 x 16, the bin of kr_cbias's MB3;
* its gate is most of vcl's load at power-up (start-up, design notes)
XMC2  vcore vcl  nd   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=16 m=16
* M2 fixed part: 8 units of 8 fingers, each unit its own instance
XM2F0 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F1 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F2 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F3 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F4 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F5 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F6 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2F7 nd   vcore nsf vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
* always-on switch of the fixed part: 8 fingers, gate at VDD
XMSF  nsf  vdd   vss vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58 mult=8 m=8
* trim segment 0 (weight 1): one unit, one switch finger
XM2A0 nd   vcore ns0 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XMS0  ns0  trim0 vss vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58
* trim segment 1 (weight 2)
XM2B0 nd   vcore ns1 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2B1 nd   vcore ns1 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XMS1  ns1  trim1 vss vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58 mult=2 m=2
* trim segment 2 (weight 4)
XM2C0 nd   vcore ns2 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2C1 nd   vcore ns2 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2C2 nd   vcore ns2 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2C3 nd   vcore ns2 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XMS2  ns2  trim2 vss vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58 mult=4 m=4
* trim segment 3 (weight 8)
XM2D0 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D1 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D2 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D3 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D4 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D5 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D6 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XM2D7 nd   vcore ns3 vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8
XMS3  ns3  trim3 vss vss  sky130_fd_pr__nfet_01v8     w=1    l=0.18 as=0.29   ad=0.29   ps=2.58  pd=2.58 mult=8 m=8
.ends kr_core
