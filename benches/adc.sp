*------------------------------------------------------------------------------
* adc.sp  ADC sampling load on VREF_ADC and EN_ADC toggles
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice

* timing, mirrored in kitref2t/post.py
* Each 1 ms period: discharge 0.02 to 0.08 ms, connect 0.1 to 0.8 ms (the
* sample is taken as the connect switch opens), convert to 1 ms.
.param tramp=10u tper=1m tsamp0=15m nsamp=8 toff=30m ton=40m tstop=50m
.param tedge=100n tdis0=20u tdis1=80u tcon0=100u tcon1=800u

* supply through the rail resistance
Vsup vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rrail vsup VDD 10

* EN with the rail, trim code 5 (0101)
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

* EN_ADC low from toff to ton, 1 us edges behind 1 kOhm
Vena ena_src 0 dc {vdd} PWL(0 0 {tramp} {vdd} {toff} {vdd} {toff+1u} 0 {ton} 0 {ton+1u} {vdd})
Rena ena_src EN_ADC 1k

Cload VREF 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC kitref2t

* ADC reference input: reservoir and sampling capacitor
Cres  VREF_ADC 0 5p
Csamp csamp 0 0.5p

* kit switches, clocked for nsamp periods from tsamp0, break before make
XMcon VREF_ADC phic csamp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMdis csamp    phid 0     0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Vcon phic_src 0 dc 0 PULSE(0 {vdd} {tsamp0+tcon0} {tedge} {tedge} {tcon1-tcon0-tedge} {tper} {nsamp})
Rcon phic_src phic 1k
Vdis phid_src 0 dc 0 PULSE(0 {vdd} {tsamp0+tdis0} {tedge} {tedge} {tdis1-tdis0-tedge} {tper} {nsamp})
Rdis phid_src phid 1k

* Gear: the trapezoidal rule rings on the picoamp nodes
.option method=gear

.control
set num_threads=1
set wr_singlescale
tran 2u 50m 0 5u uic
wrdata adc_tran.txt v(VREF) v(VREF_ADC) v(csamp) v(phic) v(EN_ADC) i(Vsup)
.endc
.end
