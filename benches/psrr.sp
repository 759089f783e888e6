*------------------------------------------------------------------------------
* psrr.sp  Supply ripple to VREF, 1 Hz to 1 MHz
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice

* EN, EN_ADC and the high trim pins ripple with the rail; trim code 5 (0101)
Vsup VDD 0 dc {vdd} ac 1
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

Rena VDD EN_ADC 1k
Cload VREF 0 5p
Cres VREF_ADC 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC kitref2t

.control
set num_threads=1
set wr_singlescale
ac dec 20 1 1meg
wrdata psrr_ac.txt v(VREF) v(VREF_ADC)
.endc
.end
