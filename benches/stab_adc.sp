*------------------------------------------------------------------------------
* stab_adc.sp  ADC buffer loop gain by Tian's probe, 2 to 10 pF
*------------------------------------------------------------------------------
.include $ROOT/blocks/kr_ibias.spice
.include $ROOT/blocks/kr_cbias.spice
.include $ROOT/blocks/kr_core.spice
.include $ROOT/blocks/kr_buf.spice
.include $ROOT/blocks/kr_bufadc.spice

Vsup VDD 0 dc {vdd}
Ren  VDD EN 1k
Rena VDD EN_ADC 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

* Leaf cells as in blocks/kitref2t.spice, with VREF driven by kr_buf into
* the receiver's 5 pF. The ADC buffer's loop is broken at its output, out
* to inn starting on the fb side.
xibias  VDD 0 EN en_b vbp vcas kr_ibias
xcbias  VDD 0 vbp vch vcl kr_cbias
xcore   VDD 0 en_b vcas vch vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore VREF kr_core
xbuf    VDD 0 vbp en_b vcore VREF VREF kr_buf
XDT1S   0 VREF sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=97.4
Cload   VREF 0 5p
xbufadc VDD 0 vbp en_b EN_ADC VREF fb out kr_bufadc

* Tian's probe: series voltage Vz, shunt current Iz
Vz fb out dc 0 ac 0
Iz 0 out dc 0 ac 0
Cadc out 0 {cload}

* T = (Tv*Ti - 1)/(Tv + Ti + 2)
.control
set num_threads=1
set wr_singlescale

* voltage injection: Tv = -v(out)/v(fb)
alter Vz acmag=1
alter Iz acmag=0
ac dec 20 1 100meg
let vx=v(fb)
let vy=v(out)

* current injection: Ti = iy/ix
alter Vz acmag=0
alter Iz acmag=1
ac dec 20 1 100meg
let ix=-i(Vz)
let iy=1+i(Vz)
let tv=-ac1.vy/ac1.vx
let ti=iy/ix
let tloop=(tv*ti-1)/(tv+ti+2)
wrdata stab_adc_t.txt tloop
.endc
.end
