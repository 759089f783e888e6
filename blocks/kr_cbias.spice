*------------------------------------------------------------------------------
* kr_cbias.spice  Cascode gate bias vch, vcl for the core
*------------------------------------------------------------------------------
* vcl = Vgs(MB3), vch = vcl + Vgs(MB2), fed by one kr_ibias mirror unit.
* Off with EN low: kr_ibias pulls vbp to vdd, MFB stops and both gates fall
* to vss.

.subckt kr_cbias vdd vss vbp vch vcl

* feed: one MPB unit (pfet 2/4), nanoamps where a zero-Vgs lvt finger gave
* picoamps; vch and vcl charge in microseconds at power-up
XMFB vch  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58  ad=0.58  ps=4.58 pd=4.58

* upper diode: the core's M2 bin (L = 0.18) so vch tracks vcore; 32 fingers
* hold Vth sigma near 10 mV
XMB2 vch  vch  vcl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.145 ad=0.145 ps=1.29 pd=1.29 mult=32 m=32

* lower diode: MC2's 1/1 bin at 16 fingers like MC2, so
* Vds(M2) = vcl - Vgs(MC2) = n*Vt*ln(I_MFB/I_core); MFB follows MZ and the
* core follows M1, both lvt at L = 0.5, which gives 3.5 to 3.6 Vt at 0 C at
* every corner
XMB3 vcl  vcl  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1    as=0.145 ad=0.145 ps=1.29 pd=1.29 mult=16 m=16

* estimated wire loads
Cw_vch vch vss 10f
Cw_vcl vcl vss 10f
.ends kr_cbias
