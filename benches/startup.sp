* startup: VDD ramps from 0 in 10 us, VREF into 5 pF must come within 1% of
* its final value in 2 ms. The final value is the operating point of the same
* circuit at full supply (not the end of the waveform), so a dead or creeping
* output fails in kitref2t/post.py (design review D4).
* EN follows the rail through 1 kOhm; TRIM code 5 (0101) from the rail and VSS
* through 1 kOhm.
.include $ROOT/blocks/kitref2t.spice
Vsup vsup 0 dc {vdd} PWL(0 0 10u {vdd})
Rrail vsup VDD 10
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k
Cload VREF 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF kitref2t
* Gear integration: the trapezoidal rule rings point to point on this
* circuit's picoamp nodes and showed a +-5 nA false supply current that
* decayed over tens of milliseconds (design notes); Gear damps it.
.option method=gear
.control
set num_threads=1
set wr_singlescale
op
print v(VREF) > startup_op.txt
tran 2u 10m 0 10u uic
wrdata startup_tran.txt v(VREF)
.endc
.end
