*------------------------------------------------------------------------------
* psrr_plain.sp  PSRR with the core's cascode gates on VDD
*------------------------------------------------------------------------------
* Bench wiring of the leaf cells, not a product variant: kr_core's vcas and
* vch ports on VDD turn MC1B and MC1 into switches, so M1's drain follows the
* rail. The cascode's worth is psrr.sp's figure less this one.
.include $ROOT/blocks/kr_ibias.spice
.include $ROOT/blocks/kr_cbias.spice
.include $ROOT/blocks/kr_core.spice
.include $ROOT/blocks/kr_buf.spice
.include $ROOT/blocks/kr_bufadc.spice

Vsup VDD 0 dc {vdd} ac 1
Ren  VDD EN 1k
Rena VDD EN_ADC 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k
Cload VREF 0 5p
Cres VREF_ADC 0 5p

xibias VDD 0 EN en_b vbp vcas kr_ibias
xcbias VDD 0 vbp vch vcl kr_cbias
xcore  VDD 0 en_b VDD VDD vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore VREF kr_core
xbuf   VDD 0 vbp en_b vcore VREF VREF kr_buf
XDT1S  0 VREF sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=97.4
xbufadc VDD 0 vbp en_b EN_ADC VREF VREF_ADC VREF_ADC kr_bufadc

.control
set num_threads=1
set wr_singlescale
ac dec 20 1 1meg
wrdata psrr_ac.txt v(VREF)
.endc
.end
