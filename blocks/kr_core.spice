* kr_core: cascoded two-transistor (2-T) subthreshold core with a 4-bit TC trim
*
* M1 (nfet_01v8_lvt, zero Vgs) feeds the diode M2 (nfet_01v8); vcore is their
* threshold difference plus a PTAT term set by the size ratio:
*   vcore = Vth2 - (n2/n1)*Vth1 + n2*Vt*ln(K),  K = (W1/L1)/(W2/L2)
* Pair chosen from the sizing tables (kitref2t/tables.py, docs/tables/):
* the lvt is long (L = 1 um: threshold about 0.48 V, little DIBL, so M1's
* Vds hardly moves vcore) and M2 is short and narrow (0.42/0.18 um, where the
* halo implant lifts the nfet_01v8 threshold to about 0.73 V). The pair's
* zero-TC vcore is 0.13 to 0.32 V over corners (docs/tables/zero_tc_pairs.csv,
* the bin that moves most with process sets that spread) with a box TC of
* 4 to 13 ppm/C at its own zero-TC ratio; the reverse assignment of the plan
* (short lvt over a long nfet) has no zero TC above about 0.1 V.
*
* Sizes (unit bundles: an instance with mult=N m=N is N parallel fingers whose
* mismatch draw is scaled by 1/sqrt(N), the kit's own convention; every matched
* unit is its own instance):
*   M1   39 fingers 5/1 lvt                  about 55 pA at tt, 27 C;
*        39 puts the typical zero-TC code at 5 (43 gave 6, 37 gave 4)
*   M2   fixed 3 units + trim 1, 2, 4, 8 units, a unit = 16 fingers 0.42/0.18
*        W2(code) = Wf + code*Wu, Wu/Wf = 1/3: the trim picks code 5 at tt
*        (the default) and ff_hot and 4 at ss_cold; from code 5, codes 0 and
*        15 move the TC by over four times the largest untrimmed TC in each
*        direction (docs/design-review.md, R2-1)
*   MS*  series switches, nfet_01v8 of the segment's own bin, one finger per
*        16 unit fingers (weight-scaled); an off switch has Vgs = 0 and a
*        segment gate at vcore, so it leaks about exp(-vcore/nVt) of a unit
*        finger divided by 16: an estimate of under 0.5 % of the segment at
*        ff, 70 C; the per-segment current print is not built yet
* Cascodes:
*   MC1  lvt 5/1 x 8, gate at vch: holds M1's drain (no DIBL or CLM path from
*        the rail into M1)
*   MC1B lvt 5/1 x 12, gate at vcas from kr_ibias: holds MC1's drain, so that
*        neither MC1's Cgd nor the header couples the rail into vch
*   MC2  nfet_01v8 1/1 x 16, gate at vcl: holds M2's drain. vcl is the Vgs
*        of kr_cbias's MB3, 2 fingers of the same 1/1 bin at about 20 times
*        MC2's current density, so Vds(M2) = Vgs(MB3) - Vgs(MC2) is about
*        n*Vt*ln(20) less MC2's body effect, whatever the process. That
*        ratio gave the least curvature at tt: ratios of 8, 16, 32, 64 gave
*        a trimmed box TC of 30, 45, 62, 96 ppm/C (Vds(M2) is PTAT and
*        M2's DIBL at L = 0.18 turns it into a hot-end droop), and about 20
*        keeps Vds(M2) near 3 Vt at 27 C. The 1/1
*        bin matches 4x better per finger than M2's 0.42/0.18 (sigma Vth
*        about 16 against 58 mV, 20-seed run): with 0.42/0.18 replicas a
*        mismatch sample took vcl 160 mV low and left M2 in triode
*        (design notes)
* Header MH (pfet_01v8, gate en_b) cuts the branch when EN is low.
* Body of M1 and MC1: M1's body is its source (isolated p-well over deep
* n-well, both at vcore in the layout) so no body effect divides vcore.
*
.subckt kr_core vdd vss en_b vcas vch vcl trim0 trim1 trim2 trim3 vcore vtub
* header: 2/1 pfet, on with en_b low; its drop at 80 pA is microvolts
XMH   nh   en_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58
* MC1B: outer cascode, lvt 5/1 x12, gate at vcas (kr_ibias's cascode gate,
* a nanoamp node referred to VSS): holds MC1's drain near 0.7 V so MC1's Cgd
* no longer couples the rail into vch (at 0 C vch followed the rail at -13 dB
* through it and PSRR fell to 30 dB)
XMC1B nh   vcas nt   vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=12 m=12
* MC1: cascode over M1, lvt 5/1 x8, body at VSS: few fingers, as its gate
* loads vch, which charges from picoamps at power-up (M1's Vds stays ~8 Vt)
XMC1  nt   vch  nx   vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45  ad=1.45  ps=10.58 pd=10.58 mult=8 m=8
* MC2: cascode over M2, gate at vcl; 1/1 x 16, the bin of kr_cbias's MB3;
* its gate is most of vcl's load at power-up (start-up, design notes)
XMC2  vcore vcl  nd   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=16 m=16
* M1: zero-Vgs lvt 5/0.5, 8 units of 8 fingers, body at its source
XM1U0 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U1 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U2 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U3 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U4 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U5 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U6 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
XM1U7 nx vcore vcore vcore sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=8 m=8
* M2 fixed part: 4 units of 8 fingers 1/0.18
XM2F0 nd vcore nsf vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2F1 nd vcore nsf vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2F2 nd vcore nsf vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2F3 nd vcore nsf vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XMSF nsf vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
* trim segment 0 (weight 1)
XM2S0U0 nd vcore ns0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XMS0 ns0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
* trim segment 1 (weight 2)
XM2S1U0 nd vcore ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S1U1 nd vcore ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XMS1 ns1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
* trim segment 2 (weight 4)
XM2S2U0 nd vcore ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S2U1 nd vcore ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S2U2 nd vcore ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S2U3 nd vcore ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XMS2 ns2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
* trim segment 3 (weight 8)
XM2S3U0 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U1 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U2 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U3 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U4 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U5 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U6 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XM2S3U7 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
XMS3 ns3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8
* estimated wire loads (the drawn core replaces them)
Cw_vcore vcore vss 20f
* M1's tub, estimated: p-well at vcore in a deep n-well on vtub (VREF at the
* top level, which follows vcore), so the tub's charge comes from the buffer;
* the p-well junction between vcore and vtub is bootstrapped and left out
XDT1  vss  vtub  sky130_fd_pr__model__parasitic__diode_ps2dn area=840 perim=130
Cw_nx    nx    vss 10f
Cw_nd    nd    vss 10f
Cw_nh    nh    vss 5f
Cw_nt    nt    vss 5f
Cw_ns    nsf   vss 5f
Cw_ns0   ns0   vss 2f
Cw_ns1   ns1   vss 2f
Cw_ns2   ns2   vss 3f
Cw_ns3   ns3   vss 4f
.ends kr_core
