*------------------------------------------------------------------------------
* func.sp  Power-up, settled VREF, supply current and EN restart
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice
.param tramp=10u ten_off=20m ten_on=22m tstop=40m

* supply through the rail resistance
Vsup vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrail vsup VDD 10

* EN low from 20 to 22 ms, 1 us edges behind 1 kOhm
Ven  en_src 0 dc {vdd} PWL(0 0 {tramp} {vdd} {ten_off} {vdd} {ten_off+1u} 0 {ten_on} 0 {ten_on+1u} {vdd})
Ren  en_src EN 1k

* trim code 5 (0101)
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

Cload VREF 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF kitref2t

* vcore admittance probe, zero at DC and in the transient
Iprobe 0 xdut.vcore dc 0 ac 1

* The trapezoidal rule rings point to point on the picoamp nodes and showed a
* false supply current of +-5 nA for tens of milliseconds; Gear damps it.
.option method=gear

.control
set num_threads=1
set wr_singlescale

* operating point at full supply
op
print v(VREF) v(xdut.vcore) v(xdut.vch) v(xdut.vcl) v(xdut.xcore.nx) v(xdut.xcore.nd) v(xdut.xcore.nh) v(xdut.xcore.nt) v(VDD) v(xdut.vbp) v(xdut.xbuf.s) v(xdut.vcas) > func_op.txt

* vcore impedance
ac dec 20 0.1 100k
wrdata func_zcore.txt v(xdut.vcore)

* power-up from 0 V, EN off and on again
tran 5u 40m 0 20u uic
wrdata func_tran.txt v(VREF) i(Vsup) v(EN)
.endc
.end
