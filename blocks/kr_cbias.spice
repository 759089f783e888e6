* kr_cbias: the smaller 2-T stack that biases the core's cascode gates
*
* MB1, a zero-Vgs nfet_01v8_lvt of the core's M1 bin, feeds
* two diodes stacked:
*   vcl = Vgs(MB3)            MB3: nfet_01v8 1/1 x 2, the bin of the core's
*                             MC2 (1/1 x 16) at about 20 times its current
*                             density, so Vds(M2) = vcl - Vgs(MC2) is about
*                             n*Vt*ln(20) less MC2's body effect, over
*                             process and temperature
*   vch = vcl + Vgs(MB2)      MB2: the core's M2 bin 0.42/0.18 x 4; vch sits
*                             about 0.45 V over vcore, and MC1 (lvt, body at
*                             VSS) then holds M1's drain about 0.35 V above
*                             vcore
* MB1's source sits at vch, so its body is its source (isolated p-well, deep
* n-well at vch in the layout): with its body at VSS, body effect at 0.7 V
* would cut its current tenfold and vch would collapse (design review D3).
* Current: 96 fingers of 5/1 at zero Vgs, 96/39 of the core's M1 current
* (about 130 pA at tt, 27 C). Sizes are set by matching and start-up:
*   - one 0.42/0.18 finger has a Vth sigma of about 58 mV, and a sample of
*     the first cut (one finger each) put vcl 160 mV low (design notes);
*     MB3's 2 fingers of 1/1 give about 11 mV;
*   - at power-up vcl charges only through MB1's current into MC2's and MB3's
*     gates; with MC2 at 64 fingers and MB1 at 48 VREF had not settled after
*     4 ms at tt, 0 C. Doubling MB1 (its gate, source and body all sit at
*     vch, so its size loads no node) and quartering MC2 settle it in about
*     1.5 ms. MB1's current is picoamps: its size costs area, not supply.
*
.subckt kr_cbias vdd vss en_b vcas vch vcl
* header: pfet 2/1, on with en_b low
XMH  nh  en_b vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=1    as=0.58   ad=0.58   ps=4.58 pd=4.58
* MBC: cascode on MB1, lvt 5/1 x96 (MB1's density), gate at vcas (kr_ibias): MB1's drain
* sits near 0.7 V and no longer follows the rail, so MB1's Cgd does not couple
* the rail into vch
XMBC nh  vcas nt  vss sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45   ad=1.45   ps=10.58 pd=10.58 mult=96 m=96
* MB1: zero-Vgs source, core M1 bin, body at its source
XMB1 nt  vch  vch vch sky130_fd_pr__nfet_01v8_lvt w=5    l=1    as=1.45   ad=1.45   ps=10.58 pd=10.58 mult=96 m=96
* MB2: upper diode, core M2 bin, 4 fingers (sigma about 29 mV against M1's
* Vds margin of over 10 Vt)
XMB2 vch vch  vcl vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=4 m=4
* MB3: lower diode, MC2's bin 1/1, 2 fingers: sets vcl
XMB3 vcl vcl  vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    as=0.29   ad=0.29   ps=2.58 pd=2.58 mult=2 m=2
* estimated wire loads
Cw_vch vch vss 10f
* MB1's tub, estimated: deep n-well at vch to the substrate; 1430 um^2, 160 um
XDTB  vss  vch  sky130_fd_pr__model__parasitic__diode_ps2dn area=1430 perim=160
Cw_vcl vcl vss 10f
Cw_nh  nh  vss 5f
Cw_nt  nt  vss 5f
.ends kr_cbias
