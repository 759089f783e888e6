* kr_ibias: zero-Vgs bias current generator for the buffer tail, the outer
* cascode gate vcas, and the EN inverter.
*
* MZ (nfet_01v8_lvt, L = 0.15, gate tied to its source) sinks a zero-Vgs current
* through the cascode MC from the pfet diode MPB, whose gate/drain is vbp; kr_buf's
* tail MT mirrors MPB unit for unit (7 units of MT to 1 of MPB: 7:1).
* MC is a native nfet_05v0_nvt with its gate at VSS: it conducts at Vgs = 0
* and holds MZ's drain x near 0.1 V without a bias branch. A zero-Vgs device
* conducts at every bias, so the loop has no zero-current state and needs no
* start-up circuit (a first cut that fed MC's gate from a diode stack kept
* that gate near 0 V after power-up: design notes).
* Schematic operating point (func bench, tt, 1.8 V, 27 C): x = 0.099 V, MPB
* 6.43 nA, MFC 6.41 nA, vbp 0.93 V, vcas 1.08 V; the IP draws 57.9 nA.
*
* vcas: the core's and kr_cbias's outer cascode gate, two diodes referred to
* VSS fed by one MPB unit (MFC), so it does not follow VDD at DC. At ss_cold,
* 0 C this branch carries about 0.2 nA and vcas follows the rail at -26 dB at
* 100 Hz, the cause of the open PSRR row there (design notes).
*
* EN = 1: on. EN = 0: foot switch MS off, MPU pulls vbp to VDD (tail and MFC
* off), en_b = 1 turns off the other blocks.

.subckt kr_ibias vdd vss en en_b vbp vcas

* EN inverter: long L so a slow EN edge draws little through-current; it
* drives only gates (headers, pull-downs).
XMIP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMIN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* MPB: the mirror unit (pfet_01v8 W = 2, L = 4, the same unit as kr_buf's MT);
* L = 4 keeps its DIBL low and the unit carries ~11 nA at tt in weak inversion.
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* MPU: pull-up on vbp when EN = 0; minimum W, L = 1 for low leakage when off.
XMPU vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* MC: cascode on MZ, a native nfet_05v0_nvt (W = 30, L = 1) with its gate at VSS:
* its negative threshold holds x = -Vgs(MC) ~ 0.11 V (4 Vt at 27 C; 78 mV at
* ff_hot, 124 mV at ss_cold), so MZ sees a fixed Vds whatever VDD does, with no
* bias branch and no extra current. The 5 V native at L = 1 moves x by only
* ~7 mV per volt of VDD (the 3.3 V native, L <= 0.9, moved it 25 to 65 mV/V).
* At x = 0 it conducts micro-amps, so x charges from below at start-up.
XMC vbp vss x vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

* MZ: the zero-Vgs source, nfet_01v8_lvt L = 0.15 (most current per um). At
* Vds = x ~ 0.11 V it carries ~0.8 pA/um at tt, 27 C, so MPB's ~6.6 nA needs
* 8000 um: eight instances of 100 fingers of 10 um (nf is used: MZ is matched to
* nothing, and the kit's bins stop near W = 1000 um per instance).
XMZ1 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ2 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ3 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ4 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ5 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ6 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ7 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058
XMZ8 x f f vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 as=290 ad=290 ps=2058 pd=2058

* MS: foot switch, nfet_01v8 W = 2, L = 0.5 (gate EN). Drop under 5 mV even at
* ff_hot's ~1 uA; MZ's gate sits on f, so the drop does not change its Vgs.
XMS f en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* vcas generator: MFC, one MPB unit (~MPB's current), feeds two stacked
* nfet_01v8 diodes W = 0.42, L = 4 (low W/L: Vgs ~0.5 V each at nanoamps), so
* vcas ~1 V sits ~0.3 V above vch, which gives the outer cascodes' lower devices
* (MC1 in kr_core, MB1 in kr_cbias) their Vds. A nanoamp, ~30 Mohm node: the
* rail's pull through MC1B's and MBC's Cgd (~20 fF) is under -60 dB at 100 Hz.
XMFC vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMG1 vcas vcas g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG2 g1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Estimated wire loads (plain C; no layout yet).
Cw_vbp vbp vss 20f $ estimated wire load: vbp runs to kr_buf's tail
Cw_enb en_b vss 20f $ estimated wire load: en_b runs to every block
Cw_x x vss 40f $ estimated wire load: drain strap along the 8000 um MZ array
Cw_f f vss 30f $ estimated wire load: source strap along the MZ array
Cw_vcas vcas vss 30f $ estimated wire load: vcas runs to kr_core and kr_cbias
.ends kr_ibias
