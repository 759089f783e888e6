*------------------------------------------------------------------------------
* startup.sp  Power-up from a 10 us ramp into 5 pF, trim codes 0, 5 and 15
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice

* supply through the rail resistance
Vsup vsup 0 dc {vdd} PWL(0 0 10u {vdd})
Rrail vsup VDD 10

* Three copies of the IP, one per trim code, each with its own EN and trim
* pins driven from the rail or ground through 1 kOhm.

* code 0 (0000)
Ren0  VDD EN0 1k
Rt00  TRIM00 0 1k
Rt01  TRIM01 0 1k
Rt02  TRIM02 0 1k
Rt03  TRIM03 0 1k
Cload0 VREF0 0 5p
xdut0 VDD 0 EN0 TRIM00 TRIM01 TRIM02 TRIM03 VREF0 kitref2t

* code 5 (0101), the default
Ren5  VDD EN5 1k
Rt50  VDD TRIM50 1k
Rt51  TRIM51 0 1k
Rt52  VDD TRIM52 1k
Rt53  TRIM53 0 1k
Cload5 VREF5 0 5p
xdut5 VDD 0 EN5 TRIM50 TRIM51 TRIM52 TRIM53 VREF5 kitref2t

* code 15 (1111)
Ren15 VDD EN15 1k
Rt150 VDD TRIM150 1k
Rt151 VDD TRIM151 1k
Rt152 VDD TRIM152 1k
Rt153 VDD TRIM153 1k
Cload15 VREF15 0 5p
xdut15 VDD 0 EN15 TRIM150 TRIM151 TRIM152 TRIM153 VREF15 kitref2t

* Gear: the trapezoidal rule rings on the picoamp nodes
.option method=gear

.control
set num_threads=1
set wr_singlescale

* The final values are the operating point of the same circuit, not the end
* of the record, so a dead or creeping start fails in kitref2t/post.py.
op
print v(VREF0) v(VREF5) v(VREF15) > startup_op.txt

tran 2u 10m 0 10u uic
wrdata startup_tran.txt v(VREF0) v(VREF5) v(VREF15)
.endc
.end
