*------------------------------------------------------------------------------
* startup.sp  Power-up from a 10 us ramp into 5 pF
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice

* supply through the rail resistance
Vsup vsup 0 dc {vdd} PWL(0 0 10u {vdd})
Rrail vsup VDD 10

* EN with the rail, trim code 5 (0101)
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

Cload VREF 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF kitref2t

* Gear: the trapezoidal rule rings on the picoamp nodes
.option method=gear

.control
set num_threads=1
set wr_singlescale

* The final value is the operating point of the same circuit, not the end of
* the record, so a dead or creeping start fails in kitref2t/post.py.
op
print v(VREF) > startup_op.txt

tran 2u 10m 0 10u uic
wrdata startup_tran.txt v(VREF)
.endc
.end
