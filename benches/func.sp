*------------------------------------------------------------------------------
* func.sp  Power-up, settled VREF, supply current and EN restart
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice
.param tramp=10u ten_off=20m ten_on=22m tadc_off=28m tadc_sleep=21m tstop=40m

* EN low from 20 to 22 ms, 1 us edges, to each copy through 1 kOhm
Ven  en_src 0 dc {vdd} PWL(0 0 {tramp} {vdd} {ten_off} {vdd} {ten_off+1u} 0 {ten_on} 0 {ten_on+1u} {vdd})

* EN_ADC of code 5 low from 28 ms to the end, 1 us edge, through 1 kOhm;
* the other copies keep it on the rail
Vena ena_src 0 dc {vdd} PWL(0 0 {tramp} {vdd} {tadc_off} {vdd} {tadc_off+1u} 0)

* EN_ADC of the sleep copy low from 21 ms, while EN is low
Vens ens_src 0 dc {vdd} PWL(0 0 {tramp} {vdd} {tadc_sleep} {vdd} {tadc_sleep+1u} 0)

* Four copies of the IP, one per trim code and one more at code 5 whose
* EN_ADC falls while EN is low, each on its own supply through the rail
* resistance, so that each copy's current is read alone.

* code 5 (0101), the default: operating point, vcore probe, current
Vsup vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrail vsup VDD 10
Ren  en_src EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k
Rena ena_src EN_ADC 1k
Cload VREF 0 5p
Cres VREF_ADC 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC kitref2t

* code 0 (0000)
Vsup0 vsup0 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrail0 vsup0 VDD0 10
Ren0  en_src EN0 1k
Rt00  TRIM00 0 1k
Rt01  TRIM01 0 1k
Rt02  TRIM02 0 1k
Rt03  TRIM03 0 1k
Rena0 VDD0 EN_ADC0 1k
Cload0 VREF0 0 5p
Cres0 VREF_ADC0 0 5p
xdut0 VDD0 0 EN0 TRIM00 TRIM01 TRIM02 TRIM03 VREF0 EN_ADC0 VREF_ADC0 kitref2t

* code 15 (1111)
Vsup15 vsup15 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrail15 vsup15 VDD15 10
Ren15 en_src EN15 1k
Rt150 VDD15 TRIM150 1k
Rt151 VDD15 TRIM151 1k
Rt152 VDD15 TRIM152 1k
Rt153 VDD15 TRIM153 1k
Rena15 VDD15 EN_ADC15 1k
Cload15 VREF15 0 5p
Cres15 VREF_ADC15 0 5p
xdut15 VDD15 0 EN15 TRIM150 TRIM151 TRIM152 TRIM153 VREF15 EN_ADC15 VREF_ADC15 kitref2t

* code 5, EN_ADC low from inside the EN-low window
Vsups vsups 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrails vsups VDDS 10
Rens  en_src ENS 1k
Rts0  VDDS TRIMS0 1k
Rts1  TRIMS1 0 1k
Rts2  VDDS TRIMS2 1k
Rts3  TRIMS3 0 1k
Renas ens_src EN_ADCS 1k
Cloads VREFS 0 5p
Cress VREF_ADCS 0 5p
xduts VDDS 0 ENS TRIMS0 TRIMS1 TRIMS2 TRIMS3 VREFS EN_ADCS VREF_ADCS kitref2t

* vcore admittance probe, zero at DC and in the transient
Iprobe 0 xdut.vcore dc 0 ac 1

* The trapezoidal rule rings point to point on the picoamp nodes and showed a
* false supply current of +-5 nA for tens of milliseconds; Gear damps it.
.option method=gear

.control
set num_threads=1
set wr_singlescale

* operating point at full supply, code 5
op
print v(VREF) v(xdut.vcore) v(xdut.vch) v(xdut.vcl) v(xdut.xcore.nx) v(xdut.xcore.nd) v(xdut.xcore.nh) v(xdut.xcore.nt) v(VDD) v(xdut.vbp) v(xdut.xbuf.s) v(xdut.xbuf.a) v(xdut.vcas) > func_op.txt

* vcore impedance
ac dec 20 0.1 100k
wrdata func_zcore.txt v(xdut.vcore)

* power-up from 0 V, EN off and on again
tran 5u 40m 0 20u uic
wrdata func_tran.txt v(VREF) i(Vsup) v(EN) v(VREF0) v(VREF15) v(VREF_ADC) v(VREF_ADCS)
.endc
.end
