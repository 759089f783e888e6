* func: power-up, settled VREF, supply current, EN off and on again
* The whole IP (blocks/kitref2t.spice over its four leaf cells) from a 10 us
* VDD ramp through a 10 Ohm rail resistance; EN and TRIM are fed from the rail
* (or VSS) through 1 kOhm; VREF drives the receiver's 5 pF. Trim code 5
* (0101), the typical zero-TC code. The deck writes waveforms and the
* operating point; kitref2t/post.py prints the figures.
.include $ROOT/blocks/kitref2t.spice
.param tramp=10u ten_off=20m ten_on=22m tstop=40m

Vsup vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrail vsup VDD 10
* EN: follows the rail, pulled low from ten_off to ten_on by a gate-level driver
* modelled as a 1 us edge behind 1 kOhm
Ven  en_src 0 dc {vdd} PWL(0 0 {tramp} {vdd} {ten_off} {vdd} {ten_off+1u} 0 {ten_on} 0 {ten_on+1u} {vdd})
Ren  en_src EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k
Cload VREF 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF kitref2t
* vcore's admittance: a 1 A AC probe, zero at DC and in the transient
Iprobe 0 xdut.vcore dc 0 ac 1

* Gear integration: the trapezoidal rule rings point to point on this
* circuit's picoamp nodes and showed a +-5 nA false supply current that
* decayed over tens of milliseconds (design notes); Gear damps it.
.option method=gear
.control
set num_threads=1
set wr_singlescale
* operating point at full supply (the sources' dc values): node voltages
* for the headroom prints
op
print v(VREF) v(xdut.vcore) v(xdut.vch) v(xdut.vcl) v(xdut.xcore.nx) v(xdut.xcore.nd) v(xdut.xcore.nh) v(xdut.xcore.nt) v(VDD) v(xdut.vbp) v(xdut.xbuf.s) v(xdut.vcas) v(xdut.xcbias.nt) > func_op.txt
* vcore's impedance for its time constant
ac dec 20 0.1 100k
wrdata func_zcore.txt v(xdut.vcore)
* power-up from zero: every node starts at 0 V
tran 5u 40m 0 20u uic
wrdata func_tran.txt v(VREF) i(Vsup) v(EN)
.endc
.end
