*------------------------------------------------------------------------------
* kr_ibias.spice  Zero-Vgs bias current, mirror gate and cascode gate
*------------------------------------------------------------------------------
* MZ (gate on its source) sinks a zero-Vgs current through the native cascode
* MC from the pfet diode MPB. A zero-Vgs device conducts at every bias, so the
* loop has no zero-current state and needs no start-up circuit.

.subckt kr_ibias vdd vss en en_b vbp vcas

* EN inverter
* long L so a slow EN edge draws little through-current
XMIP en_b en   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8   as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMIN en_b en   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=8   as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* mirror diode
* two units of the pfet 2/4 mirror unit (kr_buf's tail, kr_cbias's feed),
* so vbp's conductance is twice a unit's: vbp then lags the rail half as
* much at 100 Hz behind its own capacitance to vss
XMPB vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58   ad=0.58   ps=4.58  pd=4.58  mult=2 m=2

* pull-up on vbp when off
XMPU vbp  en   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1   as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* native cascode, gate at vss
* its negative threshold holds x near 0.1 V with no bias branch. L = 2: once
* x's capacitance shunts MZ (above about 5 Hz at ss, 0 C) MC's output
* resistance alone sets the current that vbp's ripple draws, and L = 1 let
* through 6 dB more
XMC  vbp  vss  x   vss sky130_fd_pr__nfet_05v0_nvt w=30   l=2   as=8.7    ad=8.7    ps=60.58 pd=60.58

* zero-Vgs source
* lvt L = 0.5, the length of the core's M1: at ss, 0 C it carries 1.45 times
* L = 0.15's current per um (0.034 against 0.024 pA/um at Vds = 0.08 V), at
* ff, 70 C a third of it, so the mirror follows the core over process and
* the slow corner's bias nodes charge twice as fast for the same current at
* tt, 27 C. 24000 um in eight instances of 100 fingers of 10 um, three
* copies each, inside the kit's bins. Source and drain stripes are shared
* between fingers, so each carries half a finger's diffusion
XMZ1 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ2 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ3 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ4 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ5 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ6 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ7 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3
XMZ8 x    f    f   vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5  nf=100 as=145 ad=145 ps=1029 pd=1029 m=3

* foot switch
* MZ's gate sits on f, so the switch's drop does not change its Vgs
XMS  f    en   vss vss sky130_fd_pr__nfet_01v8     w=2    l=0.5 as=0.58   ad=0.58   ps=4.58  pd=4.58

* vcas for the core's outer cascode
* one mirror unit into two long diodes, about 1 V above vss
XMFC vcas vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58   ad=0.58   ps=4.58  pd=4.58
XMG1 vcas vcas g1  vss sky130_fd_pr__nfet_01v8     w=0.42 l=4   as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMG2 g1   g1   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=4   as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* estimated wire loads
Cw_vbp  vbp  vss 20f
Cw_enb  en_b vss 20f
Cw_x    x    vss 80f
Cw_f    f    vss 60f
Cw_vcas vcas vss 30f
.ends kr_ibias
