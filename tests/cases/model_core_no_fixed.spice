* Variant of model_core.spice for tests/test_model.py: M2 has no fixed part.
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.ends
.subckt kr_core vdd vss trim0 trim1 trim2 trim3 vcore vcl
XMC2  vcore vcl nd  vss sky130_fd_pr__nfet_01v8 w=1   l=1    mult=16 m=16
XDUM  nd    nd  nd  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XMSF  nsf vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 m=2
XM2A0 nd vcore ns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 mult=3 m=3
XMS0  ns0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XM2B0 nd vcore ns1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 mult=2 m=2
XMS1  ns1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XM2C0 nd vcore ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
+ mult=12 m=12
XMS2  ns2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XM2D0 nd vcore ns3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 mult=4 m=4
XMS3  vss trim3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
.ends
.subckt kitref2t VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
xcore VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 vcore vcl kr_core
.ends
