* kr_buf: unity-gain buffer, PMOS-input five-transistor OTA in weak inversion,
* compensated by its load (2 to 10 pF on out). The top level wires out to inn.
*
* Loop: inp up -> MP1 current down -> MN1/MN2 sink less -> out up, so out (drain
* of MP2 and MN2) is non-inverting from inp and inverting from inn: out = inn is
* negative feedback. MN1 (the diode) is on MP1's side.
* en_b = 1 (off): vbp is pulled to VDD in kr_ibias (tail off) and MPD pulls out
* to VSS.

.subckt kr_buf vdd vss vbp en_b inp inn out

* MT1..MT7: tail, seven units of kr_ibias's MPB (pfet_01v8 W = 2, L = 4): the
* mirror ratio 7:1 is an instance count; ~46 nA at tt from MPB's ~6.6 nA.
XMT1 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT2 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT3 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT4 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT5 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT6 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT7 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* MP1, MP2: input pair, pfet_01v8 (not lvt) W = 10, L = 2, in their own n-well
* tied to their common source s (a well on VDD would couple the rail into inp).
* W/L = 5 keeps them in weak inversion up to ff_hot's ~1.5 uA a side (most gm
* per amp); WL = 20 um^2 gives ~1.3 mV sigma of Vth.
XMP1 a inp s s sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMP2 out inn s s sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* MN1 (diode), MN2 (output): nfet_01v8 W = 8, L = 8. Long L so the Vds mismatch
* (MN1 at its Vgs ~0.43 V, MN2 at out ~0.3 V) gives well under 5 mV of offset;
* W/L = 1 keeps them in weak inversion up to ff_hot's ~1.5 uA a side, so MN2
* stays saturated at Vds = VREF (W = 2 went near triode there: loop gain 37 dB).
XMN1 a a vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2 out a vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* MPD: pull-down on out when off (gate en_b); minimum W, L = 1 so its leakage when
* on (Vgs = 0, Vds = out) stays far below the branch current.
XMPD out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Estimated wire loads (plain C; no layout yet).
Cw_s s vss 40f $ estimated wire load plus the pair's n-well (~300 um^2 at 0.12 fF/um^2; the kit has no well-to-substrate model)
Cw_a a vss 3f $ estimated wire load
Cw_out out vss 5f $ estimated wire load inside the block
.ends kr_buf
