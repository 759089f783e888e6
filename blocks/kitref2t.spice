* kitref2t: top level, wiring only (VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF)
* The leaf cells are kr_ibias, kr_cbias, kr_core and kr_buf (blocks/*.spice).
*   en_b  EN inverted (kr_ibias), turns off every branch when EN is low
*   vbp   the buffer tail's mirror gate (kr_ibias)
*   vcas  the outer cascode gate, a nanoamp node referred to VSS (kr_ibias)
*   vch, vcl  the core's cascode gates (kr_cbias, fed from vbp)
*   vcore the core's output, the buffer's input
* The buffer is a unity-gain follower: its out is wired to its inn here.
.subckt kitref2t VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
xibias VDD VSS EN en_b vbp vcas kr_ibias
xcbias VDD VSS vbp vch vcl kr_cbias
xcore  VDD VSS en_b vcas vch vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore VREF kr_core
xbuf   VDD VSS vbp en_b vcore VREF VREF kr_buf

* M1's tub sidewall estimate: Magic extracts the deep n-well on vtub (VREF)
* as area capacitance only; the kit's junction adds about 80 fF of perimeter
XDT1S  VSS VREF sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=97.4
.ends kitref2t
