*------------------------------------------------------------------------------
* line.sp  VREF against VDD from 1.2 to 1.95 V
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice

* EN and the high trim pins follow the rail; trim code 5 (0101)
Vsup VDD 0 dc {vdd}
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

Rena VDD EN_ADC 1k
Cload VREF 0 5p
Cres VREF_ADC 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC kitref2t

* the whole range at every corner; post reads 1.5 to 1.95 V and 1.2 to 1.8 V
.control
set num_threads=1
set wr_singlescale
dc Vsup 1.95 1.2 -0.01
wrdata line_dc.txt v(VREF)
.endc
.end
