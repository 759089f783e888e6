*------------------------------------------------------------------------------
* kr_buf.spice  Unity-gain buffer, PMOS-input five-transistor OTA
*------------------------------------------------------------------------------
* The OTA runs in weak inversion and is compensated by its 2 to 10 pF load on
* out. inp is the non-inverting input, and the top level wires out to inn.
* With en_b high, kr_ibias pulls vbp to vdd and the tail turns off.

.subckt kr_buf vdd vss vbp en_b inp inn out

* tail, seven of kr_ibias's pfet 2/4 mirror units
* The ratio to MPB, two such units, is set by instance count alone.
XMT1 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT2 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT3 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT4 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT5 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT6 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT7 s   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4 as=0.58   ad=0.58   ps=4.58  pd=4.58

* input pair, in its own n-well on s
* A well on vdd would couple the rail into inp. W/L = 5 holds weak inversion up
* to about 1.5 uA a side at ff_hot, for the most gm per amp. WL = 5 um^2
* (about 2.6 mV sigma of Vth, which adds to VREF's spread) because MP1's gate
* capacitance to s couples s's power-up step into vcore; WL = 20 um^2 raised
* vcore's power-up peak by about 60 mV and doubled the start-up at ss_cold, 0 C.
XMP1 a   inp  s   s   sky130_fd_pr__pfet_01v8 w=5    l=1 as=1.45   ad=1.45   ps=10.58 pd=10.58
XMP2 out inn  s   s   sky130_fd_pr__pfet_01v8 w=5    l=1 as=1.45   ad=1.45   ps=10.58 pd=10.58

* load, diode MN1 on MP1's side
* L = 8 keeps the offset from their Vds mismatch (MN1 at about 0.43 V, MN2 at
* out, about 0.3 V) well under 5 mV. W/L = 1 holds weak inversion up to about
* 1.5 uA a side at ff_hot, so MN2 stays saturated at Vds = VREF. W = 2 went
* near triode there (loop gain 37 dB).
XMN1 a   a    vss vss sky130_fd_pr__nfet_01v8 w=8    l=8 as=2.32   ad=2.32   ps=16.58 pd=16.58
XMN2 out a    vss vss sky130_fd_pr__nfet_01v8 w=8    l=8 as=2.32   ad=2.32   ps=16.58 pd=16.58

* out pull-down when off
* minimum W and L = 1 keep its leakage at Vgs = 0 far below the branch current
XMPD out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* estimated wire loads
Cw_s   s   vss 40f $ estimated wire load plus the pair's n-well (~300 um^2 at 0.12 fF/um^2; the kit has no well-to-substrate model)
Cw_a   a   vss 3f  $ estimated wire load
Cw_out out vss 5f  $ estimated wire load inside the block
.ends kr_buf
