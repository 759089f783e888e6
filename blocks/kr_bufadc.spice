*------------------------------------------------------------------------------
* kr_bufadc.spice  Unity-gain ADC reference buffer on VREF
*------------------------------------------------------------------------------
.subckt kr_bufadc vdd vss vbp en_b en_adc inp inn out

* EN_ADC inverter
* long L so a slow EN_ADC edge draws little through-current
XMIP  en_adc_b en_adc   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMIN  en_adc_b en_adc   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8  as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* EN inverter
XMEP  en    en_b    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMEN  en    en_b    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8  as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* sink bias, one mirror unit into four nfet fingers
* A finger of the same nfet then sinks a quarter unit, four a whole one.
XMFN  vbn   vbp     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMNB  vbn   vbn     vss vss sky130_fd_pr__nfet_01v8 w=1    l=4  as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=4 m=4

* tail switch gate ramp, up
* r rises by a quarter unit into CR, so the tail turns off over about 5 ms
* at ss_cold, 0 C and VREF_ADC falls slowly. Four units in series carry a
* quarter unit.
XMRU1 ru1   vbp     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMRU2 ru2   vbp     ru1 vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMRU3 ru3   vbp     ru2 vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMRU4 ru    vbp     ru3 vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMRUS r     en_adc  ru  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* tail switch gate ramp, down
* r falls by half a unit, and by eight more while MRR, a copy of MS, carries
* less than MRQ's sixteenth of a unit. The fast part takes r from wherever
* it rose to (up to vdd after a long EN_ADC low) to just above MS's
* threshold within about 0.5 ms at ss_cold, 0 C; the slow part then turns
* the tail on as VREF_ADC arrives, not while it is still rising.
XMRDS r     en_adc  rd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMRD  rd    vbn     vss vss sky130_fd_pr__nfet_01v8 w=1    l=4  as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=2 m=2
XMRR  q     r       vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMRQ  q     vbn     vss vss sky130_fd_pr__nfet_01v8 w=1    l=16 as=0.29   ad=0.29   ps=2.58  pd=2.58
XMRF  rd    q       rf  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 as=1.16  ad=1.16   ps=8.58  pd=8.58
XMRFS rf    vbn     vss vss sky130_fd_pr__nfet_01v8 w=1    l=4  as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=32 m=32

* r held at vdd while EN is low
* Both ramp legs are dead then, and a floating r left near 0 V turned the
* whole tail on at once when EN rose with EN_ADC low.
XMRH  r     en      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* tail switch, in the tail's source
* small, so its gate does not carry r up with vdd at power-up
XMS   t     r       vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58

* ramp capacitor, to vss
* about 1.6 pF once r is above an nfet threshold, where the switch turns on
* and off. Held as the switch's own gate (10/20), r followed vdd up at
* power-up and VREF_ADC took 3.2 ms to start at ss_cold, 0 C; a 10/10
* switch moved VREF by up to 1.06 mV on the tt samples.
XMCR  vss   r       vss vss sky130_fd_pr__nfet_01v8 w=14   l=14 as=4.06   ad=4.06   ps=28.58 pd=28.58

* keep-alive, one unit past the switch
* With EN_ADC low it holds t near vdd and s a few Vt below its on level, and
* flows through MP2 into the out pull-down. Without it s floated down by about
* 0.5 V, t by 0.3 V, and the tail came on abruptly at the end of the ramp.
XMK1  t     vbp     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58

* turn-on helper, one unit past the switch while EN_ADC is high
* VREF_ADC rises from the pull-down on the keep-alive and this unit before
* MS conducts, which sets VREF's move at the edge. It is off with EN_ADC low,
* so that the sink still overcomes the keep-alive alone.
XMH1  h     vbp     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMHS  t     en_adc_b h  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  as=0.1218 ad=0.1218 ps=1.42  pd=1.42

* tail, ten pfet 2/4 mirror units
* Each sample drops VREF_ADC by about 21 mV, which the ten units bring back
* in about five time constants of the 0.7 ms tracking window at ss_cold,
* 0 C (eight units left 0.33 mV at the sampling instant against a 0.45 mV
* limit). With MS on, t sits at vdd and the keep-alive and the helper carry
* nothing.
XMT1  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT2  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT3  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT4  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT5  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT6  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT7  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT8  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT9  s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58
XMT10 s     vbp     t   vdd sky130_fd_pr__pfet_01v8 w=2    l=4  as=0.58   ad=0.58   ps=4.58  pd=4.58

* input pair, in its own n-well on s
* A well on vdd would couple the rail into VREF. WL = 48 um^2 holds the
* offset within 5 mV on the mismatch samples (5/1 gave -7.7 to +7.8 mV, 6/4
* up to +6.0 mV); the gate charge that each enable moves into VREF grows
* with it, and 14/4 moved VREF by 1.0 mV at 0 C.
XMP1  a     inp     s   s   sky130_fd_pr__pfet_01v8 w=12   l=4  as=3.48   ad=3.48   ps=24.58 pd=24.58
XMP2  out   inn     s   s   sky130_fd_pr__pfet_01v8 w=12   l=4  as=3.48   ad=3.48   ps=24.58 pd=24.58

* load, diode MN1 on MP1's side
* kr_buf's load: L = 8 for output resistance and W/L = 1 for weak inversion
* at ff_hot, so MN2 stays saturated at Vds = VREF_ADC
XMN1  a     a       vss vss sky130_fd_pr__nfet_01v8 w=8    l=8  as=2.32   ad=2.32   ps=16.58 pd=16.58
XMN2  out   a       vss vss sky130_fd_pr__nfet_01v8 w=8    l=8  as=2.32   ad=2.32   ps=16.58 pd=16.58

* out pull-downs
* MPDE with EN low. With EN_ADC low two sink units pull out down; they
* cannot overcome the tail until the ramp lets go, so VREF_ADC falls slowly
* and s follows it. They then carry the keep-alive in triode, which holds
* out at about Vt*ln(2) (13 to 21 mV). More sink units would bring out nearer vss
* but drop VREF_ADC faster at the edge: six against a three-unit keep-alive
* moved VREF by 0.94 mV at ff_hot, 70 C.
XMPDE out   en_b     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMPDS out   en_adc_b pd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42  pd=1.42
XMPDI pd    vbn      vss vss sky130_fd_pr__nfet_01v8 w=1    l=4 as=0.29   ad=0.29   ps=2.58  pd=2.58  mult=8 m=8

* estimated wire loads
Cw_s   s   vss 40f
Cw_a   a   vss 3f
Cw_t   t   vss 5f
Cw_r   r   vss 5f
Cw_out out vss 5f
.ends kr_bufadc
