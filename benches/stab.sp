*------------------------------------------------------------------------------
* stab.sp  Buffer loop gain by Tian's probe, 2 to 10 pF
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

* Leaf cells as in blocks/kitref2t.spice, the loop broken at the buffer's
* output: both feedback paths, out to inn and out through M1's tub (vtub) to
* vcore, start on the fb side. The ADC buffer's input loads the out side.
xibias VDD 0 EN en_b vbp vcas kr_ibias
xcbias VDD 0 vbp vch vcl kr_cbias
xcore  VDD 0 en_b vcas vch vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore fb kr_core
xbuf   VDD 0 vbp en_b vcore fb out kr_buf
XDT1S  0 out sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=97.4
xbufadc VDD 0 vbp en_b EN_ADC out VREF_ADC VREF_ADC kr_bufadc
Cres   VREF_ADC 0 5p

* Tian's probe: series voltage Vz, shunt current Iz
Vz fb out dc 0 ac 0
Iz 0 out dc 0 ac 0
Cload out 0 {cload}

* T = (Tv*Ti - 1)/(Tv + Ti + 2), checked on a loop of known gain (0.909 at DC)
.control
set num_threads=1
set wr_singlescale

* voltage injection: Tv = -v(out)/v(inn)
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
wrdata stab_t.txt tloop
.endc
.end
